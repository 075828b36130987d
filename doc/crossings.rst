Crossings
=========

The corners of sign-off (tt, ss and ff) pair slow transistors with low supply and cold, and fast transistors with
high supply and hot. The crossings run the shortest benches at the other ends that the specification's ranges allow,
outside CI, with ``make crossings``. It runs the cell bench and critical_row (no mismatch) on the schematic with
estimated wire loads, through benches/crossings.toml, which adds these corners to those of signoff/tcam.toml.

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

Results
-------

Every corner passed: R0 matched and R1 missed at the trimmed code, the table row missed with one trit inverted in
segment 0 and in segment 3, the keeper's polarity and strength rows held, and no code change was needed. The figures
are from one ``make crossings`` run of the final design on 2026-12-21 (schematic, estimated wire loads). An
earlier run on the first staged design, before the stage timer and the word-sense wires changed, passed at every
corner too.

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
     - 0 to 3
     - 1
     - 0, 0
     - 1.03, 2.87
     - 0.64
     - 0.026
   * - ff_low_supply
     - 0 to 3
     - 1
     - 0, 0
     - 0.83, 2.06
     - 0.50
     - 0.153
   * - sf
     - 0 to 6
     - 3
     - 0, 0
     - 0.90, 2.26
     - 0.46
     - 0.037
   * - fs
     - 0 to 2
     - 1
     - 0, 0
     - 0.83, 2.04
     - 0.45
     - 0.037
   * - ss_passives_low
     - 0 to 3
     - 1
     - 0, 0
     - 1.03, 2.87
     - 0.64
     - 0.026
   * - ff_passives_high
     - 0 to 3
     - 1
     - 0, 0
     - 0.61, 1.48
     - 0.36
     - 0.200

The window is widest at sf, where the slow nfet match device meets the fast pfet keeper legs, and narrowest at fs.
The default code 2 lies inside every window, at its upper edge at fs. The two passive crossings
give the same figures as ss and ff, because the cell and critical-row benches hold no kit resistor or capacitor (their
wire loads are estimates). The bank bench, which runs for about 35 minutes a corner, is not run at the crossings.
