tunable_ota
===========

tunable_ota is the tunable transconductor that the filter uses. It contains one instance of each of its three cells: ota_core (the double-pair OTA with its loads and CMFB amplifier), gm_control (the translinear loop that sets the tail gates) and bias_ref (the reference that feeds the loop and gives the iref copy). The control current enters at ictrl, which is the gate node vg1 of M1 and M11. Its ratio k to the current sunk at iref sets Gm, and because the loop's P2^2 is a fixed multiple of that current, the same k gives nearly the same Gm at every process corner.

The netlist, netlist/tunable_ota.spice, is written by ``python3 -m lofts netlist`` from design/sizing.toml and holds the three cells' subcircuits exactly as their own files hold them, so that one include simulates the block.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 V to 3.3 V
   * - inp, inn
     - input
     - differential input, its common mode at vcm (2.15 V)
   * - outp, outn
     - output
     - differential output current
   * - vcm
     - input
     - common-mode reference of the CMFB, 2.15 V, the common mode of the sizing, at which every figure is measured
   * - ictrl
     - input
     - control current sourced into the block, k times the iref current, k from K_MIN to K_FS
   * - iref
     - output
     - copy of the reference current, sunk by MI of bias_ref
   * - cmfb, vgload
     - output, input
     - CMFB amplifier output and trim gates, joined outside the block

.. list-table:: Instances
   :header-rows: 1
   :widths: 16 16 68

   * - Instance
     - Cell
     - Nets joined inside the block
   * - xcore
     - ota_core
     - vg1 on ictrl, vg2 from the loop
   * - xcontrol
     - gm_control
     - vg1 on ictrl, vg2, ia and ib
   * - xreference
     - bias_ref
     - ia and ib into the loop, iref to the port

Every bench joins outp to outn through one 0 V source and cmfb to vgload through another, sources ictrl from vdd with a current-controlled source of gain k on the current into iref, and feeds iref from vdd. vdd then supplies every branch, and Iout = 2 I(Vshort).

Specification benches
---------------------

The sign-off runs six benches of benches/ on the extracted tunable_ota (build/extracted/tunable_ota_rc.spice) at the five corners. Each deck instantiates tunable_ota by name with the connections above, and carries K_MIN = 0.12, K_FS = 5.45 and vcm = 2.15 V of design/sizing.toml as parameters, which tests/test_benches.py holds equal to the sizing. The input is one differential source vdiff split into inp and inn about vcm by two controlled sources.

.. list-table:: Benches
   :header-rows: 1
   :widths: 10 22 46 22

   * - Bench
     - Deck, post script
     - Method
     - Figures
   * - gm
     - benches/gm.sp
     - one DC sweep of 11 values of k from K_MIN to K_FS, each at 0 V and 1 mV differential. Gm is 2 dI(Vshort) / 1 mV, and idd is the supply current at zero input at the k of highest Gm.
     - gm_min_us, gm_max_us, gm_kmin_us, gm_kfs_us, k_gm_max, idd_ua
   * - hd3
     - benches/hd3.sp, benches/hd3_fft.py
     - the same sweep, a straight line between the two values of k that bracket 55 uS, then Newton steps on the 1 mV step until Gm is within 0.5 % of 55 uS. A 100 mV peak differential sine at 1 MHz runs 4 us to settle and 16 periods at a step of 1/128 period. ``linearize`` puts I(Vshort) on a uniform grid, and the post script takes bin 48 over bin 16 of its FFT.
     - k_55, gm_55_us, iout_peak_ua, hd3_dbc
   * - gain
     - benches/gain.sp
     - the search of the hd3 bench for 7.5 uS, then the input that nulls Iout at that k. The resistor in series with Vshort is raised from 1 mohm to 1e15 ohm, which opens the outputs with the CMFB loop closed, and a DC sweep of three points from 0.2 mV below to 0.2 mV above the null input gives the differential output over the differential input. A step that moves the output by more than 0.1 V is cut to move it by about 20 mV. doc/ota_core.rst, section "Open-output gain", gives the figures.
     - k_gain, gm_gain_us, a_db, vod_null_mv, step_uv
   * - cmfb
     - benches/cmfb.sp, benches/cmfb_loop.py
     - a 0 V source between cmfb (driving side) and vgload and a current source into vgload, each given the AC excitation in turn, from 1 Hz to 1 GHz at 20 points a decade, at K_MIN and K_FS, with cload on each output. The post script forms T = (Tv Ti - 1) / (Tv + Ti + 2) and reads the gain at 1 Hz, the first unity crossing and the phase margin there.
     - gain_kmin_db, gain_kfs_db, ugf_kmin_mhz, ugf_kfs_mhz, pm_kmin_deg, pm_kfs_deg, pm_deg (the lesser)
   * - noise
     - benches/noise.sp
     - the search of the hd3 bench, then a noise analysis of I(Vshort) through a 1 V/A controlled source, referred to vdiff, from 10 kHz to 1 MHz at 10 points a decade, read at 100 kHz
     - k_55, gm_55_us, vn_100k_nv, in_100k_pa
   * - mc
     - benches/mc.sp, benches/mc_sample.py
     - one mismatch sample in one ngspice process, described in section "Monte Carlo bench"
     - gm_kmin_us, gm_kfs_us, idd_ua, k_low, k_mid, k_high, offset_low_mv, offset_mv, offset_high_mv, hd3_dbc, pm_1p_deg, pm_10p_deg, pm_deg, pass

The rows gm_min and gm_max are read at 3.0 V, idd_gm_max, hd3, dc_gain and cmfb_pm at 3.0 V and 3.3 V, cmfb_pm also with 1 pF and 10 pF on each output. The stretch row noise has no supply of its own, so the sign-off runs it at the corners' 3.3 V.

.. list-table:: Figures of the committed sizing on the extracted block (signoff run signoff/tunable_ota.toml, 2026-12-23); Gm in brackets is printed but not judged at 3.3 V
   :header-rows: 1
   :widths: 14 8 13 13 13 13 12 14

   * - Corner
     - vdd (V)
     - Gm at K_MIN (uS)
     - Gm at K_FS (uS)
     - idd at K_FS (uA)
     - HD3 (dBc)
     - k of 55 uS
     - CMFB phase margin (deg)
   * - limit
     -
     - at most 10
     - at least 100
     - at most 400
     - at most -50
     -
     - at least 55
   * - tt, 27 C
     - 3.0
     - 3.18
     - 165.0
     - 218.6
     - -52.51
     - 1.669
     - 91.0
   * - tt, 27 C
     - 3.3
     - (3.29)
     - (179.3)
     - 258.9
     - -54.52
     - 1.545
     - 87.0
   * - ss, -40 C
     - 3.0
     - 4.68
     - 233.1
     - 274.0
     - -51.86
     - 1.204
     - 87.7
   * - ss, -40 C
     - 3.3
     - (4.88)
     - (255.8)
     - 330.3
     - -53.89
     - 1.106
     - 84.1
   * - ss, 125 C
     - 3.0
     - 1.99
     - 106.7
     - 159.0
     - -52.52
     - 2.540
     - 93.0
   * - ss, 125 C
     - 3.3
     - (2.04)
     - (114.6)
     - 184.9
     - -54.05
     - 2.368
     - 91.2
   * - ff, -40 C
     - 3.0
     - 4.78
     - 245.1
     - 298.6
     - -52.70
     - 1.153
     - 88.3
   * - ff, -40 C
     - 3.3
     - (4.98)
     - (268.7)
     - 359.1
     - -54.64
     - 1.060
     - 84.6
   * - ff, 125 C
     - 3.0
     - 2.01
     - 111.3
     - 171.2
     - -53.15
     - 2.440
     - 93.1
   * - ff, 125 C
     - 3.3
     - (2.06)
     - (119.5)
     - 198.7
     - -54.75
     - 2.276
     - 91.5

Every binding row of these benches is met. The least margins are gm_max at ss, 125 C (106.7 uS), idd_gm_max at ff, -40 C and 3.3 V (359.1 uA) and hd3 at ss, -40 C and 3.0 V (-51.86 dBc). The sizing of the first search (trial 1882) gave 103.5 uS, 376.0 uA and -51.52 dBc there. Gm is highest at K_FS at every corner, so idd is read there. The phase margin column gives the lesser of the two loads; doc/ota_core.rst, section "Common-mode loop on the drawn block", gives the loop gain, unity-gain frequency and margin of each case.

Noise
~~~~~

The noise tables, the bench times, the HD3 periods study, the extracted netlists, the supply-resistance study and the proof tables below are of the sizing of the first search (trial 1882), and they were not run again on the committed sizing, except where a caption says so.

.. list-table:: Input-referred noise at 100 kHz and 55 uS, extracted block (3.3 V: signoff run signoff/tunable_ota.toml; 3.0 V: signoff sim signoff/tunable_ota.toml noise --at vdd=3.0; 2026-12-23)
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - 3.0 V (nV/rtHz)
     - 3.3 V (nV/rtHz)
   * - tt, 27 C
     - 63.59
     - 66.75
   * - ss, -40 C
     - 66.10
     - 70.14
   * - ss, 125 C
     - 60.84
     - 63.19
   * - ff, -40 C
     - 68.01
     - 72.17
   * - ff, 125 C
     - 62.19
     - 64.61

``make noise-by-device`` (python3 -m lofts.noise_share) runs the noise bench on the schematic with every noise generator kept and lists each device's share of the output noise power at 100 kHz. The devices must add up to the total within 1 %. Device names survive only in the schematic, so the listing is not made on the extracted block.

.. list-table:: Noise by device, schematic, tt, 27 C, 3.0 V, Gm 55 uS (make noise-by-device, 2026-12-23)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Device
     - Share (%)
     - Thermal (%)
     - Flicker (%)
     - At the input (nV/rtHz)
   * - M3, M4 (pair 1), each
     - 23.53
     - 21.35
     - 2.18
     - 30.88
   * - M7, M8 (main loads), each
     - 12.71
     - 12.43
     - 0.27
     - 22.70
   * - M5, M6 (pair 2), each
     - 12.30
     - 11.85
     - 0.46
     - 22.33
   * - M9, M10 (trim), each
     - 1.46
     - 1.30
     - 0.17
     - 7.70
   * - M21, M22 (CMFB sense), each
     - 4.6e-11
     -
     -
     - 4.3e-5
   * - MT (bias_ref)
     - 8.7e-23
     - 8.7e-23
     - 8.1e-26
     - 6.0e-11
   * - all devices
     - 100
     -
     -
     - 63.66

Only the input quad, the main loads and the trim devices reach the differential output. Every other device, MT among them, drives both outputs alike, and the joined outputs cancel it. The kit gives a fully-on nfet_g5v0d10v5 a thermal noise that can read negative, and MT (gate at vdd, in triode) is such a device. Its thermal generator read positive at all five corners at 3.0 V in the listing (shares of 6e-30 % to 2e-21 %), and in a separate run of MT alone at tt and 3.3 V (W = 3 um, L = 20 um, 1 Mohm in its drain) it gave 0.90 times 4kT gds. MT's share was therefore left in the bench's total without correction. A negative or undefined density of MT would change the total by less than one part in 10^20.

Bench time
~~~~~~~~~~

.. list-table:: Processor time of the benches on the extracted block (/usr/bin/time, 2026-12-23, machine shared with other runs)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Bench
     - signoff sim --corner tt (core-seconds, runs)
     - all five corners (core-seconds, runs)
     - one run, from all corners (core-seconds)
   * - gm
     - 24.3, 2
     - 57.6, 10
     - 5.8
   * - hd3
     - 79.4, 2
     - 296.7, 10
     - 29.7
   * - cmfb
     - 37.3, 4
     - 97.3, 20
     - 4.9
   * - noise
     - 18.1, 1
     - 34.6, 5
     - 6.9

A single-corner command carries about 10 core-seconds of the sign-off's own preparation. The hd3 run is dominated by its transient (16.4 core-seconds on the extracted block, ``make bench-extracted``) and the 22 operating points of its search. A whole local ``signoff run signoff/tunable_ota.toml`` with these benches and the four faults of the layout took 1,638 core-seconds (8 min 21 s wall), of which the spec group took 171 s wall and the faults 329 s wall. With the three faults of the gm rows added, ``.ci/run`` on a fresh clone with an empty HOME (tables, tests and sign-off) took 2,121 core-seconds and 14 min 21 s wall, the faults 407 s wall of it. With the mc bench added (200 samples), ``.ci/run`` on a fresh clone with an empty HOME took 2,956 core-seconds by the machine's CPU counters and 12 min 29 s wall on 8 cores, the spec group 285 s wall and the faults 256 s wall of it (2026-12-23). The spec group run alone (``signoff run signoff/tunable_ota.toml --only spec``) took 1,762 core-seconds. On the committed sizing (trial 1067), whose mc sample costs about 14 core-seconds against 6.6, ``.ci/run`` on a fresh clone with an empty HOME took 5,146 core-seconds by the machine's CPU counters and 19 min 41 s wall on 8 cores, the spec group 533 s wall and the faults 388 s wall of it (2026-12-23), within the 6,000 core-seconds of the CI budget.

Second simulations
~~~~~~~~~~~~~~~~~~

Each bench figure that the sign-off takes from a post script or a formula of the deck was compared once with a figure found another way, on the schematic at tt, 27 C and 3.0 V. tests/test_benches.py runs each comparison in CI.

.. list-table:: Bench figures against a second simulation or a hand calculation (pytest tests/test_benches.py, 2026-12-23)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Bench
     - Second figure
     - Test bound
   * - HD3
     - -51.855 dBc (FFT over 16 periods)
     - -51.869 dBc, ngspice ``fourier`` of the same run over its last period
     - 0.2 dB
   * - CMFB loop at K_MIN, 1 pF
     - 27.50 dB, 1.860 MHz, 84.3 deg
     - 27.50 dB, 1.895 MHz, 91.4 deg, loop broken by 1 GH and driven through 1 kF
     - 0.1 dB, 5 %, and the broken loop's margin 0 deg to 10 deg higher
   * - input noise at 100 kHz
     - 63.66 nV/rtHz
     - 51.40 nV/rtHz from 4kT (2/3) gm of M3 to M10 over Gm
     - ratio between 1.0 and 1.5

The broken loop leaves cmfb without the gate load of M9 and M10, so the pole at cmfb moves up and its margin reads 7 deg higher than the probe's, which keeps that load. The gain at 1 Hz, where the gates draw nothing, agrees to 0.01 dB. The noise bench reads 1.24 times the long-channel figure. In the listing by device (section Noise) the thermal noise of the input devices is 2.0 times 4kT (2/3) gm and that of the loads and trim devices 0.85 times, under the kit's noise model (tnoimod = 1), and flicker noise is 6.2 % of the total at 100 kHz. The post scripts are also tested against synthetic records: a sine with a third harmonic at -52 dBc of either sign reads within 0.1 dB, a record of 15.5 periods is refused, and a loop of three known poles gives its gain, unity-gain frequency and margin within 0.05 dB, 1 % and 0.5 deg. The gm and hd3 decks also run on a behavioural stand-in of the block. The gm deck reads the greatest Gm and the supply current at its k for a rising, a falling and a peaked Gm, and the hd3 deck finds 55 uS and reads the third harmonic of a known cubic within 0.1 dB, and fails when 55 uS lies outside the range.


Monte Carlo bench
~~~~~~~~~~~~~~~~~

The mc bench measures one mismatch sample of the extracted block in one ngspice process, and the sign-off runs it 40 times at each of the five corners at 3.0 V (seeds 1 to 40, the kit's mismatch models switched on). The four rows offset, yield, offset_gm_low and offset_gm_high share these 200 runs. One sample proceeds as follows.

1. Gm at K_MIN and at K_FS from a 1 mV differential step, as in the gm bench, and the supply current at K_FS with zero input.
2. For Gm of 10 uS, 55 uS and 100 uS in turn, secant steps on k from the two ends until the step Gm lies within 0.5 % of the target (at most eight steps, k between 0 and 2 K_FS, or the run fails). A sample whose Gm at K_FS stays under 100 uS has its k for 100 uS found a little above K_FS.
3. At each of these k a servo nulls the output current in one operating point. A behavioural source drives the differential input with -10^9 V/A times I(Vshort), which gives a loop gain of 5,000 at 10 uS. The residual current is referred back through the found Gm and added, and the run fails if that correction exceeds 10 uV. The offset is the differential input at the null, signed (offset_low_mv, offset_mv, offset_high_mv).
4. HD3 at the k of 55 uS with a 100 mV peak differential sine at 1 MHz, one period to settle and one period recorded at 1/128 period.
5. The common-mode loop as in the cmfb bench, at K_MIN and K_FS with 1 pF and then 10 pF on each output.

The post script benches/mc_sample.py takes HD3 from the FFT of the one recorded period and the least phase margin of the four loop cases, and prints pass = 1 when the sample meets gm_min (Gm at K_MIN), gm_max (Gm at K_FS), idd_gm_max, hd3 and cmfb_pm at their locked limits, which it reads from signoff/tunable_ota.limits.toml. A negative Gm at K_MIN misses gm_min, because the sign-off does not count a positive maximum met only by a negative figure. No sample of the runs below had a negative Gm at K_MIN (least 0.27 uS of 2,000).

.. list-table:: HD3 over fewer periods, one record of 4 us settling and 16 periods at 3.0 V, extracted block, seed 1, k of 55 uS (scratch run of the mc deck's HD3 part, 2026-12-23)
   :header-rows: 1
   :widths: 20 20 60

   * - Corner
     - 16 periods after 4 us (dBc)
     - Windows of 1, 2, 3, 4 and 16 periods after 0.5 us, 1 us, 2 us and 4 us
   * - tt, 27 C
     - -51.896
     - every window within 0.005 dB
   * - ss, -40 C
     - -51.588
     - every window within 0.005 dB
   * - ss, 125 C
     - -51.870
     - every window within 0.005 dB
   * - ff, -40 C
     - -52.439
     - every window within 0.005 dB
   * - ff, 125 C
     - -52.426
     - every window within 0.005 dB

The outputs are joined through Vshort, so no node of the signal path holds a slow state and the record repeats from its first period. One period after one period of settling is therefore the fewest that the FFT can read, and tests/test_mc_bench.py holds it within 0.5 dB of the 16-period hd3 bench on the schematic at tt in CI.

Figures
^^^^^^^

.. list-table:: Monte Carlo figures of the committed sizing on the extracted block, 3.0 V, 40 samples (seeds 1 to 40), signoff run signoff/tunable_ota.toml (2026-12-23)
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - Corner
     - offset (mV)
     - yield
     - least Gm at K_FS (uS)
     - greatest Gm at K_MIN (uS)
     - offset, Gm 10 uS (mV)
     - offset, Gm 100 uS (mV)
   * - limit
     - at most 3
     - at least 0.9
     - at least 100 a sample
     - at most 10 a sample
     - at most 3
     - at most 3
   * - tt, 27 C
     - 1.515
     - 1.000
     - 159.1
     - 4.81
     - 8.35
     - 0.891
   * - ss, -40 C
     - 1.978
     - 1.000
     - 223.9
     - 7.06
     - 11.03
     - 1.114
   * - ss, 125 C
     - 1.125
     - 1.000
     - 103.3
     - 3.02
     - 5.93
     - 0.729
   * - ff, -40 C
     - 2.098
     - 1.000
     - 235.7
     - 7.22
     - 11.71
     - 1.177
   * - ff, 125 C
     - 1.179
     - 1.000
     - 107.8
     - 3.07
     - 6.26
     - 0.755
   * - status
     - met
     - met
     - met
     - met
     - missed, pending
     - met

Every one of the 200 samples passes. The least Gm at K_FS of the 40 samples at ss, 125 C is 103.3 uS, and the 200-sample Gm Monte Carlo of the schematic at that point puts none of its samples below 100 uS (Gm mean 107.4 uS, sigma 1.53 uS, Schematic check of the sizing). Rows offset_gm_low and offset_gm_high bind like the offset row. The offset at 100 uS is met at every corner, and the offset at 10 uS is missed at every corner (5.9 mV to 11.7 mV), so row offset_gm_low stands on the pending list. Failure notes, section "Offset at Gm 10 uS", gives its figure at 3.3 V, its cause and the attempts that show it out of reach within this structure.

The tables below are of the sizing of the first search (trial 1882), before the Gm spread was corrected (design review, case Q1), and were not run again on the committed sizing. ``make mc-full`` was not run on the committed sizing.

.. list-table:: Monte Carlo figures of trial 1882 on the extracted block, 3.0 V. 40 samples: signoff sim signoff/tunable_ota.toml mc --samples 400, seeds 1 to 40, which are the seeds and netlist of the sign-off's run. 400 samples: make mc-full, seeds 1 to 400, with two-sided 95 % bounds from build/mc/mc_summary.txt (2026-12-23)
   :header-rows: 1
   :widths: 12 16 22 16 18 16

   * - Corner
     - offset, 40 (mV)
     - offset, 400 (mV)
     - yield, 40
     - yield, 400
     - Gm at K_FS under 100 uS, 400
   * - limit
     - at most 3
     -
     - at least 0.9
     -
     -
   * - tt, 27 C
     - 1.744
     - 1.681 (1.572 to 1.806)
     - 1.000
     - 1.000 (0.991 to 1)
     - 0
   * - ss, -40 C
     - 2.337
     - 2.200 (2.058 to 2.364)
     - 1.000
     - 1.000 (0.991 to 1)
     - 0
   * - ss, 125 C
     - 1.254
     - 1.260 (1.178 to 1.354)
     - 0.900
     - 0.9325 (0.903 to 0.955)
     - 27
   * - ff, -40 C
     - 2.479
     - 2.334 (2.183 to 2.508)
     - 1.000
     - 1.000 (0.991 to 1)
     - 0
   * - ff, 125 C
     - 1.314
     - 1.318 (1.233 to 1.417)
     - 1.000
     - 1.000 (0.991 to 1)
     - 0

.. list-table:: Offset sigma at 10 uS and 100 uS of trial 1882 in mV, same runs
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Gm 10 uS, 40
     - Gm 10 uS, 400
     - Gm 100 uS, 40
     - Gm 100 uS, 400
   * - tt, 27 C
     - 9.80
     - 9.11
     - 1.005
     - 1.008
   * - ss, -40 C
     - 13.20
     - 12.12
     - 1.296
     - 1.255
   * - ss, 125 C
     - 6.79
     - 6.43
     - 0.802
     - 0.845
   * - ff, -40 C
     - 13.99
     - 12.87
     - 1.369
     - 1.324
   * - ff, 125 C
     - 7.17
     - 6.79
     - 0.829
     - 0.872

On trial 1882, rows offset and yield were met at every corner. The yield at ss, 125 C was the one to watch. Every sample that failed there failed gm_max alone (Gm at K_FS under 100 uS, 4 of the 40 and 27 of the 400), and the 40 fixed seeds gave exactly the 36 passes that the row needs. The 400-sample yield of 0.9325 gave a 40-sample draw a 13 % chance of five or more failures. The engine's Gm spread read about five times low at this corner, which was case Q1. The mean offset of the 400 samples was 0.024 mV to 0.053 mV at 55 uS, within two standard errors of zero at every corner, so that drawn block added no systematic offset that the samples could resolve.

Offset against the engine and the schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table:: Offset sigma of trial 1882 at 55 uS, tt, 27 C, 3.0 V (2026-12-23)
   :header-rows: 1
   :widths: 44 16 40

   * - Source
     - Sigma (mV)
     - Run
   * - engine estimate
     - 1.666
     - python3 -m lofts offset design/sizing.toml --corner tt --vdd 3.0 --samples 200
   * - schematic, 200 samples, k = 1.7174
     - 1.559
     - the same command, seeds 5001 to 5200
   * - schematic, 40 samples, mc bench
     - 1.882
     - signoff sim signoff/tunable_ota.toml mc --schematic --corner tt --samples 40 --at vdd=3.0
   * - extracted block, 40 samples (the sign-off's)
     - 1.744
     - signoff sim signoff/tunable_ota.toml mc --samples 400 --at vdd=3.0, seeds 1 to 40
   * - extracted block, 400 samples
     - 1.681 (1.572 to 1.806)
     - make mc-full

The 95 % bounds of a 40-sample sigma span about 0.82 to 1.28 times the figure, and those of 200 samples about 0.91 to 1.11 times, so every figure of the table agrees with every other. The engine lies 7 % above the 200-sample schematic run and 1 % below the 400-sample run of the extracted block. The extraction adds wire resistance in the sources of the quad and the loads and the supply rails, and within the 7 % resolution of the 400 samples it moves neither the sigma nor the mean. The same seed does not give the same draw on the schematic and the extracted block, because the extracted netlist holds its devices in another order (the 40 offsets of the two correlate with a coefficient of 0.08), so the comparison is one of statistics and not of samples.

On the committed sizing, ``make check-sizing`` gave 2.04 mV at ss, -40 C and 2.16 mV at ff, -40 C (200 schematic samples at 55 uS, engine 2.21 mV and 2.31 mV), and the sign-off's 40 samples of the extracted block 1.98 mV and 2.10 mV at the same corners.

Cost of a sample
^^^^^^^^^^^^^^^^

``make bench-mc`` runs one sample at tt, 3.0 V, and times its ngspice run (with the sign-off's .spiceinit, one thread) and its post script apart. Three repeats on an idle machine gave 5.9 to 6.1 core-seconds of ngspice and 0.6 of the post script, about 6.6 core-seconds a sample against the 10 allowed (design review, cases R12 and T4). Markers in a copy of the deck split one run into about 0.6 s of reading the deck and models, 0.3 s for the two ends, 2.2 s for the three searches with their servo points, 0.8 s for the two-period transient and 2.0 s for the eight AC sweeps of the loop. The 20 us transient of the hd3 bench took about 8.5 s in the scratch run of the periods table above. On trial 1882, ``make mc-full`` (2,000 samples, -j 6) took 13,409 s user and 1,036 s system, 40.5 minutes wall, which is 7.2 core-seconds a sample with the sign-off's own work.

Those figures are of trial 1882. On the committed sizing one run of ``make bench-mc`` (tt, 3.0 V, 2026-12-23, with the machine otherwise idle) took 13.3 core-seconds of ngspice and 0.7 of the post script, about 14 core-seconds a sample, so the sample now exceeds the 10 allowed. The extracted block holds 3,440 resistors against 1,846, most of them in the gate networks of the tails (ictrl and vg2, 20 fingers each against 16) and in the outputs, whose loads are 28 units against 22. Several operating points of a sample also need ngspice's gmin stepping. Trial 1303, the sizing the second search chose, drew its multiplier as two fingers a device, which put 790 resistors on node na and raised a sample to 22.7 core-seconds, and that drawing was given up (Sizing search, section "Searched sizing"). On that extraction ngspice's KLU solver took 358 s for the sample, and an iteration limit of 500 for the operating point left the gmin stepping and the time as they were, so neither was kept.


Layout
------

The block is drawn whole by the layout writer (doc/layout.rst) in one Magic script with its three cells. bias_ref, gm_control and ota_core stand side by side on one baseline, in that order from the left, so that ia and ib run between the reference and the loop and ictrl and vg2 between the loop and the core. The supply rails and the four nets between the cells are metal-4 lines across the cells, and every port is a pin on metal in the top cell. The sign-off extracts the block flat, with resistance on its signal nets, and matches it against netlist/tunable_ota.spice with all three cells opened.

.. list-table:: Area of the committed sizing (signoff run signoff/tunable_ota.toml, 2026-12-23; gate areas from design/sizing.toml and the extracted netlists)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Sized gate area (um2)
     - Dummy gate area (um2)
     - Drawn area (um2)
     - Gate share of drawn area
     - Devices in LVS
   * - ota_core
     - 13248
     - 2066
     - 47000
     - 28.2 %
     - 119
   * - gm_control
     - 704
     - 302
     - 4348
     - 16.2 %
     - 7
   * - bias_ref
     - 1430
     - 760
     - 11291
     - 12.7 %
     - 18
   * - tunable_ota
     - 15382
     - 3128
     - 71583
     - 21.5 %
     - 144

The drawn area is the bounding box of each cell's layout, as the sign-off measures it. The block is 139 % over the stretch row area of 30,000 um2, against 56,692 um2 for the sizing of the first search (trial 1882), because the tails, the loads and the reference grew with the Gm guard (design review, case Q1). The heights and the floorplans below are those of trial 1882, each from a sign-off run of 2026-12-23 or, for the first, of the layout before that one, and were not drawn again for the committed sizing.

.. list-table:: Floorplans tried for the stretch area
   :header-rows: 1
   :widths: 52 16 16 16

   * - Floorplan
     - ota_core (um2)
     - tunable_ota (um2)
     - Note
   * - groups in one column, one trunk bus on the left of the cell
     - 54058
     - not drawn
     - the layout before this one
   * - groups in two columns, a trunk bus left of each column
     - 63146
     - 104551
     - columns of unequal height
   * - groups side by side on three shelves, own trunks for each group and a spine for each shared net, 2 um between groups
     - 37702
     - 53652
     - before the review of the drawn block
   * - the same with the changes of the review (wide rail tracks and supply spines, trim and loop arrays)
     - 39469
     - 56692
     - committed

The row would need a gate share of 54 %, counting the dummies. The units themselves take most of the rest. A load unit of 8 um by 15 um stands on a pitch of 16.6 um by 12.5 um once its contacts, the gate channel and the tap strap between rows are counted, which is a gate share of 58 % before rings, trunks and dummies. No floorplan of the present units reaches the row, so it would take fewer, larger units in the sizing, and the row stays a stretch row that gates nothing.

Extraction cost
---------------

.. list-table:: Extracted netlists (make bench-extracted, 2026-12-23)
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Cell
     - Resistors
     - Capacitors
     - Devices
     - Resistors on the control nets
   * - ota_core
     - 1571
     - 1926
     - 141
     - 575 on vg1, 575 on vg2
   * - gm_control
     - 149
     - 241
     - 20
     - 11 on vg1, 69 on vg2
   * - bias_ref
     - 110
     - 216
     - 26
     -
   * - tunable_ota
     - 1846
     - 2482
     - 187
     - 590 on ictrl, 648 on vg2

The same run timed ngspice at tt, 27 C, 3.0 V and k = 1.8, each figure from one run including the reading of the deck (0.7 core-seconds on the schematic and 1.4 on the extracted block), on a machine with a load of about 2.

.. list-table:: ngspice core-seconds (make bench-extracted, 2026-12-23)
   :header-rows: 1
   :widths: 30 20 25 25

   * - View
     - Operating point
     - 16-period HD3 transient
     - Gm at k = 1.8 (uS)
   * - schematic
     - 0.71
     - 4.45
     - 57.26
   * - schematic with the extracted ota_core
     - 0.92
     - 11.11
     - 57.17
   * - extracted tunable_ota
     - 1.54
     - 16.41
     - 57.01

The transient runs 4 periods of settling and then 16 periods of a 200 mVpp sine at 1 MHz, at 128 steps a period, and every view takes the same 2568 time points, so the extra cost is the size of the matrix and not the step. The nets ictrl and vg2 carry 1238 of the block's 1846 resistors. In a variant of an earlier extraction of the block (1775 resistors) built outside the repository, with those two nets merged into one node each, the transient took 10.5 core-seconds against 18.1 for the full extraction (median of three runs on a loaded machine). The resistors are the poly and contact networks of the 18 tail fingers on each net, which are 12 um wide and 4 um long. Three drawings of the gates were extracted to lighten them. Gate contacts at both ends of every gate of two squares or more left the block at 1775 resistors, as before. Poly contacts over half of those gates' width raised it to 2222, and over a fifth of every gate's width raised ota_core from 1571 to 3803. None was kept. A Monte Carlo sample that runs this transient on the extracted block therefore stays above 10 core-seconds.

Supply resistance
-----------------

The signed-off extraction leaves the supply nets without resistance. A full extraction of the drawn block with the supplies kept (78,936 resistors, made outside the repository with flow/extract_rc.tcl ignoring no net) was simulated in operating points at tt, 27 C and 3.3 V with the outputs held at 2.15 V, against the schematic and the signed-off extraction. Gm here is d((I(outp) - I(outn))/2)/dvid.

.. list-table:: Gm and supply current with and without supply resistance (ngspice 45, 2026-12-23, outside CI)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - ictrl
     - Schematic
     - Signed-off extraction
     - Full extraction
     - Full against schematic
   * - 2.5 uA
     - 10.10 uS, 150.2 uA
     - 10.12 uS, 149.0 uA
     - 10.13 uS, 146.1 uA
     - +0.3 %, -2.7 %
   * - 28 uA
     - 100.30 uS, 306.6 uA
     - 99.92 uS, 306.5 uA
     - 99.38 uS, 301.7 uA
     - -0.9 %, -1.6 %

Before the wide rail tracks and ring taps of design review case Z2 the full extraction gave 98.24 uS at 28 uA, 2.1 % below the schematic.

Crossings
---------

The sign-off corners pair slow transistors with high passives and fast ones with low passives. The other corners that the ranges allow are run outside CI by ``make crossings`` with the shortest bench of every row that a crossing can move, and doc/crossings.rst holds every figure. In the kit's parameters for the 5 V devices, sf pairs a fast nfet with a slow pfet and fs a slow nfet with a fast pfet (doc/device_tables.rst).

cm_error misses at fs, -40 C, with 61.3 mV at 3.3 V and 46.1 mV at 3.0 V against 50 mV (make crossings at commit d0066e6, 2026-12-24, and the same figures in a first run at commit 0926d54). The output common mode runs from 10 mV below vcm at k = 0 to 61 mV above it at the top step, while cmfb moves by less than 90 mV over the range (the deck of the first run, run again with v(cmfb) printed). The miss is listed in signoff/pending with its figure, and the load and trim stage is to be rebuilt with the cascoded output stage. Every other row holds at every crossing. The crossings with swapped passives (ss with low, ff with high resistance and capacitance) give the same 64 figures as the ss and ff corners of the sign-off run at the same commit to every printed digit, because the block holds no resistor or capacitor of the kit and its extracted wiring is fixed in the netlist.

Hand-over views
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - View
     - File
     - Made by
     - Checked by
   * - datasheet
     - doc/tunable_ota_datasheet.rst, with doc/tunable_ota_gm.png and the run's values beside it
     - ``make datasheet`` (``python3 -m lofts datasheet``) from a sign-off run
     - tests/test_datasheet.py, which holds every figure to the values of the run that the datasheet names
   * - symbol
     - xschem/tunable_ota.sym and the testbench xschem/tunable_ota_gm_tb.sch
     - written as xschem text in the repository, not generated
     - tests/test_symbol.py
   * - LEF
     - build/lef/tunable_ota.lef
     - ``make lef`` (flow/lef.tcl in Magic) from the GDS
     - the sign-off's lef check

The symbol carries the eleven ports in the order of the subcircuit and netlists as a plain subcircuit call, since the block's body is netlist/tunable_ota.spice. The testbench drives the block with the gm bench's connections and prints Gm at the mid-range k of 2.785. tests/test_symbol.py netlists it with ``xschem -n -s -q``, runs it in ngspice at tt, 3.0 V and 27 C with the tt models and the block's netlist, and holds its Gm within 1 % of the gm bench on the same schematic. On 2026-12-24 both gave 93.013 uS.

The LEF is Magic's ``lef write -hide`` of the GDS. Every port is a pin on the metal of its label, with its direction and use, and all other metal of the cell lies under obstructions on nwell, li1 and metal 1 to metal 4. The supply rails and the control bus are labelled along their whole length, so their pins are the whole metal-4 lines. The macro is 547.05 um by 130.785 um.

Proof of the engine
-------------------

``python3 -m lofts proof design/sizing.toml`` (part of ``make``) compares the engine with ngspice operating points of this netlist at tt, ss and ff, 27 C and 3.3 V. At each corner twelve evenly spaced k run from where the higher of the two modes' predictions reaches 10 uS up to K_FS. Gm is twice the change of I(Vshort) over a 1 mV differential step. A point is compared in a mode when that mode predicts at least 10 uS there, less one part in a million to allow for the settling of the engine's roots, because the first point lies on the crossing itself. The table mode must lie within 15 % of ngspice at every compared point, which tests/test_proof.py asserts in CI. Each square-law point outside 15 % is a row ``lofts:square_law:CORNER_kK`` of signoff/pending with its error, and the same test fails when a miss is not listed or a listed row no longer misses.

.. list-table:: Worst error of the predicted Gm (python3 -m lofts proof design/sizing.toml, 2026-12-23)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Process
     - Table mode, points
     - Table mode, worst
     - Square law, points
     - Square law, worst
   * - tt
     - 11
     - +1.52 % (k = 4.669)
     - 12
     - +27.35 % (k = 0.255)
   * - ss
     - 11
     - +1.99 % (k = 4.670)
     - 12
     - +27.05 % (k = 0.260)
   * - ff
     - 11
     - +1.07 % (k = 5.159)
     - 12
     - +27.67 % (k = 0.250)

The table mode lies 0.96 % to 1.99 % above ngspice at every compared point. The square law misses at 21 of its 36 points, the three lowest and the four highest of each process, by +15.1 % to +27.7 %, and these are the 21 rows ``lofts:square_law:*`` of signoff/pending. Its reference current at tt and 3.3 V is 5.40 uA (python3 -m lofts analyse, square-law mode) against 4.07 uA from ngspice, 33 % high, because it leaves out the body effect of MB and the triode law of MT, and at low k, where Gm is nearly proportional to Ictrl, the error follows Iref. Higher up the range the error falls to about +13 % and then rises again to +23 % at K_FS, where the square law also misses the weak inversion of M12.

The same run compares the engine's reference current and overdrive sum with the schematic at mid-range Gm at every corner of the specification and both supplies (bias_ref, section "Schematic results"), and its supply current at K_FS at tt, ss and ff, 27 C and 3.3 V. tests/test_proof.py holds the supply current at tt to 5 % of ngspice.

.. list-table:: Supply current at K_FS, 3.3 V, engine (table mode) against ngspice (python3 -m lofts proof design/sizing.toml, 2026-12-23)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Process
     - Engine (uA)
     - ngspice (uA)
     - Error
   * - tt, 27 C
     - 274.3
     - 266.4
     - +3.0 %
   * - ss, 27 C
     - 266.7
     - 256.0
     - +4.2 %
   * - ff, 27 C
     - 282.0
     - 277.2
     - +1.7 %

The proof command took 16.9 s user and 1.8 s system time (18.8 core-seconds, /usr/bin/time, 2026-12-23) for its 12 ngspice runs, the engine and the plot, and ``pytest tests/test_proof.py``, which runs the same proof and three more ngspice runs at the low end of the range, took 28.1 core-seconds, with 56 tests passed and the three square-law tests failing as marked. Both runs were held to two cores. The plot build/proof/gm_proof.png shows Gm against k from ngspice and both modes at each process.
