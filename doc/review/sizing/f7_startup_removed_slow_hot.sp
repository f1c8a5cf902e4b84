f7_startup_removed_slow_hot.sp  startup_1ms_dip0_slow_hot_s0_t125_v2.97_mixer_core_no_startup
* XMSU commented out: the core still reaches 7.57 mA at slow_hot, so a signed-off-corner ramp cannot see a dead start-up
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 125
.param vdd=2.97
.include mixer_core_no_startup.spice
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
