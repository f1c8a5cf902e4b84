Mixer start-up after supply ramps and dips, against its start-up-free operating point
* ==============================================================================
* startup.sp  Start-up of mixer_core after supply ramps and dips
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply: a ramp from 0 V, then optionally a dip of 20 us
* ------------------------------------------------------------------------------
.param tramp = 1u
.param tdip  = 1
.param vdip  = 0
.param vstart = 0     ; 1 holds the supply at vdd from t = 0, for the operating point
Vcc vcc 0 pwl(0 {vstart*vdd} {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd})
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core

* With the default tolerance the transient stalls on the replica diode QD at
* low supply on the slow ramps (timestep too small at ss and ff, -40 C, and at
* ss, bcs, 3.63 V); the tighter tolerances clear every corner and crossing
.options method=gear reltol=1e-5 abstol=1e-14

* Hold-down on the reference's NMOS gate. With n1 held and the start-up device
* off, leakage pushes current into n1; at ff, wcs, 125 C, 3.63 V, the worst
* condition found, the dead state needs less than 48 Mohm to ground (least of
* 0.06 V / 1.25 nA), so 4.7 Mohm holds it with a margin of 10. Its 0.2 uA at the
* live n1 is under 1 % of the reference and is in the forced point as well.
.param rhold = 4.7Meg
Rhold xdut.xb.n1 0 {rhold}

* The start-up device is removed for the forced operating point by holding
* its gate at ground, and left free for the transients
.param rclamp = 1e15
Rclamp xdut.xb.x 0 {rclamp}

.param nsn1 = 0.9
.param nsp1 = 2.0
.nodeset v(xdut.xb.n1)={nsn1} v(xdut.xb.p1)={nsp1} v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* forced live with the start-up device removed, from three starting points
alterparam vstart = 1
alterparam rclamp = 1e-3
alterparam nsn1 = 0.9
alterparam nsp1 = 2.2
reset
op
let icore = -i(vcc)
wrdata forced_1.txt icore
alterparam nsn1 = 1.3
alterparam nsp1 = 1.6
reset
op
let icore = -i(vcc)
wrdata forced_2.txt icore
alterparam nsn1 = 1.1
alterparam nsp1 = 2.6
reset
op
let icore = -i(vcc)
wrdata forced_3.txt icore

* supply profiles; each file holds time, supply, core current and the two
* ends of the start-up branch's sense resistor RSU
alterparam vstart = 0
alterparam rclamp = 1e15

alterparam tramp = 1u
alterparam tdip = 1
reset
tran 0.2u 301u 0 0.2u
let icore = -i(vcc)
let vsu = v(xdut.xb.su)
let vn1 = v(xdut.xb.n1)
wrdata ramp_1us.txt v(vcc) icore vsu vn1

alterparam tramp = 1m
reset
tran 1u 1.3m 0 1u
let icore = -i(vcc)
let vsu = v(xdut.xb.su)
let vn1 = v(xdut.xb.n1)
wrdata ramp_1ms.txt v(vcc) icore vsu vn1

alterparam tramp = 10m
reset
tran 5u 10.3m 0 5u
let icore = -i(vcc)
let vsu = v(xdut.xb.su)
let vn1 = v(xdut.xb.n1)
wrdata ramp_10ms.txt v(vcc) icore vsu vn1

* dips of 20 us after 100 us live: to 0 V, and to 1.5 V
alterparam tramp = 1u
alterparam tdip = 100u
alterparam vdip = 0
reset
tran 0.2u 425u 0 0.2u
let icore = -i(vcc)
let vsu = v(xdut.xb.su)
let vn1 = v(xdut.xb.n1)
wrdata dip_0v.txt v(vcc) icore vsu vn1

alterparam vdip = 1.5
reset
tran 0.2u 425u 0 0.2u
let icore = -i(vcc)
let vsu = v(xdut.xb.su)
let vn1 = v(xdut.xb.n1)
wrdata dip_1v5.txt v(vcc) icore vsu vn1
.endc
.end
