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
   * - M1
     - nfet
     - p1
     - vg1
     - vss
     - 25
     - 4
     - 2
     - 10
     - tail of pair 1, I1
   * - M2
     - nfet
     - p2
     - vg2
     - vss
     - 25
     - 4
     - 2
     - 10
     - tail of pair 2, I2
   * - M3
     - nfet
     - outn
     - inp
     - p1
     - 12.5
     - 20
     - 1
     - 4
     - pair 1
   * - M4
     - nfet
     - outp
     - inn
     - p1
     - 12.5
     - 20
     - 1
     - 4
     - pair 1
   * - M5
     - nfet
     - outp
     - inp
     - p2
     - 12.5
     - 20
     - 1
     - 4
     - pair 2
   * - M6
     - nfet
     - outn
     - inn
     - p2
     - 12.5
     - 20
     - 1
     - 4
     - pair 2
   * - M7
     - pfet
     - outp
     - vrep
     - vdd
     - 6.5
     - 15
     - 1
     - 28
     - main load
   * - M8
     - pfet
     - outn
     - vrep
     - vdd
     - 6.5
     - 15
     - 1
     - 28
     - main load
   * - M9
     - pfet
     - outp
     - vgload
     - vdd
     - 3.5
     - 6
     - 1
     - 2
     - CMFB trim
   * - M10
     - pfet
     - outn
     - vgload
     - vdd
     - 3.5
     - 6
     - 1
     - 2
     - CMFB trim
   * - MR1
     - nfet
     - pr1
     - vg1
     - vss
     - 25
     - 4
     - 2
     - 1
     - replica of I1
   * - MR2
     - nfet
     - pr2
     - vg2
     - vss
     - 25
     - 4
     - 2
     - 1
     - replica of I2
   * - MR3
     - nfet
     - vrep
     - vcm
     - pr1
     - 12.5
     - 20
     - 1
     - 1
     - replica of pair 1, holds MR1 at the VDS of M1
   * - MR5
     - nfet
     - vrep
     - vcm
     - pr2
     - 12.5
     - 20
     - 1
     - 1
     - replica of pair 2, holds MR2 at the VDS of M2
   * - MR7
     - pfet
     - vrep
     - vrep
     - vdd
     - 6.5
     - 15
     - 1
     - 6
     - replica diode
   * - M21
     - nfet
     - vdd
     - outp
     - sx
     - 4
     - 4
     - 1
     - 1
     - sense pair
   * - M22
     - nfet
     - vdd
     - outn
     - sx
     - 4
     - 4
     - 1
     - 1
     - sense pair
   * - M23
     - nfet
     - cmfb
     - vcm
     - sy
     - 4
     - 4
     - 1
     - 1
     - reference pair
   * - M24
     - nfet
     - cmfb
     - vcm
     - sy
     - 4
     - 4
     - 1
     - 1
     - reference pair
   * - M25
     - nfet
     - sx
     - vbias
     - vss
     - 4
     - 10
     - 1
     - 2
     - CMFB tail
   * - M26
     - nfet
     - sy
     - vbias
     - vss
     - 4
     - 10
     - 1
     - 2
     - CMFB tail
   * - M27
     - pfet
     - cmfb
     - cmfb
     - vdd
     - 3.5
     - 6
     - 1
     - 2
     - CMFB output diode
   * - M28
     - nfet
     - sx
     - vdd
     - sy
     - 4
     - 4
     - 1
     - 1
     - degeneration, triode
   * - M29
     - nfet
     - vbias
     - vbias
     - vss
     - 4
     - 10
     - 1
     - 1
     - CMFB tail bias diode
   * - M30
     - pfet
     - vbias
     - vrep
     - vdd
     - 6.5
     - 15
     - 1
     - 1
     - CMFB tail current, copy of the load
