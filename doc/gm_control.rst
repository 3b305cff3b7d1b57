gm_control
==========

gm_control is the translinear loop that sets the two tail gate voltages of ota_core. The NMOS diodes M13 and M14 are stacked from vss and carry Ia + Ib and Ia, which bias_ref sources into ib and ia. The loop diode M11 sits at vg1 and carries I11 = I12 + Ictrl, because the control current is sourced into vg1. M12 has its gate at ia and its source at vg1, so VGS11 + VGS12 = VGS13 + VGS14, and with equal devices sqrt(I11) + sqrt(I12) is held at P2 = sqrt(Ia + Ib) + sqrt(Ia). The drain current of M12 is mirrored by M16 and M17 into the diode M15, whose gate is vg2.

M11 and M15 are one unit of the eight that make up the tails M1 and M2, so the tails carry I1 = 8 I11 and I2 = 8 I12, and sqrt(I1) + sqrt(I2) stays constant. Gm then rises linearly with Ictrl until I12 approaches zero, which is where K_FS lies. Below K_MIN the two tails are equal only as far as M16 and M17 match, so the control range starts at K_MIN, where Gm is small and positive.

M17 runs at its own VSD into M15 and is not cascoded (design review, case V1). Its channel-length modulation is part of the Gm at the low end of the range, which the engine and the schematic give alike (below).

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
     - positive supply, sources of M16 and M17
   * - vss
     - supply
     - ground
   * - vg1
     - input and output
     - loop diode M11, gate of the tail M1; ictrl is sourced into this node
   * - vg2
     - output
     - diode M15, gate of the tail M2
   * - ia
     - input
     - current Ia from bias_ref into the diode M14, gate of M12
   * - ib
     - input
     - current Ib from bias_ref into the diode M13

Devices
-------

NMOS bulks are at vss and PMOS bulks at vdd, so M12 and M14 carry body effect. M12 carries more of it as Ictrl raises vg1, which the device tables follow and the square law does not.

.. include:: gm_control_devices.rst

Layout
------

The cell is drawn by the layout writer (doc/layout.rst) on two shelves. Every finger of the loop devices and the mirrors is drawn as its own one-finger unit, so that devices of one unit can be interleaved. The loop devices and M15 form one common-centroid array with dummies at both row ends, M11 M12 M15 M13 M14 over M14 M13 M15 M12 M11, so that the devices of equations 12 and 13 and the diode M15, whose VGS sets vg2, share one centroid (design review, case Z3). The mirror M16 and M17 is drawn as M16 M17 M17 M16 between two dummies in its own n-well ring.

.. list-table:: Layout figures (signoff run signoff/tunable_ota.toml, 2026-12-23)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - gm_control.area_um2
     - 4313
     - 696 um2 of sized gate area and 300 um2 of dummy gate area
   * - devices matched in LVS
     - 7
     - after the fingers are merged and shorted dummies dropped
   * - gm_control.wiring_fF
     - 340
     -
   * - resistors in the extracted netlist
     - 149
     - 69 of them on vg2 and 11 on vg1

Schematic results
-----------------

Gm at k = 0 and at K_MIN comes from ngspice operating points of netlist/tunable_ota.spice at 27 C and 3.3 V, made by the proof's own simulation and the engine with ``beyond=True``, as tests/test_proof.py makes them, in one run outside CI on 2026-12-23. I12 and I11 at K_FS come from the last point of the sweeps of ``python3 -m lofts proof design/sizing.toml`` of the same day (drain currents of M12 and M11), against the engine in table mode at K_FS. Each pair of figures is ngspice against table mode.

.. list-table:: Loop at the ends of the control range, ngspice against table mode
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Process
     - Gm at k = 0 (uS)
     - Gm at K_MIN (uS)
     - I12 at K_FS (uA)
     - I11 at K_FS (uA)
   * - tt
     - -0.76 / -0.76
     - 3.28 / 3.34
     - 0.203 / 0.204
     - 23.2 / 23.9
   * - ss
     - -0.71 / -0.70
     - 3.24 / 3.33
     - 0.201 / 0.201
     - 22.3 / 23.3
   * - ff
     - -0.82 / -0.82
     - 3.32 / 3.36
     - 0.205 / 0.207
     - 24.1 / 24.5

I12 is below 5 % of I11 over the top of the range (from k = 3.99 in table mode at tt), and 0.87 % of it at K_FS at tt in ngspice, so the engine raises loop_open there. That is the part of the range where square law no longer holds P1, as the architecture expects. The engine gives I11 at K_FS 1.8 % to 4.6 % high, the most at ss.
