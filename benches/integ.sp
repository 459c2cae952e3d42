LEONS integrator zeros b1 and b2 at the converter's timing
* ------------------------------------------------------------------------------
* integ.sp  sharing steps b1 and b2 over two periods
* ------------------------------------------------------------------------------
* Two conversions one period apart, with the CDAC at a fixed code and the
* comparator held in reset. After S1 and S2 of the second period
*   v1' = b1 v1 + (1 - b1) r      v2' = b2 v2 + (1 - b2) v1'
* with r the top-plate residue before S1 and v1, v2 the values left by the first
* period, so the droop of C1 and C2 over one period is part of b1 and b2.

.param period   = 500n
.param tclk1    = 100n
.param tclk2    = {tclk1 + period}
.param tcode    = 5n
.param tshare   = 100n
.param width    = 20n

* first period: vin = +0.15 V, code 24; second: vin = +0.30 V, code 32
.param vin1     = 0.15
.param vin2     = 0.30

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
* Input, 200 ohm a side
* ------------------------------------------------------------------------------
* The input steps in the tracking phase between the two conversions.
.param tinput   = {tclk1 + 300n}
VINP    vinp_source  0 pwl(0 {vcm + vin1/2} {tinput} {vcm + vin1/2} {tinput + 1n} {vcm + vin2/2})
RINP    vinp_source  vinp  200
VINN    vinn_source  0 pwl(0 {vcm - vin1/2} {tinput} {vcm - vin1/2} {tinput + 1n} {vcm - vin2/2})
RINN    vinn_source  vinn  200

* ------------------------------------------------------------------------------
* Controls from kit inverters
* ------------------------------------------------------------------------------
* Every source below is the inverse of its control, since one kit inverter
* drives each control line.
.subckt integ_drive source out vdd
R1 source in 100
X1 in 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
.ends integ_drive

.param edge     = 0.2n
.param ts1a     = {tclk1 + tshare}
.param ts1b     = {tclk2 + tshare}
.param ttrk1    = {ts1a + 3*width + 10n}

* tracking until each sampling edge, back after S2
VTRKT   trkt_source  0 pwl(0 0 {tclk1} 0 {tclk1 + edge} {vdd}
+                          {ttrk1} {vdd} {ttrk1 + edge} 0
+                          {tclk2} 0 {tclk2 + edge} {vdd})
XTRKT   trkt_source trkt vdd_bench integ_drive

* reset of C1 and C2 at the start only
VRST    rst_source   0 pwl(0 0 50n 0 {50n + edge} {vdd})
XRST    rst_source rst vdd_bench integ_drive

* S1 and S2 at the width of the clock generator's handshake, with a gap of one width
VS1     s1_source    0 pwl(0 {vdd}
+                          {ts1a} {vdd} {ts1a + edge} 0 {ts1a + width} 0 {ts1a + width + edge} {vdd}
+                          {ts1b} {vdd} {ts1b + edge} 0 {ts1b + width} 0 {ts1b + width + edge} {vdd})
XS1     s1_source s1 vdd_bench integ_drive
VS2     s2_source    0 pwl(0 {vdd}
+                          {ts1a + 2*width} {vdd} {ts1a + 2*width + edge} 0
+                          {ts1a + 3*width} 0 {ts1a + 3*width + edge} {vdd}
+                          {ts1b + 2*width} {vdd} {ts1b + 2*width + edge} 0
+                          {ts1b + 3*width} 0 {ts1b + 3*width + edge} {vdd})
XS2     s2_source s2 vdd_bench integ_drive

* handshake request, early in the first tracking phase, for the width measurement
VSREQ   sreq_source  0 pwl(0 {vdd} 20n {vdd} {20n + edge} 0 70n 0 {70n + edge} {vdd})
XSREQ   sreq_source sreq vdd_bench integ_drive

* code 24 (011000) in the first conversion, 32 (100000) in the second
.param tc1      = {tclk1 + tcode}
.param tc2      = {tclk2 + tcode}
VD5     d5_source    0 pwl(0 {vdd} {tc2} {vdd} {tc2 + edge} 0)
XD5     d5_source d5 vdd_bench integ_drive
VD4     d4_source    0 pwl(0 {vdd} {tc1} {vdd} {tc1 + edge} 0 {tc2} 0 {tc2 + edge} {vdd})
XD4     d4_source d4 vdd_bench integ_drive
VD3     d3_source    0 pwl(0 {vdd} {tc1} {vdd} {tc1 + edge} 0 {tc2} 0 {tc2 + edge} {vdd})
XD3     d3_source d3 vdd_bench integ_drive
VDLOW   dlow_source  0 {vdd}
XD2     dlow_source d2 vdd_bench integ_drive
XD1     dlow_source d1 vdd_bench integ_drive
XD0     dlow_source d0 vdd_bench integ_drive

* the comparator clock stays in reset: CEN low
XCEN    vdd_bench cen vdd_bench integ_drive

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XSAMPLE vdd 0 vinp vinn vcm topp topn
+       botp6 botp5 botp4 botp3 botp2 botp1 botp0
+       botn6 botn5 botn4 botn3 botn2 botn1 botn0 trk trkt leons_sample
XCDAC   vdd 0 vrefp vrefn topp topn
+       botp6 botp5 botp4 botp3 botp2 botp1 botp0
+       botn6 botn5 botn4 botn3 botn2 botn1 botn0 trk d5 d4 d3 d2 d1 d0 leons_cdac
XCORE   vdd 0 vcm topp topn v1p v1n v2p v2n s1 s2 rst clkc force outp outn rdy leons_core
XCLKGEN vdd 0 trkt trk cen rdy clkc force sreq sack leons_clkgen

* ------------------------------------------------------------------------------
* Loads of the logic's input cells
* ------------------------------------------------------------------------------
XLOUTP  outp 0 0 vdd_bench vdd_bench load_outp sky130_fd_sc_hd__buf_1
XLOUTN  outn 0 0 vdd_bench vdd_bench load_outn sky130_fd_sc_hd__buf_1
XLRDY   rdy  0 0 vdd_bench vdd_bench load_rdy  sky130_fd_sc_hd__buf_1
XLSACK  sack 0 0 vdd_bench vdd_bench load_sack sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(topp) v(topn) v(v1p) v(v1n) v(v2p) v(v2n) v(sreq) v(sack) v(vdd_bench)

* ------------------------------------------------------------------------------
* Share width from the handshake
* ------------------------------------------------------------------------------
* S1 and S2 last the SREQ-to-SACK delay plus 3 ns for the logic's bridges.
tran 1n 80n
let half = v(vdd_bench)[0]/2
meas tran t_sack trig v(sreq) val=$&half rise=1 targ v(sack) val=$&half rise=1
let t_share_ns = (t_sack + 3n)*1e9
print t_share_ns
set share = "$&t_share_ns"
alterparam width = {$share*1e-9}
reset

* ------------------------------------------------------------------------------
* Two conversions
* ------------------------------------------------------------------------------
* The times below repeat tclk1 = 100 ns, tshare = 100 ns and the 500 ns period.
* A share wider than 40 ns runs past the end, so the last measure fails.
tran 1n 830n
let width = $share*1e-9
let t_res  = 699n
let t_v1a  = 200n + width + 5n
let t_v1b  = t_v1a + 500n
let t_v2a  = 200n + 3*width + 5n
let t_v2b  = t_v2a + 500n
let top = v(topp) - v(topn)
let v1  = v(v1p) - v(v1n)
let v2  = v(v2p) - v(v2n)
meas tran res find top at=$&t_res
meas tran v1a find v1 at=$&t_v1a
meas tran v1b find v1 at=$&t_v1b
meas tran v2a find v2 at=$&t_v2a
meas tran v2b find v2 at=$&t_v2b

let b1 = (v1b - res)/(v1a - res)
let b2 = (v2b - v1b)/(v2a - v1b)
let res_mv = res*1e3
let v1_mv  = v1b*1e3
let v2_mv  = v2b*1e3
print res_mv v1_mv v2_mv
print b1
print b2
.endc

.end
