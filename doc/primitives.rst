==============================
Layout primitives: a datasheet
==============================

Each primitive takes typed parameters from layout/cells.toml, refuses a value outside its range before anything is drawn, and writes a GDS, a SPICE subcircuit, a pin list and a JSON record of what it guarantees under build/. The JSON record also lists every guard ring that the cell draws, which the ring check reads. This datasheet covers the passive primitives, the guard ring, the HBT pair and the quad. hv_mirror and diff_route are not built yet.

1 Resistor arrays
=================

rppd_array and rsil_array draw matched resistors from straight strips of the kit's rppd or rsil PCell, with no bend (b = 0), so the netlist carries the PCell's own l. Every resistor is a series chain of equal strips. All strips share one row, with the left half cycling through the resistors and turning at each pass, and the right half the mirror image of the left. Every resistor therefore has its centroid at the row centre. One or two dummy strips stand at each end, with both heads strapped in Metal1 to the substrate ring, so LVS drops them as shorted devices.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Range
     - Notes
   * - resistors
     - 2 to 4
     - Matched resistors in the row
   * - segments
     - 2 to 8, even
     - Strips per resistor. An even count brings both ends of a chain to the lower heads.
   * - width_um, length_um
     - 0.5 um to 10 um, 0.5 um to 50 um
     - Size of one strip, on the 5 nm grid
   * - dummies
     - 1 or 2
     - Dummy strips at each end
   * - ring_width_um
     - 0.3 um to 10 um
     - Width of the ptap ring around the array

The strips stand 1 um apart, body to body. The kit's pSD, SalBlock and EXTBlock reach 0.18 um to 0.2 um beyond each body, so a space under 0.82 um breaks pSD.b, Sal.b or EXTB.b. Each head carries one row of Via1 and a Metal2 tap as wide as the head, which runs to a 1 um Metal3 track with two rows of Via2. Port A of every resistor is a Metal3 pin at the left edge and port B one at the right edge, and each chain runs from left to right. Each leg therefore carries the same length of Metal3 track and the same number of heads and vias, and only the Metal2 taps differ in length by the track level they reach.

The ports of an array are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Function
   * - A1 to A4
     - Metal3
     - First end of each resistor, left edge
   * - B1 to B4
     - Metal3
     - Second end of each resistor, right edge
   * - VSS
     - Metal1
     - Substrate ring, dummies and the resistors' bulk

The wiring adds series resistance to every leg, which matters for the rsil degeneration of the transconductor. The following table gives a hand estimate for one leg of rsil_array_2x2_w4 (4 um by 8 um strips, two per resistor). It uses the kit's typical via resistance of 9 ohm per Via1 and per Via2 (libs.tech/parasitics/itf/sg13g2_typ.itf) and 88 mohm per square of Metal3 (Magic's extraction rules), and takes the track length between the inner ends of the two port pins. The via counts were read from the built GDS (72 Via1 and 144 Via2 for two legs). No extraction gives these figures, since Magic gives no wire resistance in a cell without MOS devices.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part of one leg
     - Count
     - Resistance
   * - Via1, 9 at each head
     - 4 heads
     - 4.0 ohm
   * - Via2, 18 at each tap
     - 4 taps
     - 2.0 ohm
   * - Metal3 track, 1 um wide
     - about 29 squares
     - 2.6 ohm
   * - Two strips, by the PCell's own R
     - 2 x 16.2 ohm
     - 32.4 ohm

The wiring is about 8.6 ohm beside 32.4 ohm of resistor, the same in both legs. The core's RE must be sized with the wiring that its layout gives it.

2 Guard ring
============

guard_ring draws a closed tap ring of Activ, Cont and Metal1. A ptap ring lies in pSD and ties the substrate to VSS. An ntap ring lies in an NWell ring that is 0.24 um wider on each edge (NW.e) and brings out VDD. The bottom and top sides run the full outer width, and the left and right sides run between them. The HBT pair, the quad and both resistor arrays draw their own substrate ring with the same code.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Parameter
     - Range
     - Notes
   * - ring_width_um
     - 0.3 um to 10 um
     - Width of Activ and Metal1
   * - tap
     - ptap or ntap
     - Substrate tap with port VSS, or n-well tap with port VDD
   * - inner_width_um, inner_height_um
     - 2 um to 400 um
     - Inner box of a ring alone
   * - encloses
     - a cell of the table
     - The ring is drawn 1.5 um outside that cell's outermost ring, in the same top cell, in place of an inner box

A ring that encloses another cell takes that cell's ports and netlist. An ntap ring adds the port VDD and is refused around a cell that already has one. A ptap ring adds no port, because it shares the substrate with the ring inside, and is refused around a cell without VSS. A ring cannot enclose another guard ring cell or itself.

A ring alone holds no device, and signoff's LVS fails such a cell (a 'tool:' row of signoff/pending). Its drawing is judged by DRC and by the ring check, and the same code passes LVS in every other cell.

3 Ring check
============

flowquad/ring_check.py reads each cell's JSON record and GDS, and holds every recorded ring to full coverage of its band, the area between the inner box and the inner box grown by the ring width. A ptap ring must be covered by Activ, pSD and Metal1, and an ntap ring by Activ, NWell and Metal1, each flattened over the whole cell. A missing piece on the bottom or top side is reported by its length in x, and one on the left or right side by its length in y. The largest piece is the ring's gap, and the last line of the report names the worst ring over all records. `make rings` runs it on every cell of the table and is part of `make test`.

The exit status is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every recorded ring is closed on every layer
   * - 1
     - At least one ring has a gap
   * - 2
     - A record or GDS is missing or unreadable, a record lacks its rings, or a ring's layer has no shape at all

4 HBT pair and quad
===================

hbt_pair and quad draw one instance of the kit's npn13G2 PCell for each HBT, in two rows about a routing channel. The lower row stands upright and the upper row is its mirror image about the channel centre line, so every collector faces the channel. Each row has a left and a right block, and the right block is mirrored left to right. Each net of a differential pair runs on a 1.5 um Metal4 track, the first net above the centre line and the second at the same distance below it. Every pin reaches its track by a straight Metal3 tap, 0.8 um wide for collector and emitter and 0.3 um for base, with a Via3 stack at the track. Tracks stand 1 um apart and 1 um clear of the device boxes, and the substrate ring stands 1.5 um outside the outermost shape.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Parameter
     - Range
     - Notes
   * - nx
     - 2 to 10
     - Emitter fingers of each npn13G2
   * - emitter_length_um
     - 0.9 um
     - The only length that the model card is fitted for
   * - instances_per_side
     - 2 to 8, even
     - hbt_pair only. Half of each side goes in each row.
   * - emitters
     - shared or split
     - hbt_pair only. Split brings out E1 and E2 for the degeneration.
   * - ring_width_um
     - 0.3 um to 10 um
     - Width of the ptap ring around the cell

4.1 Placement
-------------

In hbt_pair, side 1 fills the upper left and the lower right block and side 2 the upper right and the lower left, with instances_per_side / 2 devices in each block. Every column holds one device of each side and each row holds half of each side, so both sides have their centroid at the cell centre, and a gradient that varies along x alone or along y alone gives both sides the same offset. The emitters sit 0.225 um below the centre of the device box, so the flipped upper row puts them 0.225 um above the centre of its boxes. Both sides have half their devices in each row, so the flip leaves their centroids together on the centre line.

The quad places Q3 and Q4 above Q6 and Q5, with the collectors dotted crosswise (Q3 and Q5 to OUTP, Q4 and Q6 to OUTN). The output legs share the cell centre as centroid, and a linear gradient gives the switching pairs Q3-Q4 and Q6-Q5 the same offset, which cancels at the LO frequency.

4.2 Symmetry of the legs
------------------------

The mirror about the channel centre line exchanges the two nets of every pair in hbt_pair, and EP with EN and OUTP with OUTN in the quad, devices and wiring alike. A net that crosses the mirror line would meet its partner there, so an exact mirror image is not possible for a pair whose sides change halves between the blocks. Such a pair crosses over once, in the gap between the blocks. The net on the upper left track drops on Metal3 to below the lower track, runs right and rises into the lower track, and its partner draws the same shape mirrored about the centre line and moved right by one step (1.1 um for 0.8 um wires, 0.6 um for base wires). Each upper track runs on past its via as a dead stub to the partner's via, so the Metal4 of both tracks stays an exact mirror image. Every crossover keeps 2 um from the taps and from the other crossovers, because the step leaves its two halves at different distances from any other vertical Metal3. With 0.3 um there, the legs of hbt_pair_split_nx2 differed by up to 6.2 % in extracted C.

In the quad, EP and EN do not cross over, and LOP and LON run on tracks outside the rows. Each LO net joins its upper and lower track by a 0.8 um Metal3 strap at the cell edge, with its port on a Metal4 stub at mid-height. The mirror about the centre column exchanges LOP with LON, and the Metal4 of the quad is symmetric about both centre lines.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Port
     - Layer
     - Place
   * - C1, C2, B1, B2, E1, E2
     - Metal4
     - Left end of the track, side 1 above the centre line and side 2 below it
   * - E (shared)
     - Metal4
     - Left end of a track on the centre line, tapped by every device
   * - OUTP, OUTN, EP, EN
     - Metal4
     - Left end of the track, OUTP and EP above the centre line
   * - LOP, LON
     - Metal4
     - Stub at mid-height, outside the left and the right strap
   * - VSS
     - Metal1
     - Substrate ring and the HBT substrate

4.3 Leg matching
----------------

The legs were measured with ``make extracted`` and ``.venv/bin/python -m flowquad.leg_check``, which takes C from Magic's extracted netlist and R from its own trace of the GDS from the port to the device terminals. The figures are listed in the following table, with the worst pair of each group, and the area that ``signoff run signoff/mixer.toml`` reports. R is the leg resistance, and every R pair agreed within 2e-5 %.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 14 14 12

   * - Cell
     - Group
     - R
     - C
     - C difference
     - Area
   * - hbt_pair_shared_nx4
     - collector, base
     - 7.27, 19.10 ohm
     - 10.9, 10.3 fF
     - 0.21, 0.04 %
     - 1256.1 um2
   * - hbt_pair_split_nx2
     - collector, base, emitter
     - 7.30, 19.22, 3.76 ohm
     - 10.7, 9.4, 12.3 fF
     - 0.35, 0.00, 0.09 %
     - 1327.2 um2
   * - hbt_pair_split_nx2_x4
     - collector, base, emitter
     - 4.28, 11.04, 2.30 ohm
     - 15.5, 15.1, 19.3 fF
     - 0.25, 0.00, 0.05 %
     - 1930.5 um2
   * - quad_nx2
     - output, lo, emitter
     - 7.10, 18.51, 2.83 ohm
     - 7.6, 5.5, 6.6 fF
     - 0.29, 0.18, 0.02 %
     - 1111.7 um2
   * - quad_nx4
     - output, lo, emitter
     - 7.15, 18.61, 2.98 ohm
     - 9.0, 7.3, 8.9 fF
     - 0.16, 0.00, 0.01 %
     - 1486.0 um2

Test cells at the ends of the ranges (Nx 2 and 10, 2 and 8 instances per side, shared and split emitters, rings of 0.3 um and 10 um) were built from a table outside layout/cells.toml and run through the same extraction, the leg check and signoff's drc, lvs and pex. All passed, and the worst C difference was 0.35 %.

5 Listed cells and faults
=========================

The cells that signoff judges are listed in the following table, with their figures from `signoff run signoff/mixer.toml`.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Cell
     - Parameters
     - Area
   * - rppd_array_4x2_w6
     - 4 resistors, 2 strips of 6 um by 3 um, 1 dummy a side
     - 1669.6 um2
   * - rppd_array_2x8_w0p5
     - 2 resistors, 8 strips of 0.5 um by 0.5 um, 2 dummies, 0.3 um ring
     - 421.7 um2
   * - rsil_array_2x2_w4
     - 2 resistors, 2 strips of 4 um by 8 um, 1 dummy a side
     - 773.0 um2
   * - rsil_array_4x4_w0p5
     - 4 resistors, 4 strips of 0.5 um by 0.5 um, 2 dummies
     - 715.4 um2
   * - guard_ring_ptap_w1
     - ptap, 1 um, inner box 20 um by 10 um
     - 266.0 um2
   * - guard_ring_ntap_w2
     - ntap, 2 um, inner box 10 um by 30 um
     - 499.3 um2
   * - guard_ring_ntap_around_pair
     - ntap, 1 um, around hbt_pair_split_nx2
     - 1756.8 um2
   * - guard_ring_ptap_around_rsil
     - ptap, 2 um, around rsil_array_2x2_w4
     - 1236.1 um2

Two planted faults guard these primitives. guard_ring_gap cuts a 1 um gap into the bottom side of every ring, which keeps DRC and LVS clean, and is caught by `make rings`. resistor_spacing_cut places the strips 0.6 um apart and is caught by DRC of rppd_array_4x2_w6 (pSD.b).
