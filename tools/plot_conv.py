#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_conv.py  datasheet plot of a whole-converter run
# ------------------------------------------------------------------------------
"""Plots the codes against the input and the integrator states of a conv run.

python3 tools/plot_conv.py build/signoff/.../conv/tt_1v80_27/conv.raw doc/conv_tt.png
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leons.convpost import conversions, read_table, scales, sharing  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    table = read_table(arguments.raw)
    half, lsb = scales(table)
    found = conversions(table, half)
    starts = np.array([start for start, _, _, _ in found])
    codes = np.array([code for _, _, code, _ in found]) - 32
    sampled = np.interp(starts, table["time"], table["vin"]) / lsb

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    upper.step(starts * 1e6, codes, where="post", label="code - 32")
    upper.plot(starts * 1e6, sampled, ".", markersize=3, label="input (LSB)")
    upper.set_ylabel("LSB")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)

    # States after each sharing step; the decisions' kickback spikes are left out
    _, _, v1, v2 = sharing(table, half, found, lsb)
    lower.step(starts[: len(v1)] * 1e6, v1 * 1e3, where="post", label="V1P - V1N after S1")
    lower.step(starts[: len(v2)] * 1e6, v2 * 1e3, where="post", label="V2P - V2N after S2")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("mV")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(alpha=0.3)
    if arguments.title:
        upper.set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
