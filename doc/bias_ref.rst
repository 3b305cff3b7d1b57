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

Start-up
--------

The start-up bench benches/startup.sp ramps the supply of one tunable_ota from 0 V to vdd over the ramp time and reads iref 20 ramp times after the ramp begins. It divides that by the iref of a second tunable_ota on a steady supply in the operating point before the transient, which is the started state. A bench whose operating point gives less than 1 uA prints ``iref_ratio = failed``, because two instances left in the zero-current state would give a ratio near 1 from their leakage. ictrl is 1.8 times the iref current, near mid-range Gm. The bench holds vcm and the inputs at 2.1 V, not at the 2.15 V of the sizing. The sign-off runs it as row startup on the schematic until the block is drawn.

.. list-table:: iref ratio after the ramp (signoff sim signoff/tunable_ota.toml startup --schematic, 2026-12-23)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Iref at 3.0 / 3.3 V (uA)
     - 1 us, 3.0 V
     - 1 us, 3.3 V
     - 100 us, 3.0 V
     - 100 us, 3.3 V
   * - tt, 27 C
     - 3.336 / 4.066
     - 0.99984
     - 1.00027
     - 1.00000
     - 1.00000
   * - ss, -40 C
     - 4.361 / 5.427
     - 1.00045
     - 1.00018
     - 1.00000
     - 1.00000
   * - ss, 125 C
     - 2.322 / 2.765
     - 1.00001
     - 1.00002
     - 1.00000
     - 1.00000
   * - ff, -40 C
     - 4.761 / 5.909
     - 0.99976
     - 1.00032
     - 1.00000
     - 1.00000
   * - ff, 125 C
     - 2.504 / 2.975
     - 1.00000
     - 0.99998
     - 1.00000
     - 1.00000

The run took 82.6 core-seconds (/usr/bin/time, held to two cores), and the sign-off run of the same day gave the same 20 ratios. Every ratio lies between 0.99976 and 1.00045, against the row's 0.95 to 1.05.

The sign-off plants the fault startup_removed (tests/faults/startup_removed.patch), which leaves MS1 out and must fail row startup on the schematic. In the sign-off run of 2026-12-23 (``signoff run signoff/tunable_ota.toml``) the fault failed the row, but only 13 of its 20 runs stayed in the zero-current state, with ratios of 1.9e-6 to 2.9e-3. These are every run at -40 C, the 1 us ramp at tt and at ss, 125 C at both supplies, and the 1 us ramp at ff, 125 C and 3.0 V. The other seven reached the started current through leakage alone, with ratios of 0.9984 to 1.0002: the 100 us ramp at tt, ss, 125 C and ff, 125 C at both supplies, and the 1 us ramp at ff, 125 C and 3.3 V. Without MS1 the reference starts at some corners and not at others, and the fault is caught at the cold corners and with the fast ramp.

The figures of this paragraph belong to the sizing before the search (commit e8bcd5e) and were not remade, because the bench prints only the ratio at 20 ramp times and the crossings have no corner in the sign-off configuration. With that sizing and the 100 us ramp the reference started when vdd passed 1.9 V to 2.2 V, and with the 1 us ramp it reached its value within about two ramp times. The same deck was run once outside CI and outside the sign-off at the crossings sf and fs, -40 C and 125 C, both supplies and both ramps, with the models of each process section, and every ratio lay between 0.99980 and 1.00005.
