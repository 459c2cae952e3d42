LEONS converter, start-up from V1 = V2 = 0 V after a short reset
* ------------------------------------------------------------------------------
* startup.sp     converter limit case on transistors
* ------------------------------------------------------------------------------
.param fin    = 20k
.param ampl   = 0.21225
.param duty   = 0.5
.param treset = 20n
.include $ROOT/benches/adc_bench.inc

* Both integrators start at 0 V, so the V1 and V2 pairs are off
.ic v(xadc.v1p)=0 v(xadc.v1n)=0 v(xadc.v2p)=0 v(xadc.v2n)=0

.control
set num_threads=1
set filetype=binary
option reltol=1e-3 klu
tran 0.1n 11.45u 0 2n
write conv.raw
.endc
.end
