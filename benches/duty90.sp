LEONS converter, CLK high for 90% of the period
* ------------------------------------------------------------------------------
* duty90.sp      converter limit case on transistors
* ------------------------------------------------------------------------------
.param fin    = 20k
.param ampl   = 0.21225
.param duty   = 0.9
.param treset = 100n
.include $ROOT/benches/adc_bench.inc

.control
set num_threads=1
set filetype=binary
option reltol=1e-3 klu
tran 0.1n 6.45u 0 2n
write conv.raw
.endc
.end
