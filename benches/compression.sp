Mixer input compression, LO 2.0 GHz, RF 2.4 GHz stepped in amplitude
* ==============================================================================
* compression.sp  Input 1-dB compression point of mixer_core
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO and RF as in the conversion bench, the RF amplitude set by each run
* ------------------------------------------------------------------------------
.param lo_source = 0.3075
.param rf_source = 2.236m
Vlo1 slop 0 sin(0 {lo_source} 2e9)
Vlo2 slon 0 sin(0 {-lo_source} 2e9)
Rlo1 slop klop 50
Rlo2 slon klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p
Vrf1 srfp 0 sin(0 {rf_source} 2.4e9)
Vrf2 srfn 0 sin(0 {-rf_source} 2.4e9)
Rrf1 srfp krfp 50
Rrf2 srfn krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

* ------------------------------------------------------------------------------
* One run a step, one IF period after 2.5 ns of settling, appended to compression.txt
* ------------------------------------------------------------------------------
* Source amplitude per side for -40 dBm at the pins (the small-signal
* reference), then -30 dBm, -25 dBm and 1-dB steps from -22 dBm to 0 dBm.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach source 2.236m 7.071m 12.57m 17.76m 19.93m 22.36m 25.09m 28.15m 31.59m 35.44m 39.76m 44.62m 50.06m 56.17m 63.02m 70.71m 79.34m 89.02m 99.88m 112.1m 125.7m 141.1m 158.3m 177.6m 199.3m 223.6m
alterparam rf_source = $source
reset
tran 2.5p 5n 0 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let flo = 0*time + 2e9
let frf1 = 0*time + 2.4e9
wrdata compression.txt vif vrf flo frf1
end
.endc

.end
