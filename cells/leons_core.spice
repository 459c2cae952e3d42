* ------------------------------------------------------------------------------
* leons_core.spice  comparator with passive integrator
* ------------------------------------------------------------------------------

.subckt leons_core VDD VSS VCM TOPP TOPN V1P V1N V2P V2N S1 S2 RST CLKC FORCE OUTP OUTN RDY
XCMP VDD VSS TOPP TOPN V1P V1N V2P V2N CLKC FORCE OUTP OUTN RDY leons_cmp
XINT VDD VSS VCM TOPP TOPN V1P V1N V2P V2N S1 S2 RST leons_int
.ends leons_core
