#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  synthetic code records for the spectrum tests
# ------------------------------------------------------------------------------
"""Writes code records whose SNDR and SFDR are known in closed form.

A -3 dBFS tone with a third harmonic is quantized to 6 bits with triangular
dither, so the total error is white with a variance of LSB^2/4 and the in-band
noise is LSB^2/(4 OSR).
"""
import argparse
import math
from pathlib import Path

import numpy as np

LENGTH       = 16384
OSR          = 32
TONE_BIN     = 51
AMPLITUDE    = 0.708 * 32
HARMONIC_DBC = -50.0
SEED         = 20261220


def tone_codes(noise_scale=1.0):
    rng = np.random.default_rng(SEED)
    n = np.arange(LENGTH)
    harmonic = AMPLITUDE * 10 ** (HARMONIC_DBC / 20)
    phase = 2 * np.pi * TONE_BIN * n / LENGTH
    signal = 31.5 + AMPLITUDE * np.sin(phase) + harmonic * np.sin(3 * phase)
    dither = noise_scale * (rng.uniform(-0.5, 0.5, LENGTH) + rng.uniform(-0.5, 0.5, LENGTH))
    return np.clip(np.floor(signal + dither + 0.5), 0, 63).astype(int)


def expected(noise_scale=1.0):
    """SNDR and SFDR in dB. Dither of scale s adds s^2 LSB^2/6 to the LSB^2/12 of quantization."""
    signal = AMPLITUDE**2 / 2
    harmonic = signal * 10 ** (HARMONIC_DBC / 10)
    noise = (1 / 12 + noise_scale**2 / 6) / OSR
    return 10 * math.log10(signal / (noise + harmonic)), -HARMONIC_DBC


def write_bits(path, codes, order, swap=False):
    """Bit columns in the given order. With swap the bit values are reversed as well (d5 holds bit 0)."""
    with open(path, "w") as handle:
        handle.write(",".join(order) + "\n")
        for code in codes:
            bits = {f"d{bit}": (code >> ((5 - bit) if swap else bit)) & 1 for bit in range(6)}
            handle.write(",".join(str(bits[name]) for name in order) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    folder = Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = tone_codes()
    forward = [f"d{bit}" for bit in range(5, -1, -1)]

    with open(folder / "tone_code.csv", "w") as handle:
        handle.write("index,code\n" + "".join(f"{index},{code}\n" for index, code in enumerate(codes)))
    write_bits(folder / "tone_bits.csv", codes, forward)
    write_bits(folder / "tone_bits_reversed_columns.csv", codes, forward[::-1])
    write_bits(folder / "tone_bits_swapped.csv", codes, forward, swap=True)
    with open(folder / "tone_double_noise.csv", "w") as handle:
        handle.write("code\n" + "".join(f"{code}\n" for code in tone_codes(noise_scale=math.sqrt(2.5))))

    text = (folder / "tone_bits.csv").read_text()
    (folder / "tone_truncated.csv").write_text(text[: len(text) // 2].rsplit(",", 2)[0] + "\n")
    (folder / "tone_garbled.csv").write_text(text.replace("\n1,", "\nx,", 1))
    (folder / "tone_short.csv").write_text("code\n" + "".join(f"{code}\n" for code in codes[:1000]))
    (folder / "tone_no_column.csv").write_text(text.replace("d3", "dx", 1))


if __name__ == "__main__":
    main()
