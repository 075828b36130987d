Search energy attempts
======================

The energy row (at most 40 fJ/bit/search at tt on the half-don't-care table) is not met. This page keeps the record of
each attempt, measured on the whole bank by the bank bench at tt on the schematic with estimated wire loads, and the
analysis of what stands in the way. Energy is the bank's supply energy over the 32 searches divided by 32 x 256.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Energy (fJ/bit)
     - phase (pJ)
     - search lines (pJ)
     - match lines (pJ)
     - word sense (pJ)
     - periphery (pJ)
   * - 1
     - first cut
     - 55.4
     - 5.00
     - 2.62
     - 5.45
     - 0.98
     - 0.14
   * - 2
     - keeper legs on the supply side, sense pfet 0.84 um, periphery trimmed to its budgets
     - 49.6
     - 4.80
     - 2.56
     - 4.23
     - 0.98
     - 0.12

The group figures are per search. The cell group (SRAM halves) is below 0.001 pJ in every attempt.

Attempt 2
---------

Keeper contention was the largest part of the energy of a discharged segment: in a one-row scratch run of the
schematic at tt, code 2, the keeper drew 57 fJ and the sense inverter 36 fJ of the 87 fJ spent in evaluation. The
enable legs were moved to the supply side of the shared feedback pfet, so the match line carries one keeper drain in
place of seven and the node between them stays high, and the sense-inverter pfet was widened to 0.84 um, which raises
the trip point from 0.83 V to 0.88 V at tt so that miss turns the keeper off sooner. This brought one discharged
segment from 132 fJ to 103 fJ. A shorter match transistor (L = 0.35 um) and a smaller feedback pfet saved up to 46 fJ
more but were rejected: both moved the window's upper edge past code 7 at tt, and the shorter match transistor let
don't-care cells droop 245 mV at ff.

In the periphery the input latches' pass pfets were shortened to 0.15 um, and the search-line, word-line and enable
gates and the phase driver's last stages were trimmed to their timing budgets. This saved about 0.27 pJ per cycle in a
scratch run of the phase driver with the bank's loads at tt, on the schematic.

Analysis
--------

About 3.4 pJ of the phase group at tt is load that no driver sizing changes: the estimated wires of pre and pre_n
(360 fF each) and eval (50 fF), 2.49 pJ, the 288 g-reset gates, 0.49 pJ, the 72 match-line precharge gates and the
replica lines. Most of the search-line group is the lines and the g nodes of mismatching cells. About 46 of the 72
segments discharge in an average search of this table, and each discharge costs at least the match line's CV^2
(about 40 fJ) and the word flag. The remaining levers are architectural: a match line that does not swing the full
rail, a g reset that is not driven along every row in every cycle, and search-line gating by don't-care data, which
the specification names as later work. The estimated wire loads will be replaced by the extracted segment once it is
drawn.
