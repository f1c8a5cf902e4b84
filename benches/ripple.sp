Mixer supply ripple to the differential IF output, LO running
* ==============================================================================
* ripple.sp  Supply rejection of mixer_core at the row's ripple frequency
* ==============================================================================

.param ripple_peak = 10m
.param ripple_amp  = 0
.param supply_step = 0
.param static_step = 10m
.param direct_from = 10e6
.param lo_pin_peak = 0.6
.csparam ripple    = {ripple_hz}
.csparam direct    = {direct_from}
.csparam step      = {static_step}
.csparam swing     = {ripple_peak}
.csparam lo_peak   = {lo_pin_peak}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Vcc  vcc  0  dc {vdd+supply_step} ac 1 sin({vdd+supply_step} {ripple_amp} {ripple_hz})
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
Cif1 ifp  0  100f
Cif2 ifn  0  100f

* ------------------------------------------------------------------------------
* LO as in the conversion bench, RF ports terminated in 50 ohm
* ------------------------------------------------------------------------------
.param lo_source = 0.3075
Vlo1 slop 0 sin(0 {lo_source} 2e9)
Vlo2 slon 0 sin(0 {-lo_source} 2e9)
Rlo1 slop klop 50
Rlo2 slon klon 50
Clo1 klop lop 20p
Clo2 klon lon 20p
Rrf1 0 krfp 50
Rrf2 0 krfn 50
Crf1 krfp rfp 20p
Crf2 krfn rfn 20p

* LO hold of the frozen-LO runs, left open through 1 Tohm while the LO runs
.param hold = 0
.param hold_r = 1e12
Vhold hold_n lon dc {hold}
Rhold hold_n lop {hold_r}

* Under the kit's mismatch the operating point can fail without a start
.nodeset v(xdut.e1)=0.8 v(xdut.e2)=0.8 v(xdut.c1)=1.7 v(xdut.c2)=1.7 v(xdut.et)=2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

if ripple >= direct
  * ----------------------------------------------------------------------------
  * Direct form: one ripple period after 10 ns, then the same run without the
  * ripple. The LO start drifts for over 100 ns; the difference of the two runs
  * cancels the drift.
  * ----------------------------------------------------------------------------
  let stop = 10n + 1/ripple
  let amplitude = swing
  while amplitude > -swing/2
    setplot const
    alterparam ripple_amp = $&amplitude
    reset
    tran 5p $&stop 0 5p
    linearize
    let vif  = v(ifp) - v(ifn)
    let vsup = v(vcc)
    wrdata ripple.txt vif vsup
    setplot const
    let amplitude = amplitude - swing
  end
else
  * ----------------------------------------------------------------------------
  * Short form: LO-averaged output at two supply values
  * ----------------------------------------------------------------------------
  alterparam ripple_amp = 0
  let offset = step
  while offset > -2*step
    setplot const
    alterparam supply_step = $&offset
    reset
    tran 5p 20n 0 5p
    linearize
    let vif  = v(ifp) - v(ifn)
    let vsup = v(vcc)
    wrdata ripple_static.txt vif vsup
    setplot const
    let offset = offset - 2*step
  end

  * ----------------------------------------------------------------------------
  * Supply path with the LO frozen at 64 levels even in time over one period,
  * from DC to the ripple frequency
  * ----------------------------------------------------------------------------
  setplot const
  alterparam supply_step = 0
  alterparam hold_r = 1m
  reset
  let phase = 0
  while phase < 64
    setplot const
    let level = lo_peak*sin(2*pi*phase/64)
    alter vhold dc = $&level
    ac dec 1 1 $&ripple
    let yr = real(v(ifp) - v(ifn))
    let yi = imag(v(ifp) - v(ifn))
    let lo = 0*yr + level
    wrdata ripple_frozen.txt yr yi lo
    setplot const
    let phase = phase + 1
  end
end
.endc

.end
