bias_ref
========

bias_ref is the constant-overdrive current reference of the block. Its core is a beta multiplier. The diode MA and the four-unit device MB carry equal currents from the PMOS mirror MP1, MP2, and the source of MB sits on nr, which the nfet MT holds to vss. MT has its gate at vdd and runs in triode, so its resistance goes as 1/(beta (vdd - Vth)) and the reference current goes as beta (vdd - Vth)^2. The overdrive of MA, which the mirrors carry into the loop and the tails, then holds nearly constant over process and temperature, and with it the overdrive sum S of the input pairs. No resistor sets a current, so no resistor corner enters.

The start-up branch is an inverter (MS2 up, MS3 down) on na that drives the injector MS1 from nb to na. In the zero-current state na is low, ns is high and MS1 pulls current through the PMOS diode MP2, which starts the loop. Once the reference runs, na is high enough that MS3 holds ns low and MS1 is off.

MPA and MPB are copies of MP1 and source Ia and Ib into the loop of gm_control, so Ia = Ib = Iref. MI is a copy of MA and sinks the reference current at the port iref, where the bench or the control DAC reads it.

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
     - positive supply, sources of the PMOS mirror and gate of MT
   * - vss
     - supply
     - ground
   * - ia
     - output
     - Ia from MPA into the diode M14 of gm_control
   * - ib
     - output
     - Ib from MPB into the diode M13 of gm_control
   * - iref
     - output
     - copy of the reference current, sunk by MI

Devices
-------

NMOS bulks are at vss and PMOS bulks at vdd, so MB carries body effect from the drop across MT.

.. include:: bias_ref_devices.rst

Schematic results
-----------------

The table gives the reference current and the overdrive sum at mid-range Gm (55 uS in table mode) at each corner of the specification and both supplies, from ``python3 -m lofts proof design/sizing.toml`` on 2026-12-23 (ngspice 45 operating points of netlist/tunable_ota.spice). Each pair of figures is the engine in table mode against ngspice. tests/test_proof.py holds the engine to ngspice within 8 % for Iref and 5 % for S at every one of these points.

.. list-table:: Iref and S at mid-range Gm, engine / ngspice (python3 -m lofts proof design/sizing.toml, 2026-12-23)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - k, 3.0 V
     - Iref (uA), 3.0 V
     - S (V), 3.0 V
     - k, 3.3 V
     - Iref (uA), 3.3 V
     - S (V), 3.3 V
   * - tt, 27 C
     - 1.717
     - 3.451 / 3.336
     - 0.778 / 0.764
     - 1.726
     - 4.196 / 4.066
     - 0.865 / 0.850
   * - ss, -40 C
     - 1.217
     - 4.563 / 4.361
     - 0.735 / 0.715
     - 1.111
     - 5.662 / 5.427
     - 0.828 / 0.807
   * - ss, 125 C
     - 2.633
     - 2.441 / 2.322
     - 0.839 / 0.817
     - 2.444
     - 2.901 / 2.765
     - 0.918 / 0.894
   * - ff, -40 C
     - 1.174
     - 4.843 / 4.761
     - 0.752 / 0.746
     - 1.072
     - 5.989 / 5.909
     - 0.846 / 0.840
   * - ff, 125 C
     - 2.545
     - 2.565 / 2.504
     - 0.851 / 0.843
     - 2.366
     - 3.040 / 2.975
     - 0.930 / 0.922

At tt and 3.3 V the S of 0.850 V comes from the grid point of the proof sweep nearest 55 uS (59.4 uS at k = 1.726) and not from the exact mid-range point. The engine gives Iref 1.4 % to 5.1 % high and S 0.7 % to 2.8 % high, the most at ss. Over the corners Iref spans 2.32 uA to 5.91 uA, a ratio of 2.5, while S at mid-range Gm stays between 0.72 V and 0.92 V. S grows with the supply, so the 3.0 V figures are the tighter ones for HD3 and the 3.3 V figures for the headroom of M1.

Layout
------

The cell is drawn by the layout writer (doc/layout.rst) on three shelves. M_A and M_B are one row, MB MB MA MB MB between two dummies, so that the ratio K = 4 is interdigitated about M_A. MI, the copy of Iref for the control DAC, stands between two dummies in the row above, centred over M_A. The triode device MT and the start-up devices MS3 and MS1 share a ring without dummies, because none of them is matched. The PMOS mirror MP1, MP2, MPA and MPB is interdigitated over two rows, MP1 MP2 MPA MPB over MPB MPA MP2 MP1, and the start-up pull-up MS2 stands in a third row of the same n-well ring. MS2 is 1 um wide, too narrow for its two tracks over the diffusion, so its tracks lie below it and its contact stripes reach them in metal 1.

.. list-table:: Layout figures (signoff run signoff/tunable_ota.toml, 2026-12-23)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - bias_ref.area_um2
     - 7168
     - 728 um2 of sized gate area and 360 um2 of dummy gate area
   * - devices matched in LVS
     - 18
     - after shorted dummies are dropped
   * - bias_ref.wiring_fF
     - 580
     -
   * - resistors in the extracted netlist
     - 110
     - on the signal nets only

Start-up
--------

The start-up bench benches/startup.sp ramps the supply of one tunable_ota from 0 V to vdd over the ramp time and reads iref 20 ramp times after the ramp begins. It divides that by the iref of a second tunable_ota on a steady supply in the operating point before the transient, which is the started state. A bench whose operating point gives less than 1 uA prints ``iref_ratio = failed``, because two instances left in the zero-current state would give a ratio near 1 from their leakage. ictrl is 1.8 times the iref current, near mid-range Gm, and vcm and the inputs are at the 2.15 V of the sizing. The sign-off runs it as row startup on the extracted block, build/extracted/tunable_ota_rc.spice.

.. list-table:: iref ratio after the ramp on the extracted block (signoff sim signoff/tunable_ota.toml startup, 2026-12-23)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Iref at 3.0 / 3.3 V (uA)
     - 1 us, 3.0 V
     - 1 us, 3.3 V
     - 100 us, 3.0 V
     - 100 us, 3.3 V
   * - tt, 27 C
     - 3.312 / 4.033
     - 1
     - 1
     - 1
     - 1
   * - ss, -40 C
     - 4.313 / 5.359
     - 1.0005
     - 0.99988
     - 1
     - 1
   * - ss, 125 C
     - 2.314 / 2.753
     - 1
     - 1
     - 1
     - 1
   * - ff, -40 C
     - 4.706 / 5.831
     - 1.0001
     - 1.0001
     - 1
     - 1
   * - ff, 125 C
     - 2.494 / 2.961
     - 1
     - 1
     - 1
     - 1

The run took 435.8 s user and 6.4 s system time (/usr/bin/time, 77.7 s wall), and the ratios are given as it printed them. Every ratio lies between 0.99988 and 1.0005, against the row's 0.95 to 1.05, and the sign-off run of the same day gave the same worst figure, 1.000534 at ss, -40 C, 1 us and 3.0 V.

The sign-off plants the fault startup_removed (tests/faults/startup_removed.patch), which leaves MS1 out of the sizing, the connections and the floorplan, so that the netlist and the layout both lose it, and must fail row startup on the extracted block. The sign-off run of 2026-12-23 (``signoff run signoff/tunable_ota.toml``) caught it. On the schematic of the sizing before the search (commit e8bcd5e) only 13 of the 20 runs stayed in the zero-current state, at every corner at -40 C and with the 1 us ramp at most others, while the 100 us ramp at the warm corners reached the started current through leakage alone, so the fault is caught at the cold corners and with the fast ramp. Those 20 figures were not remade on the drawn block, because the sign-off prints only whether the row failed.

The figures of this paragraph belong to the sizing before the search (commit e8bcd5e) and were not remade, because the bench prints only the ratio at 20 ramp times and the crossings have no corner in the sign-off configuration. With that sizing and the 100 us ramp the reference started when vdd passed 1.9 V to 2.2 V, and with the 1 us ramp it reached its value within about two ramp times. The same deck was run once outside CI and outside the sign-off at the crossings sf and fs, -40 C and 125 C, both supplies and both ramps, with the models of each process section, and every ratio lay between 0.99980 and 1.00005.
