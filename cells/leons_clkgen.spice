* ------------------------------------------------------------------------------
* leons_clkgen.spice  comparator clock, timeout and sharing delays
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------
* Widths of inv_l0p5 at minimum length (tables/inverter_delay.csv).
.subckt leons_clkgen_inv VDD VSS A Y wn=0.65 wp=1.3 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_clkgen_inv

.subckt leons_clkgen_nand2 VDD VSS A B Y wn=1.3 wp=1.3
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_clkgen_nand2

.subckt leons_clkgen_nand3 VDD VSS A B C Y wn=1.95 wp=1.3
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_clkgen_nand3

.subckt leons_clkgen_nor2 VDD VSS A B Y wn=0.65 wp=2.6
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_clkgen_nor2

* ------------------------------------------------------------------------------
* Rising-edge delay
* ------------------------------------------------------------------------------
* A long NMOS discharges a MIM load slowly and a wide PMOS recharges it at once,
* so only the rising edge of A is delayed and the cell is ready again within a
* nanosecond of A falling. The NMOS sets the delay because its current moves
* less than the PMOS's between ss_1v62_m20 and ff_1v98_85 (at L = 1 um 105 and
* 132 uA/um, tables/nfet_01v8_*.csv). Channels beyond 1 um are set from a
* transient sweep. The restoring inverter has a long channel to limit its
* crowbar current on the slow ramp, and a wide PMOS to put its threshold near
* mid-rail, where the ramp is still steep.
.subckt leons_clkgen_delay VDD VSS A Y l=1 c=5 wr=1
XN N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP N A VDD VDD sky130_fd_pr__pfet_01v8 w={wr} l=0.15 ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
XC N VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
XRN Y N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP Y N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends leons_clkgen_delay

* The timeout runs on every decision, so its current is set by an always-on
* long NMOS under a small switch. CLKC then drives one small gate, and the
* smaller current lets the MIM shrink, which cuts the energy of each decision.
.subckt leons_clkgen_timer VDD VSS A Y l=16 c=5
XS N A M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL M VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP N A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC N VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
XRN Y N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP Y N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends leons_clkgen_timer

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
.subckt leons_clkgen VDD VSS TRKT TRK CEN RDY CLKC FORCE SREQ SACK

* tracking: TRK falls one delay after TRKT, rises with it
XTI   VDD VSS TRKT TRKTB        leons_clkgen_inv
XTD   VDD VSS TRKTB TRKD        leons_clkgen_delay l=1 c=5     $ 3.5 ns at ss_1v62_m20
XTN   VDD VSS TRKTB TRKD TRKN   leons_clkgen_nand2
XTB   VDD VSS TRKN TRKB         leons_clkgen_inv
XTO   VDD VSS TRKB TRK          leons_clkgen_inv wn=2 wp=4

* comparator clock: rises one settling delay after CEN and !TRK meet
* CLKC falls only when the logic drops CEN in answer to RDY, so RDY stays high
* until the logic has taken the bit and no decision can be lost between them.
* CEN while TRKT is high enables CLKC too. In a conversion CEN and TRKT are
* never high together; the logic raises both only for its warm-up decisions
* after reset, which run while the top plates track. TRKW = !TRK or TRKT, from
* TRKN, which is TRK before its buffers.
XTW   VDD VSS TRKN TRKTB TRKW   leons_clkgen_nand2
XEN   VDD VSS CEN TRKW ENB      leons_clkgen_nand2
XENI  VDD VSS ENB EN            leons_clkgen_inv
XCD   VDD VSS EN END            leons_clkgen_delay l=2 c=4 wr=2 $ 4.8 ns at ss_1v62_m20
XCN   VDD VSS EN END CLKN       leons_clkgen_nand2
XCO   VDD VSS CLKN CLKC         leons_clkgen_inv wn=2 wp=4

* decision timeout: FORCE while CLKC has been high one timeout and RDY is low
XRI   VDD VSS RDY RDYB          leons_clkgen_inv
XFD   VDD VSS CLKC FORD         leons_clkgen_timer l=16 c=4.7  $ 30 ns at ss_1v62_m20, 13 ns at ff_1v98_85
XFN   VDD VSS CLKC FORD RDYB FORN leons_clkgen_nand3
XFO   VDD VSS FORN FORCE        leons_clkgen_inv wn=1.3 wp=2.6

* sharing: SACK rises one sharing time after SREQ and falls a short gap after
* it, through a latch. The rise sets the widths of S1 and S2. The fall only
* has to keep S1 and S2 apart, so it is kept short to save busy time.
XSI   VDD VSS SREQ SREQB        leons_clkgen_inv
XSR   VDD VSS SREQ SET          leons_clkgen_delay l=8 c=5.5   $ 24 ns at ss_1v62_m20, 12 ns at ff_1v98_85
XSF   VDD VSS SREQB CLR         leons_clkgen_delay l=2 c=4 wr=2 $ 4.8 ns at ss_1v62_m20
XSL1  VDD VSS SET ACKQ ACKQB    leons_clkgen_nor2
XSL2  VDD VSS CLR ACKQB ACKQ    leons_clkgen_nor2
XSO   VDD VSS ACKQB SACK        leons_clkgen_inv

.ends leons_clkgen
