Search energy attempts
======================

Search energy is the bank's supply energy over the 32 searches of the half-don't-care table divided by 32 x 256, at
tt (1.8 V, 27 C). With the compact segment drawn and extracted, the staged bank measures 40.4 fJ/bit against the specification's
40 fJ/bit, so the row is not met and stays on the pending list with this figure. On the schematic with estimated wire
loads it measured 35.1 fJ/bit. The plan aimed at 34 fJ/bit on the schematic, to keep the row with margin once the
segment was extracted, and that aim was not reached. This page keeps the record of each attempt and each change, and
the analysis of what remains.

Every figure below is one run of the bank bench at tt (``signoff sim signoff/tcam.toml bank --corner tt``). Steps 1
to 3h ran on the schematic with estimated wire loads, steps 4a to 5b on the extracted segment with the other blocks
on the schematic. Group figures are per search.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Energy (fJ/bit)
     - phase (pJ)
     - search lines (pJ)
     - match lines (pJ)
     - word sense (pJ)
     - stage (pJ)
     - periphery (pJ)
   * - 1
     - first cut, one match line per word
     - 55.4
     - 5.00
     - 2.62
     - 5.45
     - 0.98
     -
     - 0.14
   * - 2
     - keeper legs on the supply side, sense pfet 0.84 um, periphery trimmed to its budgets
     - 49.6
     - 4.80
     - 2.56
     - 4.23
     - 0.98
     -
     - 0.12
   * - 3a
     - staged match line (footers, T, stage timer, stage gates) and a local pre_n inverter in each segment
     - 44.5
     - 5.01
     - 2.36
     - 2.43
     - 1.01
     - 0.45
     - 0.12
   * - 3b
     - the latch bank's own short pre_n in place of the row-long pre_n
     - 39.7
     - 3.77
     - 2.37
     - 2.43
     - 1.02
     - 0.45
     - 0.12
   * - 3c
     - R0 and R1 held in precharge after calibration (pre_rep, eval2_rep_n)
     - 38.4
     - 3.59
     - 2.37
     - 2.37
     - 1.02
     - 0.37
     - 0.12
   * - 3d
     - word-line replica raised only in reads and writes
     - 37.6
     - 3.38
     - 2.37
     - 2.37
     - 1.02
     - 0.37
     - 0.13
   * - 3e
     - stage timer's second inverter lengthened (a timing fix, see Design failures)
     - 37.6
     - 3.38
     - 2.37
     - 2.37
     - 1.02
     - 0.37
     - 0.13
   * - 3f
     - word flag sensed at the array edge beside segment 0
     - 35.8
     - 3.38
     - 2.37
     - 2.33
     - 0.47
     - 0.50
     - 0.13
   * - 3g
     - eval to the word-line drivers only in reads and writes
     - 35.3
     - 3.25
     - 2.37
     - 2.33
     - 0.47
     - 0.50
     - 0.12
   * - 3h
     - write-data latches clocked only before a write
     - 35.1
     - 3.17
     - 2.38
     - 2.33
     - 0.47
     - 0.50
     - 0.13
   * - 4a
     - drawn segment extracted, search lines on metal2
     - 41.6
     - 3.84
     - 2.98
     - 2.64
     - 0.47
     - 0.59
     - 0.13
   * - 4b
     - search lines on metal3, footer track narrowed
     - 40.9
     - 3.83
     - 2.82
     - 2.64
     - 0.47
     - 0.59
     - 0.13
   * - 5a
     - compact cell and segment (4.5 by 4.4 um, 25.94 um), wire estimates at the new pitch
     - 40.8
     - 3.65
     - 2.90
     - 2.79
     - 0.47
     - 0.50
     - 0.13
   * - 5b
     - 5a with the pre buffer chain trimmed and the word-line latches clocked only before an access
     - 40.4
     - 3.55
     - 2.92
     - 2.77
     - 0.47
     - 0.50
     - 0.14

The cell group (SRAM halves) is below 0.001 pJ in every run. Step 3d is the first staged design as it was committed
and step 3h the final design. The other steps ran on a copy of one of them with the later changes taken out again:

- 3c: step 3d with the replica word line raised in every cycle (its driver's input tied high).
- 3b: also R0 and R1 on pre and eval2_n, with pre's wire estimate back to 364 fF.
- 3a: also the latch bank on a pre_n with the old 360 fF wire and its old driver.
- 3e to 3g: step 3h without the levers that follow each step.

Attempt 3
---------

Attempt 3 is the staged match line of the plan and the levers that followed it, each measured alone.

Staging (3a) cut the match-line group from 4.23 to 2.43 pJ. On the case table 19.0 segments discharge in an average
search in place of 46.3, and T adds one discharge in every cycle. The local pre_n inverters (68 of them) and the
footer nodes stay in the match-line group, and the stage timer and stage gates take 0.45 pJ of their own. The
row-long pre_n was still in place for the latches, so the phase group did not fall.

The latch bank's own pre_n (3b) removed 360 fF of wire and the large pre_n driver, 1.24 pJ. Holding R0 and R1 in
precharge after calibration (3c) stopped their g resets, local inverters and stage gates, 0.33 pJ across three
groups. Raising the replica word line only in reads and writes (3d) saved 0.21 pJ in the phase group. The stage timer's
second inverter was then lengthened to hold the stage margin at ff (3e), which moved no group by more than 0.01 pJ.

The further levers of the plan were then taken in order:

1. A lighter pre track in the drawn segment. Every 0.1 fF/um less on pre's 2,200 um is about 0.7 pJ. This needs the
   drawn segment and its extraction, so it was not tried on the schematic, where pre keeps its estimate of
   0.15 fF/um.
2. The energy of a discharge above the match line's own CV^2. In a one-segment deck at tt, code 1 (scratch runs, not
   kept), a discharged segment took 86 fJ: 36 fJ to precharge ml, 23 fJ of keeper current, 20 fJ in the sense
   inverter and miss, and 7 fJ in the local inverter that every segment spends in every cycle. A wider sense pfet
   (1.26 and 1.68 um) moved the trip but saved nothing. A 0.84 um feedback pfet saved 9 fJ a discharge (about
   0.2 pJ a search), but critical_row then found the window at tt running to code 7, so R1 no longer held at code 7
   and the row keeper_strength failed. The 1.26 um feedback pfet was kept.
3. The word flag sensed at the array edge beside segment 0 (3f). The flag falls in 15.4 of the 16 words in an average
   search and segment 0's miss in 11.7, so both now have short wires, while the rarer stage-2 misses and en run
   along the row. The word-sense group fell by 0.54 pJ and the stage group rose by 0.13 pJ, because en now runs the
   row (13 fF).
4. eval to the word-line drivers only in reads and writes (3g), 0.13 pJ.
5. The write-data latches clocked only in the precharge before a write (3h), 0.06 pJ.

Every lever that can be tried on the schematic has been, and the best figure is 35.1 fJ/bit.

Analysis
--------

Of the 8.98 pJ a search at step 3h, the phase group takes 3.17 pJ, about two thirds of it pre: 330 fF of estimated
wire, 260 g-reset gates, 68 local inverters and 56 latches, all switched in every cycle. The search-line group,
2.38 pJ, is the lines with their 19 cells' diffusion and the g nodes of the cells that pass a high line, which any
search of this cell must charge. The match-line group, 2.33 pJ, is about 20 discharges at 86 fJ plus the local
inverters. Once the segment is drawn, pre's real track capacitance replaces its estimate, and the first lever above
is the one left with a figure of the same size as the 1 fJ/bit still missing from the plan's aim.

Attempt 4
---------

Attempt 4 is the drawn segment. Its first extraction (4a) gave pre 6.68 fF a segment against the 4.2 fF that the
estimate of 0.15 fF/um had given a quarter row, because the minimum-width metal1 track has about 0.2 fF/um, 2.8 fF of
it to the substrate, and because the seven keeper legs in one row make the segment 33.9 um long. The search lines
extracted to 1.21 fF a row against 0.78 fF, 0.42 fF of it to the neighbouring bit line. Together with the wire left
outside the segments, the phase group rose by 0.67 pJ and the search-line group by 0.60 pJ.

The search lines were then moved to metal3 (4b), 0.5 um to the side of the metal2 bit lines and 0.98 um from each
other, and the footer track vg was narrowed to the minimum and moved away from the word line. The coupling to the bit
line fell from 0.42 to 0.10 fF a row, which also ended a 230 mV dip of the bit lines at ss, and the search lines fell
to 1.07 fF a row, of which 0.35 fF now couples the two lines of a column. vg fell from 6.89 to 6.16 fF. The
search-line group fell by 0.16 pJ and the total to 40.9 fJ/bit.

pre was also drawn on metal4 over the whole segment (scratch layout, not kept). Magic's extraction gives a
minimum-width metal4 line about the same edge capacitance to the substrate as metal1 (36.7 against 40.6 aF/um), and
the via stacks and the crossings over the search lines added the rest back, so pre extracted to 6.66 fF against 6.62
fF. No bank run was made, and the track stayed on metal1.

Analysis on the extracted segment
---------------------------------

Of the 10.47 pJ of a search at step 4b, the phase group takes 3.83 pJ. pre carries 424 fF of extracted track in the
64 table segments and 75 fF of estimated wire outside them, besides 260 g-reset gates and 68 local inverters. The
search-line group, 2.82 pJ, is now mostly the lines' own 19 rows of 1.07 fF and the comparison devices and g nodes on
them. The 0.9 fJ/bit still missing is 0.23 pJ a search. The levers left untried are:

1. A compact cell. The cell is 5.48 by 6.13 um because every device is its own generator instance with its own
   diffusion and the inner gates of the storage pairs are cut and rejoined. Shared diffusions would shorten pre, the
   word line and the match line across the cell and the search lines down it, roughly in proportion to the cell's
   width and height. This is the largest lever left, and it means redrawing the cell.
2. The keeper legs above pre in the periphery, which shortens the segment by about 1 um and pre's run across the
   periphery with it, about 0.05 pJ.
3. pre brought to each segment by a vertical spine per segment column, so that it no longer crosses the 12 um
   periphery of every segment along the row, about 0.1 pJ.

Attempt 5
---------

Attempt 5 is the compact, tileable drawing: a 4.5 by 4.4 um cell (19.8 um2) and a 25.94 um segment whose rows mirror
about static rails. The wire estimates outside the segments follow the new pitch (segments abutted at 25.94 um, rows
4.4 um high). The plan expected the extracted bank at 9.58 pJ (37.4 fJ/bit) from it. Step 5a, the drawing alone,
measured 10.43 pJ (40.8 fJ/bit), in the run of 2026-12-22 whose folder is build/l5-tt, against the budget as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Step 4b (pJ)
     - Budget (pJ)
     - Step 5a (pJ)
     - Step 5b (pJ)
   * - phase: pre, eval, drivers, replicas, latch clocks
     - 3.83
     - 3.40
     - 3.65
     - 3.55
   * - search lines, drivers, g nodes
     - 2.82
     - 2.55
     - 2.90
     - 2.92
   * - match lines, keepers, sense, local inverters, footer nodes
     - 2.64
     - 2.50
     - 2.79
     - 2.77
   * - word sense, stage timer and gates
     - 1.06
     - 1.00
     - 0.97
     - 0.98
   * - code driver, word lines, bit lines, latches, SRAM
     - 0.13
     - 0.13
     - 0.13
     - 0.14
   * - total
     - 10.47
     - 9.58
     - 10.43
     - 10.35

Only the word-sense group met its budget, through the shorter miss and en wires. The phase group fell by 0.18 pJ, but
mostly through the estimated wire outside the segments (pre's spine and latch run, eval and the latch clocks at the
new width). The extracted pre track did not fall: 6.56 fF a segment against 6.62 fF and the plan's 5.2 fF, because the
narrower cell keeps about the same wire and coupling a cell (1.15 fF, 0.46 fF of it to vss and 0.25 fF to wl) and the
periphery still carries 2 fF of it. The match-line group rose, because the compact cell puts ml and vg side by side
above the pull-down strips, with metal2 jumpers beside the inner bit lines: ml rose from 6.68 to 9.36 fF a segment and
vg from 6.16 to 7.98 fF. The search lines stayed at 1.05 fF a row against the plan's 0.8 fF, since the metal3 line and
its contact stack, and not the cell's height, set most of it. Their group rose by 0.08 pJ. The compact cell's g node
extracts to 1.09 fF against 0.74 fF, which is the likely cause, though the rise was not split by node.

The next levers of the plan were then taken, each first measured alone on the first drawing against step 4b (runs of
2026-12-22, bank at tt): the pre buffer chain trimmed (the three buffers ahead of the pre stage made smaller, with pre's
fall unchanged at ss) saved 0.02 pJ, and the 19 word-line input latches clocked by their own pair, opened only in the
precharge before a read or write, saved 0.08 pJ. In a scratch deck of the chain (not kept), trimming the pre stage itself (xpre_up at 6 to 11 um against 16)
saved 60 to 110 fJ in the chain, but the slower rise of pre cost 60 fJ at tt and 170 fJ at ff in crowbar current of the 68
local inverters, so that stage was kept. Step 5b has both levers on the compact drawing: 10.35 pJ, 40.4 fJ/bit (run
folder build/a5-tt). A bank at ss with step 5b (build/a5-ss) met every row, with a search time of 3.60 ns and the
lowest bit line at 1529 mV against 1500 mV.

Analysis after attempt 5
------------------------

The 0.4 fJ/bit still missing is 0.11 pJ a search, and the 37.5 fJ/bit aim is 0.75 pJ away. The compact drawing did not
deliver the lighter tracks that the budget assumed, so the levers that are left are in the cell:

1. ml and vg apart. Two other track orders were tried on the cell alone: ml at the bottom beside the vss rail gave
   ml 1.01 fF a cell but pre 1.71 fF, and ml at the top gave 1.84 fF. A cell that keeps pre alone and moves vg away
   from ml, or takes the match device's contacts without the metal2 jumpers, would recover about 2.7 fF of ml and
   1.8 fF of vg a segment, roughly 0.15 pJ a search over the 19 discharges and the footer nodes.
2. pre's run across the periphery (about 2 fF a segment) by a vertical spine per segment column, about 0.1 pJ.
3. pre at a wider spacing from vss and wl in the cell, each 0.1 fF/um less on pre being about 0.8 pJ.
