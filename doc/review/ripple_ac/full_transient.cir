Supply ripple of 10 mV at 1 MHz over a whole 1 us period, tt, one mismatch sample
* ==============================================================================
* full_transient.cir  Reference for the 1 MHz short form
* ==============================================================================
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=3
.temp 27
.param vdd=3.3
.include mixer_core.spice
Vcc  vcc  0  dc {vdd} sin({vdd} 10m 1e6)
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f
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
.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0
.control
set num_threads=1
tran 5p 2u 1u 5p
linearize
set wr_singlescale
set wr_vecnames
let vif = v(ifp) - v(ifn)
let vsup = v(vcc)
wrdata full1m.txt vif vsup
.endc
.end
