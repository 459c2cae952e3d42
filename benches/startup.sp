LEONS converter, start-up from V1, V2 and the comparator tails at 0 V after a short reset
* ------------------------------------------------------------------------------
* startup.sp     converter limit case on transistors
* ------------------------------------------------------------------------------
.param fin    = 20k
.param ampl   = 0.21225
.param duty   = 0.5
.param treset = 20n
.include $ROOT/benches/adc_bench.inc

* Both integrators and the comparator's three tails start at 0 V, as after
* power-up. The tails are self-biased by their refresh capacitors, and the
* V1 and V2 pairs start far from their working point.
*
* The tails carry their names in the extracted core (xcmp_t0), which the
* benches simulate. signoff renames such nodes only for a core instance of the
* deck itself, not for one inside leons_adc, so a run on the schematic core
* (--schematic) stops on the missing nodes.
.ic v(xadc.v1p)=0 v(xadc.v1n)=0 v(xadc.v2p)=0 v(xadc.v2n)=0
.ic v(xadc.xcore.xcmp_t0)=0 v(xadc.xcore.xcmp_t1)=0 v(xadc.xcore.xcmp_t2)=0

.control
set num_threads=1
set filetype=binary
option reltol=1e-3 klu
tran 0.1n 11.45u 0 2n
write conv.raw
.endc
.end
