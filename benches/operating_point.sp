Mixer DC operating point, no drive
* ==============================================================================
* operating_point.sp  DC levels and branch currents of mixer_core
* ==============================================================================

Vcc  vcc  0  {vdd}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core

.control
set num_threads=1
op
let icore_ma   = -i(vcc) * 1e3
let tail_ma    = @n.xdut.xmt1.nsg13_hv_nmos[ids] * 1e3
let load_ma    = @n.xdut.xmt3.nsg13_hv_nmos[ids] * 1e3
let replica_ma = @n.xdut.xb.xmnr.nsg13_hv_nmos[ids] * 1e3
let ref_ua     = @n.xdut.xb.xm4.nsg13_hv_pmos[ids] * 1e6
let vbn        = v(xdut.vbn)
let locm       = v(xdut.locm)
let rfcm       = v(xdut.rfcm)
let tail_drain = v(xdut.e1)
let quad_emitter = v(xdut.c1)
let quad_output  = v(xdut.outp)
let if_output    = v(ifp)
let load_tail    = v(xdut.et)
echo "icore_ma = $&icore_ma"
echo "tail_ma = $&tail_ma"
echo "load_ma = $&load_ma"
echo "replica_ma = $&replica_ma"
echo "ref_ua = $&ref_ua"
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
