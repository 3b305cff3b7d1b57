Design review
=============

The architecture of the tunable OTA block was read before any design work, and concrete cases were worked through it on paper at the worst corner (headroom, tuning range, stability, start-up, supply current, offset and CI time). The table below lists every fault that could be shown with a failing case, its severity, the change made to the architecture or the reason for none, and the test or run that covers it. Nothing was simulated unless a row says so. No limit of the specification was changed.

Some of the covering tests and benches do not exist yet. Each of those is held on a row of the pending list, which CI prints, and the cover column names that row.

.. list-table:: Architecture review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - With the loads sized for offset (about 330 um^2 each) on vgload, that node carries about 1.6 pF and its pole lies near 3.8 MHz. The common-mode loop crosses unity near 41 MHz, so the CMFB has about 17 deg of phase margin at mid-range Gm, tt, with 1 pF on each output.
     - serious
     - The main loads M7 and M8 take their gate from vrep, a replica of I1 + I2 outside the CMFB loop. Only the small trim devices M9 and M10 sit on vgload, and the CMFB amplifier is a source-degenerated differential difference pair. The engine raises flag cmfb when the crossover with 1 pF loads exceeds 0.4 times the vgload pole (architecture, sections "OTA core" and "Solver").
     - The engine raises flag cmfb, tested just inside and just past its bound in tests/test_engine.py (``test_cmfb_flag_rises_above_its_share_of_the_vgload_pole``), with the ratio checked against a separate small-signal calculation in tests/test_engine_equations.py. On the committed sizing the ratio stays between 0.09 and 0.15. The cmfb bench of the sign-off probes the loop of the extracted block at K_MIN and K_FS with 1 pF and 10 pF per output at every corner and both supplies, and row cmfb_pm is met with at least 84.2 deg (ss, -40 C, 3.3 V, 1 pF; signoff run, 2026-12-23).
   * - R2
     - A bench that pins each output to vcm through a separate 0 V source feeds the pairs itself, about 40 uA at full scale. The measured idd is then too low, the loads never see the CMFB act, and the offset is taken at a load current the block never runs at.
     - serious
     - Every bench joins outp to outn through one 0 V source, which carries only differential current, and takes Iout as 2 I(Vshort). ictrl is sourced from vdd, so idd is the whole supply current (architecture, sections "Transconductance convention" and "Benches").
     - The proof deck of lofts/proof.py is built this way. It joins outp to outn through one 0 V source, sources ictrl from vdd as k times the current into iref and feeds iref from vdd. On it the supply current at K_FS at tt, 27 C, 3.3 V is 267.9 uA in ngspice against 275.3 uA summed from the engine's branches (``test_supply_current_at_full_scale_matches_ngspice`` in tests/test_proof.py). The gm, hd3, cmfb and noise benches of the sign-off are built the same way (benches/*.sp).
   * - R3
     - With no control current the loop sets I11 equal to I12, and Gm becomes a small difference of two large, equal terms. Channel-length modulation alone puts M16 and M17 2 to 3 % apart, which is enough for a Gm near -1 uS. Row gm_min then reads a negative value and fails, and with mismatch its sign is a matter of chance.
     - serious
     - The control range starts at K_MIN instead of zero, chosen so that Gm stays within 0 to 10 uS at each corner under 3 sigma mismatch. M17 is either cascoded or run at the same VSD as M16. The engine solves the mirrors from the device tables and raises flag sign (architecture, section "Gm control").
     - The engine raises flag sign, tested at both edges in tests/test_engine.py. With M17 made 2 % wider, the engine gives a negative Gm at k = 0 and a positive one at K_MIN at every corner at 3.0 V (``test_wide_m17_turns_gm_negative_at_zero_control_but_not_at_k_min``). M17 is not cascoded, for the reason of case V1. On the tunable_ota schematic ngspice gives Gm = -0.89 uS at k = 0 and +3.03 uS at K_MIN at tt, 27 C, 3.3 V (ss and ff alike), within 0.2 uS of the engine (``test_gm_changes_sign_below_k_min_in_ngspice_as_predicted`` in tests/test_proof.py). That test has no mismatch. Row gm_min is met on the extracted block at the five corners, with 1.89 uS to 4.66 uS at K_MIN and 3.0 V (signoff run, 2026-12-23). Under mismatch Gm at K_MIN stayed positive in all 2,000 samples of ``make mc-full`` (least 0.27 uS, ff, 125 C), and the mc bench counts a negative one as a miss of gm_min in row yield.
   * - R4
     - Two of the planted faults slip past the rows first picked for them. A shorted M1 leaves pair 1 at about 200 uA whatever k is, which satisfies gm_max, and the hd3 bench then has no 55 uS point to run at, so it produces no figure and catches nothing. Narrowing M11 only lifts Gm_max, which gm_max also accepts.
     - serious
     - tail_shorted and m11_missized (M11 at 0.67 times its width) are declared to fail spec:gm_min. A second entry, m11_widened, draws M11 at three times its width and is caught by gm_max (architecture, section "Faults"). The architecture expected Gm to stay above 100 uS with M1 shorted. On the extracted block it does not, but Gm at K_MIN still rises above 10 uS at three corners, so gm_min catches the fault.
     - Entries m11_missized, m11_widened and tail_shorted of signoff/tunable_ota.toml, each patched into a copy and built with ``make netlist layout extracted``, all caught (signoff run --only faults, 2026-12-23). Gm at K_MIN and at K_FS at 3.0 V on the extracted block, in uS. Clean design: 1.89 to 4.66 and 103.5 to 245.1. m11_missized: 14.2 (ss, 125 C) to 31.9 (ff, -40 C) at K_MIN, failing gm_min at all five corners. m11_widened: 26.6 (ss, 125 C) to 64.0 (ff, -40 C) at K_FS, failing gm_max at all five corners. A factor of 2 left ss and ff at -40 C above 100 uS, and 2.5 left ff, -40 C at 90.9 uS. tail_shorted: 14.4 (tt), 20.6 (ss, -40 C) and 21.7 (ff, -40 C) at K_MIN fail gm_min, while 9.15 (ss, 125 C) and 9.52 (ff, 125 C) pass it. Gm at K_FS falls to 39.7 uS to 94.9 uS, so gm_max fails too, but that row is not the entry's. The layout faults run on every sign-off as well: pair_source_open is caught by lvs, and guard_ring_removed (the ring of the ota_core quad) and guard_ring_removed_control (the ring of the gm_control loop group) are caught by make check-guard.
   * - R5
     - The gate map of M3 to M6 was missing from the plan. The output current printed in "A Study on Tuning Technique for Variable Bandwidth Gm-C Filter", section 2.1, sums I3 with I5 and I4 with I6, and under the paper's own gate map that adds the two pairs instead of subtracting them. A netlist built on it shows a Gm of about 173 uS for any k.
     - minor
     - The architecture's section "OTA core" now gives the terminals of M1 to M10, and its section "Transconductance convention" names the misprint and uses Iout = (I3 + I6) - (I4 + I5).
     - The netlist writer test (tests/test_netlist.py) checks the gate map of M3 to M6.
   * - R6
     - Fed from a constant-gm reference, the overdrive sum S = Vov1 + Vov2 goes as 1/(beta R). With res_xhigh_po it spans about 0.5 V to 1.5 V from the cold to the hot ss corner, a ratio near 3. The cold end misses HD3 (about -42 dBc) and the hot end drives M1 into triode, and one sizing cannot satisfy both.
     - serious
     - bias_ref is built to hold the overdrive constant. In its beta-multiplier loop the resistor is replaced by an nfet_g5v0d10v5 biased in triode from vdd, which makes Iref track beta (vdd - Vth)^2. On the schematic, simulated over tt, ss and ff, -40 C to 125 C and both supplies, the overdrive stayed within 0.36 V to 0.44 V. Driving the loop from a divider voltage in place of the resistor drop was simulated first and left only the zero-current and full-current states, so that option was dropped. Because Gm_max now tracks beta, the margin needed for ss at 125 C is built into the tt design (architecture, section "Current reference").
     - The engine reports S at the five corners and both supplies (doc/engine.rst, 0.80 V to 1.00 V at mid-range Gm in table mode), and its square-law reference current is checked against a sympy solution of the beta multiplier in tests/test_engine_equations.py. On the tunable_ota schematic the engine's Iref and S at mid-range Gm lie within 5.4 % and 2.9 % of ngspice at every corner and both supplies, and S stays between 0.77 V and 0.99 V (``test_reference_current_matches_ngspice`` and ``test_overdrive_sum_matches_ngspice`` in tests/test_proof.py, figures in doc/bias_ref.rst). The start-up bench benches/startup.sp ramps the supply from 0 V over 1 us and 100 us and gives an iref ratio of 0.9998 to 1.0003 at every corner and supply on the schematic (row startup/schematic of the sign-off). Row startup is met on the drawn block, and row hd3 is met at every corner and both supplies, worst -51.52 dBc at ss, -40 C, 3.0 V (signoff run, 2026-12-23).
   * - R7
     - A fixed 40 uA full-scale control current does not fit a P2^2 that varies by a factor of 0.5 to 2.2 over the corners. At ss, -40 C the loop leaves its range half way up the sweep, and at ff, 125 C the top step only reaches 93 uS, below the gm_max limit. Raising the full-scale current instead breaks the supply current limit.
     - serious
     - The control current is set as a ratio. ictrl equals k times the current drawn at iref, which the benches produce with a current-controlled source and the filter later with a DAC referenced to iref. K_FS is limited to P2^2 divided by the iref current, which keeps the tail currents finite at the top of the range. A schematic simulation of the loop alone (ideal Ia and Ib, m = 0.1) showed Gm linear in Ictrl up to P2^2 with a slope near 10.5 uS/uA at tt. With Ictrl at zero it gave -2.2 uS (tt), -1.7 uS (ss, -40 C) and -3.8 uS (ff, 125 C), in line with R3 (architecture, section "Block").
     - The engine raises loop_open at 1.05 K_FS at every corner and both supplies, in table and in square-law mode (``test_loop_opens_past_full_scale_at_every_corner`` in tests/test_engine.py). On the tunable_ota schematic at tt, ss and ff, 27 C, 3.3 V, ngspice gives I12 of 0.21 uA against I11 of 23 uA to 25 uA at K_FS, the engine's I12 lies within 1 % of it, and its loop_open flag agrees (``test_loop_leaves_square_law_at_full_scale_as_predicted`` in tests/test_proof.py). The same k reaches 166 uS to 174 uS at the three processes, so the ratio holds the top of the range over process. Rows gm_max and idd_gm_max are met on the extracted block, with 103.5 uS at ss, 125 C, 3.0 V and 376.0 uA at ff, -40 C, 3.3 V (signoff run, 2026-12-23).
   * - R8
     - When the project first lands, ota_core is its only cell. A sign-off configuration of its own would carry no locked limits. A pending row of the faults check with no [[fault]] entry under it fails, because the sign-off tool rejects a row that nothing fails under. A further concern, that ROW/schematic items could not be covered, does not hold, because the lock comparison of the sign-off tool, as read, accepts ROW/schematic rows of every locked row.
     - serious
     - ota_core is a cell of the tunable_ota configuration, as are gm_control, bias_ref and the block itself, each with its own extraction. A cell not yet drawn would be listed there with layout = "". A pending row of the faults check is kept only while its [[fault]] entry exists and misses (architecture, section "Repository").
     - The sign-off run of CI ends SIGNOFF OPEN, with lock, drc, lvs, pex and faults passing for the three cells and the block and every failing item on a row of the pending list.
   * - R9
     - The current budget was drawn up at tt values. When each branch fed from the reference is scaled by its own corner law, the supply current at Gm_max comes to about 530 uA at ff, 125 C, against a limit of 400 uA.
     - serious
     - Ratiometric control and the constant-overdrive reference bound the tails. Every branch is budgeted by its own corner law, and m near 0.1 shrinks the control branches. At ff, -40 C the OTA takes about 220 uA and the other branches share about 150 uA (architecture, section "Budgets").
     - The engine gives the supply current at the highest Gm per corner from every branch (doc/engine.rst, 166 uA to 388 uA in table mode), and its sum is checked against a separate list of the branches in tests/test_engine_equations.py. At K_FS on the tunable_ota schematic it lies 1.8 % to 3.7 % above ngspice at tt, ss and ff, 27 C, 3.3 V, and the tt point is tested (``test_supply_current_at_full_scale_matches_ngspice`` in tests/test_proof.py). Row idd_gm_max is met at the five corners and both supplies on the extracted block, 156.2 uA to 376.0 uA (signoff run, 2026-12-23).
   * - R10
     - With the plan's first S of 0.75 V, HD3 at 55 uS fails at tt. Vov1 Vov2 is 0.117 V^2, which gives about -47.5 dBc after the 4 dB loss to mobility degradation found in the schematic simulation of the architecture's section "OTA core".
     - serious
     - The target for S is about 0.9 V at all corners, with vcm at about 2.1 V to leave the tails their headroom. Each candidate of the engine is scored for HD3 at the cold corners and for tail saturation at the hot corners together (architecture, section "Starting point").
     - The engine estimates HD3 at mid-range Gm at every corner (-52.2 dBc to -55.9 dBc in table mode), checked against the closed form of the double pair in square-law mode in tests/test_engine_equations.py. Row hd3 is met on the extracted block, -54.51 dBc to -51.52 dBc (signoff run, 2026-12-23). At tt, 3.0 V the engine's static estimate is not compared with the bench directly. ``make check-sizing`` compares it with the same transient on the schematic (case X3).
   * - R11
     - With 330 um^2 per input device the quad alone gives an offset sigma of 1.7 mV at tt, and the total reaches 4.3 mV at the fast hot corner. A 40-sample sigma can read up to 1.18 times high, so the true sigma must stay at or below 2.5 mV to meet 3 mV.
     - serious
     - Devices are sized at the worst corner, about 1000 um^2 for each input device and about 1500 um^2 for each main load, with about 8000 um^2 of active gate area in total (architecture, section "Budgets").
     - The engine estimates the offset sigma at mid-range Gm at every corner, checked against a separately written sum in tests/test_engine_equations.py. On the searched sizing the engine gives 1.25 mV to 2.30 mV at 3.0 V, within the search's bound of 2.37 mV, and 200-sample runs of the schematic give 2.00 mV and 2.13 mV at the two cold corners (case X1). The sizing before the search missed the row at every corner, mostly from the trim devices (case U2). Row offset is met on the extracted block at the five corners, 1.254 mV to 2.479 mV from the sign-off's 40 samples, and 1.260 mV to 2.334 mV from 400 (``make mc-full``, 2026-12-23). At tt the engine's 1.666 mV lies within the 95 % bounds of the 400-sample figure, 1.572 mV to 1.806 mV (doc/tunable_ota.rst, section "Monte Carlo bench").
   * - R12
     - On a 2-core machine CI needs about 9300 core-seconds, 5700 of them in the mc bench at 25 s a sample. That is about 78 minutes against the 60-minute limit.
     - serious
     - One mc sample is held to 10 s including model loading. All of its measurements run in one ngspice process, a servo nulls the offset within a single operating point, and HD3 is taken over 16 coherent periods. The CI budget is 6000 core-seconds, and the four mc rows share their 200 runs because the sign-off tool groups rows of the same bench and conditions (architecture, section "Budgets").
     - The mc bench (benches/mc.sp) runs every measurement of a sample in one ngspice process, with the servo and one HD3 period after one period of settling. ``make bench-mc`` gives 6.6 core-seconds a sample at tt, 3.0 V (5.9 to 6.1 of ngspice and 0.6 of the post script, 2026-12-23), and the four mc rows share the sign-off's 200 runs. The core-seconds of each whole CI run are given in the closing note of the issue that changed it. The device tables, budgeted at 300 core-seconds, took 193 core-seconds in ``make bench-tables`` (Device tables, section "Run time").

Second review
-------------

The plan for the Release 3 filter (architecture, section "Filter (Release 3)", and "A Study on Tuning Technique for Variable Bandwidth Gm-C Filter", section 2.3) was read in the same way. Nothing was simulated.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The master integrator of the tuning loop sees none of the large, bias-dependent gate capacitance of the filter nodes. Each OTA input drives two gates of about 1000 um^2 (about 2 pF each), so a filter node that feeds two OTAs carries about 8 pF of gate capacitance beside its MIM capacitor. A master built from one OTA and a MIM capacitor lacks this load. When the MIM capacitance rises 10 %, the loop raises Gm 10 % while the capacitance of a filter node rises only about 5 %. Towards K_FS, M5 and M6 approach cut-off and lose much of their channel capacitance, which shifts the node a further 10 to 15 %. The master stays locked while the filter cutoff moves.
     - serious
     - Rule for the filter, which is not built yet. The outputs of the master integrator are loaded with dummy OTA inputs at the same ictrl, in the same ratio to MIM capacitance as the filter nodes. The input capacitance of the OTA over the tuning range is budgeted.
     - Not built yet. Held on pending rows ``lofts:filter:*`` and ``lofts:filter:master_gate_load``.

With the starting sizing of design/sizing.toml each input device is 44 um wide and 20 um long (880 um^2). The kit's models give the thick oxide an electrical thickness of 11.6 nm, so Cox is about 3.0 fF/um^2 and one input device has about 2.6 pF of full channel capacitance. In saturation about two thirds of it appears at the gate, about 1.8 pF, and overlap adds to that, so the figure of about 2 pF per gate stands. This is an estimate from the oxide thickness and was not simulated.

Review of the first layout
--------------------------

The landed ota_core schematic was simulated with ngspice 45 at the five corners and both supplies, with ideal currents into one-unit diode copies of the tail, a fixed CMFB tail current, cmfb joined to vgload, inputs and vcm at 2.1 V and one 0 V source between the outputs. The fixes were simulated on the schematic, then on the extracted netlist by the cm bench in the sign-off.

.. list-table:: Review of the first layout
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - The output common mode leaves vcm over the tuning range: 2.31 V at I1 = 20 uA and 1.87 V at I1 = 150 uA (tt, 3.0 V, I2 = 12 uA), 1.27 V at I1 = 200 uA (ff, -40 C, 3.0 V). The replica tails drain straight into the vrep diode at a VDS near 1.5 V while the tails sit at 0.2 V to 0.8 V, the trim must supply an eighth of I1 + I2 from a fixed 5 uA CMFB tail, and at 3.0 V the loads run out of headroom at the top of the cold range.
     - serious
     - Each replica tail drains through a one-unit copy of its pair device (MR3, MR5) with its gate at vcm. The CMFB tail current comes from M30, a unit of the load array on vrep, and the trim devices are twice the CMFB output diode, so the trim is right at balance at every point of the range. The loads went from 6/15 um to 8/12 um per unit for headroom, and the tails from 6/2 um to 12/4 um per finger for replica matching. The same sweep on the extracted netlist now stays within 34 mV of vcm, the worst point being I1 = 200 uA at ss, 125 C, 3.0 V, which lies beyond the range of that corner.
     - Project row cm_error (benches/cm.py) at the five corners and both supplies on the extracted netlist, 42.1 mV at worst on the searched sizing (ss, -40 C, 3.0 V, signoff run of 2026-12-23; 22.1 mV on the sizing before the search). The bench's own figures are tested in tests/test_cm_bench.py, one of them against a fresh operating point.
   * - T2
     - signoff's rc extraction of ota_core writes 52,177 resistors, most of them on vss. An operating point takes 17 s instead of 4 s and a 16-period HD3 transient over 1,000 s.
     - serious
     - The project extracts with its own Magic script (flow/extract_rc.tcl), with resistance on the signal nets and none on vdd and vss, and hands the netlist to the sign-off through ``extracted``. The netlist of the searched sizing has 1571 resistors. On the sizing before the search it had 2155, an operating point took 1.5 core-seconds and the transient 16.5; those timings were not remade.
     - Sign-off checks lvs and pex on that netlist, and every spec row simulates it.
   * - T3
     - The cm row is nominal. With mismatch (40 samples of section ss_mm, -40 C, 3.0 V, schematic) the largest error was 82 mV with tails of 6/2 um per finger, six samples above 50 mV.
     - minor
     - Tails of 12/4 um per finger bring the largest error to 54.5 mV, one sample of 40 above 50 mV (tt and ss at 125 C, 3.0 V, 49.9 mV and 48.6 mV). No limit is set on this figure yet.
     - Not gated. Runs outside CI. The mc bench of the specification judges cmfb_pm under mismatch but not the common-mode error, which has no row under mismatch.
   * - T4
     - The 16-period HD3 transient on the extracted netlist takes 16.5 core-seconds, above the 10 s that one mc sample may take with all its measurements (case R12).
     - serious
     - Fixed by fewer periods. With the outputs joined the record repeats from its first period, so the mc bench settles one period and reads one, which takes 0.8 core-seconds of the sample's 6.6 on the extracted block. The extraction was left as it is.
     - HD3 windows of 1 to 16 periods after 0.5 us to 4 us agree within 0.005 dB at the five corners (doc/tunable_ota.rst, section "Monte Carlo bench"). tests/test_mc_bench.py holds the one-period figure within 0.5 dB of the hd3 bench on the schematic at tt.

Review of the load bias
-----------------------

A separate check of the changed load bias started from the requirements and the changed section of the OTA core alone. It simulated the schematic in ngspice 45 (its decks are not kept in the repository), calculated some figures without simulation, and requested up to 240 uA of I1 at every temperature. It did not cover sf and fs corners, Monte Carlo runs, HD3, layout or a loop of two OTAs. The answers below were simulated on the extracted netlist unless a row says otherwise.

.. list-table:: Review of the load bias
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - U1
     - With I1 = 240 uA at ss, 125 C, the tail M1 sits 137 mV in triode and the output common mode follows the input common mode with a gain of -2.5 (-1.6 at 150 uA). Two such OTAs in a common-mode loop of the filter would latch.
     - serious as stated, none within the range
     - The control cannot reach those currents. With S held at 0.9 V, I1 reaches about 95 uA at 125 C and 154 uA at tt. Within each corner's range the gain is at most 0.57 in magnitude (ss, -40 C, 3.0 V, at K_FS), 0.25 at tt and 0.12 at 125 C, so a loop of two OTAs stays below 0.33. The review's proposal, replica gates on the sensed input common mode, is kept for the filter if its tails must reach triode.
     - Sweep of the input common mode by 40 mV at three points of each corner's range, outside CI. The engine's saturation flag on the tails, which the searched sizing no longer raises at any point (case V2).
   * - U2
     - At tt, 3.0 V and Gm = 41.9 uS the offset sigma is 5.1 mV, 4.5 mV of it from the trim devices M9 and M10 (4/2 um), which are unchanged from the first layout.
     - serious
     - Fixed by the sizing search. M9, M10 and M27 are now two units of 4/6 um each, and the main loads carry 11/12 of (I1 + I2)/2, so the trim current is smaller. The engine gives 1.67 mV at tt, 3.0 V and 2.30 mV at ff, -40 C, 3.0 V, the worst corner. The offset budget of case R11 counts the trim devices.
     - ``make check-sizing`` on the searched sizing, 200 samples: 2.00 mV at ss, -40 C and 2.13 mV at ff, -40 C, 3.0 V (case X1). Row offset is met on the extracted block, worst 2.479 mV of 40 samples at ff, -40 C, 3.0 V (sign-off seeds 1 to 40).
   * - U3
     - The static error reaches -41 mV at ss, 125 C, 3.0 V with 240 uA requested, and the loop gain falls to 23 dB.
     - minor
     - Outside the range, as in U1. Within it the error was at most 22.1 mV and the loop gain 30 dB to 34 dB on the sizing before the search. On the searched sizing the cm bench gives at most 47.9 mV on the schematic and 42.1 mV on the extracted netlist, and the common-mode loop gain is 23.5 dB to 29.2 dB (``make check-sizing``, 2026-12-23).
     - Project row cm_error.
   * - U4
     - A full-range step of the control moves the output common mode to 0.81 V and 2.76 V and it settles to 10 mV in 0.6 us to 0.75 us, because vrep (6.8 pF, 16 kOhm) is slow.
     - minor
     - Rule for the filter's tuning loop: at least 1 us per step of the successive-approximation controller.
     - Held on ``lofts:filter:*``.
   * - U5
     - A differential output swing moves the common mode through the sense pair M21, M22, which shares one tail: -7 mV to -9 mV at 89 mV and -35 mV at 179 mV (tt, 3.0 V, schematic).
     - minor
     - Not fixed yet. Separate degeneration of M21 and M22 or more sense current would reduce it. The cm row is measured with the outputs joined.
     - Not gated. No bench of the sign-off measures the common mode with output swing, and the case stays open.
   * - U6
     - The statement that S is about 0.9 V does not fit the tails, whose overdrive is 0.25 V to 0.39 V at the top of the range.
     - minor
     - S is the overdrive sum of the input pairs. The cell description now says so.
     - None needed.
   * - U7
     - Common-mode loop stability: no fault. At least 82 deg of phase margin with 1 pF on each output and 90 deg with 10 pF, at three corners, three temperatures, both supplies and three points of the range (schematic).
     - none
     - None needed. The row cmfb_pm will judge the extracted block.
     - Row cmfb_pm is met on the extracted block, least margin 84.2 deg with 1 pF and 91.3 deg with 10 pF (signoff run, 2026-12-23).
   * - U8
     - Replica accuracy and headroom: no fault. MR7 carries 0.994 to 1.000 of (I1 + I2)/8, and the least saturation margin is 128 mV (MR5).
     - none
     - None needed.
     - Project row cm_error.
   * - U9
     - Start-up: no fault. Supply ramps and runs started from the rails settle at both ends of the range.
     - none
     - None needed. The cell takes its tail gates from the Gm control.
     - Row startup of the whole block, held on ``tunable_ota:spec:startup``.
   * - U10
     - Supply current: the change adds 7/32 of I1 + I2, 49.6 uA at -40 C at the top of the range, leaving 124 uA of the 400 uA budget for the control and the reference.
     - none
     - None needed now. Case R9 budgets it.
     - Row idd_gm_max is met, 376.0 uA at ff, -40 C, 3.3 V on the extracted block (signoff run, 2026-12-23).
   * - U11
     - Noise: the trim devices give 11 % of the output noise power at 100 kHz, most of it flicker. The replica and CMFB devices give under 0.1 %.
     - minor
     - The variant of U2 would lower it.
     - Stretch row noise, not measured until the noise bench exists.

Findings of the sizing engine
-----------------------------

The engine (doc/engine.rst) was run on the committed sizing at the five corners and both supplies in table mode. The table lists what it showed against the architecture. These cases were not read by a second party. Each gives the run or test that covers it.

.. list-table:: Engine findings
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1
     - The fix of R3 asks for M17 cascoded or held at the VSD of M16. A cascode M18 whose gate sits one VSG of M16 and one of M18 below vdd, from a diode stack fed with a copy of Iref, was added to the engine on this sizing. Its gate came to 0.23 V at tt and 3.0 V, with the nfet that feeds the stack in triode, and the stack had no operating point at ss, -40 C at both supplies and at ff, -40 C and 3.0 V, because two pfet VSG with body effect reach 2.8 V to 3.1 V there.
     - minor
     - The cascode was dropped. M17 is a plain mirror of M16 with L = 8 um, and the engine solves it at its own VSD, so its error is part of every Gm it reports. At k = 0 it gives Gm of -0.55 uS to -0.82 uS over the corners at 3.0 V, against a 3 sigma spread from the mirrors of 1.6 uS to 4.3 uS that K_MIN must already cover.
     - Engine run of 2026-12-23 (doc/engine.rst, section "Cells"). The sign flag at K_MIN at every corner in the engine results.
   * - V2
     - At 3.3 V the top two or three control points put M1 and its replica MR1 below the saturation margin at every corner (least margin -58 mV at ss, -40 C). S grows from about 0.84 V at 3.0 V to 0.94 V at 3.3 V at tt, because the reference's overdrive follows vdd, and p1 falls with it.
     - minor
     - Fixed by the sizing search, which scores the flag at every point, corner and supply. vcm rose to 2.15 V and the input devices widened to 12 um, which gives the tails more VDS at 3.3 V.
     - The engine on the searched sizing: no saturation flag, least margin 12 mV at ss, -40 C, 3.3 V (doc/sizing_search.rst). Rows gm_max and idd_gm_max at 3.3 V once the gm bench exists.

Review of the Gm control and reference cells
--------------------------------------------

The connections and sizes of gm_control and bias_ref that the engine solves (doc/gm_control.rst and doc/bias_ref.rst) were checked by a separate review that had no part in them and was given only the requirements, the architecture's sections on the block, the Gm control, the reference, the starting point and the budgets, and these cells. It simulated both cells with M1 to M6 in ngspice 45 (tt, ss and ff at -40 C, 27 C and 125 C, both supplies, outputs held at vcm by sources, ictrl a behavioural source at k times the iref current) and calculated the rest without simulation, as each row says.

.. list-table:: Review of gm_control and bias_ref
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - At ss, 125 C, 3.0 V, K_FS gives Gm = 98.9 uS in the simulation, below the gm_max row, and 101.1 uS (tt, 125 C) and 103.4 uS (ff, 125 C) leave nothing for mismatch or extraction. The engine gives 101.2 uS at ss, 125 C with the CMFB and loads in place. Raising K_FS does not help, because the loop is open there and Gm grows only as the root of k while the tail current grows with k.
     - serious
     - Fixed by the sizing search (case X2). The searched sizing gives 103.8 uS at ss, 125 C, 3.0 V and K_FS on the schematic, with 381.0 uA at ff, -40 C, 3.3 V, HD3 at most -51.6 dBc and the offset within its bound.
     - ``make check-sizing`` (Gm at K_MIN and K_FS and idd at K_FS at every corner and supply) and its operating points in tests/test_check.py, run in CI. On the starting sizing the same schematic gave 98.9 uS at ss, 125 C, 3.0 V (run outside CI on 2026-12-23 with ``lofts.proof.simulate``). Row gm_max is met on the extracted block, 103.5 uS at ss, 125 C, 3.0 V (signoff run, 2026-12-23).
   * - W2
     - At K_FS, ff, -40 C, 3.3 V the control and the reference draw 67.5 uA and the tails 258 uA in the simulation, above the 220 uA that the budget allows the OTA. The engine gives 387.6 uA for the whole block there.
     - minor
     - The budget is taken from the engine's figures per corner. The start-up inverter's 1.3 uA can be cut with a longer MS2.
     - Row idd_gm_max is met, 376.0 uA at ff, -40 C, 3.3 V on the extracted block (signoff run, 2026-12-23).
   * - W3
     - At K_FS, ff, -40 C, 3.3 V, M1 has 11 mV of VDS - Vdsat and I1 is 8.8 % below 8 I11.
     - minor
     - The same case as V2.
     - Saturation flag in the engine results.
   * - W4
     - P2^2 over the iref current is 5.93 to 5.97 in the simulation, so K_FS = 5.6 lies 6 % below it. Body effect puts the threshold of M12 32 mV to 38 mV above that of M14 at K_FS, and I12 is 2.8 % to 4.8 % of I11 at k = 4, so the top third of the range runs with the loop open. No latch was seen.
     - minor
     - doc/engine.rst states that loop_open is raised over the top of the range. The choice of K_FS is left to the search.
     - loop_open flag in the engine results, and ``test_loop_opens_past_full_scale_at_every_corner``.
   * - W5
     - Gm at K_MIN under 3 sigma threshold mismatch lies between 0.21 uS (ff, 125 C, 3.0 V) and 9.05 uS (ff, -40 C, 3.3 V), from simulated sensitivities, and a 60-seed Monte Carlo of the kit at ff, 3.0 V gave 0.74 uS to 7.96 uS. M11, M15, M16, M17, M1 and M2 carry 99 % of the variance, as the engine assumes.
     - none
     - None needed. The margin to a sign change is 0.21 uS.
     - Sign flag in the engine results.
   * - W6
     - The M16 to M17 error at its own VSD is 1.05 % to 2.50 % near K_MIN in the simulation, and Gm at k = 0 is -0.56 uS to -1.13 uS (the engine gives -0.55 uS to -1.12 uS over both supplies). L = 16 um changes it little. The reason given for dropping the cascode holds at 3.0 V and -40 C by calculation, but the calculated figure, without body effect, leaves 0.35 V at ss, -40 C, 3.3 V.
     - none
     - doc/engine.rst now gives the sizes of the cascode that was tried and says that its failure at 3.3 V rests on the body effect of the upper diode.
     - Case V1.
   * - W7
     - Headroom of M12: the least VDS - Vdsat over the range is 0.42 V (ss, -40 C, 3.0 V, k = 0), and 3 sigma offsets move it by 3 mV or less.
     - none
     - None needed.
     - Saturation flag in the engine results.
   * - W8
     - MT stays in triode (VDS 0.095 V to 0.126 V against Vdsat above 1.6 V) and MB in saturation (at least 1.30 V of margin) at every corner and supply. Every other device of the two cells has at least 0.37 V.
     - none
     - None needed.
     - Saturation flag in the engine results.
   * - W9
     - Start-up: one stable point in every case of a scan of node na, 72 transients from 1 us and 100 us supply ramps settle within 0.04 % of the operating point, and MS1 ends off.
     - none
     - None needed.
     - The start-up bench benches/startup.sp, met on the schematic at every corner and supply (row startup/schematic of the sign-off). Row startup on the drawn block is held on ``tunable_ota:spec:startup``.

Review of the sizing search plan
--------------------------------

The engine, the proof and the starting sizing were run at the five corners and both supplies, and the tunable_ota schematic was simulated at K_FS and, for offset, with the kit's mismatch sections. The plan of the sizing search was then read by one reviewer given only the requirements, the plan and those findings. The table gives each case with the change made and the run or test that now covers it. The searched sizing is described in doc/sizing_search.rst and its schematic figures in design/sizing_check.txt (``make check-sizing``, 2026-12-23).

.. list-table:: Review of the sizing search plan
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - X1
     - The starting sizing missed the offset row on the schematic. 200 mismatch samples at tt, 3.0 V, mid-range Gm gave 3.33 mV, and the engine gave 4.11 mV there, so it read about 1.2 times high.
     - serious
     - The engine's model was corrected rather than scaled. Its pfet figure came from a 200-pair sample that drew high (18.0 and 19.3 mV um of pair sigma against the kit's 17.0), and a square-law threshold fit that reads the current mismatch 2 to 6 % high at the load and trim devices' gm/ID. Each pair now takes its current mismatch over gm at its own gm/ID from 1000 pairs a type and area (doc/engine.rst, section "Offset model"). At tt, 3.0 V the engine gives 3.64 mV against 3.67 mV from 200 samples of the starting sizing (seeds 5001 to 5200), and at ff, -40 C 5.02 against 5.10 mV.
     - tests/test_offset.py (model against a hand calculation, a short Monte Carlo). On the searched sizing, ``make check-sizing`` runs 200 samples at ss, -40 C and ff, -40 C, 3.0 V: 2.00 and 2.13 mV against the engine's 2.19 and 2.30 mV. Row offset on the extracted block, 40 and 400 samples at every corner, agrees with the engine within the sampling error (doc/tunable_ota.rst, section "Monte Carlo bench").
   * - X2
     - gm_max and idd_gm_max could not both be met by scaling the starting sizing: 98.9 uS at ss, 125 C, 3.0 V and 382.6 uA at ff, -40 C, 3.3 V on the schematic.
     - serious
     - The search trades the replica, loop, reference and CMFB ratios against the pairs at every corner and supply. It held every guarded margin within the present topology, so the reference was not changed. The searched sizing draws the main loads 22 units long of 15 um with six replica units, so the trim carries less of (I1 + I2)/2, one CMFB bias unit instead of two, wider input devices and vcm = 2.15 V.
     - ``make check-sizing`` on the searched sizing: Gm at K_FS 103.8 uS at ss, 125 C, 3.0 V and 381.0 uA at ff, -40 C, 3.3 V. On the extracted block the gm bench of the sign-off gives 103.5 uS and 376.0 uA at the same corners, and both rows are met (signoff run, 2026-12-23).
   * - X3
     - The engine's HD3 at 55 uS is a static estimate.
     - none
     - None needed.
     - ``make check-sizing`` runs the 16-period transient at every corner and supply as its second simulation. On the searched sizing the engine lies -0.4 dB to +0.9 dB from it, and the worst transient figure is -51.6 dBc at ss, -40 C, 3.0 V.
   * - X4
     - With PATH cut down to the system's own directories and an empty HOME, ``make`` stopped at the pip install (externally managed environment).
     - serious
     - make setup builds build/venv with the first python3 on PATH, and every make step, the tests, the cm bench and the fault builds run its interpreter. .ci/run installs python3-venv where it is missing.
     - tests/test_setup.py (every make target and bench command runs the environment's interpreter). .ci/run on fresh clones with both PATHs, in the closing note of the sizing search issue.
   * - X5
     - At 3.3 V M1 and MR1 fell below the saturation margin at the top of the range at every corner, worst by 58 mV at ss, -40 C.
     - serious
     - The saturation flag is an item of the search's score at every point of the range, corner and supply.
     - The engine on the searched sizing: no point carries the flag, least margin 12 mV above the flag's bound at ss, -40 C, 3.3 V (doc/sizing_search.rst).
   * - Y1
     - The output common mode was scored nowhere in the search, so a candidate could buy supply current back from the replica and CMFB tails.
     - serious
     - The search holds the engine's output common mode within the cm_error row at K_MIN and K_FS, and also under the cm bench's own ideal tails, which the engine solves over the bench's sweep. At every corner and supply of the sizing of an earlier search run the engine gave the bench's figure within 1.2 mV (second simulation, 53.5 against 54.7 mV at ss, -40 C, 3.0 V).
     - ``make check-sizing`` runs the cm bench and the common-mode loop study on the schematic: worst cm error 47.9 mV at ss, -40 C, 3.0 V, least phase margin 79.8 deg. Row cm_error in CI on the extracted view.
   * - Y2
     - The schematic check had no budget line.
     - serious
     - ``make check-sizing`` is a target of its own, run when design/sizing.toml changes. CI runs its operating points and one short case of each transient, AC and Monte Carlo measurement in tests/test_check.py.
     - The full check took 214.8 core-seconds on the searched sizing. CI core-seconds are in each closing note.
   * - Y3
     - A true offset sigma of 2.5 mV reads above 3 mV in one 40-sample estimate with about 3.7 % probability, and the row is read at five corners.
     - serious
     - The search holds a true sigma of at most 2.37 mV at every corner, 3 mV over sqrt(chi2(0.99, 39)/39) = 1.265, derived from the row's own sample count. The check runs 200 samples at every corner whose engine figure lies within 10 % of the worst.
     - tests/test_search.py (the bound and each guard just inside and just past it). The check's offset figures of case X1.
   * - Y4
     - The stretch area row looked out of reach when the offset was met by scaling the quad and loads.
     - none
     - The offset is met mainly by lengthening the trim devices (2 um to 6 um) and the loads (12 um to 15 um). The searched sizing holds 13,992 um^2 of gate against 10,942 um^2 before, about 62,300 um^2 drawn at the ratio of the landed ota_core, so the stretch row of 30,000 um^2 stays out of reach with the present floorplan.
     - Row area (stretch), printed by the sign-off once the block is drawn.

Review of the drawn block
-------------------------

The floorplans of the matched groups in the three cells and the routing of ictrl, vg2, ia, ib and the supplies between the cells were read by one reviewer given only the requirements and the architecture's section on views and flow, with the built GDS, the floorplan file and the layout writer. It rendered the layouts, read the extracted netlists, and simulated operating points of tunable_ota with ngspice 45 at tt, 27 C and 3.3 V, with the outputs held at 2.15 V, cmfb joined to vgload and ictrl a fixed current. It ran a full extraction that keeps the supply resistance (flow/extract_rc.tcl with no net ignored, 73,730 resistors) outside the repository. It ran no other corner, no transient, AC, noise or Monte Carlo, and not the sign-off. After the changes below the full extraction and the same operating points were run again on the drawn block. Its Gm below is the differential output current over two, d((I(outp) - I(outn))/2)/dvid, as the reviewer defined it.

.. list-table:: Review of the drawn block
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Z1
     - Every row end of the input quad held a device of outn (M3 or M6), and the outn devices lay further from the centre than the outp devices (mean squared distance 2830 against 1925 um^2). At 10 uS a common threshold shift on the outn devices gives 10.1 mV of input offset a millivolt, so an edge or bowl gradient gives a systematic offset that Monte Carlo does not show.
     - serious
     - The quad takes its devices in the order M3, M5, M6, M4 in the same point-symmetric array of two rows. Each output now holds two of the four row ends, one in each row, and both outputs have the same spread about the centre.
     - tests/test_layout.py (row ends and spread of both outputs, common centroid of the quad).
   * - Z2
     - The signed-off netlist carries no supply resistance, and the full extraction gave Gm 98.24 uS at ictrl 28 uA against 100.3 uS on the schematic (-2.1 %) and 4.6 % less supply current. vss rose by 8.2 mV on average at the sources of M1 against 0.8 mV at M11, because the rail track of the tails row was 0.4 um of metal 2 about 200 um long, fed from one end, and each ring reached its trunk through one via at a corner.
     - serious
     - The rail track of every row now takes the height of the diffusion that the other tracks leave, up to 2 um, with a column of vias at every contact stripe and at the trunk. Every ring is also tapped at its right side up to the shelf's supply line. Supply trunks and spines are 1.5 um wide, supply lines 1 um, and the block's rails reach each cell's spine through three cuts. The full extraction of the drawn block then gave Gm 99.38 uS against 100.30 uS on the schematic (-0.9 %) and 301.7 uA against 306.6 uA (-1.6 %) at ictrl 28 uA, and 10.13 against 10.10 uS at 2.5 uA. The signed-off extraction gives 99.92 uS and 10.12 uS. The supply nets stay out of the signed-off extraction, as the architecture sets, and M11 and M15 are not joined to the tails' own vss point.
     - tests/test_layout.py (rail track width and ring taps). The two full-extraction operating points, 2026-12-23, outside CI.
   * - Z3
     - M15 stood in a third row of the loop group, 28 um above the loop's centroid, with the rest of the row empty. At 10 uS a millivolt between VGS of M11 and M15 moves Gm by about 2.9 %.
     - minor
     - M15 joins the common-centroid array of the loop, M11 M12 M15 M13 M14 over M14 M13 M15 M12 M11.
     - tests/test_layout.py (M15 and M11 share the array's centroid).
   * - Z4
     - The load rows are unbalanced. M7 has 8, 6 and 8 units in the three rows and M8 7, 8 and 7, so their mean squared distances from the centre differ (6847 against 6192 um^2), and an outer-row shift gives about 0.78 times itself of input offset.
     - minor
     - None yet. Equal counts in each row need a pattern that the interdigitated rule does not give for 51 units in three rows, and dummy rows above and below would add about 8,000 um^2. The case stays open.
     - None.
   * - Z5
     - Both M9 units of the trim row stood at its ends. In the tails row M1 holds both ends and the outermost places (3228 against 2312 um^2), so an end shift moves Gm at 10 uS by about 0.7 % a millivolt.
     - minor
     - The trim devices form a common centroid of two rows, M9 M27 M10 over M10 M27 M9. The tails row is unchanged, because a palindrome ends in the same device at both ends and a second row would add about 17 um of height to the cell. The tails case stays open.
     - tests/test_layout.py (trim centroids).
   * - Z6
     - The spines of inn and outp were neighbours over the height of the cell, and inn coupled 21.4 fF to outp against about 10 fF for the other input to output pairs.
     - minor
     - The vss spine stands between the input spines and the output spines (floorplan key spines). The input spines still run the full height of the cell.
     - tests/test_layout.py (the vss spine between inputs and outputs).
   * - Z7
     - The metal-4 lines of outp and outn run about 250 um over the first quad row and the tails row and couple 14 fF to 18 fF to p1 and p2.
     - minor
     - None yet. The lines join the output trunks of each shelf low in the shelf, and moving them to the gaps between groups would take a second routing band. p1 and p2 are low-impedance source nodes, and both outputs couple alike within about 20 %. The case stays open.
     - None.
   * - Z8
     - ictrl, vg2, ia and ib run 76 um to 80 um in metal 4 across the cells. Their extracted resistance is 24 ohm to 94 ohm between devices, and their coupling to the inputs is below 0.2 fF.
     - none
     - None needed.
     - None.
   * - Z9
     - The block's supply rails reached each cell through one via onto a 0.5 um spine.
     - minor
     - Three cuts onto 1.5 um spines (case Z2).
     - The full extraction of case Z2.
   * - Z10
     - MI stood 14.6 um to the side of M_A, and the outer places of the PMOS mirror belong to MP1 and MPB while MP2 and MPA stand inside. The start-up pull-up MS2 shares the mirror's ring.
     - minor
     - Rows are centred in their ring, so MI now stands over M_A. The mirror order and MS2 are unchanged and stay open.
     - tests/test_layout.py (MI over M_A).
   * - Z11
     - The loop devices M11 to M14, M16 with M17, the CMFB pairs, M25 with M26 and the replicas MR3 and MR5 were found correct.
     - none
     - None needed.
     - tests/test_layout.py (centroids of each group).
   * - Z12
     - The block does not reach the stretch row area of 30,000 um^2.
     - none
     - The row is a stretch row. doc/tunable_ota.rst gives the area of each cell and the attempts.
     - Row area (stretch), printed by the sign-off.
   * - Q1
     - The engine's Gm spread read about five times low where gm_max binds. On trial 1882 at ss, 125 C, 3.0 V, K_FS the engine gave 0.41 uS from the tail mirrors alone, against 2.50 uS from 200 schematic samples (setseed 1 to 200, 15 of them below 100 uS) and 2.18 uS with ``.option seed`` 1 to 200 (8 below). The reference current varied by 4.06 %, and Gm goes as k sqrt(Iref). The sign-off's yield at that corner was 0.900 (36 of 40), and 0.9325 over 400 samples.
     - serious
     - The engine's spread now sums one threshold term for each device of the reference, its copies, the loop, the copy of I12 and the tails, each slope from the solved block and each sigma from the mismatch table at the device's own gm/ID (Sizing engine, section "Gm spread"). The Gm guard holds gm_min and gm_max at 2.13 sigma each, half of the 3.31 % failure budget a sample that leaves a 1 % chance of five or more failures of 40 (Sizing search, section "Guards"). Trial 1882 missed the corrected guard by 1.0 %, and the sizing was searched again after the reference was enlarged (Sizing search, section "Searched sizing").
     - ``python3 -m lofts gm-spread`` (2026-12-23): on the committed sizing at ss, 125 C, 3.0 V, K_FS the engine gives 1.580 uS against 1.530 uS from 200 samples (+3.2 %), none below 100 uS, and at ff, -40 C, 3.0 V, K_MIN 1.592 uS against 1.509 uS (+5.5 %). Each device term lies within 3 % of a threshold shift in ngspice wherever it exceeds 0.1 uS. ``make check-sizing`` records the Gm Monte Carlo at the corner of least gm_max margin. The sign-off's yield is 1.000 at every corner (40 samples each). tests/test_engine_equations.py holds a pure reference current error at half its share of Gm, tests/test_search.py the guard and its budget, tests/test_gm_spread.py and tests/test_check.py the Monte Carlo and the term runs.
   * - O1
     - The offset sigma at 10 uS reaches 11.7 mV at 3.0 V and 12.9 mV at 3.3 V (ff, -40 C), against 3 mV.
     - serious
     - None. The quad alone gives 3.5 mV to 7.8 mV.
     - mc bench, Failure notes.
   * - D1
     - The port tables gave vcm no value, though every figure is measured at 2.15 V.
     - minor
     - vcm and the inputs give 2.15 V in both port tables.
     - tests/test_benches.py.

Review of the output stage
--------------------------

The choice of the cascoded output stage (doc/ota_core.rst, section "Output stage") was read by one reviewer who had no part in it and was given only the requirements, the architecture's sections "OTA core" and "Filter core", the study with its stages file, the flat schematic of the chosen stage and the gain bench. The reviewer simulated the schematic with ngspice 45 (the kit's sections tt, ss and ff, with the mismatch section and ``.options seed`` 1 to 40 for the Monte Carlo runs, so that one seed is the same die at every corner) and worked only the area and the fix estimates by hand. The stage is not built yet, so every case is covered by work of the next issue (the cascoded stage built and searched). The Monte Carlo of the output common mode was then repeated on the committed schematic at tt, 3.0 V with the same 40 seeds (ngspice 45, outputs joined, 2026-12-24; the deck is not kept in the repository): 30.0 mV sigma at K_MIN and 31.0 mV at K_FS, with 9 and 6 of the 40 dies more than 50 mV from vcm, so case G1 holds for the committed block as well.

.. list-table:: Review of the output stage
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - The output common mode spreads with mismatch. Over 40 seeds at K_MIN and K_FS at tt, 3.0 V, ss, -40 C, 3.0 V, ff, -40 C, 3.3 V and ff, 125 C, 3.0 V its sigma is 29 mV to 34 mV, six to eight of the 40 dies lie more than 50 mV from vcm at each corner, and the worst is 83 mV (ff, 125 C, 3.0 V). The one-unit replica tails dominate (MR1 gives 28.5 mV of 31.0 mV at K_FS, tt), because the common-mode loop turns output voltage into correcting current at only 18 uS to 50 uS (±1 uA forced into the joined outputs), so a 1 % replica error moves the common mode by 20 mV to 50 mV. The study's 3.3 mV is with ideal matching. Headroom and gain held on the worst dies (M33 margin at least 79 mV, gain at least 46.5 dB at ±300 mV of output).
     - serious
     - Raise the correcting transconductance about threefold (a higher M9 to M27 ratio or more current in the CMFB amplifier, whose loop keeps at least 72 deg and 24 dB of gain margin at 1 pF), or enlarge MR1 and MR2 at their current density. The search is to hold the common-mode error under mismatch, not only the nominal cm_error row.
     - Next issue: a 40-seed Monte Carlo of the output common mode at K_MIN and K_FS at every corner and both supplies, held to 50 mV, and the cmfb bench again. Not built yet.
   * - G2
     - At 3.3 V near K_FS the output common mode follows the input common mode, which in the filter is another OTA's output. With the outputs joined and the inputs 90 mV below vcm at K_FS, 3.3 V it rises by 106 mV (ff, -40 C), 102 mV (ss, -40 C), 91 mV (tt) and 78 mV (ss, 125 C), a slope of -0.82 at ff, -40 C, and the margin of M1 falls from 115 mV to 56 mV. At 3.0 V the slope is about -0.35 and the worst rise 43 mV. At 3.3 V Iref is 20 % higher, M1 sits near triode at K_FS and its current moves with p1, while the replica tail MR1 sits at a drain voltage set by vcm.
     - serious
     - Take the gates of the replica pair devices MR3 and MR5 from the sensed input common mode in place of vcm, or give the tails more drain voltage at 3.3 V (a reference whose current depends less on the supply), together with the fix of G1.
     - Next issue: a common-mode transfer bench, input common mode at vcm ±90 mV, k from K_MIN to K_FS, every corner and both supplies, output held within 50 mV. Not built yet.
   * - G3
     - Gm at K_MIN leaves the filter's window (case V5). Over 40 seeds at ff, -40 C, 3.3 V the mean is 5.09 uS, the sigma 1.29 uS and the largest 7.58 uS (seed 2), and at ss, -40 C, 3.0 V 4.71 uS and 1.23 uS. The window of 0 to 7.5 uS at 3 sigma needs a sigma of at most 0.80 uS and 0.93 uS there, not the 1.2 uS that the architecture (section "Filter core") states. On seed 2 the gain bench stops at "Gm at K_MIN ... lies above the target of 7.5 uS", so dc_gain has no figure on that die. The terms are M11 0.93 uS, M15 0.90 uS, M16 and M17 0.53 uS each, M1 and M2 0.29 uS each. The NMOS cascodes leave Gm at K_MIN unchanged (5.16 uS against 5.22 uS with M31 and M32 shorted).
     - serious
     - The sigma target is 0.80 uS at ff, -40 C, 3.3 V, which the search's window bound gives by itself, because it takes the mean and sigma of the engine at every corner and supply. Larger loop and mirror devices (for example M11, M15, M16 and M17 as three by three series-parallel units at the same W/L, 0.64 uS by hand from the terms) are the lever.
     - Next issue: the search's window bound, and the 200-sample Monte Carlo of Gm at K_MIN at ff and ss, -40 C in ``make check-sizing``. Not built yet.
   * - G4
     - At ss, 125 C, 3.0 V ngspice gives 105.8 uS at K_FS against the engine's 108.0 uS, and 97.9 uS at 0.9 K_FS. The filter's highest lock at about 99 uS then needs 91.4 % of K_FS, above the 90 % that the architecture keeps for it. Row gm_max still holds. The cascodes' own cost of 1.65 uS agrees with the study's 1.7 uS, so the difference is the engine's absolute level, within the proof's tolerance.
     - minor
     - The search carries the proof's worst table-mode error on Gm at K_FS. The filter sizes its capacitors from the Gm of ngspice or of the extracted block, not of the engine.
     - Filter-core issue (capacitor sizing and the code headroom of the highest lock).
   * - G5
     - Found to hold, each simulated: the common-mode loop with the cascode nodes (at least 73.0 deg and 24 dB of gain margin at 1 pF, at least 87.2 deg at 10 pF, every corner and supply, K_MIN and K_FS), headroom at 3.0 V (least margin of M7 84 mV nominal, 73 mV under mismatch), start-up with vdd and vcm ramped in 1 us and 100 us and with vcm 30 us late, the gain under ±50 mV of differential output (within 0.1 dB), dc_gain under mismatch (least 46.9 dB, ff, -40 C, 3.0 V), supply current under mismatch (mean 375.6 uA, largest 392.8 uA at ff, -40 C, 3.3 V), offset sigma (2.67 mV at ff, -40 C, 3.3 V), HD3 (-52.1 dBc to -54.8 dBc) and the phase of Gm at 1 MHz (-0.44 deg). The block's common-mode input capacitance is 3.3 pF to 3.8 pF, which lies between the cmfb bench's 1 pF and 10 pF.
     - none
     - None needed.
     - Rows cmfb_pm, idd_gm_max, offset, hd3, startup and dc_gain once the stage is built.
