Crossings
=========

The corners of sign-off (tt, ss and ff) pair slow transistors with low supply and cold, and fast transistors with
high supply and hot. The crossings run the shortest benches at the other ends that the specification's ranges allow,
outside CI, with ``make crossings``. It runs the cell bench, critical_row (no mismatch) and the model bench through
benches/crossings.toml, and the segment bench through benches/segment_crossings.toml. Both add the corners of
benches/crossing_corners.toml to those of their sign-off configuration.

The critical_row and model figures below were taken before the run-time cuts of both benches (doc/run_cost.rst).
Those cuts moved no plain figure of critical_row by more than 2e-5 relative and no model figure by more than 0.35%
at tt, ss and ff, and the crossings were not run again on the cut benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss
     - ss
     - 1.62
     - -40
     - high
   * - ff_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 85
     - high

Cell and critical row
---------------------

Every corner passed: R0 matched and R1 missed at the trimmed code, the table row missed with one trit inverted in
segment 0 and in segment 3, the keeper's polarity and strength rows held, and no code change was needed. The figures
are from one ``make crossings`` run of the final design on 2026-12-21, on the extracted segment and cell (the other
blocks on the schematic with estimated wire loads). The runs on the schematic, before the segment was drawn, passed at
every corner too.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Trimmed code
     - Errors, trimmed and default code
     - Evaluation, segment 0 and segment 3 (ns)
     - Stage margin (ns)
     - Leakage per cell (nA)
   * - ss
     - 0 to 2
     - 1
     - 0, 0
     - 1.18, 3.34
     - 0.64
     - 0.026
   * - ff_low_supply
     - 0 to 2
     - 1
     - 0, 0
     - 0.93, 2.36
     - 0.50
     - 0.153
   * - sf
     - 0 to 5
     - 2
     - 0, 0
     - 0.89, 2.39
     - 0.47
     - 0.037
   * - fs
     - 0 to 2
     - 1
     - 0, 0
     - 0.93, 2.35
     - 0.46
     - 0.037
   * - ss_passives_low
     - 0 to 2
     - 1
     - 0, 0
     - 1.18, 3.34
     - 0.64
     - 0.026
   * - ff_passives_high
     - 0 to 3
     - 1
     - 0, 0
     - 0.70, 1.71
     - 0.37
     - 0.200

The window is widest at sf, where the slow nfet match device meets the fast pfet keeper legs, and narrowest at fs and
at the low-supply corners. The default code 2 lies inside every window, at its upper edge at ss, fs and
ff_low_supply. The two passive crossings give the same figures as ss and ff, because these benches hold no kit
resistor or capacitor, and the extracted capacitors are fixed values that the corner's capacitor setting does not
scale. The bank bench, which takes about 62 CPU-minutes a corner, is not run at the crossings.

Segment
-------

The segment bench runs the drawn segment alone on its extracted netlist as a stage-2 segment, with its own keeper
trim, then all-match, the eight one-bit mismatches, all X and a multi-bit mismatch at the trimmed code. Every corner
passed with no sense error. The figures are from one run of
``signoff sim benches/segment_crossings.toml segment`` at these corners on 2026-12-21 (extracted segment).

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Trimmed code
     - Errors
     - Droop (mV)
     - Slowest one-bit discharge (ns)
   * - ss
     - 0 to 3
     - 1
     - 0
     - 9.2
     - 2.60
   * - ff_low_supply
     - 0 to 3
     - 1
     - 0
     - 5.0
     - 2.09
   * - sf
     - 0 to 6
     - 3
     - 0
     - 6.8
     - 2.34
   * - fs
     - 0 to 2
     - 1
     - 0
     - 5.2
     - 2.10
   * - ss_passives_low
     - 0 to 3
     - 1
     - 0
     - 9.2
     - 2.60
   * - ff_passives_high
     - 0 to 3
     - 1
     - 0
     - 5.4
     - 1.83

The discharge time runs from the mismatching search line at half vdd to miss at half vdd, so it holds the 1.2 ns
wait of a stage-2 segment for eval2. The window follows the same pattern as in critical_row, widest at sf and
narrowest at fs. The passive crossings give the figures of ss and ff: the extracted capacitors are fixed values,
which the corner's capacitor setting does not scale.

Model
-----

The model bench fits the model to its block runs at each corner and compares it with one word on transistors. Every
corner met the 15% of model_delay. The figures are from one run of ``signoff sim benches/crossings.toml model`` at
these corners on 2026-12-21 (model against the extracted segment, the other blocks on the schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay error (%)
     - Codes compared
     - Model window, trimmed code
     - Hold disagreements above
     - Model droop (mV)
   * - ss
     - 10.8
     - 0 to 2
     - 0 to 4, 2
     - 1
     - 11.2
   * - ff_low_supply
     - 3.4
     - 0, 1
     - 0 to 3, 1
     - 0
     - 21.3
   * - sf
     - 4.2
     - 0 to 2
     - 0 to 5, 2
     - 0
     - 13.4
   * - fs
     - 5.6
     - 0, 1
     - 0 to 2, 1
     - 0
     - 17.1
   * - ss_passives_low
     - 10.8
     - 0 to 2
     - 0 to 4, 2
     - 1
     - 11.2
   * - ff_passives_high
     - 5.9
     - 0, 1
     - 0 to 3, 1
     - 0
     - 17.8

The error is largest at ss, where code 2 is compared because its keeper carries 59.9% of the match current, just
under the 60% bound, and where the model's stage-2 segment discharges at code 4 while the transistors hold. The
model's window counts a stage-2 discharge anywhere in the 5 ns evaluation, so it reaches higher codes than the
calibration's, which needs R1's flag before the falling edge. The passive crossings give the figures of ss and ff,
because the blocks hold no kit resistor or capacitor and the extracted capacitors are fixed values.

Bank output window at fast and cold
-----------------------------------

The logic's hold is timed at the fast library at -40 C, and the bank's outputs change soonest at fast and cold, so
``make output-window`` runs the bank bench once at ff, 1.98 V and -40 C, outside CI. The figures are from that run on
2026-12-21 (extracted segment, the other blocks on the schematic), beside the ff and ss runs of the whole run before
the cuts.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.98 V, -40 C
     - ff, 1.98 V, 85 C
     - ss, 1.62 V, -40 C
     - Constraint
   * - flags settled after the rising edge (ns)
     - 2.23
     - 2.33
     - 4.43
     - 4.6
   * - read data settled after the rising edge (ns)
     - 0.89
     - 0.96
     - 1.93
     - 2.5
   * - flags and read data held after the falling edge (ns)
     - 1.22
     - 1.28
     - 2.52
     - 1.1, and 2.4 at the slow corner

The hold is shortest at fast and cold, 1.22 ns, so flow/constraint.sdc keeps its 1.1 ns, which lies below the smaller
hold of the two fast runs, and the flow was not run again. Every other row of the bank held at this corner: 512
flags, 16 words, search time 1.85 ns, droop 104.6 mV, stage margin 0.27 ns, rising gap 0.17 ns and falling gap
0.37 ns. The calibration trimmed to code 2 (window 0 to 4), one code above the other corners. The run took 82.4
CPU-minutes, more than at ff and 85 C, and ``signoff sim`` ends with an error because it also judges energy (50.8
fJ/bit) and output_hold_ss (held at ss alone) at this corner.
