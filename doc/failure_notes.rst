Failure notes
=============

Offset at Gm 10 uS
------------------

Row offset_gm_low holds the input offset sigma at Gm 10 uS to at most 3 mV at every corner at 3.0 V. The committed block misses it at every corner, and the row stays on the pending list. Analysis and three attempts, all recorded below, show it out of reach within the double-MOS-pair OTA with its translinear control and the reference of the specification.

.. list-table:: Offset sigma at Gm 10 uS of the committed block, extracted, 40 samples (seeds 1 to 40)
   :header-rows: 1
   :widths: 20 16 64

   * - Corner
     - vdd
     - sigma (mV) and run
   * - tt, 27 C
     - 3.0 V
     - 8.35, signoff run signoff/tunable_ota.toml at commit bef8cb4, the run of the datasheet (2026-12-24)
   * - ss, -40 C
     - 3.0 V
     - 11.03, same run
   * - ss, 125 C
     - 3.0 V
     - 5.93, same run
   * - ff, -40 C
     - 3.0 V
     - 11.70, same run
   * - ff, 125 C
     - 3.0 V
     - 6.26, same run
   * - ff, -40 C
     - 3.3 V
     - 12.90, signoff sim signoff/tunable_ota.toml mc --corner ff_cold --samples 40 --at vdd=3.3 (2026-12-24, outside CI)

Cause
~~~~~

Gm is the difference of the two pairs' transconductances, and the translinear loop holds sqrt(I1) + sqrt(I2), so the sum g1 + g2 of the pair transconductances stays near the top Gm of the corner over the whole range. At 10 uS each pair runs near half of that sum. A threshold mismatch of a pair gives its own gm times the mismatch at the output, and the input-referred offset of the quad is sqrt(g1^2 + g2^2) sigma(dVT) / Gm. The loads and the trim devices add their current mismatch, which follows I1 + I2 and hardly moves with Gm. The output offset current is therefore nearly constant over the range, and the input offset grows as 1/Gm.

The engine splits the offset into the terms of each pair (architecture, section "Budgets"). At Gm 10 uS and 3.0 V on the committed sizing it gives the terms below. They were read by a script outside the project, which finds the k of 10 uS with the engine's own search (engine.targeted) and calls engine.offset_terms there, because the engine reports the offset at 55 uS only (2026-12-24).

.. list-table:: Engine terms of the offset sigma at Gm 10 uS, 3.0 V, committed sizing (mV)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - g1 + g2 (uS)
     - quad, M3 to M6
     - loads, M7 and M8
     - trim, M9 and M10
     - total
     - schematic, 40 samples
   * - tt, 27 C
     - 202.2
     - 5.34
     - 6.05
     - 4.32
     - 9.16
     - 9.50
   * - ss, -40 C
     - 283.0
     - 7.46
     - 7.79
     - 5.62
     - 12.16
     - 12.4
   * - ss, 125 C
     - 133.4
     - 3.54
     - 4.54
     - 3.21
     - 6.59
     - 6.87
   * - ff, -40 C
     - 295.0
     - 7.78
     - 8.20
     - 5.88
     - 12.74
     - 13.2
   * - ff, 125 C
     - 138.4
     - 3.67
     - 4.74
     - 3.34
     - 6.86
     - 7.27

The last column is the mc bench on the schematic, signoff sim signoff/tunable_ota.toml mc --schematic --samples 40 --at vdd=3.0 (2026-12-24). The engine lies 2 % to 6 % below it at every corner. The quad term was also calculated by hand at ff, -40 C, 3.0 V from the formula above. The engine's pair transconductances there are 152.5 uS and 142.5 uS, so sqrt(g1^2 + g2^2) is 208.7 uS, and the kit's threshold mismatch of a pair, 12.38 mV um (make tables), gives 0.391 mV for input devices of 1,000 um^2. The quad term is then 208.7 uS times 0.391 mV over 10 uS, or 8.17 mV, against the engine's 7.78 mV, which takes the current mismatch at the device's own gm/ID.

Why the row is out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quad alone gives 3.54 mV to 7.78 mV, above the row at every corner before the loads and the trim are counted. Its term can fall only through a smaller g1 + g2 at 10 uS or a larger input device, and both are held by other rows.

- g1 + g2 is beta S, where S is the overdrive sum that the reference holds. HD3 of the double pair goes as 1/(S^2 - D^2) with D = Gm/beta, and D is small at -40 C, where beta is about 2.1 times its value at 125 C. Row hd3 is met with 1.86 dB to spare at ss, -40 C, 3.0 V (-51.86 dBc), so S and g1 + g2 at the cold corners can fall by about 10 % at most. At 125 C, g1 + g2 is 133 uS to 138 uS, and row gm_max holds with 6.7 % to spare (106.7 uS at ss, 125 C), so S cannot fall there either. The quad term at ff, -40 C therefore stays at 7.0 mV or more.
- At a fixed beta the quad term falls as 1/sqrt(WL). Reaching 3 mV from the quad alone at ff, -40 C with the best S would take 5.4 times the gate area, about 5,400 um^2 for each input device and about 11 pF of differential gate capacitance for each OTA input. The first node of the filter's Q 0.618 biquad needs about 4.9 pF in all at 1 MHz and already carries about 4.2 pF of OTA inputs (architecture, section "Filter core"), so the highest locked cutoff could no longer be reached.

The loads and the trim devices cannot take the rest either. In strong inversion the current mismatch of a group at a fixed current is A_VT sqrt(2 mu Cox I) / L, whatever its width. Only a longer device lowers it, and its width must then grow with its length to keep the overdrive inside the 0.86 V that the loads have at 3.0 V, so the area grows as L^2. At a fixed W/L a longer trim device also lowers the pole at vgload as 1/L^2, which the CMFB loop's phase margin does not allow for long (attempt 2).

Attempts
~~~~~~~~

Each attempt changes the committed sizing in a copy of the project, writes its netlists with python3 -m lofts netlist and runs signoff sim signoff/tunable_ota.toml mc --schematic --samples 40 --at vdd=3.0 on it (seeds 1 to 40, five corners, 2026-12-24). The engine's figure is read on the same sizing by the script above. None of the attempts was drawn or extracted.

.. list-table:: Attempts on the schematic, 3.0 V, 40 samples
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Sizing
     - offset, 10 uS, worst (mV)
     - engine, ff, -40 C (mV)
     - offset, 55 uS, worst (mV)
     - least CMFB margin (deg)
     - yield, least
     - engine cmfb ratio, greatest
   * - committed
     - 13.2
     - 12.74
     - 2.41
     - 81.9
     - 1.000
     - 0.280
   * - 1: loads at L 20
     - 11.7
     - 11.52
     - 2.14
     - 80.5
     - 1.000
     - 0.280
   * - 2: loads at L 20, trim at W 7, L 20
     - 9.59
     - 10.06
     - 1.76
     - 38.8
     - 0.000
     - 2.543
   * - 3: loads at L 20, trim at W 4, L 10
     - 10.3
     - 10.50
     - 1.88
     - 65.8
     - 1.000
     - 0.673

Every worst figure is at ff, -40 C. The margin is the least phase margin of the common-mode loop of a sample (1 pF and 10 pF on each output, K_MIN and K_FS), and the ratio is the engine's crossover with 1 pF loads over the vgload pole at either supply, which the search holds under 0.4 (architecture, section "Sizing").

1. The main loads M7 and M8 with their replica MR7 and the CMFB bias device M30 at L = 20 um, the longest length of the device tables, with W kept at 6.5 um. The load term falls as 1/L (8.20 mV to 6.14 mV in the engine at ff, -40 C), and the least saturation margin at 3.0 V falls from 122 mV to 80 mV (ss, -40 C). Every row of the mc bench holds. The offset at 10 uS falls by 11 %.
2. Attempt 1 with the trim devices M9 and M10 and the CMFB diode M27 at W = 7 um, L = 20 um, so that their overdrive stays inside the headroom. The trim term falls from 5.88 mV to 1.73 mV, but the vgload node carries 6.7 times the gate area, and the common-mode loop keeps 38.8 deg to 52.4 deg at 1 pF. Every sample misses cmfb_pm, so the yield is 0.
3. Attempt 1 with M9, M10 and M27 at W = 4 um, L = 10 um, a length between the present 6 um and the 20 um of attempt 2, chosen in the engine at a cmfb ratio near 0.6. The trim term falls to 3.48 mV, the loop keeps at least 65.8 deg, and every row of the mc bench holds, but the engine's cmfb ratio reaches 0.673 against the search's bound of 0.4. The offset at 10 uS falls by 22 % to 10.3 mV, and the quad's 7.78 mV is now the largest term.

Outcome
~~~~~~~

The best figure reached is 10.3 mV on the schematic (attempt 3), against 13.2 mV for the committed sizing on the same bench and 3 mV for the row. None of the attempts is committed. Attempt 3 breaks the search's bound on the common-mode loop, and attempt 1 alone would have the layout drawn and signed off again for 11 %, while the cascoded output stage of the gain study (ota_core, section "Output stage") sizes the loads and the trim again. Its sizing is to take the longer loads and trim of these attempts into account. The committed block keeps 11.70 mV at 3.0 V and 12.90 mV at 3.3 V (ff, -40 C).

Not run: the attempts on the extracted block, at 3.3 V, or on the cmfb, cm, gain and startup benches, and make crossings on any of them.
