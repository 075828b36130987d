Design failures
===============

Each entry is a failure met while the blocks were designed, put together or signed off, with its cause and the fix
that is now in the design, where there is one. Figures are from scratch runs of the block, the critical row or the
bank at the corner named, on the schematic.

Don't-care cells at ff
----------------------

A segment of four don't-care cells reported a false miss at ff, 85 C. With both comparison pfets off, the g node
floats during evaluation, and the off lvt pfet (L = 0.35 um) on a high search line leaks about 0.37 uA into it, so g
rose to about 1 V within 4.5 ns. A match transistor at L = 0.15 um then drew 63 uA from the match line. The match
transistor is now 0.42/0.5 um, where g reaches 0.75 V and the transistor draws about 4 uA, which the keeper holds.

Keeper codes compressed by the feedback pfet
--------------------------------------------

With a 0.84 um feedback pfet, the shared device limited the keeper current as soon as miss began to rise, so the
codes no longer scaled. The window at tt ran past code 7 and the ss and ff windows spread far apart. The feedback
pfet is now 1.26 um and the unit leg 0.42/0.5 um, which puts the upper edge of the window at code 3 (ff), 4 (tt) and
5 (ss) in the critical row.

Keeper code change coupling into the match line
-----------------------------------------------

A falling ken_n couples about 0.45 V into the match line at code 7, which the precharge pfet restores within 0.5 ns.
The code must therefore change early in precharge. The logic launches the code at the falling clock edge, and the
critical row changes it 0.2 ns into precharge.

Clear of 16 rows at ff
----------------------

Write drivers of 2 um failed to clear 16 rows at once at ff, 85 C, where the cell pull-ups are strongest. They are now
4 um (3 um was the smallest that passed).

Late precharge at ss
--------------------

The first far-end detector was too weak and its pre path too skewed, so pre rose 3.3 ns after the falling clock edge
at ss. A 1 um detector gate and less skew bring this to 2.3 ns, with the falling-edge gap still at least 0.37 ns.

Bit-line precharge released late
--------------------------------

Driven from pre_n, the bit-line precharge released only 8 ps before the word line opened at ff. It is now driven from
an earlier stage of the pre_n chain, which releases it at least 0.21 ns before the replica word line starts to rise.

Bank operating point
--------------------

The operating point of the whole bank (6,878 MOSFETs with the SRAM halves set by .ic) had not converged after
10 minutes. The bank bench now starts the transient from the stored contents (uic) and lets every other node settle
in the first precharge phase, which ends 5 ns into the run, long before the logic leaves reset.

Run time with the logic in the loop
-----------------------------------

Any XSPICE device makes ngspice lower its truncation tolerance (trtol) from 7 to 1 for the whole circuit, which
doubled the bank's run time (132 s against 56 s for three cycles at ss). The bridges only switch at clock edges, so
the bank bench sets xtrtol to 7. Crossing times of eval, pre and the replica word line agreed within 25 ps and the
supply energies within 1.5% between the two settings.

Supply node named like the supply parameter
-------------------------------------------

In the first critical-row bench the rows' supply ports were tied to a top-level node named ``vdd``, the same name as
the corner's ``.param vdd``. ngspice turned the node into an undriven net, and the rows sat near 1.5 V, fed only
through the bit lines. The bench's supply node is now named ``supply``, and the bank bench names each supply group
(``vdd_phase``, ``vdd_sl`` and so on).

Bank run over signoff's default time limit
------------------------------------------

The first bank run at ss, started beside two other bank runs and two mismatch runs, had not finished after signoff's
default 30 minutes and gave no figure. A full bank run takes 29 to 31 minutes of transient. The bank bench now sets
its limit to 55 minutes, twice the projection from a three-cycle run at ss.

Stage margin at ff in the bank
------------------------------

The first stage_timer delayed T's miss through one inverter of L = 0.65 um and one of L = 0.15 um before the eval2
gate. critical_row gave a margin of 0.22 ns at ff, but the bank at ff (bank bench, schematic) gave 0.13 ns in the
calibration search at code 3, where T discharges against a stronger keeper and its miss rises slowly, so the first
inverter switches before miss reaches vdd/2. The second inverter is now 0.64/0.35 um (pfet) and 0.42/0.35 um (nfet),
which gives 0.36 ns at ff and 0.64 ns at ss in critical_row at the trimmed code.

Critical-row flags preset to their code
---------------------------------------

ngspice's ``vector(8)`` holds 0 to 7, not zeros, so a flag vector that an evaluation did not fill read as its own
index and counted as errors at codes that were never searched. Every vector of the critical-row bench is now
cleared to zero before the evaluations.

Cell state set by name on the extracted segment
-----------------------------------------------

The bank and critical-row benches preset every cell with ``.ic v(xrow0.xseg0.xc0.z)=...``, the schematic's
hierarchy. Once the segment was simulated as extracted, ngspice stopped on an ``.ic`` syntax error at the first line,
because the extracted segment is flat and the cell's node is the segment's own net ``xc0_z``. The netlist writer now
names the nodes of the extracted segment, so these benches run only on the drawn segment (``make layout`` first).

Keeper legs in two rows
-----------------------

The first drawn segment placed the seven keeper legs in two rows, the four legs of bit 2 below and the three others
above and mirrored, to keep the segment under 29 um wide. The codes then had no common centroid, and a vertical
gradient would have moved the code steps apart. The first release put the legs in one row in one orientation,
interleaved. The compact segment has two strips again, but every weight now has legs of both orientations, and each
weight's legs are centred on the middle of the strips.

Two solver threads per simulation
---------------------------------

critical_row, the cell bench and the bank bench did not set ``num_threads``, and ngspice ran two OpenMP threads for
each of them (36 s of CPU in 19 s for the segment bench), so five simulations in CI asked for ten threads on eight
cores. Every deck now sets ``num_threads=1``.

Bit lines pulled down by the search lines
-----------------------------------------

The first extracted bank run gave bitline_hold 1384 mV at ss against 1500 mV. The search lines ran on metal2 0.46 um
from the inner bit lines (blz_n and blo_n), with 0.42 fF of coupling in every row, and when a search line fell in
0.2 ns at the start of precharge it pulled its neighbour 230 mV down before the bit-line precharge pfet restored it.
The search lines now run on metal3, 0.5 um to the side of the bit lines, with 0.10 fF a row, and the lowest bit line
at ss is 1560 mV.

Segment row judged on undrawn fixtures
--------------------------------------

The first whole run of the segment configuration failed segment_flags although the bench found no error at any
corner, because the configuration listed sl_driver and word_sense, which the bench uses as its drivers and load, as
cells of the design, and they have no layout. The configuration now lists only tcam_cell and ml_segment, and the
deck includes the two fixtures from their schematics.

Bank data captured behind logic
-------------------------------

The first routed run of tcam_ctrl (the flow bench, on its extracted parasitics, 2026-12-21) missed setup by 0.87 ns
and hold by 0.80 ns at the slow corner. read_error reduced
16 bits of rd_z and rd_o, and host_match passed an enable multiplexer, ahead of their falling-edge flops, and the
constraints held match and read data only until the clock fell at the port, while the capture flops see that edge
about 1.2 ns later through the clock tree. tcam_ctrl now takes match, rd_z and rd_o straight into flops and decodes
them after, and the constraints take the bank's own window from the bank bench (extracted segment, final bank runs of
2026-12-21: flags settled by 4.43 ns at ss, read bits by 1.93 ns, both held at least 1.28 ns after the falling edge), which its rows flag_valid, read_valid,
output_hold and output_hold_ss now hold.

Model keeper fitted through the feedback pfet
---------------------------------------------

The first model fitted the unit leg to the whole keeper's current at codes 1, 2 and 4, as if the legs alone set it.
The feedback pfet compresses the codes (at tt and ml = 1.04 V the keeper carries 31, 51 and 77 uA at codes 1, 2
and 4, DC block runs of the model bench on the extracted segment, 2026-12-21), so the unit came out 32% low at code 1. A fit of a leg curve with two free terms passed that check, but it
also absorbed a bit 2 drawn at eight units and moved code 1 by only 11%. The model bench now holds kp with its own
source, measures the three leg groups alone against their drop and the feedback pfet alone against kp, ml and miss,
and takes the unit as the least-squares unit of the three groups under weights 1, 2 and 4 at every drop. The model's
keeper then agrees with the measured one within 0.1% at every code.

Model delay at ss with a constant match-line capacitance
--------------------------------------------------------

With one match-line capacitance fitted at code 0, the model's delay at ss (model bench against the word with the
extracted segment, 2026-12-21) fell 6 to 13% short of the transistors at
codes 2 and 3, and the error grew with the code. A falling ramp of the match line shows why: its large-signal
capacitance is 19.6 fF at 1.5 V and 12.6 fF at 0.57 V at ss, and a one-bit discharge against the keeper spends most
of its time low on the swing. The capacitance fit also took the coupling of the rising g node as match-line charge.
The model now takes the capacitance against ml from the ramp and fits the g coupling on its own.

Malformed deck lines skipped by ngspice
---------------------------------------

ngspice warns that a malformed instance line is ignored, runs the rest of the deck and exits with 0. The model bench
treats an ignored line, a fatal message and an aborted analysis as a failed run, as well as a non-zero exit.

Droop fit with the ripple and the leakage in one
------------------------------------------------

The first droop fit took the supply coupling and a quadratic leakage from one run with ripple, and gave a negative
leakage at every corner (-102 nA at tt and -490 nA at ff, model bench on the extracted segment, 2026-12-21), because
the match line of an all-X segment rises by about 17 mV as the search lines and the floating g nodes couple in, which
the quadratic took for a leakage and the sine for more coupling. The model bench now runs the segment twice, without
and with ripple, takes the net current from the first over 0.25 ns windows and the coupling from the difference of
the two, and the model's droop is 13.0 mV at tt and 17.8 mV at ff.

Calibration mapped to half adders
---------------------------------

The first flow run mapped the calibration's run search into the platform's half-adder cells, and code missed setup
by 5 ns at the slow corner (flow bench, 2026-12-21). flow/config.mk clears ADDER_MAP_FILE, and gives ABC the period
in picoseconds, which the flow would otherwise read as 10 ps from the SDC.

Device bypass in the bank bench
-------------------------------

The simulator's device bypass saved 7, 6 and 16% of the bank's transient at tt, ss and ff, but moved the rising-edge
gap at ss from 0.405 to 0.414 ns, 2.2%, where a setting changed for speed may move no bank figure by more than 1%
(bank runs of the whole run on two cores, 2026-12-21, against the whole run before). Bypass reuses a transistor's last
evaluation while its terminals move less than the tolerances, which shifts the earliest search line's crossing by a
few picoseconds. The bank bench runs without it, and its figures are those of the run before.

Whole run over 120 minutes on two cores
---------------------------------------

The whole run on two cores was stopped at 120 minutes with about 30 CPU-minutes left (2026-12-21, earlier machine).
The bank costs 61 to 62 CPU-minutes a corner there against a ceiling of 43, so the first two corners alone take an
hour, and critical_row still takes about 56 CPU-seconds a sample beside a bank run against 40. The same run on two
cores of a faster machine (AMD EPYC at 2.45 GHz, 2026-12-22) exited 0 in 77 minutes, with the bank at 32 to 35
CPU-minutes a corner and the same figures. The cause is the CPU time of the kit's transistor models on the machine;
no design or simulator change fixes it on the earlier machine. The record, and every lever tried, is in
doc/run_cost.rst.

Second access device out of line
--------------------------------

The compact cell was planned with each half's two access devices, storage nodes and pull-downs on one straight
strip. The step from the 0.64 um pull-down to the 0.42 um access device must sit 0.25 um from the pull-down gate
(poly.7) and 0.075 um from the access gate's end cap (poly.4), which made the strip 4.66 um long against a 4.5 um cell.
The second access device of each half now stands on a leg of diffusion below the z_n end, gated by the horizontal
word-line poly.

Cell tracks in a different order from the periphery
---------------------------------------------------

The periphery of the compact segment was first drawn for tracks ordered vss, vg, ml, pre and wl from the lower edge,
while the cell ended with vss, pre, wl, ml and vg, which put ml and vg through the keeper strips. The segment script now
stops with an error when the cell's order is not the one it is drawn for, and its devices below pre reach ml through
a lane of their own and a metal2 riser beside cell 0.

Mirrored rows too close at the vss edge
---------------------------------------

The first tile of the compact segment failed DRC only at the edge between the two rows that share vss: contact cuts
on the vss rail 0.085 um from the edge (mcon.2 between the mirrored cuts) and the via2 pad of the vdd line 0.135 um
from it (met3.2). The rail cuts now keep 0.095 um and the via2 pad 0.155 um from the edge. A segment alone cannot show
this, which is why the tile is a listed cell.

miss next to the mirrored row's miss
------------------------------------

In the compact segment, miss runs on local interconnect along the vss edge from the sense pfet to the sense nfet,
because every other li lane in the periphery is taken. The tile's extraction gives 0.288 fF from one row's miss to the
mirrored row's miss, against at most 0.1 fF. A reroute was drawn (the sense nfet's row reversed, miss on metal2 above
the devices under pre and ml kept on metal1), DRC- and LVS-clean with 0.075 fF. With it the segment bench aborted at
the first time step in every run at tt and ss ("Timestep too small; initial timepoint", on a bit-line source branch),
and the same deck without KLU finished with no errors. The cause was not found, so the reroute is not in the layout
and the coupling stays above its limit. The word lines of the same two rows couple 0.159 fF over two segments, also
above the limit, and were not reworked.

A compact cell with a heavier match line
----------------------------------------

The compact cell puts 1.67 fF on ml against 1.09 fF in the first drawing, 0.51 fF of it to vg, because both tracks lie
side by side above the pull-down strips and the match device reaches them through metal2 jumpers beside the inner bit
lines. Two other track orders were tried on the cell: ml at the bottom gave ml 1.01 fF and pre 1.71 fF, ml at the top
gave ml 1.84 fF. pre was kept light, so the segment's ml rose from 6.68 to 9.36 fF and vg from 6.16 to 7.98 fF, and
the search energy did not fall as the plan expected (doc/energy_attempts.rst, attempt 5).

Contact pads without enclosure
------------------------------

The first version of the shared painting procedures drew the metal1 pad of an mcon 0.17 um wide, the cut's own width,
so every pad failed met1.4 (0.03 um of enclosure on every side). The pad is now 0.23 by 0.29 um.

Dynamic write-data and word-line latches between accesses
---------------------------------------------------------

The write-data and word-line latches were first the dynamic input_latch, a pass gate and the charge on the store
inverter's gate. They open only in the precharge before an access, and the logic drives their inputs back to 0 at the
next falling edge, so a latch written to 1 stays closed over an input of 0 until the next access. The bank bench
searches within microseconds of its last write and never saw the stored node move. The latch hold bench
(benches/latch_hold.sp, 300 ms after the access, gmin, abstol and chgtol far below the leakage) showed it at tt: the
stored 1 crosses vdd/2 after about 86 ms and settles near 0.54 V, the store inverter and the driver input behind it
conduct on the way, and the bank after a write of a fully cared word draws up to 39.1 fJ/bit/search more (4.4 on
average over the 300 ms). At ff the node falls within 1 ms and the peak is 131 fJ/bit/search (144 with 1 us steps). A
latch holding 0 over an input of 0 walks up to the same 0.54 V at tt, where it draws about 0.1 uA, because the gate-
induced leakage of the off pass pfet outweighs the off pass nfet. Holding the inputs at the stored levels between
accesses, which was tried on the same bench, therefore leaves every latch that holds 0 near 0.54 V and still adds 0.23
fJ/bit/search at tt. The write-data and word-line latches are now input_latch_static, whose output drives the store
node back through a transmission gate while the latch is closed, and the bench gives at most 0.0008 fJ/bit/search and
0.0023 mV of drift at tt, ss, ff and the crossings. Their clocks switch only in accesses, so the feedback adds nothing
to a search. The key, care and control latches stay dynamic, because they reopen in every precharge.

Latch hold bench without an operating point at ss
-------------------------------------------------

The first latch hold deck set reltol to 1e-4 beside gmin of 1e-18. At ss and -40 C its operating point failed gmin
and source stepping and started from ngspice's transient fallback, which can leave a static latch unsettled. The
latches are opened and written before the hold, so no figure moved, but the deck now keeps reltol at its default,
where the operating point converges at every corner, and takes 10 us steps so that the fast decay at ff is still
followed.
