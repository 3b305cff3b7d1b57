ota_core
========

ota_core is the double-pair transconductor of the tunable OTA block with its loads and its common-mode feedback amplifier. Pair 1 (M3, M4) sits on the tail M1 and pair 2 (M5, M6) on the tail M2. The tail gates vg1 and vg2 come from the Gm control, which sets the tail currents I1 and I2. The two pairs are cross-coupled at the outputs, so Iout = (I3 + I6) - (I4 + I5) and Gm follows the difference of sqrt(I1) and sqrt(I2). The four input devices are placed in one common-centroid array.

The main loads M7 and M8 are PMOS devices whose gates are biased from the replica diode MR7 on the internal net vrep. MR1 and MR2 copy I1 and I2 into MR7. Each is one unit of the eight units of M1 and M2, so MR7 carries an eighth of each tail current. M7 and M8 have seven units each and MR7 has two, all of the same unit, so each main load carries 7/16 of I1 + I2 and follows the tuning without the CMFB. The CMFB trim devices M9 and M10 on vgload supply the remaining eighth of the half tail current.

The CMFB amplifier is a source-degenerated differential difference pair. The sense pair M21, M22 has its gates on outp and outn, its common source on sx and its drains at vdd. The reference pair M23, M24 has both gates at vcm, its common source on sy and its drains into the PMOS diode M27, whose gate is the cmfb port. The triode nfet M28 (gate at vdd) joins sx and sy as degeneration. The tails M25 and M26 are mirrored from the diode M29, which is fed by the icmfb input current. When the output common mode rises, sx rises and M28 carries more current into sy, which takes current from M23, M24 and M27. The cmfb node then rises, and with cmfb joined to vgload outside the cell, M9 and M10 give less current and the output common mode falls back.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - positive supply, 3.0 V to 3.3 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - positive input, gates of M3 and M5
   * - inn
     - input
     - negative input, gates of M4 and M6
   * - outp
     - output
     - positive output current, drains of M4, M5, M7 and M9
   * - outn
     - output
     - negative output current, drains of M3, M6, M8 and M10
   * - vcm
     - input
     - common-mode reference for the CMFB amplifier, gates of M23 and M24
   * - vg1
     - input
     - gate of the tail M1 and of the replica MR1, from the Gm control
   * - vg2
     - input
     - gate of the tail M2 and of the replica MR2, from the Gm control
   * - cmfb
     - output
     - CMFB amplifier output, gate and drain of the diode M27
   * - vgload
     - input
     - gates of the CMFB trim devices M9 and M10, joined to cmfb outside the cell
   * - icmfb
     - input
     - CMFB tail bias current, sunk by the cell from bias_ref into the diode M29

Devices
-------

Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 (nfet) or sky130_fd_pr__pfet_g5v0d10v5 (pfet). NMOS bulks are at vss and PMOS bulks at vdd. The sizes are those of the starting sizing in design/sizing.toml. W is the total width of one unit, drawn as the listed number of fingers, and each device is built from the listed number of repeated units.

.. list-table::
   :header-rows: 1
   :widths: 8 7 8 8 7 10 8 8 8 28

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - W per unit (um)
     - L (um)
     - Fingers
     - Units
     - Role
   * - M1
     - nfet
     - p1
     - vg1
     - vss
     - 12
     - 2
     - 2
     - 8
     - tail of pair 1, I1
   * - M2
     - nfet
     - p2
     - vg2
     - vss
     - 12
     - 2
     - 2
     - 8
     - tail of pair 2, I2
   * - M3
     - nfet
     - outn
     - inp
     - p1
     - 11
     - 20
     - 1
     - 4
     - pair 1
   * - M4
     - nfet
     - outp
     - inn
     - p1
     - 11
     - 20
     - 1
     - 4
     - pair 1
   * - M5
     - nfet
     - outp
     - inp
     - p2
     - 11
     - 20
     - 1
     - 4
     - pair 2
   * - M6
     - nfet
     - outn
     - inn
     - p2
     - 11
     - 20
     - 1
     - 4
     - pair 2
   * - M7
     - pfet
     - outp
     - vrep
     - vdd
     - 12
     - 15
     - 1
     - 7
     - main load
   * - M8
     - pfet
     - outn
     - vrep
     - vdd
     - 12
     - 15
     - 1
     - 7
     - main load
   * - M9
     - pfet
     - outp
     - vgload
     - vdd
     - 4
     - 2
     - 1
     - 2
     - CMFB trim
   * - M10
     - pfet
     - outn
     - vgload
     - vdd
     - 4
     - 2
     - 1
     - 2
     - CMFB trim
   * - MR1
     - nfet
     - vrep
     - vg1
     - vss
     - 12
     - 2
     - 2
     - 1
     - replica of I1
   * - MR2
     - nfet
     - vrep
     - vg2
     - vss
     - 12
     - 2
     - 2
     - 1
     - replica of I2
   * - MR7
     - pfet
     - vrep
     - vrep
     - vdd
     - 12
     - 15
     - 1
     - 2
     - replica diode
   * - M21
     - nfet
     - vdd
     - outp
     - sx
     - 4
     - 2
     - 1
     - 1
     - sense pair
   * - M22
     - nfet
     - vdd
     - outn
     - sx
     - 4
     - 2
     - 1
     - 1
     - sense pair
   * - M23
     - nfet
     - cmfb
     - vcm
     - sy
     - 4
     - 2
     - 1
     - 1
     - reference pair
   * - M24
     - nfet
     - cmfb
     - vcm
     - sy
     - 4
     - 2
     - 1
     - 1
     - reference pair
   * - M25
     - nfet
     - sx
     - icmfb
     - vss
     - 4
     - 8
     - 1
     - 2
     - CMFB tail
   * - M26
     - nfet
     - sy
     - icmfb
     - vss
     - 4
     - 8
     - 1
     - 2
     - CMFB tail
   * - M27
     - pfet
     - cmfb
     - cmfb
     - vdd
     - 4
     - 2
     - 1
     - 3
     - CMFB output diode
   * - M28
     - nfet
     - sx
     - vdd
     - sy
     - 4
     - 16
     - 1
     - 1
     - degeneration, triode
   * - M29
     - nfet
     - icmfb
     - icmfb
     - vss
     - 4
     - 8
     - 1
     - 1
     - CMFB tail bias diode

Layout
------

The layout is drawn by lofts/layout.py from the same sizing file. The input quad is one two-dimensional common-centroid array surrounded by a ring of dummy units. The tails and the loads are matched arrays with dummies at both ends. Each NMOS group sits in a closed substrate guard ring and each PMOS group in a closed n-well guard ring. The devices come from Magic's sky130 device generators. Every net is brought to a vertical metal-3 trunk on the left edge of the cell, and every port is labelled on its metal-3 trunk in the top cell.
