Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who read only the specification and
the plan and worked concrete cases through it. Each finding below was fixed in the plan before design, and each has
a bench run or test that shows the fix. The figures in the failing cases are the reviewers' hand estimates for the
plan, not simulations. A second reading of the plan later added the cases C1 to C3. The staged match line was
reviewed the same way before it was designed (S1 to S5), and the first bank's netlists and benches were read and run
on copies (K1 to K5). The first release with the drawn segment was read and run the same way (L1 to L5), and so was
the revised plan for the compact layout and the run budget (P1 to P5).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Precharge followed the falling clock by a fixed 0.1 ns, while the far-end search line needs about 0.9 ns and the
       word line 0.6 ns at ss to fall. Mismatching comparison pfets then fought the g reset (about 2 pJ a search) and
       bit-line precharge fought open word lines.
     - blocks energy
     - phase_driver asserts pre and pre_n only once a replica far-end search line and word line are below 10% of vdd.
       Write drivers are gated by eval.
     - row falling_gap: bank bench, ``falling_gap_ns`` at every corner, measured from the last of all 32 search lines,
       18 word lines and both replicas below 10% of vdd to pre above 10%.
   * - R2
     - The keeper feedback was gated by a flag that is high on a match, so the keeper was off through a match and on
       against a discharge, parking ml near the sense threshold.
     - blocks flags and droop
     - The sense inverter output ``miss`` gates the shared feedback pfet. word_sense is the NOR of the four miss
       signals.
     - rows keeper_hold and keeper_release: critical_row's ``r0_hold_code7`` and ``r1_discharge_code0`` at tt, also
       printed at ss and ff.
   * - R3
     - z = o = 1 ties sl to slb through both comparison pfets (12 to 30 uA for a whole evaluation), a quarter of
       power-up trits are in that state, and calibration ran on power-up contents.
     - eats energy, trim not repeatable
     - The host writes (value, care) pairs, so z = o = 1 cannot be written. tcam_ctrl clears rows 0 to 15 to X before
       calibration.
     - bank bench starts every SRAM half from a seeded random state that includes z = o = 1 (benches/bank_start.inc),
       then clears and calibrates. The logic bench checks the clear of every row on a behavioural bank with random
       power-up contents, after each reset.
   * - R4
     - Judged at every keeper code, the model's evaluation delay cannot agree within 15% near the window's upper
       edge, where the keeper carries over 80% of the match current, and above it no delay exists.
     - blocks model_delay
     - Compare at code 0 and at codes whose leg current is at most 60% of the match current, and compare hold or
       discharge above that.
     - row model_delay: the model bench (tcam/model_bench.py) compares codes 0 and 1 at tt and ff and 0 to 2 at ss,
       prints ``model.hold_disagreements`` for the codes above, and tests/test_model.py checks the choice of codes
       and the worst error in either order.
   * - R5
     - Phase driver, word line and a 4 ns read allowance came to 5.1 to 5.4 ns against capture at 5.0 ns at ss.
     - eats the read margin
     - Read budgeted at 2 ns from the word line and clock to eval at 0.8 ns.
     - row read_margin: bank bench, ``read_margin_ns`` at every corner (falling clock edge less the last rising read
       output), and row readback at ss.
   * - R6
     - The bank run could pass signoff's 30-minute run limit, which fails five rows at that corner.
     - puts CI at risk
     - A three-cycle run at ss was timed and the bank bench's minutes set to twice the projection. The bank bench keeps
       the analog step control of ngspice (``xtrtol``), which halves its run time.
     - README records the bank run time per corner and CI's wall time.
   * - R7
     - Three bank runs and five critical_row runs together passed the machine's 23 GB.
     - puts CI at risk
     - One feedback pfet per segment, critical_row's rows from their stored trits with the other 15 rows as one
       m-multiplied device per line, and a job count that ``make test`` takes from the free memory, counting the
       three bank runs at 5.6 GB and every other run under 1.5 GB.
     - README records the peak memory of a whole CI run.
   * - R8
     - Search energy had no budget, and a bottom-up count reached 39.5 fJ/bit.
     - blocks energy
     - A budget per supply group, bit-line precharge held static, one feedback pfet per segment, replicas written to X
       after calibration.
     - bank bench prints the energy of each supply group (``energy_*_pj``).
   * - R9
     - critical_row with replica writes cost 1.6 to 6.7 minutes a sample.
     - puts CI at risk
     - Rows from .ic and no replica writes. The staged critical row has 1,405 MOSFETs and 12 evaluations (S4).
       Circuit faults aim at model_delay_tt, the model comparison held at tt alone.
     - README records critical_row's MOSFET count and time per sample.
   * - R10
     - A calibration capture on R1's falling flag gave an unknown in the adc bridge and an unknown code on every keeper.
     - puts CI at risk, latent metastability
     - adc bridges switch at vdd/2 with no unknown band, match[17:16] pass two flops, only a clean pass counts.
     - bank deck bridges and rtl/tcam_ctrl.sv. The logic bench (row logic_bench) drives unknown R0 and R1 flags and
       flags that change exactly at the capturing edge, in both orders, and requires a known code from the valid
       answers.

Second reading
--------------

A later reading of the plan found three more cases. All three held for the plan and were fixed before the first
bank run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Bit lines were precharged only after a read or a write and then floated. Over a long run of searches at ff,
       85 C, leakage of 17 access devices and the write driver pulls a line toward mid-rail, so a later read of a
       stored 1 meets a low line, returns 0 and can overwrite the cell. A mid-rail line also draws crowbar current in
       its read inverter.
     - corrupts data
     - bl_pre_n is held low (bit lines precharged) in every cycle except the evaluation of a read or a write, so the
       lines never float outside an access. A static level adds no energy to a search.
     - row bitline_hold: bank bench, ``bitline_low_mv``, the lowest bit line over the 32 searches, at every corner.
   * - C2
     - Only the capture edge of the bank's inputs was defined. Launched at the rising edge, a routed key can arrive
       after eval, so the old key discharges a match line that cannot recover. Launched at the falling edge, a new
       word-line address can open a row while eval and the write drivers are still on.
     - corrupts data
     - The logic launches every bank input at the falling edge, and each input passes an input_latch that is
       transparent only while pre is high, that is, after eval and every far-end line are low.
     - bank bench, all flags and reads with the logic launching at the falling edge. flow/constraint.sdc sets
       every bank input up to the rising edge, and rows flow_setup and flow_hold time it at the slow and fast
       corners.
   * - C3
     - With match[16] and match[17] crossed, no code passes, the default code is kept and ready still rises. The
       default code is the middle of the typical window, so every row can still pass and the figures are untrimmed.
     - hides a failed trim
     - The bank measurement fails the run unless ready = 1, fail = 0 and the code in use equals the middle of the
       window that it measures on R0 and R1 itself. A critical-row sample in which no code passes counts one more
       trimmed error.
     - tests/test_bank_measure.py (a code off the window and a raised fail both fail the run). critical_row's
       errors_trimmed.

Staged match line
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - R0 and R1, held in precharge, never raise miss0, so their en would follow eval2 in every cycle. eval2 switches
       about 35 fF every cycle and the footer node vg takes about 14 fJ from each stage-2 discharge. Together about
       0.55 pJ a search against 0.17 pJ budgeted.
     - eats the energy margin
     - The replicas take eval2 from their own line (eval2_rep_n in stage_timer), gated by cal, so their en stays low
       in service. The footer sits beside the sense inverter and en runs on a short local track (4 fF).
     - bank bench, ``energy_stage_pj`` and ``energy_ml_pj`` at tt on their own supplies; row energy.
   * - S2
     - A local inverter in every segment and every latch is about 150 switching inverters, 0.7 to 1.0 pJ, against
       1.34 pJ removed with the row-long pre_n.
     - eats the energy margin
     - One inverter per segment, and one short pre_n (latch_pre_n) for the latch bank, made in phase_driver.
     - bank runs with and without each change, phase and match-line groups, under Search energy attempts.
   * - S3
     - T shares the keeper code, so the stage-2 wait is about 0.85 ns at code 0 but 1.3 ns at code 2. A model using
       the trimmed code's wait is 18 to 25% high at code 0 at ss.
     - blocks model_delay
     - The model computes T's own one-bit discharge at the code compared.
     - row model_delay: tcam/model.py takes the stage-2 wait from its own discharge of T at each compared code plus
       the stage_timer and stage-gate delays of block runs, and the model bench compares the stage-2 delay at every
       compared code.
   * - S4
     - T, footers, local inverters and stage gates add about 560 MOSFETs to the bank and 130 to critical_row, and
       three banks with three short runs come near 20 GB.
     - costs CI
     - A three-cycle bank run at ss and one critical_row sample were timed on the revised netlist, and the bench
       limits and CI's parallel runs set from them.
     - README records each bench's time and memory and CI's wall time and peak.
   * - S5
     - A stage-2 one-bit mismatch at tt is T's discharge, the margin, en, the segment and the NOR, about 2.1 ns
       against the 2 ns stretch row.
     - stretch row, printed
     - Stated as expected unmet. critical_row prints both delays and takes the slower. The row turned out met
       (1.91 ns at tt), because the trimmed code moved down from 2 to 1, which speeds every discharge.
     - critical_row, ``eval_segment0_ns``, ``eval_stage2_ns`` and ``eval_ns`` (row eval_tt).

Checked in that review and held: charge sharing from ml into vg leaves ml above 1.1 V at every corner, and only in
segments that mismatch anyway. An en that rises before a late segment 0 resolves wastes energy but gives no wrong
flag. cal falling during the replica writes is harmless, and the input latches with a shared pre_n are safe for data
launched at the falling edge.

First bank
----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - R0, all cared and all matching, held at code 0 at every corner, so the window's lower edge was always 0, and
       with every keeper leg tied off critical_row at ff still passed. Four don't-care cells droop far more than R0
       ever showed.
     - blocks a check that the keeper is real
     - R0 holds the all-match pattern that droops most, every trit X. In a deck of one ml_segment at ff, code 0,
       with every column cared (a scratch run on the schematic, not kept), segments of 0 to 4 X cells drooped 0,
       238, 451, 636 and 796 mV in 5 ns. Own row keeper_strength: R1 still matches at code 7, so the window's upper
       edge lies inside the codes.
     - rows keeper_strength (every corner), keeper_hold and keeper_release (tt): critical_row's ``r1_hold_code7``,
       ``r0_hold_code7`` and ``r1_discharge_code0``.
   * - K2
     - The rising-edge gap was not measured; pre at 10% to eval at 10% was 74 ps at ff, and an early search line
       fights the g reset and the match-line precharge.
     - eats energy
     - The bank bench measures the gap from pre below 10% of vdd to the first search line (sl_far included) above
       10%, in every cycle.
     - row rising_gap: bank bench, ``rising_gap_ns`` at every corner; tests of the gap in
       tests/test_bank_measure.py.
   * - K3
     - Flags and read bits were judged at vdd/2, so a flag held at 0.45 vdd counted as a clean miss.
     - hides a weak flag
     - A flag or read bit counts as correct only within 20% of vdd of its rail at the capture edge.
     - tests/test_bank_measure.py (flags at 0.45 and 0.7 vdd and read bits off their rail are counted wrong); rows
       flags and readback.
   * - K4
     - The keeper legs of 2 and 4 units were written with m, so each leg drew one mismatch sample.
     - mis-models the trim
     - Every leg is written as unit devices in ml_segment and drawn as unit devices in one row, in one orientation,
       interleaved as bits 2 1 2 0 2 1 2 (layout/ml_segment.tcl).
     - critical_row, 40 mismatch samples at ss and ff (rows mismatch_trimmed and mismatch_untrimmed).
   * - K5
     - tcam_ctrl decoded a z = o = 1 trit as don't-care, so a corrupted word reached the host as X.
     - hides a corrupted word
     - tcam_ctrl raises read_error with a read that returns z = o = 1 in any trit.
     - bank bench (bank_host counts a read with read_error as a read error). The logic bench (row logic_bench) reads
       words with z = o = 1 trits and requires read_error with the trit read as X, and no read_error on clean words.

First release
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn segment is DRC-clean alone but does not tile. Two rows stacked at its 6.13 um pitch break nwell.2a
       (0.335 um against 1.27 um between the periphery nwell and the next row's keeper nwell), met2.2 (the ml via pad
       0.085 um from the next row's miss) and metal1 and poly spacing, and mirrored rows fail too. The row pitch
       behind every wire estimate and the coupling between rows are unproven.
     - blocks the array, hides a fault
     - A compact, tileable cell and segment with static rails at both row edges, and a drawn tile of three rows by
       two segments checked by signoff's DRC and LVS.
     - ml_tile (cells/ml_tile.sp, layout/ml_tile.tcl), three rows by two segments with the middle row flipped, is
       DRC- and LVS-clean in the ml_segment configuration, so the 4.4 um pitch and both kinds of row edge are
       checked. Its coupling across the vss edge is still above 0.1 fF for miss and wl (P2).
   * - L2
     - A whole run cost about 270 CPU-minutes, at least 135 minutes on two cores against CI's 120, and at
       ``signoff run -j 5`` on two cores each bank run got 0.4 of a core and passed its 90-minute limit.
     - CI fails on a two-core machine
     - Job count from the cores and the free memory; critical_row's operating points without ``.ic`` and its
       precharge cut; the model bench's sweeps and fixture step cut; the planted faults on a row held at tt. The
       bank found no lever that keeps its figures within 1%, so it stays at 61 to 62 CPU-minutes a corner on the
       earlier machine, above the ceiling of 43, and at 32 to 35 on an AMD EPYC at 2.45 GHz.
     - Run cost in doc/run_cost.rst and README, before and after. The whole CI run on two cores exited 0 in 77
       minutes on an AMD EPYC at 2.45 GHz (2026-12-22), with the bank at 32 to 35 CPU-minutes a corner; on the
       earlier machine, where the bank takes 61 to 62, it was stopped at 120 minutes. Open for machines as slow as
       that.
   * - L3
     - Stage-2 single mismatch at ss, line to flag, takes 2.96, 3.33, 3.81 and 4.67 ns at codes 0 to 3, so a trim
       one code above the bank's code 1 gives about 4.2 ns against the 4 ns row.
     - eats the search-time margin
     - critical_row measures the search time from eval at the search-line drivers to the flag at each mismatch
       sample's own trimmed code, held by an own row. The faster match line of the compact cell is the fix for its
       margin.
     - row search_time_trimmed (40 samples at ss and at ff). Every sample trimmed to code 1, and the worst was
       3.75 ns at ss and 1.93 ns at ff on the first drawing (critical_row runs of 2026-12-21), and 3.59 ns and
       1.86 ns on the compact segment (CI run of 2026-12-22).
   * - L4
     - The logic's hold is timed at the fast and cold library, but the bank's output hold was measured only at ff and
       85 C, where it held 1.28 ns against 1.1 ns assumed.
     - hides a hold fault
     - ``make output-window`` runs the bank at ff, 1.98 V and -40 C outside CI, and flow/constraint.sdc takes the
       smaller hold of that run and the ff run.
     - ``make output-window`` (2026-12-21): flags settle by 2.23 ns, read data by 0.89 ns, and both hold 1.22 ns
       at fast and cold, against 1.28 ns at ff and 85 C, so the constraint's 1.1 ns stands (doc/crossings.rst).
   * - L5
     - critical_row counted a flag as right on its side of vdd/2, so a stage-2 flag that never reaches 20% of vdd
       passed.
     - hides a weak flag
     - tcam/critical_row_measure.py counts a flag as right only within 20% of vdd of its rail at the capture time, for
       the trimmed and the untrimmed counts, while the trim itself reads R0 and R1 at vdd/2 as the logic does.
     - tests/test_critical_row_measure.py (weak flags at the trimmed and the default code are errors); rows
       mismatch_trimmed and mismatch_untrimmed.

Revised layout and run budget
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The levers named for the run-time cuts (one thread, saving only the measured nodes, KLU) were already in
       every deck, so a whole run stayed at 266 to 332 CPU-minutes.
     - CI fails on two cores
     - Each run budgeted from its measured cost with a lever found where its time goes; the bank's ceiling at 43
       CPU-minutes and the banks started first; a bank above the ceiling recorded as a two-core failure.
     - doc/run_cost.rst (where the time goes, the levers tried, before and after) and the whole run on two cores.
   * - P2
     - A two-row tile checks only one of the two kinds of row boundary, and a lone extraction cannot carry a
       neighbour's coupling (1.1 to 1.65 fF from ml to ml at 0.23 to 0.5 um).
     - hides a droop fault
     - Static rails at both row edges, a tile of three rows by two segments, and its extraction read once for the
       largest coupling across a boundary (at most 0.1 fF).
     - The tile's extraction, read once: 0.288 fF from miss to the mirrored row's miss and 0.159 fF between the
       word lines over two segments across the vss edge, 0.041 fF at most across the vddc edge (README, Layout).
       Open for miss and wl; a rerouted miss (0.075 fF) is in doc/design_failures.rst and not in the layout.
   * - P3
     - A 25 um segment does not close with a cell 4.5 to 4.8 um wide and keeper legs that cannot share diffusion.
     - sends the redraw after a length it cannot reach
     - Cell at most 4.8 by 4.4 um, keeper legs in pairs sharing their vdd diffusion, segment at most 26 um.
     - tcam_cell 4.5 by 4.4 um (19.8 um2) and ml_segment 25.94 um long, drawn and signed off in the ml_segment
       configuration (README, Layout).
   * - P4
     - Both circuit faults aimed at model_delay, held at three corners, so they reran the model bench six times, 24
       to 36 CPU-minutes against 10.
     - costs CI
     - Both circuit faults aim at model_delay_tt, the same comparison held at tt alone. code_driver is simulated only
       by the bank and by the model bench's word, so the model bench is the shorter bench for the code fault too.
     - keeper_bit2_eight_units caught at 18.6% and code_bits_swapped at 17.1% on model_delay_tt, about 4.4
       CPU-minutes together (model bench runs of 2026-12-21); the faults of the whole run.
   * - P5
     - An nwell shared by the periphery (vdd) and the cells (vddc) would short two supplies that the segment keeps
       as separate ports.
     - blocks LVS
     - The two wells stay 1.27 um apart and are never merged.
     - ml_segment and ml_tile LVS, with the periphery nwell 1.27 um from the cells' nwell on both sides.
