tunable_ota
===========

tunable_ota is the tunable transconductor that the filter uses. It contains one instance of each of its three cells: ota_core (the double-pair OTA with its loads and CMFB amplifier), gm_control (the translinear loop that sets the tail gates) and bias_ref (the reference that feeds the loop and gives the iref copy). The control current enters at ictrl, which is the gate node vg1 of M1 and M11. Its ratio k to the current sunk at iref sets Gm, and because the loop's P2^2 is a fixed multiple of that current, the same k gives nearly the same Gm at every process corner.

The netlist, netlist/tunable_ota.spice, is written by ``python3 -m lofts netlist`` from design/sizing.toml and holds the three cells' subcircuits exactly as their own files hold them, so that one include simulates the block. The block has no layout yet.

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
