=========================
Start-up crossings record
=========================

The bias block's reference is a self-biased beta multiplier (M1, M2 and RS) with a start-up branch. MPU holds the gate of MSU high while the reference is dead, MSU then injects current from p1 into n1, and MSN pulls the gate of MSU down once n1 has risen. The startup bench ramps the supply from 0 V in 1 us, 1 ms and 10 ms, and dips it for 20 us to 0 V and to 1.5 V after 100 us at full supply. The core current is read 200 us after the supply rises through 2.965 V and is divided by the current of an operating point forced live with the start-up device removed. The figures of its post script and their limits are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Figure
     - Limit
     - Meaning
   * - startup.icore_ratio
     - 0.95 to 1.05
     - core current over the forced current, the value farthest from 1 over the five profiles and the 100 us before the read
   * - startup.t95_us
     - at most 50
     - time from the crossing of 2.965 V to 95 % of the forced current, longest profile
   * - startup.startup_na
     - at most 100
     - MSU drain current at the read, largest profile

Every figure below is from the schematic netlist, before extraction, with the bench's 4.7 Mohm hold-down and its tolerances reltol=1e-5 and abstol=1e-14, and was made by one run of ``bash doc/review/crossings/run_startup_crossings.sh`` from the repository root after ``make schematic``. The script builds each deck as signoff does (model sections, ``.temp``, ``.param vdd``, the netlist and the bench) and takes the HBT and capacitor corners with the resistor corner. The post script is called with ``--corner tt --res`` and ``--temp`` of each condition, so its hand window uses the passives and temperature of the crossing. A run whose log holds a solver error is counted as a failure and gives no figure. The crossings run once, outside CI.

1 Conditions
============

The conditions are listed in the following table. The first ten are those of the mixer core sizing record, Section 7, and the last seven are where the start-up device is hardest to turn off.

.. list-table::
   :header-rows: 1
   :widths: 12 18 15 15 40

   * - MOS
     - Passives and HBT
     - Temperature
     - Supply
     - Reason
   * - ss
     - wcs
     - -40 C
     - 2.97 V
     - slow and cold, hardest to start
   * - ff
     - bcs
     - 125 C
     - 2.97 V
     - fast and hot at low supply
   * - ss
     - bcs
     - -40 C and 125 C
     - 2.97 V and 3.63 V
     - passives against transistors
   * - ff
     - wcs
     - -40 C and 125 C
     - 2.97 V and 3.63 V
     - passives against transistors
   * - ss
     - wcs
     - -40 C
     - 3.63 V
     - turn-off, high supply and cold
   * - sf
     - wcs and bcs
     - -40 C
     - 3.63 V
     - turn-off, high supply and cold
   * - fs
     - wcs and bcs
     - -40 C
     - 2.97 V and 3.63 V
     - turn-off, fs at both supplies

2 Start-up of the design
========================

The figures of the design are listed in the following table. The forced current is the denominator of icore_ratio.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 11 13 18

   * - Condition (MOS, passives, temperature, supply)
     - Forced (mA)
     - icore_ratio
     - t95_us
     - startup_na
     - Result
   * - ss, wcs, -40 C, 2.97 V
     - 4.935
     - 1.000
     - 0.30
     - 0.0000
     - pass
   * - ff, bcs, 125 C, 2.97 V
     - 10.035
     - 1.000
     - 0.27
     - 0.0000
     - pass
   * - ss, bcs, 125 C, 2.97 V
     - 10.724
     - 1.000
     - 0.33
     - 0.0000
     - pass
   * - ss, bcs, 125 C, 3.63 V
     - 11.071
     - 0.971
     - 0.39
     - 0.0000
     - pass
   * - ss, bcs, -40 C, 2.97 V
     - 6.834
     - 1.000
     - 0.25
     - 0.0000
     - pass
   * - ss, bcs, -40 C, 3.63 V
     - 7.077
     - 0.968
     - 0.30
     - 0.0000
     - pass
   * - ff, wcs, -40 C, 2.97 V
     - 4.689
     - 1.000
     - 0.22
     - 0.0000
     - pass
   * - ff, wcs, -40 C, 3.63 V
     - 4.876
     - 0.964
     - 0.26
     - 0.0000
     - pass
   * - ff, wcs, 125 C, 2.97 V
     - 7.093
     - 1.000
     - 0.32
     - 0.0000
     - pass
   * - ff, wcs, 125 C, 3.63 V
     - 7.295
     - 0.974
     - 0.38
     - 0.0000
     - pass
   * - ss, wcs, -40 C, 3.63 V
     - 5.124
     - 0.965
     - 0.34
     - 0.0000
     - pass
   * - sf, wcs, -40 C, 3.63 V
     - 5.069
     - 0.965
     - 0.31
     - 0.0000
     - pass
   * - sf, bcs, -40 C, 3.63 V
     - 6.992
     - 0.967
     - 0.27
     - 0.0000
     - pass
   * - fs, wcs, -40 C, 3.63 V
     - 4.929
     - 0.964
     - 0.30
     - 0.0000
     - pass
   * - fs, bcs, -40 C, 3.63 V
     - 6.783
     - 0.967
     - 0.26
     - 0.0000
     - pass
   * - fs, wcs, -40 C, 2.97 V
     - 4.742
     - 1.000
     - 0.25
     - 0.0000
     - pass
   * - fs, bcs, -40 C, 2.97 V
     - 6.544
     - 1.000
     - 0.21
     - 0.0000
     - pass

All seventeen conditions meet the three limits. The start-up branch carries less than 0.1 pA at the read (printed as 0.0000 nA) at every condition. A first run with the bench's earlier tolerance (reltol=1e-5 alone) stopped with "timestep too small" at ss, bcs, 3.63 V, at 125 C on QD and at -40 C on Q7, and abstol=1e-14 cleared both; abstol=1e-13 cleared those two but stopped at ss, bcs, 125 C, 2.97 V.

Every condition at 3.63 V gives a ratio of 0.964 to 0.974, set by the 10 ms ramp. That ramp is read 200 us after the crossing of 2.965 V while the supply is still rising (3.00 V to 3.04 V over the window at ff, wcs, -40 C), so the ratio holds the core current's supply dependence and not a start-up error. The conversion bench of the mixer core sizing record, Section 7, gives 4.77 mA at 2.97 V and 4.96 mA at 3.63 V at ff, wcs, -40 C, which puts 4.78 mA at 3.00 V and a ratio of 0.964 against the forced current, as the startup bench gives. At 3.63 V the supply ramp therefore takes 2.6 % to 3.6 % of the 5 % window.

The hold-down on n1 takes about 0.2 uA from the reference, so the forced current is 1.0 % to 1.6 % below the conversion bench's supply current of the same record, Section 7 (4.935 mA against 5.03 mA at ss, wcs, -40 C, 2.97 V). The ratio is not moved by it, since the forced point carries the same hold-down.

3 Headroom at the new conditions
================================

The headroom bench, the core's shortest, ran at the seven conditions that the mixer core sizing record, Section 7, lacks. Its figures are listed in the following table, with ss, bcs, -40 C, 3.63 V of that record run again, which gave the recorded figures to the last digit.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Condition (MOS, passives, temperature, supply)
     - vce_max_v
     - quad_vce_min_v
     - quad_vbc_max_v
     - tail_vd_min_v
   * - Limit
     - at most 1.5
     - at least 0.4
     - at most 0.3
     - at least 0.35
   * - ss, bcs, -40 C, 3.63 V (again)
     - 1.391
     - 0.613
     - 0.225
     - 1.175
   * - ss, wcs, -40 C, 3.63 V
     - 1.357
     - 0.610
     - 0.233
     - 1.238
   * - sf, wcs, -40 C, 3.63 V
     - 1.352
     - 0.608
     - 0.235
     - 1.245
   * - sf, bcs, -40 C, 3.63 V
     - 1.386
     - 0.610
     - 0.227
     - 1.184
   * - fs, wcs, -40 C, 3.63 V
     - 1.340
     - 0.602
     - 0.239
     - 1.264
   * - fs, bcs, -40 C, 3.63 V
     - 1.372
     - 0.603
     - 0.232
     - 1.206
   * - fs, wcs, -40 C, 2.97 V
     - 1.324
     - 0.595
     - 0.244
     - 0.628
   * - fs, bcs, -40 C, 2.97 V
     - 1.357
     - 0.597
     - 0.235
     - 0.570

Every new condition meets the four limits. The least margins are the quad forward bias of 0.244 V and the quad VCE of 0.595 V at fs, wcs, -40 C, 2.97 V, close to the 0.246 V and 0.593 V at ff, wcs, -40 C, 2.97 V. The bias block has no bench of its own besides the startup bench.

4 Start-up faults
=================

Each fault was planted by the script in a scratch copy of the tracked files, where ``make schematic`` built its netlist, and the startup bench ran on that netlist at all seventeen conditions. startup_disconnected takes the drain of MSU off p1, and startup_held_on ties the gate of MSN to ground so that MSU stays on. The figures are listed in the following table. A fault is caught where any of the three figures breaks its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 12 12 26

   * - Condition (MOS, passives, temperature, supply)
     - Disconnected icore_ratio
     - Disconnected t95_us
     - Held-on icore_ratio
     - Held-on startup_na
     - Caught
   * - ss, wcs, -40 C, 2.97 V
     - 0.000
     - 200
     - 1.339
     - 8662
     - both
   * - ff, bcs, 125 C, 2.97 V
     - 0.000
     - 200
     - 1.191
     - 3661
     - both
   * - ss, bcs, 125 C, 2.97 V
     - 0.000
     - 200
     - 1.028
     - 272
     - both, held-on by startup_na only
   * - ss, bcs, 125 C, 3.63 V
     - 0.000
     - 200
     - 1.597
     - 7341
     - both
   * - ss, bcs, -40 C, 2.97 V
     - 0.000
     - 200
     - 1.444
     - 6120
     - both
   * - ss, bcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 1.841
     - 23571
     - both
   * - ff, wcs, -40 C, 2.97 V
     - 0.000
     - 200
     - 1.877
     - 16604
     - both
   * - ff, wcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 3.162
     - 42601
     - both
   * - ff, wcs, 125 C, 2.97 V
     - 0.000
     - 200
     - 1.142
     - 6611
     - both
   * - ff, wcs, 125 C, 3.63 V
     - 0.000
     - 200
     - 1.661
     - 18229
     - both
   * - ss, wcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 2.414
     - 27787
     - both
   * - sf, wcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 2.703
     - 33644
     - both
   * - sf, bcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 2.081
     - 29178
     - both
   * - fs, wcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 2.829
     - 35469
     - both
   * - fs, bcs, -40 C, 3.63 V
     - 0.000
     - 200
     - 2.174
     - 30762
     - both
   * - fs, wcs, -40 C, 2.97 V
     - 0.000
     - 200
     - 1.617
     - 12569
     - both
   * - fs, bcs, -40 C, 2.97 V
     - 0.000
     - 200
     - 1.242
     - 9642
     - both

A t95_us of 200 is the post's value for a current that never reaches 95 % before the read. With the start-up device disconnected, the core stays dead at every condition. With the earlier hold-down of 100 Mohm it started by itself at ff, 125 C through the leakage into n1, and at ff, wcs, 125 C, 3.63 V the fault went uncaught (ratio 0.974); the hold-down was resized to 4.7 Mohm from a sweep of that leakage (doc/review/startup_cold/holddown_sweep.sp, 48 Mohm needed at ff, wcs, 125 C, 3.63 V, taken with a margin of 10).

With the start-up device held on, the core runs 2.8 % to 216 % above the forced current. At ss, bcs, 125 C, 2.97 V the ratio of 1.028 is inside the startup limits, and only startup_na (272 nA against 100 nA) catches the fault there.

5 Findings
==========

No condition fails a limit or gives no figure, and both faults are caught at every condition. The findings that remain are listed in the following table. The design is unchanged by this record; the bench's hold-down and tolerances were changed after its first run, as Sections 2 and 4 say.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Condition
     - Finding
     - Row affected at the crossing
   * - ss, bcs, 125 C, 2.97 V
     - startup_held_on gives a ratio of 1.028, caught by startup_na alone (272 nA)
     - startup_branch
   * - every condition at 3.63 V
     - the 10 ms ramp is read at about 3.0 V, so the design's ratio sits at 0.964 to 0.974
     - startup, with 1.4 % to 2.4 % left to the minimum

6 Runs
======

The runs of the script are listed in the following table. They ran one after another on one core, each ngspice run single-threaded, and took about 3 min 20 s in all, with building the two faulted netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Runs
     - Total (s)
     - Longest run (s)
   * - Startup bench, design
     - 17
     - 65.2
     - 4.3
   * - Headroom bench
     - 8
     - 11.8
     - 1.6
   * - Startup bench, startup_disconnected
     - 17
     - 50.7
     - 3.4
   * - Startup bench, startup_held_on
     - 17
     - 66.4
     - 4.5
