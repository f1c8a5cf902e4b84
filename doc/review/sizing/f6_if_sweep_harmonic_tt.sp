f6_if_sweep_harmonic_tt.sp  if_sweep_2.0_tt_s0_t27_v3.30
* tt, IF 2 GHz with RF 4 GHz: 3LO - RF lands on the IF bin, 17.65 dB against 15.26 and 15.71 dB at 1 and 3 GHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=3.30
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
Vrf1 srfp 0 sin(0 {rf_source} 4.0e9)
Vrf2 srfn 0 sin(0 {-rf_source} 4.0e9)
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
tran 1p 10n 0 1p
linearize
set wr_singlescale
set wr_vecnames
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vlo = v(lop) - v(lon)
let icore_ma = -i(vcc) * 1e3
wrdata if_sweep.txt vif vrf vlo icore_ma
.endc

.end
