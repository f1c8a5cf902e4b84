==============================
Layout primitives: a datasheet
==============================

Each primitive takes typed parameters from layout/cells.toml, refuses a value outside its range before anything is drawn, and writes a GDS, a SPICE subcircuit, a pin list and a JSON record of what it guarantees under build/. The JSON record also lists every guard ring that the cell draws, which the ring check reads, and the groups of differential legs, which the leg check reads. This datasheet covers the passive primitives, the guard ring, the HBT pair and quad, the shielded differential route, the sg13_hv current mirror and the sg13_hv NMOS array.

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

3 HBT pair and quad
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

3.1 Placement
-------------

In hbt_pair, side 1 fills the upper left and the lower right block and side 2 the upper right and the lower left, with instances_per_side / 2 devices in each block. Every column holds one device of each side and each row holds half of each side, so both sides have their centroid at the cell centre, and a gradient that varies along x alone or along y alone gives both sides the same offset. The emitters sit 0.225 um below the centre of the device box, so the flipped upper row puts them 0.225 um above the centre of its boxes. Both sides have half their devices in each row, so the flip leaves their centroids together on the centre line.

The quad places Q3 and Q4 above Q6 and Q5, with the collectors dotted crosswise (Q3 and Q5 to OUTP, Q4 and Q6 to OUTN). The output legs share the cell centre as centroid, and a linear gradient gives the switching pairs Q3-Q4 and Q6-Q5 the same offset, which cancels at the LO frequency.

3.2 Symmetry of the legs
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

3.3 Leg matching
----------------

Every group of legs of the listed HBT cells is matched within 2 % in traced R and in extracted C (Section 7). Cells at the ends of the ranges (Nx 2 and 10, 2 and 8 instances per side, shared and split emitters, rings of 0.3 um and 10 um) were built once from a table outside layout/cells.toml and run through the same extraction, the leg check and signoff's drc, lvs and pex. All passed, and the worst C difference was 0.35 %.

The crossover and the LO straps add wiring, so each leg carries more R than in the single-row layout it replaced (collector about 6.4 ohm to 7.3 ohm, base 16 ohm to 19.2 ohm in hbt_pair_split_nx2), equal between the legs. Devices of one side that sit in the far block see the crossover in series and those in the near block do not, so the R from the port to each device of one side is not equal. The leg check does not look at this spread, and it has not been measured.

4 Shielded differential route
=============================

diff_route draws a differential pair of straight wires, P and N, on one metal. A side shield on the same metal runs outside each wire, and optional shield planes on other metals cover the pair from below and above. Each side shield is 0.3 um wide and stands one spacing outside its wire, and each plane spans both wires and both side shields. Under each side shield a wall of 0.3 um strips runs on every metal from Metal1 to the highest metal of the stack, and one via per level every 1 um stitches the walls, the side shields and the planes together. The Metal1 walls, and a Metal1 plane where one is listed, run on to the left and right sides of a ptap ring, so the whole shield is VSS.

The upper half of the cell is drawn once and reflected about the centre line between the wires, so both legs see the same neighbours, vias and length. Each leg is one rectangle with no via. Both ends of each leg carry a 0.5 um pin labelled with the leg's net, and the pin list therefore holds two rows for P and two for N. The signal metal is free at both ends of the cell, so a leg is continued on its own metal across the ring.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Range
     - Notes
   * - length_um
     - 2 um to 1000 um
     - Length of each wire
   * - width_um
     - 0.2 um to 10 um
     - Width of each wire
   * - spacing_um
     - 0.21 um to 3 um, in 10 nm steps
     - Wire to wire and wire to side shield. At least 0.24 um when width_um is over 0.39 um.
   * - layer
     - Metal2, Metal3 or Metal4
     - Metal of the wires and the side shields
   * - shield_layers
     - a list of Metal1 to Metal5, possibly empty
     - Plane metals, each listed once and none equal to layer
   * - ring_width_um
     - 0.3 um to 10 um, in 10 nm steps
     - Width of the ptap ring, 1 um outside the shield

The limits come from the kit's DRC deck. Mn.a sets the least width and Mn.b the least space, and Mn.e raises the space to 0.24 um beside a wire wider than 0.39 um over a run of more than 1 um. The width limit keeps Mn.f (0.6 um beside a wire over 10 um wide) out of play. A plane is 2 width_um + 3 spacing_um + 0.6 um wide, which is at most 29.6 um at the top of both ranges and stays under the 30 um that Slt.c allows without slits. Spacing in 10 nm steps puts the centre line on the 5 nm grid, and ring widths in 10 nm steps place the ring contacts of both halves as mirror images. The metal density rules act on 800 um windows of a chip, and signoff does not run them on a cell. A 29.6 um plane fills less than 4 % of such a window.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Function
   * - P
     - the signal metal
     - Upper leg, one pin at each end
   * - N
     - the signal metal
     - Lower leg, one pin at each end
   * - VSS
     - Metal1
     - Ring and shield, one pin on the left side of the ring across the centre line

The JSON record states the symmetry, the leg length, the squares of one leg (length over width, and the same between the inner edges of the pins), the shield vias beside each leg, the plane metals and the plane width. The record names P and N as one group of matched legs.

A route holds no device, so signoff's lvs fails it with "the schematic holds no device", as it does a ring alone. DRC and extraction pass. The same route passes lvs where joined_route joins it to devices at both ends (Section 4.1), and there its three nets and its pins are matched. Magic's extraction of diff_route_m3_l100 gave 28.06 fF from each leg to VSS and 3.92 fF between the legs. Even with parasitics "rc" it gives the route's wires no resistance, so the leg check traces it (Section 7).

4.1 Joined route
----------------

joined_route draws a diff_route of the table between two other cells of the table, a left cell and a right cell, each inside its own ring, and closes a ptap ring around all three. Two ports of each end cell are joined to the route's legs, the first to P and the second to N. The left cell's two ports must be the rightmost shapes of their rows on their metal and the right cell's the leftmost, so each leg leaves its bus straight towards the route. Each end cell is moved up or down until its two ports straddle the route's centre line. Each leg then runs from its port's bus on the bus's metal to a jog column 2 um outside the end cell's implant, jogs there to the height of the route's leg, and meets the route's leg on the route's metal through a via stack. A landing metal between two via levels is widened along the column to the minimum area of 0.144 um2 (M2.d to M5.d). A Metal1 tie runs from the middle of the top and bottom sides of each inner ring to the outer ring, so the VSS of every cell joins the one VSS port in metal and not through the substrate alone.

A join is refused before anything is drawn when the route's jog cannot hold a via, when the joined ports are not the two legs of one matched group of their cell (C1 and C2 of a pair, B1 and B2 of a two-resistor array), or when another group of the end cell would be loaded unequally. The last rule asks that the pins of every leg of a group stand at the same x as those of the other legs and mirror the pins of another leg about the route's centre line. It refuses the quad from the left, because LOP faces the jog column and LON does not. A first draft without it put 6.02 fF on LOP against 5.49 fF on LON (9.5 %), which the leg check caught.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Range
     - Notes
   * - route
     - a diff_route of the table
     - Its legs become P and N
   * - left, right
     - cells of the table that hold devices
     - Not a ring, a route or another join
   * - left_ports, right_ports
     - two ports of that cell
     - The two legs of one matched group, the first above the second; VSS is never joined
   * - ring_width_um
     - 0.3 um to 10 um, in 10 nm steps
     - Width of the outer ptap ring, 1.5 um outside the cells' outermost implant

joined_rsil_route_m2_pair joins Metal3 and Metal4 ports to a Metal2 route 0.3 um wide, so it holds jogs on both sides and a Metal3 landing grown to 0.48 um by 0.3 um between Via2 and Via3.

The ports are P and N, labelled on the route's legs at its left end, every other port of the left cell with the prefix L\_, every other port of the right cell with the prefix R\_, and VSS on the outer ring. The netlist repeats the end cells' devices with their nets renamed in the same way. The record's leg groups are P and N of the route and the end cells' groups that hold an unjoined port, renamed.

Each wire that crosses an inner ring is written into that ring's record as a passage, with its net, metal and box. The ring check lets that wire through and nothing else (Section 6.1).

5 Current mirror
================

hv_mirror draws an NMOS or PMOS current mirror from single fingers of the kit's nmosHV or pmosHV PCell (ng = 1), modelled as sg13_hv_nmos and sg13_hv_pmos. Each branch is a number of equal fingers, and the first branch is the diode-connected reference. All fingers share one row and are drawn the same way round, source on the left. The left half of the row holds half the fingers of every branch, each finger going to the branch that lags furthest behind its share, and the right half is the mirror image of the left. Every branch therefore has its centroid at the row centre. One or two dummy fingers stand at each end with gate, drain and source tied to the rail, so they are off, and LVS drops them as shorted devices.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Parameter
     - Range
     - Notes
   * - device
     - nmos or pmos
     - sg13_hv_nmos on a VSS rail or sg13_hv_pmos on a VDD rail
   * - branches
     - 2 to 4 branches, each 2 to 16 fingers, even
     - Fingers per branch, reference first. An even count puts half of each branch in each half of the row.
   * - width_um
     - 0.3 um to 10 um
     - Width of one finger, on the 5 nm grid
   * - length_um
     - 0.45 um to 10 um (nmos), 0.4 um to 10 um (pmos)
     - Gate length, on the 5 nm grid
   * - dummies
     - 1 or 2
     - Dummy fingers at each end of the row
   * - ring_width_um
     - 0.3 um to 10 um
     - Width of each tap ring
   * - own_sources
     - a list of branch names, possibly empty
     - Branches whose sources leave on their own track and port (S followed by the branch name, as SOUT1) instead of the rail. Dummies stay on the rail.

The least length of each device and the width and length limits are the kit's PCell limits (nmosHV_minL, pmosHV_minL, minW, maxW and maxL in sg13g2_tech_mod.json). LVS merges the parallel fingers of a branch and compares sizes within 1 %, so a dropped finger is caught only while every finger is over 2 % of its branch. The cap of 16 fingers keeps each finger at 6.25 % of its branch or more.

The fingers stand 0.6 um apart, Activ to Activ. Each source and drain column carries a 0.3 um Metal1 strap down to horizontal Metal2 tracks below the row, with two Via1 where it meets its own track. The source rail is the nearest track, so the source wiring of every finger is short and alike, and one 0.8 um track for each branch follows below it. The rail track runs across both sides of the ring and is tied to it there. Each gate is extended above Activ to a row of contacts 0.25 um above the Activ edge, which keeps its Metal1 pad 0.2 um clear of the source and drain Metal1. One Metal2 gate line joins the pads of all branches through Via1, and a Metal3 strap at the left end ties it to the REF track. One ThickGateOx region covers every finger and gate contact, and a PMOS row also lies in one pSD region.

An NMOS mirror sits in a ptap ring on VSS. A PMOS mirror sits in an ntap ring on VDD whose NWell fills the whole interior, so every finger's bulk is VDD. A ptap ring on VSS stands 1.5 um outside that well. A source or drain forward-biased into the well injects holes into the substrate through the parasitic vertical pnp, and the ring collects them in the cell, before they can lift the substrate under the n+ of a neighbouring cell.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Function
   * - REF
     - Metal2
     - Reference drain, gate of every branch, left edge
   * - OUT1 to OUT3
     - Metal2
     - Drain of each output branch, left edge
   * - VSS
     - Metal1
     - NMOS source rail and ring, or the outer ptap ring of a PMOS mirror
   * - VDD
     - Metal1
     - PMOS source rail and ntap ring

The netlist holds one sg13_hv_nmos or sg13_hv_pmos line for each finger, dummies included, with w, l and ng = 1 and no multiplier. The JSON record gives the row (R for the reference, 1 to 3 for the outputs, d for a dummy), the centroid slot of each branch beside the row centre, the finger counts and ratio, the dummies and the least finger fraction of any branch.

Both listed cells passed `signoff run signoff/mixer.toml --only drc,lvs,pex`. Eight more cells at the ends of the ranges were built from a separate table and passed drc, lvs and pex once outside CI: both devices at 0.3 um width, least length, one dummy and a 0.3 um ring with two branches of 2 fingers; both at 10 um by 10 um with 2 dummies, a 10 um ring and four branches (16 fingers each for nmos, 16, 2, 16, 2 for pmos); 2, 16 and 4 fingers of 0.3 um by 10 um (nmos); 16 and 2 fingers of 10 um by 0.4 um (pmos); and sizes off the 10 nm grid (0.305 um by 0.455 um, 2.345 um by 0.405 um).

5.1 Transistor array
--------------------

mos_array draws sg13_hv NMOS devices of many units as one two-dimensional common-centroid array, with dummies, substrate strips and its own ptap ring. It holds the mixer core's tails on vbn (MT1, MT2 and MT3) with the bias diode MNB, and the replica mirror MNR of the bias block. A unit is one nmosHV PCell of several gate fingers, modelled as sg13_hv_nmos with w the unit's total width and ng its fingers. All units of a branch are equal, and all share one finger width and one gate length.

In the diode mode the first branch is the reference (REF), its drain is strapped to the gate lines, and the other branches are OUT1 to OUT3. Without the diode every branch is an output (OUT1 to OUT4) and the gate lines are brought out as the port G.

The parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Parameter
     - Range
     - Notes
   * - device
     - nmos
     - A PMOS array of 10 um / 10 um units did not finish its extraction in an earlier probe, so pmos is refused.
   * - diode
     - true or false
     - The first branch is the diode-connected reference, or every branch is an output and G is a port
   * - branches
     - 2 to 4 branches with the diode, 1 to 4 without, each 2 to 49 units and a multiple of rows. REF may instead be an even number of units below rows.
     - Units of each branch, reference first
   * - unit_fingers
     - 2 to 8 for each branch, even, each a multiple of the least
     - Gate fingers of one unit. An even count puts a source at both ends of the unit.
   * - width_um
     - 0.3 um to 10 um
     - Width of one gate finger, on the 5 nm grid
   * - length_um
     - 0.45 um to 10 um
     - Gate length, on the 5 nm grid
   * - rows
     - 2 to 8, even
     - Rows of units, drawn in pairs
   * - dummies
     - 1 or 2
     - Dummy units at each end of every row
   * - ring_width_um
     - 0.3 um to 10 um
     - Width of the ptap ring

Four rules join the parameters. The gate fingers of all branches add up to at most 164, the count of tail_array_core, which is the largest array proven. Every row holds the same number of units of each branch, except a reference of fewer units than rows, which stands as one unit in each of its middle rows. Only one branch outside the matched pair may have an odd number of units a row, since that branch takes the row's centre, and such a reference counts as odd.

LVS merges the units of a branch and compares sizes within 1 %, so a dropped unit is caught only while it is over 2 % of its branch. A branch of 50 units or more is therefore refused. The width and length limits are the kit's PCell limits, as for hv_mirror.

5.1.1 Placement
~~~~~~~~~~~~~~~

A slot is the width of the unit with the fewest fingers, and a unit of k times as many fingers takes k slots. The units of a row abut on their outer source columns, so a row is one continuous Activ strip with a uniform gate pitch (2.38 um at a 2 um gate length), and the slot pitch is the least unit's fingers times that pitch. Each row is a left half, one centre unit and the left half mirrored. OUT1 and OUT2 form the matched pair when they have the same units and fingers, and the mirror then exchanges them, so an OUT1 unit in the left half faces an OUT2 unit at the same distance right of the centre. Every second row is the row below with OUT1 and OUT2 exchanged, which makes row R - 1 - r the point image of row r. Every branch therefore has its centroid at the array centre in x and in y. The left half interleaves the branches in proportion to their units, with the pair's units alternating.

The rows stand in pairs, back to back. The upper row of each pair is placed mirrored about x, so both rows turn their gate contacts towards one shared gate line between them, and a substrate strip separates one pair from the next. Row R - 1 - r is therefore also the mirror image of row r in its drawing.

A reference with fewer units than rows stands at the centre of the middle rows, one unit a row. In every other row its slots are filled with dummies, so every row keeps the same width and every unit the same neighbours. The reference then has its centroid at the array centre as well.

The rows of tail_array_core are listed in the following table, bottom row first (d a dummy, R the reference, 1 to 3 the outputs, each letter one unit of two fingers).

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Units, left to right
   * - 0
     - d 1 3 2 3 1 3 2 3 1 3 d 3 2 3 1 3 2 3 1 3 2 d
   * - 1
     - d 2 3 1 3 2 3 1 3 2 3 R 3 1 3 2 3 1 3 2 3 1 d
   * - 2
     - d 1 3 2 3 1 3 2 3 1 3 R 3 2 3 1 3 2 3 1 3 2 d
   * - 3
     - d 2 3 1 3 2 3 1 3 2 3 d 3 1 3 2 3 1 3 2 3 1 d

MT3 is drawn as 40 units of two fingers, so that each of the four rows holds an even number of its units (ten) and the reference can take the centre. Every OUT1 and OUT2 unit stands between two OUT3 units, or between an OUT3 unit and the end dummy. The environment of an OUT2 unit is the mirror image of that of an OUT1 unit, and each unit is itself symmetric (source, drain, source), so both see the same neighbours. Each column alternates OUT1 and OUT2 from row to row. The JSON record gives every row, the rows that hold the reference, the slots a row, the centroid of each branch from the array centre in slots and rows, and the least unit fraction.

No dummy row is drawn above or below the array. Every row holds the same share of every output branch, so an effect that reaches only the outer rows changes all outputs by the same fraction. The reference, held in the middle rows, is spared that effect. The end dummies share their outer source with the first unit, so every active finger lies at least one dummy unit inside the end of its Activ strip.

5.1.2 Wiring
~~~~~~~~~~~~

Each row is divided along its height. The drain tracks run in Metal2 over the Activ, beginning at the row's outer edge, and the source stubs take the rest of the height up to the edge that faces the gate line. Where the tracks do not fit over the Activ (narrow fingers), they continue beyond its outer edge, and the drain straps in Metal1 reach down to them. A source stub keeps at least 0.5 um of Metal2 (M2.d).

Every source column carries a 0.3 um Metal1 strap over the Activ with a column of Via1, a Metal2 stub and a column of Via2 up to a Metal3 rail. One rail covers the source stubs and the gate line of each pair of rows. The source current of each unit therefore rises through columns of vias in parallel to a rail directly above it, and every unit has the same source wiring. The rails join a 6 um VSS ladder on each side of the array, and the ladders join a Metal3 rung over the ring's bottom side, which carries the VSS pin and is tied to the ring through Via1 and Via2. The rails, ladders, rung and stubs are symmetric about the array's vertical centre line, and OUT1 and OUT2 exchange under that mirror, so the source network gives both the same source potential. No Metal3 is drawn over the drain tracks, which keeps the tail nodes free of capacitance to the rail.

Every drain column carries a 0.3 um Metal1 strap with two Via1 where it crosses its branch's track. The pair's two tracks lie nearest the outer edge and change places in every second row, so each of OUT1 and OUT2 has the outer track in half its rows. Each track runs to its branch's 3 um Metal3 trunk, OUT1 on the left side of the array and OUT2 on the right at the same distance, so the pair's tracks in a row are of equal length and their trunks are mirror images. The other outputs take trunks beyond OUT2, and without a matched pair every output trunk stands on the right. Each trunk ends in its port pin at the top of the cell. A middle-row reference has its track in every row, and the track is drawn only in the rows that hold its units.

Each gate finger is extended beyond the Activ to a contact row, a Metal1 pad and a Via1 row, as in hv_mirror. The two rows of a pair stand 2 um apart, Activ to Activ, and one Metal2 gate line 1.1 um wide joins the Via1 rows of both. The pads of both rows face each other across the gate line, 0.7 um high and as long as the gate or, for a dummy, longer. A pad therefore ends 0.89 um beyond its Activ edge, 10 nm short of hv_mirror's, which leaves the 0.22 um that M1.e asks beside a line over 0.3 um wide for a run of more than 1 um. A dummy's gate pad runs to the dummy's own drain column, which rises to the rail, since its outer sources are shared with the next unit. The gate lines of all pairs run to one 3 um Metal3 gate strap outside OUT1. In the diode mode the REF tracks run to the same strap, which carries the REF pin. Without the diode the strap carries the G pin.

Between neighbouring pairs a ptap strip of 0.5 um joins the ring's left and right sides in Metal1, 0.5 um clear of the thick oxide and the tracks (TGO.b). It keeps every unit within the 20 um of a substrate tie that LU.b allows. One ThickGateOx region covers each pair of rows with its gate contacts.

The DC current limits of the kit's metals are given in the SG13G2 process specification (Rev. 1.2, Section 2.15, Maximum Current Densities, for 11 years at 105 C). The figures that size the array are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layer
     - Limit
     - Condition
   * - Metal1
     - 0.36 mA
     - line 0.16 um to 0.36 um wide
   * - Metal2, Metal3
     - 2 mA/um
     - line over 0.3 um wide
   * - Via1, Via2
     - 0.4 mA a via
     -
   * - Cont
     - 0.3 mA a contact
     -

Every branch is rated at 5 mA and VSS at 12 mA, which covers the core's tails (OUT1 and OUT2 up to 3 mA each, OUT3 up to 5 mA). The widths that follow are listed in the following table, with the figures of tail_array_core.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Wire
     - Drawn
     - Limit and load in tail_array_core
   * - Drain track, one a row and branch
     - Metal2, the row's share of 5 mA at 2 mA/um, at least 0.8 um
     - OUT1 to OUT3 0.8 um, 1.6 mA, against 1.25 mA. REF 1.25 um, 2.5 mA, against 2.5 mA (two rows).
   * - Track to trunk
     - Via2 array in the 3 um by track crossing
     - 14 Via2, 5.6 mA, against 1.25 mA
   * - Output and gate trunk
     - Metal3, 3 um
     - 6 mA, against 5 mA
   * - VSS rail, one a pair of rows
     - Metal3, over both rows' source stubs and the gate line
     - 10.7 um, 21.4 mA, against 6 mA
   * - VSS ladder, each side
     - Metal3, 6 um
     - 12 mA, against 6 mA
   * - VSS rung
     - Metal3, 5 um inside the ring and the ring width over it
     - 12 mA, against 6 mA each way from the centre
   * - Drain strap of a column
     - Metal1, 0.3 um, two Via1 at the track
     - 0.36 mA, against 0.25 mA (the one drain column of an OUT1 unit at 5 mA)

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Function
   * - REF
     - Metal3
     - Reference drain and every gate line, diode mode, top of the gate strap
   * - OUT1 to OUT4
     - Metal3
     - Drain of each output branch, top of its trunk
   * - G
     - Metal3
     - Every gate line, without the diode, top of the gate strap
   * - VSS
     - Metal3
     - Rung over the ring's bottom side: sources, dummies, strips and ring

The netlist holds one sg13_hv_nmos line for each unit, dummies included, with w the unit's width, l and ng, and no multiplier. A dummy takes the fewest fingers of any unit and has every terminal on VSS, so LVS drops it as a shorted device. The JSON record also gives the matched pair, the track widths, the trunks on each side and the ratings.

5.1.3 Listed cells
~~~~~~~~~~~~~~~~~~

The boxes of the listed arrays are given in the following table, from the GDS that `make` wrote on the commit before the paired rows and on the commit that draws them. The earlier layout drew every row apart with its tracks beside the Activ and its units 0.6 um apart.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Cell
     - Box, earlier layout
     - Box, this layout
   * - tail_array_core
     - 278.4 um by 50.4 um, 14019 um2
     - 145.4 um by 60.1 um, 8743 um2
   * - mos_array_mnr
     - 66.6 um by 39.9 um, 2656 um2
     - 61.2 um by 35.6 um, 2179 um2
   * - mos_array_min_r10
     - 62.9 um by 42.0 um, 2640 um2
     - 57.5 um by 40.6 um, 2333 um2
   * - mos_array_max_r0p3
     - 285.5 um by 60.3 um, 17205 um2 (8 reference units)
     - 275.6 um by 48.5 um, 13357 um2 (6 reference units)

tail_array_core holds 3280 um2 of gate in 8743 um2, and at 145.4 um it is narrower than the rows of HBT and resistor cells above it. mos_array_mnr keeps its ports and stays inside its earlier box, since mixer_bias places it as drawn. In `signoff run signoff/mixer.toml --only drc,lvs,pex` on the commit that draws the paired rows, all four cells passed drc, lvs and pex (drc 51 s, lvs 21 s, pex 35 s for all 47 cells). pex gave tail_array_core 814.7 fF of wiring with parasitics "c".

The operating point of the extracted tail array that was run outside CI on the earlier layout has not been repeated on this one.

6 Ring, pin and metal space checks
==================================

6.1 Ring check
--------------

flowquad/ring_check.py reads each cell's JSON record and GDS, and holds every recorded ring to full coverage of its band, the area between the inner box and the inner box grown by the ring width. A ptap ring must be covered by Activ, pSD and Metal1, and an ntap ring by Activ, NWell and Metal1, each flattened over the whole cell. A missing piece on the bottom or top side is reported by its length in x, and one on the left or right side by its length in y. The largest piece is the ring's gap.

Every ring must also enclose the rest of its cell. A shape of the flattened cell, on any layer and in any subcell, crosses a ring when it touches or passes the ring's inner edge and is not the ring's own. Port pins and labels are judged like any other shape. The ring's own shapes are the following:

* Activ, Cont and Metal1 lying in the band, with Metal1 pins and labels.
* pSD of a ptap ring lying in the band grown by 0.03 um on both edges.
* NWell of an ntap ring lying inside its outer edge grown by 0.24 um, because the well that the ring contacts may fill the ring (hv_mirror).
* Ties, which are metal inside the ring's outer edge that touches the ring's metal, or reaches it through a via cut lying in the band (shields of the resistor arrays, rail of hv_mirror, shield planes of diff_route).

A Metal1 shape that touches the ring's Metal1 is taken as a tie, so a short of a signal to the ring is left to LVS. Its Activ or implant still crosses the ring.

A ring's record may list passages, each a net, a metal from Metal2 to Metal5 and a box. The box must run across one side of the ring, from outside its outer edge to inside its inner edge, and within the length of that side. A passage admits one drawn box on its metal that equals its box to the nanometre, and nothing else, so a box grown around a wire lets the wire through no more than before. The net is written for the reader and is not traced, since LVS judges nets. joined_route writes a passage for each wire that it draws across an inner ring.

The outermost ring of a cell judges every other shape. A ring that lies inside the inner edge of another ring judges only the shapes that reach its outer edge, less the shapes of the rings around it. A shape in the space between two rings is therefore judged by the outer ring alone. Two rings side by side with no ring around them each cross the other. A record with no ring is listed as not judged and leaves the exit status at 0. Each crossing ring names its furthest shape by layer, box in um and distance past the inner edge. The last lines of the report name the widest gap and the furthest crossing over all records. `make rings` runs the check on every cell of the table and is part of `make test`. On the 37 cells of layout/cells.toml it judged 51 rings, and all were closed with nothing crossing (`make rings`, on the commit that lists the range ends). With the four transistor arrays added, it judged 55 rings on 41 cells, all closed with nothing crossing (`make rings`, on the commit that adds mos_array).

The exit status is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every recorded ring is closed on every layer and nothing crosses it
   * - 1
     - At least one ring has a gap or is crossed
   * - 2
     - A record or GDS is missing or unreadable, a record lacks its rings, or a ring's layer has no shape at all

6.2 Pin check
-------------

flowquad/pin_check.py reads each cell's GDS, its pin list (build/pins/CELL.pins) and its netlist, and holds them to one set of ports. Port shapes and labels are taken from the top cell alone, so the labelled pins of the kit's devices inside it are not ports. A port shape is a box on a metal's pin purpose (datatype 2) with exactly one label on the same metal's text purpose (datatype 25) inside it, the edges included. Every port shape must have a width and height above zero and be covered by the metal's drawing purpose, whose shapes may lie in any cell below the top. A label outside every port shape is refused, unless the cell's JSON record declares it under net_labels with its net, metal and place to the nanometre. A declared label must lie on its metal's drawing, must not name a port of the .subckt, and must be in the top cell. A cell without a record may carry no such label. The bias block labels its inner nets this way (bias block datasheet, Section 3).

The port shapes must equal the pin list entry for entry, in name, layer and box to the nanometre, and their names must equal the ports of the cell's .subckt line in any order. A net can have several port shapes, as the two ends of each leg of a diff_route do, and each of them is listed.

The exit status of ``python -m flowquad.pin_check CELL... [--build DIR]`` is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every port shape agrees with the pin list and the netlist
   * - 1
     - A port is missing, moved, unlabelled, without metal, of zero width or height, or not in all three files
   * - 2
     - A GDS, pin list or netlist is missing or unreadable, a pin list line is garbled, or the netlist has no .subckt line for the cell

`make pins` runs it on every cell of the table. On the 37 cells of the table it read 203 port shapes of 189 ports, all in agreement (`make -o .venv/ready pins`, on the commit that lists the range ends). With the four transistor arrays added, it read 217 port shapes of 203 ports on 41 cells, all in agreement (`make pins`, on the commit that adds mos_array). The pin check is not part of `make test`, since tests/test_pin_check.py calls it directly on the built cells and on altered copies.

6.3 Metal space check
---------------------

flowquad/metal_space.py holds each cell's GDS, flattened, to the wide-line space rules of Metal1 to Metal5, with the values of the kit's rule table (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json under $PDK_ROOT/ihp-sg13g2). The rules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Rule
     - Beside a line wider than
     - Over a run longer than
     - Least space
   * - M1.e
     - 0.3 um
     - 1.0 um
     - 0.22 um
   * - M1.f
     - 10 um
     - 10 um
     - 0.6 um
   * - M2.e to M5.e (Mn.e)
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - M2.f to M5.f (Mn.f)
     - 10 um
     - 10 um
     - 0.6 um

The kit's deck checks each of these rules as the separation of a metal from its own wide part. The metal's edge along a wide line shields the wide edge beneath it, so the deck reports a narrow line beside a wide one but never two wide lines face to face, and signoff's drc, which runs that deck, passes them. The check takes every space or notch of the merged metal under the rule's value between two parallel edges, and marks the part of it that faces a line wider than the rule's width, found by shrinking and growing the metal by half that width. The marks of each cell and rule are merged, and a merged mark that runs longer than the rule's run along its edges is a fault. A jog in an edge therefore does not cut a run in two. A line that is wide over two stretches with a narrow stretch between them, beside a narrow line, gives two runs, and marks that meet only at a corner stay apart. Each failing rule of a cell is reported with its count of merged marks, its least space and up to three places in um, and the last line names the failing cells. A shape that is not Manhattan is refused, since runs are taken along x or y, and so is any shape on a metal's mask, filler or slit purpose, which the project does not draw.

The exit status of ``python -m flowquad.metal_space CELL... [--gds-dir DIR]`` is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every space of every cell meets the ten rules
   * - 1
     - At least one space is under a rule's value
   * - 2
     - A GDS is missing or unreadable, has another top cell or a database unit other than 1 nm, a metal holds a shape that is not Manhattan or one on its mask, filler or slit purpose, or PDK_ROOT or the kit's rule table is missing or lacks a finite value of 1 nm or more

`make spacing` runs it on every cell of the table and is part of `make test`. On the GDS that `make` wrote on commit 030216b, whose pads ended 0.9 um beyond the Activ and stood 0.2 um apart, the check as it stands after its review (design review record, Section 9) found the M1.e faults listed in the following table, the same cells and counts that a report against that commit gave. With the pads shortened, `make spacing` passed all 47 cells, on commit a35f47d and again after the review.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - M1.e faults
     - Least space
   * - mixer_bias (mos_array_mnr as its replica)
     - 12
     - 0.2 um
   * - mos_array_max_r0p3
     - 88
     - 0.2 um
   * - mos_array_min_r10 (dummy pads only)
     - 4
     - 0.2 um
   * - mos_array_mnr
     - 12
     - 0.2 um
   * - tail_array_core
     - 88
     - 0.2 um

7 Leg check
===========

flowquad/leg_check.py holds the differential legs of a cell equal in wiring R and in C within 2 %. Each cell's JSON record names its groups of legs by port (C1 and C2 of a pair, OUTP and OUTN of the quad, A1 and B1 for the first resistor of an array, P and N of a route). A leg is its port nets and every net that a resistor strip joins to them, so the leg of a resistor is the whole chain. The C of a leg is the sum of every capacitance with at least one end on its nets, to ground and to other nets, in the netlist that `signoff extract` writes with parasitics "rc". The R of a leg is the sum over its nets of the wiring resistance between the net's ports and its device terminals. A net with no port, as between two strips, is taken between its two device terminals, and a net with no device, as a route, between its two pins. The metal of each device's own cell is counted as ideal, so R is the wiring that the primitive draws, and resistor bodies are left out.

R comes from Magic's netlist where Magic gives every net of the leg a resistance. Magic gives the wires of an npn13G2 none, and none to a route, which holds no device, so for hbt_pair, quad and diff_route R comes from the project's trace. The trace takes each net's shapes from klayout.db, cuts each metal into cells of at most 0.2 um on every shape edge, joins neighbouring cells by the kit's sheet resistance, and joins the metals through each via cut by the kit's resistance per via, scaled by the cut's area. The sheet and via values are read from the kit's ITF file (Metal1 0.110 ohm, Metal2 to Metal5 0.088 ohm a square, 9 ohm a via). The network is solved with the ports at one potential and the device terminals at another.

A group passes when every leg has an R over 1 uohm and a C over zero, all its R come from one source, and the largest R and the largest C of the group are no more than 2 % above the least. A leg whose ports are not joined in the GDS, whose strips reach the port of another leg, or whose terminals touch fails. `make legs` runs the check on every cell of the table, and ``tests/test_legs_built.py`` runs it group by group in `make test`, with the groups that miss listed as expected failures.

The exit status is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every group of every named cell is matched
   * - 1
     - At least one group misses, or has a zero or missing R or C
   * - 2
     - A record, GDS, template record, ITF file or extracted netlist is missing or unreadable, a line of the netlist cannot be read, or a net has no defined R

The trace was compared with hand counts. A straight Metal3 wire of 96 squares between its pins gives 8.448 ohm within 0.5 %, a wire of 17.5 squares of Metal2, one Via2 and 17.5 squares of Metal3 gives 12.08 ohm and a little more within 2 %, and both legs of diff_route_m3_l100 give the Metal3 sheet resistance times the 99 squares between the pins within 1 %. On the net between two strips of rppd_array_2x8_w0p5, before the arrays were shielded, the trace gave 27.9 ohm, and a hand count of two single Via1 (9 ohm each), two pairs of Via2 (4.5 ohm each), two Metal2 taps of 2.9 squares and 4.5 squares of Metal3 gives 27.9 ohm. Magic gave that net 58 ohm. Over the arrays, Magic's R of a leg is 1.4 to 2.1 times the trace, and both give equal legs. The check judges the arrays on Magic's R, as the plan asks, and the cause of the difference has not been found.

The figures of every listed cell with legs are listed in the following table, from `make legs` on commit 22c9edd. R and C are the least and the largest of the group's legs, and the spreads are the largest over the least, less one.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 16 16 12 12

   * - Cell
     - Group
     - R from
     - R
     - C
     - R spread
     - C spread
   * - hbt_pair_shared_nx4
     - collector
     - trace
     - 7.27 ohm
     - 10.88 to 10.91 fF
     - 0.00 %
     - 0.21 %
   * - hbt_pair_shared_nx4
     - base
     - trace
     - 19.09 ohm
     - 10.32 to 10.33 fF
     - 0.00 %
     - 0.04 %
   * - hbt_pair_split_nx2
     - collector
     - trace
     - 7.30 ohm
     - 10.68 to 10.72 fF
     - 0.00 %
     - 0.35 %
   * - hbt_pair_split_nx2
     - base
     - trace
     - 19.22 ohm
     - 9.39 to 9.39 fF
     - 0.00 %
     - 0.00 %
   * - hbt_pair_split_nx2
     - emitter
     - trace
     - 3.76 ohm
     - 12.29 to 12.30 fF
     - 0.00 %
     - 0.09 %
   * - hbt_pair_split_nx2_x4
     - collector
     - trace
     - 4.28 ohm
     - 15.47 to 15.51 fF
     - 0.00 %
     - 0.25 %
   * - hbt_pair_split_nx2_x4
     - base
     - trace
     - 11.04 ohm
     - 15.05 to 15.05 fF
     - 0.00 %
     - 0.00 %
   * - hbt_pair_split_nx2_x4
     - emitter
     - trace
     - 2.30 ohm
     - 19.27 to 19.28 fF
     - 0.00 %
     - 0.05 %
   * - quad_nx2
     - output
     - trace
     - 7.09 ohm
     - 7.54 to 7.56 fF
     - 0.00 %
     - 0.29 %
   * - quad_nx2
     - lo
     - trace
     - 18.50 ohm
     - 5.49 to 5.50 fF
     - 0.00 %
     - 0.18 %
   * - quad_nx2
     - emitter
     - trace
     - 2.83 ohm
     - 6.59 to 6.60 fF
     - 0.00 %
     - 0.02 %
   * - quad_nx4
     - output
     - trace
     - 7.15 ohm
     - 9.00 to 9.02 fF
     - 0.00 %
     - 0.16 %
   * - quad_nx4
     - lo
     - trace
     - 18.61 ohm
     - 7.29 to 7.29 fF
     - 0.00 %
     - 0.00 %
   * - quad_nx4
     - emitter
     - trace
     - 2.98 ohm
     - 8.94 to 8.94 fF
     - 0.00 %
     - 0.01 %
   * - rppd_array_4x2_w6
     - resistors
     - Magic
     - 13.96 ohm
     - 46.00 to 46.07 fF
     - 0.00 %
     - 0.14 %
   * - rppd_array_2x8_w0p5
     - resistors
     - Magic
     - 467.43 ohm
     - 31.18 to 31.22 fF
     - 0.00 %
     - 0.11 %
   * - rsil_array_2x2_w4
     - resistors
     - Magic
     - 14.47 ohm
     - 23.56 to 23.61 fF
     - 0.00 %
     - 0.20 %
   * - rsil_array_4x4_w0p5
     - resistors
     - Magic
     - 238.15 ohm
     - 25.88 to 25.93 fF
     - 0.00 %
     - 0.18 %
   * - guard_ring_ntap_around_pair
     - collector
     - trace
     - 7.30 ohm
     - 10.68 to 10.72 fF
     - 0.00 %
     - 0.35 %
   * - guard_ring_ntap_around_pair
     - base
     - trace
     - 19.22 ohm
     - 9.39 to 9.39 fF
     - 0.00 %
     - 0.00 %
   * - guard_ring_ntap_around_pair
     - emitter
     - trace
     - 3.76 ohm
     - 12.28 to 12.29 fF
     - 0.00 %
     - 0.09 %
   * - guard_ring_ptap_around_rsil
     - resistors
     - Magic
     - 14.47 ohm
     - 23.53 to 23.58 fF
     - 0.00 %
     - 0.20 %
   * - diff_route_m3_l100
     - signal
     - trace
     - 8.71 ohm
     - 31.98 to 31.98 fF
     - 0.00 %
     - 0.00 %
   * - diff_route_m2_l2_w0p2
     - signal
     - trace
     - 0.44 ohm
     - 0.96 to 0.96 fF
     - 0.00 %
     - 0.00 %
   * - joined_rsil_route_pair
     - route
     - Magic
     - 15.42 ohm
     - 69.35 to 69.42 fF
     - 0.00 %
     - 0.10 %
   * - joined_rsil_route_pair
     - left_resistors
     - Magic
     - 15.42 ohm
     - 69.35 to 69.42 fF
     - 0.00 %
     - 0.10 %
   * - joined_rsil_route_pair
     - right_base
     - trace
     - 19.09 ohm
     - 10.31 to 10.32 fF
     - 0.00 %
     - 0.04 %
   * - joined_rppd_route_pair
     - route
     - trace
     - 220.63 to 221.00 ohm
     - 81.39 to 81.46 fF
     - 0.17 %
     - 0.09 %
   * - joined_rppd_route_pair
     - left_resistors
     - trace
     - 220.63 to 221.00 ohm
     - 81.39 to 81.46 fF
     - 0.17 %
     - 0.09 %
   * - joined_rppd_route_pair
     - right_base
     - trace
     - 11.04 ohm
     - 15.04 to 15.04 fF
     - 0.00 %
     - 0.00 %
   * - joined_rppd_route_pair
     - right_emitter
     - trace
     - 2.30 ohm
     - 19.25 to 19.26 fF
     - 0.00 %
     - 0.05 %
   * - joined_rsil_route_m2_pair
     - route
     - Magic
     - 25.33 ohm
     - 45.17 to 45.25 fF
     - 0.00 %
     - 0.18 %
   * - joined_rsil_route_m2_pair
     - left_resistors
     - Magic
     - 25.33 ohm
     - 45.17 to 45.25 fF
     - 0.00 %
     - 0.18 %
   * - joined_rsil_route_m2_pair
     - right_base
     - trace
     - 19.22 ohm
     - 9.38 to 9.38 fF
     - 0.00 %
     - 0.00 %
   * - joined_rsil_route_m2_pair
     - right_emitter
     - trace
     - 3.76 ohm
     - 12.28 to 12.29 fF
     - 0.00 %
     - 0.09 %
   * - diff_route_m2_l20_w0p3
     - signal
     - trace
     - 5.57 ohm
     - 6.99 to 6.99 fF
     - 0.00 %
     - 0.00 %

Every one of the 24 groups passes. The eleven groups of the three joined cells and the group of diff_route_m2_l20_w0p3 were added later, from `make legs` on the commit that lists joined_rppd_route_pair with parasitics "c", and pass too. The route's leg in a joined cell is the route with the end cells' buses and, in the left array, the resistor chain, so its R and C include them. The shields and crossovers that bring the legs within 2 % were added after the first run of the check, which found the single-row HBT cells 12 % to 27 % apart in C and up to 46 % apart in R (the quad's emitters), and the arrays with four resistors 23 % to 29 % apart in C.

8 Listed cells and faults
=========================

The cells that signoff judges are listed in the following table, with their figures from `signoff run signoff/mixer.toml`.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Cell
     - Parameters
     - Area
   * - hbt_pair_shared_nx4
     - Nx 4, 2 per side, shared emitter, 1 um ring
     - 1256.1 um2
   * - hbt_pair_split_nx2
     - Nx 2, 2 per side, split emitters, 1 um ring
     - 1327.2 um2
   * - hbt_pair_split_nx2_x4
     - Nx 2, 4 per side, split emitters, 1 um ring
     - 1930.5 um2
   * - quad_nx2
     - Nx 2, 1 um ring
     - 1111.7 um2
   * - quad_nx4
     - Nx 4, 2 um ring
     - 1486.0 um2
   * - rppd_array_4x2_w6
     - 4 resistors, 2 strips of 6 um by 3 um, 1 dummy a side
     - 1936.4 um2
   * - rppd_array_2x8_w0p5
     - 2 resistors, 8 strips of 0.5 um by 0.5 um, 2 dummies, 0.3 um ring
     - 473.6 um2
   * - rsil_array_2x2_w4
     - 2 resistors, 2 strips of 4 um by 8 um, 1 dummy a side
     - 826.8 um2
   * - rsil_array_4x4_w0p5
     - 4 resistors, 4 strips of 0.5 um by 0.5 um, 2 dummies
     - 846.0 um2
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
     - 1299.8 um2
   * - diff_route_m3_l100
     - Metal3, 100 um by 1 um, 1 um apart, Metal2 and Metal4 planes
     - 1005.2 um2
   * - diff_route_m2_l2_w0p2
     - Metal2, 2 um by 0.2 um, 0.21 um apart, side shields only, 0.3 um ring
     - 20.0 um2
   * - hv_mirror_nmos_2_4
     - nmos, 2 and 4 fingers of 10 um by 2 um, 1 dummy a side
     - 721.2 um2
   * - hv_mirror_pmos_4_4_8
     - pmos, 4, 4 and 8 fingers of 4 um by 4 um, 2 dummies a side
     - 2527.6 um2
   * - joined_rsil_route_pair
     - rsil_array_2x2_w4 (B1, B2) through diff_route_m3_l100 to hbt_pair_shared_nx4 (C1, C2), 0.3 um ring
     - 7358.4 um2
   * - diff_route_m2_l20_w0p3
     - Metal2, 20 um by 0.3 um, 0.3 um apart, Metal1 plane
     - 148.2 um2
   * - joined_rppd_route_pair
     - rppd_array_2x8_w0p5 (B1, B2) through diff_route_m3_l100 to hbt_pair_split_nx2_x4 (C1, C2), 10 um ring
     - 13354.0 um2
   * - joined_rsil_route_m2_pair
     - rsil_array_2x2_w4 (B1, B2) through diff_route_m2_l20_w0p3 to hbt_pair_split_nx2 (C1, C2), 1 um ring
     - 4606.1 um2
   * - hbt_pair_shared_nx2_r10
     - Nx 2, 2 per side, shared emitter, 10 um ring
     - 2484.2 um2
   * - hbt_pair_split_nx10_x8_r0p3
     - Nx 10, 8 per side, split emitters, 0.3 um ring
     - 6976.6 um2
   * - quad_nx2_r10
     - Nx 2, 10 um ring
     - 2637.9 um2
   * - quad_nx10_r0p3
     - Nx 10, 0.3 um ring
     - 1987.4 um2
   * - rppd_array_2x2_w10_l50_r0p3
     - 2 resistors, 2 strips of 10 um by 50 um, 1 dummy a side, 0.3 um ring
     - 4550.2 um2
   * - rppd_array_2x2_w0p5_r10
     - 2 resistors, 2 strips of 0.5 um by 0.5 um, 1 dummy a side, 10 um ring
     - 1141.1 um2
   * - rsil_array_2x8_w10_l50_r0p3
     - 2 resistors, 8 strips of 10 um by 50 um, 2 dummies, 0.3 um ring
     - 14102 um2
   * - rsil_array_2x2_w0p5_r10
     - 2 resistors, 2 strips of 0.5 um by 0.5 um, 1 dummy a side, 10 um ring
     - 1134.1 um2
   * - guard_ring_ptap_w10_2x2
     - ptap, 10 um, inner box 2 um by 2 um
     - 486.6 um2
   * - guard_ring_ntap_w0p3_400x400
     - ntap, 0.3 um, inner box 400 um by 400 um
     - 160870 um2
   * - diff_route_m4_l2_w10_r10
     - Metal4, 2 um by 10 um, 3 um apart, Metal1, Metal2, Metal3 and Metal5 planes, 10 um ring
     - 1242.9 um2
   * - diff_route_m2_l1000_w0p2_r0p3
     - Metal2, 1000 um by 0.2 um, 0.21 um apart, side shields only, 0.3 um ring
     - 4301.4 um2
   * - hv_mirror_nmos_2_2_min_r10
     - nmos, 2 and 2 fingers of 0.3 um by 0.45 um, 2 dummies a side, 10 um ring
     - 1178.8 um2
   * - hv_mirror_pmos_2_2_min
     - pmos, 2 and 2 fingers of 0.3 um by 0.4 um, 1 dummy a side, 0.3 um ring
     - 302.2 um2
   * - hv_mirror_nmos_16x4_max
     - nmos, four branches of 16 fingers of 10 um by 10 um, 2 dummies a side, 0.3 um ring, parasitics "c"
     - 16447 um2
   * - hv_mirror_pmos_16x4_max
     - pmos, four branches of 16 fingers of 10 um by 10 um, 1 dummy a side, 0.3 um ring, parasitics "c"
     - 19161 um2
   * - tail_array_core
     - MNB, MT1, MT2 and MT3: 2, 20, 20 and 40 units of 2 fingers of 10 um by 2 um, diode, 4 rows, 1 dummy, 1 um ring
     - Section 5.1.3
   * - mos_array_mnr
     - MNR: 10 units of 2 fingers of 10 um by 2 um, no diode, 2 rows, 1 dummy, 1 um ring
     - Section 5.1.3
   * - mos_array_min_r10
     - 2 and 4 units of 2 fingers of 0.3 um by 0.45 um, diode, 2 rows, 2 dummies, 10 um ring
     - Section 5.1.3
   * - mos_array_max_r0p3
     - 6 units of 8 fingers and 48 units of 2 fingers of 1 um by 10 um, diode, 8 rows, 1 dummy, 0.3 um ring
     - Section 5.1.3

The sixteen cells from hbt_pair_shared_nx2_r10 to hv_mirror_pmos_16x4_max stand at the ends of every range that a primitive accepts, besides the sizes that the core uses: Nx 2 and 10, two and eight instances a side, rings of 0.3 um and 10 um, inner boxes of 2 um and 400 um, strips of 0.5 um to 10 um by 0.5 um to 50 um, two to eight strips, routes of 2 um to 1000 um and 0.2 um to 10 um on Metal2 and Metal4, and mirrors of 2 to 16 fingers a branch, two to four branches, 0.3 um to 10 um wide and from the least length of each device to 10 um. Each range end is met by one cell, not every combination of ends, and the widest rings stand on small cells, because Magic's resistance extraction time grows with the contact area of a ring. In one run outside CI the same joined cell took 8.6 s to extract with a 1 um ring and 9.6 min with a 10 um ring, while a 10 um ring on a small cell took 6 s to 21 s. The two largest mirrors took 291 s (nmos) and 208 s (pmos) to extract with parasitics "rc" in that run, and are listed with "c", since no check reads a mirror's wiring R. Every range end passes drc, lvs where the cell holds a device, and pex, and every leg group of the new cells is within 2 %, so no accepted value had to be refused.

The last four cells are the transistor arrays (Section 5.1). tail_array_core holds the core's tails and MNB at their sizes, and mos_array_mnr holds MNR (200 um / 2 um) for the bias block. mos_array_min_r10 and mos_array_max_r0p3 carry the other range ends together: 2 and 48 units, 2 and 8 fingers a unit, fingers of 0.3 um and 1 um wide, lengths of 0.45 um and 10 um, 2 and 8 rows, 1 and 2 dummies, and rings of 0.3 um and 10 um. A reference in the middle rows has its least end in tail_array_core (2 units in 4 rows) and its largest in mos_array_max_r0p3 (6 units in 8 rows). tail_array_core stands at the 10 um finger, at four branches and at the cap of 164 gate fingers, and mos_array_mnr at one branch without the diode. The extraction times of `signoff extract`, one cell at a time on a shared machine, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Gate fingers
     - Parasitics
     - Extraction
   * - tail_array_core
     - 184
     - c
     - 1.6 s
   * - mos_array_mnr
     - 28
     - rc
     - 1.7 s
   * - mos_array_min_r10
     - 28
     - rc
     - 18.0 s
   * - mos_array_max_r0p3
     - 192
     - rc
     - 7.8 s

The gate fingers include the dummies, and Magic writes one device for each. tail_array_core is extracted with C only, since it is simulated from its merged netlist. The tail array now lies below the 15000 um2 to 20000 um2 that the area budget holds for it.

Eight planted faults guard these primitives. guard_ring_gap cuts a 1 um gap into the bottom side of every ring, which keeps DRC and LVS clean, and is caught by `make rings`. ring_crosses_bus moves the bottom side of the ring around the HBT rows up by 3 um, in the drawing and the record alike, so the ring stays closed and crosses the lowest track. `make rings` catches it ("crossed: Metal4", 1.5 um past the inner edge in quad_nx2 and quad_nx4). resistor_spacing_cut places the strips 0.6 um apart and is caught by DRC of rppd_array_4x2_w6 (pSD.b). mirror_finger_dropped leaves the first OUT1 finger of hv_mirror_nmos_2_4 out of the layout and keeps its netlist line, and is caught by LVS (OUT1 is 40 um wide in the schematic and 30 um in the layout). The same patch on an output branch at the cap of 16 fingers of 1 um was caught by LVS as well (16 um against 15 um), in one run outside CI. array_strip_shields_removed leaves out the Metal2 shields between neighbouring strips of every resistor array; DRC and LVS stay clean and `make legs` catches it (`signoff run signoff/mixer.toml --only faults` caught all five layout faults in its last run); in one run of `make legs` on a patched copy outside CI the legs of rsil_array_4x4_w0p5 came out 5.27 % apart in C (limit 2 %). joined_route_via_dropped leaves out the via stack where the P leg of joined_rsil_route_pair meets the pair's C1 track, so the route and the collectors of side 1 are drawn apart while the netlist joins them. `signoff extract` of a patched copy outside CI failed the match ("in the layout, port P lacks 1 npn13g2 collector"), and the entry names lvs of that cell. tail_finger_dropped leaves the first OUT3 unit of tail_array_core (one PCell of two 10 um fingers, 20 um of the 800 um of MT3) out of the layout and keeps its straps and its netlist line. On a patched copy outside CI, `signoff run signoff/mixer.toml --only lvs` caught it ("XM3_1 is sg13_hv_nmos W=800 L=2 in the schematic and W=780 L=2 in the layout"), while the unpatched cell passed lvs. array_gate_pads_close ends the gate pads of mos_array 0.9 um beyond the Activ, as hv_mirror's do, so the pads of a pair stand 0.2 um apart. signoff's drc passes it, and `make spacing CELLS=mos_array_min_r10` catches it ("break M1.e", four dummy pads). In `signoff run signoff/mixer.toml` on commit a35f47d, held to four cores, the faults check caught all eleven faults in 588 s.
