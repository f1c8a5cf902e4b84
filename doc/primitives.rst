==============================
Layout primitives: a datasheet
==============================

Each primitive takes typed parameters from layout/cells.toml, refuses a value outside its range before anything is drawn, and writes a GDS, a SPICE subcircuit, a pin list and a JSON record of what it guarantees under build/. The JSON record also lists every guard ring that the cell draws, which the ring check reads. This datasheet covers the passive primitives and the guard ring. The HBT pair and the quad are not in it yet, and hv_mirror and diff_route are not built yet.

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

The strips stand 1 um apart, body to body. The kit's pSD, SalBlock and EXTBlock reach 0.18 um to 0.2 um beyond each body, so a space under 0.82 um breaks pSD.b, Sal.b or EXTB.b. Each head carries one row of Via1 and a Metal2 tap as wide as the head, which runs to a 1 um Metal3 track with two rows of Via2. Port A of every resistor is a Metal3 pin at the left edge and port B one at the right edge, and each chain runs from left to right. Each leg therefore carries the same length of Metal3 track and the same number of heads and vias.

Every track runs in its own channel between two VSS shields of Metal3, and every tap runs between two VSS shields of Metal2, which stand in the gaps between neighbouring strips. A leg's capacitance is then almost wholly to VSS and follows the length of its wiring, which is the same for every leg. Each side of the row holds one track level for each resistor. Tracks whose spans overlap are nested, with the shortest next to the strips, so no tap passes under another track. A resistor whose tracks lie on an inner level below the row lies on the outer levels above it, and the levels that its taps reach add up to the same sum for every resistor. The JSON record gives that sum for each resistor (tap_levels). The Metal3 shields run over both sides of the ring and land on it through Metal2 pads, and each Metal2 shield is tied by Via2 to every Metal3 shield that it crosses.

The routing dimensions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Dimension
     - Value
     - Layer
   * - Track width
     - 1.0 um
     - Metal3
   * - Track to shield
     - 0.3 um
     - Metal3
   * - Shield width
     - 0.4 um
     - Metal3
   * - Level pitch
     - 2.0 um
     - Metal3
   * - Strip box to the inner shield
     - 0.3 um
     - Metal3
   * - Outer shield to the ring's inner edge
     - 0.5 um
     - Metal3
   * - Shield between strips, centred in the gap
     - 0.3 um
     - Metal2
   * - Ports and end strips to the ring's inner edge
     - 1.5 um
     - all

The leg check (flowquad/leg_check.py) gave the following worst-pair mismatch on the listed cells, with C from Magic's extracted netlist and R from Magic's wiring resistance. The limit is 2 % in each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - R
     - C
     - C of a leg
   * - rppd_array_4x2_w6
     - 0.00 %
     - 0.14 %
     - 46.0 fF
   * - rppd_array_2x8_w0p5
     - 0.00 %
     - 0.11 %
     - 31.2 fF
   * - rsil_array_2x2_w4
     - 0.00 %
     - 0.20 %
     - 23.6 fF
   * - rsil_array_4x4_w0p5
     - 0.00 %
     - 0.18 %
     - 25.9 fF
   * - guard_ring_ptap_around_rsil
     - 0.00 %
     - 0.20 %
     - 23.6 fF

Ten further arrays at the ends of every range (2 and 4 resistors, 2 and 8 segments, 0.5 um and 10 um width, 0.5 um and 50 um length, 1 and 2 dummies, 0.3 um and 10 um ring) were built outside the cell table. They were clean in DRC and LVS and gave at most 0.34 % in C and 0.00 % in R. The shields raise the wiring capacitance of a leg two to three times over that of the unshielded tracks, and every leg sees the same amount.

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

The wiring adds series resistance to every leg, which matters for the rsil degeneration of the transconductor. The following table gives a hand estimate for one leg of rsil_array_2x2_w4 (4 um by 8 um strips, two per resistor). It uses the kit's typical via resistance of 9 ohm per Via1 and per Via2 (libs.tech/parasitics/itf/sg13g2_typ.itf) and 88 mohm per square of Metal3 (Magic's extraction rules), and takes the track length between the inner ends of the two port pins. The via counts were read from the built GDS (72 Via1 and 144 Via2 for two legs, beside the shields' own vias). The leg check gives 14.5 ohm for the same leg from Magic's extraction and 8.6 ohm from its own trace of the GDS.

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

4 Listed cells and faults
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
     - 1764.5 um2
   * - guard_ring_ptap_around_rsil
     - ptap, 2 um, around rsil_array_2x2_w4
     - 1236.1 um2

Two planted faults guard these primitives. guard_ring_gap cuts a 1 um gap into the bottom side of every ring, which keeps DRC and LVS clean, and is caught by `make rings`. resistor_spacing_cut places the strips 0.6 um apart and is caught by DRC of rppd_array_4x2_w6 (pSD.b).
