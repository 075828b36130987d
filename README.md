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
case table this leaves 19.0 discharged segments in an average search in place of 46.3. The technique belongs to the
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
  wl_in -> input_latch -> wl_driver x19 -> +-------------------------------------+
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
| tcam_cell | cells/tcam_cell.sp | 16T cell, its match transistor's source on the segment's footer node vg |
| ml_segment | cells/ml_segment.sp | four cells, footer, local pre_n inverter, precharge, keeper legs of 1, 2 and 4 unit devices with one feedback pfet, sense inverter |
| word_sense | cells/word_sense.sp | NOR of the four miss signals, and the stage gate that drives en for segments 1 to 3 |
| stage_timer | cells/stage_timer.sp | eval2_n for the table rows and eval2_rep_n for R0 and R1, a margin after T's miss, ending with eval |
| phase_driver | cells/phase_driver.sp | pre, pre_rep (R0 and R1, held high once cal falls), eval, eval_wl (reads and writes), bl_pre_n, latch clocks |
| sl_driver, wl_driver, bl_column, input_latch, code_driver | cells/ | search lines, word lines, bit-line precharge, write and read, input latches, keeper code |
| tcam_row, tcam_array, tcam_bank | cells/ | regular levels, written by `python3 -m tcam.netlist` |
| tcam_ctrl | rtl/tcam_ctrl.sv | host port and calibration logic |

## Results

Every figure below is from the schematic with estimated wire loads and junction areas (no layout is drawn yet), from
`signoff sim signoff/tcam.toml BENCH --corner C` runs of the final design on 2026-12-20 and 2026-12-21, which the
whole CI run (`signoff run` on a clean clone) of 2026-12-21 reproduced. Corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C). The bank bench runs the whole bank, 7,580 MOSFETs with
tcam_ctrl in the loop as an Icarus co-simulation: clear from a random power-up state, calibration, the
half-don't-care table written, 32 searches and read-back of all 16 words. critical_row (1,405 MOSFETs) holds R0, R1,
T with the stage timer and one table row, and runs 40 fixed-seed mismatch samples at ss and at ff.

| Figure (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Match flags correct of 512, within 20% of vdd of the rail (bank) | 512 | 512 | 512 | 512 |
| Words read back of 16 (bank) | 16 | 16 | 16 | 16 |
| Search time, ns (bank) | at most 4 | 2.16 | 3.22 | 1.68 |
| Search energy, fJ/bit/search (bank) | at most 40 at tt | 35.1 | 27.3 | 51.0 |
| All-match droop after trim, mV (bank) | at most 300 at ff | 2.1 | 1.7 | 85.5 |
| Sense errors after trim, 40 mismatch samples (critical_row) | 0 at ss and ff | | 0 | 0 |
| Sense errors at the default code, 40 samples (critical_row) | printed | | 0 | 0 |
| Single-mismatch evaluation, slower of segment 0 and segment 3, ns (critical_row) | at most 2 at tt (stretch) | 1.91 | 2.87 | 1.48 |
| Standby leakage per cell, nA (cell) | at most 1 at ff (stretch) | 0.033 | 0.026 | 0.200 |
| Trimmed code, window (bank) | | 1, 0 to 3 | 1, 0 to 3 | 1, 0 to 3 |
| Stage margin, T's miss to eval2, ns (bank) | at least 0.2 | 0.43 | 0.61 | 0.34 |
| Rising-edge gap, pre low to the first search line, ns (bank) | positive | 0.24 | 0.40 | 0.16 |
| Falling-edge gap, ns (bank) | positive | 0.48 | 0.78 | 0.36 |
| Read margin to the falling edge, ns (bank) | positive | 3.87 | 3.30 | 4.14 |
| Lowest bit line over the 32 searches, mV (bank) | at least 1500 | 1800 | 1620 | 1980 |

The stretch row eval_tt was expected to be lost with staging, because a stage-2 mismatch waits for T. It is met at
tt (1.91 ns) because the trimmed code moved down from 2 to 1, which speeds every discharge. In critical_row (plain
runs) the single-mismatch evaluation in segment 0 is 0.76, 1.03 and 0.61 ns at tt, ss and ff, R0 holds at code 7, R1
discharges at code 0 and still matches at code 7 at every corner, and the stage margin is 0.44, 0.64 and 0.36 ns. Over
the 40 mismatch samples at each of ss and ff the window's upper edge lies at code 2 or 3, its lower edge at 0 (once 1
at ff), the trimmed code is 1 (once 2 at ff), and the stage margin is at least 0.36 ns. The crossings (slow and cold,
fast and hot at 1.62 V, sf, fs, and the passives against the transistors) are recorded in doc/crossings.rst.

Search energy per search at tt, by supply group of the bank bench (bank, tt, schematic):

| Group | Plan (pJ) | Measured (pJ) |
|---|---|---|
| phase distribution, replicas and latch clocks (phase_driver) | 3.25 | 3.17 |
| search lines, their drivers and the g nodes of mismatching cells (sl_driver) | 2.45 | 2.38 |
| match lines, keepers, sense inverters, local pre_n inverters and footer nodes (ml_segment, T) | 2.5 | 2.33 |
| word sense (0.47) and stage timer with stage gates (0.50) | 1.33 | 0.97 |
| code driver, word lines, bit lines, input latches, SRAM halves | 0.12 | 0.13 |
| total | 9.65 | 8.98 (35.1 fJ/bit) |

The energy row is met on the schematic, 35.1 fJ/bit against 40. The plan aimed at 34 fJ/bit to leave margin for the
extracted segment, and that aim is not reached: every change and lever, with its own bank run, is recorded under
Search energy attempts in doc/.

Run cost, measured on this machine (8 cores):

| Run | Size | Time | Memory |
|---|---|---|---|
| bank, three cycles at ss (for the projection) | 7,568 MOSFETs, first staged netlist | 62 s of transient, projecting 30 minutes for 85 cycles | 5.5 GB |
| bank, 85 cycles, final design | 7,580 MOSFETs | tt 34.9, ss 36.9, ff 34.5 minutes of transient, three to six other simulations running | 5.6 GB each |
| critical_row, one sample | 1,405 MOSFETs, 12 evaluations | 75 s alone, 2 to 3 minutes with seven other simulations running | 1.0 GB |
| bank, 85 cycles, in the CI run | 7,580 MOSFETs | tt 34.7, ss 35.8, ff 34.0 minutes of transient | 5.6 GB each |
| whole CI run (.ci/run on a clean clone, `signoff run -j 5`) | | 60.5 minutes | 18.9 GB in use at the peak |

The bank bench's time limit is 60 minutes, twice the projection from the three-cycle run. Three bank runs and three
critical-row runs would come to about 20.6 GB, over the 20 GB allowed for, so CI runs signoff with five simulations at
once. The whole CI run takes 60.5 minutes, over the 30-minute aim: the three bank runs take about 35 minutes side by
side, and most of the 80 mismatch samples of critical_row run after them.

## Set-up

```
make sim
make test
```

`make sim CORNER=tt VDD=1.8 TEMP=27` runs the whole bank on transistors at one corner (VDD and TEMP default to the
corner's own values) and prints every figure. `signoff sim` exits non-zero when any row at that corner is missed, so
make then ends with Error 1 after the figures. `make test` builds the logic for the co-simulation, checks the
generated netlists, runs the unit tests, runs `signoff run` on signoff/tcam.toml and prints signoff/pending.

| Target | What it runs |
|---|---|
| `make build` | the Icarus image of the logic for the co-simulation and the generated netlists |
| `make sim CORNER=C` | the bank bench at one corner |
| `make mc CORNER=C` | critical_row with its 40 fixed-seed mismatch samples |
| `make cell CORNER=C` | the cell's standby leakage |
| `make crossings` | the cell and critical_row at the crossing corners of benches/crossings.toml (outside CI) |
| `make unit` | the unit tests of the measurement, the case table and the netlist writer |
| `make test` | build, the check of the generated netlists, the unit tests and `signoff run` |
| `make clean` | removes build/ |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 (with XSPICE and
Icarus co-simulation), Icarus Verilog 13 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then `signoff run` ends with `SIGNOFF OPEN`, and every open row is listed with its
reason in signoff/pending.

## Interface

The bank runs one operation per 10 ns cycle: search, write, read or idle. The clock is high for the 5 ns evaluation
and low for precharge. tcam_ctrl launches every bank input at the falling clock edge, each input passes a latch that
is transparent only while pre is high (the write-data latches only before a write), and match flags and read data are
captured at the next falling edge.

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
