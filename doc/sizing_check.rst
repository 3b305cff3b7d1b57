Schematic check of the sizing
=============================

The sizing chosen by the engine is checked by ngspice on the schematic netlists (netlist/tunable_ota.spice, and netlist/ota_core.spice for the cm bench), outside the engine, at the five corners and both supplies of signoff/tunable_ota.limits.toml. Each figure is held against its row of the limits, or against row cm_error of signoff/tunable_ota.toml, and is reported as pass, miss or error. A row holds only at the supplies that it names, so a figure at another supply is printed without a verdict. ``make check-sizing`` runs the check after ``make netlist`` and the tables. It is not part of make's main job or of CI and must be run whenever design/sizing.toml changes.

The netlists must have been written from the sizing that is checked. Any other netlist is refused before anything is simulated.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 16 44 24 16

   * - Measurement
     - Bench
     - Figures
     - Row
   * - operating_points
     - the proof deck of lofts/proof.py, 23 evenly spaced k from K_MIN to K_FS, each at zero input and at a 1 mV differential step, one ngspice run for each corner and supply
     - Gm at K_MIN, Gm at K_FS, supply current at K_FS
     - gm_min, gm_max, idd_gm_max
   * - hd3
     - the proof deck at the k of 55 uS, with a 200 mVpp differential sine at 1 MHz about vcm
     - k of 55 uS, Gm there, HD3 of Iout
     - hd3
   * - cmfb
     - the proof deck with Middlebrook's double injection between cmfb and vgload, 1 pF and 10 pF from each output to vss, at K_MIN and K_FS, one ngspice run for each corner and supply
     - loop gain at 1 Hz, unity-gain frequency, phase margin
     - cmfb_pm
   * - cm
     - benches/cm.py with its own options on netlist/ota_core.spice
     - output common-mode error
     - cm_error
   * - offset
     - lofts/offset.py: the proof deck with the kit's mismatch section, 200 samples from seed 5001, at the k of 55 uS
     - offset sigma
     - offset
   * - gm_spread
     - lofts/gm_spread.py: the proof deck with the kit's mismatch section, 200 samples from setseed 1, at K_FS, at the corner and supply of least guarded gm_max margin in the engine
     - Gm mean and sigma, samples below the gm_max bound
     - none (the search's Gm guard)

Every bench joins outp to outn through one 0 V source, sources ictrl from vdd as k times the current sunk at iref and holds the inputs at vcm, as the proof deck does. Iout is twice the current in the 0 V source.

The offset runs at 3.0 V, the supply of its row, and only at the corners whose engine offset lies within 10 % of the worst corner's. Its figure is held to a true sigma of 2.37 mV, the figure whose 40-sample sigma reads above the row's 3 mV with 1 % probability (doc/sizing_search.rst), so one sample sigma of the sign-off is not left to chance.

The Gm Monte Carlo checks the search's Gm guard where it binds. The corner and supply are those of the least gm_max margin as the search computes it (Gm at K_FS lowered by the proof's error and by 2.13 sigma of the engine's spread). Its count of samples below 100 uS is held to 4 of 200, which is 200 times half the failure budget of the yield row (1.66 %), rounded up (doc/sizing_search.rst, section "Guards"). The engine's Gm and sigma at K_FS are printed beside the Monte Carlo's.

A new measurement is one more entry of ``MEASUREMENTS`` in lofts/check.py, with the rows that it covers.

HD3
~~~

The k of 55 uS is found on a monotone cubic through the 23 swept points of the corner and supply. The hd3 deck first measures Gm at that k from the 1 mV step. When it lies more than 1 % from 55 uS, k is moved along the slope of the cubic and the deck is run again, three runs at most, after which the figure is an error. The transient then runs for 4 periods of settling and 16 sampled periods, with the largest time step at 1/128 of a period. The samples are interpolated onto a grid of 128 points a period, and HD3 is the ratio of the third harmonic of Iout to its fundamental over the 16 periods. The fundamental of Iout over that of the input must lie within 5 % of the step Gm, with the same sign, or the figure is an error.

At tt and 3.3 V, 64 and 256 points a period moved HD3 by 0.05 dB and 0.01 dB from 128 points, and 2 periods of settling by 0.02 dB from 4.

Common-mode loop
~~~~~~~~~~~~~~~~

The 0 V source between cmfb and vgload is replaced by a voltage source from cmfb to vgload (0 V at DC, so the loop stays closed at its operating point), and a current source into vgload. Two AC runs, one with each source at unit amplitude, give the voltage ratio Tv = -v(cmfb)/v(vgload) and the current ratio Ti = i/(1 - i), i being the current of the voltage source from vgload to cmfb. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances on either side of the break. The frequency runs from 1 Hz to 10 GHz with 20 points a decade. The unity-gain frequency is the first crossing of |T| = 1, interpolated on log scales, and the phase margin is 180 deg plus the phase of T there. A loop whose phase at 1 Hz lies beyond 90 deg (positive feedback) or whose gain does not cross unity is an error.

Each case is preceded by an operating point whose k is read back, so that a control ratio that did not take is an error.

A hand estimate is printed beside each case. It takes the small-signal figures of the engine's devices at the same corner, supply and k, with one pole at the outputs and one at cmfb:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Estimate
   * - degenerated pair
     - Gx = (gm21 + gm22)/(gm21 + gm22 + gmb21 + gmb22) / (1/gds28 + 1/(gm21 + gm22 + gmb21 + gmb22) + 1/(gm23 + gm24 + gmb23 + gmb24))
   * - loop gain
     - Gx gm9 / (gm27 (gds7 + gds9))
   * - unity-gain frequency
     - Gx gm9 / (2 pi gm27 (Cload + Cgg21))
   * - pole at cmfb
     - gm27 / (Cgg9 + Cgg10 + Cgg27)
   * - phase margin
     - 90 deg - atan(unity-gain frequency / pole at cmfb)

The input devices do not enter the output conductance, because their tails cascode them for the common mode.

Command
-------

``python3 -m lofts check design/sizing.toml`` runs every measurement and prints the table. It writes build/check/figures.csv (one line for every figure, with its case, bound, verdict, the engine's figure or the hand estimate beside it and the reason of any error, and the core-seconds of each measurement) and build/check/table.txt. ``make check-sizing`` also records the table in design/sizing_check.txt beside the sizing.

Options ``--tables``, ``--limits``, ``--signoff`` and ``--output`` choose other tables, limits, sign-off configuration and output folder, ``--only`` runs some of the measurements and ``--record`` writes a copy of the table.

The exit status is 0 when every figure is within its bound, 1 when one misses and 2 when one could not be measured. A missing ngspice, a run that fails, a raw file that is missing, garbled or lacks a vector, a printed line of the cm bench that is not understood and a k of 55 uS that cannot be found are errors of the figures of that corner and supply, and the other corners still run. At most two ngspice processes run at once, each with one thread. The core-seconds of each measurement are those of its child processes (ngspice, and the cm bench with its ngspice), and those of the check's own process, the engine included, are given apart.

Results for the committed sizing
--------------------------------

From ``make check-sizing`` on the committed sizing (trial 1067), 2026-12-23, recorded in design/sizing_check.txt. All 83 figures were measured, and every one meets its bound.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Row
     - Bound
     - Worst figure
     - Where
   * - gm_min
     - at most 10 uS at 3.0 V
     - 4.97 uS
     - ff, -40 C, 3.0 V
   * - gm_max
     - at least 100 uS at 3.0 V
     - 107.4 uS
     - ss, 125 C, 3.0 V
   * - idd_gm_max
     - at most 400 uA
     - 364.4 uA
     - ff, -40 C, 3.3 V
   * - hd3
     - at most -50 dBc
     - -51.9 dBc
     - ss, -40 C, 3.0 V
   * - cmfb_pm
     - at least 55 deg
     - 80.9 deg
     - ss, -40 C, 3.3 V, K_FS, 1 pF
   * - cm_error
     - at most 50 mV
     - 29.4 mV
     - ss, -40 C, 3.0 V
   * - offset
     - at most 2.37 mV true sigma
     - 2.16 mV
     - ff, -40 C, 3.0 V, 200 samples
   * - Gm samples below 100 uS
     - at most 4 of 200
     - 0
     - ss, 125 C, 3.0 V, K_FS, 200 samples

The Gm Monte Carlo ran at ss, 125 C, 3.0 V, where the engine's guarded gm_max margin is least (+4.00 %). Its 200 samples give Gm 107.38 uS mean and 1.530 uS sigma, against 109.7 uS and 1.580 uS from the engine. The engine in table mode lies above ngspice by 0.7 % to 2.7 % in Gm at K_MIN, 0.7 % to 2.1 % in Gm at K_FS and 1.1 % to 4.6 % in the supply current at K_FS, its k of 55 uS lies 0.5 % to 1.9 % below, and its static HD3 within -0.3 dB to +0.9 dB of the transient.

Run time
--------

.. list-table:: make check-sizing, 2026-12-23, with a sign-off run on the same machine
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Core-seconds
     - Runs
   * - operating_points
     - 13.6
     - 10 ngspice runs
   * - hd3
     - 31.8
     - 10 ngspice runs
   * - cmfb
     - 8.9
     - 10 ngspice runs of 4 cases each
   * - cm
     - 16.1
     - 10 runs of benches/cm.py
   * - offset
     - 70.5
     - 2 corners of 200 samples, 25 samples a run
   * - gm_spread
     - 35.2
     - 200 samples, 25 samples a run
   * - the check's own process, the engine included
     - 3.0
     -
   * - total
     - 179.1
     - 1 min 57 s on the wall with two processes at once

Tests
-----

tests/test_check.py runs in CI in about 30 core-seconds. It runs the operating points at every corner and supply and holds each figure within 15 % of the engine and within its row, one transient at tt and 3.3 V with 1 period of settling and 4 sampled periods (HD3 within 2 dB of the engine), one loop case at tt, 3.3 V, K_FS and 1 pF (within 2 dB, 25 % and 5 deg of the hand estimate), the cm bench at tt and 3.0 V, a 4-sample offset case at the corners the offset rule picks and a 4-sample Gm case at the corner of least gm_max margin. The harmonics are checked on a sine with a known third harmonic, the loop gain formula on a driver and load of known impedances and the margins on a two-pole loop solved in closed form. A missing ngspice, one that writes nothing and one that writes garbled raw files give errors of every measurement and no pass. Each row is tested just past its bound and at it. The loop case is a listed miss (xfail): on the committed sizing the hand estimate gives 75.8 deg of phase margin against 83.0 deg in ngspice (design/sizing_check.txt), outside its 5 deg.
