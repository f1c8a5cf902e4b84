* d01_size: beta multiplier with 'good' start-up, mos_tt res_typ, 27 C, 3.3 V, supply Vdd vdd 0 {vf}
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vf=3.3
Vdd vdd 0 {vf}

* beta-multiplier core, copy a
XM1a n1a n1a 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2a p1a n1a sa 0 sg13_hv_nmos w=16u l=2u ng=1
XRa sa 0 0 rppd w=1u l=40u b=0 m=1
XM3a n1a p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM4a p1a p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* output mirror into an nmos diode, current read by Voa
XM5a oa p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Voa oa ona 0
XM6a ona ona 0 0 sg13_hv_nmos w=4u l=2u ng=1


* beta-multiplier core, copy b
XM1b n1b n1b 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2b p1b n1b sb 0 sg13_hv_nmos w=16u l=2u ng=1
XRb sb 0 0 rppd w=1u l=40u b=0 m=1
XM3b n1b p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM4b p1b p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* output mirror into an nmos diode, current read by Vob
XM5b ob p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vob ob onb 0
XM6b onb onb 0 0 sg13_hv_nmos w=4u l=2u ng=1


XMpu x 0 vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=4u l=1u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=1u ng=1


.nodeset v(n1b)=0.9 v(p1b)=2.2 v(n1a)=0.9 v(p1a)=2.2
.control
op
print i(voa) i(vob) i(vsu) v(n1a) v(p1a) v(sa) v(x) v(n1b) v(p1b)
.endc
.end
