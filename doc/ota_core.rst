ota_core
========

ota_core is the double-pair transconductor of the tunable OTA block with its loads and its common-mode feedback amplifier. Pair 1 (M3, M4) sits on the tail M1 and pair 2 (M5, M6) on the tail M2. The tail gates vg1 and vg2 come from the Gm control, which sets the tail currents I1 and I2. The two pairs are cross-coupled at the outputs, so Iout = (I3 + I6) - (I4 + I5) and Gm follows the difference of sqrt(I1) and sqrt(I2). The four input devices are placed in one common-centroid array.

The main loads M7 and M8 are PMOS devices whose gates are biased from the replica diode MR7 on the internal net vrep. The replica tails MR1 and MR2 are one unit each of the ten units of M1 and M2. Each drains through a one-unit copy of its pair device (MR3 for pair 1, MR5 for pair 2) whose gate is at vcm, so the replica source nodes pr1 and pr2 sit at the voltage of p1 and p2 and each replica tail runs at the VDS of its tail. MR7 therefore carries a tenth of I1 + I2 at every point of the tuning range, also when the tails approach triode at the top of the cold range. M7 and M8 have twenty-eight units each and MR7 has six, all of the same unit, so each main load carries 7/15 of I1 + I2 and follows the tuning without the CMFB. The CMFB trim devices M9 and M10 on vgload supply the remaining thirtieth of I1 + I2 on each side.

The CMFB amplifier is a source-degenerated differential difference pair. The sense pair M21, M22 has its gates on outp and outn, its common source on sx and its drains at vdd. The reference pair M23, M24 has both gates at vcm, its common source on sy and its drains into the PMOS diode M27, whose gate is the cmfb port. The triode nfet M28 (gate at vdd) joins sx and sy as degeneration. The tails M25 and M26 are two units each of the one-unit diode M29, which is fed by M30, one more unit of the load array on vrep. M30 carries I1 + I2 over 60, so the CMFB tail currents are I1 + I2 over 30 each and scale with the load. At balance M27 carries the tail current of M26, and M9 and M10 are each the size of M27 (two units of 3.5 um by 6 um), so the trim gives exactly the thirtieth of I1 + I2 that the loads leave when the outputs sit at vcm. The loop only has to correct the differences in VDS between the copies and the devices they copy.

When the output common mode rises, sx rises and M28 carries more current into sy, which takes current from M23, M24 and M27. The cmfb node then rises, and with cmfb joined to vgload outside the cell, M9 and M10 give less current and the output common mode falls back.

The loads are 6.5 um wide and 15 um long per unit, and the tail units are 25 um wide (two fingers of 12.5 um) and 4 um long (design/sizing.toml). The longer tail unit halves the mismatch between each replica tail and its tail, which is the largest random part of the common-mode error.

Common mode
-----------

The output common mode must stay within 50 mV of vcm over the control range at every corner and both supplies. The range at a corner runs from k = 0 (I1 = I2) to K_FS, where sqrt(I2) is 2.5 % of sqrt(I1) + sqrt(I2) and I1 approaches beta S^2, with S = Vov1 + Vov2 = 0.9 V the overdrive sum of the input pairs and beta that of one input device at the corner. The cm bench (benches/cm.py) drives the tails with ideal currents into one-unit diode copies of the tail along that range, joins cmfb to vgload and outp to outn, holds the inputs and vcm at the vcm of the sizing (2.15 V), and prints the largest distance of the output from vcm in 20 steps. beta comes from the square-law fit of the device tables at the input devices' length. The project row cm_error holds the figure to 50 mV on the extracted netlist.

.. list-table:: cm_error in mV (signoff run signoff/tunable_ota.toml at commit d0066e6, extracted netlist, 2026-12-24)
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 3.0 V
     - 3.3 V
   * - tt, 27 C
     - 22.0
     - 12.2
   * - ss, -40 C
     - 28.7
     - 42.9
   * - ss, 125 C
     - 16.4
     - 5.1
   * - ff, -40 C
     - 25.2
     - 33.0
   * - ff, 125 C
     - 12.4
     - 7.5

The row passes with 7.1 mV to spare at ss, -40 C and 3.3 V. At k = 0 the output sits below vcm at every corner but ff, 125 C and 3.3 V, by up to 28.7 mV, and at the cold corners it rises above vcm towards the top of the range, to 42.9 mV at the last step at ss, -40 C and 3.3 V (cm.raw of the same run). At the crossing fs, -40 C the same rise reaches 61.3 mV (doc/crossings.rst), which is listed in signoff/pending. The engine figures that follow are of the sizing of the first search (trial 1882): at its K_FS at ss, -40 C and 3.0 V (I1 = 202 uA) the main loads run at a VSD of 0.89 V and their replica diode at 1.79 V, and the engine in table mode gives the loads 0.9 % less current than their ratio to the replica, which the trim makes up. The figures are nominal. On the schematic the committed sizing gives 29.4 mV at ss, -40 C and 3.0 V and 23.3 mV at 3.3 V (design/sizing_check.txt, from ``make check-sizing``, 2026-12-23), so the extracted wiring adds 19.6 mV at the cold corner at 3.3 V.

The effects below lie outside the cm row and were simulated outside CI. The loop figures are of the committed sizing. The other three are of the sizing before the search (commit e8bcd5e) and are listed in the design review (cases U1, U5 and T3). They were not remade, because their decks are not kept in the repository.

.. list-table:: Common-mode behaviour outside the cm row
   :header-rows: 1
   :widths: 34 46 20

   * - Effect
     - Figure
     - Sizing and run
   * - common-mode loop gain at 1 Hz, 1 pF and 10 pF on each output, at K_MIN and K_FS (schematic)
     - 23.5 dB to 29.2 dB, unity gain between 1.14 MHz and 4.22 MHz at 1 pF, phase margin 79.8 deg to 89.0 deg at 1 pF and 90.9 deg to 93.3 deg at 10 pF
     - committed, ``python3 -m lofts check design/sizing.toml``, 2026-12-23
   * - input common mode to output common mode, within each corner's range
     - at most 0.57 V/V in magnitude (ss, -40 C, 3.0 V, at K_FS), 0.25 V/V at tt
     - e8bcd5e, not remade
   * - mismatch, 40 samples at ss, -40 C, 3.0 V (schematic)
     - largest error 54.5 mV, one sample of 40 above 50 mV
     - e8bcd5e, not remade
   * - differential output swing of 179 mV (tt, 27 C, 3.0 V, schematic)
     - the common mode moves by about -35 mV
     - e8bcd5e, not remade

Common-mode loop on the drawn block
-----------------------------------

The cmfb bench of the specification (doc/tunable_ota.rst, section "Specification benches") probes the loop between cmfb and vgload on the extracted tunable_ota. The gain at 1 Hz does not depend on the load. The row cmfb_pm asks for at least 55 deg.

.. list-table:: Common-mode loop, extracted block, values at K_MIN, K_FS (signoff run signoff/tunable_ota.toml, 2026-12-23)
   :header-rows: 1
   :widths: 14 8 16 16 16 15 15

   * - Corner
     - vdd (V)
     - Gain at 1 Hz (dB)
     - Unity gain, 1 pF (MHz)
     - Margin, 1 pF (deg)
     - Unity gain, 10 pF (MHz)
     - Margin, 10 pF (deg)
   * - tt, 27 C
     - 3.0
     - 27.5, 25.0
     - 1.26, 1.68
     - 90.7, 90.1
     - 0.191, 0.250
     - 92.0, 92.9
   * - tt, 27 C
     - 3.3
     - 28.6, 27.1
     - 1.49, 1.97
     - 88.2, 86.7
     - 0.224, 0.289
     - 91.6, 92.1
   * - ss, -40 C
     - 3.0
     - 28.2, 25.9
     - 1.83, 2.40
     - 87.5, 87.1
     - 0.274, 0.354
     - 91.7, 92.5
   * - ss, -40 C
     - 3.3
     - 29.2, 27.7
     - 2.16, 2.81
     - 85.4, 84.2
     - 0.322, 0.411
     - 91.3, 91.8
   * - ss, 125 C
     - 3.0
     - 26.4, 23.8
     - 0.74, 1.03
     - 94.8, 94.4
     - 0.118, 0.158
     - 92.4, 93.5
   * - ss, 125 C
     - 3.3
     - 27.7, 26.3
     - 0.89, 1.22
     - 92.4, 90.6
     - 0.138, 0.183
     - 91.9, 92.4
   * - ff, -40 C
     - 3.0
     - 28.1, 25.5
     - 1.96, 2.54
     - 87.8, 87.7
     - 0.291, 0.374
     - 91.8, 92.8
   * - ff, -40 C
     - 3.3
     - 29.1, 27.5
     - 2.31, 2.97
     - 85.7, 84.6
     - 0.341, 0.433
     - 91.4, 91.9
   * - ff, 125 C
     - 3.0
     - 26.3, 23.4
     - 0.79, 1.08
     - 95.2, 94.9
     - 0.125, 0.166
     - 92.5, 93.7
   * - ff, 125 C
     - 3.3
     - 27.7, 26.1
     - 0.95, 1.29
     - 92.6, 90.9
     - 0.146, 0.192
     - 92.0, 92.5

The least margin is 84.2 deg (ss, -40 C, 3.3 V, 1 pF, K_FS). The loop gain lies between 23.4 dB and 29.2 dB and falls by 1.5 dB to 2.9 dB from K_MIN to K_FS. With 10 pF the margin exceeds 90 deg at every corner, so the loop phase at the crossing lies above -90 deg there. Where that phase lead comes from was not traced. The extracted block crosses unity lower than the schematic with 1 pF (1.26 MHz against 1.86 MHz at tt, 3.0 V and K_MIN) because of the wiring capacitance on the outputs, and its margin is higher.

Open-output gain
----------------

In the filter each OTA integrates on the capacitance of its outputs, so the loss of every integrator is set by the open-output gain A = Gm / G_out. G_out is the conductance that each output sees in differential mode, where p1, p2, vrep, vgload and any cascode gate stay put. Each device whose drain is on an output then adds its own gds: on outp these are M4 and M5 of the quad, the main load M7 and the trim device M9. Row dc_gain asks for at least 40 dB at Gm 7.5 uS, the Gm of the filter's lowest lock, at every corner and both supplies.

The gain bench (benches/gain.sp) finds the k that gives 7.5 uS within 0.5 % as the hd3 bench finds 55 uS, with the outputs joined through a 0 V source and a 1 mohm resistor. It takes the input that nulls Iout at that k, so that a systematic offset of the extracted block cannot drive the open outputs apart, and then raises the resistor to 1e15 ohm with the CMFB loop still closed. The gain is the differential output over a 0.4 mV differential step centred on that input. When the output moves by more than 0.1 V the step is cut so that it moves by about 20 mV, because a cascoded stage would leave its linear range. The bench fails with a line that names the reason when 7.5 uS lies outside the control range, and when the gain has the wrong sign. On the schematic at tt, 3.0 V it agrees with an AC analysis at 1 Hz of the same open-output point to within 1e-5 dB (tests/test_gain_bench.py).

The engine reports G_out, its three parts and the gain at every point of the sweep, and the gain at 7.5 uS at each corner and supply (``python3 -m lofts analyse``). Each gds is the table's value at the device's own operating point.

.. list-table:: Open-output gain of the committed block at Gm 7.5 uS (gain bench: signoff sim signoff/tunable_ota.toml gain on the extracted block, 2026-12-24; engine: python3 -m lofts analyse, same day)
   :header-rows: 1
   :widths: 14 8 10 12 12 11 11 11 11

   * - Corner
     - vdd (V)
     - k
     - Bench (dB)
     - Engine (dB)
     - G_out (uS)
     - Quad (uS)
     - Load (uS)
     - Trim (uS)
   * - tt, 27 C
     - 3.0
     - 0.252
     - 20.09
     - 19.92
     - 0.758
     - 0.134
     - 0.567
     - 0.057
   * - tt, 27 C
     - 3.3
     - 0.239
     - 19.81
     - 19.67
     - 0.779
     - 0.154
     - 0.572
     - 0.054
   * - ss, -40 C
     - 3.0
     - 0.181
     - 17.95
     - 17.71
     - 0.977
     - 0.162
     - 0.739
     - 0.075
   * - ss, -40 C
     - 3.3
     - 0.172
     - 17.49
     - 17.30
     - 1.024
     - 0.190
     - 0.762
     - 0.072
   * - ss, 125 C
     - 3.0
     - 0.374
     - 22.76
     - 22.55
     - 0.560
     - 0.108
     - 0.410
     - 0.042
   * - ss, 125 C
     - 3.3
     - 0.357
     - 22.73
     - 22.54
     - 0.560
     - 0.122
     - 0.401
     - 0.038
   * - ff, -40 C
     - 3.0
     - 0.177
     - 17.23
     - 17.16
     - 1.041
     - 0.178
     - 0.784
     - 0.079
   * - ff, -40 C
     - 3.3
     - 0.168
     - 16.83
     - 16.79
     - 1.086
     - 0.207
     - 0.803
     - 0.076
   * - ff, 125 C
     - 3.0
     - 0.365
     - 22.11
     - 22.02
     - 0.595
     - 0.118
     - 0.432
     - 0.044
   * - ff, 125 C
     - 3.3
     - 0.347
     - 22.10
     - 22.05
     - 0.593
     - 0.133
     - 0.420
     - 0.040

The k column is the bench's. The engine reads 0.04 dB to 0.24 dB below the bench, well inside the 1.5 dB that tests/test_gain.py holds at tt and at ff, -40 C against the same bench on the schematic. The row misses by 17 dB to 23 dB. The quad, the loads and the trim carry about P1^2/2 of tail current at every Gm, so G_out stays near its full value while Gm falls with k, and three quarters of it comes from the main loads. In the kit's model of the 5 V pfet the early voltage does not grow from L = 15 um to L = 20 um (73 V against 72 V at the load's operating point, from the device tables), so longer loads give nothing. At the ten crossings of signoff/crossings.toml the bench reads 16.8 dB (ff, -40 C with high passives, 3.3 V) to 22.8 dB (ss, 125 C with low passives, 3.0 V), and sf, -40 C at 3.3 V gives 17.0 dB (signoff sim signoff/crossings.toml gain, extracted block, 2026-12-24, 111 core-seconds). The row stays on the pending list with its figure until the output stage below is built.

Output stage
------------

Eight output stages, the committed one among them, were solved by the engine at every corner and both supplies (``python3 -m lofts stages design/sizing.toml``, which reads design/output_stages.toml). Each is the committed sizing with the devices of the stage added or resized. The engine places the cascodes in series with their devices, solves their source nodes and bias branches from the tables, and divides the conductance behind each cascode by its gain: a node of conductance G behind a cascode of gds, gm and gmb reaches the output as gds G / (G + gm + gmb + gds). Every device of the stage carries the saturation flag (VDS - Vdsat below 50 mV after a 3 sigma threshold shift).

.. list-table:: Stages
   :header-rows: 1
   :widths: 18 82

   * - Stage
     - Devices
   * - plain
     - the committed stage
   * - plain_replica_pair
     - plain, with the replica pair devices MR3 and MR5 at 10 um, the quad's current density
   * - long_loads
     - M7, M8, MR7 and M30 at L = 20 um, the longest length of the kit's bounds, at their W/L
   * - nmos
     - NMOS cascodes M31 (outp) and M32 (outn), 4 x 25/2 um, on the joined drains of M4 and M5 (xp) and of M3 and M6 (xn); gate vcn from a bias branch of the reference
   * - pmos
     - PMOS cascodes M33 and M34, 10 x 20/1 um, between the joined drains of the load and trim (yp, yn) and the outputs; MR8 holds the replica MR7 at the VSD of M7, M41 holds M27 at the VSD of M9 and M42 holds M30 at the VSD of MR7; gate vcp from a copy of Iref; loads widened to 11 um and trim and M27 to 6 um; replica pair MR3 and MR5 narrowed to 10 um
   * - both
     - the devices of nmos and pmos together
   * - both_replica_pair
     - both, with MR3 and MR5 at the committed 12.5 um
   * - both_load_gate
     - both, with vcp from a copy of the load current (the sink M39 on vbias) in place of the copy of Iref

The bias branches follow the corners through the reference. vcp is the drain of the PMOS diode M38, which carries half of Iref through M39, a copy of MI at half width. vcn is the drain of the NMOS diode M36 stacked on the source of M37, a follower from vcm. M35 feeds M36 with half of Iref from its own wide PMOS diode M43, and M40 sinks Iref from the follower's source. M36 and M37 sit at the same VSB, so vcn lies above vcm by the difference of their overdrives, which the reference holds over temperature. A first stack of two NMOS diodes moved vcn from 2.30 V at ff, 125 C to 2.75 V at ss, -40 C. That put the quad into triode at the hot corners and the PMOS source of the stack into triode at the cold ones, because the window for the quad's drains moves with vcm while the stack moves with twice the threshold.

.. list-table:: Output stages at their worst corner and supply (python3 -m lofts stages design/sizing.toml, 2026-12-24)
   :header-rows: 1
   :widths: 16 10 14 14 10 9 9 9 9

   * - Stage
     - Gain at 7.5 uS (dB)
     - Least saturation margin at 3.0 V (mV)
     - Where
     - Offset at 55 uS, 3.0 V (mV)
     - idd at highest Gm (uA)
     - Least Gm at K_FS (uS)
     - Output common mode (mV)
     - Gate area (um^2)
   * - plain
     - 16.8
     - 122
     - ss, -40 C, M1, K_FS
     - 2.31
     - 368.4
     - 109.7
     - 37.8
     - 15382
   * - plain_replica_pair
     - 16.8
     - 117
     - ss, -40 C, MR1, K_FS
     - 2.32
     - 367.8
     - 109.7
     - 41.8
     - 15282
   * - long_loads
     - 16.9
     - 122
     - ss, -40 C, M1, K_FS
     - 2.09
     - 368.4
     - 109.7
     - 38.2
     - 20164
   * - nmos
     - 18.6
     - 81
     - ff, 125 C, M35, K_MIN
     - 2.31
     - 375.7
     - 108.0
     - 40.1
     - 16056
   * - pmos
     - 30.7
     - 47
     - ss, 125 C, M7, K_FS
     - 2.30
     - 370.2
     - 109.7
     - 4.8
     - 20151
   * - both
     - 49.9
     - 47
     - ss, 125 C, M7, K_FS
     - 2.29
     - 377.4
     - 108.0
     - 3.3
     - 20825
   * - both_replica_pair
     - 49.8
     - 46
     - ss, 125 C, M7, K_FS
     - 2.29
     - 378.1
     - 108.0
     - 60.5
     - 20925
   * - both_load_gate
     - 45.3
     - 43
     - ff, 125 C, M33, K_FS
     - 2.28
     - 379.4
     - 108.0
     - 2.9
     - 20834

The gain is the least over the five corners and both supplies, the offset and supply current the greatest, and the saturation margin the least over every point from K_MIN to K_FS at 3.0 V, net of the flag's 50 mV and 3 sigma. Every stage holds every device in saturation at 3.0 V and at 3.3 V. The output common mode is the engine's largest distance of vout from vcm over the sweep, with ideal matching. The offset counts the quad, the loads and the trim. A cascode's own threshold error moves its source node and so the current of the devices behind it by their gds only, about 0.1 mV at the input at 55 uS, and the offset model leaves it out.

Only the stages with both cascodes meet dc_gain. An NMOS cascode alone leaves the loads' 0.4 uS to 0.8 uS on the outputs, and a PMOS cascode alone leaves the quad's 0.11 uS to 0.21 uS, which caps the gain at 35 dB at 7.5 uS even with ideal loads. Longer loads change nothing, as shown above.

The chosen stage is both: NMOS cascodes on the quad's drains, PMOS cascodes on the main loads with the trim entering at the cascode node, and both gates biased from the reference. This is the stage of the architecture (section "Filter core"), except that the PMOS gate comes from a copy of Iref and not from a replica of the load current. With a wide cascode the source of M33 moves by only 30 mV to 40 mV from K_MIN to K_FS, so following the control current buys no headroom, and the copy of the load current gives M7 its least VSD at K_MIN, where the gain is read. At the same headroom margin it gives 45.3 dB against 49.9 dB.

.. list-table:: The chosen stage at each corner and supply (engine, python3 -m lofts stages, 2026-12-24)
   :header-rows: 1
   :widths: 16 8 14 14 14 14 14

   * - Corner
     - vdd (V)
     - Gain at 7.5 uS (dB)
     - G_out (nS)
     - Offset at 55 uS (mV)
     - idd at highest Gm (uA)
     - Gm at K_MIN (uS)
   * - tt, 27 C
     - 3.0
     - 52.5
     - 17.7
     - 1.69
     - 232.5
     - 3.29
   * - tt, 27 C
     - 3.3
     - 56.0
     - 11.9
     - 1.84
     - 274.7
     - 3.42
   * - ss, -40 C
     - 3.0
     - 50.8
     - 21.5
     - 2.19
     - 296.3
     - 4.89
   * - ss, -40 C
     - 3.3
     - 54.0
     - 15.0
     - 2.42
     - 356.4
     - 5.13
   * - ss, 125 C
     - 3.0
     - 54.1
     - 14.8
     - 1.29
     - 171.0
     - 2.06
   * - ss, 125 C
     - 3.3
     - 57.8
     - 9.6
     - 1.37
     - 198.3
     - 2.11
   * - ff, -40 C
     - 3.0
     - 49.9
     - 24.0
     - 2.29
     - 314.3
     - 4.95
   * - ff, -40 C
     - 3.3
     - 53.3
     - 16.2
     - 2.53
     - 377.4
     - 5.20
   * - ff, 125 C
     - 3.0
     - 53.2
     - 16.3
     - 1.33
     - 179.7
     - 2.06
   * - ff, 125 C
     - 3.3
     - 57.1
     - 10.5
     - 1.42
     - 208.1
     - 2.11

Behind the cascodes the loads still give about 85 % of G_out, because M33 is 1 um long and its gm ro is near 40. The gain clears both the row and the search's own bound of 46 dB by 3.9 dB at ff, -40 C, 3.0 V. The cost is 5,443 um^2 of gate area (35 % more), 9 uA of supply current at ff, -40 C, 3.3 V (four bias branches of half an Iref each), and 1.7 uS of Gm at K_FS at ss, 125 C, 3.0 V. That last loss comes from the quad, whose drains now sit 0.7 V to 0.95 V above its sources at K_FS in place of about 1.8 V, so M3 and M4 run closer to the edge of saturation. The loads keep their offset term, because they are widened at their length: their gm rises as the square root of W and their threshold sigma falls by as much.

The stage also removes most of the systematic common-mode error. With the loads at the VSD of their replica, what is left is the replica pair: MR3 and MR5 each carry a tenth of the tail current in one unit of the quad, while each quad device carries an eighth in the same unit, so the replica source sits 70 mV above p1 at K_FS and MR1 copies 0.7 % (3.0 V) to 1.4 % (3.3 V) too much. With MR3 and MR5 at 10 um the error falls from 60.5 mV to 3.3 mV. The same density error drives the rise of the output common mode towards the top of the range on the committed block (doc/crossings.rst). There the loads copy short, because they run at a lower VSD than their replica diode, and the two errors partly cancel. In the engine at tt, 3.3 V the committed block runs from -10.4 mV at K_MIN to +31.7 mV at K_FS. With MR3 and MR5 at 10 um alone (stage plain_replica_pair) the rise is gone and the loads' error is left, from -12.9 mV to -23.7 mV, and the worst error over the corners grows from 37.8 mV to 41.8 mV. The change of MR3 and MR5 therefore pays only together with the cascoded loads.

The engine's figures of the chosen stage were compared with ngspice on its schematic, a flat netlist of every device of the stage in the engine's node names (``python3 -m lofts stages design/sizing.toml --check both``, 2026-12-24). The same netlist of the plain stage reads the gain of the committed schematic to 0.01 dB.

.. list-table:: The chosen stage against ngspice on its schematic, 3.0 V
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - Corner
     - Gain, ngspice (dB)
     - Gain, engine (dB)
     - Least VDS - Vdsat at K_MIN, ngspice and engine (mV)
     - Least VDS - Vdsat at K_FS, ngspice and engine (mV)
   * - tt, 27 C
     - 52.86
     - 52.52
     - 209 (M35), 185 (M33)
     - 91 (M7), 111 (M7)
   * - ff, -40 C
     - 49.99
     - 49.87
     - 228 (M7), 197 (M33)
     - 94 (M8), 122 (M7)
   * - ss, 125 C
     - 54.67
     - 54.11
     - 139 (M35), 156 (M35)
     - 87 (M8), 98 (M7)

The margins are VDS - Vdsat of the least device without the flag's guard. The engine reads the loads' margin at K_FS 11 mV to 28 mV higher than ngspice, which the flag's 50 mV covers. tests/test_stages.py holds the gain at tt within 1.5 dB of ngspice.

One review of the change worked its cases on the stage's schematic (doc/design_review.rst, section "Review of the output stage"). It found the stage's gain, headroom, common-mode loop and start-up sound, and left three serious cases open for the build: the output common mode spreads by about 30 mV sigma with mismatch (case G1, which the committed block shares), it follows the input common mode at 3.3 V near K_FS (G2), and Gm at K_MIN needs a sigma of 0.80 uS, not 1.2 uS, to stay below 7.5 uS at 3 sigma (G3).

The build of the stage (netlist, layout and the search of its sizes, with the 46 dB bound, the window of Gm at K_MIN and the cases above) is the next issue. These figures are of the engine and of the stage's schematic, and no layout of the stage exists yet.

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

Devices
-------

Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 (nfet) or sky130_fd_pr__pfet_g5v0d10v5 (pfet). NMOS bulks are at vss and PMOS bulks at vdd. The sizes are those of the searched sizing in design/sizing.toml. W is the total width of one unit, drawn as the listed number of fingers, and each device is built from the listed number of repeated units.

.. include:: ota_core_devices.rst

Layout
------

The cell is drawn by the layout writer (doc/layout.rst) from the sizing file and the floorplan in lofts/floorplans.toml. Its groups sit on three shelves. The main loads with their replica MR7 and M30 fill the bottom shelf in three rows of 17 units. The input quad and the CMFB amplifier share the middle shelf, and the tails and the trim devices the top one.

.. list-table:: Groups of ota_core
   :header-rows: 1
   :widths: 12 10 48 30

   * - Group
     - Ring
     - Rows (dummies at both ends of each)
     - Pattern
   * - loads
     - n-well
     - M7 22, M8 22, MR7 6 and M30 1 in three rows of 17
     - interdigitated, point-symmetric
   * - quad
     - substrate
     - MR3, M3 M5 M6 M4 M3 M5 M6 M4 / M4 M6 M5 M3 M4 M6 M5 M3, MR5
     - common centroid, replicas in opposite corners
   * - cmfb
     - substrate
     - M21 M23 M24 M22 / M25 M26 M29 M28 M26 M25
     - each pair symmetric about the row centre
   * - tails
     - substrate
     - M1 8, M2 8, MR1 and MR2 in one row of 18
     - interdigitated palindrome
   * - trim
     - n-well
     - M9 M27 M10 / M10 M27 M9
     - common centroid

The quad takes its devices in the order M3, M5, M6, M4, so that each row ends with one device of outn (M3) and one of outp (M4), and the spread of the devices about the centre is the same for both outputs (design review, case Z1). The replica pair devices MR3 and MR5 take the first and last places of the array in place of two dummies. A dummy of every group has its gate, source and drain on the group's rail.

The supply spine of vss runs between the input spines and the output spines at the left edge of the cell, so that inp and inn do not lie beside outp or outn over the height of the cell (case Z6). The rail track of each row takes the height of the diffusion that the other tracks leave, up to 2 um, and every ring is tapped at its left side and at its right side. This keeps the drop on vss at the tail sources small, although the signed-off netlist carries no supply resistance (case Z2).

.. list-table:: Layout figures (signoff run signoff/tunable_ota.toml, 2026-12-23)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - ota_core.area_um2
     - 39469
     - 12568 um2 of it is the sized gate area and 1588 um2 the gate area of 18 dummies
   * - devices matched in LVS
     - 103
     - after parallel devices are merged and shorted dummies dropped
   * - ota_core.wiring_fF
     - 4212
     - wiring capacitance of the project's extraction
   * - resistors and capacitors in the extracted netlist
     - 1571, 1926
     - on the signal nets only, 575 of the resistors on vg1 and 575 on vg2

The cell alone was 54058 um2 when its groups stood in one column with one trunk bus on its left. The same run passed drc, lvs and pex on every cell and the block, met cm_error (worst 34.0 mV at ss, -40 C, 3.0 V) and caught the four planted faults, and ended SIGNOFF OPEN, with only the pending rows of the spec group failing. It took 856 s user and 22 s system time (288 s wall, /usr/bin/time), 224 s of the wall time in the faults.

The sign-off simulates the project's own extraction (build/extracted/ota_core_rc.spice), which flow/extract_rc.tcl writes with Magic. The signal nets carry their wire resistance. vdd and vss carry none, because on the sizing before the search (commit e8bcd5e) their guard rings and taps added about 50,000 resistors and moved Gm by about 1 %. Magic's extresist moves coupling capacitance to ground and counts some of it twice, so the script takes the capacitors of the plain extraction and spreads each one over the resistor pieces of its net in proportion to the capacitance extresist gave them. The total then equals that of the plain extraction, which the script checks. doc/tunable_ota.rst gives the cost of the extracted views in ngspice (``make bench-extracted``) and the Gm that a full extraction with supply resistance gives.