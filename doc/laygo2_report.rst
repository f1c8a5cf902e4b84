==========================
laygo2 on SG13G2: a report
==========================

The primitives hbt_pair, quad, rppd_array, rsil_array, guard_ring, hv_mirror and diff_route are drawn with laygo2 0.6.9 on templates made from the kit's SG13_dev PCells. This report records which laygo2 operations ran on SG13G2 and which parts fell back to klayout.db or project code, each with a command that shows it.

1 Operations
============

The operations used by the primitives are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Operation
     - Result
     - Notes
   * - ``NativeInstanceTemplate`` from a record of box and pins
     - ran
     - flowquad/tech.py reads build/templates/templates.json, which the KLayout script writes from each PCell.
   * - ``Design.place`` of npn13G2 devices, transforms R0, MY, MX and R180
     - ran
     - The HBT cells place each device on the 5 nm grid at its corner, in two rows about the track channel. laygo2 turns an instance about its origin, so a device mirrored left to right is placed by its right edge and one of the flipped upper row by its top edge.
   * - ``Design.place`` of via stacks on a 5 nm grid
     - ran
     - The pin stacks (Via1, Via2) sit on the PCell pin shapes, which are not on any routing track.
   * - ``RoutingGrid`` with per-track widths and a via map
     - ran
     - Vertical Metal3 taps, horizontal Metal4 buses. The via map is a ``CircularMappingArray`` that gives a 2x2 Via3 to collector and emitter tracks and a single Via3 to base tracks.
   * - ``Design.route`` with ``via_tag``
     - ran
     - Each tap runs from its pin row to its track with a via at the track end only. The vertical legs of each crossover and the LO straps of the quad are routed the same way.
   * - ``Rect`` for the horizontal runs of a crossover
     - ran
     - A crossover's Metal3 run lies between two tracks and is no track of the routing grid, so it is a ``Rect``.
   * - ``Pin`` and ``Rect`` objects
     - ran
     - Port pins on the Metal4 buses, the Metal2 patches and the substrate ring.
   * - ``PlacementGrid`` for resistor strips
     - ran
     - rppd_array and rsil_array place one straight strip template per grid step, the pitch being the strip width and 1 um.
   * - ``Rect`` for the resistor tracks, taps and vias
     - ran
     - The tracks of an array differ in span and height, so each is given a level by the project's own nesting (a track's level is the number of tracks nested inside it) and drawn as a ``Rect``, not routed on a ``RoutingGrid``, with a VSS shield track on each side. Via1 and Via2 arrays and the Metal2 shields between strips are ``Rect`` objects too.
   * - ``Rect`` and ``Pin`` for the guard ring
     - ran
     - guard_ring draws Activ, Metal1, Cont and pSD or NWell as ``Rect`` objects and its port as a ``Pin``. A ring that encloses another cell is appended to that cell's own ``Design``, so both are written as one top cell.
   * - ``PlacementGrid`` for MOS fingers
     - ran
     - hv_mirror places one single-finger nmosHV or pmosHV template per grid step. Its straps, tracks, gate line, ThickGateOx and pSD regions and its rings are ``Rect`` objects, because every finger column carries the same short strap and no routing grid is needed.
   * - ``Rect`` and ``Pin`` for the differential route
     - ran
     - diff_route places no template. Its wires, shields, walls, stitching vias and planes are ``Rect`` objects, drawn once for the upper half and reflected about the centre line by project code, so both legs are exact mirror images.
   * - Kit PCells
     - fell back
     - The PCells are Python code of KLayout's PCell library and run only in KLayout. flowquad/kit_templates.py runs them in ``klayout -zz -r`` and writes static cells and their record. The kit's resistor pins carry no label, so the lower head of each strip is recorded as PLUS and the upper one as MINUS. The nmosHV and pmosHV PCells label no pin either, and their two Metal1 pins are recorded as S (left) and D (right), with G on GatPoly.
   * - GDS export
     - fell back
     - laygo2's ``interface.gdspy.export`` needs gdspy and writes every instance unmirrored (it warns that instance transforms are not implemented). flowquad/export.py writes the design with klayout.db and maps each laygo2 transform to a KLayout one.
   * - Tap positions of a mirrored or flipped device
     - project code
     - The taps are taken from the unmirrored template pins and mirrored about the device centre, left to right and top to bottom, in flowquad/primitives/hbt_row.py. laygo2's own transformed pins were read once in a probe of the single-row layout and agreed, but are not used.

The default scale of ``interface.gdspy.export`` is computed as ``round(1 / scale * physical_unit / logical_unit)``, which is 1000 for the default arguments. That matches the plan's finding of coordinates 1000 times too large. It was read in the source, not run, because gdspy is not a dependency of the project.

2 Commands
==========

The following commands show each result. They assume a built tree (``make``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Result
     - Command
   * - Templates read back from the GDS
     - ``.venv/bin/python -m pytest -q tests/test_layout.py -k template``
   * - Transforms written as laygo2 means them, mirrors kept
     - ``.venv/bin/python -m pytest -q tests/test_layout.py -k "transform or mirror"``
   * - gdspy export drops transforms
     - ``grep -n "transform is not implemented" .venv/lib/python3.11/site-packages/laygo2/interface/gdspy.py``
   * - The cells pass DRC, LVS and extraction
     - ``signoff run signoff/mixer.toml --only drc,lvs,pex``
   * - Every ring of every cell is closed
     - ``make rings``
   * - Every port shape agrees with its cell's pin list and netlist
     - ``make pins``
   * - Array placement, chains and track lengths
     - ``.venv/bin/python -m pytest -q tests/test_passives.py``
   * - Mirror placement and netlist, route symmetry
     - ``.venv/bin/python -m pytest -q tests/test_mirror.py tests/test_route.py``
   * - Every differential leg matched in R and C
     - ``make legs``
