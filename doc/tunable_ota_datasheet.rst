.. written by python3 -m lofts datasheet from the sign-off run named in it; do not edit

tunable_ota datasheet
=====================

tunable_ota is a tail-current-tuned double-MOS-pair transconductor on SKY130 5 V devices, with its translinear Gm control and its current reference. Gm is set by the control current at ictrl, k times the current sunk at iref, with k from 0.12 to 5.45.

Every figure below is of the sign-off run (signoff run signoff/tunable_ota.toml) at commit bef8cb4 on 2026-12-24, on the extracted block at the corners of the specification. The datasheet, its picture and the run's values (tunable_ota_datasheet_values.csv) and Gm curves (tunable_ota_datasheet_gm.csv) are written by python3 -m lofts datasheet (make datasheet).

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
     - 3.0 V to 3.3 V
   * - vss
     - ground
     - 0 V
   * - inp
     - input
     - positive input, its common mode at vcm (2.15 V)
   * - inn
     - input
     - negative input, its common mode at vcm (2.15 V)
   * - outp
     - output
     - positive output current
   * - outn
     - output
     - negative output current
   * - vcm
     - input
     - common-mode reference of the CMFB, 2.15 V, the common mode of the sizing, at which every figure is measured
   * - ictrl
     - input
     - control current sourced into the block, k times the iref current
   * - iref
     - output
     - copy of the reference current, sunk by the block
   * - cmfb
     - output
     - CMFB amplifier output, joined to vgload outside the block
   * - vgload
     - input
     - trim gates of the loads

Specification
-------------

The margin is the distance of the worst figure to the nearer limit, in the row's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Status
   * - cm_error
     - output common mode from vcm, k from 0 to K_FS with ideal tail currents
     - at most 50
     - 42.9
     - mV
     - ss_cold vdd=3.3
     - 7.1
     - met
   * - gm_min
     - lowest Gm within the control range
     - at most 10
     - 4.776
     - uS
     - ff_cold vdd=3.0
     - 5.224
     - met
   * - gm_max
     - highest Gm within the control range
     - at least 100
     - 106.7
     - uS
     - ss_hot vdd=3.0
     - 6.71
     - met
   * - idd_gm_max
     - supply current at the control setting of highest Gm
     - at most 400
     - 359.1
     - uA
     - ff_cold vdd=3.3
     - 40.88
     - met
   * - hd3
     - HD3 at 200 mVpp differential, 1 MHz, Gm 55 uS
     - at most -50
     - -51.86
     - dBc
     - ss_cold vdd=3.0
     - 1.863
     - met
   * - dc_gain
     - open-output differential DC gain at Gm 7.5 uS, the lowest Gm of the filter's locked range
     - at least 40
     - 16.83
     - dB
     - ff_cold vdd=3.3
     - -23.17
     - missed
   * - offset
     - input offset sigma at Gm 55 uS
     - at most 3
     - 2.098
     - mV
     - ff_cold vdd=3.0, sigma of 40 samples
     - 0.9019
     - met
   * - cmfb_pm
     - CMFB loop phase margin, probe between cmfb and vgload
     - at least 55
     - 84.13
     - deg
     - ss_cold cload=1p vdd=3.3
     - 29.13
     - met
   * - yield
     - Monte Carlo yield on gm_min, gm_max, idd_gm_max, hd3 and cmfb_pm
     - at least 0.9
     - 1
     -
     - tt vdd=3.0, mean of 40 samples
     - 0.1
     - met
   * - startup
     - reference current after a supply ramp over its started value
     - at least 0.95, at most 1.05
     - 1
     -
     - ss_cold ramp=1u vdd=3.3
     - 0.04998
     - met
   * - offset_gm_low
     - input offset sigma at Gm 10 uS
     - at most 3
     - 11.7
     - mV
     - ff_cold vdd=3.0, sigma of 40 samples
     - -8.704
     - missed
   * - offset_gm_high
     - input offset sigma at Gm 100 uS
     - at most 3
     - 1.177
     - mV
     - ff_cold vdd=3.0, sigma of 40 samples
     - 1.823
     - met

Stretch rows
------------

These rows are printed by the sign-off and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Status
   * - area
     - block area
     - at most 30000
     - 7.158e+04
     - um2
     - the bounding box of tunable_ota
     - -4.158e+04
     - missed
   * - noise
     - input-referred noise at 100 kHz, Gm 55 uS
     - no limit
     - 65.02 to 73.32
     - nV/rtHz
     - every corner
     -
     - measured

Gm against control
------------------

Gm from the gm bench of the same run, 11 points from k_min to k_fs, at each corner and supply (solid 3.0 V, dashed 3.3 V).

.. image:: tunable_ota_gm.png
