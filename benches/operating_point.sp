Mixer DC operating point, no drive
* ==============================================================================
* operating_point.sp  DC levels and resistor drops of mixer_core
* ==============================================================================

Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core

.control
set num_threads=1
op
let icore_ma   = -i(vcc) * 1e3
let rs_drop    = v(xdut.xb.s1)
let rlo_drop   = v(vcc) - v(xdut.locm)
let rl_drop    = v(vcc) - v(xdut.outp)
let rc_drop    = v(vcc) - v(ifp)
let rf_drop    = v(ifp) - v(xdut.outp)
let vbn        = v(xdut.vbn)
let locm       = v(xdut.locm)
let rfcm       = v(xdut.rfcm)
let tail_drain = v(xdut.e1)
let quad_emitter = v(xdut.c1)
let quad_output  = v(xdut.outp)
let if_output    = v(ifp)
let load_tail    = v(xdut.et)
echo "icore_ma = $&icore_ma"
echo "rs_drop_v = $&rs_drop"
echo "rlo_drop_v = $&rlo_drop"
echo "rl_drop_v = $&rl_drop"
echo "rc_drop_v = $&rc_drop"
echo "rf_drop_v = $&rf_drop"
echo "vbn_v = $&vbn"
echo "locm_v = $&locm"
echo "rfcm_v = $&rfcm"
echo "tail_drain_v = $&tail_drain"
echo "quad_emitter_v = $&quad_emitter"
echo "quad_output_v = $&quad_output"
echo "if_output_v = $&if_output"
echo "load_tail_v = $&load_tail"
.endc

.end
