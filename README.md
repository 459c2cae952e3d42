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
project's own, as run by `signoff sim signoff/leons.toml` with all benches at
their corners on one thread a run (the same runs that `make test` makes). Every
transistor figure comes from the schematics, since no block is drawn yet. The
worst corner is named with each figure. The model, logic and flow rows are
pending, as listed in `signoff/pending`.

| Row | Limit | Figure (worst corner) | Status | View | Run |
|---|---|---|---|---|---|
| sndr | at least 64 dB | none | pending | model | model not built |
| sfdr | at least 68 dB | none | pending | model | model not built |
| gain1 | 2.85 to 3.15 | 2.869 (ff_1v98_85, sample 1 of 3) | met | schematic | cmp_gain |
| gain2 | 11.4 to 12.6 | 11.475 (ff_1v98_85, sample 3 of 3) | met | schematic | cmp_gain |
| b1 | 0.72 to 0.78 | 0.748 (ff_1v98_85) | met | schematic | integ |
| b2 | 0.72 to 0.78 | 0.752 (ss_1v62_m20) | met | schematic | integ |
| noise | at most 600 uV | 749 uV (ff_1v98_85), a .noise estimate | pending | schematic | cmp_noise |
| conv_time | at most 400 ns | 215.7 ns (ss_1v62_m20) | met | schematic | conv |
| power | at most 80 uW | 74.3 uW (tt_1v80_27), logic not counted | open | schematic | conv |
| function_tt | at most 0.5 LSB | 0.054 LSB (tt_1v80_27) | met | schematic | conv |
| function | at most 0.5 LSB | 0.061 LSB (ff_1v98_85) | met | schematic | conv |
| agree | at most 0.25 LSB | none | pending | model | model not built |
| logic_bench, logic_reset | 0 | none | pending | | not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none | pending | | not built |
| share_b1 (own) | 0.72 to 0.78 | 0.760 (ss_1v62_m20) | met | schematic | conv |
| share_b2 (own) | 0.72 to 0.78 | 0.765 (ff_1v98_85) | met | schematic | conv |
| decisions (own) | 0 misses | 0 | met | schematic | conv |
| trk_gap (own) | at least 1 ns | 1.73 ns (ff_1v98_85) | met | schematic | conv |
| startup (own) | at most 20 conversions | 0 | met | schematic | startup |
| meta_complete (own) | at least 3 | 3 | met | schematic | metastability |
| meta_flag (own) | at least 1 | 0 | pending | schematic | metastability |
| duty10_flags, duty90_flags (own) | 0 | 0 | met | schematic | duty10, duty90 |
| duty10_codes, duty90_codes (own) | at most 3.5 LSB | 1.14 LSB (ff_1v98_85) | met | schematic | duty10, duty90 |

The power row passes on its figure, but the logic's own power is still to be
added from the flow report, so it is kept open in the pending list.

The integrators work in the whole converter. Over the 100 conversions at
tt_1v80_27 the differential state of C1 after each S1 step spans 6.1 mV and
that of C2 after each S2 step spans 1.0 mV (conv.v1pp_mv and conv.v2pp_mv),
and the plot below shows the codes against the input with both states.

![conv at tt_1v80_27](doc/conv_tt.png)

The plot is written by `python3 tools/plot_conv.py RAW doc/conv_tt.png` from the
raw file of the conv run at tt_1v80_27.

### Run times

Each bench runs on one ngspice thread. The times below are wall times of the
runs above, eight at a time on eight cores.

| Bench | Corner | Wall time |
|---|---|---|
| cmp_gain | tt_1v80_27, one sample | 111 s |
| cmp_noise | tt_1v80_27 | 31 s |
| integ | tt_1v80_27 | 33 s |
| conv, 100 conversions | tt_1v80_27 | 62 min |
| conv, 100 conversions | ss_1v62_m20 | 63 min |
| conv, 100 conversions | ff_1v98_85 | 60 min |
| conv, 10 conversions, before the solver settings | tt_1v80_27 | 17 min |
| startup, 22 conversions | tt_1v80_27 | 14 min |
| metastability, 3 conversions | tt_1v80_27 | 115 s |
| duty10, duty90, 12 conversions | tt_1v80_27 | 508 s, 455 s |

100 conversions take far more than the 10-minute budget. The solver settings
that were tried are recorded in the design failures, and the run time stays on
the pending list. One run of `.ci/run` from a clean clone took 61 minutes and
ended in `SIGNOFF OPEN`.

## Use

Two commands cover normal work. Both need the tools of this machine: ngspice
with d_cosim, Verilator, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges every row. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the
list in `signoff/pending`.

| Command | Result |
|---|---|
| `make sim` | the whole converter (bench conv) at tt_1v80_27, or `make sim BENCH=NAME CORNER=NAME` |
| `make test` | the logic library built from source, the unit tests, then `signoff run` on each configuration in `signoff/` and the pending list |
| `make tables` | gm/ID, ID/W, gm/gds, Cgg/W, switch resistance and inverter delay tables in `tables/` |
| `make cosim` | the Verilator library of the logic for d_cosim, in `build/cosim/` |
| `python -m leons.spectrum codes.csv --osr 32` | SNDR, SFDR, ENOB and the signal bin of a code record |

The Python packages are numpy and pytest, which `.ci/run` installs, and
matplotlib for the plot tool.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file per block |
| `rtl/` | the logic and its d_cosim wrapper (SystemVerilog) |
| `benches/` | ngspice decks of every row |
| `leons/` | the spectrum tool, the sinc² decimator and the converter post script |
| `tables/` | device tables, generated by `tools/make_tables.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, with the inputs they write in `tests/cases/` |
| `doc/` | the design review table and the design failures |
