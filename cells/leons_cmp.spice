* ------------------------------------------------------------------------------
* leons_cmp.spice  three-input-pair dynamic comparator
* ------------------------------------------------------------------------------

.subckt leons_cmp VDD VSS INP INN V1P V1N V2P V2N CLKC FORCE OUTP OUTN RDY

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
XB1N CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XB1P CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
XB2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The input pairs are PMOS because the kit's PMOS channel noise is a third of
* the NMOS's at the same current: 0.5 to 0.7 times full shot noise against 1.6
* to 2.9 (single-device .noise runs at tt_1v80_27 and ff_1v98_85, L = 0.15 to
* 2 um). Each pair draws from its own tail, so a common-mode offset between
* TOP, V1 and V2 moves a pair's charge by the offset over VDD minus its tail,
* not exponentially as on a shared source.

* outputs reset to VSS, 0.5 pF loads
XRDP DP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDN DN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP DP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCLN DN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pairs 1 : 3 : 12, unit 24/0.35, about 0.5 uA/um in the integration
* A unit of 48 um ran deeper in weak inversion and was quieter, but its linear
* range of 2 n kT/q is narrower than the offset that the pairs' mismatch leaves
* at the residue input (sigma 3.1 mV a 48/0.35 unit, 4 units' worth referred
* to the residue), and g2 read up to 16 at ss_1v62_m20 with mismatch.
XM0P DP INP S0 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM0N DN INN S0 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM1P DP V1P S1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=3 m=3
XM1N DN V1N S1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=3 m=3
XM2P DP V2P S2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=12 m=12
XM2N DN V2N S2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=12 m=12

* Refreshed tails. A tail capacitor T is never reset. In every reset its small
* refresh capacitor RF is charged to VDD, and in every decision RF is shared
* onto T while T feeds the pair. The tail then settles, within about eight
* decisions of start-up, where a decision draws exactly the charge that RF
* brings, Cd (VDD - T). This holds the pairs just above weak inversion at
* every corner, where an emptied or fully recharged tail would spend most of
* its charge in strong inversion.
XTS0 S0  TENB T0  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS1 S1  TENB T1  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XTS2 S2  TENB T2  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
XRA0 RF0 TENB T0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRA1 RF1 TENB T1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=3 m=3
XRA2 RF2 TENB T2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=12 m=12
XRB0 RF0 RFB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1 RF1 RFB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=3 m=3
XRB2 RF2 RFB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=12 m=12

* MOS capacitors in inversion, T and RF stay above 0.9 V. Ct = 0.7 pF and
* Cd = 0.15 pF a unit. The second pair's tail is 0.5% larger because its gates
* take four times the source kick per unit of node capacitance (12 units on
* 3 C'), which lowers its share when the tail switch closes.
XCT0 VSS T0  VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=8   ad=2.9  as=2.9  pd=20.58 ps=20.58
XCT1 VSS T1  VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=8   ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=3 m=3
XCT2 VSS T2  VSS VSS sky130_fd_pr__nfet_01v8 w=10.05 l=8  ad=2.91 as=2.91 pd=20.68 ps=20.68 mult=12 m=12
XCD0 VSS RF0 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2  l=2.5 ad=2.09 as=2.09 pd=14.98 ps=14.98
XCD1 VSS RF1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2  l=2.5 ad=2.09 as=2.09 pd=14.98 ps=14.98 mult=3 m=3
XCD2 VSS RF2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.24 l=2.5 ad=2.1  as=2.1  pd=15.06 ps=15.06 mult=12 m=12

* tail enable, TEN = CLKC and not DL4
* The tails open as soon as the middle stage is enabled, so that the
* preamplifier stops drawing charge once the middle stage takes over. DL4
* rises before RDY in every decision, a forced one included, so the gate has
* no RDY input. That input and its wiring cost 0.08 pJ a decision on the
* extracted core (cmp_noise at tt_1v80_27). XT4 takes the sizes of the
* removed RDY input.
XT1N TEN  CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N TEN  DL4  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P TS   CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4P TEN  DL4  TS  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3N TENB TEN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P TENB TEN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh enable, RFB low while TENB and CLKB are both high
* RF charges only after it has left T and leaves VDD before it meets T again,
* so VDD never shorts onto a tail, also on a forced decision.
XF1N RFB  TENB F1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2N F1   CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1P RFB  TENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2P RFB  CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Latch timing
* ------------------------------------------------------------------------------
* The middle stage is enabled a fixed delay after CLKC rises, or earlier by
* the level trigger below. A long NMOS discharges a MIM load and a wide PMOS
* recharges it at once, so only the rising edge of DL4 is delayed, and the cell
* is ready again within a nanosecond, because CLKC stays low for under 5 ns
* between the decisions of a conversion.
* The MIM sets the delay, so the few femtofarads of wiring that a drawn
* inverter chain gains do not move it. The restoring inverter has long channels
* to limit its crowbar current on the slow ramp.
XDN DN1 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP DN1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC DN1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XDRN DL4 DN1 DLM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XDRP DL4 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=1    ad=0.44 as=0.44 pd=3.58 ps=3.58

* level trigger, LV falls once DP and DN both pass an NMOS threshold
* DL4 then rises at once, so the enable follows whichever comes first, the
* fixed delay or the preamplifier's outputs. At ff_1v98_85 DP and DN reached
* the tails' level before the fixed delay, and the gain to the middle stage
* fell to 0.07 there. LV is precharged through the whole reset, so its PMOS is
* of minimum size.
XLVP LV  CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The 2/0.15 stack adds about 2 fF to the 0.5 pF loads and still pulls LV down
* within the preamplifier's window at ff_1v98_85. One gate of a stack sits on
* the drain side and loads its output more, so the stack is drawn twice at
* half width, DP over DN and DN over DP. XLVE, as wide as the stack, cuts it
* off once the middle stage is enabled, because the outputs pass the threshold
* after the fixed delay as well, and discharging LV then cost 0.02 pJ a
* decision (cmp_noise at tt_1v80_27, extracted).
XLV1 LV  DP   LV1 VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLV2 LV1 DN   LVG VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLV3 LV  DN   LV2 VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLV4 LV2 DP   LVG VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLVE LVG ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* XDRL cuts the restoring NMOS off while XDRQ pulls DL4 up. XDRL is twice
* XDRN's width at minimum length, so that the fixed delay stays as it was, and
* XDRQ at minimum length raises DL4 far faster than the long restoring PMOS.
XDRL DLM LV   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDRQ DL4 LV   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable, low while CLKD and its delayed copy are both high
XE1N ENB CLKD E1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2N E1  DL4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE1P ENB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2P ENB DL4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Middle stage
* ------------------------------------------------------------------------------
* The side whose preamplifier output has risen less turns its PMOS on harder.
* The residue reaches DP - DN with a gain of only 0.4 to 0.5, so this stage's
* noise counts at twice its size or more. The pair is wide and short, so that
* it stays in weak inversion at the current that the tail lets through, and
* its area keeps the offset below that of the 4/0.35 pair that gave 20 to
* 80 mV at ss_1v62_m20.
XIP IP  DP   VM  VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIN IN  DN   VM  VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRP IP  CLKB VSS VSS sky130_fd_pr__nfet_01v8    w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRN IN  CLKB VSS VSS sky130_fd_pr__nfet_01v8    w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* tail, limited while enabled and off once RDY rises
* The long 2/0.5 device sets the stage's current, and the short switch on RDY,
* twice its width, stops it once the latch has decided.
XMH VM  ENB  VMS VDD sky130_fd_pr__pfet_01v8    w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMR VMS RDY  VDD VDD sky130_fd_pr__pfet_01v8    w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* integrating capacitors, 4.25 um x 4.25 um
* They set the charge that the stage integrates before the latch takes over,
* and with it the stage's noise and the kT/C of its reset. The tail's current
* was doubled with them, so that the stage's window stays as it was.
XCIP IP VSS sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
XCIN IN VSS sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The input pair is 12/0.5 for its own noise and offset, which reach the
* residue input divided by a gain of 1.3 (ff_1v98_85) to 2.6 only. Its gates
* also add to IP's and IN's capacitance.
XL1 X IP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL2 Y IN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3 A B X   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 B A Y   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 A B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6 B A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
XL7  A CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL8  B CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL9  X CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XL10 Y CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* force, pulls A low so that OUTP wins
* B carries an equal device held off, because the unmatched drain load on A
* alone gave 4 to 11 mV of offset.
XF  A FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB B VSS   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
XOPN OUTP A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XOPP OUTP A VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
XONN OUTN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XONP OUTN B VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14

* RDY = OUTP or OUTN, as a NAND of the latch nodes. Its weak PMOS puts the
* threshold low, so RDY rises after the output inverters have switched. The
* NMOS stack is drawn twice at half width, A over B and B over A, so that A and
* B carry the same load and the same wiring to RDY: one stack alone gave 5 to
* 10 mV of offset at the residue input on the extracted core at ff_1v98_85.
XRN1 RDY A  R1  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRN2 R1  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRN3 RDY B  R2  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRN4 R2  A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRP1 RDY A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP2 RDY B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends leons_cmp
