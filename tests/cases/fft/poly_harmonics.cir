Cubic B-source harmonics for the FFT comparison
* ==============================================================================
* poly_harmonics.cir  Cubic B-source on a sine, wrdata and fourier
* ==============================================================================

* With x = 0.8 sin(wt), x + 0.2 x^2 + 0.1 x^3 holds 0.064 V of DC,
* 0.8384 V at 1 MHz, 0.064 V at 2 MHz and 0.0128 V at 3 MHz.
Vin  in  0 sin(0 0.8 1meg)
Bout out 0 v = v(in) + 0.2*v(in)*v(in) + 0.1*v(in)*v(in)*v(in)
Rout out 0 1k

.tran 1n 5u 0 1n

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(in)
fourier 1meg v(out)
.endc

.end
