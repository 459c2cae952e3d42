#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_parallel.py  parallel kit devices of an extracted netlist merged
# ------------------------------------------------------------------------------
"""Merge the parallel units of a flat extracted netlist into one instance each.

Units merge when they have the same model and parameters other than diffusion,
the same gate (or plates) and bulk, and the same pair of source and drain nets
in either order.
A merged instance carries mult=N and m=N, so the kit scales its mismatch as
1/sqrt(N) and ngspice evaluates it once. Its diffusion areas and perimeters
are the means over its units, taken on the drain and source nets as drawn, so
the total junction load is kept. Wiring capacitors and every other line pass
through unchanged.
"""
import argparse
import pathlib
import sys

MOS_NODES = 4
MIM_NODES = 2
DIFFUSION = ("ad", "as", "pd", "ps")
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parameters(words, line_number):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {line_number}: '{word}' is not a parameter")
        found[key.lower()] = value
    if "mult" in found or "m" in found:
        raise NetlistError(f"line {line_number}: the unit is already multiplied")
    return found


def device(words, line_number):
    """(kind, nodes, model, parameters) of a kit device line, or None."""
    for kind, count in (("mos", MOS_NODES), ("mim", MIM_NODES)):
        if len(words) > count + 1 and words[count + 1].startswith("sky130_fd_pr__"):
            model = words[count + 1]
            if kind == "mos" and "fet" not in model or kind == "mim" and "cap_mim" not in model:
                continue
            return kind, words[1:count + 1], model, parameters(words[count + 2:], line_number)
    if any(word.startswith("sky130_fd_pr__") for word in words):
        raise NetlistError(f"line {line_number}: kit device not read: {' '.join(words)}")
    return None


def merge(text):
    """The netlist with parallel units merged, and the counts before and after."""
    lines = text.splitlines()
    groups = {}
    kept = []
    subckt_at = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if subckt_at is not None:
                raise NetlistError(f"line {number}: more than one .subckt")
            subckt_at = len(kept)
        if not words or words[0][0] not in "Xx":
            kept.append(line)
            continue
        found = device(words, number)
        if found is None:
            kept.append(line)
            continue
        kind, nodes, model, values = found
        if "w" not in values or "l" not in values:
            raise NetlistError(f"line {number}: {words[0]} has no w or l")
        sizes = tuple(sorted((k, v) for k, v in values.items() if k not in DIFFUSION))
        if kind == "mos":
            drain, gate, source, bulk = nodes
            key = (kind, model, gate, bulk, tuple(sorted((drain, source))), sizes)
        else:
            key = (kind, model, *nodes, sizes)
        groups.setdefault(key, []).append((words[0], nodes, values))
    if subckt_at is None:
        raise NetlistError("no .subckt in the netlist")

    merged = []
    for (kind, model, *_), units in groups.items():
        name, nodes, first = units[0]
        count = len(units)
        values = {k: v for k, v in first.items() if k not in DIFFUSION}
        if kind == "mos":
            drain = nodes[0]
            totals = dict.fromkeys(DIFFUSION, 0.0)
            for _, unit_nodes, unit in units:
                swapped = unit_nodes[0] != drain
                for k in DIFFUSION:
                    totals[k] += float(unit.get(OTHER_END[k] if swapped else k, 0.0))
            values = {**{k: f"{totals[k] / count:.6g}" for k in DIFFUSION}, **values}
        if count > 1:
            values |= {"mult": str(count), "m": str(count)}
        merged.append(" ".join([name, *nodes, model, *(f"{k}={v}" for k, v in values.items())]))

    result = kept[:subckt_at + 1] + merged + kept[subckt_at + 1:]
    before = sum(len(units) for units in groups.values())
    return "\n".join(result) + "\n", before, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--banner", default="", help="first comment line of the output")
    args = parser.parse_args()
    try:
        text, before, after = merge(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    if args.banner:
        text = f"* {args.banner}\n{text}"
    args.out.write_text(text)
    print(f"{args.out}: {before} kit devices as {after} instances")


if __name__ == "__main__":
    main()
