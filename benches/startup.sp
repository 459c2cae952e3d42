LEONS converter, start-up from the comparator tails at 0 V after a short reset, and V1 and V2 at 0 V at the second conversion
* ------------------------------------------------------------------------------
* startup.sp     converter limit case on transistors
* ------------------------------------------------------------------------------
.param fin    = 20k
.param ampl   = 0.21225
.param duty   = 0.5
.param treset = 20n
.include $ROOT/benches/adc_bench.inc

* Both integrators and the comparator's three tails start at 0 V, as after
* power-up. The tails are self-biased by their refresh capacitors, so the
* warm-up decisions after the reset start from 0 V (row warm_up_tails).
*
* The tails carry their names in the extracted core (xcmp_t0), which the
* benches simulate. signoff renames such nodes only for a core instance of the
* deck itself, not for one inside leons_adc, so a run on the schematic core
* (--schematic) stops on the missing nodes.
.ic v(xadc.v1p)=0 v(xadc.v1n)=0 v(xadc.v2p)=0 v(xadc.v2n)=0
.ic v(xadc.xcore.xcmp_t0)=0 v(xadc.xcore.xcmp_t1)=0 v(xadc.xcore.xcmp_t2)=0

* The reset and the warm-up hold V1 and V2 at VCM until the first CLK rise, so
* the integrators reach the loop from 0 V only after a disturbance. The bench
* makes one: kit NMOS switches pull V1 and V2 to ground for 15 ns while the
* input tracks after the first conversion, 350 ns after the first CLK rise,
* which is past DRDY at every corner (at most 256 ns) and before the next CLK.
* S1 and S2 are open then and no decision runs, so the second conversion
* starts with both integrators near 0 V and no reset to help. A pull within
* the first conversion's decisions would add an overload code to this case.
* w = 4 um against 2.4 pF of C1 leaves V1 and V2 within 2.4 mV of 0 V at every
* corner (design failures, section 3.14).
VPD     pd_drive     0 pwl(0 {vdd} {period+350n} {vdd} {period+350.2n} 0 {period+365n} 0 {period+365.2n} {vdd})
RPD     pd_drive     pd_in 100
XPD     pd_in    0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_2
XPD1P   xadc.v1p pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD1N   xadc.v1n pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2P   xadc.v2p pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2N   xadc.v2n pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.save v(pd)

.control
set num_threads=1
set filetype=binary
option reltol=1e-3 klu
tran 0.1n 11.45u 0 2n
write conv.raw
.endc
.end
