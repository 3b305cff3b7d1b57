Device tables
=============

The sizing engine reads every transistor from tables of the kit's own models. ``make tables`` runs ngspice 45 on ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` with sections tt, ss, ff, sf and fs of ``libs.tech/combined/sky130.lib.spice`` at -40 C, 27 C and 125 C, and writes the tables to ``build/tables/``. The tables are build output and are never committed. The engine and the search read tt, ss and ff, and the cm bench reads sf and fs at the crossings (doc/crossings.rst). In the kit's parameters for the 5 V devices (libs.tech/combined/continuous/parameters_fet_*.spice), sf moves the threshold parameter (vth0) of the nfet 45 mV down and that of the pfet 80 mV further from zero, and fs does the reverse, against 20 mV and 40 mV at ss and ff. So sf pairs a fast nfet with a slow pfet and fs a slow nfet with a fast pfet, each further from tt than ss and ff.

Sweeps
------

One ngspice run covers one device type, process and temperature, so a build is 30 sweep runs and 4 mismatch runs. Each run has its own folder under ``build/tables/run/``, takes one thread, and the runs share the cores of the machine. The deck of a run holds one device of 6 um finger width (nf = 1) for each length, all on the same four nodes, so that one DC sweep gives every length at once. Each point records ID, gm, gds, gmb, Vth, Vdsat and Cgg from the BSIM4 operating point.

.. list-table:: Swept grid (magnitudes, for both types)
   :header-rows: 1
   :widths: 20 80

   * - Variable
     - Values
   * - VGS
     - 0 V to 0.45 V in 50 mV steps, 0.5 V to 2.0 V in 25 mV steps, 2.05 V to 3.3 V in 50 mV steps
   * - VDS
     - 0 V to 0.2 V in 25 mV steps, 0.3 V to 1.5 V in 100 mV steps, 1.7 V to 3.3 V in 200 mV steps
   * - VSB
     - 0 V to 0.5 V in 125 mV steps, 0.75 V to 2.0 V in 250 mV steps (to 2.0 V for the sources of the NMOS cascodes of the output-stage study, doc/ota_core.rst)
   * - L
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10, 12, 15 and 20 um
   * - W
     - 6 um, one finger

The grid is finest around threshold and at low VSB, where log ID bends most. At VGS = 0 every table reaches below 1 nA per um of width at VDS = 1 V, so weak inversion is resolved, and a build whose table does not stops. ngspice reads every section of sky130.lib.spice on a ``.lib`` line, which takes about 8 s a run, so each deck carries the lines of its own section with the includes made absolute. The model files are read where they lie under ``PDK_ROOT``.

.. list-table:: Files in build/tables
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``nfet_tt_27C.npz`` (one per type, process and temperature)
     - the seven quantities as arrays over (L, VGS, VDS, VSB), the grids, and a description naming kit, model, process, temperature, finger width and ngspice version
   * - ``nfet_tt_27C.png``
     - gm/ID against ID/W and beta_eff against VGS - Vth for every length, at VDS = 1 V and VSB = 0
   * - ``mismatch.json``
     - A_VT and A_beta of each type, with the figures of each gate area and the seed of each run
   * - ``index.json``
     - list of the tables, written last, so that a build that failed leaves none

Every table is written to a temporary name and renamed when complete. The table of a run is deleted before the run starts, so a failed ngspice run leaves no table, and ``make tables`` then fails with the reason of each failed run.

Lookup
------

``lofts/devices.py`` returns the operating point of a device at any VGS, VDS and VSB inside the grid, at a swept length, a swept process and temperature, and any total width. ID, gm, gds, gmb and Cgg scale with W / 6 um, and Vth and Vdsat do not. A device drawn as several fingers of 6 um matches the table within the 1 % of the finger test (``test_split_fingers_match_the_table_width``). Other finger widths fall in other model bins of the kit and carry a scaling error of their own.

The lookup interpolates with tensor-product cubic splines over (VGS, VDS, VSB), one per length. ID, gm, gds, gmb and Cgg are interpolated as logarithms, so that weak inversion keeps its exponential shape. ID, gm and gmb are first divided by 1 - exp(-VDS / Vt), which removes the weak-inversion drain factor and takes all three to 0 at VDS = 0. At VDS = 0 the divided ID takes its limit gds Vt. In deep weak inversion, below 1 fA per um, the kit's gm and gmb are numerical noise and can print 0 or less. Such points take the ratio to ID of the nearest point above them in VGS.

beta_eff is gm^2 / (2 ID) of the scaled device.

.. list-table:: Accuracy bounds held by tests
   :header-rows: 1
   :widths: 45 55

   * - Test
     - Bound against a fresh ngspice operating point of the same device
   * - ``test_off_grid_point_matches_ngspice``
     - ID, gm, gds, gmb, Vth, Vdsat and Cgg within 1 % at one off-grid point of each type (nfet at ss, -40 C, L = 20 um, and pfet at ff, 125 C, L = 15 um)
   * - ``test_cell_midpoints_stay_close``
     - ID within 3 %, gm and gds within 5 %, Vth within 0.1 %, at 60 cell midpoints for each of four corners and lengths, where ID is above 1 nA per um
   * - ``test_small_drain_voltage_matches_ngspice``
     - ID within 1 % at VDS = 12.5 mV in weak and strong inversion

A query outside the grid, at a length that was not swept, or at a process or temperature without a table stops with a message that names the value and the swept range.

Square law
----------

The square-law mode of the engine uses one KP and one Vth for each type and corner. They are the straight line of sqrt(ID) against VGS through two table points at L = 10 um, VDS = 1.5 V and VSB = 0, at 0.3 V and 0.6 V above the table's Vth at that point. Then ID = KP/2 W/L (VGS - Vth)^2. The same fit can be taken at any swept length, and the cm bench takes it at the length of the input devices to find beta of the quad at each corner.

Mismatch
--------

The mismatch table comes from a fixed-seed Monte Carlo of device pairs at each of two gate areas of each type, with section tt_mm at 27 C, in five runs of 200 pairs whose seeds step by 10 from the seed of the first. Each device is swept in VGS at VDS = 1.5 V and its ID and gm are kept. The threshold and beta of each device of the first run are the square-law line through its currents at 0.3 V and 0.6 V above the mean threshold. A_VT is the standard deviation of the pair difference in threshold times sqrt(W L), and A_beta likewise for the relative beta difference. The figure of a type pools its two areas as the root mean square.

The current mismatch takes all 1000 pairs. At each VGS above the peak of gm/ID, the standard deviation of (ID,a - ID,b) over the mean gm of the pair, times sqrt(W L), is tabulated against gm/ID of the mean device, from gm/ID = 1 to 20 in steps of 0.5 (a gm/ID beyond the swept range takes the nearest end), and the two areas are pooled as the root mean square at each gm/ID. The engine's offset uses this figure at each device's own gm/ID (doc/engine.rst, section "Offset model"). The saturation flag and the mirror spread of the sign flag use the pooled A_VT and A_beta.

.. list-table:: Mismatch from the make tables run of 2026-12-22
   :header-rows: 1
   :widths: 16 16 12 18 18 20

   * - Type
     - W x L (um)
     - Seed
     - A_VT (mV um)
     - A_beta (% um)
     - Pooled A_VT (mV um)
   * - nfet
     - 2 x 2
     - 3101
     - 13.2
     - 0.13
     - 12.4
   * - nfet
     - 10 x 10
     - 3102
     - 11.4
     - 0.14
     -
   * - pfet
     - 2 x 2
     - 3103
     - 19.4
     - 0.08
     - 20.6
   * - pfet
     - 10 x 10
     - 3104
     - 21.7
     - 0.49
     -

.. list-table:: Pooled current mismatch from the make tables run of 2026-12-23 (mV um)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - Type
     - gm/ID 2
     - gm/ID 3
     - gm/ID 4
     - gm/ID 6
     - gm/ID 8
     - gm/ID 12
   * - nfet
     - 12.17
     - 11.94
     - 11.84
     - 11.75
     - 11.71
     - 11.68
   * - pfet
     - 19.61
     - 18.91
     - 18.54
     - 18.15
     - 17.94
     - 17.74

The kit models mismatch as a threshold shift only, 8.2 mV um per device for the nfet and 12 mV um for the pfet (11.6 and 17.0 mV um for a pair). The beta figures are therefore the residue of the square-law fit, not a mismatch of the kit. The pfet pairs of the first runs read 14 % and 28 % above the kit's 17.0 mV um at the two areas by the fit. About half of that is the draw of those 200 pairs, whose thresholds have a pair sigma of 18.0 mV um and 19.3 mV um, and the rest is the fit, which reads the shift of a threshold that also sets the mobility loss as more than the current moves at the gm/ID of the circuit's pfets. Over 1000 pairs and gm/ID from 20 down to 2, the current mismatch of the pfet lies 3 % to 15 % above the kit's figure, rising towards strong inversion, and that of the nfet 0.3 % to 5 % above it. The nfet figure is checked against a direct measurement in ``test_a_vt_of_the_nfet_matches_a_direct_pair_measurement``: 200 diode pairs of 5 um x 5 um at 8 uA each, with another seed, whose sigma of VGS difference must agree with the pooled A_VT within the 99.9 % bounds of the F distribution for the two sample counts.

Run time
--------

``make bench-tables`` deletes the tables and times a clean ``make tables``. The target is 300 core-seconds, so that CI on a 2-core machine keeps its 60 minutes.

.. list-table:: make bench-tables
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - User (s)
     - System (s)
     - Wall (s)
   * - 2026-12-22, 8 cores
     - 184.5
     - 8.7
     - 46.6
   * - 2026-12-23, ``python3 -m lofts tables --jobs 2`` under time, with the 1000-pair runs
     - 181.9
     - 11.4
     - 106.2
   * - 2026-12-24, ``make tables`` under time on 8 cores shared with other runs, with sf and fs added
     - 149.3
     - 11.2
     - 31.4
   * - 2026-12-24, ``python3 -m lofts tables --jobs 4`` under time, shared with other runs, with VSB to 2.0 V
     - 243.8
     - 15.8
     - 76.6
