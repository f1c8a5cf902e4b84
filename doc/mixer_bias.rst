==========================
Bias block: a datasheet
==========================

mixer_bias is the layout of the tail bias and common-mode references of the mixer core (schematic/mixer_bias.sch). It is drawn by flowquad/primitives/mixer_bias.py from two hv_mirror cells, the mos_array cell mos_array_mnr and single kit PCells, inside one ptap ring on gnd. LVS compares it with the mixer_bias subcircuit of the xschem netlist build/spice/mixer_core.spice, which signoff finds by the cell's name.

1 Floorplan
===========

The block is drawn in three rows with a routing channel between each pair of rows. The PMOS mirror is on top, the NMOS mirror and the start-up cluster form the middle row, and the replica mirror, QD and RLO form the bottom row. The parts and what draws them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 36 24

   * - Part
     - Devices
     - Drawn with
     - Size of the part
   * - PMOS mirror
     - M4 (REF), M3 (OUT1), M5 (OUT2)
     - hv_mirror_pmos_2_2_12_w8: branches 2, 2 and 12 of 8 um by 4 um, common centroid, one dummy at each end, ntap ring in an NWell and an outer ptap ring
     - 111.0 um by 24.8 um
   * - NMOS mirror
     - M1 (REF), M2 (OUT1)
     - hv_mirror_nmos_2_8_sout1: branches 2 and 8 of 4 um by 4 um, common centroid, M2's sources on their own track SOUT1 (s1), turned over so that its tracks face the upper channel
     - 73.2 um by 15.3 um
   * - Start-up cluster
     - MPU, MSN, MSU, RSU, and RS beside them
     - kit nmosHV, pmosHV and rppd PCells. MPU sits in its own ntap ring and NWell with its source strapped to the ring. MSU is turned over. RS and RSU lie on their side above the three transistors.
     - 33 um by 15 um
   * - Replica mirror
     - MNR
     - mos_array_mnr: 10 units of 2 fingers of 10 um by 2 um in two rows, gate brought out as G
     - 61.2 um by 35.6 um
   * - Replica diode and resistor
     - QD, RLO
     - kit npn13G2 (Nx = 4) tapped by the HBT row code, and one rppd strip on its side
     - 12.3 um by 7.1 um, 23.2 um by 6.4 um

Every device is one instance of the size in the schematic, or a set of equal fingers or units that LVS merges into it. M4 and M3 are two 8 um fingers each against ng = 1, M5 is 12 fingers against ng = 6, M2 is 8 fingers against ng = 4, and MNR is 10 units of 2 fingers against ng = 20. LVS accepted every one of them, so no line of the schematic was changed.

The block's box is 117.08 um by 91.76 um (10743 um2), from the record that make writes (build/json/mixer_bias.json), after mos_array_mnr was redrawn in abutted units. It was 117.08 um by 96.02 um (11242 um2) on commit 378342e. The same record gave 118.08 um by 105.42 um (12448 um2) on commit e69f55b, before the channels and the ring clearance were narrowed. The core's floorplan (mixer core sizing record, Section 11.4) needs the block as a strip of at most about 51 um by 142 um beside the signal path or 178 um by 34 um below it, which this floorplan cannot reach. Its width is set by the PMOS mirror's single row of 18 fingers (111.0 um), and its height by the three rows and two channels. The boxes of the three mirror cells alone add up to 6528 um2. A smaller box needs the PMOS mirror in two rows, the start-up transistors wired to one side only so that they fit beside a mirror, and rings shared between neighbouring parts, which the ring check does not yet admit.

2 Wiring
========

Every net between the parts runs on a Metal4 bus 0.4 um wide, at a pitch of 0.8 um, in one of the two channels. A bus keeps 0.6 um from the implant or device box of the rows beside it, and every part keeps 1.0 um from the block ring's inner edge. Each terminal reaches its bus on a straight Metal3 wire with a Via3 row at the bus. A mirror track is tapped once by a Via2 stack 0.8 um wide, 2 um from the next tap, right of the mirror's own Metal3. A MOS finger's gate is contacted above its Activ and its source and drain are strapped in Metal1 to pads below it, as in hv_mirror. Gate wires therefore leave upwards and source and drain wires downwards, and a turned-over device swaps the two. Two Metal3 links join the vbn and vcc buses of both channels, left of the start-up cluster. The channels hold the buses listed in the following table, from bottom to top.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Channel
     - Buses
   * - Lower, between the bottom and middle rows
     - locm, rfcm, vbn, gnd, vcc, x
   * - Upper, between the middle row and the PMOS mirror
     - gnd, vcc, vbn, p1, n1, s1, su

Each gnd bus runs over the left side of the block ring and lands on it through a via stack. The substrate rings of both mirrors and of the replica are tied to the block ring by a Metal1 strap 1 um wide, so every gnd reaches its port in metal. The PMOS mirror's VDD is tapped on its rail track, inside the ntap ring.

Every Metal3 wire that leaves an inner ring is written into that ring's record as a passage, and the ring check admits nothing else across a ring. The drawing code refuses a layout in which two wires of different nets on Metal3 or Metal4, or a wire and a part's own Metal3, come closer than 0.3 um.

3 Ports and labels
==================

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Place
   * - vcc
     - Metal4
     - Left end of the upper vcc bus
   * - vbn
     - Metal4
     - Left end of the upper vbn bus
   * - locm, rfcm
     - Metal4
     - Left end of their buses in the lower channel
   * - gnd
     - Metal1
     - Lower left corner of the block ring

The inner nets carry text labels with no pin shape. The startup bench reads them after extraction, and the extracted netlist keeps each of them as a named node joined to its wiring by one resistor. The labels are placed as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Net
     - Layer
     - Place
   * - n1
     - Metal3
     - Over RSU's MINUS head, at the top of the head's via stack
   * - su
     - Metal3
     - Over RSU's PLUS head, at the top of the head's via stack
   * - p1
     - Metal4
     - Upper p1 bus, 1 um in from the left end
   * - x
     - Metal4
     - Lower x bus, 1 um in from the left end

The bench takes the start-up branch current as (v(su) - v(n1)) / R(RSU), so n1 and su must be read at RSU itself. The reference current flows along the n1 bus, and a label there reads its drop as start-up current. Only RSU's own current flows between each of these two labels and the resistor.

The record lists each label under net_labels, and the pin check accepts a label off the port shapes only when it is listed there (primitives datasheet, Section 6.2). Signoff's lvs reported 13 devices and 5 ports matched, so the labels made no port.

4 Sign-off figures
==================

The figures of the runs on commit 378342e are listed in the following table. The first three rows come from `signoff run signoff/mixer.toml -j 2 --only drc,lvs,pex`, whose times cover all 47 listed cells on 2 cores (1 min 40 s of wall time). The extraction time is that of `signoff extract signoff/mixer.toml mixer_bias` alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - drc
     - no violation (47 of 47 cells, 49 s)
   * - lvs
     - 13 devices and 5 ports match (38 of 47 cells pass, the other 9 are the open items of cells with no device; 68 s)
   * - pex, rc
     - 504.6 fF and 825 resistors of wiring (47 of 47 cells, 99 s)
   * - Extraction with rc
     - 5.9 s, to build/extracted/mixer_bias.spice
   * - Ring check
     - 6 rings closed, nothing crosses (`make rings`, 68 rings of 47 cells in all)
   * - Pin check
     - 5 port shapes agree (`make pins`, 255 port shapes of 47 cells in all)

5 Start-up sense
================

tests/test_bias_kelvin.py runs an operating point in ngspice on the extracted block at tt and 3.3 V, with vbn loaded by a diode-connected sg13_hv_nmos of 40 um / 2 um (ng = 4) as MNB loads it in the core. The test passes when \|v(su) - v(n1)\| is below 0.5 uV, which is 0.1 nA across RSU. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Layout
     - v(n1)
     - v(vbn)
     - v(su) - v(n1)
   * - Commit e69f55b, n1 and su on their buses
     - 1.096202 V
     - 0.984400 V
     - 44.9 uV (fails)
   * - Commit 378342e, n1 and su on RSU's heads
     - 1.095698 V
     - 0.983959 V
     - 2.1 pV (passes)

The startup bench was run on the extracted block at the three corners (the mixer core sizing record, Section 11.3), and the block is not yet placed in a core layout. The extracted block's LO and RF common modes lie below the schematic's, from the wiring in RLO's branch between the vcc port and RLO and between RLO and the locm port. With it the headroom bench meets vce_max and tail_headroom at the three corners, and vce_max fails at 125 C with bcs resistors and capacitors (the mixer core sizing record, Section 7). The other rows were not judged on the extracted block.
