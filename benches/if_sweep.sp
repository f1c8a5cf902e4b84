Mixer IF sweep, LO 2.0 GHz fixed, RF = LO + IF
* ==============================================================================
* if_sweep.sp  IF response of mixer_core with the LO held at 2.0 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO as in the conversion bench
* ------------------------------------------------------------------------------
.param lo_source = 0.3075
Vlo1 slop 0 sin(0 {lo_source} 2e9)
Vlo2 slon 0 sin(0 {-lo_source} 2e9)
Rlo1 slop klop 50
Rlo2 slon klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p

* ------------------------------------------------------------------------------
* RF, nine tones a run in series sources, 50 ohm per side
* ------------------------------------------------------------------------------
* Each run carries nine IF points on the 100 MHz grid. Tone k mixes with the
* LO harmonics to |IF_k + n 2 GHz| only, so no two IF points of a run may be
* equal or opposite modulo 2 GHz, and none may sit on a multiple of 1 GHz.
* Each tone is -47 dBm at the pins; nine tones of -40 dBm lowered the gain by
* 0.16 dB through cross-compression, these by under 0.04 dB.
.param rf_tone = 1m
* The tone frequencies are set by each run.
.param f1 = 2e9 f2 = 2e9 f3 = 2e9 f4 = 2e9 f5 = 2e9 f6 = 2e9 f7 = 2e9 f8 = 2e9 f9 = 2e9

Vrfp1 srfp tp1  sin(0 {rf_tone} {f1})
Vrfp2 tp1  tp2  sin(0 {rf_tone} {f2})
Vrfp3 tp2  tp3  sin(0 {rf_tone} {f3})
Vrfp4 tp3  tp4  sin(0 {rf_tone} {f4})
Vrfp5 tp4  tp5  sin(0 {rf_tone} {f5})
Vrfp6 tp5  tp6  sin(0 {rf_tone} {f6})
Vrfp7 tp6  tp7  sin(0 {rf_tone} {f7})
Vrfp8 tp7  tp8  sin(0 {rf_tone} {f8})
Vrfp9 tp8  0    sin(0 {rf_tone} {f9})
Vrfn1 srfn tn1  sin(0 {-rf_tone} {f1})
Vrfn2 tn1  tn2  sin(0 {-rf_tone} {f2})
Vrfn3 tn2  tn3  sin(0 {-rf_tone} {f3})
Vrfn4 tn3  tn4  sin(0 {-rf_tone} {f4})
Vrfn5 tn4  tn5  sin(0 {-rf_tone} {f5})
Vrfn6 tn5  tn6  sin(0 {-rf_tone} {f6})
Vrfn7 tn6  tn7  sin(0 {-rf_tone} {f7})
Vrfn8 tn7  tn8  sin(0 {-rf_tone} {f8})
Vrfn9 tn8  0    sin(0 {-rf_tone} {f9})
Rrf1 srfp krfp 50
Rrf2 srfn krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

* ------------------------------------------------------------------------------
* Three runs of 10 ns after 3 ns of settling, appended to if_sweep.txt
* ------------------------------------------------------------------------------
* The step follows the run's highest RF, about 40 points a period. Each run
* writes its tone frequencies beside the waveforms.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* RF of each run, IF + 2 GHz: IF 0.1 to 4.6 GHz, 5.7 to 18.7 GHz, 21.1 to 49.4 GHz
foreach run 1 2 3
if $run eq 1
set f1 = 2.1e9 f2 = 2.4e9 f3 = 2.7e9 f4 = 3.2e9 f5 = 3.7e9 f6 = 4.2e9 f7 = 4.9e9 f8 = 5.5e9 f9 = 6.6e9 step = 2.5p
end
if $run eq 2
set f1 = 7.7e9 f2 = 8.9e9 f3 = 10.1e9 f4 = 11.4e9 f5 = 12.8e9 f6 = 14.4e9 f7 = 16.2e9 f8 = 18.5e9 f9 = 20.7e9 step = 1p
end
if $run eq 3
set f1 = 23.1e9 f2 = 25.6e9 f3 = 28.3e9 f4 = 31.2e9 f5 = 34.5e9 f6 = 38.1e9 f7 = 42.2e9 f8 = 46.7e9 f9 = 51.4e9 step = 0.5p
end
alterparam f1 = $f1
alterparam f2 = $f2
alterparam f3 = $f3
alterparam f4 = $f4
alterparam f5 = $f5
alterparam f6 = $f6
alterparam f7 = $f7
alterparam f8 = $f8
alterparam f9 = $f9
reset
tran $step 13n 0 $step
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let flo = 0*time + 2e9
let frf1 = 0*time + $f1
let frf2 = 0*time + $f2
let frf3 = 0*time + $f3
let frf4 = 0*time + $f4
let frf5 = 0*time + $f5
let frf6 = 0*time + $f6
let frf7 = 0*time + $f7
let frf8 = 0*time + $f8
let frf9 = 0*time + $f9
wrdata if_sweep.txt vif vrf flo frf1 frf2 frf3 frf4 frf5 frf6 frf7 frf8 frf9
end
.endc

.end
