Sizing search
=============

The sizing of tunable_ota is chosen by an optuna study over the engine in table mode. Each candidate is solved at every corner of signoff/tunable_ota.limits.toml at 3.0 V and 3.3 V, and it is scored by its worst guarded margin over every row and flag at every corner and supply where the row applies. Gate area, scaled to a drawn area by the ratio of the landed ota_core (40,658 um^2 drawn for 9,136 um^2 of gate, 4.45), is the second objective, so the study keeps a Pareto front of margin against area.

``make search`` runs ``python3 -m lofts search design/sizing.toml --seed 1401 --trials 2048`` with one worker process a core. The study lives in a journal, build/search/journal.log, so a run that stops can be resumed with the same command. ``--fresh`` starts a new journal.

Method
------

The first candidate is the sizing of the file itself. The first half of the trials is drawn by optuna's TPE sampler (multivariate, seeded, 32 random start-up trials, a constraint that a trial is feasible when its worst margin is at least zero). The second half refines the trial of greatest worst margin: each batch holds 16 candidates, each of which moves every variable with probability 0.25 by a normal step of a scale times the variable's range, snapped to its grid. The scale starts at 0.1, grows by 1.2 after a batch that improves the best trial and shrinks by 0.7 after one that does not, within 0.01 to 0.3. The steps come from a generator seeded with the study's seed, and each batch is asked and told as a whole, so the same seed and trial count give the same trials whatever the number of workers.

A candidate for which the engine finds no operating point at some corner and supply, or no mid-range point, scores -10, and its reason is kept in trials.csv. The corners after the first failing one are not solved.

The sizing that is written is the least area among the trials that hold every margin with at least half of the greatest worst margin found, because layout and extraction still move the figures. When no trial holds every margin, the command exits with status 1, names the items that the closest trial misses with their figures and the best margin of each in any trial, and leaves the sizing file as it was.

Variables
---------

Widths move in steps of 0.5 um and lengths take only the swept lengths of the device tables. Devices of one group share one unit size (w, l, nf), because they are matched or share a row of the ota_core layout. The loop devices M11 to M15 are units of the tail, so the loop ratio is one over the tail unit count.

.. list-table:: Device groups
   :header-rows: 1
   :widths: 14 40 14 16 16

   * - Group
     - Devices
     - w (um)
     - l (um)
     - nf
   * - tail
     - M1, M2, MR1, MR2, M11 to M15
     - 6 to 16
     - 1 to 8
     - 1 to 4
   * - quad
     - M3 to M6, MR3, MR5
     - 6 to 16
     - 2 to 20
     - 1
   * - load
     - M7, M8, MR7, M30
     - 4 to 12
     - 4 to 20
     - 1
   * - trim
     - M9, M10, M27
     - 3 to 8
     - 1 to 12
     - 1
   * - sense
     - M21 to M24
     - 4 to 8
     - 1 to 8
     - 1
   * - cmfb_tail
     - M25, M26, M29, M28 (M28 with a length of its own, 1 to 8 um)
     - 4 to 8
     - 2 to 12
     - 1
   * - copy
     - M16, M17
     - 4 to 12
     - 2 to 12
     - 1 to 6
   * - multiplier
     - MA, MB, MI
     - 2 to 12
     - 2 to 12
     - 1
   * - triode
     - MT
     - 1 to 8
     - 8 to 20
     - 1
   * - mirror
     - MP1, MP2, MPA, MPB
     - 4 to 12
     - 2 to 12
     - 1

.. list-table:: Unit counts and settings
   :header-rows: 1
   :widths: 22 40 38

   * - Variable
     - Devices or setting
     - Range
   * - tail_units
     - M1, M2 (loop ratio m = 1/tail_units)
     - 6 to 16
   * - quad_units
     - M3 to M6
     - 2 to 8, even for the common-centroid array
   * - replica_units
     - MR7
     - 2 to 6
   * - load_share
     - M7, M8 units, as the share of (I1 + I2)/2 that the main loads carry
     - 0.7 to 0.95 in steps of 0.005
   * - trim_units
     - M9, M10
     - 1 to 8
   * - cmfb_tail_units
     - M25, M26
     - 1 to 4
   * - cmfb_bias_units
     - M29
     - 1 to 2
   * - reference_ratio
     - MB (K of the beta multiplier)
     - 2 to 8
   * - mirror_units
     - MP1, MP2
     - 1 to 4
   * - ia_units, ib_units
     - MPA, MPB (Ia and Ib against the reference branch)
     - 1 to 6
   * - vcm
     - input and output common mode
     - 1.7 to 2.5 V in steps of 50 mV
   * - k_min, k_fs
     - ends of the control range
     - 0.02 to 0.4 and 2 to 9

The start-up devices MS1 to MS3 keep their sizes.

Guards
------

Every bound is read from signoff/tunable_ota.limits.toml, and the output common-mode bound from row cm_error of signoff/tunable_ota.toml. Each margin is the distance to the guarded bound over the row's own bound, so 0.01 is one percent of the bound. The guards are stated once, in lofts/search.py.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Item
     - Supplies
     - Guarded figure
   * - gm_min
     - 3.0 V
     - lowest Gm of the range, raised by the proof's worst table-mode error (2.1 %) and 2.13 sigma of the Gm spread at K_MIN
   * - gm_max
     - 3.0 V
     - highest Gm of the range, lowered by 2.1 % and by 2.13 sigma of the Gm spread there
   * - idd_gm_max
     - 3.0 V, 3.3 V
     - supply current at the highest Gm, raised by 3 %
   * - hd3
     - 3.0 V, 3.3 V
     - HD3 at 55 uS, raised by 1 dB
   * - offset
     - 3.0 V
     - offset sigma at 55 uS against 2.37 mV, the true sigma whose 40-sample sigma reads above 3 mV with 1 % probability, sqrt(chi2(0.99, 39)/39) = 1.265
   * - saturation
     - both
     - least VDS - Vdsat of the engine's saturation flag over the range, in volts
   * - cmfb
     - both
     - greatest common-mode unity-gain frequency over the vgload pole, against 0.4
   * - sign
     - both
     - Gm at K_MIN less 3 sigma of its spread, over the gm_min bound
   * - cm_error
     - both
     - output common mode of the engine from vcm at K_MIN and K_FS, against 50 mV

The engine's loop_open and eq7 flags are reported but not scored.

The Gm guard is derived from row yield, which needs 36 of 40 samples to pass at every corner. If one sample fails with probability p, five or more of 40 fail with probability 1 % at p = 3.31 %, so the summed failure probability of a sample over the rows it is judged on must stay below that. The engine has a spread for Gm alone (Sizing engine, section "Gm spread"), and ``make mc-full`` found no sample that failed idd_gm_max, hd3 or cmfb_pm in 2,000, so gm_min and gm_max share the budget at 1.66 % each, which is 2.13 sigma of a normal spread. The risk of 1 % and the derivation are in lofts/search.py (failure_budget and gm_sigmas), and the sample count and least yield are read from the yield row. Before this guard, gm_min and gm_max were held by 3 sigma of a spread that counted the tail mirrors alone and read about five times low where gm_max binds (design review, case Q1).

Searched sizing
---------------

design/sizing.toml was written by ``python3 -m lofts search design/search_start.toml --write design/sizing.toml --seed 1401 --trials 2048 --fresh`` on 2026-12-23 with eight workers, in 17 minutes on the wall. Trial 1067 was chosen. Its worst guarded margin is +1.90 % (offset at ff, -40 C, 3.0 V), and its gate area is about 15,400 um^2, about 68,500 um^2 drawn at the ratio of the landed ota_core. This sizing comes from the third search since the engine's Gm spread was corrected and the Gm guard derived from the yield row (design review, case Q1).

The first search chose trial 1882 (worst margin +0.53 %, HD3 at ss, 125 C, 3.0 V, 13,992 um^2 of gate) from the architecture's starting point with the trim devices, loads, replica, input devices, CMFB bias, vcm and K_FS moved in engine runs before it. Under the corrected guard, trial 1882 misses gm_max at ss, 125 C, 3.0 V by 1.0 %, because its Gm spread there is 2.31 uS, of which the reference gives 2.25 uS.

The resize took four steps.

1. A search of the same seed and count from the first search's start, with the multiplier and mirror groups allowed up to four fingers, found no candidate that holds every margin (best -0.25 %, with saturation at ss, -40 C, 3.3 V, the offset at ff, -40 C, 3.0 V and HD3 at ss, 125 C, 3.0 V in conflict).
2. The reference of trial 1882 was enlarged by hand over 144 combinations of the multiplier (5.5 um to 7 um, two fingers, 10 um or 12 um long) and the mirror (6 um to 10 um, one or two fingers, 8 um to 12 um long). 24 of them hold every margin, the best at +0.58 % (multiplier two fingers of 5.5/10 um, mirror two fingers of 8.5/12 um). A longer reference changes Iref where its width over length changes, so scaling the area alone does not keep gm_max and idd_gm_max apart (design review, case X2). That study called the search's own scoring on each candidate, and its script is not in the tree.
3. A search from that enlarged sizing chose trial 1303 (+1.88 %). Its multiplier of two fingers of 5.5/8 um drew a gate network of 790 resistors on node na in the extraction, against 38 on the largest net of the earlier reference, and one mc sample on the extracted block took 22.7 core-seconds of ngspice against 6.0.
4. The multiplier and mirror groups were held to one finger again, with the multiplier's width allowed up to 12 um, and trial 1303 with its multiplier drawn as one finger of 11/8 um (the same width and length, so the same engine figures) became design/search_start.toml. The search from it chose trial 1067.

Against trial 1882, the searched sizing makes the tails ten units of 12.5 um (so the loop ratio is 1/10), widens the quad and loop devices to 12.5 um, makes the loads 28 units of 6.5/15 um, lengthens the multiplier to 11/8 um and the reference mirror to 8.5/12 um, narrows the trim devices to 3.5/6 um, lengthens the CMFB tails to 10 um and shortens M28 to 4 um, and sets K_FS = 5.45.

A journal in build/search resumes a study only when its start and variables are those of the command. Otherwise the command stops and asks for ``--fresh``, which is how the runs above were made.

.. list-table:: Guarded margins of the searched sizing in the engine, percent of each bound (build/search/margins.txt of the same run)
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 9 9 9 9

   * - Item
     - tt 3.0
     - tt 3.3
     - ss_cold 3.0
     - ss_cold 3.3
     - ss_hot 3.0
     - ss_hot 3.3
     - ff_cold 3.0
     - ff_cold 3.3
     - ff_hot 3.0
     - ff_hot 3.3
   * - gm_min
     - +44.6
     -
     - +16.4
     -
     - +65.9
     -
     - +14.9
     -
     - +65.5
     -
   * - gm_max
     - +59.9
     -
     - +127.1
     -
     - +4.0
     -
     - +136.7
     -
     - +7.7
     -
   * - idd_gm_max
     - +41.6
     - +30.9
     - +25.6
     - +10.4
     - +57.0
     - +50.1
     - +21.1
     - +5.1
     - +54.8
     - +47.7
   * - hd3
     - +2.6
     - +6.7
     - +2.4
     - +6.5
     - +2.3
     - +5.6
     - +3.2
     - +7.2
     - +3.0
     - +6.3
   * - offset
     - +22.6
     -
     - +5.3
     -
     - +36.5
     -
     - +1.9
     -
     - +35.0
     -
   * - saturation
     - +13.7
     - +6.5
     - +12.2
     - +4.8
     - +14.1
     - +7.2
     - +13.6
     - +6.2
     - +15.8
     - +8.8
   * - sign
     - +3.0
     - +3.8
     - +3.3
     - +4.9
     - +2.8
     - +3.0
     - +2.4
     - +4.1
     - +2.2
     - +2.5
   * - cmfb
     - +43.3
     - +36.9
     - +37.4
     - +30.0
     - +52.0
     - +46.6
     - +37.7
     - +30.8
     - +52.0
     - +46.9
   * - cm_error
     - +55.4
     - +36.6
     - +42.4
     - +40.3
     - +63.3
     - +24.3
     - +48.9
     - +44.5
     - +70.6
     - +31.2

The rows gm_min, gm_max and offset hold at 3.0 V only, so their 3.3 V cells are empty. Saturation margins are in percent of one volt, so +1.2 means 12 mV above the flag's own bound.

Schematic check
---------------

``make check-sizing`` (2026-12-23, 214.8 core-seconds) measured the searched sizing on the schematic with ngspice. Every one of its 82 figures meets its bound. design/sizing_check.txt holds the whole table, and doc/sizing_check.rst describes the benches.

.. list-table:: Worst figure of each row on the schematic
   :header-rows: 1
   :widths: 16 22 30 14 18

   * - Row
     - Figure
     - Where
     - Bound
     - Engine there
   * - gm_min
     - 4.81 uS
     - ff, -40 C, 3.0 V, K_MIN
     - at most 10
     - 4.86 uS
   * - gm_max
     - 103.8 uS
     - ss, 125 C, 3.0 V, K_FS
     - at least 100
     - 106.1 uS
   * - idd_gm_max
     - 381.0 uA
     - ff, -40 C, 3.3 V, K_FS
     - at most 400
     - 386.2 uA
   * - hd3
     - -51.6 dBc
     - ss, -40 C, 3.0 V, 55 uS
     - at most -50
     - -51.9 dBc
   * - cmfb_pm
     - 79.8 deg
     - ss, -40 C, 3.3 V, K_MIN, 1 pF
     - at least 55
     - 75.2 deg (hand estimate)
   * - cm_error
     - 47.9 mV
     - ss, -40 C, 3.0 V, cm bench
     - at most 50
     - 46.8 mV
   * - offset
     - 2.13 mV (200 samples)
     - ff, -40 C, 3.0 V, 55 uS
     - at most 2.37 true sigma
     - 2.30 mV

On the extracted ota_core the sign-off's cm bench gives 42.1 mV at ss, -40 C, 3.0 V (``signoff run signoff/tunable_ota.toml``, 2026-12-23), and drc, lvs, pex and the three faults pass. The gm, hd3, mc and cmfb benches of the specification do not exist yet, so those rows stay on the pending list.
