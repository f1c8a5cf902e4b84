f1_tail_headroom_ss_bcs.sp  headroom_ss-bcs_s0_t125_v2.97
* ss MOS, bcs passives, 2.97 V, 125 C: tail_vd_min_v 0.322 V, under the 0.35 V target
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp 125
.param vdd=2.97
.include mixer_core.spice
* ==============================================================================
* headroom.sp  Largest HBT VCE, quad and tail margins of mixer_core
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* Full LO, and RF set for -10 dBm (0.141 V peak differential) at the pins
* ------------------------------------------------------------------------------
.param lo_source = 0.3075
.param rf_source = 0.0725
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
* DC, then 10 ns of drive; every HBT is probed by the generated script
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
source $ROOT/build/benches/headroom_probes.inc
* a vector of the op plot is gone once tran runs, so the value is kept as text
set vce_dc = "$&vce_max_all"

tran 2.5p 10n 0 2.5p
source $ROOT/build/benches/headroom_probes.inc
let vce_max_v = vce_max_all
if $vce_dc > vce_max_v
  let vce_max_v = $vce_dc
end
echo "vce_max_v = $&vce_max_v"

* quad Q3 to Q6, collectors outp and outn, emitters c1 and c2
let quad_vce_min_v = vecmin(v(xdut.outp) - v(xdut.c1))
let next = vecmin(v(xdut.outn) - v(xdut.c1))
if next < quad_vce_min_v
  let quad_vce_min_v = next
end
let next = vecmin(v(xdut.outp) - v(xdut.c2))
if next < quad_vce_min_v
  let quad_vce_min_v = next
end
let next = vecmin(v(xdut.outn) - v(xdut.c2))
if next < quad_vce_min_v
  let quad_vce_min_v = next
end
echo "quad_vce_min_v = $&quad_vce_min_v"

* base-collector forward bias: Q3 lop-outp, Q4 lon-outn, Q5 lon-outp, Q6 lop-outn
let quad_vbc_max_v = vecmax(v(lop) - v(xdut.outp))
let next = vecmax(v(lon) - v(xdut.outn))
if next > quad_vbc_max_v
  let quad_vbc_max_v = next
end
let next = vecmax(v(lon) - v(xdut.outp))
if next > quad_vbc_max_v
  let quad_vbc_max_v = next
end
let next = vecmax(v(lop) - v(xdut.outn))
if next > quad_vbc_max_v
  let quad_vbc_max_v = next
end
echo "quad_vbc_max_v = $&quad_vbc_max_v"

* drains of the transconductor tails
let tail_vd_min_v = vecmin(v(xdut.e1))
let next = vecmin(v(xdut.e2))
if next < tail_vd_min_v
  let tail_vd_min_v = next
end
echo "tail_vd_min_v = $&tail_vd_min_v"

linearize
set wr_singlescale
set wr_vecnames
let vrf = v(rfp) - v(rfn)
wrdata headroom.txt vrf
.endc

.end
