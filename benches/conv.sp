LEONS converter, 100 conversions of a slow -3 dBFS sine
* ------------------------------------------------------------------------------
* conv.sp  whole converter on transistors, logic in d_cosim
* ------------------------------------------------------------------------------
* One cycle of 20 kHz over the 100 conversions, 0.849 Vpp differential
.param fin    = 20k
.param ampl   = 0.21225
.param duty   = 0.5
.param treset = 100n
.include $ROOT/benches/adc_bench.inc

.control
set num_threads=1
set filetype=binary

* A looser reltol and KLU halve the run time with the same codes and states to
* 1 uV (two conversions against reltol=1e-4 and Sparse).
option reltol=1e-3 klu
tran 0.1n 50.45u 0 2n
write conv.raw
.endc
.end
