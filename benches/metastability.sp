LEONS converter, zero differential input after a full reset
* ------------------------------------------------------------------------------
* metastability.sp converter limit case on transistors
* ------------------------------------------------------------------------------
.param fin    = 20k
.param ampl   = 0
.param duty   = 0.5
.param treset = 100n
.include $ROOT/benches/adc_bench.inc

.control
set num_threads=1
set filetype=binary
option reltol=1e-3 klu
tran 0.1n 1.95u 0 2n
write conv.raw
.endc
.end
