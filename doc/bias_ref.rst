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

.. list-table:: Iref and S at mid-range Gm, engine / ngspice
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
     - 1.772
     - 3.621 / 3.491
     - 0.839 / 0.824
     - 1.714
     - 4.418 / 4.269
     - 0.934 / 0.917
   * - ss, -40 C
     - 1.250
     - 4.828 / 4.606
     - 0.796 / 0.774
     - 1.141
     - 6.010 / 5.749
     - 0.898 / 0.874
   * - ss, 125 C
     - 2.742
     - 2.534 / 2.405
     - 0.903 / 0.878
     - 2.540
     - 3.022 / 2.872
     - 0.988 / 0.961
   * - ff, -40 C
     - 1.205
     - 5.125 / 5.026
     - 0.814 / 0.807
     - 1.101
     - 6.357 / 6.255
     - 0.917 / 0.910
   * - ff, 125 C
     - 2.649
     - 2.663 / 2.592
     - 0.915 / 0.905
     - 2.458
     - 3.166 / 3.089
     - 1.001 / 0.990

At tt the S of 0.917 V comes from the grid point of the proof sweep nearest 55 uS (57.0 uS at k = 1.714) and not from the exact mid-range point. The engine gives Iref 1.6 % to 5.4 % high and S 0.8 % to 2.9 % high. Over the corners Iref spans 2.4 uA to 6.3 uA, a ratio of 2.6, while S at mid-range Gm stays between 0.77 V and 0.99 V. S grows with the supply, so the 3.0 V figures are the tighter ones for HD3 and the 3.3 V figures for the headroom of M1.

Start-up
--------

The start-up bench benches/startup.sp ramps the supply of one tunable_ota from 0 V to vdd over the ramp time and reads iref 20 ramp times after the ramp begins. It divides that by the iref of a second tunable_ota on a steady supply in the operating point before the transient, which is the started state. A bench whose operating point gives less than 1 uA prints ``iref_ratio = failed``, because two instances left in the zero-current state would give a ratio near 1 from their leakage. ictrl is 1.8 times the iref current, near mid-range Gm. The sign-off runs it as row startup on the schematic until the block is drawn.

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
     - 3.491 / 4.269
     - 0.99984
     - 1.00002
     - 1.00000
     - 1.00000
   * - ss, -40 C
     - 4.606 / 5.749
     - 1.00008
     - 1.00031
     - 1.00000
     - 1.00000
   * - ss, 125 C
     - 2.405 / 2.872
     - 1.00000
     - 1.00000
     - 1.00000
     - 1.00000
   * - ff, -40 C
     - 5.026 / 6.255
     - 0.99986
     - 1.00002
     - 1.00000
     - 1.00000
   * - ff, 125 C
     - 2.592 / 3.089
     - 1.00000
     - 1.00000
     - 1.00000
     - 1.00000

With the 100 us ramp the reference starts when vdd passes 1.9 V to 2.2 V, and with the 1 us ramp it reaches its value within about two ramp times. In a copy of the netlist without MS1 the ramped instance stayed in the zero-current state (ratios of 2e-6 to 6e-3 at tt and ss, 27 C and -40 C, 3.0 V), so the start-up branch is what leaves that state and the bench fails without it. The sign-off plants that case as the fault startup_removed (tests/faults/startup_removed.patch), which must fail row startup on the schematic. The same deck was run once outside CI and outside the sign-off at the crossings sf and fs, -40 C and 125 C, both supplies and both ramps, with the models of each process section. Every ratio lay between 0.99980 and 1.00005.
