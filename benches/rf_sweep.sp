Mixer RF sweep, IF 0.4 GHz fixed, LO and RF on the 0.4 GHz grid
* ==============================================================================
* rf_sweep.sp  RF response of mixer_core with the IF held at 0.4 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO and RF as in the conversion bench, both moved by each run
* ------------------------------------------------------------------------------
* The LO source stays at its 2.0 GHz setting, so the LO at the pins falls with
* frequency. The sweep stops at an LO of 32 GHz, where the pins still hold the
* LO within 5 % at every corner; at 40 GHz, slow_hot fell to 0.562 V.
.param lo_source = 0.3075
.param rf_source = 7.07m
.param flo = 2e9
Vlo1 slop 0 sin(0 {lo_source} {flo})
Vlo2 slon 0 sin(0 {-lo_source} {flo})
Rlo1 slop klop 50
Rlo2 slon klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p
Vrf1 srfp 0 sin(0 {rf_source} {flo + 0.4e9})
Vrf2 srfn 0 sin(0 {-rf_source} {flo + 0.4e9})
Rrf1 srfp krfp 50
Rrf2 srfn krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

* ------------------------------------------------------------------------------
* One run a LO, one IF period after 2.5 ns of settling, appended to rf_sweep.txt
* ------------------------------------------------------------------------------
* The step is 2.5 ps, halved until a period of the RF holds at least 30
* points, so it always divides the window.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach lo 2e9 4e9 6e9 8e9 12e9 16e9 20e9 24e9 28e9 32e9
alterparam flo = $lo
reset
let step = 2.5e-12
while 30 * ($lo + 0.4e9) * step > 1
let step = step / 2
end
tran $&step 5n 0 $&step
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vlo = v(lop) - v(lon)
let flo = 0*time + $lo
let frf1 = 0*time + $lo + 0.4e9
wrdata rf_sweep.txt vif vrf vlo flo frf1
end
.endc

.end
