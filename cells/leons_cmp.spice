* ------------------------------------------------------------------------------
* leons_cmp.spice  three-input-pair dynamic comparator
* ------------------------------------------------------------------------------

.subckt leons_cmp VDD VSS INP INN V1P V1N V2P V2N CLKC FORCE OUTP OUTN RDY

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
XB1N CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XB1P CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
XB2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* output precharge
XPP DP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN DN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* residue pair, unit 12/0.35
* gm/ID 17 at VGS 0.7, 7 at 0.9 (tables/nfet_01v8_tt_1v80_27.csv)
XM0P DP INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM0N DN INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* first integrator pair, three units a side
XM1P0 DP V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1P1 DP V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1P2 DP V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1N0 DN V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1N1 DN V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1N2 DN V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second integrator pair, twelve units a side
XM2P0  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P1  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P2  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P3  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P4  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P5  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P6  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P7  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P8  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P9  DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P10 DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P11 DP V2P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N0  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N1  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N2  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N3  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N4  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N5  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N6  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N7  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N8  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N9  DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N10 DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N11 DN V2N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gate dummies, source and drain on S
* When S falls at the start of a decision, every gate on an input node gives
* channel charge to it. The dummies bring the top plates and V1 to the kick per
* unit of node capacitance that V2 sees (twelve pair units on C2 = 3 C'), so the
* pairs keep their 1:3:12 current ratio in weak inversion. A dummy channel is not
* pinched off and takes about 1.5 times the charge of a pair device, so the top
* plates get 2.375 units and V1 7.125. The fractions centre g2 over the corners.
XG0P0 S INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG0P1 S INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG0P2 S INP S VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
XG0N0 S INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG0N1 S INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG0N2 S INN S VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
XG1P0 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P1 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P2 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P3 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P4 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P5 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P6 S V1P S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1P7 S V1P S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
XG1N0 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N1 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N2 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N3 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N4 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N5 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N6 S V1N S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG1N7 S V1N S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* tail switch, reset and capacitor
* The tail switch opens as soon as RDY rises, so that the tail stops drawing
* charge from the outputs once the latch has decided.
XEN S  TEN  T   VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
XTR T  CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XT1N TEN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N TEN RDY  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P TS  CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P TEN RDY  TS  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Both load and tail capacitors are MOS gates held in inversion (VGS above 0.9 V
* at every corner), 4x denser than MIM. Neither sets a path gain, so MIM
* matching buys nothing here.
* tail 12 pF, gate on T, channel at VDD
XCT VDD T VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=24 m=24
* loads 1.3 pF, gate on DP and DN
XCLP VSS DP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCLN VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Latch timing
* ------------------------------------------------------------------------------
* The middle stage is enabled a fixed delay after CLKC rises, so that the
* preamplifier integrates into weak inversion at every corner. A threshold on
* the falling DP and DN fires within 1 ns at ff_1v98_85, near the start of
* the integration, and not within 10 ns at ss_1v62_m20.
XD1N DL1 CLKD VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1P DL1 CLKD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N DL2 DL1  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P DL2 DL1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N DL3 DL2  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P DL3 DL2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4N DL4 DL3  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P DL4 DL3  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable, low while CLKD and its delayed copy are both high
XE1N ENB CLKD E1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2N E1  DL4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE1P ENB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2P ENB DL4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Middle stage
* ------------------------------------------------------------------------------
* 5 uA/um at VSG 0.8 (tables/pfet_01v8_lvt_ss_1v62_m20.csv)
XMH VM ENB VDD VDD sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP IP DP  VM  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN IN DN  VM  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP IP CLKB VSS VSS sky130_fd_pr__nfet_01v8    w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN IN CLKB VSS VSS sky130_fd_pr__nfet_01v8    w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
XL1 X IP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 Y IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XF A FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
XOPN OUTP A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XOPP OUTP A VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
XONN OUTN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XONP OUTN B VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14

* RDY = OUTP or OUTN, as a NAND of the latch nodes. Its weak PMOS puts the
* threshold low, so RDY rises after the output inverters have switched.
XRN1 RDY A  R1  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 R1  B  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 RDY A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP2 RDY B  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends leons_cmp
