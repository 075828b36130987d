# osa-ternary-lookup

osa-ternary-lookup is a 16-word by 16-trit ternary CAM bank for the flow-classification lookup of a packet-switch
chip. It is designed at transistor level in SKY130 for a 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) and a 100 MHz
clock, and its main figure is search energy, at most 40 fJ per bit per search. A search compares a 16-bit key (with a
care mask) against every stored word in one cycle and returns one match flag per word.

Each cell is a 16T NOR-type ternary cell: two 6T SRAM halves hold z and o, two lvt pfets (L = 0.35 um) pass a search
line onto the gate node g of the match transistor, and an nfet resets g while the match line precharges. A
mismatching cell lifts g to the full rail, so the match transistor switches rail to rail and the conditional keeper of
each 4-trit match-line segment can be trimmed into a wide window. A start-up calibration searches two replica rows at
every keeper code and takes the middle of the window in which the all-match replica holds and the one-bit-mismatch
replica discharges.

The match line is staged. Segment 0 of every word evaluates as soon as the search lines rise. Segments 1 to 3 of a
word have a footer nfet between their match transistors and ground, and it turns on only when the stage timer raises
eval2 and the word's segment 0 has not missed. eval2 follows the miss of a timing segment T, which discharges in every
cycle as the slowest one-bit mismatch of a segment at the keeper code in use, by a margin of at least 0.2 ns. On the
case table this leaves 19.0 discharged segments in an average search in place of 46.3 (a count by the ternary rule
over the 32 keys of tests/cases/, not a simulation). The technique belongs to the
selective-precharge and match-line pipelining family described by Pagiamtzis and Sheikholeslami ("Content-addressable
memory (CAM) circuits and architectures: a tutorial and survey", section on low-power match-line structures).

## Block diagram

```
                  key, care              wd_z, wd_o, we, access            rd_z, rd_o
                      |                          |                             ^
  clk -> phase_driver +-> input_latch -> sl_driver x16      bl_column x16 ----+
          | pre, pre_rep, eval, eval_wl,          | sl, slb       | blz, blz_n, blo, blo_n
          | bl_pre_n, latch clocks                |               |
          | (pre waits for the far-end replica search line, and in reads and writes the replica word line)
          v                                       v               v
  wl_in -> static latch -> wl_driver x19 ->+-------------------------------------+
                                           | 18 rows x 4 ml_segment              |
  code -> code_driver -> ken_n[2:0] ------>|   4 tcam_cell, footer (en), local   |-> word_sense x18 -> match[17:0]
                                           |   pre_n, keeper legs 1/2/4, sense   |   (NOR of four miss, and
                                           | rows 16, 17: replicas R0 and R1     |    en = eval2 and not miss0)
                                           | row 18: timing segment T            |-> stage_timer -> eval2_n
                                           +-------------------------------------+
  tcam_ctrl (SystemVerilog): host port, clear, T and replica writes, keeper calibration, code register, cal
```

| Block | File | Function |
|---|---|---|
| tcam_cell | cells/tcam_cell.sp, layout/tcam_cell.tcl | 16T cell, its match transistor's source on the segment's footer node vg |
| ml_segment | cells/ml_segment.sp, layout/ml_segment.tcl | four cells, footer, local pre_n inverter, precharge, keeper legs of 1, 2 and 4 unit devices with one feedback pfet, sense inverter |
| word_sense | cells/word_sense.sp | NOR of the four miss signals, and the stage gate that drives en for segments 1 to 3 |
| stage_timer | cells/stage_timer.sp | eval2_n for the table rows and eval2_rep_n for R0 and R1, a margin after T's miss, ending with eval |
| phase_driver | cells/phase_driver.sp | pre, pre_rep (R0 and R1, held high once cal falls), eval, eval_wl (reads and writes), bl_pre_n, latch clocks |
| sl_driver, wl_driver, bl_column, code_driver | cells/ | search lines, word lines, bit-line precharge, write and read, keeper code |
| input_latch, input_latch_static | cells/ | input latches: dynamic for the key, care and controls, which reopen in every precharge, and static for the write data and word lines, which stay closed between accesses |
| tcam_row, tcam_array, tcam_bank | cells/ | regular levels, written by `python3 -m tcam.netlist` |
| tcam_ctrl | rtl/tcam_ctrl.sv | host port and calibration logic |

## Layout

ml_segment is drawn in Magic by layout/ml_segment.tcl, which places the kit's device generators and wires them, and
which draws tcam_cell first from layout/tcam_cell.tcl. Both scripts paint with the procedures of layout/paint.tcl.
`make layout` writes both to build/layout/, and then layout/ml_tile.tcl draws ml_tile, three rows of two segments at
the array's pitch, with the middle row flipped. The array places rows mirrored, so every row edge is a static rail
shared with the neighbour: vss at the lower edge and vddc at the upper one.

The cell is 4.5 by 4.4 um. From the vss rail upwards it holds the match device and the g reset, the pre track alone,
the word line, the two pull-down strips (z_n, pull-down, vss, pull-down, z, access device, bit line, with the second
access device on a leg below the z_n end), the ml and vg tracks, the cells' nwell from 2.8 um, the two pull-up strips,
the compare pair in a band of its own and the vddc rail. Each inverter's nfet and pfet share one straight poly. Four
vertical metal2 bit lines (blz_n, blz, blo, blo_n) and two vertical metal3 search lines (sl, slb) cross the cell.

The periphery sits to the left of cell 0 and is 7.87 um long. Its own nwell (vdd) keeps 1.27 um from the cells'
nwell (vddc) on both sides, so that segments abut in a row. The keeper legs stand in two strips that share their vdd
diffusions, each strip ended by a dummy leg on vdd:

| Strip | Legs, left to right (L: vdd on the left, R: vdd on the right) |
|---|---|
| upper | dummy, xk2a L, xk1a R, xk0 L, xk2b R, dummy |
| lower | dummy, xk2c L, xkd R, xk1b L, xk2d R, dummy |

Every weight has as many legs of one orientation as of the other, xkd being the partner of the single bit-0 leg, and
every weight is centred on the middle of the strips. The footer sits beside cell 0, with the sense inverter, the
local pre_n inverter and the precharge pfet below the legs. wl, pre, vss and vddc run through the periphery to both
ends of the segment, and ml and vg end 0.07 um inside its right end. The keeper code lines ken_n0 to ken_n2 and the
periphery supply vdd run vertically on metal3 across the segment's full height, so that the rows of a segment column
share them.

![ml_segment as drawn](doc/ml_segment_layout.png)

![ml_tile, three rows by two segments](doc/ml_tile_layout.png)

Both pictures are written by `make layout-png` (doc/plot_layout.py, KLayout's Python module).

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| tcam_cell | 4.5 x 4.4 | 19.80 | 12.4 |
| ml_segment | 25.94 x 4.4 | 114.14 | 66.8 |
| ml_tile | 51.88 x 13.2 | 684.82 | 389.6 |

Area and wiring capacitance are the figures that `signoff run signoff/ml_segment.toml` reports (CELL.area_um2,
CELL.wiring_fF). signoff checks DRC and LVS of all three, and the benches simulate the segment extracted alone. The
extracted capacitance of the segment's nets, summed over every capacitor on the net in build/extracted/ml_segment.spice
(`signoff extract` of 2026-12-22 for the compact drawing, of 2026-12-21 for the first), against the first drawing:

| Net | First drawing, 33.93 x 6.13 um (fF) | Compact drawing (fF) |
|---|---|---|
| pre | 6.62 | 6.56 |
| ml | 6.68 | 9.36 |
| vg | 6.16 | 7.98 |
| pre_n | 0.70 | 1.24 |
| miss | 2.00 | 1.63 |
| sl, slb, one row | 1.07 | 1.05 |
| wl | 6.90 | 9.39 |

The compact cell is not lighter where the energy needs it. ml and vg run side by side above the pull-down strips and
reach the match device through metal2 jumpers beside the inner bit lines, so the cell puts 1.67 fF on ml (0.51 fF of
it to vg) against 1.09 fF in the first cell, and pre keeps about the same capacitance over a shorter track
(0.255 fF/um against 0.21). doc/energy_attempts.rst gives the effect on the search energy.

The extraction of ml_tile (`signoff extract signoff/ml_segment.toml ml_tile`) was read once for the largest
capacitors between a net of the middle row and a net of a neighbouring row:

| Nets (middle row, row across the vss edge) | Coupling (fF) |
|---|---|
| miss of each segment | 0.288 |
| wl, over both segments | 0.159 |
| pre, over both segments | 0.152 |
| vg of each segment | 0.099 |
| ml of each segment | 0.084 |

Across the vddc edge the largest is 0.041 fF (wl, over both segments), and nothing across the boundary between the two segments couples more
than 0.01 fF. The miss and wl figures are above the 0.1 fF that the layout must keep. miss runs on local interconnect
along the vss edge between the sense pfet and the sense nfet, 0.17 um from the mirrored row's miss. pre is one net in
the array, so its coupling to the next row's pre does not disturb it. A rerouted miss is described in
doc/design_failures.rst and is not in the layout.

The wire estimates that remain in the other blocks and in tcam/netlist.py cover only the wire outside the segment, for
an array of mirrored rows 4.4 um high with the segments abutted at 25.94 um, and each says so beside its value.

## Results

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds every row of the last whole sign-off run with its plots,
each figure tagged as model, schematic or extracted and naming its run. `make datasheet` writes it again after
`make test`.

The figures below come from the drawn segment, extracted (capacitance only), with the other blocks on the schematic
with junction areas and estimated wire loads outside the segment. The bank rows are from the whole CI run of
2026-12-23 on the compact segment with the static write-data and word-line latches (two cores), and so are the
critical_row rows that CI holds, the model row and the latch hold row.
The single-mismatch evaluation at ss and ff comes from `make crossings` of 2026-12-22 (its ss corner and its
ff_passives_high, which gives the figures of ff because the extracted capacitors do not scale). The
cell, logic and flow rows, and the plain critical_row figures in the paragraph below, are from runs of 2026-12-21 on
the first drawing; the CI run of 2026-12-22 judged those rows again on the compact segment and met them (its figures
are in the datasheet).
Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C). The bank bench runs the whole bank, 7,682
MOSFETs with tcam_ctrl in the loop as an Icarus co-simulation: clear from a random power-up state, calibration, the
half-don't-care table written, 32 searches and read-back of all 16 words. critical_row (1,405 MOSFETs) holds R0, R1, T
with the stage timer and one table row, and runs 40 fixed-seed mismatch samples at ss and at ff. It writes the
waveforms of each evaluation, and tcam/critical_row_measure.py counts a flag as right only within 20% of vdd of its
rail at the falling edge, as the bank measurement does, while the trim itself reads R0 and R1 at vdd/2 as the logic
does. The segment bench runs one drawn segment alone as a stage-2 segment, driven by sl_driver and loaded by
word_sense, which the deck includes from their schematics as its fixtures. The cell bench runs the extracted cell.
The latch hold bench runs on the schematic. It writes 1 into one write-data latch of a bit-line column and 0 into the
other, opens two word-line latches with 1 and 0 before their wl_drivers, and then holds all four closed over inputs of
0 for 300 ms, with gmin, abstol and chgtol far below the leakage of a closed node. tcam/latch_hold_measure.py scales
the rise of each group's supply power to the bank after a write of a fully cared word and a read of it (16 columns,
one word line holding 1 and 18 holding 0) and states it as search energy at 100 MHz.

| Figure (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Match flags correct of 512, within 20% of vdd of the rail (bank) | 512 | 512 | 512 | 512 |
| Words read back of 16 (bank) | 16 | 16 | 16 | 16 |
| Search time, ns (bank) | at most 4 | 2.42 | 3.60 | 1.88 |
| Search energy, fJ/bit/search (bank) | at most 40 at tt | 40.4, not met | 31.6 | 57.7 |
| All-match droop after trim, mV (bank) | at most 300 at ff | 88.6 | 64.2 | 107.8 |
| Sense errors after the segment's own trim (segment) | 0 | 0 | 0 | 0 |
| Sense errors after trim, 40 mismatch samples (critical_row) | 0 at ss and ff | | 0 | 0 |
| Sense errors at the default code, 40 samples (critical_row) | printed | | 0 | 0 |
| Single-mismatch evaluation, slower of segment 0 and segment 3, ns (critical_row) | at most 2 at tt (stretch) | 2.17, not met | 3.24 | 1.67 |
| Stage-2 one-bit-mismatch search time at each sample's trimmed code, eval to flag, worst of 40 samples, ns (critical_row) | at most 4 at ss and ff | | 3.59 | 1.86 |
| Standby leakage per cell, nA (cell) | at most 1 at ff (stretch) | 0.033 | 0.026 | 0.200 |
| Search energy added by the write-data and word-line latches over 300 ms closed, fJ/bit/search (latch_hold, schematic) | at most 0.4 | 0 | 0.0008 | 0 |
| Trimmed code, window (bank) | | 1, 0 to 3 | 1, 0 to 2 | 1, 0 to 3 |
| Stage margin, T's miss to eval2, ns (bank) | at least 0.2 | 0.40 | 0.52 | 0.29 |
| Rising-edge gap, pre low to the first search line, ns (bank) | positive | 0.22 | 0.40 | 0.15 |
| Falling-edge gap, ns (bank) | positive | 0.56 | 0.90 | 0.40 |
| Read margin to the falling edge, ns (bank) | positive | 3.79 | 3.14 | 4.08 |
| Lowest bit line over the 32 searches, mV (bank) | at least 1500 | 1699 | 1529 | 1869 |
| Flags settled after the rising edge, ns (bank) | at most 4.6 | 2.92 | 4.31 | 2.29 |
| Read data settled after the rising edge, ns (bank) | at most 2.5 | 1.21 | 1.86 | 0.92 |
| Flags and read data held after the falling edge, ns (bank) | at least 1.1, 2.4 at ss | 1.63 | 2.48 | 1.25 |
| Model against transistors, worst single-mismatch delay error, % (model) | at most 15 | 3.84 | 12.9 | 3.87 |
| Failures of the logic bench, unknown outputs of the reset test (logic) | 0 at tt | 0, 0 | | |
| Setup and hold slack of tcam_ctrl after the flow, worst of slow and fast, ns; routing violations (flow) | at least 0; 0 | 0.230, 0.156; 0 | | |

The model row sets the model against one word on transistors with the extracted segment. The logic row is the RTL
against a behavioural bank, and the flow row the routed layout of tcam_ctrl with its extracted parasitics.

The energy row is not met: 40.4 fJ/bit at tt against 40, with the compact drawing. It stays on the pending list with
this figure, and the five attempts, the analysis and the levers left untried are recorded under Search energy attempts
in doc/. The stretch row eval_tt is 2.17 ns against 2 on the compact segment (2.22 ns on the first drawing), because a stage-2 mismatch waits
for T, whose discharge slowed with the extracted match line (it was 1.91 ns on the schematic).

In critical_row (plain runs) the single-mismatch evaluation in segment 0 is 0.86, 1.18 and 0.70 ns at tt, ss and ff,
R0 holds at code 7, R1 discharges at code 0 and still matches at code 7 at every corner, and the stage margin is 0.45,
0.64 and 0.37 ns. The stage-2 one-bit mismatch takes 2.39, 3.56 and 1.86 ns from eval at the search-line drivers to
the flag at the trimmed code. Over the 40 mismatch samples at each of ss and ff the window's lower edge lies at code
0, its upper edge at 2 (ss) or at 2 or 3 (ff), the trimmed code is 1, and the stage margin is at least 0.36 ns. Every
flag of those samples lies within 2% of vdd of its rail at the falling edge, at the trimmed and at the default code,
and the stage-2 search time is at most 3.75 ns at ss and 1.93 ns at ff (critical_row runs of 2026-12-21). The segment
bench finds the window 0 to 3 and code 1 at every corner, with a droop of 34.1, 40.5 and 28.7 mV and a slowest
one-bit discharge of 2.00, 2.46 and 1.79 ns on the compact segment (the latter includes its 1.2 ns wait for eval2).
Its droop was 6.1, 9.2 and 5.4 mV on the first drawing, and the cause of the rise was not traced. The crossings (slow and cold,
fast and hot at 1.62 V, sf, fs, and the passives against the transistors) are recorded in doc/crossings.rst.

The model (tcam/model.py) follows a segment's match line with C(V) dV/dt = I_keeper(code, V, miss) -
I_match(V, g) + Cg dg/dt, where the keeper is c unit legs in series with the feedback pfet and the unit is the
least-squares unit of the three leg groups under weights 1, 2 and 4. miss follows the sense inverter's DC transfer
with a time constant of its own load. A stage-2 segment starts when T, modelled at the same code, has raised its
miss and the timer and stage gate have passed, from the level that the keeper has restored after the segment shared
its charge with the footer node. Every parameter comes from block runs at the corner: DC sweeps of the match current
against ml and g, of the leg groups and of the feedback pfet with kp and miss held, a falling ramp of ml for C(V),
and one-bit discharges of segment 0, of T with the stage timer and of a stage-2 segment at code 0. The model bench
(`make model`) compares it with one word on transistors (segment 0 and segment 3 mismatching in their farthest
cells, T, stage_timer, word_sense, sl_driver and code_driver), with the comparison devices of the other 17 rows on
that search line all conducting, the heaviest line; a lighter line is faster. The comparison runs at code 0 and at
every code whose keeper carries at most 60% of the match current, which are codes 0 and 1 at tt and ff and codes 0 to
2 at ss. The figures below are from `signoff sim signoff/tcam.toml model` at each corner on 2026-12-21, with the
sweeps and the fixture step given in doc/run_cost.rst.
Model figures come from the model, transistor figures from the word with the extracted segment.

| Model figure | tt | ss | ff |
|---|---|---|---|
| Segment 0 at code 1, model and transistors, ns | 0.901, 0.881 | 1.185, 1.199 | 0.749, 0.706 |
| Stage 2 at code 1, model and transistors, ns | 2.154, 2.204 | 3.170, 3.325 | 1.691, 1.668 |
| Window of the model, trimmed code | 0 to 3, 1 | 0 to 4, 2 | 0 to 3, 1 |
| Codes above the compared ones where hold or discharge disagree | 0 | 1 | 0 |

The model's error grows with the code, to between 3.6 and 19.1% at code 3 (same runs), because the sense inverter is only a time
constant. At ss the model discharges the stage-2 segment at code 4 at 4.72 ns where the transistors hold.

The planted circuit faults aim at row model_delay_tt, the same comparison held at tt alone, because a fault reruns its
row at every corner of the row. keeper_bit2_eight_units (the bit-2 keeper legs drawn 0.84 um wide) raises the delay
error to 18.6% and code_bits_swapped (code0 and code1 swapped in code_driver's port list) to 17.1% (model bench at tt
with the fault planted, 2026-12-21). code_driver is simulated only by the bank bench and by the model bench's word, so
the model bench is the cheaper of the two to catch the second.

For the droop, the model takes the net current out of the match line of an all-X segment with its keeper off, from a
run without ripple, and the share of a supply ripple that reaches the floating match line, from the same run with
ripple. The specification gives no ripple, so the bench assumes 2% of vdd at 200 MHz, falling from the start of
evaluation. The net current is the match devices' leakage less the charge that the floating g nodes couple in as they
leak up, so it is negative at tt (-3.5 nA on average) and rises to 0.8 uA at the end of evaluation at ff. The model
then runs the segment at its trimmed code with the keeper, and predicts a droop of 13.0 mV at tt and 17.8 mV at ff,
most of it the ripple. The bank's droop row (128 mV at ff) also holds the search lines' coupling and the charge that a
stage-2 segment shares with its footer node, which the model leaves out. The sense-error probability of a full table
(64 segments) comes from the discharge and hold margins over 8 fixed-seed mismatch runs of the DC block with the kit's
mismatch models, each taken as normal, and lies below 1e-100 at every corner (model.table_error_log10).

Search energy per search at tt, by supply group of the bank bench (bank, tt, extracted segment):

| Group | Plan (pJ) | Schematic (pJ) | First drawing (pJ) | Budget for the compact drawing (pJ) | Compact drawing (pJ) |
|---|---|---|---|---|---|
| phase distribution, replicas and latch clocks (phase_driver) | 3.25 | 3.17 | 3.83 | 3.40 | 3.55 |
| search lines, their drivers and the g nodes of mismatching cells (sl_driver) | 2.45 | 2.38 | 2.82 | 2.55 | 2.92 |
| match lines, keepers, sense inverters, local pre_n inverters and footer nodes (ml_segment, T) | 2.5 | 2.33 | 2.64 | 2.50 | 2.77 |
| word sense and stage timer with stage gates | 1.33 | 0.97 | 1.06 | 1.00 | 0.98 |
| code driver, word lines, bit lines, input latches, SRAM halves | 0.12 | 0.13 | 0.13 | 0.13 | 0.14 |
| total | 9.65 | 8.98 (35.1 fJ/bit) | 10.47 (40.9 fJ/bit) | 9.58 (37.4 fJ/bit) | 10.35 (40.4 fJ/bit) |

The compact drawing includes the trimmed pre buffers and the word-line latches clocked only before an access. Its
column is from the CI run of 2026-12-23, with the static write-data and word-line latches (10.35 pJ, 40.44 fJ/bit),
and equals the CI run of 2026-12-22 before them to 0.01 pJ in every group, because those latches switch their clocks
only in accesses. Its pre track (6.56 fF a segment) is no lighter than the first drawing's (6.62 fF), and its match
line and footer node are heavier (9.36 and 7.98 fF against 6.68 and 6.16 fF), so only the word-sense group met its
budget. The search lines extract to 1.05 fF a row against the 0.8 fF of the budget.

## Run cost

A whole sign-off run must finish within CI's 120 minutes on a design machine of two cores and 24 GB, and aims at 100.
Every ngspice run uses one thread, and `make test` gives signoff one simulation a core, no more than the free memory
holds with the three bank runs at 5.6 GB and every other run under 1.5 GB (`make test JOBS=N` overrides it). signoff
starts the bank runs first, and on two cores the banks set the wall time: two corners side by side, then the third
beside everything else. The plan's budget is about 214 CPU-minutes a whole run, with the bank at most 43 CPU-minutes
a corner (aim 35).

CPU time is user and system time per process from the kernel's process accounting, peak memory the largest process.
The same deck costs different CPU time on different machines. Two eight-core machines are named here: the earlier
one, on which every run up to 03:40 UTC on 2026-12-22 was made, and the later one, an AMD EPYC at 2.45 GHz. The bank
at tt took 61 to 62 CPU-minutes on the earlier machine and 32 on the later one, with the same time points and the
same figures. Before is the whole `signoff run signoff/tcam.toml -j 5` of 2026-12-21 on the earlier machine, before
the cuts, with other simulations beside it. After is each bench's own runs of 2026-12-21 on the earlier machine, as
the table says. Two cores is the whole CI run on two cores of 2026-12-22 on the later machine, below.
Where the time goes and every lever tried, with its figures, are in [doc/run_cost.rst](doc/run_cost.rst).

| Run | Count in a whole run | Budget each | Before, CPU-minutes | After, CPU-minutes | Two cores, later machine, CPU-minutes | Peak memory |
|---|---|---|---|---|---|---|
| bank bench, 7,580 MOSFETs, 85 cycles | 3 corners | 43, aim 35 | 62.1, 62.1, 60.7 at tt, ss, ff | unchanged, no lever kept its figures within 1% | 31.8, 32.6, 35.1 at tt, ss, ff (same deck) | 5.6 GB |
| critical_row, 1,405 MOSFETs, 12 evaluations | 80 samples, 3 plain runs | 0.67 (40 s) | 1.4 to 2.1 a run, 144.9 together | 0.78 alone (plain run at tt); 0.75 to 1.18 a sample, 0.93 on average, beside a bank run on two cores | 22.0 to 40.5 s a run, 30.8 s on average, 42.6 together | 1.0 GB |
| model bench | 3 corners | 3 | 6.5 to 7.9 a corner, 21.8 together | 2.4, 2.4, 1.8 at tt, ss, ff, one simulation at a time beside others | 0.93, 0.97, 0.86 at tt, ss, ff | 0.4 GB |
| planted faults in signoff/tcam.toml | 3 | 10 together | 41.3 | 4.4 together, each planted alone at tt | 2.0 together | 0.4 GB |
| flow | 1 | 8 with the logic bench | 8.6 | not run again, the flow is unchanged | 3.8 | 1.1 GB |
| ml_segment configuration: DRC, LVS, extraction, segment bench, layout fault | 1 | 3 | 2.2 | 1.9 on two cores | under 0.6 with the build and the unit tests | 0.7 GB |
| cell and logic benches | 3 and 1 | | under 0.2 | under 0.2 | under 0.1 | |
| latch hold bench, 84 MOSFETs, 300 ms held | 3 corners | | | | 9.3 to 10.1 s a corner by ngspice's record (the two-core run of 2026-12-23) | 0.1 GB |
| whole run | | about 214 | 405 | 236 when the two-core run of 2026-12-21 was stopped at 120 minutes, about 30 short of its end | 152.5 (user and system time of the whole CI run) | 19 GB in use at -j 5; 11.5 GB on two cores |

The whole CI run on two cores of 2026-12-22 (`taskset -c 0,1 bash .ci/run` on a clean clone of 874906b with an empty
HOME, on the later machine, nothing else running) exited 0 in 77 minutes, with 152.5 CPU-minutes and 11.5 GB peak in
use: ml_segment SIGNOFF PASS, tcam SIGNOFF OPEN with only the energy row pending, the three planted faults caught, and
every figure of the datasheet equal to the committed one (the CI run of 46fa156). With the compact segment, the whole
CI run on two cores of 2026-12-22 (a clean clone of d11b1ff, an empty HOME, `taskset -c 0,1`, with other simulations
on the other cores) exited 0 in 89 minutes with 17.4 GB peak in use on the machine, the same verdicts and the same
pending row. In that run the bank took 34.6, 34.9 and 41.3 CPU-minutes at tt, ss and ff (its bank_run_s figures), the
other benches were not timed one by one, and the table above keeps the figures of the first drawing. With the static
write-data and word-line latches (7,682 MOSFETs in the bank) and the latch hold bench, the whole CI run on two cores
of 2026-12-23 (a clean clone of 01663b3, an empty HOME, `taskset -c 0,1`, nothing else on those two cores) exited 0 in
70 minutes with 11.8 GB peak in use, the same verdicts and the same pending row, and the bank took 32.1, 32.4 and 30.9
CPU-minutes at tt, ss and ff. On the earlier machine, where the bank takes 61 to 62 CPU-minutes a corner, the whole
run on two cores was stopped at 120 minutes with about 30 CPU-minutes left, and would take about 145: a two-core
design machine as slow as that one does not sign off within CI's time. Both runs, with every lever tried on the bank
and critical_row, are in doc/run_cost.rst.

Whole runs on eight cores at `-j 5` took 65 to 67 minutes on the earlier machine. The whole CI run of 46fa156
there, with seven simulations at once from the job count, took 70 minutes and peaked at 21.0 GB in use (2026-12-22).
The whole CI run of 874906b on the later machine, seven simulations at once, took 42 minutes and 186.4
CPU-minutes and peaked at 21.0 GB in use; by ngspice's own record the bank took 39 to 40 minutes a corner there,
beside six other simulations.

## Set-up

```
make sim
make test
```

`make sim CORNER=tt VDD=1.8 TEMP=27` runs the whole bank on transistors at one corner (VDD and TEMP default to the
corner's own values) and prints every figure. `signoff sim` judges every row of the bank at the corner that it runs,
also a row that the specification gives at another corner, and exits non-zero when one is missed. make therefore ends
with Error 1 after the figures even when the design meets its rows: at tt output_hold_ss is printed as missed (its
limit belongs to ss), and at ss and ff search energy is (its limit belongs to tt). `signoff run`, as `make test` calls it, judges each row only at
its own corners. `make test` builds the logic for the co-simulation and the layout,
checks the generated netlists, runs the unit tests, runs `signoff run` on signoff/ml_segment.toml (DRC, LVS and
extraction of the drawn segment, the segment bench and the planted layout fault) and on signoff/tcam.toml (the bank,
critical_row, cell, latch hold, model, logic and flow benches and the planted circuit and logic faults), and prints
signoff/pending. Both signoff runs take their job count from the machine, as Run cost says.

| Target | What it runs |
|---|---|
| `make build` (also `make all`) | the Icarus image of the logic for the co-simulation, the generated netlists and the layout |
| `make levels` | writes the regular levels (tcam_row, tcam_array, tcam_bank and the bench includes) with `python3 -m tcam.netlist` |
| `make check-levels` | writes the levels and fails if they differ from the committed ones |
| `make layout` | the drawn tcam_cell and ml_segment, into build/layout/ |
| `make drc`, `make lvs`, `make pex` | signoff's DRC, LVS and extraction of the drawn cells (signoff/ml_segment.toml); pex also writes build/extracted/ml_segment.spice |
| `make segment CORNER=C` | the segment bench on the extracted segment at one corner |
| `make layout-png` | doc/ml_segment_layout.png from the layout |
| `make sim CORNER=C` | the bank bench at one corner |
| `make mc CORNER=C` | critical_row with its 40 fixed-seed mismatch samples |
| `make cell CORNER=C` | the cell's standby leakage |
| `make latch-hold CORNER=C` | the write-data and word-line latches held closed for 300 ms after an access |
| `make model CORNER=C` | the model bench: block runs, the model fitted to them, and the model against one word on transistors |
| `make crossings` | the cell, critical_row, latch hold, segment and model benches at the crossing corners of benches/crossing_corners.toml (outside CI) |
| `make output-window` | the bank bench at ff, 1.98 V and -40 C, where the outputs change soonest, for the logic's hold constraint (outside CI) |
| `make logic` | the logic bench and the reset test of tcam_ctrl in Icarus, into build/logic/ |
| `make flow` | the stock OpenROAD flow on tcam_ctrl for sky130hd, into build/flow/, timed at the slow and fast corners |
| `make unit` | the unit tests of the measurement, the case table, the netlist writer, the logic bench's runner and the flow's report reader |
| `make test` | build, the check of the generated netlists, the unit tests and `signoff run` on both configurations |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make test` (build/signoff) |
| `make clean` | removes build/ |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 (with XSPICE and
Icarus co-simulation), Icarus Verilog 13, Magic 8.3 and the SKY130 PDK under `$PDK_ROOT`; `make layout-png` also
needs a Python with KLayout's module (`$PYTHON_EXE`). The Python scripts need NumPy, the unit tests pytest and
`make datasheet` Matplotlib. `make flow` and the flow bench need the OpenROAD flow scripts
at `$FLOW_HOME`, with openroad, yosys (read_slang built in) and klayout on the PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then `signoff run` ends with `SIGNOFF OPEN`, and every open row is listed with its
reason in signoff/pending.

## Interface

The bank runs one operation per 10 ns cycle: search, write, read or idle. The clock is high for the 5 ns evaluation
and low for precharge. tcam_ctrl launches every bank input at the falling clock edge, each input passes a latch that
is transparent only while pre is high (the write-data latches only before a write, the word-line latches only before
a read or a write), and match flags and read data are captured at the next falling edge. The write-data and word-line
latches hold their data statically for as long as the bank goes without an access, so their inputs may change while
they are closed.

| tcam_ctrl port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | clock from the host, asynchronous active-low reset |
| host_op | in | 2 | 0 idle, 1 write, 2 search, 3 read |
| host_row | in | 4 | row of a write or a read |
| host_value, host_care | in | 16 | trit k is (value[k], care[k]); care 0 is X |
| host_match | out | 16 | flag of each row, one cycle after the search |
| host_read_value, host_read_care | out | 16 | word read back, one cycle after the read |
| read_error | out | 1 | the word read back holds a trit with z = o = 1, which reads as X |
| ready, fail | out | 1 | calibration finished, and no keeper code passed |
| code | out | 3 | keeper code in use |
| key, care, wd_z, wd_o | out | 16 | bank search and write data |
| we, access | out | 1 | write, and read or write |
| wl_in | out | 19 | word lines of rows 0 to 15, R0, R1 and T |
| cal | out | 1 | high during calibration, runs R0 and R1 with the table rows |
| match | in | 18 | flags of rows 0 to 15, R0 and R1 |
| rd_z, rd_o | in | 16 | read data |

| Trit | Written as (value, care) | z | o | Search that mismatches |
|---|---|---|---|---|
| 0 | (0, 1) | 1 | 0 | 1 |
| 1 | (1, 1) | 0 | 1 | 0 |
| X | (any, 0) | 0 | 0 | none |

After reset the host port stays closed for 18 cycles. tcam_ctrl clears rows 0 to 15 to X (four rows a cycle), writes
trit 0 into T's farthest cell and X into its other cells, writes R0 (every trit X, the all-match pattern that droops
most) and R1 (the pattern a5c3 hex with trit 15 inverted), searches the pattern at every keeper code, sets the middle
of the longest passing run (code 2 if none passes, with fail raised), writes both replicas to X, lowers cal and raises
ready. T is never cleared. A word that must never match is masked by the host, because the encoding has no such state.

The trimmed code suits the supply and temperature at which the calibration ran, because the window's upper edge is a
timing limit that falls as the supply falls and the die heats. A code calibrated at ss, 1.98 V and -40 C fails at ss,
1.62 V and 85 C, where a one-bit mismatch in segments 1 to 3 reads as a match. In critical_row (plain runs with the
extracted segment, 2026-12-23) the calibration at ss, 1.98 V and -40 C finds the window 0 to 5 and takes code 2, and
at ss, 1.62 V and 85 C a word whose farthest cell of segment 3 mismatches still holds its flag at 1.43 V at the
capture edge at code 2. After the supply or the temperature moves, the host therefore resets tcam_ctrl and writes the
table again, because the reset also clears rows 0 to 15.

## Logic bench

tcam_ctrl is verified in Icarus by two benches in benches/logic/, which `make logic` and the command bench logic of
signoff/tcam.toml run through `python3 -m tcam.logic_bench`. Both compile the RTL afresh. The figures are judged at tt
alone, because the logic is digital and runs once.

The self-checking bench (tcam_ctrl_tb) runs tcam_ctrl against a behavioural bank (bank_model) of 19 rows of (z, o)
pairs, which starts from random contents that include z = o = 1. The bank answers searches by the ternary rule and
reads the addressed row. Its R0 and R1 flags at each keeper code are set by the test case, as a level, as unknown, or
as a change that lands exactly at the capturing falling edge (the capture seeing either the new or the old level).
Match flags and read data are unknown until 2 ns into the evaluation. 0.3 ns after the falling edge the flags return
to all-match (precharge) and the read data to unknown. After each reset the bench checks the clear of rows 0 to 15, the writes of T, R0 and R1, one search
of the pattern at each code in turn, the replicas written back to X, ready at the 18th falling edge, and the code and
fail that it expects for the case. The expected results are typed into the cases.

| Case | Replica flags give passing codes | Expected code |
|---|---|---|
| window_inside | 2 to 5 | 3 |
| window_lower_edge | 0 to 3 | 1 |
| window_upper_edge | 4 to 7 | 5 |
| equal_runs | 1 and 2, 5 and 6 | 1 |
| longer_second_run | 0 and 1, 3 to 6 | 4 |
| single_code | 6 | 6 |
| every_code | 0 to 7 | 3 |
| no_code, crossed_flags | none | 2, fail raised |
| unknown_flags | 1 and 2, 4 to 6, codes 0 and 3 unknown | 5 |
| unknown_everywhere | none, every flag unknown | 2, fail raised |
| r1_falls_at_edge_seen, r1_falls_at_edge_late | 1 to 4, and 5 if the capture sees R1's fall | 2 or 3 |
| r0_falls_at_edge_late | 2 to 4, and 1 if the capture sees R0 before its fall | 2 or 3 |
| r1_rises_at_edge_seen | 0 to 3, but not 2 if the capture sees R1's rise | 0 or 1 |
| r0_rises_at_edge_late | 1 to 5, and 0 if the capture sees R0's rise | 2 or 3 |
| reset_in_calibration | reset during the searches, then 6 alone | 6 |
| reset_in_service | reset with a write in flight, then 0 to 3 | 1 |

Host requests are driven at random while the port is closed and must launch nothing. In service the bench writes a
table of cared words and of words with X trits, searches it with care = 0 columns, flipped bits and back-to-back
writes, reads every word, and checks the bank inputs of every request at the rising edge and its result one cycle
later. Host bits that are unknown must be taken as 0. A word with z = o = 1 in a trit must read with read_error and
that trit as X, and must not match a search that cares for the trit. The bench prints `logic.failures`, the number of
failed checks, and a line for each.

The reset test (tcam_ctrl_reset_tb) holds reset with the clock and every input unknown, then toggling with unknown and
floating bits, releases it into unknown inputs through calibration and service, then random inputs, and asserts reset
again in service and inside calibration. It samples every output every 0.5 ns from the first assertion of reset and
prints `logic.unknown_outputs`, the number of outputs that were ever unknown or floating.

The results are from `make logic` and the CI run of 2026-12-21. They come from the RTL against the behavioural bank
(a model of the bank, no transistors).

| Figure | Limit | Result |
|---|---|---|
| failures (logic_bench), of 2009 checks in 18 cases | 0 | 0 |
| unknown_outputs (logic_reset), 15 outputs over 3894 samples | 0 | 0 |

The planted fault window_middle_rounded_up takes the middle of an even-length window rounded up. The bench then
counts 7 failures (fault run of `signoff run signoff/tcam.toml`, 2026-12-21), one in each case with a single expected code whose longest run has an even length.

## Logic timing

flow/run.sh takes tcam_ctrl through the stock OpenROAD flow for sky130hd (flow/config.mk, flow/constraint.sdc) and
times the routed design with OpenSTA, one corner at a time, on the flow's extracted parasitics with a 5% derate. The
slow corner is ss at -40 C and 1.60 V, the fast corner ff at -40 C and 1.95 V, the slowest and fastest libraries
within the supply and temperature range. Every time counts from clk at the port, where the bank takes it too.

| Ports | Launch | Capture | Constraint |
|---|---|---|---|
| key, care, wd_z, wd_o, we, access, wl_in, cal | falling edge | bank input latch, closed when pre falls after the rising edge | set up 1.0 ns before the rising edge, held 1.5 ns after it |
| code | falling edge | code_driver, unlatched | set up 1.7 ns before the rising edge |
| match | bank, after the rising edge | falling edge | settled 4.6 ns after the rising edge, held 1.1 ns after the falling edge (2.4 ns at the slow corner) |
| rd_z, rd_o | bank, after the rising edge | falling edge | settled 2.5 ns after the rising edge, held as match |
| host_op, host_row, host_value, host_care, rst_n | host, falling edge | falling edge | 0 to 4 ns after the falling edge |
| host_match, host_read_value, host_read_care, read_error, ready, fail, code | falling edge | host, falling edge | set up 2 ns before the falling edge, held 0 ns |

The bank's data window comes from the bank bench, which prints it at every corner and holds it with the rows
flag_valid, read_valid, output_hold and output_hold_ss of signoff/tcam.toml. On the extracted segment the flags settle
by 4.43 ns after the rising edge at ss and the read bits by 1.93 ns, and both hold 1.28 ns after the falling edge at ff
and 2.52 ns at ss, until the precharge that follows (bank bench on the extracted segment, the CI run of 2026-12-21,
the same as the bank runs of that day before). The outputs change soonest at fast and cold, where the logic's hold is
timed, and `make output-window` measured a hold of 1.22 ns there (ff, 1.98 V, -40 C, 2026-12-21), so the constraint's
1.1 ns lies below the hold of both fast runs. The 0.33 ns from the clock to pre falling is from the same ss run. code reaches code_driver without a latch, whose legs take 2 ns to
settle at ss before pre falls, at least 0.33 ns after the rising edge. tcam_ctrl takes match, rd_z and rd_o straight
into flops and decodes them after, because no logic fits between the port and the capture within that window.

Slack is taken on the routed layout with its extracted parasitics, from `make flow` and the CI run of 2026-12-21, which
gave the same figures.

| Figure (flow bench) | Limit | Slow | Fast | Worst |
|---|---|---|---|---|
| Setup slack, ns | at least 0 | 0.230 | 0.580 | 0.230 |
| Hold slack, ns | at least 0 | 0.531 | 0.156 | 0.156 |
| Routing violations | 0 | | | 0 |

The routed block holds 209 flops and 1,105 cells. The flow takes about 3.3 minutes on two cores (`make flow`,
2026-12-21). The flow's own repair sees both libraries at once, so it keeps the shorter hold of 1.1 ns at both, which is why it adds delay cells
on rst_n and the match inputs.
