* ------------------------------------------------------------------------------
* leons_int.spice  passive integrator, C1 C2 and switches
* ------------------------------------------------------------------------------

.subckt leons_int VDD VSS VCM TOPP TOPN V1P V1N V2P V2N S1 S2 RST

* ------------------------------------------------------------------------------
* C1 and C2
* ------------------------------------------------------------------------------
* Each array is the CDAC unit (2.5 um x 2.5 um) with m, so that its ratio to the
* CDAC tracks the MIM edge bias at every corner. One instance keeps the run short,
* and mult gives the array its own reduced mismatch sigma.
* 195 and 188 units give b1 = b2 = 0.750 at tt_1v80_27 in the integ bench on
* the extracted core, whose wiring adds about 270 fF to V1 and 305 fF to V2.
* C2 has fewer units because the second pair's twelve gates on V2 count as
* part of C2, and the residue pair's one gate adds less to C'.
XC1P V1P VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=195 m=195
XC1N V1N VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=195 m=195
XC2P V2P VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=188 m=188
XC2N V2N VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=188 m=188

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* inv_1 sizes, 40 ps at fan-out 1 (tables/inverter_delay.csv)
XD1N S1B  S1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD1P S1B  S1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD2N S1T  S1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD2P S1T  S1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

XD3N S2B  S2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD3P S2B  S2  VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD4N S2T  S2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD4P S2T  S2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

XD5N RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD5P RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD6N RSTT RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD6P RSTT RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* ------------------------------------------------------------------------------
* S1 and S2
* ------------------------------------------------------------------------------
* 1.7 kohm at 0.85 V, n6p12 (tables/switch_lvt_ss_1v62_m20.csv), 1.3 ns with C' in series with C1
XS1PN TOPP S1T V1P VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1PP TOPP S1B V1P VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS1NN TOPN S1T V1N VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1NP TOPN S1B V1N VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* 1.7 kohm at 0.85 V, n6p12 (tables/switch_lvt_ss_1v62_m20.csv), 1.3 ns with C' in series with C1
XS2PN TOPP S2T V2P VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2PP TOPP S2B V2P VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2NN TOPN S2T V2N VSS sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2NP TOPN S2B V2N VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Reset to VCM
* ------------------------------------------------------------------------------
* 13 kohm at 0.85 V, n1p2 (tables/switch_lvt_ss_1v62_m20.csv)
XR1PN VCM RSTT V1P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1PP VCM RSTB V1P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1NN VCM RSTT V1N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1NP VCM RSTB V1N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2PN VCM RSTT V2P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2PP VCM RSTB V2P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2NN VCM RSTT V2N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2NP VCM RSTB V2N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends leons_int
