* r07_stayon2_ttcold_hiv: beta multiplier with 'stayon2' start-up, mos_tt res_typ, -40 C, 3.63 V, supply Vdd vdd 0 PWL(0 {v0} {tr} {vf})
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp -40
.param vf=3.63
Vdd vdd 0 PWL(0 {v0} {tr} {vf})

* beta-multiplier core, copy a
XM1a n1a n1a 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2a p1a n1a sa 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRa sa 0 0 rppd w=1u l=40u b=0 m=1
XM3a n1a p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM4a p1a p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* output mirror into an nmos diode, current read by Voa
XM5a oa p1a vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Voa oa ona 0
XM6a ona ona 0 0 sg13_hv_nmos w=4u l=2u ng=1


* beta-multiplier core, copy b
XM1b n1b n1b 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2b p1b n1b sb 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRb sb 0 0 rppd w=1u l=40u b=0 m=1
XM3b n1b p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM4b p1b p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* output mirror into an nmos diode, current read by Vob
XM5b ob p1b vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vob ob onb 0
XM6b onb onb 0 0 sg13_hv_nmos w=4u l=2u ng=1


XMpu x 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=1u ng=1


.param tr=1u v0=0
.nodeset v(n1a)=0.9 v(p1a)=2.2 v(n1b)=0.9 v(p1b)=2.2
.control
set wr_singlescale
alterparam v0=vf
reset
op
let idc = i(voa)
let itrue = i(vob)
let isudc = i(vsu)
set idcv = $&idc
set itruev = $&itrue
echo "DC forced: Icore(with start-up) = $&idc  Icore(start-up removed) = $&itrue  Istartup = $&isudc"

alterparam tr=1e-06
alterparam v0=0
reset
tran 2.505e-07 0.000501
meas tran itr find i(voa) at=0.000501
meas tran ibare find i(vob) at=0.000501
meas tran isu find i(vsu) at=0.000501
meas tran ihalf find i(voa) at=0.000251
meas tran ta when i(voa)=0.95*$idcv cross=1
meas tran tb when i(vob)=0.95*$itruev cross=1
let ratio = itr/$idcv
let errtrue = itr/$itruev
let rbare = ibare/$itruev
echo "ramp 1e-6: Icore(end) = $&itr  Icore(mid-settle) = $&ihalf  Istartup(end) = $&isu  ratio to forced op = $&ratio  ratio to start-up-free current = $&errtrue  bare-core copy (planted fault) ratio = $&rbare"
echo "ramp 1e-6: time to 95 percent, with start-up = $&ta  bare core = $&tb"

alterparam tr=0.001
alterparam v0=0
reset
tran 7.5e-07 0.0015
meas tran itr find i(voa) at=0.0015
meas tran ibare find i(vob) at=0.0015
meas tran isu find i(vsu) at=0.0015
meas tran ihalf find i(voa) at=0.00125
meas tran ta when i(voa)=0.95*$idcv cross=1
meas tran tb when i(vob)=0.95*$itruev cross=1
let ratio = itr/$idcv
let errtrue = itr/$itruev
let rbare = ibare/$itruev
echo "ramp 1e-3: Icore(end) = $&itr  Icore(mid-settle) = $&ihalf  Istartup(end) = $&isu  ratio to forced op = $&ratio  ratio to start-up-free current = $&errtrue  bare-core copy (planted fault) ratio = $&rbare"
echo "ramp 1e-3: time to 95 percent, with start-up = $&ta  bare core = $&tb"
.endc
.end
