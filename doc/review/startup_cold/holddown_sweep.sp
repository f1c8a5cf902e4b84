Net current pushed into the reference node n1 with n1 held, start-up device off
* ==============================================================================
* holddown_sweep.sp  Sizing of the startup bench's hold-down on n1
* ==============================================================================
* Built as run_crossings.sh builds decks (corner libraries, .temp, .param vdd,
* build/spice/mixer_core.spice ahead of this text). i(vn1) is the current that
* the circuit pushes into n1; the dead state holds with a resistor R to ground
* only where v(n1)/R exceeds it. At ff, wcs, 125 C, 3.63 V the largest
* v(n1) / i(vn1) below the loop's rise was 48 Mohm at 0.06 V (1.25 nA).
Vcc vcc 0 {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Rclamp xdut.xb.x 0 1e-3
Vn1 xdut.xb.n1 0 0
.options reltol=1e-5
.control
set num_threads=1
dc Vn1 0 0.9 0.01
let pushed = i(vn1)
wrdata sweep.txt pushed
.endc
.end
