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
     - 2 to 10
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
     - lowest Gm of the range, raised by the proof's worst table-mode error (2.1 %) and 3 sigma of the Gm spread at K_MIN
   * - gm_max
     - 3.0 V
     - highest Gm of the range, lowered by 2.1 % and by 3 sigma of the Gm spread there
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
