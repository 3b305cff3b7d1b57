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
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential output current
   * - vcm
     - input
     - common-mode reference of the CMFB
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

Layout
------

The block is drawn whole by the layout writer (doc/layout.rst) in one Magic script with its three cells. bias_ref, gm_control and ota_core stand side by side on one baseline, in that order from the left, so that ia and ib run between the reference and the loop and ictrl and vg2 between the loop and the core. The supply rails and the four nets between the cells are metal-4 lines across the cells, and every port is a pin on metal in the top cell. The sign-off extracts the block flat, with resistance on its signal nets, and matches it against netlist/tunable_ota.spice with all three cells opened.

.. list-table:: Area (signoff run signoff/tunable_ota.toml, 2026-12-23)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Sized gate area (um2)
     - Dummy gate area (um2)
     - Drawn area (um2)
     - Gate share of drawn area
     - Devices in LVS
   * - ota_core
     - 12568
     - 1588
     - 39469
     - 31.8 %
     - 103
   * - gm_control
     - 696
     - 300
     - 4313
     - 16.1 %
     - 7
   * - bias_ref
     - 728
     - 360
     - 7168
     - 10.2 %
     - 18
   * - tunable_ota
     - 13992
     - 2248
     - 56692
     - 24.7 %
     - 128

The drawn area is the bounding box of each cell's layout, as the sign-off measures it. The block is 89 % over the stretch row area of 30,000 um2. Its height is that of ota_core (112 um), while gm_control and bias_ref are 62 um and 92 um tall, and the three cells alone cover 50,950 um2. The floorplans that were tried are listed below, each from a sign-off run of 2026-12-23 or, for the first, of the layout before this one.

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
