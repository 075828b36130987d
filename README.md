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

RESULTS_TABLE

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
