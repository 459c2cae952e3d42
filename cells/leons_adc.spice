* ------------------------------------------------------------------------------
* leons_adc.spice  converter top with the logic in d_cosim
* ------------------------------------------------------------------------------
.subckt leons_adc VDD VSS VREFP VREFN VCM VINP VINN CLK RST_N
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 FLAG DRDY

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
XSAMPLE VDD VSS VINP VINN VCM topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ trk trkt leons_sample
XCDAC   VDD VSS VREFP VREFN topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ trk d5 d4 d3 d2 d1 d0 leons_cdac
XCORE   VDD VSS VCM topp topn v1p v1n v2p v2n s1 s2 rst clkc force outp outn rdy leons_core
XCLKGEN VDD VSS trkt trk cen rdy clkc force sreq sack leons_clkgen

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The input list maps onto leons_cosim's input vector and the output list onto
* its output vector, most significant bit first.
ALOGIC [clk_d rst_n_d outp_d rdy_d sack_d]
+ [trkt_d d5_d d4_d d3_d d2_d d1_d d0_d cen_d s1_d s2_d sreq_d rst_d
+  q5_d q4_d q3_d q2_d q1_d q0_d flag_d drdy_d] leons_logic

* The bridge and output delays stand for the logic's own delay until the flow
* reports it.
.model leons_logic   d_cosim    simulation="$ROOT/build/cosim/leons_cosim.so" delay=1.5n
.model leons_to_dig  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.5n fall_delay=1.5n
.model leons_to_ana  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.1n t_fall=0.1n

* ------------------------------------------------------------------------------
* Inputs to the logic
* ------------------------------------------------------------------------------
* Kit buffers restore full levels ahead of each bridge, because the Verilator
* shim drops any input that its bridge reads as unknown. OUTN gets the same
* buffer as OUTP to keep the comparator's load symmetric.
XICLK  CLK   VSS VSS VDD VDD clk_f   sky130_fd_sc_hd__buf_1
XIRST  RST_N VSS VSS VDD VDD rst_n_f sky130_fd_sc_hd__buf_1
XIOUTP outp  VSS VSS VDD VDD outp_f  sky130_fd_sc_hd__buf_1
XIOUTN outn  VSS VSS VDD VDD outn_f  sky130_fd_sc_hd__buf_1
XIRDY  rdy   VSS VSS VDD VDD rdy_f   sky130_fd_sc_hd__buf_1
XISACK sack  VSS VSS VDD VDD sack_f  sky130_fd_sc_hd__buf_1

ACLK  [clk_f]   [clk_d]   leons_to_dig
ARST  [rst_n_f] [rst_n_d] leons_to_dig
AOUTP [outp_f]  [outp_d]  leons_to_dig
ARDY  [rdy_f]   [rdy_d]   leons_to_dig
ASACK [sack_f]  [sack_d]  leons_to_dig

* ------------------------------------------------------------------------------
* Control lines into the analog blocks
* ------------------------------------------------------------------------------
ATRKT [trkt_d] [trkt_b] leons_to_ana
AD5   [d5_d]   [d5_b]   leons_to_ana
AD4   [d4_d]   [d4_b]   leons_to_ana
AD3   [d3_d]   [d3_b]   leons_to_ana
AD2   [d2_d]   [d2_b]   leons_to_ana
AD1   [d1_d]   [d1_b]   leons_to_ana
AD0   [d0_d]   [d0_b]   leons_to_ana
ACEN  [cen_d]  [cen_b]  leons_to_ana
AS1   [s1_d]   [s1_b]   leons_to_ana
AS2   [s2_d]   [s2_b]   leons_to_ana
ASREQ [sreq_d] [sreq_b] leons_to_ana
ARST2 [rst_d]  [rst_b]  leons_to_ana

XOTRKT trkt_b VSS VSS VDD VDD trkt sky130_fd_sc_hd__buf_4
XOD5   d5_b   VSS VSS VDD VDD d5   sky130_fd_sc_hd__buf_2
XOD4   d4_b   VSS VSS VDD VDD d4   sky130_fd_sc_hd__buf_2
XOD3   d3_b   VSS VSS VDD VDD d3   sky130_fd_sc_hd__buf_2
XOD2   d2_b   VSS VSS VDD VDD d2   sky130_fd_sc_hd__buf_2
XOD1   d1_b   VSS VSS VDD VDD d1   sky130_fd_sc_hd__buf_2
XOD0   d0_b   VSS VSS VDD VDD d0   sky130_fd_sc_hd__buf_2
XOCEN  cen_b  VSS VSS VDD VDD cen  sky130_fd_sc_hd__buf_2
XOS1   s1_b   VSS VSS VDD VDD s1   sky130_fd_sc_hd__buf_2
XOS2   s2_b   VSS VSS VDD VDD s2   sky130_fd_sc_hd__buf_2
XOSREQ sreq_b VSS VSS VDD VDD sreq sky130_fd_sc_hd__buf_2
XORST  rst_b  VSS VSS VDD VDD rst  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
AQ5   [q5_d]   [q5_b]   leons_to_ana
AQ4   [q4_d]   [q4_b]   leons_to_ana
AQ3   [q3_d]   [q3_b]   leons_to_ana
AQ2   [q2_d]   [q2_b]   leons_to_ana
AQ1   [q1_d]   [q1_b]   leons_to_ana
AQ0   [q0_d]   [q0_b]   leons_to_ana
AFLAG [flag_d] [flag_b] leons_to_ana
ADRDY [drdy_d] [drdy_b] leons_to_ana

XOQ5   q5_b   VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
XOQ4   q4_b   VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
XOQ3   q3_b   VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
XOQ2   q2_b   VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
XOQ1   q1_b   VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
XOQ0   q0_b   VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
XOFLAG flag_b VSS VSS VDD VDD FLAG  sky130_fd_sc_hd__buf_2
XODRDY drdy_b VSS VSS VDD VDD DRDY  sky130_fd_sc_hd__buf_2

.ends leons_adc
