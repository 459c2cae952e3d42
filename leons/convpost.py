# ------------------------------------------------------------------------------
# convpost.py  figures of the whole-converter run
# ------------------------------------------------------------------------------
"""Reads the waveform table that benches/conv.sp writes and prints its figures.

Run by signoff after the deck, in the run folder ($SIGNOFF_DIR), or by hand:
python3 -m leons.convpost [--limit] [conv.raw]
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .decimate import DecimatorError, sinc2

OSR            = 32
SETTLE_LSB     = 0.1
CODE_BOUND_LSB = 3.5
GAIN_TOLERANCE = 0.05
DECISION_FLOOR = 3e-3
PATH_GAINS     = (3.0, 12.0)
RAILS  = ("vdd", "vrefp", "vrefn", "vcm")
LOGIC  = ("clk", "drdy", "flag", "d5", "d4", "d3", "d2", "d1", "d0")
INSIDE = ("trkt", "trk", "s1", "s2", "clkc", "rdy", "outp")
PAIRS  = {"topd": ("topp", "topn"), "v1d": ("v1p", "v1n"), "v2d": ("v2p", "v2n"),
          **{f"botd{group}": (f"botp{group}", f"botn{group}") for group in range(7)}}
NODES  = ("time", *RAILS, *(f"v{rail}" for rail in RAILS), *LOGIC, "vinp", "vinn",
          *(f"xadc.{name}" for name in INSIDE), *(f"xadc.{node}" for pair in PAIRS.values() for node in pair))


class ConvError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice binary raw file, or of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ConvError(f"{path}: {error.strerror}") from None
    names, rows = (_read_raw if data.startswith(b"Title:") else _read_text)(path, data)
    missing = [name for name in NODES if name not in names]
    if missing:
        raise ConvError(f"{path}: missing columns {', '.join(missing)}")
    if not np.all(np.isfinite(rows)):
        raise ConvError(f"{path}: a value is not finite")
    if len(rows) < 2:
        raise ConvError(f"{path}: no waveform rows")
    nodes = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(nodes["time"]) < 0):
        raise ConvError(f"{path}: time runs backwards")
    return derive(nodes)


def derive(nodes):
    """The bench's node voltages and source currents as the signals that the figures use."""
    table = {name: nodes[name] for name in ("time", *RAILS, *LOGIC)}
    # A source's branch current flows into its positive node, so the current it delivers is the negative.
    table |= {f"i_{rail}": -nodes[f"v{rail}"] for rail in RAILS}
    table |= {name: nodes[f"xadc.{name}"] for name in INSIDE}
    table["vin"] = nodes["vinp"] - nodes["vinn"]
    for name, (positive, negative) in PAIRS.items():
        table[name] = nodes[f"xadc.{positive}"] - nodes[f"xadc.{negative}"]
    for name in ("top", "v1", "v2"):
        positive, negative = PAIRS[f"{name}d"]
        table[f"{name}c"] = (nodes[f"xadc.{positive}"] + nodes[f"xadc.{negative}"]) / 2
    return table


def _read_text(path, data):
    lines = [line for line in data.decode(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise ConvError(f"{path}: empty file")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ConvError(f"{path}: a row holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ConvError(f"{path}: rows do not all have {len(names)} values (truncated file?)")
    return names, rows


def _read_raw(path, data):
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ConvError(f"{path}: raw file without binary data")
    lines = head.decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise ConvError(f"{path}: raw data must be real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ConvError(f"{path}: raw header lacks its sizes") from None
    # ngspice writes a vector as v(name) or i(name) after its type
    names = [re.sub(r"^[vi]\((.*)\)$", r"\1", line.split()[1]) for line in lines if line.startswith("\t")]
    if len(names) != count:
        raise ConvError(f"{path}: raw header names {len(names)} of {count} variables")
    if len(body) != 8 * count * points:
        raise ConvError(f"{path}: {len(body)} bytes of data where {8 * count * points} were expected (truncated file?)")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(table, name, moment):
    return float(np.interp(moment, table["time"], table[name]))


def logic_level(table, name, moment):
    return at(table, name, moment) > at(table, "vdd", moment) / 2


def scales(table):
    """The logic threshold (half of VDD) and the quantizer's LSB of a run, in volts."""
    return float(np.mean(table["vdd"])) / 2, 2 * float(np.mean(table["vrefp"] - table["vrefn"])) / 64


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def conversions(table, half):
    """(sampling edge, DRDY rise, code, flag) of every conversion, in order."""
    time = table["time"]
    clock = crossings(time, table["clk"], half)
    ready = crossings(time, table["drdy"], half)
    found = []
    for start, end in zip(clock, np.append(clock[1:], time[-1])):
        inside = ready[(ready > start) & (ready < end)]
        if len(inside) != 1:
            raise ConvError(f"the conversion sampled at {start * 1e9:.1f} ns gave {len(inside)} DRDY rises")
        middle = (inside[0] + end) / 2
        code = sum(logic_level(table, f"d{bit}", middle) << bit for bit in range(6))
        found.append((start, inside[0], code, logic_level(table, "flag", middle)))
    return found


def function_error(table, found, lsb):
    """Largest difference between the decimated codes and the decimated input, in LSB."""
    codes = np.array([code for _, _, code, _ in found]) - 32
    sampled = np.array([at(table, "vin", start) for start, _, _, _ in found]) / lsb
    try:
        return float(np.max(np.abs(sinc2(codes, OSR) - sinc2(sampled, OSR))))
    except DecimatorError as error:
        raise ConvError(f"{len(found)} conversions: {error}") from None


def settling(table, found, lsb):
    """Longest time from the rise of TRK until every bottom plate follows the input and the top plates meet, within 0.1 LSB."""
    time, (half, _) = table["time"], scales(table)
    starts = crossings(time, table["trk"], half)
    clock = [start for start, _, _, _ in found]
    worst = 0.0
    for begin in starts:
        later = [edge for edge in clock if edge > begin]
        if not later:
            continue
        window = (time >= begin) & (time <= later[0])
        error = np.abs(table["topd"][window])
        for group in range(7):
            error = np.maximum(error, np.abs(table[f"botd{group}"][window] - table["vin"][window]))
        outside = np.flatnonzero(error > SETTLE_LSB * lsb)
        if len(outside) and outside[-1] == len(error) - 1:
            raise ConvError(f"tracking from {begin * 1e9:.1f} ns had not settled by the next sampling edge")
        if len(outside):
            last, moments = outside[-1], time[window]
            span = error[last] - error[last + 1]
            fraction = (error[last] - SETTLE_LSB * lsb) / span if span > 0 else 1.0
            worst = max(worst, moments[last] + fraction * (moments[last + 1] - moments[last]) - begin)
    return worst


def power(table, first, last):
    """Mean power from VDD plus the magnitude of each reference rail's, between two sampling edges.

    A rail that takes charge back (VREFN) still costs its source that energy, so
    every reference rail counts with its magnitude.
    """
    time = table["time"]
    window = (time >= first) & (time <= last)
    span = last - first

    def mean(name):
        return np.trapezoid(table[name][window] * table["i_" + name][window], time[window]) / span

    return mean("vdd") + sum(abs(mean(rail)) for rail in ("vrefp", "vrefn", "vcm"))


def shared_zero(before, after, shared):
    """b of after = b before + (1 - b) shared + k, fitted over every conversion.

    k is the constant differential step that the switch leaves, its charge
    injection and the comparator's kick. Without it the fit hands k's share to
    b whenever the integrator's mean is not zero.
    """
    matrix = np.column_stack([before - shared, np.ones_like(before)])
    if np.linalg.matrix_rank(matrix) < 2:
        raise ConvError("the integrator state never differs from the voltage it shares, so b can't be fitted")
    return float(np.linalg.lstsq(matrix, np.asarray(after - shared), rcond=None)[0][0])


def fitted_zero(before, after, drive):
    """b of after = b before + c drive + k, with c and k free, fitted over every conversion.

    k is the constant differential step that the switch leaves, as in
    shared_zero.
    """
    matrix = np.column_stack([before, drive, np.ones_like(before)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise ConvError("the integrator states and their drive never vary apart, so b can't be fitted")
    return float(np.linalg.lstsq(matrix, np.asarray(after), rcond=None)[0][0])


def sharing(table, half, found, lsb):
    """b of each sharing step, fitted from the states just before and after S1 and S2.

    S1 closes while the last DAC update is still settling, so the residue that
    S1 shares is taken from the code and the sampled input, whose scale onto the
    top plates the fit finds by itself. S2 shares the settled top plates.
    """
    time, guard = table["time"], 0.5e-9
    edges = {name: (crossings(time, table[name], half), crossings(time, table[name], half, rising=False)) for name in ("s1", "s2")}
    first, rows = [], []
    for (start, ready, code, _), end in zip(found, [start for start, _, _, _ in found[1:]] + [time[-1]]):
        moments = [edge[(edge > start) & (edge < end)] for pair in edges.values() for edge in pair]
        if any(len(moment) != 1 for moment in moments):
            continue
        s1_on, s1_off, s2_on, s2_off = (float(moment[0]) for moment in moments)
        error = (code - 32) * lsb - at(table, "vin", start)
        first.append((at(table, "v1d", s1_on - guard), at(table, "v1d", s1_off + guard), error))
        rows.append((at(table, "v2d", s2_on - guard), at(table, "v2d", s2_off + guard), at(table, "topd", s2_on - guard)))
    if len(rows) < 3:
        raise ConvError(f"only {len(rows)} conversions ran both sharing steps")
    first, rows = np.array(first), np.array(rows)
    return fitted_zero(*first.T), shared_zero(*rows.T), first[:, 1], rows[:, 1]


def clkc_rises(table, half, found):
    """Every CLKC rise, and whether it lies between a conversion's sampling edge and its DRDY rise."""
    rises = crossings(table["time"], table["clkc"], half)
    inside = np.array([any(start < edge < done for start, done, _, _ in found) for edge in rises], dtype=bool)
    return rises, inside


def conversion_strobes(rises, inside):
    """The CLKC rises of conversions.

    The warm-up decisions after reset set only the comparator's tails, so they
    belong to no conversion.
    """
    if not inside.any():
        raise ConvError("CLKC never rises within a conversion, so its decisions can't be judged")
    return rises[inside]


def warm_up(rises, inside, first):
    """CLKC rises before the first sampling edge, and those after it outside any conversion.

    After reset the logic runs a fixed count of warm-up decisions while the
    input tracks and then rests until CLK rises, so the first count shows the
    warm-up ran whole and the second that the comparator rested between
    conversions.
    """
    return int(np.sum(rises < first)), int(np.sum(~inside & (rises > first)))


def decision_misses(table, half, strobes):
    """Decisions at these CLKC rises whose side differs from the sign of top + 3 V1 + 12 V2 by more than the allowed gain error."""
    time = table["time"]
    ready = crossings(time, table["rdy"], half)
    misses = 0
    for strobe in strobes:
        later = ready[ready > strobe]
        if not len(later):
            continue
        states = [at(table, name, strobe) for name in ("topd", "v1d", "v2d")]
        total = states[0] + PATH_GAINS[0] * states[1] + PATH_GAINS[1] * states[2]
        margin = GAIN_TOLERANCE * (PATH_GAINS[0] * abs(states[1]) + PATH_GAINS[1] * abs(states[2])) + DECISION_FLOOR
        if abs(total) > margin and (total > 0) != logic_level(table, "outp", later[0] + 0.2e-9):
            misses += 1
    return misses


def common_mode_offsets(table, strobes):
    """Signed largest offset of the common mode of V1 and of V2 from that of the top plates, at these CLKC rises."""
    time = table["time"]
    top = np.interp(strobes, time, table["topc"])
    worst = []
    for name in ("v1c", "v2c"):
        offset = np.interp(strobes, time, table[name]) - top
        worst.append(float(offset[np.argmax(np.abs(offset))]))
    return worst


def track_gap(table, half):
    """Shortest delay from the fall of TRKT to the fall of TRK."""
    time = table["time"]
    top = crossings(time, table["trkt"], half, rising=False)
    bottom = crossings(time, table["trk"], half, rising=False)
    gaps = [bottom[bottom > edge][0] - edge for edge in top if np.any(bottom > edge)]
    if not gaps:
        raise ConvError("no fall of TRK follows a fall of TRKT")
    return min(gaps)


def figures(table):
    half, lsb = scales(table)
    found = conversions(table, half)
    busy = max(ready - start for start, ready, _, _ in found)
    settle = settling(table, found, lsb)
    b1, b2, v1, v2 = sharing(table, half, found, lsb)
    rises, inside = clkc_rises(table, half, found)
    strobes = conversion_strobes(rises, inside)
    v1_cm, v2_cm = common_mode_offsets(table, strobes)
    warm, idle = warm_up(rises, inside, found[0][0])
    return {
        "err_lsb":     function_error(table, found, lsb),
        "t_conv_ns":   (busy + settle) * 1e9,
        "t_busy_ns":   busy * 1e9,
        "t_settle_ns": settle * 1e9,
        "p_uw":        power(table, found[0][0], found[-1][0]) * 1e6,
        "v1pp_mv":     float(np.ptp(v1)) * 1e3,
        "v2pp_mv":     float(np.ptp(v2)) * 1e3,
        "v1_cm_mv":    v1_cm * 1e3,
        "v2_cm_mv":    v2_cm * 1e3,
        "share_b1":    b1,
        "share_b2":    b2,
        "dec_miss":    decision_misses(table, half, strobes),
        "warm_dec":    warm,
        "idle_dec":    idle,
        "trk_gap_ns":  track_gap(table, half) * 1e9,
        "flags":       sum(flag for _, _, _, flag in found),
        "conversions": len(found),
    }, [code for _, _, code, _ in found]


def code_deviation(table, found, lsb):
    """|code - input| of each conversion in LSB, with the input taken at its sampling edge."""
    return [abs(code - 32 - at(table, "vin", start) / lsb) for start, _, code, _ in found]


def limit_figures(table):
    """Figures of the short limit-case runs.

    The NTF (1 - 0.75 z^-1)^2 has the coefficients 1, -1.5 and 0.5625, so a code
    lies within 3.06 LSB of its input while the loop works. A conversion counts
    as valid when it is unflagged and within 3.5 LSB, which leaves room for the
    path gains' tolerance.
    """
    half, lsb = scales(table)
    found = conversions(table, half)
    deviation = code_deviation(table, found, lsb)
    valid = [not flag and error <= CODE_BOUND_LSB for (_, _, _, flag), error in zip(found, deviation)]
    invalid = [index for index, good in enumerate(valid) if not good]
    warm, idle = warm_up(*clkc_rises(table, half, found), found[0][0])
    return {
        "startup_conv": invalid[-1] + 1 if invalid else 0,
        "warm_dec":     warm,
        "idle_dec":     idle,
        "code_dev_lsb": max(deviation),
        "flags":        sum(flag for _, _, _, flag in found),
        "conversions":  len(found),
    }, [code for _, _, code, _ in found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leons.convpost", description="Figures of a whole-converter run.")
    parser.add_argument("raw", nargs="?", help="waveform file (default: conv.raw in $SIGNOFF_DIR)")
    parser.add_argument("--limit", action="store_true", help="figures of a short limit-case run")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = Path(arguments.raw) if arguments.raw else Path(os.environ.get("SIGNOFF_DIR", ".")) / "conv.raw"
    try:
        results, codes = (limit_figures if arguments.limit else figures)(read_table(path))
    except ConvError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (path.parent / "codes.csv").write_text("code\n" + "".join(f"{code}\n" for code in codes))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
