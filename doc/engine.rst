Sizing engine
=============

``lofts/engine.py`` solves the operating point of every device of tunable_ota at each control ratio k, each corner of the specification and each supply, from the device tables of ``make tables`` (table mode) or from one square law a device type (square-law mode). It shows where the translinear loop leaves square law, where a device runs out of headroom and where the specification's rows are missed, before any netlist is simulated. ``python3 -m lofts analyse design/sizing.toml`` runs it on a sizing file.

Cells
-----

The engine solves the three cells of the block from the connection lists of ``lofts/topology.py``, the same lists from which the netlists are written. The cells are described in doc/ota_core.rst, doc/gm_control.rst and doc/bias_ref.rst, and the block in doc/tunable_ota.rst.

Every nfet has its bulk at vss and every pfet at vdd, so M12, M14, MB and the replica and input devices carry body effect. ictrl is sourced into vg1, and the benches source it from vdd as k times the current sunk at iref, with iref held at vdd.

The committed sizing makes the four loop devices and M15 one unit of the tails (two fingers of 12.5 um, L = 4 um), and the tails ten units, so m = 1/10 by width. MB is four units of MA, MPA and MPB are one MP1 each, so Ia = Ib = Iref.

M17 runs at its own VSD. The architecture asks for M17 to be cascoded or held at the VSD of M16 (design review, case R3). A cascode M18 equal to M16, whose gate is one VSG of a replica of M16 and one of a replica of M18 below vdd (both pfet diodes 8/8 um with three fingers, fed with a copy of Iref), was tried in the engine on the sizing before the search (commit e8bcd5e). Its gate came to 0.23 V at tt and 3.0 V, which leaves the nfet that feeds the stack in triode, and the stack had no operating point at ss, -40 C at either supply or at ff, -40 C and 3.0 V. An estimate without the body effect of the upper diode, calculated without simulation, leaves 0.35 V at ss, -40 C and 3.3 V, so the failure at 3.3 V depends on that body effect. The plain mirror was kept, and the search sized it (two fingers of 9 um, L = 6 um in the committed sizing). The cascode was not tried again on the searched sizing, because the trial was a change of the engine's connection lists that is not in the tree. The engine solves it at its own VSD, so its error is part of every Gm the engine reports (case V1 of the design review).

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

A study outside CI varied the width of every device group of the sizing before the search (commit e8bcd5e) at random by a factor of 0.7 to 1.4 and its length by one step of the table lengths, with K_MIN, K_FS and vcm also drawn, for 40 candidates at all five corners (fixed seed 4101). No candidate raised an error. Two candidates converged at every point and 16 at some of their points. Of the 38 with failed points, the reason given was the start-up device in 4, the loads against the trim in 16, the CMFB tails in 15 and the trim devices in 1 (the first of these that applied, in this order). In the other 2 the current law was not met at a node or a device left the grid. The study was run once, its script is not in the tree and it is not part of CI, so it was not repeated on the searched sizing. The search itself records the reason of every candidate that did not converge (Sizing search, section "Method").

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
     - at K_MIN, Gm minus 3 sigma is at or below 0 or Gm plus 3 sigma is at or above the gm_min bound, with sigma the Gm spread of section "Gm spread"
   * - cmfb
     - the common-mode unity-gain frequency with 1 pF on each output is above 0.4 times the pole at vgload. The loop is taken as the degenerated pair (gm and gmb of M21 to M24, gds of M28) into the diode M27 and the trim gm of M9 and M10 into the output capacitance, and the pole as gm of M27 over the gate capacitance of M9, M10 and M27. Junction capacitance is not in the tables and is left out.

Note that with K_FS near P2^2 over the iref current, as the architecture sets it, square law puts I12 at about 0.024 % of I11 at K_FS on the committed sizing (python3 -m lofts analyse, 2026-12-23), and the table mode at 0.52 % to 1.5 %, so loop_open is raised over the top of the range in both modes. It marks where square law no longer holds P1, which is where the architecture expects it, and is not a fault of the sizing.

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
     - at mid-range Gm, the root sum of gm times sigma(dID)/gm of the pairs M3/M4 and M5/M6, the loads M7/M8 and the trim devices M9/M10, each at its own gm/ID, over Gm (section "Offset model")
   * - S
     - none
     - Vov of M3 plus Vov of M5 at mid-range Gm
   * - gain
     - dc_gain
     - at the k where Gm is 7.5 uS (within 1 %, found as the mid-range point is), Gm over the conductance that each output sees (section "Output conductance and gain")

HD3 is the static distortion of the pairs. It leaves out the loads, the CMFB and every frequency effect, which the hd3 bench will measure. The same Fourier sum gives the fundamental of Iout over the amplitude, which carries the sign of Gm and is checked against it.

Offset model
------------

The offset sigma at mid-range Gm is the root sum of four pair terms over Gm. Each term is gm of one device of the pair times sigma(dID)/gm of a pair of that size at the device's own gm/ID. The pairs are M3/M4 and M5/M6 of the quad, the loads M7/M8 and the trim devices M9/M10. sigma(dID)/gm is read from the mismatch table (doc/device_tables.rst, section "Mismatch"), which holds it against gm/ID for each device type, and it scales as 1/sqrt(W L) with W the total width of the device's units. The kit varies the threshold alone, so the current mismatch is taken whole and no beta term is added. The tails, the replica and the CMFB act on both outputs alike and move the offset only in second order, so they are left out.

The model was checked against a Monte Carlo of the tunable_ota schematic in the kit's mismatch section (``lofts/offset.py``). That study was made on the sizing before the search (commit e8bcd5e), where it found the fault of the engine's earlier model, and its figures below are kept as they were. The figures of the committed sizing follow it. Each sample is one mc_source of the deck after setseed, driven as in the proof (ictrl from vdd as k times the current sunk at iref, one 0 V source between the outputs, cmfb joined to vgload, inputs at vcm). The offset of a sample is the differential input at which the short current crosses zero, found by a secant through 0 V and 1 mV and corrected by a third operating point at that input. The correction never exceeded 4.1 uV in the runs of the earlier sizing. Twenty-five samples share one ngspice process, which put one sample at 0.24 core-seconds with model loading on that sizing.

.. list-table:: Offset sigma at mid-range Gm, sizing before the search (commit e8bcd5e), 200 samples, seeds 5001 to 5200, run on 2026-12-23
   :header-rows: 1
   :widths: 22 12 13 14 14 13 12

   * - Corner
     - vdd (V)
     - k
     - Engine before (mV)
     - Engine after (mV)
     - ngspice (mV)
     - ngspice mean (mV)
   * - tt
     - 3.0
     - 1.772
     - 4.11
     - 3.64
     - 3.67
     - +0.18
   * - ff_cold (ff, -40 C)
     - 3.0
     - 1.205
     - 5.67
     - 5.02
     - 5.10
     - +0.24
   * - ff_cold (ff, -40 C)
     - 3.3
     - 1.100
     - 6.26
     - 5.57
     - 5.66
     - +0.27

Each row was run by ``python3 -m lofts offset design/sizing.toml --corner CORNER --vdd VDD --samples 200``, which takes the engine's own mid-range k and the default first seed 5001, in 43 to 48 core-seconds. ff_cold is the corner of the highest corrected estimate. A 200-sample sigma has a standard error of 5 %, and the three runs share their seeds, so their draws are the same devices and the rows are not independent samples. The Monte Carlo of the design review (case X1) gave 3.33 mV at tt and 3.0 V with other seeds, within two standard errors of the run above.

The engine's earlier model took sigma(Vth) and sigma(beta) of a pair from a square-law line through two currents of each device, at 0.3 V and 0.6 V above the threshold, over 200 pairs at each of two areas, and added gm sigma(Vth) and ID sigma(beta) as independent terms. ``python3 -m lofts offset design/sizing.toml --terms`` compares each term with ngspice at tt and 3.0 V: the offset per volt of a DC source in series with every gate of the device (nominal section), the offset per volt added to the threshold of every unit (delvto of the kit's model), the kit's own threshold sigma and 200 copies of the whole device at its engine operating point in the mismatch section.

.. list-table:: Terms at tt, 3.0 V, k = 1.772, sizing before the search (commit e8bcd5e)
   :header-rows: 1
   :widths: 10 8 9 9 9 9 9 11 9 9 9

   * - Pair
     - gm/ID
     - Offset per gate shift, engine
     - Same, ngspice
     - Pair sigma, old fit (mV)
     - Pair sigma, table (mV)
     - Pair sigma, kit (mV)
     - Kit times dID/dVth over gm (mV)
     - 200 copies (mV)
     - Term, engine (mV)
     - Term, ngspice (mV)
   * - M3/M4
     - 3.39
     - 2.149
     - 2.147
     - 0.417
     - 0.401
     - 0.391
     - 0.403
     - 0.409
     - 0.862
     - 0.865
   * - M5/M6
     - 6.52
     - 1.149
     - 1.147
     - 0.417
     - 0.396
     - 0.391
     - 0.397
     - 0.392
     - 0.455
     - 0.455
   * - M7/M8
     - 3.73
     - 2.624
     - 2.643
     - 0.562
     - 0.508
     - 0.463
     - 0.498
     - 0.477
     - 1.333
     - 1.317
   * - M9/M10
     - 6.77
     - 0.719
     - 0.710
     - 5.147
     - 4.514
     - 4.243
     - 4.441
     - 4.447
     - 3.246
     - 3.153

The ngspice term uses the threshold shift of each device of the pair with the kit's sigma of one device (8.2 mV um for the nfet and 12 mV um for the pfet, from the kit's models), and the four terms sum to 3.55 mV, against 3.64 mV from the engine and 3.67 mV from the Monte Carlo.

The gains gm/Gm of every device agree with the gate shifts within 1.3 %, so the operating point of the trim devices is right. The ngspice terms, built from each device's own shift and the sigma of one device, agree with the engine's pair sigma times the gm of one device, so no pair sigma stands where a single device's belongs or the reverse. Leaving out the beta terms moves the old 4.11 mV by 0.002 mV. The copies of whole devices agree with the kit's sigma of their total area within their 5 % standard error, so the units repeated as instances add as one device of their total width, and the kit's threshold sigma follows 1/sqrt(W L) at every size. The difference lies in the pfet figure, and it has two causes.

* The 200 pairs of the old table drew a pfet spread above the kit's own. The thresholds given to the devices of those runs (delvto) have a pair sigma of 18.0 mV um and 19.3 mV um at the two areas against the kit's 17.0 mV um. With 1000 pairs the old fit reads 18.5 mV um and 19.6 mV um, and the old model then gives 3.82 mV at tt, 3.0 V instead of 4.11 mV.
* The square-law threshold, taken at 0.3 V to 0.6 V of overdrive, reads the pfet mismatch 2 % to 6 % above the current mismatch at the gm/ID of the loads and the trim devices (19.1 mV um pooled against 18.6 mV um at gm/ID 3.7 and 18.1 mV um at 6.8, all from 1000 pairs). The current there moves 1.05 to 1.08 times as much for a threshold shift as for the same gate shift, because the kit's threshold also sets the mobility loss, and the table's current figure holds that. Taking sigma(dID)/gm at each device's own gm/ID brings 3.82 mV to 3.64 mV.

No factor is applied. The mismatch table now holds sigma(dID)/gm against gm/ID from 1000 pairs at each area, and the threshold and beta figures of the square-law fit are kept from the first 200 pairs, as before, for the saturation flag and the mirror spread of the sign flag, which still carry the higher pfet figure.

On the committed sizing the engine lies 7 % to 10 % above the Monte Carlo at the three points run, which is within two standard errors of a 200-sample sigma at each point. The three runs share the seeds 5001 to 5200, so their errors are not independent, and all three lie on the same side. The ss_cold and ff_cold rows come from ``python3 -m lofts check design/sizing.toml``, the command of ``make check-sizing`` (Schematic check of the sizing), run on 2026-12-23 with the same figures as the record beside the sizing (176.8 core-seconds as the check counts them, 95 of them for the Monte Carlo). The check runs the Monte Carlo at the ngspice k of 55 uS at the corners whose engine figure lies within a tenth of the worst. The engine figures of those two rows are taken at its own mid-range k (1.217 and 1.174). The tt row was run by ``python3 -m lofts offset design/sizing.toml --terms`` at the engine's own mid-range k, in 39.2 core-seconds of ngspice for the samples and 164 core-seconds for the whole command with the term table (two cores, /usr/bin/time). Its largest secant correction was 0.19 uV and its mean offset -0.04 mV.

.. list-table:: Offset sigma at mid-range Gm, committed sizing, 200 samples, seeds 5001 to 5200, 2026-12-23
   :header-rows: 1
   :widths: 22 12 13 17 17 19

   * - Corner
     - vdd (V)
     - k
     - Engine (mV)
     - ngspice (mV)
     - Engine error
   * - tt
     - 3.0
     - 1.717
     - 1.67
     - 1.56
     - +6.9 %
   * - ss_cold (ss, -40 C)
     - 3.0
     - 1.240
     - 2.19
     - 2.00
     - +9.5 %
   * - ff_cold (ff, -40 C)
     - 3.0
     - 1.185
     - 2.30
     - 2.13
     - +8.0 %

The term table of the same tt run is below, in the columns of the earlier one. The four ngspice terms sum to 1.64 mV against 1.67 mV from the engine, so the model's terms hold on this sizing, and the Monte Carlo lies 5 % below the ngspice terms, one standard error of its 200 samples. The loads now give the largest term, and the trim devices (4 um by 6 um, two units) give about as much as pair 1.

.. list-table:: Terms at tt, 3.0 V, k = 1.717, committed sizing (python3 -m lofts offset design/sizing.toml --terms, 2026-12-23)
   :header-rows: 1
   :widths: 10 8 9 9 9 9 9 11 9 9 9

   * - Pair
     - gm/ID
     - Offset per gate shift, engine
     - Same, ngspice
     - Pair sigma, old fit (mV)
     - Pair sigma, table (mV)
     - Pair sigma, kit (mV)
     - Kit times dID/dVth over gm (mV)
     - 200 copies (mV)
     - Term, engine (mV)
     - Term, ngspice (mV)
   * - M3/M4
     - 3.67
     - 2.187
     - 2.183
     - 0.400
     - 0.383
     - 0.374
     - 0.385
     - 0.391
     - 0.837
     - 0.840
   * - M5/M6
     - 6.90
     - 1.187
     - 1.183
     - 0.400
     - 0.379
     - 0.374
     - 0.379
     - 0.375
     - 0.449
     - 0.449
   * - M7/M8
     - 4.26
     - 2.974
     - 2.993
     - 0.401
     - 0.360
     - 0.330
     - 0.353
     - 0.365
     - 1.069
     - 1.056
   * - M9/M10
     - 4.65
     - 0.322
     - 0.316
     - 2.972
     - 2.652
     - 2.449
     - 2.603
     - 2.607
     - 0.855
     - 0.823

Gm spread
---------

The Gm sigma at a point is the root sum of one term a device. Each term is the slope of Gm against the threshold of that device times the threshold sigma of one device against the mean, sigma(dID)/gm of a pair of its size at its own gm/ID from the mismatch table over sqrt(2), as the offset model reads it. The kit varies the threshold alone, so a threshold term takes the whole mismatch of a device. The slope is found by solving the bias, the loop and both pairs again with the threshold of that device raised and lowered by 1 mV (a central difference), with the outputs held at the solved vout. Every device is shifted in its own copy of the points within one vectorised solve, and the bias is solved once a supply and copy, so the spread costs about 0.5 s of the 0.9 s of an analysis of the committed sizing.

The terms are taken for the reference (MA, MB, MT, MP1, MP2), its copies (MI into ictrl, MPA and MPB into the loop), the loop (M11 to M14), the copy of I12 (M16, M17, M15) and the tails M1 and M2. A reference current error moves ictrl, which is k times the iref copy, and P2^2, which follows Ia and Ib, so Gm goes as k sqrt(Iref) and takes half the relative error of the reference. The loop devices move P2 and the split of ictrl between I11 and I12. The quad moves Gm only in second order, and the loads, the trim, the replica and the CMFB act through the output voltage alone, so they are left out. The start-up devices do not conduct at the operating point.

Which terms matter was found by ``python3 -m lofts gm-spread SIZING --terms``. It shifts the threshold (delvto of the kit's model, added to the model's own) of every unit of one device in ngspice at a time, by 1 mV up and down, on the nominal section, and takes the same slope from a 1 mV differential step at the operating point, for every device of the block except MS1. The ngspice term is that slope times the kit's threshold sigma of one device over sqrt(W L). The command also runs a Monte Carlo of the schematic in the kit's mismatch section (200 samples, setseed 1 to 200, 25 samples an ngspice process), driven as in the offset Monte Carlo, with Gm from the same 1 mV step.

The term run found the reference and its copies carrying most of the spread at K_FS, and the loop and the copy of I12 at K_MIN. Every other device of ota_core gave at most 0.010 uS at either point (MR1 the largest), the quad 0.002 uS and the loads 0.001 uS, so they are left out. The engine's slopes agree with the threshold shifts of ngspice within 5 % for every device that carries 0.1 uS or more, and the engine's term, built from the mismatch table, agrees with the ngspice term, built from the kit's own sigma, within 3 % for each of those. MT is the exception at K_FS (-27.5 against -38.2 uS/V), but its term is 0.04 uS.

.. list-table:: Gm terms by cell, sizing of the first search before the change (commit 940f4a1), 3.0 V (python3 -m lofts gm-spread design/sizing.toml --terms, 2026-12-23)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - ss_hot, K_FS, engine (uS)
     - Same, ngspice (uS)
     - ff_cold, K_MIN, engine (uS)
     - Same, ngspice (uS)
     - Largest at K_FS
     - Largest at K_MIN
   * - bias_ref
     - 2.252
     - 2.240
     - 0.167
     - 0.165
     - MP1 1.325, MA 1.251, MP2 1.093, MI 0.660
     - MA 0.105
   * - gm_control
     - 0.523
     - 0.527
     - 1.373
     - 1.359
     - M11 0.428
     - M11 0.839, M15 0.814, M16 and M17 0.509
   * - ota_core
     - 0.112
     - 0.112
     - 0.409
     - 0.406
     - M1 0.105
     - M1 0.290, M2 0.288
   * - root sum
     - 2.315
     - 2.304
     - 1.443
     - 1.428
     -
     -

.. list-table:: Gm spread against the Monte Carlo of the schematic, 200 samples, setseed 1 to 200, 3.0 V (same command)
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 20

   * - Sizing and point
     - Engine Gm (uS)
     - ngspice Gm, nominal (uS)
     - Monte Carlo Gm mean (uS)
     - Engine sigma (uS)
     - Monte Carlo sigma (uS)
     - Engine against Monte Carlo
     - Samples past the bound
   * - before, ss_hot, K_FS
     - 106.14
     - 103.77
     - 103.57
     - 2.315
     - 2.498
     - -7.3 %
     - 15 below 100 uS
   * - before, ff_cold, K_MIN
     - 4.86
     - 4.81
     - 4.74
     - 1.443
     - 1.476
     - -2.3 %
     - none above 10 uS (greatest 9.09 uS)
   * - committed, ss_hot, K_FS
     - 109.67
     - 107.42
     - 107.38
     - 1.580
     - 1.530
     - +3.2 %
     - none below 100 uS
   * - committed, ff_cold, K_MIN
     - 5.01
     - 4.97
     - 4.96
     - 1.592
     - 1.509
     - +5.5 %
     - none above 10 uS

.. list-table:: Gm terms by cell, committed sizing (trial 1067), 3.0 V (same command, 2026-12-23)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - ss_hot, K_FS, engine (uS)
     - Same, ngspice (uS)
     - ff_cold, K_MIN, engine (uS)
     - Same, ngspice (uS)
     - Largest at K_FS
     - Largest at K_MIN
   * - bias_ref
     - 1.454
     - 1.455
     - 0.117
     - 0.116
     - MA 0.963, MP1 0.715, MP2 0.571, MI 0.539
     - MA 0.085
   * - gm_control
     - 0.608
     - 0.610
     - 1.535
     - 1.519
     - M11 0.488
     - M11 0.931, M15 0.902, M16 and M17 0.582
   * - ota_core
     - 0.113
     - 0.113
     - 0.405
     - 0.402
     - M1 0.106
     - M1 0.288, M2 0.285
   * - root sum
     - 1.580
     - 1.582
     - 1.592
     - 1.576
     -
     -

On the sizing before the change, the reference current of the Monte Carlo varied by 4.06 % (sigma) at ss_hot and 4.67 % at ff_cold, and the engine's earlier spread, from the tail mirrors alone, was 0.41 uS at ss_hot and K_FS (design review, case Q1). A 200-sample sigma has a standard error of 5 %. The same point with ``.option seed`` 1 to 200 in place of setseed gave 2.18 uS and 8 samples below 100 uS (case Q1), so the two draws of the same population differ by about two standard errors, and the engine lies between them. On the committed sizing the reference current varies by 2.33 % at ss_hot and 2.86 % at ff_cold. Its multiplier and mirror are longer (MA, MB and MI one finger of 11/8 um, MP1, MP2, MPA and MPB 8.5/12 um), and the reference's share of the spread at K_FS fell from 2.25 uS to 1.45 uS. Each Monte Carlo above took 36 to 43 core-seconds for its 200 samples.
Output conductance and gain
---------------------------

The open-output gain is Gm over G_out, the conductance that each output sees in differential mode. p1, p2, vrep, vgload and the cascode gates carry no differential signal, so each device whose drain is on outp adds its own gds from the tables at its own operating point: the quad (M4 and M5), the main load M7 and the trim M9. Every point of the sweep carries G_out, its three parts and the gain in dB, which is not a number where Gm is not positive. The estimate of row dc_gain is the gain at Gm 7.5 uS (GAIN_GM_US), the Gm of the filter's lowest lock. The square law has no channel-length modulation, so in square-law mode G_out is 0, the gain is not a number and the row reads as missed.

The engine also solves the output stages of the gain study (doc/ota_core.rst, section "Output stage"). A stage adds NMOS cascodes on the quad's drains (nodes xp and xn), PMOS cascodes between the loads and trim (yp and yn) and the outputs, cascodes that hold MR7, M27 and M30 at the VSD of the devices they copy, and the bias branches of the cascode gates. The connection lists come from ``staged()`` of ``lofts/topology.py``, and the committed sizing is the plain stage, whose solution is unchanged. The cascode sources are solved by Newton steps inside the outer steps of the core, and vcn and vcp with the reference, or vcp inside the core where it copies the load current. Behind a cascode of gds, gm and gmb a node of conductance G reaches the output as gds G / (G + gm + gmb + gds), and the signal current of the quad reaches it in the ratio (gm + gmb + gds) / (G + gm + gmb + gds), which the gain takes in.

The gain was compared with the gain bench. On the extracted committed block the engine reads 0.04 dB to 0.24 dB below the bench at every corner and supply, and on the schematic of the chosen stage 0.1 dB to 0.6 dB below ngspice at tt, ff, -40 C and ss, 125 C, 3.0 V (doc/ota_core.rst). tests/test_gain.py holds the committed schematic within 1.5 dB at tt and ff, -40 C, and each device's part against a lookup of its table at the solved node voltages.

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
   * - ``python3 -m lofts offset design/sizing.toml``
     - Monte Carlo of the offset of netlist/tunable_ota.spice at the engine's mid-range k, with ``--corner``, ``--vdd``, ``--samples`` and ``--seed``, runs under build/offset/; ``--terms`` adds the term table of section "Offset model"
   * - ``python3 -m lofts stages design/sizing.toml``
     - solves the output stages of design/output_stages.toml at every corner and supply, prints the gain at 7.5 uS, the least saturation margin, the offset, the supply current, Gm at the ends, the output common mode and the gate area of each, and writes build/stages/stages.csv; ``--check STAGE`` runs the gain bench and an operating point at K_MIN and K_FS on a flat netlist of the stage at tt, ff, -40 C and ss, 125 C, 3.0 V
   * - ``python3 -m lofts proof design/sizing.toml``
     - compares both modes with ngspice operating points of netlist/tunable_ota.spice and writes build/proof/points.csv and build/proof/gm_proof.png, a plot of Gm against k from ngspice and both modes; part of ``make``, described in doc/tunable_ota.rst, section "Proof of the engine"

Options ``--mode``, ``--tables``, ``--limits`` and ``--output`` choose one mode, another table folder, another limits file and another output folder. A garbled or incomplete sizing file, a limits file without one of the rows gm_min, gm_max, idd_gm_max, hd3, offset and dc_gain or without its bound or supply, and a corner that the tables do not hold are refused with one line naming the entry, and nothing is written. A study can ask for k outside K_MIN to K_FS through ``operating_points(..., beyond=True)``, and a negative k is always refused.

Results for the committed sizing
--------------------------------

From ``python3 -m lofts analyse design/sizing.toml`` on 2026-12-23 (7.6 core-seconds), on the tables in build/tables, with the offset model of section "Offset model". Every point of both modes converged.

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
     - 3.18
     - 166.0
     - 229.2
     - -51.7
     - 1.67
     - 0.778
     - 1.01
     -
   * - tt
     - 3.3
     - 3.34
     - 181.4
     - 274.3
     - -53.9
     - 1.81
     - 0.866
     - 1.03
     -
   * - ss_cold
     - 3.0
     - 4.80
     - 239.3
     - 299.1
     - -51.9
     - 2.19
     - 0.735
     - 1.54
     -
   * - ss_cold
     - 3.3
     - 5.08
     - 263.6
     - 363.5
     - -54.2
     - 2.44
     - 0.828
     - 1.55
     -
   * - ss_hot
     - 3.0
     - 1.97
     - 106.1
     - 164.3
     - -51.3
     - 1.25
     - 0.839
     - 0.61
     -
   * - ss_hot
     - 3.3
     - 2.03
     - 114.6
     - 192.9
     - -53.0
     - 1.33
     - 0.918
     - 0.62
     -
   * - ff_cold
     - 3.0
     - 4.86
     - 249.7
     - 318.2
     - -52.4
     - 2.30
     - 0.752
     - 1.58
     -
   * - ff_cold
     - 3.3
     - 5.15
     - 275.0
     - 386.2
     - -54.6
     - 2.54
     - 0.846
     - 1.60
     -
   * - ff_hot
     - 3.0
     - 1.97
     - 110.0
     - 173.1
     - -51.6
     - 1.30
     - 0.851
     - 0.63
     -
   * - ff_hot
     - 3.3
     - 2.04
     - 118.8
     - 202.8
     - -53.4
     - 1.38
     - 0.930
     - 0.64
     -

.. list-table:: Square-law mode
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
     - 4.15
     - 195.5
     - 278.4
     - -56.8
     - 1.83
     - 0.969
     - 1.03
     -
   * - tt
     - 3.3
     - 4.71
     - 220.5
     - 355.1
     - -59.1
     - 2.07
     - 1.100
     - 1.03
     -
   * - ss_cold
     - 3.0
     - 5.95
     - 280.1
     - 377.6
     - -56.2
     - 2.43
     - 0.919
     - 1.53
     -
   * - ss_cold
     - 3.3
     - 6.79
     - 312.3
     - 473.8
     - -58.6
     - 2.79
     - 1.049
     - 1.53
     - idd_gm_max
   * - ss_hot
     - 3.0
     - 2.65
     - 124.9
     - 188.1
     - -56.6
     - 1.34
     - 1.024
     - 0.65
     -
   * - ss_hot
     - 3.3
     - 2.99
     - 140.8
     - 239.2
     - -59.1
     - 1.49
     - 1.154
     - 0.65
     -
   * - ff_cold
     - 3.0
     - 6.18
     - 291.0
     - 399.8
     - -56.6
     - 2.54
     - 0.936
     - 1.57
     -
   * - ff_cold
     - 3.3
     - 7.04
     - 326.1
     - 505.3
     - -58.9
     - 2.91
     - 1.066
     - 1.57
     - idd_gm_max
   * - ff_hot
     - 3.0
     - 2.76
     - 129.9
     - 199.1
     - -57.1
     - 1.39
     - 1.041
     - 0.67
     -
   * - ff_hot
     - 3.3
     - 3.10
     - 146.2
     - 252.3
     - -59.5
     - 1.55
     - 1.171
     - 0.67
     -

No row is missed in table mode at any corner or supply. The offset row is held at 3.0 V only, so the 3.3 V offsets are printed and not scored. The thinnest margins are HD3 at ss_hot and 3.0 V (-51.3 dBc against -50 dBc), gm_max at ss_hot and 3.0 V (106.1 uS against 100 uS) and idd_gm_max at ff_cold and 3.3 V (386.2 uA against 400 uA). At mid-range Gm and tt, 3.0 V the loads M7 and M8 give 1.07 mV of the 1.67 mV, the quad 0.95 mV and the trim devices M9 and M10 0.86 mV (section "Offset model").

No saturation flag is raised in table mode. The least margin is 12 mV above the flag's 50 mV, at the replica tail MR1 at K_FS at ss_cold and 3.3 V, and MR1 holds the least margin over the whole range at 3.3 V at every corner, where S grows with the supply and pulls pr1 down. eq7 is raised over the upper half of the range (from 93 uS at tt and 3.0 V), where pair 2 runs at a small overdrive. loop_open is raised over the top four points of the sweep at every corner and supply. No sign flag is raised, and the cmfb ratio lies between 0.17 and 0.26. The total current differs from equation 11 by at most 3.4 %, and m lies between 0.124 and 0.130 against 0.125 by width.

In square-law mode the same sizing gives Iref 16 % to 31 % higher than in table mode, because MB and MT lose their body effect. Gm high rises to 195 uS and 220 uS at tt and to 280 uS to 326 uS at the cold corners. idd at the greatest Gm reaches 474 uA (ss_cold) and 505 uA (ff_cold) at 3.3 V, which miss idd_gm_max, and 399.8 uA at ff_cold and 3.0 V, just inside it. The sign flag is raised at K_MIN at both cold corners and both supplies. The replica devices MR3 and MR5 fail the saturation flag over the upper part of the range at 3.0 V at every corner (from k = 1.78 at ss_cold), and MR1 over the top one to three points at 3.3 V. These differences are what the table mode is for. Against ngspice operating points of the schematic at 27 C and 3.3 V, the table mode's Gm lies within 2.0 % at tt, ss and ff, and the square law's misses 15 % at 21 of its 36 points (tunable_ota, section "Proof of the engine").

Run time
--------

``python3 -m lofts.speed design/sizing.toml`` (the command of ``make bench-engine``) was run three times in turn on 2026-12-23 on the committed sizing, on this 8-core machine with one thread (Python 3.11, scipy 1.17.1), while other jobs ran on the machine at a load average of about 2. One analysis of five corners, two supplies and eleven control points in table mode took a median of 0.97 s, 1.07 s and 1.00 s of processor time over five runs that keep the table splines (least 0.66 s), against a target of 1 s, so the target is met only in part. The first run of a process, which builds the splines, took 3.1 s to 3.5 s.

The comparisons below were made on the sizing before the search (commit e8bcd5e) and were not repeated on the searched sizing, because each needs a checkout of an older engine (its first commit, or the Illinois version) run in turn with the current one, and such checkouts were not made for this update. On that sizing, with no other job running, the same command gave medians of 0.82 s, 0.65 s and 0.85 s (least 0.56 s), and the first run of a process took 2.5 s to 4.4 s over the day. The same command on the engine's first commit, run in turn with these, gave medians of 1.02 s, 0.87 s and 0.57 s, so the spread between runs is the machine's and not the code's. With the bracketing root taken from scipy's find_root, three runs of ``make bench-engine`` in turn with three of the Illinois version gave medians of 0.90 s, 1.00 s and 1.20 s against 0.97 s, 0.89 s and 0.90 s (Python 3.13, scipy 1.18.1, one core). find_root needs 244 function evaluations an analysis against 273, but its bookkeeping raises the processor time spent in the bracketing root from about 0.18 s to 0.30 s an analysis. A search evaluates its candidates on kept splines, so hundreds of candidates take minutes.
