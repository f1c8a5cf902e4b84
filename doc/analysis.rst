==========================
Mixer core hand analysis
==========================

The conversion gain of mixer_core is computed from its time-varying small-signal model, as in Section II and the Appendix of "Analysis and Design of Wide-Band SiGe HBT Active Mixers". The quad devices are hard switched by the LO, so their transconductance and base-emitter capacitance are square waves in time, and the small-signal network is solved at the three mixing frequencies w_n = w_IF + n w_LO (n = -1, 0, +1). With the LO below the RF, n = +1 is the RF input and n = -1 the image. The transconductor and the shunt-feedback load are time invariant. Every device value comes from the kit, through ngspice or the model card, at the corner being analysed. The stored copy of the reference lost the bodies of its equations, so each closed form below is derived by sympy from the project's own equations.

The analysis is flowquad/analysis. ``python -m flowquad.analysis.report --corner CORNER`` prints every figure of this record, ``python -m flowquad.analysis.core_point --corner CORNER`` the operating point, and ``python -m flowquad.analysis.closed`` the derived closed forms. ``make analysis`` runs the report at the three corners. The tests are tests/test_analysis*.py.

1 Model
=======

The whole core is solved as one network, with the quad drawn explicitly and its collectors dotted. The elements of each stage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - Elements
   * - Transconductor
     - Q1, Q2 as rb, C_be, gm and re, C_mu (intrinsic, extrinsic and overlap) to the collector, the collector-substrate junction in series with the substrate network. RE parallel to CE on each side, CB between them, the tail drain capacitance C_T on each emitter, the tail current source open. The RF pins are held by an ideal differential source.
   * - Switching quad
     - Q3 to Q6 as rb, re, and a square-wave gm(t) and C_be(t), on for half the LO period. On, a device carries the whole pair current (gm and C_be from ngspice at twice the DC current of Q3). Off, its junction holds the zero-bias depletion charge C_je0 plus the overlap. The collector-substrate branch on each output, the LO source resistance of 50 ohm on each LO pin.
   * - Shunt-feedback load
     - Q7, Q8 as the transconductor's devices, RL, RC, RF, the bench's 100 fF on each IF output, the shared tail open.

The Fourier coefficients of a square wave that is X_on for abs(t) < T/4 and X_off otherwise are X_0 = (X_on + X_off)/2, X_n = (X_on - X_off) sin(n pi/2)/(n pi), so X_1 = (X_on - X_off)/pi and X_2 = 0. The other device of a pair is half a period later, so its coefficients carry (-1)^n. The conversion matrix of gm(t) is [G_(n-k)] and that of C_be(t) is j diag(w_n) [C_(n-k)]. A time-invariant element has its own admittance at each mixing frequency, and the negative frequency of the image needs no conjugation.

The conversion gain is v_IF,diff / v_RF,diff, the quantity of the conversion bench. The collector resistance of each HBT is left out, because it is in series with the collector current source and with the substrate branch hung on the external collector, as in the reference's Appendix.

2 Operating point
=================

The core's DC levels come from an ngspice operating point of build/spice/mixer_core.spice at the corner (the supply, temperature and corner libraries of the specification's corner). Each npn13G2 is then run alone at its collector current, VCE and substrate voltage, with self-heating on as in the kit, and ngspice's VBIC values are read with ``show``. The values of the typical corner are listed in the following table (``python -m flowquad.analysis.core_point --corner tt``, and the quad device on at twice its current).

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Quantity
     - Q1 (Nx 4)
     - Q3 on (Nx 2)
     - Q3 at DC
     - Q7 (Nx 2)
     - Source
   * - Collector current (mA)
     - 1.446
     - 1.444
     - 0.722
     - 1.479
     - simulator
   * - VCE (V)
     - 0.810
     - 1.164
     - 1.164
     - 0.856
     - core operating point
   * - gm (mS)
     - 48.1
     - 43.4
     - 23.9
     - 44.7
     - simulator
   * - C_be (fF)
     - 20.8
     - 14.6
     - 10.5
     - 14.9
     - simulator, depletion and diffusion
   * - C_mu (fF)
     - 7.5
     - not used
     - not used
     - 3.8
     - simulator (cbc, cbep) and card (cbco)
   * - C_cs (fF)
     - 3.19
     - not used
     - 1.66
     - 1.66
     - simulator (cbcp)
   * - rb (ohm)
     - 29.3
     - 57.6
     - 56.8
     - 57.2
     - model card, zero bias
   * - re (ohm)
     - 7.09
     - 14.06
     - 14.16
     - 14.11
     - model card
   * - rc (ohm)
     - 26.0
     - not used
     - 52.0
     - 52.1
     - model card
   * - tf (ps), C_je0 (fF)
     - 0.208, 8.42
     - 0.208, 4.28
     - 0.208, 4.28
     - 0.208, 4.28
     - model card
   * - R_sub (ohm), C_sub (fF)
     - 700, 17
     - 500, 20
     - 500, 20
     - 500, 20
     - kit subcircuit

The gm is 13 % to 24 % below I_C/V_T, because the forward knee current of the card (ikf = 9 mA (Nx/4)) already matters at these currents. The card's resistances are taken at the junction temperature that ngspice reports (3.8 K to 7.7 K above ambient at tt), with the VBIC exponents xre, xrb and xrc. The off capacitance of a quad device is C_je0 + C_beo = 4.69 fF.

The model card scales with Nx as listed in the following table, where the vbic_* factors come from cornerHBT.lib (vbic_re is 1.27 at wcs and 0.73 at bcs). The HBT emitter resistance of each Nx and corner is listed after it (``emitter_resistance_table`` at each corner's temperature, without self-heating).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Model card expression
   * - re
     - 7.13 (4/Nx) vbic_re
   * - rbx, rbi
     - 6.93 (4/Nx)^0.95 vbic_rbx, 22.0 (4/Nx)^0.95 vbic_rbx
   * - rcx, rci
     - 13.0 (4/Nx) vbic_rcx, 12.9 (4/Nx)
   * - cje, cbeo
     - 8.418 fF (Nx/4)^0.975 vbic_cje, 0.80 fF (Nx/4)^0.975
   * - cjcp, cbco
     - 4.56 fF (Nx/4)^0.8 vbic_cjcp, 2.36 fF (Nx/4)
   * - tf
     - 0.208 ps vbic_tf ((T + 273)/300)^0.7, no Nx term
   * - Rsub, Csub
     - 300 + 100 Nx ohm, 23 fF - 1.5 fF Nx

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - re (ohm)
     - Nx 1
     - Nx 2
     - Nx 4
     - Nx 8
     - Nx 10
   * - tt, 27 C
     - 28.52
     - 14.26
     - 7.13
     - 3.56
     - 2.85
   * - slow_hot, 125 C
     - 32.17
     - 16.08
     - 8.04
     - 4.02
     - 3.22
   * - fast_cold, -40 C
     - 23.15
     - 11.57
     - 5.79
     - 2.89
     - 2.31

The resistors and capacitors are computed from their drawn sizes with the kit's models, and each is held to a lone ngspice run within 1 % by tests/test_analysis_kit.py. The rsil degeneration has a first-order temperature coefficient of 3100 ppm/K. Its values and those of the other passives at the three corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Element
     - tt
     - slow_hot
     - fast_cold
   * - RE, rsil 4 um x 16 um (ohm)
     - 30.11
     - 44.44
     - 20.80
   * - RL = RC, rppd 6 um x 6 um (ohm)
     - 271.1
     - 301.9
     - 243.7
   * - RF, rppd 6 um x 22.8 um (ohm)
     - 997.7
     - 1117
     - 891.3
   * - CE, cmim 18 um x 18 um (pF)
     - 0.489
     - 0.538
     - 0.440
   * - CB, cmim 57.7 um x 57.7 um (pF)
     - 5.00
     - 5.51
     - 4.50
   * - C_T, MT1 drain junction and gate-drain overlap (pF)
     - 0.334
     - 0.355
     - 0.320

3 Closed forms
==============

Each closed form is derived by sympy in flowquad/analysis/closed.py from equations written apart from the numeric network of flowquad/analysis/matrix.py. The symbols are those of Section 1, with g the on transconductance of a quad device.

The switching pair follows the reference's matrix form. For device a, (U + rb S C + re (G + S C)) v_a = -v_E, where S = diag(j w_n), and device b is the same with G and C taken half a period later. The emitter currents sum to the RF current. The IF current difference per RF current, K, is expanded to first order in the three mixing frequencies, and with w\_-1 = 2 w_IF - w_RF this gives an IF and an RF time constant. The forms are listed in the following block.

.. code-block:: text

   K0         = (2/pi) / (1 + g re (pi^2 - 8) / (2 pi^2))
   tau_IF     = [(pi^2 - 8)(rb + re)(C_on - C_off (1 + g re)) + 16 C_off re] / (2 pi^2 + g re (pi^2 - 8))
   tau_RF     = (C_on + C_off) / g                               (RF switching-delay pole)
   Z_out(s)   = RL (1 + s C_cs R_sub) / (1 + 2 s C_cs (RL + R_sub/2))   (two C_cs, R_sub/2 on a dotted node)
   IF zero    = 1 / (C_cs R_sub)
   IF pole 1  = 1 / (2 C_cs (RL + R_sub/2))
   IF pole 2  = 1 / tau_IF
   switching gain of the dotted quad into RL = 2 K0 RL, with the poles above

K0 is exactly 2/pi when re is zero. The term in g re is the error of truncating the square wave to three mixing frequencies, since an ideal current drive sends all of its current through the on device whatever its emitter resistance. It takes 0.49 dB off the gain at tt. The reference names the same term a small reduction by the quad's emitter resistance.

The transconductor is the half circuit of one side, with v_d/2 at the base and RE parallel to CE in series with 2 CB to the virtual ground. The forms are listed in the following block.

.. code-block:: text

   Gm0        = gm / (2 (1 + gm (re + RE)))                       (mid-band, i_c1 per differential volt)
   pole       = (1 + gm (re + RE)) / (C_be (rb + re + RE))        (no peaking)
   zero       = 1 / (RE CE)                                       (peaking)
   poles      = roots of 1 + a1 s + a2 s^2,
                a1 = [C_be (rb + re + RE) + RE CE (1 + gm re)] / (1 + gm (re + RE)),
                a2 = RE CE C_be (rb + re) / (1 + gm (re + RE))
   DC block   = 1 / (2 CB (re + RE + 1/gm))

The full expression with CB and C_T is used for the gain, and its poles and zeros above are taken without C_T.

The shunt-feedback load is the reference's Appendix in nodal form. The input node holds RL and C_i, the output node RC and C_o, RF joins them, and the device is a transconductance gm' from input to output. The emitter resistance is taken in as gm' = gm/(1 + gm re) and C_be/(1 + gm re), and C_i adds the two quad collector-substrate capacitances. The forms are listed in the following block, with D0 = (G_L + G_F)(G_C + G_F) + G_F (gm' - G_F).

.. code-block:: text

   Zt(s)      = (G_F - gm') / (C_i C_o s^2 + [(G_L + G_F) C_o + (G_C + G_F) C_i] s + D0)
   Zt0        = (G_F - gm') / D0
   w_n        = sqrt(D0 / (C_i C_o))
   zeta       = [(G_L + G_F) C_o + (G_C + G_F) C_i] / (2 sqrt(D0 C_i C_o))
   loop gain  = G_F (gm' - G_F) / ((G_L + G_F)(G_C + G_F))

The whole gain is the product -2 K0 Gm(w_RF) Zt(w_IF) / ((1 + j w_IF tau_IF)(1 + j w_RF tau_RF)).

4 Checks
========

Each closed form is compared with the numeric network with the elements that it leaves out set to zero, over several frequencies. The tolerances are listed in the following table, and a value just past each tolerance is tested to fail.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Closed form
     - Tolerance
     - Range
   * - Switching gain, low-frequency limit K0
     - 1e-6
     - 1 kHz
   * - Switching gain with its poles and zero
     - 0.1 %
     - RF to 30 GHz, IF to 10 GHz
   * - RF switching-delay pole, gain at the pole
     - 8 %
     - pole moved to 7 GHz with 50 times the junction charge; the second-order terms take 5 %
   * - Gm, whole expression, mid-band limit, poles, zero and DC-block corner
     - 1e-6
     - 1 kHz to 50 GHz
   * - Zt, and Zt0
     - 1 %, 1e-5
     - IF to 10 GHz
   * - Zt at w_n against Zt0/(2 j zeta)
     - 3 %
     - at w_n
   * - Whole gain, product against the network
     - 1 %
     - IF 10 MHz to 10 GHz
   * - Whole gain, product against the network with every element
     - 0.5 dB
     - IF to 4 GHz

A doubled first Fourier coefficient of gm(t) or of C_be(t) in the network, and the image driven in place of the RF (the LO at 6 GHz, the image at 4 GHz against the RF at 8 GHz), each fail these comparisons. A missing, garbled or incomplete operating-point file stops the report with a message and exit code 2.

Each stage was also simulated alone in ngspice with the kit's npn13G2 and ideal bias sources (flowquad/analysis/stage_sims.py, run in tests/test_analysis.py). The results at tt are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Network
     - ngspice
     - Difference
   * - Gm at 2.4 GHz, ideal tails (mS)
     - 8.62
     - 8.59
     - 0.9 %
   * - Zt at 0.4 GHz with the quad's output branches (ohm)
     - 544.6
     - 541.2
     - 0.7 %
   * - Switching gain of the dotted quad into RL, square LO 2.0 GHz, RF 2.4 GHz (ohm)
     - 326.4
     - 344.7
     - -5.3 %
   * - Gm at 2.4 GHz inside mixer_core, LO at rest (mS)
     - 9.10
     - 9.07
     - 0.4 %

The switching gain is low by the truncation term of K0 (0.945 at tt). The test tolerance for the first three is 10 %. The last row is an AC run of the core's own netlist with Q1's collector current measured (``stage_sims.core_transconductance``, tests/test_analysis_core_ac.py), held within 2 % in magnitude and 5 degrees in phase. Without the tail capacitance the network is 5.0 % low there, which fails. At 0.4 GHz the network is 0.4 % low and at 10 GHz 7.1 % high, and these two points are not tested.

5 Predicted figures
===================

The predicted figures at the three corners are listed in the following table (``python -m flowquad.analysis.report --corner CORNER``). The IF bandwidth is taken against the gain at an IF of 10 MHz with the LO at 2.0 GHz, so the RF moves with the IF, and the RF bandwidth against the gain at 2.4 GHz with the IF at 0.4 GHz. The simulated gain is from ``signoff sim signoff/mixer.toml conversion --corner CORNER --schematic`` of the same revision, with the sine LO of 0.30 V peak on each pin.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Conversion gain, RF 2.4 GHz to IF 0.4 GHz (dB)
     - 15.50
     - 14.34
     - 17.43
   * - Same, closed forms (dB)
     - 15.52
     - 14.36
     - 17.43
   * - Same, simulated on the schematic (dB)
     - 15.82
     - 14.41
     - 17.81
   * - Simple form (2/pi) RF/(RE + 1/gm) (dB)
     - 21.93
     - 20.18
     - 23.76
   * - Gain change with RF halved (dB)
     - -5.04
     - -5.01
     - -5.11
   * - 3-dB IF bandwidth (GHz)
     - 28.2
     - 24.3
     - 33.2
   * - IF peaking (dB)
     - 1.85 at 8.2 GHz
     - 2.80 at 7.1 GHz
     - 1.14 at 10.0 GHz
   * - 3-dB RF bandwidth (GHz)
     - above 60, the sweep's top
     - above 60
     - above 60
   * - Gm mid-band (mS)
     - 8.62
     - 6.43
     - 11.75
   * - Gm peaking zero, poles (GHz)
     - 10.8, 22.7, 269
     - 6.7, 15.9, 166
     - 17.4, 34.3, 419
   * - Gm DC-block corner (GHz)
     - 0.27
     - 0.19
     - 0.42
   * - Loaded Zt0 (ohm), RF (ohm), loop gain
     - 544.8, 997.7, 1.20
     - 592.4, 1117, 1.13
     - 517.4, 891.3, 1.38
   * - Feedback natural frequency (GHz), damping
     - 30.8, 1.07
     - 25.1, 1.03
     - 38.0, 1.08
   * - IF pole of the output load, zero (GHz)
     - 92, 192
     - 74, 164
     - 113, 223
   * - IF pole of the pair, RF switching-delay pole (GHz)
     - 1617, 351
     - 1120, 252
     - 2337, 505

At the typical corner the analysis gives 15.50 dB against 15.82 dB simulated. The analysis is low by 0.07 dB to 0.38 dB at the three corners, and the truncation term of K0 alone takes 0.45 dB to 0.51 dB, so the square-wave model with the kit's values accounts for the simulated gain within half a dB. The simple form is 5.8 dB to 6.4 dB optimistic, because it leaves out the HBT emitter resistance and takes RF for the loaded transimpedance, which is 0.53 to 0.58 times RF with a loop gain of 1.1 to 1.4. Halving RF lowers the gain by 5.0 dB, close to the 5.03 dB of the simulated fault in the mixer core sizing record.

The IF peaking of the analysis comes from the transconductor and not from the feedback loop, whose damping is near 1. With the LO held at 2.0 GHz the RF rises with the IF, and CE and the tail capacitance lift Gm toward its peaking zero (6.7 GHz to 17 GHz) before its poles at 16 GHz to 34 GHz take over. The stretch row if_peaking (at most 1 dB) is predicted to be missed at all three corners, by 0.1 dB to 1.8 dB. The IF bandwidth of at least 4 GHz is predicted with margin at every corner.

5.1 Against the simulated sweeps
--------------------------------

The analysis is compared at tt with the IF and RF sweep benches on the benches' own points, and the comparison is listed in the following table. The simulated side is the record tests/cases/crosscheck/tt.toml, written by ``python -m flowquad.analysis.crosscheck record`` from the tables of ``signoff sim signoff/mixer.toml if_sweep --corner tt --schematic`` and the same for rf_sweep. ``python -m flowquad.analysis.crosscheck compare`` prints the table, and tests/test_crosscheck.py holds it to its limits. The record carries a digest of the core netlist and the two sweep decks, and the test fails once either changes, until the record is made again. Both sides take the IF bandwidth and peaking against the gain at 0.1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure at tt
     - Simulated
     - Analysis
     - Limit
   * - Gain at IF 0.4 GHz (dB)
     - 15.83
     - 15.50
     - within 1 dB
   * - Gain at IF 1.7 GHz (dB)
     - 16.17
     - 15.95
     - within 1 dB
   * - Gain at IF 8.1 GHz (dB)
     - 17.11
     - 17.22
     - within 1 dB
   * - IF peaking (dB)
     - 1.34
     - 1.82
     - within 1 dB
   * - 3-dB IF bandwidth (GHz)
     - 22.3
     - 28.0
     - ratio within 1.4
   * - 3-dB RF bandwidth (GHz)
     - above 32.4
     - above 32.4
     - both above the sweep's top, or ratio within 1.4

The gain limit of 1 dB fails a factor of 2 (6 dB). At an IF of 1.7 GHz the lower sideband, with its RF of 0.3 GHz at the DC block's corner, lies 3.6 dB below the simulated upper sideband, so a swapped sideband fails too, and the test plants that swap. The analysis is low by up to 0.37 dB below 5 GHz and high above it, by 1.0 dB at 18.7 GHz and 2.3 dB at 29.2 GHz, because it has no excess phase and a square LO. On the slope of about 7 dB an octave above 20 GHz that moves the crossing by about a quarter, so the bandwidth ratio limit is 1.4, which still fails a factor of 2. The analysis puts the peak at the same point, 8.1 GHz, and 0.48 dB higher.

6 Limits
========

The analysis is small-signal about the square-wave LO. The LO of the bench is a sine of 0.6 V peak differential, so its transition takes a part of each period that the analysis leaves out. The VBIC values are taken at the DC point, with no excess phase, and they are not trusted above about a third of the device's transit frequency, so the bandwidths above 30 GHz are trends only. The following were not derived: the base-collector capacitance of the quad, which is time varying; the base resistance of the feedback devices and their C_mu in the closed forms (the network holds them); the collector resistance; the output conductance of every HBT; the bias block's noise and supply paths; the LO port's coupling capacitors and the common-mode feeds RB1 to RB4. The bandwidths are compared with simulation only at tt, on the benches' points (Section 5.1).
