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

## Block diagram

```
                  key, care            wd_z, wd_o, we, access        rd_z, rd_o
                      |                        |                         ^
  clk -> phase_driver +-> input_latch -> sl_driver x16    bl_column x16 -+
            | pre, pre_n, eval, bl_pre_n      | sl, slb      | blz, blz_n, blo, blo_n
            | (pre waits for the far-end replica search line and word line)
            v                                 v              v
  wl_in -> input_latch -> wl_driver x18 -> +-------------------------------+
                                           | 18 rows x 4 ml_segment        |
  code[2:0] -> code_driver -> ken_n[2:0] ->|   4 tcam_cell, precharge,     |-> word_sense x18 -> match[17:0]
                                           |   keeper legs 1/2/4, sense    |   (NOR of four miss)
                                           | rows 16 and 17: replicas      |
                                           +-------------------------------+
  tcam_ctrl (SystemVerilog): host port, clear, replica writes, keeper calibration, code register
```

## Results

Every figure below is from the schematic with estimated wire loads and junction areas (no layout is drawn yet), from
`signoff sim signoff/tcam.toml BENCH --corner C` runs of this design on 2026-12-20, which the whole CI run (`signoff
run`) of the same day reproduced. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C). The bank
bench runs the whole bank, 6,878 MOSFETs with tcam_ctrl in the loop as an Icarus co-simulation: clear from a random
power-up state, calibration, the half-don't-care table written, 32 searches and read-back of all 16 words.

| Figure (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Match flags correct of 512 (bank) | 512 | 512 | 512 | 512 |
| Words read back of 16 (bank) | 16 | 16 | 16 | 16 |
| Search time, ns (bank) | at most 4 | 1.04 | 1.38 | 0.84 |
| Search energy, fJ/bit/search (bank) | at most 40 at tt | **49.6, not met** | 38.3 | 71.0 |
| All-match droop after trim, mV (bank) | at most 300 at ff | 2.2 | 1.7 | 51.3 |
| Sense errors after trim, 40 mismatch samples (critical_row) | 0 at ss and ff | | 0 | 0 |
| Sense errors at the default code, 40 samples (critical_row) | printed | | 0 | 0 |
| Single-mismatch evaluation, ns (critical_row) | at most 2 at tt (stretch) | 0.97 | 1.31 | 0.80 |
| Standby leakage per cell, nA (cell) | at most 1 at ff (stretch) | 0.033 | 0.026 | 0.200 |
| Trimmed code, window (bank) | | 2, 0 to 4 | 2, 0 to 5 | 2, 0 to 4 |
| Falling-edge gap, ns (bank) | positive | 0.53 | 0.81 | 0.39 |
| Read margin to the falling edge, ns (bank) | positive | 3.99 | 3.44 | 4.23 |
| Lowest bit line over the 32 searches, mV (bank) | at least 1500 | 1800 | 1620 | 1980 |

In critical_row, R0 holds at code 7 and R1 discharges at code 0 at every corner. Over the 40 mismatch samples the
window's upper edge lies between codes 4 and 6 at ss and 4 and 5 at ff, the trimmed code is 2 or 3 at ss and 2 at ff,
and the single-mismatch evaluation lies between 1.24 and 1.63 ns at ss.

Search energy per search at tt, by supply group of the bank bench (bank, tt):

| Group | Budget (pJ) | Measured (pJ) |
|---|---|---|
| phase distribution and replicas (phase_driver) | 2.8 | 4.80 |
| search lines, their drivers and the g nodes of mismatching cells (sl_driver) | 2.3 | 2.56 |
| match lines, keepers, sense inverters (ml_segment) and word sense | 3.2 | 5.21 |
| code driver, word lines, bit lines, input latches, SRAM halves | 0.7 | 0.12 |
| total | 9.0 | 12.69 (49.6 fJ/bit) |

The energy row is open. The first cut measured 55.4 fJ/bit, and the second attempt (a keeper with one drain on the
match line, an earlier sense trip and trimmed periphery) 49.6 fJ/bit. Most of what remains is set by loads that
sizing does not change, chiefly the estimated wires of pre and pre_n. The record is kept under Search energy
attempts in doc/.

Run cost, measured on this machine (8 cores) with up to seven simulations at once:

| Run | Size | Time | Memory |
|---|---|---|---|
| bank, three cycles at ss, first cut (for the projection) | 6,878 MOSFETs | 56 s of transient, projecting 27 minutes for 84 cycles | 5.1 GB |
| bank, 84 cycles | 6,878 MOSFETs | tt 29.2, ss 31.4, ff 29.3 minutes of transient | 5.1 GB each |
| critical_row, one sample | 1,196 MOSFETs | 25 to 45 s (median 37 s at ss, 29 s at ff) | 0.9 GB |
| bank, 84 cycles, in the CI run | 6,878 MOSFETs | tt 28.7, ss 29.6, ff 28.6 minutes of transient | 5.1 GB each |
| whole CI run (.ci/run on a clean clone, `signoff run -j 6`) | | 30.3 minutes | 18.4 GB in use at the peak |

The bank bench's time limit is 55 minutes, twice the projection from the three-cycle run. The whole CI run took
30.3 minutes, just above the 30-minute aim, because one bank run takes about 29 minutes on its own and the three
corners run side by side.

## Set-up

```
make sim
make test
```

`make sim CORNER=tt VDD=1.8 TEMP=27` runs the whole bank on transistors at one corner (VDD and TEMP default to the
corner's own values). `make test` builds the logic for the co-simulation, checks the generated netlists, runs the unit
tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `make mc CORNER=ff` runs the
critical row with its 40 fixed-seed mismatch samples.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 (with XSPICE and
Icarus co-simulation), Icarus Verilog 13 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then `signoff run` ends with `SIGNOFF OPEN`, and every open row is listed with its
reason in signoff/pending.

## Interface

The bank runs one operation per 10 ns cycle: search, write, read or idle. The clock is high for the 5 ns evaluation
and low for precharge. tcam_ctrl launches every bank input at the falling clock edge, each input passes a latch that
is transparent only while pre is high, and match flags and read data are captured at the next falling edge.

| tcam_ctrl port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | clock from the host, asynchronous active-low reset |
| host_op | in | 2 | 0 idle, 1 write, 2 search, 3 read |
| host_row | in | 4 | row of a write or a read |
| host_value, host_care | in | 16 | trit k is (value[k], care[k]); care 0 is X |
| host_match | out | 16 | flag of each row, one cycle after the search |
| host_read_value, host_read_care | out | 16 | word read back, one cycle after the read |
| ready, fail | out | 1 | calibration finished, and no keeper code passed |
| code | out | 3 | keeper code in use |

| Trit | Written as (value, care) | z | o | Search that mismatches |
|---|---|---|---|---|
| 0 | (0, 1) | 1 | 0 | 1 |
| 1 | (1, 1) | 0 | 1 | 0 |
| X | (any, 0) | 0 | 0 | none |

After reset the host port stays closed for 17 cycles while tcam_ctrl clears rows 0 to 15 to X (four rows a cycle),
writes the replicas, searches them at every keeper code, sets the middle of the longest passing run (code 2 if none
passes, with fail raised), writes both replicas to X and raises ready. A word that must never match is masked by the
host, because the encoding has no such state.
