f4_psrr_100mhz_slow_hot_s112.sp  ripple_1e8_slow_hot_s112_t125_v2.97
* slow_hot, seed 112 of 130: 40.76 dB at 100 MHz; worst of seeds 1 to 30 is 43.3 dB
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerHBT.lib hbt_wcs_mismatch
.option seed=112
.temp 125
.param vdd=2.97
.include mixer_core.spice
* ==============================================================================
* feedthrough.sp  LO-to-IF isolation of mixer_core, LO only
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  dc {vdd} sin({vdd} 10m 1e8)
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO as in the conversion bench, RF ports terminated in 50 ohm
* ------------------------------------------------------------------------------
.param lo_source = 0.3075
Vlo1 slop 0 sin(0 {lo_source} 2e9)
Vlo2 slon 0 sin(0 {-lo_source} 2e9)
Rlo1 slop klop 50
Rlo2 slon klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p
Rrf1 0 krfp 50
Rrf2 0 krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

* Under the kit's mismatch the operating point can fail without a start
.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

* ------------------------------------------------------------------------------
* Transient, ten LO periods after 3 ns of settling
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 2.5p 60n 0 2.5p
linearize
set wr_singlescale
set wr_vecnames
let vif = v(ifp) - v(ifn)
let vlo = v(lop) - v(lon)
let vsup = v(vcc)
wrdata ripple.txt vif vlo vsup
.endc

.end
