<!-- ---------------------------------------------------------------------------
README.md  LEONS noise-shaping SAR converter
---------------------------------------------------------------------------- -->
# LEONS

LEONS is a 2 MS/s, 6-bit asynchronous SAR ADC with fully passive second-order
noise shaping, on SKY130 at 1.8 V. After every conversion the CDAC residue is
shared onto C1 and then onto C2, and a three-pair dynamic comparator adds the
residue and both integrator voltages with gains 1, 3 and 12. Both NTF zeros sit
at b = 0.75, so NTF(z) = (1 - 0.75 z^-1)^2, and the converter reaches its
resolution over 31.25 kHz (OSR 32) with no OTA, no bias current and no trim. It
digitizes multiplexed biopotential and PPG channels on a wearable sensor hub.

```
 VINP,VINN ─► leons_sample ──BOTP/N[6:0]──► leons_cdac ◄── VREFP, VREFN
   VCM ───────►    │ TOPP/N (top plates)        ▲ D[5:0], TRK
                   ▼                            │
   ┌─────────── leons_core ───────────────────┐ │
   │ leons_int   S1 ─► C1 (V1P/N)             │ │
   │             S2 ─► C2 (V2P/N)             │ │
   │ leons_cmp   pairs 1 : 3 : 12 on TOP,V1,V2│ │
   └──────┬──────────────────▲────────────────┘ │
      OUTP, RDY         CLKC, FORCE             │
          ▼                  │                  │
   leons_logic (d_cosim) ◄──► leons_clkgen ─────┘ TRK
          │  TRKT, CEN, SREQ, SACK
          ▼ DOUT[5:0], FLAG, DRDY
```

## Results

The table below holds every row of the specification and the rows of the
project's own. Each figure comes from one run of `.ci/run` on a clean clone
of 018369d, described under "Run times", which ran every bench named at the
specification's three corners on one thread a run, with the core (comparator,
C1, C2 and their switches) extracted from its layout and the other blocks as
schematics. The worst corner
is named with each figure. The model, logic and flow rows are pending, and so
are the rows that the extracted core misses, as listed in `signoff/pending`.

| Row | Limit | Figure (worst corner) | Status | View | Run |
|---|---|---|---|---|---|
| sndr | at least 64 dB | none | pending | model | model not built |
| sfdr | at least 68 dB | none | pending | model | model not built |
| gain1 | 2.85 to 3.15 | 3.091 (ss_1v62_m20, sample 3 of 3), 3.020 at least | met | extracted | cmp_gain |
| gain2 | 11.4 to 12.6 | 12.344 (ss_1v62_m20, sample 3 of 3), 11.816 at least | met | extracted | cmp_gain |
| core_gain2 | 11.4 to 12.6 | 12.344 (ss_1v62_m20, sample 3 of 3), 11.816 at least | met | extracted | cmp_gain, signoff/core.toml |
| b1 | 0.72 to 0.78 | 0.7474 (ff_1v98_85), 0.7493 at most | met | extracted | integ |
| b2 | 0.72 to 0.78 | 0.7487 (tt_1v80_27), 0.7500 at most | met | extracted | integ |
| noise | at most 600 uV | 826.5 uV (ff_1v98_85), 588 uV at ss_1v62_m20, 547 uV at tt_1v80_27, a .noise estimate of every stage | pending | extracted | cmp_noise |
| conv_time | at most 400 ns | 317.9 ns (ss_1v62_m20) | met | extracted | conv |
| power | at most 80 uW | 71.7 uW (tt_1v80_27), without the logic | met, logic open | extracted | conv |
| function_tt | at most 0.5 LSB | 0.038 LSB (tt_1v80_27) | met | extracted | conv |
| function | at most 0.5 LSB | 0.049 LSB (ff_1v98_85) | met | extracted | conv |
| agree | at most 0.25 LSB | none | pending | model | model not built |
| logic_bench, logic_reset | 0 | none | pending | | not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | pending | | not built |
| share_b1 (own) | 0.72 to 0.78 | 0.7410 (ff_1v98_85), 0.7478 at most | met | extracted | conv |
| share_b2 (own) | 0.72 to 0.78 | 0.7672 (ff_1v98_85), 0.7536 at least | met | extracted | conv |
| decisions (own) | 0 misses | 12 (ff_1v98_85), 4 at ss_1v62_m20, 2 at tt_1v80_27 | pending | extracted | conv |
| v1_cm, v2_cm (own) | -8 to 8 mV | 2.45 and 2.43 mV (ff_1v98_85), -1.72 and -2.07 mV at ss_1v62_m20 | met | extracted | conv |
| warm_up (own) | 10 CLKC rises | 10 (every corner) | met | extracted | conv |
| warm_up_tails (own) | 10 CLKC rises | 10 (every corner), from all three tails at 0 V | met | extracted | startup |
| idle_decisions (own) | 0 | 0 (every corner) | met | extracted | conv |
| trk_gap (own) | at least 1 ns | 1.75 ns (ff_1v98_85) | met | extracted | conv |
| force_timeout (own) | 10 to 30 ns | 12.3 to 29.4 ns (ff_1v98_85, ss_1v62_m20) | met | schematic | clkgen_force |
| force_release (own) | at most 1 ns | 0.23 ns (ss_1v62_m20) | met | schematic | clkgen_force |
| startup (own) | at most 20 conversions | 22 (ss_1v62_m20), no valid code in the bench's 22 conversions; 0 at tt_1v80_27 and ff_1v98_85 | pending | extracted | startup |
| meta_complete (own) | at least 3 | 3 (every corner) | met | extracted | metastability |
| meta_flag (own) | at least 1 | 0 | pending | extracted | metastability |
| duty10_flags, duty90_flags (own) | 0 | 0 (every corner) | met | extracted | duty10, duty90 |
| duty10_codes, duty90_codes (own) | at most 3.5 LSB | 0.91 LSB (ss_1v62_m20), 0.50 LSB at tt_1v80_27 and 0.49 LSB at ff_1v98_85 | met | extracted | duty10, duty90 |

In the same run the comparator spent 4.44 pJ a decision at tt_1v80_27 on the
extracted core (``cmp_noise.e_pj``; 2.89 pJ at ss_1v62_m20 and 5.80 pJ at
ff_1v98_85), against the architecture's budget of 2.5 pJ. The wiring of its
logic nodes adds about 0.8 pJ (design failures, section 3.12), and the middle
stage sized for the noise row 0.23 pJ (section 3.15). The miss is listed as
comparator-energy. A decision takes 14.6 ns from CLKC at tt_1v80_27, 22.9 ns at
ss_1v62_m20 and 7.4 ns at ff_1v98_85 (``cmp_noise.tdec_ns``).

The noise row is estimated stage by stage. cmp_noise freezes the
preamplifier, the middle stage and the latch's input pair each at its own
operating point, takes the kT/C of the resets of DP, DN, IP and IN, and refers
each to the residue through the gains measured in the same run. The residue
pair is one unit of the preamplifier's sixteen, so the residue reaches DP - DN
with a gain of 0.38 to 0.53 only. The row is met at tt_1v80_27 and ss_1v62_m20
and missed at ff_1v98_85, where the preamplifier and the reset of DP and DN
alone give 589 uV, after three recorded attempts (design failures, section
3.15).

The power row passes on its figure, but the logic's own power is still to be
added from the flow report, so it is kept open in the pending list.

The comparator's tails are refreshed, not biased: each settles at its own level
within about eight decisions, and the warm-up after RST_N rises sets them before
the first conversion (Reset and wake-up, under Use). The start-up bench starts
all three tails from 0 V, and the warm_up_tails row counts the warm-up
decisions from there. Since the reset and the warm-up return V1 and V2 to VCM,
the bench pulls both integrators to ground with kit switches while the input
tracks after the first conversion, and the startup row counts the conversions
until the codes are valid from there (design failures, section 3.14).

The decisions row, of the project's own, is missed on the extracted core and
stands in the pending list. The extracted comparator trips a few millivolts of
top + 3 V1 + 12 V2 from zero, which the loop carries on its integrators but the
row counts. The residue pair is a sixteenth of the preamplifier, so small
differences of wiring capacitance between mirror nodes of the latch move the
threshold; three layout attempts brought them to 0.05 fF at most (design
failures, section 3.13).

### The core's layout

![leons_core](doc/leons_core.png)

The picture is written by `klayout -zz -r layout/leons_core_png.py -rd
gds=build/layout/leons_core.gds -rd png=doc/leons_core.png`.

`make layout` draws the core with `layout/leons_core.tcl` (Magic) into
`build/layout/` and runs signoff's drawn checks on it: no DRC error in KLayout
or Magic, and an LVS match in netgen. The benches simulate signoff's
extraction of the core (`layout/extract.toml`) with its parallel units merged
into one instance with mult and m each by `tools/merge_parallel.py`, which
keeps every wiring capacitor and the kit's mismatch scaling. Signoff matches
that netlist to the schematic again before any bench runs. The core measures
188.8 um x 272.2 um (51,387 um2, `leons_core.area_um2`). The input pairs are
interdigitated about a common centre, with the residue pair in the middle and
dummies at both ends. The latch and the middle stage are drawn as a mirror
image between the MIMs of IP and IN, with each of A, B, IP and IN on a metal1
track between two VDD shields and RDY's NMOS stack drawn twice in opposite
order. C1 and C2 are unit arrays with P and N interleaved inside a ring of
dummy units, and TOPP and TOPN, V1P and V1N, and V2P and V2N are routed as
mirror images. Extraction adds about 270 fF to V1 and 305 fF to V2, and C1 and
C2 have 195 and 188 units so that b1 and b2 sit near 0.75 on the extracted
core (0.749 each at tt_1v80_27 in the run that the Results name).

Two planted faults are [[fault]] entries of `signoff/core.toml`, each a patch
in `tests/faults/`: a refresh unit of the second pair left out in schematic and
layout alike, and the residue pair's refresh node strapped in metal3 over the
RFB line, which LVS passes. Both must fail core_gain2, and both did in the
run that the Results name: with the refresh unit left out g2 read 11.123 to
11.426 (8 of 9 runs outside the row), and with the strap 10.771 to 11.143
(9 of 9).

### Further runs outside CI

| Target | Record |
|---|---|
| `make crossings` | block benches at four crossings of process, supply, temperature and passives: the crossing runs (`doc/crossings.rst`) |
| `make sensitivity` | g1 and g2 with the top-plate capacitance 15% above and below its value and V2's common mode 10 mV off: the sensitivity runs (`doc/sensitivity.rst`) |

### Run times

That run of `.ci/run`, with an empty HOME, took 6,651 s on this machine with
no other run of this project alongside, and exited 0.
`signoff/core.toml` ended in SIGNOFF PASS, with core_gain2 from 11.816 to
12.344 and both planted faults caught (refresh_unit_missing at 11.123 to
11.426, 8 of 9 values outside the row; rf0_strap at 10.771 to 11.143, 9 of 9).
`signoff/leons.toml` ended in SIGNOFF OPEN: 23 of its 35 rows met, and the 12
missed or not measured all on the pending list (sndr, sfdr, agree, the logic
and flow rows, noise, decisions, startup and meta_flag). The cmp_noise run at
ff_1v98_85 set CI's time: it started 4 minutes in and took 106 minutes, against
55 and 56 minutes at tt_1v80_27 and ss_1v62_m20 and 65 to 68 minutes for the
three conv runs. This exceeds the 30 minutes that the specification aims at
for CI.

Each bench runs on one ngspice thread. Since the machine is shared, the conv
deck's run time is given against the first cut's deck, run side by side on the
same machine at the same corner. These side-by-side runs were made before the
comparator's middle stage was sized for noise and have not been repeated
since. Over the first 20 conversions at tt_1v80_27 it took 817 s against the
first cut's 848 s, a ratio of 0.96 against the budget of 0.5, so the run time
stays on the pending list (conv-runtime). The merge of the extracted core's
parallel units gave most of that: the same 20 conversions took 0.69 of the
time with the core as Magic writes it, unit by unit, and one cmp_gain run
0.30. The trials are in the design failures,
section 5.

| Bench | Corner | Wall time | Load |
|---|---|---|---|
| conv, first 20 conversions, units merged | tt_1v80_27 | 817 s | 4 runs on 8 cores |
| conv, first 20 conversions, first cut's deck | tt_1v80_27 | 848 s | 4 runs on 8 cores |
| cmp_gain, sample 1, units merged | tt_1v80_27 | 158 s | 4 runs on 8 cores |
| cmp_gain, sample 1, units as extracted | tt_1v80_27 | 521 s | 4 runs on 8 cores |
| make crossings, 16 runs, units as extracted | four crossings | 22 min | with 4 conv runs |

## Use

Two commands cover normal work. Both need the tools of this machine: ngspice
with d_cosim, Verilator, Magic, the SKY130 PDK under `PDK_ROOT`, and `signoff`,
the sign-off command that judges every row (with KLayout and netgen for the
drawn checks). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the
list in `signoff/pending`.

| Command | Result |
|---|---|
| `make sim` | the whole converter (bench conv) at tt_1v80_27, or `make sim BENCH=NAME CORNER=NAME` |
| `make test` | the logic library and the core's layout built from source, the unit tests, then `signoff run` on each configuration in `signoff/` side by side, and the pending list |
| `make layout` | the core's layout and its simulated netlist in `build/layout/`, then signoff's drawn checks on it (DRC, LVS, extraction) |
| `make crossings` | the crossing runs, outside CI |
| `make sensitivity` | the path gains with the top plate and V2's common mode moved, outside CI |
| `make tables` | gm/ID, ID/W, gm/gds, Cgg/W, switch resistance and inverter delay tables in `tables/` |
| `make cosim` | the Verilator library of the logic for d_cosim, in `build/cosim/` |
| `python -m leons.spectrum codes.csv --osr 32` | SNDR, SFDR, ENOB and the signal bin of a code record |

The Python packages are numpy and pytest, which `.ci/run` installs, and
matplotlib for the plot tool.

### Input range

The full scale is 1.2 Vpp differential about VCM, so each input stays within
0.6 V to 1.2 V. An input beyond full scale overloads the noise-shaping loop.
Once the input has returned, codes can stay wrong with FLAG low until RST_N is
pulsed, so keep the input within full scale, or pulse RST_N after an overload
(open item overload).

### Reset and wake-up

RST_N low resets the logic, opens S1 and S2 and returns V1 and V2 to VCM; the
comparator rests. When RST_N rises the comparator makes 10 warm-up decisions
while the input tracks, which sets its refreshed tails at their working level,
and then rests; V1 and V2 stay at VCM until the first CLK rise. From the rise
of RST_N to the end of the tenth warm-up decision the warm-up took 159 ns at
ff_1v98_85, 237 ns at tt_1v80_27 and 364 ns at ss_1v62_m20 (duty10 in the run
that the Results name, from tails near VDD), and the converter benches give
the first CLK rise 400 ns after RST_N rises. A CLK rise within the warm-up
ends it early, and the first conversions may then be wrong without FLAG (open
item early-clk). The tails leak towards VDD while the clock is stopped, so
pulse RST_N after a pause before converting again (open item tail-rest). From
V1 = V2 = 0 V the codes were valid from the first conversion at tt_1v80_27 and
ff_1v98_85, but none was valid within 22 conversions at ss_1v62_m20, so pulse
RST_N after anything that upsets V1 and V2.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file per block |
| `rtl/` | the logic and its d_cosim wrapper (SystemVerilog) |
| `benches/` | ngspice decks of every row |
| `leons/` | the spectrum tool, the sinc² decimator and the converter post script |
| `tables/` | device tables, generated by `tools/make_tables.py` |
| `tools/` | the table generator, the merge of parallel units in the extracted core and the plot tool |
| `signoff/` | the sign-off configurations (`leons.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| `layout/` | the core's layout script (Magic), the configuration of its extraction and the script of its picture |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | unit tests, with the inputs they write in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures, the crossing runs and the sensitivity runs |
