Supply-to-IF response with the LO frozen, tt, one mismatch sample
* ==============================================================================
* frozen_lo_ac.cir  Supply path of mixer_core from DC to 100 MHz
* ==============================================================================
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=3
.temp 27
.param vdd=3.3
.include mixer_core.spice

Vcc  vcc  0  dc {vdd} ac 1
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* LO frozen with Q3 and Q6 on; the bench capacitors still load the pins
Vfz  lop  lon  dc 0.6
Rlo1 0 klop 50
Rlo2 0 klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p
Rrf1 0 krfp 50
Rrf2 0 krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

.control
set num_threads=1
ac dec 10 1 1e8
let if_diff = mag(v(ifp) - v(ifn))
let vbn     = mag(v(xdut.vbn))
let locm    = mag(v(xdut.locm))
let rfcm    = mag(v(xdut.rfcm))
wrdata frozen_lo_ac.txt if_diff vbn locm rfcm
.endc

.end
