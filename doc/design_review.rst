=====================
Design review record
=====================

The plan was reviewed before any block was built, and each finding is kept here with the test or run that covers it. A row whose test or run does not exist yet says so, and its item stays in signoff/pending.

1 First review
==============

The ten findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One common tail, LO only, 30 seeds at tt: worst LO-to-IF isolation 9.1 dB to 14.6 dB against 30 dB, because the kit gives each npn13G2 instance its own area factor of agauss(1, 0.1).
     - high
     - One sg13_hv tail for each transconductor side and a DC-blocking cap_cmim in series with the degeneration. Offset trim of the tails as the fallback. The quad is drawn as Q3 Q4 above Q6 Q5, so a linear gradient along x or y gives both switching pairs the same offset, which cancels at the LO frequency (the kit's model has no gradient, so this helps silicon only).
     - The feedthrough bench and the row lo_if_isolation, run on the schematic over 30 mismatch samples at each corner. The gate before layout at tt gave a worst of 32.2 dB and a median of 40.6 dB with 400 um / 1 um tails, 37.2 dB and 45.4 dB after the tails were enlarged to 800 um / 2 um, and 35.0 dB and 42.7 dB at the present sizing, whose worst corner is slow_hot at 34.4 dB (the mixer core sizing record, Section 4). The offset trim is not needed. The quad order is held by ``test_quad_gradient_offsets_cancel``. The row after extraction waits for the core layout.
   * - R2
     - Stack of 3.12 V on 2.97 V put the tail node at 0.14 V to 0.29 V.
     - high
     - RL equal to RC, so no DC current flows in RF. Tail drain at least 0.35 V at every corner and crossing.
     - The headroom bench prints the least tail drain, held by the project row tail_headroom: 0.495 V at slow_hot on the schematic, and at least 0.387 V at the ten crossing conditions run once (the mixer core sizing record, Sections 3 and 7). Under mismatch at ss, bcs, 125 C, 2.97 V the worst of 30 samples is 0.348 V.
   * - R3
     - Common-mode levels made as a current times rppd put the RF bases near 0.4 V at the slow corner.
     - high
     - Replica stacks of diode-connected npn13G2 and like resistors, fed by the bias block.
     - The bias block's replica stack (RLO and the diode QD) feeds both common modes, and the headroom and conversion benches run with it at the three corners on the schematic and once at ten crossing conditions, passives against transistors among them. The LO drop still moves as 1/R with the resistor corner (Section 5, finding 1).
   * - R4
     - Full LO and -10 dBm RF at fast_cold: Q7 at VCE 1.525 V, quad VCE 0.18 V, quad base-collector forward bias 0.63 V to 0.70 V.
     - high
     - RL equal to RC puts Q7 and Q8 near one Vbe. The LO common mode stays 0.3 V or more below the lowest quad output.
     - The headroom bench and the row vce_max: 1.367 V at fast_cold on the schematic, with the quad VCE at least 0.600 V and the quad forward bias at most 0.234 V (project rows quad_vce and quad_bc_forward), and 1.394 V, 0.593 V and 0.246 V at the worst crossings. The row after extraction waits for the core layout.
   * - R5
     - With the start-up circuit broken, the operating point and the ramp both rest at zero current, and their ratio of about 1 passed.
     - medium
     - Denominator from an operating point forced live with .nodeset, nothing printed below half the hand value, ramps of 1 us and 1 ms, and a planted fault that disconnects the start-up device.
     - Not built yet: the startup bench and the fault. The locked list of open items has no row for this fault, so the reason of mixer:spec:startup names it.
   * - R6
     - Magic gives npn13G2 wires no resistance, so a 2 % leg check would compare 0 ohm with 0 ohm.
     - medium
     - Leg resistance traced with klayout.db and the kit's sheet resistances; a zero or missing R fails. Magic's gap stands as a 'tool:' row.
     - flowquad/leg_check.py, run on every built cell with legs by tests/test_legs_built.py. Magic gives hbt_pair, quad and diff_route no wire resistance, even with parasitics "rc", so their R is traced (rows release1:tool:magic_r:* of signoff/pending). ``test_zero_r_fails_even_when_equal`` holds the zero-R case, and the trace of a straight wire and of a wire through one via agrees with a hand count of squares and vias within 1 % and 2 % (tests/test_leg_check.py). All 24 groups of legs in the 12 listed cells that have legs are matched within 2 % (the primitives datasheet, Section 7).
   * - R7
     - A shared-emitter pair cannot take RE and CE between the emitters.
     - medium
     - hbt_pair has a split mode that brings out E1 and E2.
     - LVS of hbt_pair_split_nx2 and hbt_pair_shared_nx4 in ``signoff run signoff/mixer.toml`` (both pass), and ``test_split_mode_brings_out_each_emitter``.
   * - R8
     - (2/pi) RF/(RE + 1/gm) gave 19.5 dB where the schematic gave 14.1 dB at Nx 2; Nx 1 gave 9.2 dB at the slow corner.
     - medium
     - Emitter resistance for each Nx and corner, the rsil temperature coefficient and the loaded transimpedance in the hand analysis. Nx of 2 or more, 2 dB of margin at the slow corner. The primitives take Nx from 2 to 10.
     - The hand analysis (Mixer core hand analysis, Sections 2 and 5) holds re for each Nx and corner from the model card, the rsil coefficient of 3100 ppm/K and the loaded transimpedance (0.53 to 0.58 times RF). It predicts 15.50 dB at tt against 15.82 dB from the conversion bench on the schematic, 14.34 dB against 14.41 dB at slow_hot, and -5.04 dB for the halved-RF fault against -5.03 dB simulated. The simple form is 5.8 dB to 6.4 dB optimistic at the three corners. The comparison with the bench was run once outside CI; the analysis tests compare each stage with its own ngspice run within 10 % (tests/test_analysis.py). The schematic keeps 2.4 dB over 12 dB at slow_hot, with Q1 and Q2 at Nx = 4 and the other HBTs at Nx = 2. Nx limits by ``test_nx_out_of_range_fails``.
   * - R9
     - The CI budget had no line for faults or stretch benches. One dropped 10 um finger of a 1600 um tail is 0.6 %, inside LVS's 1 % tolerance.
     - medium
     - Budget lines replaced by measured times. Every tail finger over 2 % of its device.
     - .ci/run prints the time of each stage (Section 4). The schematic's tails and mirrors on vbn have at most 40 fingers, each 2.5 % or more of its device, held by ``test_mirror_fingers_over_two_percent``. hv_mirror refuses more than 16 fingers a branch, so each finger is 6.25 % of its branch or more (``test_every_finger_is_over_two_percent_of_its_branch``). Its fault mirror_finger_dropped leaves one OUT1 finger out of the layout of hv_mirror_nmos_2_4 and is caught by LVS (40 um against 30 um). The core's tails are drawn by mos_array in tail_array_core, where every unit is a PCell of several 10 um fingers and at least 5 % of its device at the present sizes (2.5 % at the old ones), and mos_array refuses a branch of 50 units or more. The fault tail_finger_dropped leaves one OUT3 unit out of tail_array_core's layout and is caught by its LVS.
   * - R10
     - A full conversion run showed 4.2 dB of IF peaking near 9 GHz, a half-circuit none.
     - low
     - Peaking of at most 1 dB from the full response. The IF sweep runs to the real -3 dB point or prints its top as a lower bound.
     - Not built yet: the IF sweep. The hand analysis predicts 1.85 dB of IF peaking at tt and 2.80 dB at slow_hot, from the transconductor's rise with the RF while the LO is held, with a feedback damping near 1 (Mixer core hand analysis, Section 5).

2 Second review
===============

The second review read the plan and the specification without simulating. Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 20 40

   * - Case
     - Failing case
     - Status
     - Action
   * - 1
     - A self-biased sg13_hv reference is hardest to start at ss, 2.97 V and -40 C, which is no signed-off corner. The crossings run only each block's shortest bench, the headroom bench, which starts from an operating point that the solver can find live although a ramp leaves the reference dead.
     - built; the startup bench ran at seventeen crossings (Start-up crossings record)
     - The startup bench, with both ramps, runs at every crossing besides each block's shortest bench, and ss, wcs, 2.97 V, -40 C is kept as a start-up check in CI once the bias block exists. Until then the rule stands in the reasons of mixer:spec:startup and release1:study:crossings in signoff/pending.

3 Review of the change for case 1
=================================

The change of case 1 was reviewed by a reviewer who had only the startup row, its corners, its bench and the change. The reviewer made 26 short ngspice runs on a generic self-biased sg13_hv reference with four start-up variants and a bare copy of the core as the planted fault. That reference is not the project's bias block, which does not exist yet, so its figures show what the bench can miss, not what the block does. The decks and their generator are in doc/review/startup_cold. Each deck runs as ``PDK=ihp-sg13g2 ngspice -b DECK`` beside a copy of the kit's .spiceinit. Deck r06 was run again from the repository and gave the same figures.

The findings are listed in the following table. Each fix is adopted as a rule for the startup bench and the bias block. The rules were not reviewed a second time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 40 18

   * - No.
     - Failing case (deck)
     - Severity
     - Rule adopted
     - Status
   * - 1
     - A start-up device that stays on gave a ratio of 1.00001 at fast_cold while the core ran 33 % above its start-up-free current, because the forced point carries the same error (r06, r07, r08).
     - high
     - The denominator comes from a forced point with the start-up device removed. The start-up branch current after settling is printed and held to a maximum. A second planted fault holds the start-up device on.
     - built: the forced point holds the start-up device's gate at ground (benches/startup.sp); the start-up current at the read is printed and held to 100 nA (rows startup_branch and startup_branch_extremes, below 0.0005 nA on the schematic); the fault startup_held_on fails spec:startup at each corner on its own (ratio 1.476 at tt, 1.270 at slow_hot, 2.448 at fast_cold; start-up current 13.9 uA, 2.7 uA, 37.6 uA); at the seventeen crossings it is caught everywhere, at ss, bcs, 125 C, 2.97 V by the start-up current alone (ratio 1.028, 272 nA; Start-up crossings record, Section 4)
   * - 2
     - The bare core started by itself in the model at tt, slow_hot and fast_cold on both ramps, so the planted fault could fail only at ss, 2.97 V, -40 C (r01 to r04).
     - high
     - The bench adds a hold-down leakage sized from the kit's junction leakage at 125 C with margin (100 Mohm held the dead state in r13 and r14), and the planted fault must fail at each corner on its own.
     - built: 4.7 Mohm from n1 to ground. A sweep of the current that leakage pushes into n1 with the start-up device off needs less than 48 Mohm at ff, wcs, 125 C, 3.63 V, the worst condition found (doc/review/startup_cold/holddown_sweep.sp), taken with a margin of 10; a first 100 Mohm let the model start by itself at ff, 125 C. The fault startup_disconnected fails spec:startup at each corner on its own (ratio 0 at tt and fast_cold, 1e-5 at slow_hot) and stays dead at all seventeen crossings
   * - 3
     - Settling is not defined. At ss, 2.97 V, -40 C the bare core reached 95 % after 1.37 ms, so a long enough wait passes the planted fault (r10).
     - high
     - The current is read at a fixed time after the supply crosses 2.97 V, must be steady over a window before it, and the time to 95 % is printed as its own figure with a maximum. The allowed start-up time is still to be set.
     - built: the read is 200 us after the last rise through 2.965 V, the ratio is the farthest from 1 over the 100 us before it, and t95_us is held to 50 us (rows startup_time and startup_time_extremes; longest 0.44 us on the schematic)
   * - 4
     - A kick start-up passed both ramps but stayed dead after a 10 ms ramp and after a 20 us dip to 0 V (r15; hidden without the hold-down in r09).
     - high
     - The bench adds the slowest allowed ramp (10 ms unless a product requirement says otherwise), a short dip to 0 V and a dip to a middle voltage.
     - built: ramps of 1 us, 1 ms and 10 ms, and dips of 20 us to 0 V and to 1.5 V after 100 us live
   * - 5
     - A start-up device hardest to turn off at high supply and cold left the core 6.0 % high at ss, 3.63 V, -40 C with a ratio of 1.00000 (r11), and 4.0 % high at sf (d03_turnoff_sf).
     - medium
     - The startup bench also runs at ss and sf at 3.63 V and -40 C, and at fs. The block's designer names the worst turn-off condition of the chosen start-up, which is kept beside the slow and cold check.
     - built in part: the extremes of every corner run in CI (row startup_extremes: -40 C and 125 C at 2.97 V and 3.63 V, ss included); sf and fs run outside CI (Start-up crossings record), where the design passes at all seventeen conditions, since a corner's process cannot be changed by a row
   * - 6
     - The guard on the forced point looks only at the low side and accepted a point 1.33 times the start-up-free value (r06). A second live state at a lower current was reasoned, not built.
     - medium
     - A two-sided window around the hand value of each corner, and the forced point started from more than one .nodeset, all of which must agree.
     - built: three .nodeset starting points must agree within 0.1 %, and the result must lie within 1.0 to 2.2 times the square-law hand value of flowquad/startup.py
   * - 7
     - If the lower ratio counts as the worse one, a ramp that ends high is never judged against the maximum (reasoned).
     - low
     - The ratio farthest from 1 is printed.
     - built: icore_ratio is the ratio farthest from 1
   * - 8
     - Crossings run once, so a later change of the start-up device is rechecked only at the signed-off corners (reasoned).
     - low
     - The startup bench at the crossings runs in CI, since one corner took 0.7 s to 1.2 s on the reference (r01 to r16).
     - built in part: the startup bench runs in CI at the three corners and at their temperature and supply extremes; the MOS against passive crossings and sf, fs run once outside CI (Start-up crossings record)
   * - 9
     - CI time of the change.
     - low
     - None needed. The reference took at most 3.0 s for its largest deck (r15), an estimate for the real block only.
     - holds
   * - 10
     - Slow and cold as the start condition.
     - low
     - None needed. It was the only condition tried where the bare core stayed dead (r02), and a ramp pausing at 1.5 V and a dip to 1.2 V both recovered (r09, r15).
     - holds

4 Measured CI budget
====================

The lines of the plan's CI budget that have a part to run are replaced by measured times in the following table. The times come from runs of .ci/run on a clean clone with an empty HOME, held to two cores with taskset, on the commit that added the ripple bench's figures to the sizing record (959b11c), which took 35 min 25 s in all, and on the commit that added the ripple bench's expected failure after the tail array and the bias block were laid out (b5374fc), which took 24 min 17 s. signoff reports each check's time, and the checks overlap, so the lines do not add up to the whole. The binding benches, the stretch benches and the mismatch runs share the spec check's time. The margin has nothing to measure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - Budget on 2 cores
     - 959b11c
     - b5374fc
   * - Build and pytest (make, with the Python environment and the schematic netlist, then make test with the extraction of the cells that have leg groups)
     - 5 min
     - 6 min 3 s (166 s and 197 s)
     - 4 min 53 s (131 s and 162 s)
   * - DRC, LVS and extraction of every cell (37 cells at 959b11c and 47 at b5374fc, with the tail array and the bias block; the mixer core has no layout yet)
     - 8 min
     - 120 s, 179 s and 217 s
     - 58 s, 130 s and 164 s
   * - Binding benches at 3 corners (conversion, headroom, startup and its extremes, IF sweep), the stretch benches (RF sweep and compression; no noise bench yet) and the mismatch runs (90 of feedthrough and 180 of ripple), on the schematic
     - 5 min, 8 min and 14 min
     - 1286 s
     - 838 s
   * - Planted faults on copies (nine at 959b11c, ten at b5374fc)
     - 10 min
     - 475 s
     - 325 s

At b5374fc every line is inside its budget on the schematic. The spec check took 448 s less than at 959b11c with the same rows and sample counts; the cause was not isolated. At 959b11c build and pytest were over their line by 63 s. Most of it is the extraction of the cells with leg groups that make test runs for the leg check, the Python environment, and the range-end cells with wide rings, whose contacts take the longest to draw. The ripple bench added 858 s to the spec check against the run before it (428 s at the commit that added the sweep benches). The mismatch runs alone, ``signoff sim`` of the feedthrough and ripple benches at the three corners held to two cores with taskset, took 1030 s (124 s of feedthrough and 906 s of ripple, slow_hot the longest at 360 s), while another CI run held the other six cores. That is 3 min over the plan's line of 14 min on the schematic, and the margin takes it for now. One run on one core took 3.0 s for the feedthrough bench, 9.6 s for the ripple bench at 1 MHz and 4.8 s at 100 MHz (mixer core sizing record, Section 9.3), all on the schematic. The line is meant for the extracted core, whose runs will be slower. The tail-array issue times them, and the ripple bench's 64 frozen levels may be cut to 32, which agreed within 0.1 dB in the review (Section 7).

5 Review of the schematic sizing
================================

The schematic sizing of the mixer core and bias block was reviewed by a reviewer who had only the specification, the plan's targets and the sizing change (the 5 pF blocking capacitor, one replica stack for both common modes, the beta-multiplier reference, RF near 1 kohm and the benches' drive). The reviewer ran the operating-point, conversion and headroom benches over every combination of MOS corner, passive corner, three temperatures and three supplies (135 points each), and short decks for each finding. The revision reviewed is fa75bfb. The finding decks are kept in doc/review/sizing, and each runs as ``PDK=ihp-sg13g2 ngspice -b DECK`` with ROOT set to the repository, beside a copy of the kit's .spiceinit and a netlist made by make at that revision (f7 takes it with XMSU removed). The reviewer ran f1 a second time and got the same figure.

The findings are listed in the following table, each with what was done. The figures of the failing cases are of the revision reviewed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case (deck)
     - Severity
     - Action
     - Status
   * - 1
     - The tail drain fell to 0.322 V at ss MOS with bcs passives, 125 C, 2.97 V (f1), under the 0.35 V target. The beta multiplier's current goes as 1/R squared, so the LO drop goes as 1/R.
     - high
     - Q1, Q2 and QD to Nx = 4 and RL = RC from 299 ohm to 271 ohm. The crossing now gives 0.387 V, and the quad forward bias at ff, wcs, -40 C stays at 0.246 V (the mixer core sizing record, Section 7).
     - mended at nominal; 0.348 V in the worst of 30 samples there
   * - 2
     - The reference's own mismatch moved the tail drain by up to 63 mV; worst of 30 samples 0.358 V at slow_hot (f2) and 0.260 V at ss, bcs, 125 C (f2b).
     - medium
     - M1 to M5 and MNB four times larger in area at the same W/L. The worst of 30 is now 0.457 V at slow_hot and 0.348 V at ss, bcs, 125 C.
     - mended at the corners; the crossing sample is recorded
   * - 3
     - The supply current reached 11.20 mA at ss, bcs, 125 C, 3.63 V, and 11.77 mA in the worst of 30 samples (f3), against 12 mA.
     - low
     - None yet. The cause is that of finding 1. A reference whose current times an rppd resistance does not move with the resistor corner would remove both.
     - open (11.21 mA at the present sizing, no spec corner above 7.66 mA)
   * - 4
     - Supply rejection at 100 MHz, slow_hot, came within 0.8 dB of 40 dB in the worst of 130 samples (f4); the worst of 30 at each corner was 43.3 dB to 52.7 dB.
     - medium
     - The ripple bench is not built yet. It must find the part that sets the figure.
     - open (mixer:spec:supply_rejection)
   * - 5
     - IF peaking of 1.6 dB at slow_hot (f5) against the 1 dB stretch row.
     - low
     - The IF sweep is not built yet. The peaking capacitors CE are the first suspect.
     - open (release1:stretch:if_peaking)
   * - 6
     - At IF points on even multiples of 1 GHz a (2k+1) LO - RF product lands in the same bin, and the reading was 2.2 dB high at 2 GHz and 1.2 dB high at 4 GHz (f6).
     - high
     - Rule for the IF sweep: every point lies off n fLO and off the bins of low-order products, and the bench checks that no such product shares a measured bin.
     - open until the IF sweep exists
   * - 7
     - With MSU removed the core still starts at tt and slow_hot (f7); it stays dead only at ss, wcs, 2.97 V, -40 C.
     - medium
     - Confirms case 2 of Section 3 on the real block. The startup bench takes the hold-down leakage and the slow and cold condition.
     - open (mixer:spec:startup)
   * - 8
     - 66 of 540 supply-ramp runs aborted with 'timestep too small' at ss, wcs, 3.63 V, -40 C (f8).
     - medium
     - The startup bench must count an abort as a failed run, never drop it.
     - open (mixer:spec:startup)
   * - 9
     - The reasons in signoff/pending gave figures of an earlier run.
     - low
     - Each reason now gives the figure of the present sizing.
     - mended
   * - 10
     - The LO second harmonic at 4 GHz reaches the IF output at 20.3 dB below the LO in the worst sample, from the stored feedthrough waveforms.
     - low
     - No row of the specification covers it. Recorded for the datasheet.
     - recorded

The sizing after these actions was not reviewed a second time; its figures are in the mixer core sizing record. The review found no failure at the three signed-off corners: the least gain over its grid was 13.55 dB, the largest VCE 1.336 V, and the IF response had no -3 dB point below 15 GHz at tt, slow_hot and fast_cold. These figures are of the revision reviewed.

6 Review of the joined route
============================

The joined route primitive (joined_route) and the passages of the ring check were reviewed by a reviewer who had only the requirements of the primitives, the rings and the leg check, and the change at e3f657d. The reviewer built eight more cells in a copy, ran signoff's drc, lvs and extraction and the project's ring, pin and leg checks on them, and altered ring records by script. The findings are listed in the following table with what was done. Each mended finding is held by a test or by a listed cell, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Action
     - Status
   * - 1
     - The listed cell joined_rppd_route_quad joined the quad's outputs from the left, where LOP faces the jog column. The leg check gave LOP 6.015 fF against LON 5.494 fF (9.48 %), and the quad alone is within 0.18 %.
     - high
     - A join is refused when another leg group of an end cell would not stand alike about the route's centre line. The cell was replaced by joined_rppd_route_pair, whose right cell is hbt_pair_split_nx2_x4.
     - mended (test_join_that_cannot_be_drawn_fails_and_writes_nothing, quad case)
   * - 2
     - A Metal2 route 0.3 um wide joined to Metal4 tracks put a Metal3 landing of 0.3 um by 0.3 um between Via2 and Via3, under the 0.144 um2 of M3.d. DRC failed.
     - high
     - The landing is widened along the jog column to the minimum area. joined_rsil_route_m2_pair is listed with such a route and passes DRC.
     - mended (test_narrow_jog_grows_its_landing_to_the_minimum_area, joined_rsil_route_m2_pair)
   * - 3
     - With hv_mirror_nmos_2_4 as an end cell, the NMOS sources reached VSS only through the substrate, because the end cells' VSS pins became plain metal and only the outer ring carried the port. LVS failed.
     - high
     - Each inner ring is tied to the outer ring in Metal1 at the middle of its top and bottom sides. The mirror is now refused at the door, because its ports are no matched pair (item 4).
     - mended (test_every_ring_is_tied_to_the_outer_ring_in_metal1, mirror case of test_bad_join_fails)
   * - 4
     - Joining B1 and B2 of a four-resistor array left a leg group in which two legs carry the route and two do not. The leg check failed by 177 % in C, and no parameter could mend it.
     - medium
     - The two joined ports must be the two legs of one matched group of two legs.
     - mended (test_bad_join_fails)
   * - 5
     - A passage box grown to the whole height of a ring side let a second wire of another net through, and a box that only touched the outer edge, or held the whole ring, was accepted.
     - medium
     - A passage admits one drawn box equal to its own and nothing else, and its box must run across one side of the ring, past both edges of the band and within the side's length.
     - mended (test_passage_wider_than_its_wire_fails, test_bad_passage_fails)
   * - 6
     - The net of a passage is written but read by no check.
     - low
     - The primitives datasheet says so, and LVS judges the nets.
     - recorded
   * - 7
     - A cell that is both the left and the right end is refused, although the prefixes would keep its nets apart.
     - low
     - Kept, since a join of a cell to itself is no differential path of the core.
     - recorded

After the review, signoff's extraction of joined_rppd_route_pair with its 10 um outer ring took 9.6 min with parasitics "rc", against 8.6 s for the same cell with a 1 um ring, run once outside CI. That cell is extracted with parasitics "c", and its legs are traced (release1:tool:magic_r:joined_route in signoff/pending).

7 Review of the ripple method
=============================

The plan lets the short form stand in for the 1 us window at 1 MHz only if nothing in the supply path moves between DC and 1 MHz with the LO frozen. That does not hold for the sized core (mixer core sizing record, Section 9.2), so the ripple bench was given another method at 1 MHz: as reviewed, the LO-averaged DC gain G0 from the short form with the frozen-LO change of the supply-to-IF response from DC to the ripple frequency added in phase, and a direct form at 100 MHz that subtracts a run without the ripple. The change was reviewed by a reviewer who had only the row, the bench conditions, the plan's paragraph on the short form, the findings that led to the change and the change itself. The reviewer ran the bench's own run folders again with edited control sections, four full 1 us transients among them. Those decks and scripts were not kept, and the full transients of the samples that the findings name were run again by doc/review/ripple_ac/run_full.sh (mixer core sizing record, Section 9.2). The reviewer found no sample on which the bench read above the full transient. The findings are listed in the following table, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Action
     - Status
   * - 1
     - The frozen-LO change is not the change of the circuit with the LO running. At slow_hot, sample 24, the running change from DC to 1 MHz (full transient less G0) was 3.90e-4 against a frozen change of 1.47e-5, because the changes of the two switching states cancelled in the mean. At slow_hot, sample 22, the two changes pointed almost opposite ways. Had the change of sample 24 pointed along G0, the bench would have read 4.7 dB above the full transient (reasoned from the run, not simulated).
     - medium
     - The change is taken as the mean over the 64 LO levels of the size of each level's change, so the two states cannot cancel. On the three samples with full runs it is 2.52e-3, 1.62e-3 and 1.02e-3 against running changes of 1.04e-3, 3.63e-4 and 3.90e-4.
     - mended; not proven, so the full comparison of item 2 stands
   * - 2
     - The comparison with the full transient had no check and took the worst samples, where the bench's figure is loosest (6.3 dB and 7.6 dB below the full transient at slow_hot and fast_cold).
     - medium
     - doc/review/ripple_ac/run_full.sh reads the bench's figure from the run's post.log and exits 1 when the full transient lies below it. At each corner the comparison takes the four worst samples and the sample whose frozen change cancels most (tt 10, slow_hot 24, fast_cold 24).
     - mended; run once outside CI on twenty samples, on all of which the bench read 3.4 dB to 13.3 dB below the full transient (mixer core sizing record, Section 9.2)
   * - 3
     - The frozen levels' mean DC response, printed as a second estimate of G0, was compared with nothing. It had the opposite sign to G0 on 4 of the 90 runs and differed by up to 5.4 dB, and on 9 runs its error exceeded the change it supplied.
     - low
     - The frozen model's own error at DC, the distance of its mean DC response from G0, is added to the figure.
     - mended
   * - 4
     - At 1 MHz the figure is a conservative reading, 2.8 dB to 11.6 dB below the full transient, under the same name as the measured figure at 100 MHz.
     - low
     - The figure's name is the locked row's. The sizing record and the open item say that the 1 MHz figure is a conservative reading, and the sizing record gives the full figures beside the bench's for the twenty samples compared.
     - recorded
   * - 5
     - Figures above about 65 dB rest on output differences of a few microvolts, about the size of a solver artefact seen in step runs at fast_cold, sample 16, which moved with the time step and the drive. The benches keep ngspice's default tolerances.
     - low
     - None. The worst samples carry 35 uV to 75 uV at the output, and the row is judged on the worst sample.
     - recorded

The reviewer also ran checks that held. The direct form at 100 MHz moved by less than 0.01 dB for settling times from 20 ns to 200 ns at the three corners and for steps of 1.25 ps to 5 ps. 32 to 256 frozen levels agreed within 0.1 dB, and G0 from 10 ns to 20 ns lay within 0.2 dB of G0 from 190 ns to 200 ns. Subtracting a run without the ripple from the full transient moved it by 0.3 dB. The items were mended after the review and not reviewed a second time.

8 Review of the tail and bias change
====================================

The tails and every device on vbn were halved in width at the same length for the core's area, MNB moved into the core's schematic beside the tails, the start-up branch gained the sense resistor RSU, the operating-point bench went over to resistor drops, and the extracted tail array is simulated with its parallel fingers merged from a netlist extracted with C only (mixer core sizing record, Section 11). A reviewer who had only the specification table, the plan's Sections 2.3, 2.4, 5.3 and 7, the plan review's R1, R9, L1 and L2, and a description of the change with its figures ran probes in a copy of the project. The halved tails keep the tail-current matching that the isolation needs: from the kit's mismatch model and the tails' gm/Id (5.17 per volt at tt, 3.86 at slow_hot, 6.02 at fast_cold) the spread of the MT1-to-MT2 current rises from about 0.25 % to 0.28 % at tt and from 0.26 % to 0.30 % at fast_cold, inside the 0.5 % of the plan, because the fixed 3 nm length spread of each device dominates. The findings are listed in the following table, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Action
     - Status
   * - 1
     - The merged tail array is not what the core's rows will simulate. The core's extraction is flat, so every finger comes back, and the bias block's rc mesh slows each run. One ripple run at slow_hot, sample 21, took 9.7 s at 1 MHz and 5.0 s at 100 MHz on the schematic, 9.5 s and 5.2 s with the merged tail array, and 61.9 s and 21.5 s with the merged tail array and the rc extraction of mixer_bias. At that rate the 180 ripple runs alone need about 63 min on 2 cores.
     - high
     - The merge takes any C-only netlist, so it can act on the core's own extracted netlist (signoff's extracted setting of mixer_core), with the bias block's fingers merged as well. The core layout must choose between C only for the whole core, which loses the wiring drops of item 5, and a reduction of the rc mesh before the merge.
     - open; the time of one ripple and one feedthrough sample on the extracted core is the first measurement of the core layout issue
   * - 2
     - The budget was read as the plan review's 6 s a run, while the plan's Section 7 gives 10 min on 2 cores for the 270 runs, 4.4 s of one core a run on average, and only the feedthrough bench was timed. On the schematic the ripple bench at slow_hot took about 6.3 s a run in signoff's own timing, so the 270 runs need about 10.6 min on 2 cores before any extraction.
     - high
     - The sizing record gives both budgets and the times of both benches. The ripple bench must be shortened in method before the core's extracted rows run in CI.
     - recorded; not mended
   * - 3
     - The supply-rejection margin rests on one set of draws. With signoff sim's other seeds at slow_hot the worst of 30 was 41.43 dB and 42.80 dB at 1 MHz, against 40.83 dB with the default. With the merged tail netlist in place, sample 21 read 45.99 dB. Over 60 samples at 1 MHz the figure had a mean of 49.2 dB and a spread of 4.8 dB, and a Rayleigh fit of the gain gives about an 18 % chance that a set of 30 draws holds a sample below 40 dB at that corner.
     - high
     - The reason of mixer:spec:supply_rejection in signoff/pending names the risk. Margin must come from the design, for example a lower supply sensitivity of the bias block, and not from a choice of draws.
     - recorded; not mended
   * - 4
     - On another draw the ripple bench gives no figure. With seed 3 at slow_hot, 1 MHz, sample 30026, the operating point of 2 of the 64 frozen LO levels failed ("timestep too small", trouble with the replica diode QD), and signoff counted the row as not measured.
     - medium
     - The default seeds of CI do not reach this draw. signoff voids a run on any ngspice error, so a retry inside the bench cannot mend it, and every operating point of the loop must converge at the first try. The level 0.4638 V of sample 30026 failed from every start tried: a fresh start, converged points 0.01 % below it and 0.1 % on either side, and ngspice's gmin stepping, source stepping and iteration settings. Levels 4.6 uV away converged, and so did the level itself with the hold resistance at 10 mohm in place of 1 mohm or with QD's self-heating switched off. A nodeset of vbn, locm and rfcm mended this draw and voided two others (seed 1, slow_hot, sample 10018, and seed 2, tt, sample 20016), so such changes move the failure between draws. With signoff sim's seeds 1 to 6 at the three corners at 1 MHz, 540 runs, the bench voided two, both at slow_hot (seed 3, sample 30026, and seed 4, sample 40024, where the level 0.4243 V failed). tests/test_ripple_bench.py runs the bench on sample 30026 (tests/fixtures/ripple_draw_30026) as an expected failure.
     - open; listed as a miss
   * - 5
     - Merging a C-only netlist hides the wiring drops that the rows after extraction need. In operating points with the rc and the merged tail array the tail drain e1 fell by 37 mV at slow_hot, 25 mV at ss, wcs, 2.97 V, -40 C and 35 mV at tt, through the lift of the array's VSS and MNR's higher current. MT1 and MT2 agreed within 0.0006 % in the rc netlist, but in the merged one they are equal by construction, so no row can see a difference of their source resistances, of which 0.2 ohm is already 0.5 %.
     - medium
     - Recorded in the sizing record, Section 11.2, with the fix for the core: MNB and MNR on the same ground, and the rc mesh reduced branch by branch before a merge.
     - open for the core layout
   * - 6
     - The startup bench reads su and n1 and holds n1 and x, which are labelled in mixer_bias and not in the core's top cell. Under a layout fault signoff probes only nets labelled in the top cell, so the layout halves of the start-up faults would void the run and pass as a catch whatever the circuit does.
     - medium
     - The core layout must bring su, n1 and x to labels in its top cell, with the hold-down on a separate n1 label so that its 0.19 uA does not flow between the sense labels, and give each layout fault a text that it must print.
     - open for the core layout; the two start-up faults are planted in the schematic today
   * - 7
     - The start-up figure drops its sign, and nothing showed that the sense is live: a reversed or dead sense reads zero. Before the Kelvin labels the reading at tt swung from -18.4 nA to 8.6 nA. With the labels on RSU's heads the sense stayed within 0.23 nV of zero at six operating points, and it read a 1.47 uA peak in the 1 us ramp.
     - low
     - The post script prints the range of the sense in every profile. A refusal in the post would void the run, and signoff does not count a void run as a fault's catch: with the post refusing a dead sense, the fault startup_disconnected went uncaught in one sign-off run. So a test runs the 1 us ramp of the startup bench on the schematic at tt and holds the sense's peak at 0.1 uA or more from su to n1 (1.1 uA to 2.3 uA at the three corners and their twelve extremes), with the bound tested on both sides and in both orders.
     - partly mended; on the extracted core and at the other corners the range is printed and not judged
   * - 8, later
     - Laid-out bias block: RLO wiring lowers both common modes; at 125 C with bcs passives, vce_max fails at most corners and, at 2.97 V, the tail drain mostly falls below 0.35 V.
     - high
     - Listed in signoff/pending.
     - open

9 Review of the metal space change
==================================

The gate pads of mos_array were shortened to end 0.89 um beyond the Activ, and flowquad.metal_space was added for the wide-line space rules that the kit's deck does not report between two wide lines (primitives datasheet, Sections 5.1.2 and 6.3). The change at a35f47d was reviewed by a reviewer who had only the requirement that every primitive be DRC clean at every accepted value, the four rules as the process specification states them, the report of the faults and the change itself. The reviewer built the five cells of the report at 030216b, six further mos_array cells and five mixer_bias cells at range ends outside the cell table, 24 small GDS cases, and 14 mutants of the check, and ran the kit's KLayout deck, the check and its tests on them. The scripts were not kept in the project. The findings are listed in the following table, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Action
     - Status
   * - 1
     - Two lines 0.7 um wide face each other 0.2 um apart over 3 um, and the upper line's edge steps by 5 nm or 10 nm every 0.5 um, so no edge pair runs 1 um. The check passed both, and so did the kit's deck, which also passed a 0.2 um line with such steps beside a wide line.
     - medium
     - Spaces are taken at any run, the parts beside a wide line are marked, and the marks are merged before the run is measured.
     - mended (test_jogged_edge_is_one_run)
   * - 2
     - No test drew a subcell. A mutant that reads the top cell's own shapes alone passed all 28 tests and passed two placed pads and a turned array that the check fails.
     - medium
     - A test places two instances, one mirrored, and an array turned by 90 degrees.
     - mended (test_shapes_of_subcells_count)
   * - 3
     - No test drew Metal3 or Metal4, or a 10 um rule on Metal1 to Metal4. Mutants that skip those layers or rules passed all tests.
     - medium
     - The space and 10 um tests run on every metal.
     - mended (test_upper_metal_space, test_ten_micron_lines)
   * - 4
     - A mutant that takes 0.3 um as the width of every .e rule passed all tests and reported a false M2.e between two 0.35 um Metal2 lines 0.22 um apart.
     - low
     - A test holds that pair to a pass.
     - mended (test_upper_metal_line_of_metal1_width_is_not_wide)
   * - 5
     - The database-unit guard and a zero value were untested, a value of 0.0004 um rounded to 0 nm and passed a 0.2 um space, and NaN or Infinity in the table ended in a traceback with exit status 1.
     - low
     - A value must be finite and 1 nm or more after rounding, or the check exits with 2; tests cover each case and the database unit.
     - mended (test_garbled_rule_table_fails, test_fine_database_unit_fails)
   * - 6
     - A slit (8/24) 0.2 um wide in a 3 um plate and filler (8/22) 0.2 um from a wide line passed without a word.
     - low
     - A cell with shapes on a metal's mask, filler or slit purpose is refused, since the project draws none.
     - mended (test_filler_and_slits_fail)
   * - 7
     - One continuous run was counted as two places where a 5 nm step split the wide line's edge.
     - low
     - Mended by the merge of item 1. On the GDS of 030216b the counts are unchanged (12, 88, 4, 12 and 88).
     - mended
   * - 8
     - A 0.2 um line runs 3 um beside a line that is wide over two 0.9 um stretches only. The rule's text does not decide this case, and the check and the deck both passed it.
     - low
     - Read as two runs of 0.9 um, so it passes. The check's header and the datasheet say so, and marks that meet only at a corner stay apart.
     - recorded (test_two_wide_stretches_of_a_line_are_two_runs, test_runs_that_meet_at_a_corner_stay_apart)
   * - 9
     - mixer_bias with a 0.3 um ring broke M2.d and M3.d in the kit's deck at four places, squares of 0.3 um by 0.4 um (0.12 um2 against 0.144 um2) on the ring tie stack at x = -3.3 um, near y = 38.8 um and 57.3 um. With the least devices and a 0.3 um ring the block failed to draw ("the Metal3 wire of vcc ... comes within 300 nm of gnd"), although the parameter checks accepted it. mixer_bias is listed at a 1 um ring only.
     - medium
     - Outside the change. mixer_bias must be listed at ring widths 0.3 um and 10 um, the tie pads widened to the minimum area, and a value that cannot be drawn refused at the door.
     - open

The reviewer also ran checks that held. The check gave the report's cells and counts on the GDS of 030216b, and the cells' JSON records were the same byte for byte before and after the change. Six mos_array cells at the ends of its ranges outside the cell table (10 um by 10 um, 0.3 um by 10 um and 10 um by 0.45 um fingers, units of 8 fingers, 8 rows, 2 dummies, four branches, rings of 0.3 um and 10 um) and three mixer_bias cells with a 10 um ring were clean in the check and in the kit's deck. On the planted copy the fault entry's command printed "1 of 1 cell break M1.e" and exited 2, and the kit's deck found nothing in that cell. The items were mended after the review and not reviewed a second time. Against the mended check, 16 mutants of its geometry, guards and report were each failed by tests/test_metal_space.py, in one run outside CI.
