Supply held 10 mV above and below 3.3 V with the LO running, tt, one mismatch sample
* ==============================================================================
* short_form.cir  LO-averaged output at two supply values
* ==============================================================================
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=3
.temp 27
.param vdd=3.3
.include mixer_core.spice
Vcc  vcc  0  dc {vdd+10m}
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
tran 2.5p 8n 0 2.5p
linearize
set wr_singlescale
set wr_vecnames
let vif = v(ifp) - v(ifn)
let vsup = v(vcc)
wrdata static_hi.txt vif vsup
reset
alter vcc dc = 3.29
tran 2.5p 8n 0 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vsup = v(vcc)
wrdata static_lo.txt vif vsup
.endc
.end
