========================
Mixer core sizing record
========================

The mixer core is a split-tail Gilbert cell on one 3.3 V supply. Q1 and Q2 form an emitter-degenerated transconductor with one sg13_hv tail on each side, and their emitters are joined by 2RE in series with a DC-blocking capacitor, so each side's DC current is set by its own tail. The collector-dotted quad Q3 to Q6 switches the RF current into the shunt-feedback pair Q7 and Q8, whose collectors are the IF outputs. RL equals RC, so the feedback resistors RF carry almost no DC current and Q7 and Q8 sit at about one Vbe. The bias block holds a self-biased beta-multiplier reference with its start-up device, the NMOS diode that sets the three tails, and one replica stack that makes both common-mode levels. The circuit follows the wide-band Gilbert mixer of "Analysis and Design of Wide-Band SiGe HBT Active Mixers" (Section III) without its emitter followers.

The schematics are schematic/mixer_core.sch and schematic/mixer_bias.sch, netlisted by make into build/spice/mixer_core.spice. Every figure below is from the schematic, before extraction, because no layout exists yet.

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
     - Nx = 2
     - transconductor
   * - MT1, MT2
     - sg13_hv_nmos
     - 800 um / 2 um, 40 fingers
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
     - 6 um x 6.65 um, 299 ohm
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
     - 1600 um / 2 um, 40 fingers
     - load tail, 2.97 mA
   * - RB1 to RB4
     - rppd
     - 1 um x 8 um, 2.13 kohm
     - common-mode feeds of the LO and RF pins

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
     - 4 um / 2 um and 16 um / 2 um (K = 4), RS 1 um x 32 um (8.29 kohm)
     - beta multiplier, 24 uA at tt
   * - M3, M4
     - sg13_hv_pmos
     - 8 um / 2 um
     - reference mirror
   * - MPU, MSN, MSU
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3 um / 10 um, 4 um / 1 um, 1 um / 1 um
     - start-up: MSU injects into M1 until MSN pulls its gate down
   * - M5
     - sg13_hv_pmos
     - 24 um / 2 um, 3 fingers
     - 72 uA into MNB
   * - MNB
     - sg13_hv_nmos
     - 40 um / 2 um, 2 fingers
     - tail reference diode (vbn)
   * - MNR
     - sg13_hv_nmos
     - 400 um / 2 um, 20 fingers
     - replica stack sink, 0.75 mA
   * - RLO
     - rppd
     - 6 um x 22 um, 963 ohm
     - LO common mode, VCC minus 0.73 V at tt
   * - QD
     - npn13G2
     - Nx = 2, diode
     - RF common mode one Vbe below the LO common mode

Every tail and mirror device is made of equal fingers, each 2.5 % or more of its device, so a dropped finger is outside LVS's 1 % size tolerance. The replica stack tracks the core because RLO is the same rppd width as RL and carries a current from the same diode, and QD is the same device as Q1. The tail drain is then VCC less the LO drop and two Vbe, so the tails absorb the supply change and every HBT keeps its VCE.

2 Operating point
=================

The DC levels at the three corners are listed in the following table. They come from ``signoff sim signoff/mixer.toml operating_point --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - slow_hot
     - fast_cold
   * - Supply current (mA)
     - 6.73
     - 7.57
     - 6.74
   * - Transconductor tail, each side (mA)
     - 1.449
     - 1.619
     - 1.450
   * - Load tail (mA)
     - 2.968
     - 3.354
     - 2.965
   * - Reference (uA)
     - 24.1
     - 27.5
     - 23.7
   * - LO common mode (V)
     - 2.575
     - 2.037
     - 2.986
   * - RF common mode (V)
     - 1.742
     - 1.272
     - 2.105
   * - Tail drain (V)
     - 0.876
     - 0.453
     - 1.203
   * - Quad emitters (V)
     - 1.740
     - 1.261
     - 2.106
   * - Quad outputs (V)
     - 2.865
     - 2.429
     - 3.239
   * - IF outputs (V)
     - 2.859
     - 2.417
     - 3.233

The load tail runs 2 % to 4 % above twice a transconductor tail, because its drain sits at about 2 V and theirs below 1.3 V. The difference flows in RF and shows as the 6 mV to 12 mV between the quad outputs and the IF outputs.

3 Figures on the schematic
==========================

The figures of the benches at the three corners are listed in the following table. They come from the sign-off run of this revision (``signoff run signoff/mixer.toml``, build/signoff/mixer/report.json) and from ``signoff sim`` of each bench with ``--schematic``. The conversion bench drives the RF pins at -30 dBm (13.8 mV peak differential at tt), and the headroom bench at -10 dBm with the full LO.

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
     - 15.13
     - 13.87
     - 17.01
   * - conversion.icore_ma (mA)
     - at most 12
     - 6.74
     - 7.57
     - 6.74
   * - headroom.vce_max_v (V)
     - at most 1.5
     - 1.282
     - 1.294
     - 1.319
   * - headroom.quad_vce_min_v (V)
     - at least 0.4
     - 0.628
     - 0.718
     - 0.588
   * - headroom.quad_vbc_max_v (V)
     - at most 0.3
     - 0.182
     - 0.038
     - 0.257
   * - headroom.tail_vd_min_v (V)
     - at least 0.35
     - 0.848
     - 0.422
     - 1.176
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

The design target of 12 dB at slow_hot before extraction is met with 1.9 dB to spare. The largest VCE is that of a quad device at fast_cold. The quad base-collector forward bias and the tail drain pull against each other through the LO drop. With RLO at 21 um the headroom bench gave 0.286 V of forward bias at fast_cold and 0.462 V of tail drain at slow_hot, and 22 um gives 0.257 V and 0.422 V.

4 LO-to-IF isolation
====================

The LO-to-IF isolation over 30 mismatch samples at each corner is listed in the following table. The samples come from ``signoff sim signoff/mixer.toml feedthrough --schematic --samples 30``, the same draw that the row lo_if_isolation uses.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Tails
     - Corner
     - Worst (dB)
     - Median (dB)
   * - 400 um / 1 um, 40 fingers (first sizing)
     - tt
     - 32.2
     - 40.6
   * - 400 um / 1 um, 40 fingers (first sizing)
     - fast_cold
     - 31.1
     - 40.1
   * - 800 um / 2 um, 40 fingers
     - tt
     - 37.2
     - 45.4
   * - 800 um / 2 um, 40 fingers
     - slow_hot
     - 38.2
     - 44.1
   * - 800 um / 2 um, 40 fingers
     - fast_cold
     - 36.7
     - 45.8

The first sizing, measured with the same command on the schematic with those tails, met 30 dB with only 1 dB to spare at fast_cold. The tails were made four times larger in area at the same W/L, so their overdrive and the headroom stayed the same, and the worst isolation rose by about 5 dB. The offset trim of the tails is not needed.

The part of the mismatch that sets the figure is shown by twelve samples at tt of the present sizing, run by doc/review/isolation_split/run_split.sh with only one kind of mismatch at a time. All mismatch together gave a worst of 39.9 dB, the MOS mismatch alone 40.6 dB and the HBT mismatch alone 45.1 dB, so the tail pair still sets the isolation and the quad offsets come second.

5 Feedback-resistor fault
=========================

The fault feedback_resistor_halved halves RF1 and RF2 (998 ohm to 499 ohm) in the schematic, and sign-off catches it on conversion_gain at slow_hot. The drop that the shunt-feedback equation predicts is compared with the simulated drop in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Gain drop
     - tt
     - slow_hot
     - fast_cold
   * - Simulated (conversion bench, plain and patched)
     - -5.20 dB
     - -5.17 dB
     - -5.24 dB
   * - Shunt-feedback equation
     - -5.25 dB
     - not computed
     - not computed

The prediction takes the half circuit of one load side. The quad current enters the base node of Q7, which holds RL and r_pi to AC ground and RF to the collector, and the collector holds RC. With G_B = 1/RL + 1/r_pi + 1/RF, G_C = 1/RC + 1/RF and g = gm/(1 + gm re), the transimpedance is Z_t = (g - 1/RF) / (G_C G_B + (g - 1/RF)/RF). The values at tt are gm = Ic/(nf VT) = 56.4 mS at Ic = 1.484 mA (half the load tail), the model card's re = 7.13 ohm x 4/Nx = 14.26 ohm, RL = RC = 299.3 ohm, and a beta of 570. Z_t is 610 ohm with RF = 998 ohm and 333 ohm with 499 ohm. A beta from 300 to 1000 moves the predicted drop by less than 0.03 dB.

6 Gain against the hand analysis
================================

The conversion-matrix analysis of the project is not built yet, so the simulated gain is not compared with it yet. A first estimate is (2/pi) Z_t / Z_e, with Z_e = RE + re + 1/gm = 30.1 + 14.26 + 18.2 = 62.5 ohm for Q1 at 1.449 mA and Z_t = 610 ohm from Section 5. It gives 15.9 dB against the simulated 15.13 dB at tt. The estimate leaves out the blocking capacitor, the quad's own loss beyond 2/pi and every device capacitance, so it is a check against gross errors only.

7 Crossings run once
====================

The headroom bench was run once outside CI at two crossings of the plan, with ``signoff sim signoff/mixer.toml headroom --schematic --corner C --at temp=T --at vdd=V``. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - vce_max_v
     - quad_vbc_max_v
     - tail_vd_min_v
   * - ss, wcs, 2.97 V, -40 C (slow_hot at -40 C)
     - 1.294
     - 0.254
     - 0.569
   * - ff, bcs, 2.97 V, 125 C (fast_cold at 125 C and 2.97 V)
     - 1.283
     - 0.042
     - 0.394

The supply current reached 10.1 mA at ff, bcs, 2.97 V and 125 C, because the beta multiplier's current rises as the rppd resistance falls. The crossings of passives against transistors and the startup bench at the crossings are not run yet.

8 Sizing notes
==============

The blocking capacitor is 5 pF rather than the plan's 10 pF, because one cap_cmim PCell holds at most 8 pF. Its 13 ohm at 2.4 GHz adds in quadrature to the 125 ohm emitter path and costs less than 0.1 dB. RF was raised from 700 ohm to 998 ohm to give the gain margin at slow_hot, which also raises the LO feedthrough in proportion to the transimpedance. Nx is 2 for every HBT, the least that the plan allows, which keeps the ohmic emitter resistance at 14 ohm and the quad's capacitance low.
