.. written by lofts.netlist from design/sizing.toml; do not edit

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
   * - M11
     - nfet
     - vg1
     - vg1
     - vss
     - 25
     - 4
     - 2
     - 1
     - loop diode, I11 = I12 + Ictrl, gate of M1
   * - M12
     - nfet
     - d
     - ia
     - vg1
     - 25
     - 4
     - 2
     - 1
     - loop device, I12
   * - M13
     - nfet
     - ib
     - ib
     - vss
     - 25
     - 4
     - 2
     - 1
     - loop diode, Ia + Ib
   * - M14
     - nfet
     - ia
     - ia
     - ib
     - 25
     - 4
     - 2
     - 1
     - loop diode, Ia
   * - M16
     - pfet
     - d
     - d
     - vdd
     - 17
     - 6
     - 2
     - 1
     - mirror diode, I12
   * - M17
     - pfet
     - vg2
     - d
     - vdd
     - 17
     - 6
     - 2
     - 1
     - mirror output, I12, at its own VSD
   * - M15
     - nfet
     - vg2
     - vg2
     - vss
     - 25
     - 4
     - 2
     - 1
     - diode, gate of M2
