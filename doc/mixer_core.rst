========================
Mixer core sizing record
========================

The mixer core is a split-tail Gilbert cell on one 3.3 V supply. Q1 and Q2 form an emitter-degenerated transconductor with one sg13_hv tail on each side, and their emitters are joined by 2RE in series with a DC-blocking capacitor, so each side's DC current is set by its own tail. The collector-dotted quad Q3 to Q6 switches the RF current into the shunt-feedback pair Q7 and Q8, whose collectors are the IF outputs. RL equals RC, so the feedback resistors RF carry almost no DC current and Q7 and Q8 sit at about one Vbe. The bias block holds a self-biased beta-multiplier reference with its start-up device, the NMOS diode that sets the three tails, and one replica stack that makes both common-mode levels. The circuit follows the wide-band Gilbert mixer of "Analysis and Design of Wide-Band SiGe HBT Active Mixers" (Section III) without its emitter followers.

The schematics are schematic/mixer_core.sch and schematic/mixer_bias.sch, netlisted by make into build/spice/mixer_core.spice. Every figure below is from the schematic, before extraction, because the core has no layout yet. The tail array and the bias block are laid out (Section 11).

1 Devices
=========

The devices of the core are listed in the following table. Resistances and capacitances are the kit's typical values.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Instance
     - Device
     - Size
     - Function
   * - Q1, Q2
     - npn13G2
     - Nx = 4
     - transconductor
   * - MT1, MT2
     - sg13_hv_nmos
     - 400 um / 2 um, 20 units of 2 fingers
     - transconductor tails, 1.45 mA each
   * - RE1, RE2
     - rsil
     - 4 um x 16 um, 30.1 ohm
     - degeneration (2RE = 60 ohm)
   * - CB
     - cap_cmim
     - 57.7 um x 57.7 um, 5.0 pF
     - DC block in series with 2RE
   * - CE1, CE2
     - cap_cmim
     - 18 um x 18 um, 0.49 pF
     - peaking across each RE (zero near 11 GHz)
   * - Q3 to Q6
     - npn13G2
     - Nx = 2
     - switching quad
   * - RL1, RL2, RC1, RC2
     - rppd
     - 6 um x 6.0 um, 271 ohm
     - quad loads and collector loads
   * - RF1, RF2
     - rppd
     - 6 um x 22.8 um, 998 ohm
     - shunt feedback
   * - Q7, Q8
     - npn13G2
     - Nx = 2
     - shunt-feedback pair
   * - MT3
     - sg13_hv_nmos
     - 800 um / 2 um, 20 units of 4 fingers
     - load tail, 2.97 mA
   * - RB1 to RB4
     - rppd
     - 1 um x 8 um, 2.13 kohm
     - common-mode feeds of the LO and RF pins
   * - MNB
     - sg13_hv_nmos
     - 40 um / 2 um, 2 units of 2 fingers
     - tail reference diode (vbn), in the tail array

The devices of the bias block are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Instance
     - Device
     - Size
     - Function
   * - M1, M2, RS
     - sg13_hv_nmos, rppd
     - 8 um / 4 um and 32 um / 4 um (K = 4), RS 1 um x 32 um (8.29 kohm)
     - beta multiplier, 24 uA at tt
   * - M3, M4
     - sg13_hv_pmos
     - 16 um / 4 um
     - reference mirror
   * - MPU, MSN, MSU
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3 um / 10 um, 4 um / 1 um, 1 um / 1 um
     - start-up: MSU injects into M1 until MSN pulls its gate down
   * - RSU
     - rppd
     - 1 um x 20 um, 5.2 kohm
     - sense resistor of the start-up branch, between MSU's source (su) and n1
   * - M5
     - sg13_hv_pmos
     - 96 um / 4 um, 6 fingers
     - 144 uA into MNB (vbn)
   * - MNR
     - sg13_hv_nmos
     - 200 um / 2 um, 10 units of 2 fingers
     - replica stack sink, 0.75 mA
   * - RLO
     - rppd
     - 6 um x 22 um, 963 ohm
     - LO common mode, VCC minus 0.72 V at tt
   * - QD
     - npn13G2
     - Nx = 4, diode
     - RF common mode one Vbe below the LO common mode

Every tail and mirror device on vbn is made of equal units, each one kit PCell of 10 um fingers and 5 % or more of its device, so a dropped unit is outside LVS's 1 % size tolerance. In the schematic each of these devices has an ng of at least 2 % of its device (MT3 is modelled as 40 fingers of 20 um against the 80 fingers of 10 um drawn), and LVS compares the merged width and length. The replica stack tracks the core because RLO is the same rppd width as RL and carries a current from the same diode, and QD is the same device as Q1, Nx = 4 like Q1 and Q2. The tail drain is then VCC less the LO drop and two Vbe, so the tails absorb the supply change and every HBT keeps its VCE.

2 Operating point
=================

The DC levels at the three corners are listed in the following table. They come from ``signoff sim signoff/mixer.toml operating_point --schematic``, run after MNB moved beside the tails and RSU was added. The bench reads nets only, so the branch currents are the drops it prints over drawn resistors divided by the kit's resistance at the corner (RS for the reference, RL and RF for the quad outputs, RC and RF for the shunt-feedback collectors).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - slow_hot
     - fast_cold
   * - Supply current (mA)
     - 6.80
     - 7.66
     - 6.79
   * - Quad collectors into one output (mA)
     - 1.447
     - 1.620
     - 1.447
   * - Shunt-feedback collectors, both sides (mA)
     - 2.958
     - 3.335
     - 2.958
   * - Reference (uA)
     - 24.0
     - 27.5
     - 23.6
   * - LO common mode (V)
     - 2.577
     - 2.040
     - 2.988
   * - RF common mode (V)
     - 1.768
     - 1.308
     - 2.126
   * - Tail drain (V)
     - 0.932
     - 0.530
     - 1.245
   * - Quad emitters (V)
     - 1.742
     - 1.264
     - 2.108
   * - Quad outputs (V)
     - 2.906
     - 2.478
     - 3.276
   * - IF outputs (V)
     - 2.901
     - 2.469
     - 3.271

The shunt-feedback collectors carry 2 % to 3 % more than twice the current into one quad output, because the load tail's drain sits at about 2 V and the transconductor tails' below 1.3 V. The difference flows in RF and shows as the 5 mV to 9 mV between the quad outputs and the IF outputs. The earlier run of this bench read the tail currents as device vectors on the schematic (1.448 mA, 1.626 mA and 1.447 mA a transconductor tail, 2.963 mA, 3.350 mA and 2.958 mA the load tail), which the collector currents above follow within 0.5 %, the base currents apart.

3 Figures on the schematic
==========================

The figures of the benches at the three corners are listed in the following table. They come from ``signoff run signoff/mixer.toml --only spec`` at 762ae76, after the tails were halved (build/signoff/mixer/report.json and spec/values.csv), and the peaking frequencies and the LO at the pins from the post logs of the same run. The conversion bench drives the RF pins at -30 dBm (13.8 mV peak differential at tt), and the headroom bench at -10 dBm with the full LO.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - conversion.gain_db (dB)
     - at least 10
     - 15.62
     - 14.16
     - 17.66
   * - conversion.icore_ma (mA)
     - at most 12
     - 6.79
     - 7.65
     - 6.77
   * - headroom.vce_max_v (V)
     - at most 1.5
     - 1.342
     - 1.362
     - 1.366
   * - headroom.quad_vce_min_v (V)
     - at least 0.4
     - 0.644
     - 0.745
     - 0.605
   * - headroom.quad_vbc_max_v (V)
     - at most 0.3
     - 0.157
     - 0.004
     - 0.228
   * - headroom.tail_vd_min_v (V)
     - at least 0.35
     - 0.907
     - 0.500
     - 1.223
   * - conversion.lo_pin_v (V)
     - 0.57 to 0.63
     - 0.600
     - 0.601
     - 0.599
   * - headroom.rf_pin_v (V)
     - 0.134 to 0.149
     - 0.142
     - 0.142
     - 0.141
   * - if_sweep.bw_ghz (GHz)
     - at least 4
     - 22.0
     - 19.7
     - 24.8
   * - if_sweep.peaking_db (dB), stretch
     - at most 1
     - 1.02 at 8.1 GHz
     - 1.91 at 6.9 GHz
     - 0.49 at 8.1 GHz
   * - rf_sweep.bw_ghz (GHz), stretch
     - at least 10
     - above 32.4
     - above 32.4
     - above 32.4
   * - rf_sweep.lo_pin_min_v (V), bench condition
     - at least 0.57
     - 0.585
     - 0.577
     - 0.589
   * - compression.ip1db_dbm (dBm), stretch
     - at least -10
     - -16.8
     - -13.5
     - -19.6
   * - ripple.psrr_db at 1 MHz (dB), worst of 30 samples
     - at least 40
     - 45.74
     - 40.83
     - 47.32
   * - ripple.psrr_db at 100 MHz (dB), worst of 30 samples
     - at least 40
     - 42.86
     - 41.33
     - 44.25
   * - feedthrough.lo_if_db (dB), worst of 30 samples
     - at least 30
     - 33.99
     - 33.62
     - 33.91

The methods of the sweeps and the compression bench are given in Section 10. The mismatch figures and their medians are given in Sections 4 and 9. The design target of 12 dB at slow_hot before extraction is met with 2.2 dB to spare. The figures before the tails were halved are given in Section 11. The largest VCE is that of a quad device at fast_cold. The quad base-collector forward bias and the tail drain pull against each other through the LO drop, and both are set against the crossings of Section 7 rather than the three corners, where the margins are wider.

4 LO-to-IF isolation
====================

The LO-to-IF isolation over 30 mismatch samples at each corner is listed in the following table for the three sizings that were run. The samples come from ``signoff sim signoff/mixer.toml feedthrough --schematic --samples 30``, the same draw that the row lo_if_isolation uses, on the schematic as it stood for each sizing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sizing
     - Corner
     - Worst (dB)
     - Median (dB)
   * - Tails 400 um / 1 um, Q1 and Q2 at Nx = 2
     - tt
     - 32.2
     - 40.6
   * - Tails 400 um / 1 um, Q1 and Q2 at Nx = 2
     - fast_cold
     - 31.1
     - 40.1
   * - Tails 800 um / 2 um, Q1 and Q2 at Nx = 2
     - tt
     - 37.2
     - 45.4
   * - Tails 800 um / 2 um, Q1 and Q2 at Nx = 2
     - fast_cold
     - 36.7
     - 45.8
   * - Tails 800 um / 2 um, Q1 and Q2 at Nx = 4, RL = RC = 271 ohm
     - tt
     - 35.0
     - 42.7
   * - Tails 800 um / 2 um, Q1 and Q2 at Nx = 4
     - slow_hot
     - 34.4
     - 42.5
   * - Tails 800 um / 2 um, Q1 and Q2 at Nx = 4
     - fast_cold
     - 34.7
     - 42.5
   * - Present sizing (tails 400 um / 2 um, MNB moved beside them)
     - tt
     - 33.99
     - 43.89
   * - Present sizing
     - slow_hot
     - 33.62
     - 42.50
   * - Present sizing
     - fast_cold
     - 33.91
     - 44.26

The first sizing met 30 dB with only 1 dB to spare at fast_cold, and the tail pair set the figure. The tails were made four times larger in area at the same W/L, so their overdrive and the headroom stayed the same, and the worst isolation rose by about 5 dB. The changes of Section 7 then took back about 2.3 dB. Halving the tails' width at the same length for the core's area (Section 11) kept the overdrive-scaled mismatch of the pair to first order, and the worst of 30 moved by 0.1 dB against the run at the old sizes with the same draws (33.53 dB at slow_hot, sample 19, once MNB had moved). The offset trim of the tails is not needed.

The part of the mismatch that sets the figure is shown by twelve samples at tt of the present sizing, run by doc/review/isolation_split/run_split.sh with one kind of mismatch at a time. All mismatch together gave a worst of 35.1 dB, the MOS mismatch alone 41.1 dB and the HBT mismatch alone 39.2 dB. The tail pair and the HBTs now count about equally. The same script on the sizing before Section 7 (Q1 and Q2 at Nx = 2) gave 45.1 dB for the HBTs alone, so the last sizing step raised the HBT part. Which device or capacitance carries it was not isolated.

5 Feedback-resistor fault
=========================

The fault feedback_resistor_halved halves RF1 and RF2 (998 ohm to 499 ohm) in the schematic, and sign-off catches it on conversion_gain at slow_hot, where the gain falls to 9.41 dB. The gain stays above 10 dB at tt (10.80 dB) and fast_cold (12.74 dB), so the catch rests on slow_hot alone. The drop that the shunt-feedback equation predicts is compared with the simulated drop in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Gain drop
     - tt
     - slow_hot
     - fast_cold
   * - Simulated (conversion bench, plain and patched)
     - -5.03 dB
     - -5.00 dB
     - -5.07 dB
   * - Shunt-feedback equation
     - -5.08 dB
     - not computed
     - not computed

The prediction takes the half circuit of one load side. The quad current enters the base node of Q7, which holds RL and r_pi to AC ground and RF to the collector, and the collector holds RC. With G_B = 1/RL + 1/r_pi + 1/RF, G_C = 1/RC + 1/RF and g = gm/(1 + gm re), the transimpedance is Z_t = (g - 1/RF) / (G_C G_B + (g - 1/RF)/RF). The values at tt are gm = Ic/(nf VT) = 56.3 mS at Ic = 1.481 mA (half the load tail), the model card's re = 7.13 ohm x 4/Nx = 14.26 ohm for Q7 at Nx = 2, RL = RC = 271.2 ohm, and a beta of 570. Z_t is 573 ohm with RF = 998 ohm and 319 ohm with 499 ohm. A beta from 300 to 1000 moves the predicted drop by less than 0.03 dB.

6 Gain against the hand analysis
================================

The simulated gain, IF and RF responses are compared with the conversion-matrix analysis in Section 5 of the mixer core hand analysis. A first estimate, made before the analysis existed, was (2/pi) Z_t / Z_e, with Z_e = RE + re + 1/gm = 30.1 + 7.13 + 18.2 = 55.4 ohm for Q1 at Nx = 4 and 1.448 mA, and Z_t = 573 ohm from Section 5. It gives 16.4 dB against the simulated 15.82 dB at tt, and it leaves out the blocking capacitor, the quad's own loss beyond 2/pi and every device capacitance.

7 Crossings run once
====================

The headroom and conversion benches were run once outside CI at the crossings of the plan, by doc/review/crossings/run_crossings.sh, which builds each deck as signoff does, with the schematic bias block, and takes the HBT corner with the passives, so no crossing puts wcs HBT against bcs passives. The figures are listed in the following table. With the laid-out bias block in place of the schematic's, the headroom bench fails vce_max at 125 C with bcs resistors and capacitors, at ss, bcs, 125 C at both supplies of the table and with wcs HBT against those passives at 2.97 V, and the tail drain falls below 0.35 V at 125 C and 2.97 V with bcs resistors and capacitors against ss MOS and either HBT corner and against tt or ff MOS and wcs HBT (the bias block datasheet, Section 5). With wcs HBT against bcs passives at ss, 125 C, 2.97 V the tail drain falls below 0.35 V with the schematic bias block as well.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Crossing (MOS, passives and HBT, temperature, supply)
     - vce_max_v
     - quad_vce_min_v
     - quad_vbc_max_v
     - tail_vd_min_v
     - gain_db
     - icore_ma
   * - ss, wcs, -40 C, 2.97 V
     - 1.342
     - 0.604
     - 0.238
     - 0.601
     - 16.26
     - 5.03
   * - ff, bcs, 125 C, 2.97 V
     - 1.353
     - 0.730
     - 0.009
     - 0.466
     - 15.52
     - 10.15
   * - ss, bcs, 125 C, 2.97 V
     - 1.394
     - 0.767
     - -0.024
     - 0.387
     - 16.01
     - 10.85
   * - ss, bcs, 125 C, 3.63 V
     - 1.394
     - 0.781
     - -0.033
     - 1.015
     - 15.87
     - 11.21
   * - ss, bcs, -40 C, 2.97 V
     - 1.377
     - 0.607
     - 0.228
     - 0.538
     - 17.95
     - 6.94
   * - ss, bcs, -40 C, 3.63 V
     - 1.391
     - 0.613
     - 0.225
     - 1.175
     - 18.09
     - 7.18
   * - ff, wcs, -40 C, 2.97 V
     - 1.319
     - 0.593
     - 0.246
     - 0.635
     - 15.99
     - 4.77
   * - ff, wcs, -40 C, 3.63 V
     - 1.335
     - 0.600
     - 0.241
     - 1.272
     - 16.16
     - 4.96
   * - ff, wcs, 125 C, 2.97 V
     - 1.332
     - 0.707
     - 0.037
     - 0.560
     - 14.06
     - 7.19
   * - ff, wcs, 125 C, 3.63 V
     - 1.342
     - 0.720
     - 0.027
     - 1.193
     - 14.12
     - 7.40

The same script runs the headroom bench over 30 mismatch samples where the tail drain is least. At slow_hot the worst of 30 is 0.457 V (median 0.500 V), and at ss, bcs, 125 C, 2.97 V it is 0.348 V (median 0.394 V), 2 mV under the target. The target is a nominal one in the plan, so that sample is recorded and not mended.

The crossing of ss MOS with bcs passives at 125 C and 2.97 V set the last sizing step. The beta multiplier's current goes as 1/R squared, so the LO drop, a current times an rppd resistance, goes as 1/R, and the bcs resistors at 125 C gave the largest drop. With Q1, Q2 and QD at Nx = 2 and RL = RC = 299 ohm that crossing gave a tail drain of 0.322 V (the design review record, Section 5). The larger Q1, Q2 and QD lowered the two Vbe under the tail, and the shorter RL and RC made room for the LO drop at -40 C, where the forward bias is largest. The supply current of 11.21 mA at ss, bcs, 125 C and 3.63 V has the same cause and is the closest that any condition comes to the 12 mA limit. The startup bench at the crossings, with both start-up faults, is recorded in the start-up crossings record.

8 Sizing notes
==============

The blocking capacitor is 5 pF rather than the plan's 10 pF, because one cap_cmim PCell holds at most 8 pF. Its 13 ohm at 2.4 GHz adds in quadrature to the 111 ohm emitter path and costs less than 0.1 dB. RF was raised from 700 ohm to 998 ohm to give the gain margin at slow_hot, which also raises the LO feedthrough in proportion to the transimpedance. Q1, Q2 and QD are at Nx = 4 for the tail headroom and the gain, and the quad and the shunt-feedback pair stay at Nx = 2, the least that the plan allows, which keeps the quad's capacitance low. The bias devices M1 to M5 and MNB were made four times larger in area at the same W/L after the review of Section 5 of the design review record found that the reference's mismatch moved the tail drain by up to 63 mV.

9 Supply rejection
==================

The ripple bench reads the supply rejection at the row's two frequencies, 1 MHz and 100 MHz, on each of the 30 mismatch samples of a corner. The LO runs as in the conversion bench and the RF ports are terminated. The worst and median figures are listed in the following table, from ``signoff sim signoff/mixer.toml ripple --corner CORNER --schematic --samples 30 --at ripple_hz=1e6,1e8`` at this revision, with the LO-to-IF isolation of the feedthrough bench beside them.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Figure
     - Limit
     - Corner
     - Worst (dB)
     - Sample
     - Median (dB)
   * - ripple.psrr_db at 1 MHz
     - at least 40
     - tt
     - 48.66
     - 22
     - 55.43
   * - ripple.psrr_db at 1 MHz
     - at least 40
     - slow_hot
     - 44.04
     - 22
     - 50.57
   * - ripple.psrr_db at 1 MHz
     - at least 40
     - fast_cold
     - 50.32
     - 4
     - 56.50
   * - ripple.psrr_db at 100 MHz
     - at least 40
     - tt
     - 43.97
     - 4
     - 51.31
   * - ripple.psrr_db at 100 MHz
     - at least 40
     - slow_hot
     - 42.89
     - 4
     - 49.77
   * - ripple.psrr_db at 100 MHz
     - at least 40
     - fast_cold
     - 45.29
     - 4
     - 52.91

The row is met at both frequencies and every corner. The least margin is 2.9 dB, at 100 MHz at slow_hot, and sample 4 is the worst at 100 MHz at every corner, so one draw of the mismatch sets the figure there. Run again with one kind of mismatch at a time (doc/review/ripple_ac/run_split.sh), slow_hot, sample 4, at 100 MHz gave 47.4 dB with the HBT mismatch alone, 74.1 dB with the resistors alone and no differential output with the MOS devices alone, against 42.9 dB with all. Sample 22 at 1 MHz gave 51.4 dB, 62.7 dB and 80.5 dB, against 44.0 dB with all. The HBT mismatch sets both figures, and the MOS mismatch adds to it mostly together with the HBTs' imbalance. Which HBT carries it was not isolated.

9.1 Direct form at 100 MHz
--------------------------

At 100 MHz the bench runs one ripple period of 10 mV after 10 ns, then the same run without the ripple, and the rejection is the ripple over the 100 MHz amplitude of the difference of the two IF outputs. The LO's start moves the IF output for more than 100 ns while the bias settles to its LO-averaged point. These figures come from the bench's run folders run once more outside CI with the settling, the step or the quiet run edited in the control section. At tt, sample 22, a single run read 26.7 dB after 10 ns of settling and 46.42 dB after 100 ns. The drift is the same in both runs, so the difference read 46.37 dB after 10 ns and 46.42 dB after 20 ns at a 2.5 ps step. At slow_hot, sample 4, the bench's 5 ps step and 10 ns gave 42.891 dB, against 42.889 dB at 2.5 ps and 20 ns, 42.890 dB at 1.25 ps and 42.888 dB after 40 ns.

9.2 Supply path below 1 MHz
---------------------------

A whole ripple period at 1 MHz needs a 1 us window after about 1 us of settling, which took about 5 min a sample on one core at a 5 ps step (doc/review/ripple_ac/run_full.sh). At tt, sample 3, a 2.5 ps step moved the figure by 0.18 dB and a 10 ps step by 1.9 dB. The plan's short form, the LO-averaged output at two supply values, may stand in only if nothing in the supply path moves between DC and 1 MHz with the LO frozen. That condition does not hold. The frozen-LO AC run of doc/review/ripple_ac/run_ac.sh (tt, seed 3, Q3 and Q6 on, the bench capacitors on the pins) gives the responses to the supply that are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Frequency
     - IF differential (V/V)
     - vbn (V/V)
     - LO common mode (V/V)
     - RF common mode (V/V)
   * - 1 Hz
     - 2.03e-4
     - 2.53e-3
     - 0.969
     - 0.967
   * - 100 kHz
     - 2.05e-4
     - 2.71e-3
     - 0.966
     - 0.965
   * - 1 MHz
     - 3.15e-4
     - 8.67e-3
     - 0.788
     - 0.784
   * - 10 MHz
     - 4.01e-4
     - 1.68e-2
     - 0.353
     - 0.335

The tail gate line vbn picks up the supply above about 100 kHz, because the tail drains follow the supply and couple into the gates of the 3200 um of tails. With the bias block on a clean supply of its own, vbn still rose from 2.3e-4 at 100 kHz to 2.3e-3 at 1 MHz, and with MT3's gate fed from a copy of vbn as well it stayed below 1.5e-6 up to 10 MHz, so MT3 carries the coupling (doc/review/ripple_ac/run_vbn_path.sh). The bench capacitors hold the input common modes above about 1 MHz. Flattening vbn up to 1 MHz would take a bias current or a decoupling capacitance many times the present ones, against a supply current already at 11.2 mA of 12 mA at its worst crossing. The plain short form was up to 27.4 dB optimistic against the full transient (table below), so it cannot stand in by itself.

The bench therefore measures the movement of the supply path and adds it. It takes the LO-averaged DC gain G0 from two 20 ns runs at the supply plus and minus 10 mV (mean IF output from 10 ns to 20 ns, at a 5 ps step, which moved G0 of tt, sample 22, by 0.01 dB against 2.5 ps in one run outside CI). It then runs the supply-to-IF response in AC from 1 Hz to the ripple frequency with the LO frozen at 64 levels even in time over one LO period (0.6 sin(2 pi k / 64) V across the LO pins). The figure is -20 log10(\|G0\| + m + e), where m is the mean over the 64 levels of the size of each level's change from 1 Hz to the ripple frequency, and e is the distance of the levels' mean response at 1 Hz from G0, the frozen model's own error at DC. The sizes are added, so no part can cancel another, and the sizes of the changes are averaged rather than the changes, so the two switching states cannot cancel either. The post script also prints G0 alone (psrr_static_db), m alone (psrr_change_db) and the levels' mean response at 1 Hz (psrr_frozen_dc_db). This change of the plan's method, and the rule for m and e that its review brought in, are given in the design review record, Section 7.

The bench's figure at 1 MHz is compared with the full 1 us transient (10 mV, 5 ps, window from 1 us to 2 us) in the following table, on the four worst samples of each corner, on samples 1 to 6 at tt, and at each corner on the sample whose frozen changes cancel most across the LO levels (the least ratio of the size of the mean change to the mean size of the changes: tt 10, slow_hot 24, fast_cold 24). Samples 1 to 6 at tt were the first compared, and slow_hot, sample 4, was among the four worst under the first form of the method. The full transients were run once outside CI by doc/review/ripple_ac/run_full.sh on the bench's own run folders, which exits 1 if a full figure lies below the bench's.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18 20

   * - Corner
     - Sample
     - Bench (dB)
     - Short form alone (dB)
     - Full transient (dB)
     - Bench below full (dB)
   * - tt
     - 1
     - 53.16
     - 60.01
     - 59.03
     - 5.88
   * - tt
     - 2
     - 54.76
     - 63.70
     - 67.06
     - 12.30
   * - tt
     - 3
     - 53.10
     - 59.53
     - 59.10
     - 6.00
   * - tt
     - 4
     - 49.56
     - 58.04
     - 53.27
     - 3.71
   * - tt
     - 5
     - 53.49
     - 61.83
     - 58.88
     - 5.38
   * - tt
     - 6
     - 49.08
     - 56.71
     - 56.12
     - 7.04
   * - tt
     - 7
     - 50.27
     - 57.35
     - 56.87
     - 6.60
   * - tt
     - 22
     - 48.66
     - 56.20
     - 57.16
     - 8.50
   * - tt
     - 10
     - 64.35
     - 97.13
     - 69.72
     - 5.37
   * - slow_hot
     - 4
     - 48.19
     - 55.10
     - 51.55
     - 3.36
   * - slow_hot
     - 6
     - 45.73
     - 50.65
     - 51.73
     - 6.00
   * - slow_hot
     - 7
     - 47.28
     - 51.40
     - 52.49
     - 5.20
   * - slow_hot
     - 17
     - 48.10
     - 55.39
     - 58.33
     - 10.23
   * - slow_hot
     - 22
     - 44.04
     - 49.09
     - 51.62
     - 7.58
   * - slow_hot
     - 24
     - 55.84
     - 65.81
     - 69.10
     - 13.26
   * - fast_cold
     - 4
     - 50.32
     - 59.09
     - 54.84
     - 4.51
   * - fast_cold
     - 6
     - 50.79
     - 57.88
     - 55.55
     - 4.76
   * - fast_cold
     - 7
     - 51.78
     - 59.53
     - 58.54
     - 6.76
   * - fast_cold
     - 22
     - 50.73
     - 58.75
     - 58.73
     - 8.01
   * - fast_cold
     - 24
     - 63.19
     - 78.06
     - 76.09
     - 12.90

The bench's figure lay below the full transient on every sample compared, by 3.4 dB to 13.3 dB, so it is a conservative reading of the row. That it lies below on every sample is not proven. The short form alone was 27.4 dB optimistic at tt, sample 10, where G0 nearly cancels, and 4.8 dB at tt, sample 4, 3.5 dB at slow_hot, sample 4, and 4.3 dB at fast_cold, sample 4.

9.3 Run times
-------------

One run on one core (``taskset``, ngspice alone, tt, sample 4) took 9.6 s at 1 MHz (two 20 ns transients and 64 AC runs), 4.8 s at 100 MHz (two 20 ns transients) and 3.0 s for the feedthrough bench. A sample of the two mismatch rows thus takes 17.4 s, and the 90 samples of the three corners about 26 min of one core. The time of the mismatch runs inside CI is given in the design review record, Section 4.

10 IF and RF sweeps and compression
===================================

The IF sweep holds the LO at 2.0 GHz and drives nine RF tones at once in each of three runs, with RF = LO + IF and the IF points on the 100 MHz grid from 0.1 GHz to 49.4 GHz. A tone at IF_k reaches the output only at \|IF_k + n 2 GHz\|, so no two IF points of a run are equal or opposite modulo 2 GHz and none lies on a multiple of 1 GHz. The post script refuses a run that breaks this rule. Each tone is -47 dBm at the pins. Nine tones of -40 dBm lowered the gain by 0.16 dB through cross-compression, and nine of -46 dBm by 0.04 dB. The gain at 0.4 GHz, 15.83 dB at tt, agrees with the conversion bench's 15.82 dB at -30 dBm. The bandwidth and peaking are taken against the gain at 0.1 GHz, the lowest point, and the crossing is interpolated in log frequency. Halving the time step of every run (and more, to 0.25 ps) moved no gain by more than 0.023 dB and the bandwidth by 0.001 GHz at tt.

The IF peaking misses the stretch limit at tt and slow_hot. The response rises from 0.1 GHz to its peak near 8 GHz because the RF rises with the IF, and CE and the tail capacitance lift the transconductor's Gm toward its peaking zero, as the hand analysis predicts. The bandwidth is at least 19.7 GHz at every corner, about five times the limit.

The RF sweep holds the IF at 0.4 GHz and moves the LO on the 0.4 GHz grid from 2.0 GHz to 32 GHz, one run a point, with the RF source at -30 dBm. The LO source keeps its 2.0 GHz setting, so the LO at the pins falls with frequency. At an LO of 40 GHz it fell to 0.562 V at slow_hot, outside the 5 % of the drive condition, so the sweep stops at 32 GHz. The post script refuses a sweep in which the LO at the pins falls below 0.57 V, and so prints no bandwidth. The gain stays above its 2.4 GHz value over the whole sweep at every corner, so the bandwidth is printed as the sweep's top, a lower bound.

The compression bench steps the RF source from -40 dBm, the small-signal reference, through -30 dBm and -25 dBm and then in 1 dB steps from -22 dBm to 0 dBm at the pins. The input power is read from the differential RF amplitude at the pins into 100 ohm, and the 1-dB point is interpolated linearly in dBm between the two steps around it. The post refuses a reference less than 10 dB below the point found. The stretch limit of -10 dBm is missed at every corner, by 3.6 dB at slow_hot to 9.6 dB at fast_cold.

The output stage sets the compression. In one run at tt outside CI, with 0 V sources added in a copy of the netlist to read the stage currents, the change from -40 dBm to -17 dBm was -0.11 dB in the transconductor's current, none in the quad's conversion, and -0.79 dB from the quad output current to the IF voltage. Q7's collector current swings from 0.08 mA to 3.17 mA about its 1.48 mA, and the output holds the 4.4 GHz sum product at about the same amplitude as the 0.4 GHz tone, since nothing filters it. The largest differential output is the load tail times RC in parallel with RF, 2.96 mA x 213 ohm = 0.63 V, and with a gain of 6.2 and the sum product's 1.5 times crest that gives 68 mV peak at the input, -16.4 dBm against the -16.9 dBm measured. Trial sizings in the same copy gave -13.2 dBm at tt with RE three times longer (12.3 dB gain), and -10.3 dBm with that and a 1.5 times wider MT3 (13.0 dB gain, 8.2 mA), but -12.1 dBm at fast_cold at best. Neither trial was run through the other rows, and the sizing is unchanged.

The times of one tt run on one core (``taskset -c 7 signoff sim ... --corner tt --schematic``) were 27.5 s for the IF sweep, 27.4 s for the RF sweep and 39.2 s for the compression bench, 94 s together, or about 4.7 min for the three corners on one core.


11 Tail array, bias block and floorplan
=======================================

The tails on vbn and the diode MNB are drawn as one common-centroid array, tail_array_core (the layout primitives datasheet, Section 5.1), and the bias block as the cell mixer_bias (the bias block datasheet). Both are listed in signoff/mixer.toml and pass drc, lvs and pex. This section records the sizing change that their areas forced, the run time of the mismatch runs with the extracted tail array, the start-up sense resistor and the floorplan of the core.

11.1 Tails halved in width
--------------------------

At the old sizes the tail array built to 278.4 um by 82.7 um (23011 um2) and the bias block to 146.5 um by 105.4 um (15441 um2). With the HBT and resistor cells the core could not fit the 36000 um2 that the floorplan must meet before the core is drawn. Every device on vbn was therefore halved in width at the same length: MT1 and MT2 to 400 um / 2 um, MT3 to 800 um / 2 um, MNB to 40 um / 2 um and MNR to 200 um / 2 um. The ratios to MNB stay, so every DC current stays. At the same current the overdrive rises by the square root of 2 and the threshold mismatch by the same factor, so the current mismatch of the tail pair stays the same to first order. The tail headroom row reads the tail drain voltage, which is set by the RF common mode and Q1's Vbe and did not move.

The rows on the schematic are compared in the following table. The first column is the last CI run before this work, the second has MNB moved into the core's schematic and RSU added at the old sizes, and the third is the present sizing. The second and third come from ``signoff run signoff/mixer.toml --only spec`` on the working tree of each step.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (limit)
     - Before
     - MNB moved, RSU added
     - Tails halved
   * - conversion_gain, worst (at least 10 dB)
     - 14.41 dB
     - 14.41 dB
     - 14.16 dB
   * - if_bandwidth, least (at least 4 GHz)
     - 19.72 GHz
     - 19.72 GHz
     - 19.73 GHz
   * - supply_rejection, worst of 30 (at least 40 dB)
     - 42.89 dB (slow_hot, 100 MHz, sample 4)
     - 38.61 dB (slow_hot, 100 MHz, sample 21)
     - 40.83 dB (slow_hot, 1 MHz, sample 21)
   * - lo_if_isolation, worst of 30 (at least 30 dB)
     - 34.36 dB (slow_hot)
     - 33.53 dB (slow_hot, sample 19)
     - 33.62 dB (slow_hot, sample 19)
   * - tail_headroom, least (at least 0.35 V)
     - 0.495 V
     - 0.495 V
     - 0.500 V
   * - startup, farthest ratio (0.95 to 1.05)
     - 0.967
     - 0.967
     - 0.970
   * - if_peaking at tt, stretch (at most 1 dB)
     - 1.34 dB
     - not read
     - 1.02 dB

The crossing scripts of Section 7 were run again on the present sizing (doc/review/crossings/run_crossings.sh and run_startup_crossings.sh design headroom). The conversion bench gave at least 13.78 dB (ff, wcs, 125 C, 2.97 V) and at most 11.2 mA (ss, bcs, 125 C, 3.63 V) at its ten crossings. The headroom bench gave a least tail drain of 0.396 V at ss, bcs, 125 C, 2.97 V, and over 30 mismatch samples there 0.374 V at worst, where the old sizes gave 0.348 V, and 0.479 V at worst over 30 samples at slow_hot. The largest VCE of all these runs was 1.417 V, with the schematic bias block and the HBT corner taken with the passives; with the laid-out bias block the headroom bench fails vce_max at 125 C with bcs resistors and capacitors (Section 7). The startup bench met its rows at all seventeen crossings, with the farthest ratio 0.96697 at ss, bcs, 125 C, 3.63 V, the longest time to 95 % 0.39 us and no start-up current at the read.

Moving MNB from the bias block's subcircuit into the core's changed the order in which the kit's mismatch draws are made, so the same seeds gave other samples. With no change of circuit the worst supply rejection fell from 42.9 dB to 38.6 dB. The row therefore carries a spread of at least 4 dB between two sets of 30 draws, and the present worst of 40.8 dB, 0.8 dB over the limit, is not a robust margin. Sample 21 is the worst of every corner and both ripple frequencies. Which device carries it was not isolated.

Other draws were run with ``signoff sim signoff/mixer.toml ripple --schematic --samples 30 --seed N --at ripple_hz=1e6`` for seeds 1 to 6 at each corner on commit 8335c8f. The worst of each set of 30 is listed in the following table. Seeds 3 and 4 each voided one run at slow_hot, where the operating point of one frozen LO level failed (design review record, Section 8).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - Seed 5
     - Seed 6
   * - tt
     - 50.89 dB
     - 49.24 dB
     - 52.26 dB
     - 50.49 dB
     - 48.18 dB
     - 47.71 dB
   * - slow_hot
     - 42.57 dB
     - 41.43 dB
     - void
     - void
     - 41.66 dB
     - 40.27 dB
   * - fast_cold
     - 52.36 dB
     - 50.33 dB
     - 53.53 dB
     - 51.53 dB
     - 49.49 dB
     - 48.91 dB

Every set met the limit of 40 dB where it gave a figure, and seed 6 came within 0.27 dB of it at slow_hot.

11.2 Mismatch runs on the extracted tail array
-----------------------------------------------

Magic writes one MOS for each gate finger, 172 for the first layout of the halved tail array with its dummies (commit c4bde35). The extracted tail array was put in place of the schematic's MT1, MT2, MT3 and MNB in the feedthrough bench (doc/review/tail_timing/substitute.py) and one mismatch sample was timed at tt on one core (``taskset``). The times on that layout are listed in the following table against the plan's budget of 6 s a run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Netlist of the tails
     - Time of one sample
     - lo_if_db of sample 1
   * - Schematic
     - 1.83 s
     - 44.94 dB
   * - Magic, R and C, one device a finger
     - 33.75 s
     - 47.51 dB
   * - Magic, C only, one device a finger
     - 12.18 s
     - 47.44 dB
   * - Magic, C only, parallel fingers merged (5 devices)
     - 1.56 s
     - 45.89 dB

The present layout, in four rows of abutted units, has 184 fingers with its dummies. On commit 4ce3bdd the same sample took 1.35 s to 2.20 s with the merged netlist (five devices), 1.46 s to 2.38 s on the schematic and 9.1 s to 13.3 s with the C-only netlist unmerged, over three runs of each on one core (``taskset``).

The figures of one sample differ because each netlist has its own devices and therefore its own draws. The kit's MOS mismatch scales as one over the square root of the device's area, so a merged device of N fingers has the spread of the N fingers together, as the schematic's single device has. The merged netlist is exact at DC against the unmerged one, as the operating points at tt without mismatch in the following table show.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Netlist of the tails
     - Supply current
     - vbn
     - Tail drain e1
     - Load tail et
   * - Schematic
     - 6.7942 mA
     - 0.98475 V
     - 0.93870 V
     - 2.04518 V
   * - Magic, C only, merged
     - 6.7795 mA
     - 0.98475 V
     - 0.93870 V
     - 2.04578 V
   * - Magic, C only, one device a finger
     - 6.7794 mA
     - 0.98475 V
     - 0.93870 V
     - 2.04579 V
   * - Magic, R and C, one device a finger
     - 6.8173 mA
     - 0.99385 V
     - 0.90417 V
     - 2.04562 V

The plan's Section 7 budgets the 270 mismatch runs on the extracted core at 10 min on 2 cores, about 4.4 s of one core a run on average, and the plan review allows 6 s a run. The ripple bench, which makes 180 of the 270 runs, took 9.7 s at 1 MHz and 5.0 s at 100 MHz for one sample at slow_hot on the schematic, and 9.5 s and 5.2 s with the merged tail array (design review record, Section 8), so the mismatch runs are over the budget before extraction, and the ripple bench must be shortened in method.

The tail array is therefore extracted with C only and its parallel fingers merged by flowquad.merge (``make merged``), and signoff simulates the merged netlist through the cell's ``extracted`` setting. signoff's pex accepted it with all 962.5 fF of Magic's capacitance. The merge sums w, ng and the junction areas and perimeters of equal fingers on the same four nets, writes the side on the bulk's net as the source, and refuses a netlist with wiring resistors, a multiplier or fingers already merged.

The R and C netlist shows what the merge leaves out. The tails' 5.8 mA in the array's VSS wiring lifts their sources 6.5 mV to 7.0 mV above the cell's VSS port, and MNB's with them, so vbn rises by 9 mV. The tails follow vbn and their currents hardly change, but MNR in the bias block has its source on the core's ground and carries about 9 % more, so the LO and RF common modes fall by about 33 mV. The core layout must give MNB and MNR the same ground, for example by placing MNR in the tail array or tying its source to the array's VSS, and the mesh of the core's extraction must be reduced before a merge if this drop is to be simulated.

11.3 Start-up sense resistor
----------------------------

The startup bench read the start-up device's current as an @ vector of MSU. In a transient that vector gave one value, the device's current at the end of the run, at every time point, and on an extracted netlist the device is renumbered. RSU, an rppd resistor of 1 um by 20 um (5.2 kohm at tt), now sits between MSU's source (su) and n1, and the bench writes v(xdut.xb.su) and v(xdut.xb.n1). The post script divides their difference by RSU's resistance from the kit's model at the corner and temperature, and the kit test compares that resistance with an ngspice operating point at the three corners within 1 %. During start-up MSU carries at most 1.9 uA (tt), so RSU drops at most 10 mV.

The start-up figures at the old sizes stayed within 1 % in their ratio (0.98464 against 0.98464 at tt, 0.96660 against 0.96660 at fast_cold, and within 0.00009 at the twelve temperature and supply extremes). The time to 95 % moved by up to 0.02 us (0.22 us to 0.24 us at fast_cold), which is the spacing of the transient's time points near the read, and the core current waveforms agree to within that shift. With the start-up device held on (the fault startup_held_on) the sense now reads 12.4 uA at tt after the read delay.

The startup bench was run with signoff's rc extraction of mixer_bias in place of the schematic's (doc/review/bias_startup/run.sh, ngspice on one core). On the first layout, at the old sizes, the start-up current read 8.6 nA to 9.4 nA where the schematic reads none. An operating point at tt on that netlist put 44.9 uV between the label n1 and RSU's own terminal, which is the reference current in n1's wiring, and 2 pV across RSU. The labels n1 and su were then placed on RSU's heads, and tests/test_bias_kelvin.py holds the difference at the operating point below 0.5 uV (2.1 pV on the present layout). The run on the present layout and sizes is compared with the schematic in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - icore_ratio, extracted bias block
     - 0.98526
     - 1.00000
     - 0.96929
   * - icore_ratio, schematic
     - 0.98612
     - 1.00000
     - 0.97038
   * - t95_us, extracted bias block
     - 0.29
     - 0.40
     - 0.18
   * - t95_us, schematic
     - 0.29
     - 0.36
     - 0.21
   * - startup_na, extracted bias block
     - 0.0006
     - 0.0000
     - 0.0006
   * - Forced supply current, extracted bias block against schematic
     - 6.655 mA against 6.692 mA
     - 7.502 mA against 7.540 mA
     - 6.612 mA against 6.677 mA

The extracted bias block takes 0.5 % to 1.0 % off the forced current, and every figure stays within its row. One corner took 24 s to 27 s of ngspice with the extracted block against about 4 s with the schematic, so the startup rows on the extracted core will need their share of the CI budget.

11.4 Floorplan
--------------

The core's box is estimated from the built cells by doc/review/floorplan/floorplan.py, which reads each cell's box from build/json. The signal path is one stack of rows centred on the core's axis: the tail array at the bottom with the MIM capacitors over it, the transconductor row (RB, Q1 and Q2, RE, the quad) and the load row (RL and RC, Q7 and Q8, RF), 6 um apart for a shielded pair of routes, with 3 um to the box. Q7 and Q8 stand in as hbt_pair_split_nx2, since hbt_pair's mirrored mode is not built yet, and the capacitors as squares of 1.5 fF/um2 with 1.6 um of margin. The parts at the present sizes and layouts are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Part
     - Cells
     - Box (um)
   * - Tail array
     - tail_array_core
     - 145.4 by 60.1
   * - Capacitors over the tail array
     - two CB halves of 2.5 pF and the two CE in three columns
     - 121.2 by 48.4
   * - Transconductor row
     - rppd_array_4x2_w1_l4, hbt_pair_split_nx2, rsil_array_2x2_w4, quad_nx2
     - 154.0 by 35.3
   * - Load row
     - rppd_array_4x2_w6, hbt_pair_split_nx2, rppd_array_2x2_w6_l11p4
     - 178.5 by 35.3
   * - Bias block
     - mixer_bias
     - 117.1 by 91.8

The stack is 178.5 um by 142.7 um. With the bias block below it the box is 184.5 um by 246.5 um (45482 um2), and beside it 307.6 um by 148.7 um (45743 um2). The parts alone take 28012 um2. The box exceeds both the 36000 um2 that the floorplan must meet before the core is drawn and the 40000 um2 of the row core_area.

The tails were halved (Section 11.1), and the tail array went from 23011 um2 to 8743 um2 with the denser array. The bias block is now the outlier at 10743 um2 against the plan's 4000 um2 to 5000 um2, although its devices hold less than 1100 um2 of gate. Its box is set by the single-row PMOS mirror (111 um), three rows with two routing channels and one ring for each part. The core fits 36000 um2 only if the bias block becomes a strip of at most about 51 um by 142 um beside the stack or 178 um by 34 um below it, about 6000 um2 to 7300 um2. That needs the PMOS mirror and MNR folded into more rows, or MNR moved into the tail array, where it would also share the tails' ground (Section 11.2), and rings shared between neighbouring parts. No further change of sizing was made, because the bias devices were enlarged for the reference's mismatch (design review record, Section 5) and their gate area is not what sets the box.
