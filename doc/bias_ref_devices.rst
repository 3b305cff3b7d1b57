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
   * - MA
     - nfet
     - na
     - na
     - vss
     - 11
     - 8
     - 1
     - 1
     - reference diode, Iref
   * - MB
     - nfet
     - nb
     - na
     - nr
     - 11
     - 8
     - 1
     - 4
     - wide device
   * - MT
     - nfet
     - nr
     - vdd
     - vss
     - 3
     - 20
     - 1
     - 1
     - resistor, triode
   * - MP1
     - pfet
     - na
     - nb
     - vdd
     - 8.5
     - 12
     - 1
     - 2
     - mirror output into MA
   * - MP2
     - pfet
     - nb
     - nb
     - vdd
     - 8.5
     - 12
     - 1
     - 2
     - mirror diode
   * - MS1
     - nfet
     - nb
     - ns
     - na
     - 2
     - 1
     - 1
     - 1
     - start-up injector, off once running
   * - MS2
     - pfet
     - ns
     - na
     - vdd
     - 1
     - 20
     - 1
     - 1
     - start-up pull-up
   * - MS3
     - nfet
     - ns
     - na
     - vss
     - 4
     - 1
     - 1
     - 1
     - start-up pull-down
   * - MPA
     - pfet
     - ia
     - nb
     - vdd
     - 8.5
     - 12
     - 1
     - 2
     - Ia into the loop
   * - MPB
     - pfet
     - ib
     - nb
     - vdd
     - 8.5
     - 12
     - 1
     - 2
     - Ib into the loop
   * - MI
     - nfet
     - iref
     - na
     - vss
     - 11
     - 8
     - 1
     - 1
     - copy of Iref for the control DAC
