* ------------------------------------------------------------------------------
* adc_bench.inc  converter fixture shared by the converter benches
* ------------------------------------------------------------------------------
* Each deck sets fin, ampl, duty, treset and vic before including this file.
* CLK first rises at one period, 500 ns. A deck with treset = 100 ns leaves
* 400 ns from the rise of RST_N for the comparator's warm-up decisions and the
* tracking after them; the start-up deck's reset of 20 ns leaves more.
.include $ROOT/cells/leons_adc.spice

.param period = 500n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VVDD    vdd_source   0 {vdd}
RVDD    vdd_source   vdd   0.5
VVREFP  vrefp_source 0 {vrefp}
RVREFP  vrefp_source vrefp 10
VVREFN  vrefn_source 0 {vrefn}
RVREFN  vrefn_source vrefn 10
VVCM    vcm_source   0 {vcm}
RVCM    vcm_source   vcm   10

* Drivers and loads of the bench run from their own supply, so VVDD carries the
* converter's current alone.
VBENCH  vdd_bench    0 {vdd}

* ------------------------------------------------------------------------------
* Input, 200 ohm a side
* ------------------------------------------------------------------------------
VINP    vinp_source  0 sin({vcm} {ampl}  {fin} 0 0 0)
RINP    vinp_source  vinp 200
VINN    vinn_source  0 sin({vcm} {-ampl} {fin} 0 0 0)
RINN    vinn_source  vinn 200

* ------------------------------------------------------------------------------
* Clock and reset from kit inverters
* ------------------------------------------------------------------------------
VCLK    clk_drive    0 pulse({vdd} 0 {period} 0.2n 0.2n {duty*period-0.2n} {period})
RCLK    clk_drive    clk_in 100
XCLK    clk_in   0 0 vdd_bench vdd_bench clk   sky130_fd_sc_hd__inv_2
VRST    rst_drive    0 pwl(0 {vdd} {treset} {vdd} {treset+0.2n} 0)
RRST    rst_drive    rst_in 100
XRST    rst_in   0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Converter and output loads
* ------------------------------------------------------------------------------
XADC vdd 0 vrefp vrefn vcm vinp vinn clk rst_n d5 d4 d3 d2 d1 d0 flag drdy leons_adc

XL5 d5   0 0 vdd_bench vdd_bench load5 sky130_fd_sc_hd__buf_1
XL4 d4   0 0 vdd_bench vdd_bench load4 sky130_fd_sc_hd__buf_1
XL3 d3   0 0 vdd_bench vdd_bench load3 sky130_fd_sc_hd__buf_1
XL2 d2   0 0 vdd_bench vdd_bench load2 sky130_fd_sc_hd__buf_1
XL1 d1   0 0 vdd_bench vdd_bench load1 sky130_fd_sc_hd__buf_1
XL0 d0   0 0 vdd_bench vdd_bench load0 sky130_fd_sc_hd__buf_1
XLF flag 0 0 vdd_bench vdd_bench loadf sky130_fd_sc_hd__buf_1
XLR drdy 0 0 vdd_bench vdd_bench loadr sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Nodes that leons.convpost reads
* ------------------------------------------------------------------------------
.save v(vdd) v(vrefp) v(vrefn) v(vcm) i(VVDD) i(VVREFP) i(VVREFN) i(VVCM)
.save v(clk) v(drdy) v(flag) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp) v(vinn)
.save v(xadc.trkt) v(xadc.trk) v(xadc.s1) v(xadc.s2) v(xadc.clkc) v(xadc.rdy) v(xadc.outp)
.save v(xadc.topp) v(xadc.topn) v(xadc.v1p) v(xadc.v1n) v(xadc.v2p) v(xadc.v2n)
.save v(xadc.botp0) v(xadc.botn0) v(xadc.botp1) v(xadc.botn1) v(xadc.botp2) v(xadc.botn2)
.save v(xadc.botp3) v(xadc.botn3) v(xadc.botp4) v(xadc.botn4) v(xadc.botp5) v(xadc.botn5)
.save v(xadc.botp6) v(xadc.botn6)
