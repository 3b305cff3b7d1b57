Layout writer
=============

``python3 -m lofts layout design/sizing.toml --run`` draws ota_core, gm_control, bias_ref and the block tunable_ota in one Magic Tcl script, build/layout/tunable_ota.tcl, and runs it in ``magic -dnull -noconsole`` with the kit's sky130A.magicrc. Magic then writes build/gds/CELL.gds for each of the four cells. Each cell is drawn from three sources: the devices and sizes of design/sizing.toml, the connections of lofts/topology.py and the floorplan of lofts/floorplans.toml. A changed W, L, finger count or unit count therefore redraws every cell that holds the device, and a new cell needs a floorplan entry and its connections, not new code. The GDS files are written under temporary names and renamed only once Magic has written all four, so a failed run leaves none.

Every unit is one instance of Magic's sky130 device generator (``magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 NAME w W l L nf NF guard 0 topc 1 botc 0``). The writer draws each kind of unit once in a first Magic run and reads back its diffusion, contact stripes and gate pads, so that tracks and vias land on the generator's own geometry. The drawing routines are in lofts/draw.py, the floorplan reader in lofts/floorplan.py and the cell and block assembly in lofts/layout.py.

Floorplan
---------

A cell's floorplan lists its shelves from the bottom up, each with its groups from left to right, and gives each group a list of row entries. A group is one guard ring, so every device of a group has the same type. Every device of the cell must be in exactly one group, and every group on exactly one shelf. An optional list, spines, sets the left-to-right order of the first spines of the cell (ota_core puts vss between its inputs and its outputs), and the other ports and shared nets follow.

.. list-table:: Keys of a row entry
   :header-rows: 1
   :widths: 16 14 70

   * - Key
     - Default
     - Meaning
   * - pattern
     - (required)
     - common_centroid, interdigitated or in_order
   * - devices
     - (required)
     - devices of the entry, in the order that in_order keeps
   * - per_row
     - all units
     - most units to a row of an interdigitated entry
   * - rows
     - near square
     - rows of a common-centroid array, an even number
   * - dummies
     - true
     - a dummy unit at both ends of every row
   * - ends
     - none
     - two one-unit devices that take the first and last dummy places of a common-centroid array
   * - split
     - false
     - each finger drawn as its own one-finger unit, so that devices of one unit can be interleaved
   * - matched
     - true
     - an interdigitated entry must share one unit size (w, l, nf)

.. list-table:: Patterns
   :header-rows: 1
   :widths: 18 82

   * - Pattern
     - Placement
   * - common_centroid
     - Devices with the same even number of units form a point-symmetric array. The first half of the rows repeats the device order, and the second half is the first turned by 180 degrees, so every device has its centroid at the centre of the array. The order of the devices sets which of them hold the row ends.
   * - interdigitated
     - The units are spread evenly along a palindrome. Devices of even count are centred exactly and odd leftovers sit in the middle. The palindrome is cut into equal rows in raster order, which makes it point-symmetric, and dummies fill its centre where the units do not divide into rows.
   * - in_order
     - One row with the units in the order listed, for devices that are not matched.

Every dummy has its gate, source and drain on the rail of its group. A refused floorplan stops the writer with one line that names the entry (for example ``floorplan gm_control.groups.copy[0].devices: unknown device M18``), and nothing is drawn. The refusals are an unknown or missing key, a garbled value, an unknown device, a device or group listed twice, a group on no shelf, a shelf naming a group that is not defined and a device in no group.

Rows and wiring
---------------

Source and drain stripes reach horizontal metal-2 tracks, one for each net of the row, over the diffusion. The track of the group's rail takes the height that the other tracks leave, up to 2 um, and meets every stripe and its trunk through a column of vias. Where a row is too narrow for its tracks (the start-up pull-up MS2 of bias_ref, 1 um wide), the tracks are placed below the units and the stripes are extended down to them in metal 1. Each unit's gate pads are joined by a metal-1 bar, and a jog takes it to the row's gate channel, one metal-2 track for each gate net above the row. Tap straps cross each group between its rows, so that every diffusion lies within the kit's latch-up distance of a tap. Each NMOS group sits in a closed substrate ring of mvpsubdiff, and each PMOS group in a closed n-well ring of mvnsubdiff inside its own n-well.

Every group has its own metal-3 trunks on its left, one for each of its nets, running the height of its shelf. A net that is a port or that appears on more than one shelf also has a spine, a metal-3 line at the left edge of the cell running its whole height. Low in each shelf a metal-4 line for each net joins its trunks on that shelf to its spine, and the supply lines also reach down to the right side of each ring of their type, so that every ring is fed from both sides. Supply trunks and spines are 1.5 um wide and supply lines 1 um. Ports are pinned on metal 3 at the top of their spines.

The block
---------

tunable_ota places its three cells side by side on one baseline, bias_ref on the left, then gm_control, then ota_core, so that ia and ib and the control nets run between neighbours. The supply rails (2 um) and the nets between cells (ictrl, vg2, ia and ib, 0.5 um) are metal-4 lines across the cells, above the heights that the cells' own metal-4 lines take, and each reaches the spine of its net in every cell through a column of vias (three cuts on a rail). The block's ports are pins in the top cell, on the metal-4 line for vdd, vss and ictrl and on metal 3 over the spine of the one cell that carries each of the other ports. vg2, ia and ib are labelled in the top cell but are not ports. The extraction flattens the block, so no cell stays a black box in LVS.

.. list-table:: Drawing rules (nm)
   :header-rows: 1
   :widths: 40 15 45

   * - Rule
     - Value
     - Note
   * - metal-2 track width, pitch
     - 400, 800
     - also the gate channels
   * - metal-3 trunk and spine width, pitch
     - 500, 1100
     - supplies 1500 wide
   * - metal-4 line width, spacing
     - 500, 600
     - supply lines 1000 and rails of the block 2000 wide
   * - via1, via2, via3
     - 260, 280, 320
     - landing pads 400, 420, 460, columns at a pitch of 600
   * - ring width, ring to units
     - 1000, 1200
     -
   * - tap strap, strap to units
     - 600, 800
     -
   * - n-well beyond its ring
     - 1000
     -
   * - units in a row, row to gate channel
     - 700, 700
     -
   * - between groups, between cells
     - 2000, 3000
     -

make check-guard reads each built GDS with KLayout and fails when any transistor of a cell lies outside a closed ring of its own tap type. The sign-off runs drc, lvs and pex on every cell and on the block.
