* r14_good_sshot_leak: beta multiplier with 'good' start-up, mos_ss res_wcs, 125 C, 2.97 V, supply Vdd vdd 0 PWL(0 {v0} {tr} {vf})
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vf=2.97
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
* pessimistic leakage that holds the dead state: n1 to ground
Rleaka n1a 0 100Meg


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
* pessimistic leakage that holds the dead state: n1 to ground
Rleakb n1b 0 100Meg


XMpu x 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=4u l=1u ng=1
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
tran 1.0005e-06 0.002001
meas tran itr find i(voa) at=0.002001
meas tran ibare find i(vob) at=0.002001
meas tran isu find i(vsu) at=0.002001
meas tran ihalf find i(voa) at=0.001001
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
tran 1.5e-06 0.003
meas tran itr find i(voa) at=0.003
meas tran ibare find i(vob) at=0.003
meas tran isu find i(vsu) at=0.003
meas tran ihalf find i(voa) at=0.002
meas tran ta when i(voa)=0.95*$idcv cross=1
meas tran tb when i(vob)=0.95*$itruev cross=1
let ratio = itr/$idcv
let errtrue = itr/$itruev
let rbare = ibare/$itruev
echo "ramp 1e-3: Icore(end) = $&itr  Icore(mid-settle) = $&ihalf  Istartup(end) = $&isu  ratio to forced op = $&ratio  ratio to start-up-free current = $&errtrue  bare-core copy (planted fault) ratio = $&rbare"
echo "ramp 1e-3: time to 95 percent, with start-up = $&ta  bare core = $&tb"
.endc
.end
