f8_startup_abort_ss_wcs.sp  startup_1ms_dip0_ss-wcs_s0_t-40_v3.63
* ss, wcs, 3.63 V, -40 C: tran aborts, timestep too small at xq8 during the dip (66 of 540 ramp runs abort)
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -40
.param vdd=3.63
.include mixer_core.spice
* ==============================================================================
* startup_ramp.sp  Supply ramp and dip of mixer_core, no drive
* ==============================================================================

.param tr = 0.001
.param tdip = 2e-05
.param vdip = 0
Vcc  vcc  0  pwl(0 0 {tr} {vdd} {2*tr} {vdd} {2*tr+1u} {vdip} {2*tr+1u+tdip} {vdip} {2*tr+11u+tdip} {vdd})
.options reltol=1e-4
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core

.control
set num_threads=1
save all @n.xdut.xb.xm4.nsg13_hv_pmos[ids]
tran 1.461e-06 0.002922 0 1.461e-06
let icore_ma = -i(vcc) * 1e3
meas tran i_ramp_ma find icore_ma at=0.0019
meas tran i_dip_ma find icore_ma at=0.00291908
meas tran ref_dip_ua find @n.xdut.xb.xm4.nsg13_hv_pmos[ids] at=0.00291908
.endc
.end
