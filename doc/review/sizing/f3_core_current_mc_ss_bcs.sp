f3_core_current_mc_ss_bcs.sp  conversion_ss-bcs_s1_t125_v3.63
* ss MOS, bcs passives, 3.63 V, 125 C, seed 1: icore_ma 11.77 (11.20 nominal, limit 12)
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.lib cornerHBT.lib hbt_bcs_mismatch
.option seed=1
.temp 125
.param vdd=3.63
.include mixer_core.spice
* ==============================================================================
* conversion.sp  Conversion gain and core current of mixer_core
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO and RF, 50 ohm per side, coupled through bench capacitors
* ------------------------------------------------------------------------------
* The LO source is set for 0.30 V peak per side at the core pins at tt;
* lo_pin_v reports what reaches the pins at each corner. The RF source gives
* -30 dBm at the pins, well inside the transconductor's linear range.
.param lo_source = 0.3075
.param rf_source = 7.07m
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
* Transient, two IF periods after 5 ns of settling
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 2.5p 10n 0 2.5p
linearize
set wr_singlescale
set wr_vecnames
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vlo = v(lop) - v(lon)
let icore_ma = -i(vcc) * 1e3
wrdata conversion.txt vif vrf vlo icore_ma
.endc

.end
