* ------------------------------------------------------------------------------
* leons_cdac.spice  binary MIM CDAC with reference switches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------
.subckt leons_cdac_inv VDD VSS A Y wn=0.65 wp=1.3 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_cdac_inv

.subckt leons_cdac_nand VDD VSS A B Y wn=1.3 wp=1.3
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_cdac_nand

.subckt leons_cdac_nor VDD VSS A B Y wn=0.65 wp=2.6
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leons_cdac_nor

* ------------------------------------------------------------------------------
* Reference switches of one group
* ------------------------------------------------------------------------------
.subckt leons_cdac_switch VDD VSS VREFP VREFN BOT GP GN wn=0.42 wp=0.5
XSP BOT GP VREFP VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XSN BOT GN VREFN VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends leons_cdac_switch

.subckt leons_cdac VDD VSS VREFP VREFN TOPP TOPN BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 TRK D5 D4 D3 D2 D1 D0

* ------------------------------------------------------------------------------
* Enable with a delayed rise
* ------------------------------------------------------------------------------
* EN drops as soon as TRK rises but comes back only after TRKD has fallen, so the
* reference switches break before the input gates make and make after they break.
* 0.22 ns a stage at ss_1v62_m20, inv_l0p5 (tables/inverter_delay.csv)
XTD1 VDD VSS TRK   TRKM1 leons_cdac_inv l=0.5
XTD2 VDD VSS TRKM1 TRKM2 leons_cdac_inv l=0.5
XTD3 VDD VSS TRKM2 TRKM3 leons_cdac_inv l=0.5
XTD4 VDD VSS TRKM3 TRKD  leons_cdac_inv l=0.5
XEN  VDD VSS TRK   TRKD  EN leons_cdac_nor
XENB VDD VSS EN    ENB      leons_cdac_inv

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
* HI = D and EN, LO = not D and EN. HI drives the N-side NMOS and its inverse
* the P-side PMOS, LO the P-side NMOS and its inverse the N-side PMOS. The two
* switches of a group can overlap by up to two gate delays when D changes, a
* crowbar of a few fC from VREFP to VREFN.
XDB5 VDD VSS D5 DB5           leons_cdac_inv
XHI5 VDD VSS D5 EN HIB5       leons_cdac_nand
XHO5 VDD VSS HIB5 HI5         leons_cdac_inv
XLO5 VDD VSS DB5 EN LOB5      leons_cdac_nand
XLI5 VDD VSS LOB5 LO5         leons_cdac_inv
XDB4 VDD VSS D4 DB4           leons_cdac_inv
XHI4 VDD VSS D4 EN HIB4       leons_cdac_nand
XHO4 VDD VSS HIB4 HI4         leons_cdac_inv
XLO4 VDD VSS DB4 EN LOB4      leons_cdac_nand
XLI4 VDD VSS LOB4 LO4         leons_cdac_inv
XDB3 VDD VSS D3 DB3           leons_cdac_inv
XHI3 VDD VSS D3 EN HIB3       leons_cdac_nand
XHO3 VDD VSS HIB3 HI3         leons_cdac_inv
XLO3 VDD VSS DB3 EN LOB3      leons_cdac_nand
XLI3 VDD VSS LOB3 LO3         leons_cdac_inv
XDB2 VDD VSS D2 DB2           leons_cdac_inv
XHI2 VDD VSS D2 EN HIB2       leons_cdac_nand
XHO2 VDD VSS HIB2 HI2         leons_cdac_inv
XLO2 VDD VSS DB2 EN LOB2      leons_cdac_nand
XLI2 VDD VSS LOB2 LO2         leons_cdac_inv
XDB1 VDD VSS D1 DB1           leons_cdac_inv
XHI1 VDD VSS D1 EN HIB1       leons_cdac_nand
XHO1 VDD VSS HIB1 HI1         leons_cdac_inv
XLO1 VDD VSS DB1 EN LOB1      leons_cdac_nand
XLI1 VDD VSS LOB1 LO1         leons_cdac_inv
XDB0 VDD VSS D0 DB0           leons_cdac_inv
XHI0 VDD VSS D0 EN HIB0       leons_cdac_nand
XHO0 VDD VSS HIB0 HI0         leons_cdac_inv
XLO0 VDD VSS DB0 EN LOB0      leons_cdac_nand
XLI0 VDD VSS LOB0 LO0         leons_cdac_inv

* ------------------------------------------------------------------------------
* Group switches
* ------------------------------------------------------------------------------
* Widths scale with the group so every group settles with the same RC. Per unit
* 0.2 um NMOS (5.4 kohm um at 0.6 V, r_n1) and 0.5 um PMOS (13.4 kohm um at 1.2 V,
* r_p2) give 27 kohm, 0.45 ns on a 16.8 fF unit (tables/switch_std_ss_1v62_m20.csv).
* Groups of one and two units sit at the minimum width.
XSP5 VDD VSS VREFP VREFN BOTP5 HIB5  LO5  leons_cdac_switch wn=6.4 wp=16
XSP4 VDD VSS VREFP VREFN BOTP4 HIB4  LO4  leons_cdac_switch wn=3.2 wp=8
XSP3 VDD VSS VREFP VREFN BOTP3 HIB3  LO3  leons_cdac_switch wn=1.6 wp=4
XSP2 VDD VSS VREFP VREFN BOTP2 HIB2  LO2  leons_cdac_switch wn=0.8 wp=2
XSP1 VDD VSS VREFP VREFN BOTP1 HIB1  LO1  leons_cdac_switch wn=0.42 wp=1
XSP0 VDD VSS VREFP VREFN BOTP0 HIB0  LO0  leons_cdac_switch wn=0.42 wp=0.5
XSN5 VDD VSS VREFP VREFN BOTN5 LOB5  HI5  leons_cdac_switch wn=6.4 wp=16
XSN4 VDD VSS VREFP VREFN BOTN4 LOB4  HI4  leons_cdac_switch wn=3.2 wp=8
XSN3 VDD VSS VREFP VREFN BOTN3 LOB3  HI3  leons_cdac_switch wn=1.6 wp=4
XSN2 VDD VSS VREFP VREFN BOTN2 LOB2  HI2  leons_cdac_switch wn=0.8 wp=2
XSN1 VDD VSS VREFP VREFN BOTN1 LOB1  HI1  leons_cdac_switch wn=0.42 wp=1
XSN0 VDD VSS VREFP VREFN BOTN0 LOB0  HI0  leons_cdac_switch wn=0.42 wp=0.5

* dummy units: P side to VREFN, N side to VREFP
XSP6 VDD VSS VREFP VREFN BOTP6 VDD   EN   leons_cdac_switch wn=0.42 wp=0.5
XSN6 VDD VSS VREFP VREFN BOTN6 ENB   VSS  leons_cdac_switch wn=0.42 wp=0.5

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* One instance per unit, so every unit draws its own mismatch. Top plate (c0,
* capm) on TOPP and TOPN, bottom plate (c1, met3) on the group.
XUP6_00 TOPP BOTP6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_00 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_01 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_02 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_03 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_04 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_05 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_06 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_07 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_08 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_09 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_10 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_11 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_12 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_13 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_14 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_15 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_16 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_17 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_18 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_19 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_20 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_21 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_22 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_23 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_24 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_25 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_26 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_27 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_28 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_29 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_30 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP5_31 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_00 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_01 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_02 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_03 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_04 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_05 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_06 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_07 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_08 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_09 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_10 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_11 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_12 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_13 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_14 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP4_15 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_00 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_01 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_02 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_03 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_04 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_05 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_06 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP3_07 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP2_00 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP2_01 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP2_02 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP2_03 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP1_00 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP1_01 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUP0_00 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN6_00 TOPN BOTN6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_00 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_01 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_02 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_03 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_04 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_05 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_06 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_07 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_08 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_09 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_10 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_11 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_12 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_13 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_14 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_15 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_16 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_17 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_18 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_19 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_20 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_21 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_22 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_23 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_24 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_25 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_26 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_27 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_28 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_29 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_30 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN5_31 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_00 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_01 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_02 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_03 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_04 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_05 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_06 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_07 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_08 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_09 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_10 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_11 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_12 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_13 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_14 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN4_15 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_00 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_01 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_02 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_03 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_04 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_05 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_06 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN3_07 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN2_00 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN2_01 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN2_02 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN2_03 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN1_00 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN1_01 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XUN0_00 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* estimate: top-plate routing 30 fF a side
CWTP TOPP VSS 30f
CWTN TOPN VSS 30f
* estimate: bottom-plate routing 2 fF plus 1 fF a unit
CWBP6 BOTP6 VSS 3f
CWBP5 BOTP5 VSS 34f
CWBP4 BOTP4 VSS 18f
CWBP3 BOTP3 VSS 10f
CWBP2 BOTP2 VSS 6f
CWBP1 BOTP1 VSS 4f
CWBP0 BOTP0 VSS 3f
CWBN6 BOTN6 VSS 3f
CWBN5 BOTN5 VSS 34f
CWBN4 BOTN4 VSS 18f
CWBN3 BOTN3 VSS 10f
CWBN2 BOTN2 VSS 6f
CWBN1 BOTN1 VSS 4f
CWBN0 BOTN0 VSS 3f

.ends leons_cdac
