LEONS clock generator, decision timeout with RDY withheld
* ------------------------------------------------------------------------------
* clkgen_force.sp  FORCE after the timeout, released by RDY
* ------------------------------------------------------------------------------
.param edge     = 0.2n
.param ttrkt    = 40n
.param tcen     = 50n
.param trdy     = 150n
.param tcenoff  = 170n
.param tend     = 190n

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

* drivers and loads of the bench run from their own supply
VBENCH  vdd_bench    0 {vdd}

* ------------------------------------------------------------------------------
* Input at VCM, 200 ohm a side
* ------------------------------------------------------------------------------
RINP    vcm_source   vinp  200
RINN    vcm_source   vinn  200

* ------------------------------------------------------------------------------
* Controls from the converter's kit drivers
* ------------------------------------------------------------------------------
.subckt force_buffer source out vdd
R1 source in 100
X1 in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends force_buffer

.subckt force_buffer4 source out vdd
R1 source in 100
X1 in 0 0 vdd vdd out sky130_fd_sc_hd__buf_4
.ends force_buffer4

.subckt force_inverter source out vdd
R1 source in 100
X1 in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
.ends force_inverter

* tracking ends, then CEN lets CLKC rise, and CEN drops once RDY has risen
VTRKT   trkt_source  0 pwl(0 {vdd} {ttrkt} {vdd} {ttrkt + edge} 0 {tend} 0 {tend + edge} {vdd})
XTRKT   trkt_source trkt vdd_bench force_buffer4
VCEN    cen_source   0 pwl(0 0 {tcen} 0 {tcen + edge} {vdd} {tcenoff} {vdd} {tcenoff + edge} 0)
XCEN    cen_source cen vdd_bench force_buffer
VSREQ   sreq_source  0 0
XSREQ   sreq_source sreq vdd_bench force_buffer

* RDY is withheld by a kit inverter, standing in for a comparator that never
* decides, until trdy
VRDY    rdy_source   0 pwl(0 {vdd} {trdy} {vdd} {trdy + edge} 0)
XRDY    rdy_source rdy vdd_bench force_inverter

* S1, S2 and the code low, RST high, so C1 and C2 sit at VCM
VLO     lo_source    0 {vdd}
XLO     lo_source lo vdd_bench force_inverter
VHI     hi_source    0 0
XHI     hi_source hi vdd_bench force_inverter

* ------------------------------------------------------------------------------
* Clock generator and its next stages
* ------------------------------------------------------------------------------
XCLKGEN vdd 0 trkt trk cen rdy clkc force sreq sack leons_clkgen

* TRK drives the sampling switches and the CDAC, CLKC and FORCE the core
XSAMPLE vdd 0 vinp vinn vcm topp topn
+       botp6 botp5 botp4 botp3 botp2 botp1 botp0
+       botn6 botn5 botn4 botn3 botn2 botn1 botn0 trk trkt leons_sample
XCDAC   vdd 0 vrefp vrefn topp topn
+       botp6 botp5 botp4 botp3 botp2 botp1 botp0
+       botn6 botn5 botn4 botn3 botn2 botn1 botn0 trk lo lo lo lo lo lo leons_cdac
XCORE   vdd 0 vcm topp topn v1p v1n v2p v2n lo lo hi clkc force outp outn rdy_core leons_core

* the logic's input cells on RDY, SACK and the core's outputs
XLRDY   rdy      0 0 vdd_bench vdd_bench load_rdy   sky130_fd_sc_hd__buf_1
XLSACK  sack     0 0 vdd_bench vdd_bench load_sack  sky130_fd_sc_hd__buf_1
XLOUTP  outp     0 0 vdd_bench vdd_bench load_outp  sky130_fd_sc_hd__buf_1
XLOUTN  outn     0 0 vdd_bench vdd_bench load_outn  sky130_fd_sc_hd__buf_1
XLCORE  rdy_core 0 0 vdd_bench vdd_bench load_core  sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(cen) v(clkc) v(rdy) v(force)
tran 0.1n 220n

* ------------------------------------------------------------------------------
* Timeout and release
* ------------------------------------------------------------------------------
* Each measure takes the first crossing, so a FORCE that glitches early, never
* rises or never falls fails here or against its row.
let half = v(vdd)[0]/2
meas tran t_clkc  when v(clkc)=$&half  rise=1
meas tran t_force when v(force)=$&half rise=1
meas tran t_rdy   when v(rdy)=$&half   rise=1
meas tran t_free  when v(force)=$&half fall=1
let held = t_force + 2n
meas tran force_low_v  max v(force) from=0 to=$&t_clkc
meas tran force_hold_v min v(force) from=$&held to=$&t_rdy

let force_ns         = (t_force - t_clkc)*1e9
let force_release_ns = (t_free - t_rdy)*1e9
print force_ns
print force_release_ns
print force_low_v
print force_hold_v
.endc
.end
