Sizing engine
=============

``lofts/engine.py`` solves the operating point of every device of tunable_ota at each control ratio k, each corner of the specification and each supply, from the device tables of ``make tables`` (table mode) or from one square law a device type (square-law mode). It shows where the translinear loop leaves square law, where a device runs out of headroom and where the specification's rows are missed, before any netlist is simulated. ``python3 -m lofts analyse design/sizing.toml`` runs it on a sizing file.

Cells
-----

The engine solves the three cells of the block from the connection lists of ``lofts/topology.py``, the same lists from which the netlists are written. The cells are described in doc/ota_core.rst, doc/gm_control.rst and doc/bias_ref.rst, and the block in doc/tunable_ota.rst.

Every nfet has its bulk at vss and every pfet at vdd, so M12, M14, MB and the replica and input devices carry body effect. ictrl is sourced into vg1, and the benches source it from vdd as k times the current sunk at iref, with iref held at vdd.

The committed sizing makes the four loop devices and M15 one unit of the tails (12 um fingers, two fingers, L = 4 um), so m = 1/8 by width. MB is four units of MA, MPA and MPB are one MP1 each, so Ia = Ib = Iref.

M17 runs at its own VSD. The architecture asks for M17 to be cascoded or held at the VSD of M16 (design review, case R3). A cascode M18 equal to M16, whose gate is one VSG of a replica of M16 and one of a replica of M18 below vdd (both pfet diodes 8/8 um with three fingers, fed with a copy of Iref), was tried in the engine on this sizing. Its gate came to 0.23 V at tt and 3.0 V, which leaves the nfet that feeds the stack in triode, and the stack had no operating point at ss, -40 C at either supply or at ff, -40 C and 3.0 V. An estimate without the body effect of the upper diode, calculated without simulation, leaves 0.35 V at ss, -40 C and 3.3 V, so the failure at 3.3 V depends on that body effect. The plain mirror with L = 8 um was kept. The engine solves it at its own VSD, so its error is part of every Gm the engine reports (case V1 of the design review).

Models
------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Mode
     - Device currents
   * - table
     - ID, gm, gds, gmb, Vth, Vdsat and Cgg from the tables at each device's own VGS, VDS and VSB (doc/device_tables.rst). Weak inversion, body effect, channel-length modulation and mobility loss are in the tables.
   * - square law
     - KP and Vth of each device type and corner, fitted at L = 10 um. ID = beta/2 (VGS - Vth)^2 in saturation and the triode law below Vdsat, with no body effect, no channel-length modulation and no current below Vth. Cgg is 2/3 Cox W L with Cox from the table at the fit point.

Solution
--------

The cells are solved in the order below, each step as one unknown at a time with the others held, and the steps that feed back on each other are repeated. Every step is vectorised over the points of one corner. The roots are found by safeguarded Newton steps on the slopes gm, gds and gmb of the same table call, or by the bracketing method of Chandrupatla (find_root of scipy.optimize.elementwise) where no slope is at hand. A diode-connected device with its source at its bulk is inverted from a monotone cubic of VGS against log ID.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Step
     - Unknowns
     - Equation
   * - beta multiplier
     - nr, na, nb
     - current of MB at VGS = V(na) - V(nr), VSB = V(nr) equals that of MT; the zero-current state at V(nr) = 0 is kept out of the bracket
   * - start-up
     - ns
     - MS3 against MS2
   * - loop bias
     - ib, ia
     - M13 carries Ia + Ib, M14 carries Ia at VSB = V(ib), with MPA and MPB at their own VSD
   * - loop (equations 12 and 13)
     - I12, vg1, d
     - I11 = I12 + Ictrl in M11, M12 at VGS = V(ia) - V(vg1), VSB = V(vg1) and its drain at vdd - VSG16
   * - second tail gate
     - vg2
     - M15 carries the current of M17 at VSD = vdd - V(vg2)
   * - pairs (equations 6 and 8)
     - p1, p2
     - each tail current equals the sum of its pair at zero input, outputs at the common mode
   * - replica and loads
     - pr1, pr2, vrep
     - one Newton solve of the three together, because MR3 and MR5 reach triode near the ends of the range
   * - trim and CMFB
     - vgload, vbias, sy, sx, output common mode
     - M9 supplies (I1 + I2)/2 less M7, M27 carries the matching current, the degenerated pair sets the output common mode

Gm is gm of M3 less gm of M5, each taken at half its tail current from the tables, which is equation 9 with beta taken at each device's own point. Equations 5, 9 and 15 are also reported with the square-law beta of the input device, so the difference between the table and square law can be read at each point. P1 = sqrt(I1) + sqrt(I2), P2 = sqrt(I11) + sqrt(I12) and m = (P2/P1)^2 are reported at every point, and the total current is compared with equation 11.

A point is reported as converged only when Kirchhoff's current law holds at every node to 1e-4 of its largest branch (of 1 nA where every branch is smaller), every root was found and every device lies inside the table grid. Any other point is printed as not converged with its reason, and none of its figures is printed. The reasons the circuit itself gives are named first: the start-up device MS1 conducting at the operating point, the main loads carrying more than (I1 + I2)/2, the trim devices unable to supply the trim, and the trim needing more than the CMFB tails give. Otherwise the first node without a solution in the order of the table above, a device outside the grid or a node where the current law is not met is named.

The engine solves M3 and M4, M5 and M6, M7 and M8, M9 and M10, M21 and M22, and M23 and M24 as the two halves of one pair, so a sizing in which the two differ is refused.

A study outside CI varied the width of every device group of the committed sizing at random by a factor of 0.7 to 1.4 and its length by one step of the table lengths, with K_MIN, K_FS and vcm also drawn, for 40 candidates at all five corners (fixed seed 4101). No candidate raised an error. Two candidates converged at every point and 16 at some of their points. Of the 38 with failed points, the reason given was the start-up device in 4, the loads against the trim in 16, the CMFB tails in 15 and the trim devices in 1 (the first of these that applied, in this order). In the other 2 the current law was not met at a node or a device left the grid. The study was run once and is not part of CI.

Flags
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Flag
     - Raised when
   * - eq7
     - vcm - Vp - Vth of either pair is below 0.2 V, the differential input of the hd3 row
   * - saturation
     - VDS - Vdsat - 3 sigma(Vth) of any device is below 50 mV. sigma(Vth) is that of the difference of two devices of its size from the mismatch table. MT, M28 and MS3 are drawn to work in triode and MS1 to be off, so they are not checked.
   * - loop_open
     - I12 is below 5 % of I11
   * - sign
     - at K_MIN, Gm minus 3 sigma is at or below 0 or Gm plus 3 sigma is at or above the gm_min bound. sigma comes from the mirrors M11 to M1, M15 to M2 and M16 to M17. Mismatch inside the loop does not move Gm at a given k, because I11 - I12 = Ictrl holds at node vg1.
   * - cmfb
     - the common-mode unity-gain frequency with 1 pF on each output is above 0.4 times the pole at vgload. The loop is taken as the degenerated pair (gm and gmb of M21 to M24, gds of M28) into the diode M27 and the trim gm of M9 and M10 into the output capacitance, and the pole as gm of M27 over the gate capacitance of M9, M10 and M27. Junction capacitance is not in the tables and is left out.

Note that with K_FS near P2^2 over the iref current, as the architecture sets it, square law puts I12 at about 0.07 % of I11 at K_FS, so loop_open is raised over the top of the range in both modes. It marks where square law no longer holds P1, which is where the architecture expects it, and is not a fault of the sizing.

Estimates
---------

For every corner and both supplies the engine reports the figures below and holds them against the rows of signoff/tunable_ota.limits.toml, at the supplies that each row names.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Figure
     - Row
     - How it is found
   * - Gm low
     - gm_min
     - least Gm of the sweep from K_MIN to K_FS
   * - Gm high
     - gm_max
     - greatest Gm of the sweep
   * - idd
     - idd_gm_max
     - supply current at the point of greatest Gm, every branch of the three cells from its own operating point, with ictrl and the iref copy
   * - HD3
     - hd3
     - at the k where Gm is mid-range (the mean of the gm_min and gm_max bounds, within 1 %), both pairs solved at 32 phases of a 0.1 V peak differential sine with their tails at their own VDS, the third harmonic over the first from a discrete Fourier sum
   * - offset
     - offset
     - at mid-range Gm, the root sum of gm sigma(Vth) and ID sigma(beta) of the pairs M3/M4 and M5/M6, the loads M7/M8 and the trim devices M9/M10, over Gm
   * - S
     - none
     - Vov of M3 plus Vov of M5 at mid-range Gm

HD3 is the static distortion of the pairs. It leaves out the loads, the CMFB and every frequency effect, which the hd3 bench will measure. The same Fourier sum gives the fundamental of Iout over the amplitude, which carries the sign of Gm and is checked against it.

Command
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``python3 -m lofts analyse design/sizing.toml``
     - prints a table of points and a table of estimates for every corner, in table and in square-law mode, and writes build/engine/points.csv, build/engine/estimates.csv and build/engine/gm_CORNER.png (Gm against k, both supplies, both modes, flagged points marked)
   * - ``make analyse``
     - the same on the committed sizing, after the tables
   * - ``make bench-engine``
     - processor time of one analysis in table mode (``python3 -m lofts.speed``)
   * - ``python3 -m lofts proof design/sizing.toml``
     - compares both modes with ngspice operating points of netlist/tunable_ota.spice and writes build/proof/points.csv and build/proof/gm_proof.png, a plot of Gm against k from ngspice and both modes; part of ``make``, described in doc/tunable_ota.rst, section "Proof of the engine"

Options ``--mode``, ``--tables``, ``--limits`` and ``--output`` choose one mode, another table folder, another limits file and another output folder. A garbled or incomplete sizing file, a limits file without one of the rows gm_min, gm_max, idd_gm_max, hd3 and offset or without its bound or supply, and a corner that the tables do not hold are refused with one line naming the entry, and nothing is written. A study can ask for k outside K_MIN to K_FS through ``operating_points(..., beyond=True)``, and a negative k is always refused.

Results for the committed sizing
--------------------------------

From ``python3 -m lofts analyse design/sizing.toml`` on 2026-12-23, on the tables in build/tables. Every point of both modes converged.

.. list-table:: Table mode
   :header-rows: 1
   :widths: 12 7 10 10 10 9 10 9 9 14

   * - Corner
     - vdd
     - Gm low uS
     - Gm high uS
     - idd uA
     - HD3 dBc
     - offset mV
     - S V
     - sigma Gm uS
     - misses
   * - tt
     - 3.0
     - 2.97
     - 159.1
     - 233.6
     - -53.0
     - 4.11
     - 0.839
     - 0.89
     - offset
   * - tt
     - 3.3
     - 3.10
     - 172.2
     - 275.3
     - -55.3
     - 4.48
     - 0.935
     - 0.91
     -
   * - ss_cold
     - 3.0
     - 4.56
     - 230.0
     - 306.1
     - -53.4
     - 5.38
     - 0.796
     - 1.38
     - offset
   * - ss_cold
     - 3.3
     - 4.79
     - 249.5
     - 363.0
     - -55.5
     - 5.94
     - 0.898
     - 1.40
     -
   * - ss_hot
     - 3.0
     - 1.81
     - 101.2
     - 166.2
     - -52.2
     - 3.12
     - 0.903
     - 0.52
     - offset
   * - ss_hot
     - 3.3
     - 1.86
     - 108.5
     - 193.1
     - -54.1
     - 3.32
     - 0.988
     - 0.54
     -
   * - ff_cold
     - 3.0
     - 4.60
     - 240.3
     - 326.2
     - -53.9
     - 5.67
     - 0.814
     - 1.42
     - offset
   * - ff_cold
     - 3.3
     - 4.84
     - 261.1
     - 387.6
     - -55.9
     - 6.26
     - 0.917
     - 1.43
     -
   * - ff_hot
     - 3.0
     - 1.81
     - 105.0
     - 175.3
     - -52.6
     - 3.24
     - 0.915
     - 0.54
     - offset
   * - ff_hot
     - 3.3
     - 1.86
     - 112.6
     - 203.7
     - -54.5
     - 3.46
     - 1.001
     - 0.55
     -

The offset row is held at 3.0 V only, so the 3.3 V offsets are printed and not scored. At mid-range Gm and tt, 3.0 V the trim devices M9 and M10 give 3.7 mV of the 4.11 mV, the loads 1.5 mV and the quad 1.0 mV (case U2 of the design review). M1 and its replica MR1 fail the saturation flag over the top two or three points of the range at 3.3 V at every corner, where S grows with the supply and pulls p1 down. eq7 is raised over the upper half of the range (from 88 uS at tt and 3.0 V), where pair 2 runs at a small overdrive. No sign flag is raised, and the cmfb ratio lies between 0.09 and 0.15. The total current differs from equation 11 by at most 2.8 %, and m lies between 0.124 and 0.137 against 0.125 by width.

In square-law mode the same sizing gives Iref about 25 % higher than in table mode, because MB and MT lose their body effect. Gm high rises to 192 uS (tt) and 273 uS to 285 uS at the cold corners, idd at the greatest Gm reaches 449 uA (ss, -40 C) and 482 uA (ff, -40 C) at 3.3 V and 419 uA at ff, -40 C and 3.0 V, which miss idd_gm_max, and the sign flag is raised at both cold corners. The replica devices MR3 and MR5 fail the saturation flag at 3.0 V in square-law mode and not in table mode. These differences are what the table mode is for. Against ngspice operating points of the schematic at 27 C and 3.3 V, the table mode's Gm lies within 2.1 % at tt, ss and ff and the square law's misses 15 % at every point (doc/tunable_ota.rst, section "Proof of the engine").

Run time
--------

``python3 -m lofts.speed design/sizing.toml`` (the command of ``make bench-engine``) was run three times on 2026-12-23 on this 8-core machine with one thread, with no other job running. One analysis of five corners, two supplies and eleven control points in table mode took a median of 0.82 s, 0.65 s and 0.85 s of processor time over five runs that keep the table splines (least 0.56 s), against a target of 1 s. The first run of a process, which builds the splines, took 2.5 s to 4.4 s over the day. The same command on the engine's first commit, run in turn with these, gave medians of 1.02 s, 0.87 s and 0.57 s, so the spread between runs is the machine's and not the code's. With the bracketing root taken from scipy's find_root, three runs of ``make bench-engine`` in turn with three of the Illinois version gave medians of 0.90 s, 1.00 s and 1.20 s against 0.97 s, 0.89 s and 0.90 s (Python 3.13, scipy 1.18.1, one core). find_root needs 244 function evaluations an analysis against 273, but its bookkeeping raises the processor time spent in the bracketing root from about 0.18 s to 0.30 s an analysis. A search evaluates its candidates on kept splines, so hundreds of candidates take minutes.
