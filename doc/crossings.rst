.. written by python3 -m lofts crossings from the make crossings run; do not edit

Crossings
=========

The five corners of the specification pair slow transistors with high passives and fast ones with low passives, at both temperature extremes. The crossings are the other corners that the ranges allow. Each is run at 3.0 V and 3.3 V on the extracted tunable_ota, with the shortest bench of every row that a crossing can move.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature (C)
     - Resistance
     - Capacitance
   * - tt_cold
     - tt
     - -40
     - nominal
     - nominal
   * - tt_hot
     - tt
     - 125
     - nominal
     - nominal
   * - sf_cold
     - sf
     - -40
     - nominal
     - nominal
   * - sf_hot
     - sf
     - 125
     - nominal
     - nominal
   * - fs_cold
     - fs
     - -40
     - nominal
     - nominal
   * - fs_hot
     - fs
     - 125
     - nominal
     - nominal
   * - ss_cold_rc_low
     - ss
     - -40
     - low
     - low
   * - ss_hot_rc_low
     - ss
     - 125
     - low
     - low
   * - ff_cold_rc_high
     - ff
     - -40
     - high
     - high
   * - ff_hot_rc_high
     - ff
     - 125
     - high
     - high

Results
-------

From make crossings at commit d0066e6 on 2026-12-24 (benches gm, cm, cmfb, startup, hd3). The run took 1244 core-seconds, 162 s of wall time. A figure past its row's limit is marked missed, and an empty cell is a supply at which the row is not specified.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd (V)
     - cm_error
     - gm_min
     - gm_max
     - idd_gm_max
     - hd3
     - cmfb_pm 10p
     - cmfb_pm 1p
     - startup 100u
     - startup 1u
   * - tt_cold
     - 3.0
     - 26.96
     - 4.728
     - 239.1
     - 286.1
     - -52.29
     - 92.38
     - 87.97
     - 1
     - 1
   * - tt_cold
     - 3.3
     - 37.47
     -
     -
     - 344.5
     - -54.27
     - 91.94
     - 84.34
     - 1
     - 1
   * - tt_hot
     - 3.0
     - 14.36
     - 2.002
     - 109
     - 165
     - -52.83
     - 93.09
     - 96.05
     - 1
     - 1
   * - tt_hot
     - 3.3
     - 6.251
     -
     -
     - 191.7
     - -54.4
     - 92.53
     - 91.33
     - 1
     - 1
   * - sf_cold
     - 3.0
     - 30.38
     - 4.907
     - 245.2
     - 297.8
     - -52.68
     - 92.39
     - 87.82
     - 1
     - 1
   * - sf_cold
     - 3.3
     - 19.55
     -
     -
     - 358.2
     - -54.61
     - 91.93
     - 84.19
     - 1
     - 1
   * - sf_hot
     - 3.0
     - 18.56
     - 2.073
     - 111.1
     - 170
     - -53.05
     - 93.1
     - 95.8
     - 1
     - 1
   * - sf_hot
     - 3.3
     - 3.33
     -
     -
     - 197.2
     - -54.63
     - 92.51
     - 90.97
     - 1
     - 1
   * - fs_cold
     - 3.0
     - 46.14
     - 4.55
     - 233
     - 274.7
     - -51.88
     - 92.38
     - 88.08
     - 1
     - 1
   * - fs_cold
     - 3.3
     - 61.34 (missed)
     -
     -
     - 331
     - -53.91
     - 91.96
     - 84.52
     - 1
     - 1
   * - fs_hot
     - 3.0
     - 10.29
     - 1.929
     - 106.9
     - 160.1
     - -52.62
     - 93.09
     - 96.3
     - 1
     - 1
   * - fs_hot
     - 3.3
     - 12.75
     -
     -
     - 186.2
     - -54.17
     - 92.55
     - 91.76
     - 1
     - 1
   * - ss_cold_rc_low
     - 3.0
     - 28.7
     - 4.68
     - 233.1
     - 274
     - -51.86
     - 92.33
     - 87.66
     - 1
     - 1
   * - ss_cold_rc_low
     - 3.3
     - 42.9
     -
     -
     - 330.3
     - -53.89
     - 91.9
     - 84.13
     - 1
     - 1
   * - ss_hot_rc_low
     - 3.0
     - 16.35
     - 1.99
     - 106.7
     - 159
     - -52.52
     - 93.05
     - 95.73
     - 1
     - 1
   * - ss_hot_rc_low
     - 3.3
     - 5.12
     -
     -
     - 184.9
     - -54.05
     - 92.49
     - 91.16
     - 1
     - 1
   * - ff_cold_rc_high
     - 3.0
     - 25.22
     - 4.776
     - 245.1
     - 298.6
     - -52.7
     - 92.44
     - 88.3
     - 1
     - 1
   * - ff_cold_rc_high
     - 3.3
     - 32.97
     -
     -
     - 359.1
     - -54.64
     - 91.99
     - 84.56
     - 1
     - 1
   * - ff_hot_rc_high
     - 3.0
     - 12.39
     - 2.013
     - 111.3
     - 171.2
     - -53.15
     - 93.15
     - 96.39
     - 1
     - 1
   * - ff_hot_rc_high
     - 3.3
     - 7.481
     -
     -
     - 198.7
     - -54.75
     - 92.56
     - 91.53
     - 1
     - 1

Least margins
-------------

The margin is the distance to the nearer limit, in the row's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Status
   * - cm_error
     - at most 50
     - 61.34
     - mV
     - fs_cold vdd=3.3
     - -11.34
     - missed
   * - gm_min
     - at most 10
     - 4.907
     - uS
     - sf_cold vdd=3.0
     - 5.093
     - met
   * - gm_max
     - at least 100
     - 106.7
     - uS
     - ss_hot_rc_low vdd=3.0
     - 6.71
     - met
   * - idd_gm_max
     - at most 400
     - 359.1
     - uA
     - ff_cold_rc_high vdd=3.3
     - 40.88
     - met
   * - hd3
     - at most -50
     - -51.86
     - dBc
     - ss_cold_rc_low vdd=3.0
     - 1.863
     - met
   * - cmfb_pm
     - at least 55
     - 84.13
     - deg
     - ss_cold_rc_low cload=1p vdd=3.3
     - 29.13
     - met
   * - startup
     - at least 0.95, at most 1.05
     - 1
     -
     - fs_cold ramp=1u vdd=3.0
     - 0.04998
     - met

Misses
------

These crossings miss a row. Each is a corner of signoff/tunable_ota.toml or a row of signoff/pending with its figure.

* cm_error at fs_cold vdd=3.3: 61.34 mV
