Crossings
=========

The corners of sign-off (tt, ss and ff) pair slow transistors with low supply and cold, and fast transistors with
high supply and hot. The crossings run the shortest benches at the other ends that the specification's ranges allow,
outside CI, with ``make crossings``. It runs the cell bench, critical_row (no mismatch), the latch hold bench and the
model bench through benches/crossings.toml, and the segment bench through benches/segment_crossings.toml. Both add the
corners of benches/crossing_corners.toml to those of their sign-off configuration.

The figures below are from the benches as CI runs them, after the run-time cuts of critical_row and the model bench
(doc/run_cost.rst).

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
are from one ``make crossings`` run on 2026-12-22, on the compact segment and cell as extracted (the other blocks on
the schematic with estimated wire loads). The runs on the first drawing and on the schematic passed at every corner
too.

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
     - 1.23, 3.24
     - 0.64
     - 0.026
   * - ff_low_supply
     - 0 to 2
     - 1
     - 0, 0
     - 0.97, 2.33
     - 0.50
     - 0.153
   * - sf
     - 0 to 5
     - 2
     - 0, 0
     - 0.96, 2.34
     - 0.45
     - 0.037
   * - fs
     - 0 to 2
     - 1
     - 0, 0
     - 0.97, 2.30
     - 0.45
     - 0.037
   * - ss_passives_low
     - 0 to 2
     - 1
     - 0, 0
     - 1.23, 3.24
     - 0.64
     - 0.026
   * - ff_passives_high
     - 0 to 3
     - 1
     - 0, 0
     - 0.72, 1.67
     - 0.37
     - 0.200

The window is widest at sf, where the slow nfet match device meets the fast pfet keeper legs, and narrowest at fs and
at the low-supply corners. The default code 2 lies inside every window, at its upper edge at ss, fs and
ff_low_supply. The two passive crossings give the same figures as ss and ff, because these benches hold no kit
resistor or capacitor, and the extracted capacitors are fixed values that the corner's capacitor setting does not
scale. The bank bench, which takes about 62 CPU-minutes a corner, is not run at the crossings.

Latch hold
----------

The latch hold bench holds the static write-data and word-line latches closed for 300 ms after an access
(``signoff sim benches/crossings.toml latch_hold``, 2026-12-23, on the schematic). Every corner passed with a stored
node that moved by at most 0.0023 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest added search energy (fJ/bit/search)
     - Supply energy over the hold (nJ)
   * - ss
     - 0.0008
     - 0.004
   * - ff_low_supply
     - 0
     - 184
   * - sf
     - 0
     - 0.27
   * - fs
     - 0
     - 9.8
   * - ss_passives_low
     - 0.0008
     - 0.004
   * - ff_passives_high
     - 0
     - 446

The supply energy is the standby leakage of one bit-line column, two word-line drivers and their four latches, most
of it the column's at ff and 85 C.

Segment
-------

The segment bench runs the drawn segment alone on its extracted netlist as a stage-2 segment, with its own keeper
trim, then all-match, the eight one-bit mismatches, all X and a multi-bit mismatch at the trimmed code. Every corner
passed with no sense error. The figures are from one run of
``signoff sim benches/segment_crossings.toml segment`` at these corners on 2026-12-22 (compact segment, extracted).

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
     - 40.5
     - 2.46
   * - ff_low_supply
     - 0 to 3
     - 1
     - 0
     - 28.2
     - 2.02
   * - sf
     - 0 to 6
     - 3
     - 0
     - 34.0
     - 2.27
   * - fs
     - 0 to 2
     - 1
     - 0
     - 29.5
     - 2.04
   * - ss_passives_low
     - 0 to 3
     - 1
     - 0
     - 40.5
     - 2.46
   * - ff_passives_high
     - 0 to 3
     - 1
     - 0
     - 28.7
     - 1.79

The discharge time runs from the mismatching search line at half vdd to miss at half vdd, so it holds the 1.2 ns
wait of a stage-2 segment for eval2. The window follows the same pattern as in critical_row, widest at sf and
narrowest at fs. The passive crossings give the figures of ss and ff: the extracted capacitors are fixed values,
which the corner's capacitor setting does not scale.

Model
-----

The model bench fits the model to its block runs at each corner and compares it with one word on transistors. Every
corner met the 15% of model_delay. The figures are from one run of ``signoff sim benches/crossings.toml model`` at
these corners on 2026-12-22 (model against the compact segment as extracted, the other blocks on the schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay error (%)
     - Codes compared
     - Model window, trimmed code
     - Hold disagreements above
     - Model droop (mV)
   * - ss
     - 12.9
     - 0 to 2
     - 0 to 4, 2
     - 1
     - 9.5
   * - ff_low_supply
     - 3.0
     - 0, 1
     - 0 to 3, 1
     - 0
     - 18.3
   * - sf
     - 4.0
     - 0 to 2
     - 0 to 5, 2
     - 0
     - 11.5
   * - fs
     - 7.0
     - 0, 1
     - 0 to 2, 1
     - 0
     - 14.6
   * - ss_passives_low
     - 12.9
     - 0 to 2
     - 0 to 4, 2
     - 1
     - 9.5
   * - ff_passives_high
     - 3.9
     - 0, 1
     - 0 to 3, 1
     - 0
     - 20.1

The error is largest at ss, where code 2 is compared and where the model's stage-2 segment discharges at code 4
while the transistors hold. The model's window counts a stage-2 discharge anywhere in the 5 ns evaluation, so it
reaches higher codes than the calibration's, which needs R1's flag before the falling edge. The passive crossings give the figures of ss and ff,
because the blocks hold no kit resistor or capacitor and the extracted capacitors are fixed values.

Bank output window at fast and cold
-----------------------------------

The logic's hold is timed at the fast library at -40 C, and the bank's outputs change soonest at fast and cold, so
``make output-window`` runs the bank bench once at ff, 1.98 V and -40 C, outside CI. The figures are from that run on
2026-12-22 (compact segment as extracted, the other blocks on the schematic), beside the ff and ss bank runs of the
CI run of the same day.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.98 V, -40 C
     - ff, 1.98 V, 85 C
     - ss, 1.62 V, -40 C
     - Constraint
   * - flags settled after the rising edge (ns)
     - 2.19
     - 2.28
     - 4.31
     - 4.6
   * - read data settled after the rising edge (ns)
     - 0.86
     - 0.92
     - 1.86
     - 2.5
   * - flags and read data held after the falling edge (ns)
     - 1.21
     - 1.25
     - 2.48
     - 1.1, and 2.4 at the slow corner

The hold is shortest at fast and cold, 1.21 ns, so flow/constraint.sdc keeps its 1.1 ns, which lies below the smaller
hold of the two fast runs, and the flow was not run again. Every other row of the bank held at this corner: 512
flags, 16 words, search time 1.82 ns, droop 91.7 mV, stage margin 0.27 ns, rising gap 0.16 ns and falling gap
0.41 ns. The calibration trimmed to code 2 (window 0 to 4), one code above the other corners. The run took 47
CPU-minutes, and ``signoff sim`` ends with an error because it also judges energy (50.3 fJ/bit) and output_hold_ss
(held at ss alone) at this corner.
