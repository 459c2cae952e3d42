# ------------------------------------------------------------------------------
# conv_table.py  synthetic converter waveforms for the post-script tests
# ------------------------------------------------------------------------------
"""Piecewise-linear waveforms of a converter run whose figures are known.

Each conversion is a dict that may set code, busy, settle, gap, residue,
outp_wrong, flag, idle, top_cm, v1_cm, v2_cm, v1_cm_idle and v2_cm_idle. idle
puts a CLKC rise after the conversion's DRDY, as a comparator that does not
rest would give. The common
modes are offsets: top_cm from VCM, v1_cm and v2_cm from the top plates' during
the decisions, and the idle ones from VCM while the converter tracks. warm
puts that many warm-up decisions before the first conversion, as after reset,
each against the sign of a residue of -50 mV and with the top plates' common
mode 0.4 V above V1's and V2's. step is a constant differential step that
each sharing leaves on V1 and V2, as a switch's charge injection would. Times
are in seconds, voltages in volts.
"""
import numpy as np

VDD      = 1.8
VCM      = 0.9
PERIOD   = 500e-9
EDGE     = 0.1e-9
LSB      = 2 * (1.2 - 0.6) / 64
ALPHA    = 0.95
I_VDD    = 20e-6
I_VREFP  = 1e-6
I_VREFN  = -1.5e-6
NAMES = ("time", "vdd", "vrefp", "vrefn", "vcm", "i_vdd", "i_vrefp", "i_vrefn", "i_vcm",
         "clk", "drdy", "flag", "d5", "d4", "d3", "d2", "d1", "d0", "vin",
         "trkt", "trk", "s1", "s2", "clkc", "rdy", "outp", "topd", "v1d", "v2d",
         "topc", "v1c", "v2c", *(f"botd{group}" for group in range(7)))
PAIRS = {"topd": ("topp", "topn"), "v1d": ("v1p", "v1n"), "v2d": ("v2p", "v2n"),
         **{f"botd{group}": (f"botp{group}", f"botn{group}") for group in range(7)}}


def nodes_of(columns):
    """The bench's node voltages and source currents that give these signals."""
    nodes = {name: columns[name] for name in ("time", "vdd", "vrefp", "vrefn", "vcm", "clk", "drdy", "flag",
                                              "d5", "d4", "d3", "d2", "d1", "d0")}
    nodes |= {f"v{rail}": -columns[f"i_{rail}"] for rail in ("vdd", "vrefp", "vrefn", "vcm")}
    nodes |= {"vinp": VCM + columns["vin"] / 2, "vinn": VCM - columns["vin"] / 2}
    nodes |= {f"xadc.{name}": columns[name] for name in ("trkt", "trk", "s1", "s2", "clkc", "rdy", "outp")}
    for name, (positive, negative) in PAIRS.items():
        common = columns.get(name[:-1] + "c", VCM)
        nodes[f"xadc.{positive}"] = common + columns[name] / 2
        nodes[f"xadc.{negative}"] = common - columns[name] / 2
    return nodes


class Wave:
    def __init__(self, start):
        self.points = [(0.0, start)]

    def step(self, moment, value):
        self.points += [(moment, self.points[-1][1]), (moment + EDGE, value)]

    def ramp(self, moment, value):
        self.points.append((moment, value))

    def sample(self, grid):
        times, values = zip(*self.points)
        return np.interp(grid, times, values)


def build(conversions, vin_lsb=None, b1=0.75, b2=0.75, raw=False, warm=0, step=0.0):
    """The table as text, in the form ngspice wrdata writes with wr_vecnames and wr_singlescale,
    or as the bytes of a binary raw file."""
    count = len(conversions)
    if vin_lsb is None:
        vin_lsb = 0.37 * ((7 * np.arange(count)) % 11 - 5)
    vin_lsb = np.asarray(vin_lsb, dtype=float)
    waves = {name: Wave(0.0) for name in NAMES if name not in ("time",)}
    waves["trkt"], waves["trk"] = Wave(VDD), Wave(VDD)
    waves["topc"], waves["v1c"], waves["v2c"] = Wave(VCM), Wave(VCM), Wave(VCM)
    v1 = v2 = 0.0
    for decision in range(warm):
        strobe = 5e-9 + decision * 15e-9
        waves["topd"].step(strobe - 2e-9, -0.05)
        waves["topc"].step(strobe - 2e-9, VCM + 0.4)
        waves["outp"].step(strobe, VDD)
        waves["clkc"].step(strobe, VDD)
        waves["rdy"].step(strobe + 5e-9, VDD)
        waves["clkc"].step(strobe + 7e-9, 0.0)
        waves["rdy"].step(strobe + 8e-9, 0.0)
        waves["outp"].step(strobe + 8e-9, 0.0)
    start = 10e-9 + warm * 15e-9
    for index, settings in enumerate(conversions):
        busy, settle = settings.get("busy", 200e-9), settings.get("settle", 100e-9)
        vin = vin_lsb[index] * LSB
        code = settings.get("code", int(np.floor(vin_lsb[index] + 32.5)))
        gap = settings.get("gap", 3e-9)
        residue = settings.get("residue", ALPHA * ((code - 32) * LSB - vin))
        waves["vin"].step(start - 5e-9, vin)
        for group in range(7):
            waves[f"botd{group}"].step(start - 5e-9, vin)
        waves["clk"].step(start, VDD)
        waves["clk"].step(start + PERIOD / 2, 0.0)
        waves["drdy"].step(start, 0.0)
        waves["trkt"].step(start, 0.0)
        waves["trk"].step(start + gap, 0.0)

        # Six decisions, each with its own strobe and ready
        waves["topd"].step(start + 5e-9, residue)
        top_cm = VCM + settings.get("top_cm", 0.0)
        waves["topc"].step(start + 5e-9, top_cm)
        waves["v1c"].step(start + 5e-9, top_cm + settings.get("v1_cm", 0.0))
        waves["v2c"].step(start + 5e-9, top_cm + settings.get("v2_cm", 0.0))
        total = residue + 3 * v1 + 12 * v2
        for decision in range(6):
            strobe = start + 10e-9 + decision * 15e-9
            side = (total > 0) != bool(settings.get("outp_wrong")) if decision == 0 else total > 0
            waves["outp"].step(strobe, VDD if side else 0.0)
            waves["clkc"].step(strobe, VDD)
            waves["rdy"].step(strobe + 5e-9, VDD)
            waves["clkc"].step(strobe + 7e-9, 0.0)
            waves["rdy"].step(strobe + 8e-9, 0.0)
            waves["outp"].step(strobe + 8e-9, 0.0)

        # Sharing
        share = start + busy - 60e-9
        waves["s1"].step(share, VDD)
        v1 = b1 * v1 + (1 - b1) * residue + step
        waves["v1d"].step(share + 2e-9, v1)
        waves["topd"].step(share + 2e-9, v1)
        waves["s1"].step(share + 25e-9, 0.0)
        waves["s2"].step(share + 30e-9, VDD)
        v2 = b2 * v2 + (1 - b2) * v1 + step
        waves["v2d"].step(share + 32e-9, v2)
        waves["topd"].step(share + 32e-9, v2)
        waves["s2"].step(share + 55e-9, 0.0)

        # Outputs and tracking
        ready = start + busy
        for bit in range(6):
            waves[f"d{bit}"].step(ready - 1e-9, VDD * ((code >> bit) & 1))
        waves["flag"].step(ready - 1e-9, VDD * bool(settings.get("flag")))
        waves["drdy"].step(ready, VDD)
        waves["topc"].step(ready, VCM)
        waves["v1c"].step(ready, VCM + settings.get("v1_cm_idle", 0.0))
        waves["v2c"].step(ready, VCM + settings.get("v2_cm_idle", 0.0))
        waves["trkt"].step(ready, VDD)
        waves["trk"].step(ready, VDD)
        if settings.get("idle"):
            waves["clkc"].step(ready + 20e-9, VDD)
            waves["clkc"].step(ready + 27e-9, 0.0)
        waves["topd"].ramp(ready + EDGE, waves["topd"].points[-1][1])
        waves["topd"].ramp(ready + settle, 0.0)
        for group in range(7):
            wave = waves[f"botd{group}"]
            wave.step(ready, vin + 10 * LSB)
            wave.ramp(ready + settle, vin)
        start += PERIOD

    grid = np.unique(np.concatenate([[time for time, _ in wave.points] for wave in waves.values()] + [[start]]))
    columns = {"time": grid}
    for name, wave in waves.items():
        columns[name] = wave.sample(grid)
    columns["vdd"][:] = VDD
    columns["vrefp"][:], columns["vrefn"][:], columns["vcm"][:] = 1.2, 0.6, VCM
    columns["i_vdd"][:], columns["i_vrefp"][:], columns["i_vrefn"][:], columns["i_vcm"][:] = I_VDD, I_VREFP, I_VREFN, 0.0
    nodes = nodes_of(columns)
    names = list(nodes)
    if raw:
        head = ["Title: synthetic converter run", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(names)}", f"No. Points: {len(grid)}", "Variables:"]
        head += [f"\t{index}\t{name if name == 'time' else f'v({name})'}\tvoltage" for index, name in enumerate(names)]
        data = np.column_stack([nodes[name] for name in names]).astype("<f8")
        return ("\n".join(head) + "\nBinary:\n").encode() + data.tobytes()
    lines = [" ".join(names)] + [" ".join(f"{nodes[name][row]:.9e}" for name in names) for row in range(len(grid))]
    return "\n".join(lines) + "\n"
