* ------------------------------------------------------------------------------
* leons_sample.spice  bottom-plate input gates and top-plate switches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------
.subckt leons_sample_inv VDD VSS A Y wn=0.65 wp=1.3 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_sample_inv

.subckt leons_sample_nand VDD VSS A B Y wn=1.3 wp=1.3
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_sample_nand

* ------------------------------------------------------------------------------
* LVT transmission gate
* ------------------------------------------------------------------------------
.subckt leons_sample_gate VDD VSS A B GN GP wn=0.42 wp=0.84
XN A GN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP A GP B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_sample_gate

.subckt leons_sample VDD VSS VINP VINN VCM TOPP TOPN BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 TRK TRKT

* ------------------------------------------------------------------------------
* Input gate enable with a delayed rise
* ------------------------------------------------------------------------------
* The gates close only after TRKD has risen as well, so they make after the CDAC
* reference switches have broken, and they break as soon as TRK falls. The chain
* is two stages longer than the CDAC's, whose path to its switch gates is shorter.
* 0.22 ns a stage at ss_1v62_m20, inv_l0p5 (tables/inverter_delay.csv)
XTD1 VDD VSS TRK   TRKM1 leons_sample_inv l=0.5
XTD2 VDD VSS TRKM1 TRKM2 leons_sample_inv l=0.5
XTD3 VDD VSS TRKM2 TRKM3 leons_sample_inv l=0.5
XTD4 VDD VSS TRKM3 TRKM4 leons_sample_inv l=0.5
XTD5 VDD VSS TRKM4 TRKM5 leons_sample_inv l=0.5
XTD6 VDD VSS TRKM5 TRKD  leons_sample_inv l=0.5
XON  VDD VSS TRK   TRKD  ONB leons_sample_nand

* about 90 fF of NMOS and 350 fF of PMOS gate on both sides together
XGN  VDD VSS ONB   GN    leons_sample_inv wn=2 wp=4
XGP  VDD VSS GN    GP    leons_sample_inv wn=4 wp=8

* ------------------------------------------------------------------------------
* Input gates
* ------------------------------------------------------------------------------
* Widths scale with the group, so every group has the same RC. n0.42/p0.84 per
* unit is 32 kohm at worst (0.85 V), 0.53 ns on a 16.8 fF unit; scaled from
* r_n1p2 = 13.3 kohm (tables/switch_lvt_ss_1v62_m20.csv).
XIP6 VDD VSS VINP BOTP6 GN GP leons_sample_gate wn=0.42 wp=0.84
XIP5 VDD VSS VINP BOTP5 GN GP leons_sample_gate wn=13.44 wp=26.88
XIP4 VDD VSS VINP BOTP4 GN GP leons_sample_gate wn=6.72 wp=13.44
XIP3 VDD VSS VINP BOTP3 GN GP leons_sample_gate wn=3.36 wp=6.72
XIP2 VDD VSS VINP BOTP2 GN GP leons_sample_gate wn=1.68 wp=3.36
XIP1 VDD VSS VINP BOTP1 GN GP leons_sample_gate wn=0.84 wp=1.68
XIP0 VDD VSS VINP BOTP0 GN GP leons_sample_gate wn=0.42 wp=0.84
XIN6 VDD VSS VINN BOTN6 GN GP leons_sample_gate wn=0.42 wp=0.84
XIN5 VDD VSS VINN BOTN5 GN GP leons_sample_gate wn=13.44 wp=26.88
XIN4 VDD VSS VINN BOTN4 GN GP leons_sample_gate wn=6.72 wp=13.44
XIN3 VDD VSS VINN BOTN3 GN GP leons_sample_gate wn=3.36 wp=6.72
XIN2 VDD VSS VINN BOTN2 GN GP leons_sample_gate wn=1.68 wp=3.36
XIN1 VDD VSS VINN BOTN1 GN GP leons_sample_gate wn=0.84 wp=1.68
XIN0 VDD VSS VINN BOTN0 GN GP leons_sample_gate wn=0.42 wp=0.84

* ------------------------------------------------------------------------------
* Top-plate switches
* ------------------------------------------------------------------------------
* TRKT falls before TRK, so these set the sampling instant. They open at VCM,
* so their charge injection is the same for every input.
XTB  VDD VSS TRKT TB leons_sample_inv
XTT  VDD VSS TB   TT leons_sample_inv
* 5.5 kohm at 0.9 V, n2p4 (tables/switch_lvt_ss_1v62_m20.csv)
XTP  VDD VSS VCM TOPP TT TB leons_sample_gate wn=2 wp=4
XTN  VDD VSS VCM TOPN TT TB leons_sample_gate wn=2 wp=4

.ends leons_sample
