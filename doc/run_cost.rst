Run cost
========

A whole sign-off run is dominated by transistor simulation, and every ngspice run uses one thread. The design
machines may have only two cores and 24 GB, and CI has 120 minutes. The plan's budget, in CPU time of one run as the
kernel accounts it, is:

.. list-table::
   :header-rows: 1

   * - Run
     - Count in a whole run
     - Budget each
   * - bank bench
     - 3 corners
     - at most 43 CPU-minutes, aim 35, 5.6 GB
   * - critical_row
     - 80 mismatch samples and 3 plain runs
     - 40 CPU-seconds
   * - model bench
     - 3 corners
     - 3 CPU-minutes
   * - planted faults
     - 4
     - 10 CPU-minutes together
   * - segment bench, DRC, LVS, extraction
     - 3 corners
     - 3 CPU-minutes together
   * - logic bench and flow
     - 1
     - 8 CPU-minutes
   * - whole run
     -
     - about 214 CPU-minutes

On two cores the bank runs set the wall time. Two corners run side by side and the third beside everything else, so a
bank of 43 CPU-minutes gives about 43 + (43 + 85) / 2 = 107 minutes plus the build. signoff starts the bank runs
first (the two-core run below started tt and ss before anything else), and signoff/tcam.toml lists the bank first.

``make test`` gives signoff a job count from the machine: one simulation a core, and no more than the free memory
(MemAvailable) holds with the three bank runs at 5.6 GB and every other run under 1.5 GB. It gives 2 on a two-core
machine of 24 GB and 7 on eight cores with 24 GB free. ``make test JOBS=N`` overrides it.

Measuring
---------

CPU time and peak memory per process come from the kernel's process accounting (``accton``, read with
``dump-acct``), grouped by the process tree under each signoff run. ngspice's own record (``rusage``) gives the same
CPU time for a deck run, less the netlist expansion. CPU time on a loaded machine is not the CPU time alone: the runs
share the memory bandwidth, and a critical_row sample took 60 CPU-seconds alone but 83 to 124 beside seven other
simulations. The figures below say which they are.

Before the cuts
---------------

The reference is the whole ``signoff run signoff/tcam.toml -j 5`` of 2026-12-21 on an eight-core machine, with the
design as it stood, and other simulations beside it for most of its 97 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-minutes
     - Peak memory
   * - bank at tt, ss, ff
     - 62.1, 62.1, 60.7 (184.9 together)
     - 5.6 GB each
   * - critical_row, 80 samples and 3 plain runs
     - 1.4 to 2.1 a run, 144.9 together
     - 1.0 GB
   * - model bench at tt, ss, ff
     - 6.5 to 7.9 a corner, 21.8 together
     - 0.4 GB
   * - planted faults (two on model_delay at three corners each, one on logic_bench)
     - 41.3
     - 0.4 GB
   * - flow
     - 8.6
     - 1.1 GB
   * - cell and logic benches
     - under 0.2
     -
   * - ml_segment configuration (DRC, LVS, extraction, segment bench, layout fault)
     - 2.2
     - 0.7 GB
   * - whole run
     - 405
     -

The bank alone on an idle machine took 58.5 CPU-minutes in an earlier measurement, so about 5% of the figures above
is the load.

Bank bench
----------

ngspice's full record (``rusage all``) of the first 250 ns of the bank at tt (25 of the 85 cycles, same deck, scratch
runs of 2026-12-21) shows where the time goes:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - netlist parsing and subcircuit expansion
     - 100 to 170 s, every run, for the kit's models of 7,580 transistors
   * - circuit equations
     - 40,926, about five internal nodes for every transistor of the kit's model
   * - time points
     - 2,815, of which 578 (21%) were rejected by the truncation-error test
   * - Newton iterations
     - 12,981, 4.6 a time point, none of them at the iteration limit
   * - device load
     - 70% of the transient (53 to 60 ms an iteration)
   * - matrix factor and solve
     - 18% of the transient
   * - truncation-error test
     - 6% of the transient

The time is the device load of 7,580 transistors in every iteration, and the circuit is as large as it is. The deck
already runs one thread, saves only what the measurement reads and uses KLU. Levers tried, each on the same 250 ns run
at tt, the first three side by side on the same machine:

.. list-table::
   :header-rows: 1

   * - Lever
     - Transient CPU
     - Effect
     - Kept
   * - none (reference)
     - 1097 s
     -
     -
   * - device bypass (``.options bypass=1``)
     - 988 s (-10%); 852 s against 984 s in a second pair (-13%)
     - device load -16 to -19%; over these 25 cycles the gaps and the stage margin moved by under 0.1%
     - tried on the whole run, below
   * - iteration limit 30 in place of 10 (``itl4``)
     - no change
     - the same iterations, time points and waveforms, because no time point reached the limit
     - no
   * - a longer largest step (2 ns in place of 500 ps)
     - not run
     - 149 of the 2,236 accepted steps sat at 500 ps, so at most about 5% of the time points could go
     - no

Device bypass was then run on the whole bank at every corner, in the whole run on two cores below. It cut the
transient to 3,411, 3,420 and 3,003 s at tt, ss and ff, from 3,668, 3,656 and 3,567 s in the run before the cuts
(7, 6 and 16%). At tt it took 10,356 time points, 2,135
of them rejected, and 49,386 Newton iterations. Every figure stayed within 1% of the run before except these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - With bypass
     - Change
   * - rising-edge gap (ns)
     - ss
     - 0.4047
     - 0.4137
     - +2.2%
   * - SRAM group's energy (pJ)
     - tt, ss, ff
     - 0.00026, -0.00005, 0.00064
     - -0.00063, -0.00147, 0.00087
     - below 0.002 pJ in magnitude

The largest of the other changes were the flags' settling at ss (+0.67%), the droop at ss (-0.60%), the periphery
group's energy (-0.38% at ss) and the search time at ss (+0.37%). Flags, words, codes and windows were identical.

The SRAM group's energy is the leakage of idle latches and lies within 0.002 pJ of zero at every corner. The
rising-edge gap at ss moved by more than 1%, so bypass was taken out again. The bank deck is the deck of the run
before the cuts, with ngspice's whole record (``rusage all``) added, so its figures are those of that run.

Two more settings were tried later on the same 250 ns run at tt, side by side with a new reference (2026-12-22):

.. list-table::
   :header-rows: 1

   * - Lever
     - Transient CPU
     - Time points, of them rejected
     - Kept
   * - none (reference)
     - 1155 s
     - 2,815, 578
     -
   * - truncation-error tolerance 14 in place of 7 (``set xtrtol=14``)
     - 914 s (-21%)
     - 2,045, 298
     - tried on the whole run, below
   * - Gear integration (``.options method=gear``)
     - stopped at 1455 CPU-seconds, beyond the reference's whole run
     -
     - no

The tolerance of 14 was then run on the whole bank at tt, ss and ff, three runs side by side on an otherwise idle
machine. It took 52.0, 51.7 and 52.9 CPU-minutes (transient 3,065, 3,047 and 3,115 s, from 3,681, 3,820 and 3,642 s
in the CI run of 46fa156), still above the ceiling of 43. Flags, words, codes and windows were identical, but many
figures moved by more than 1% against that CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - search time
     - +2.1%
     - +3.3%
     - +3.0%
   * - droop
     - -15.3%
     - -0.1%
     - -9.4%
   * - stage margin
     - +0.1%
     - -8.3%
     - +5.6%
   * - flags settled
     - +1.9%
     - +3.4%
     - +2.2%
   * - output hold
     - +1.3%
     - +4.4%
     - +1.1%
   * - rising-edge gap
     - -1.6%
     - -3.3%
     - +0.2%
   * - falling-edge gap
     - +2.2%
     - -0.1%
     - -3.7%
   * - energy
     - +0.6%
     - 0.0%
     - +1.0%

So the tolerance stays at 7.

The other way, a tolerance of 3 (``set xtrtol=3``) shows how far the figures at 7 are from a tighter solution. The
whole bank, with the extracted segment, ran at tt and ss, two runs side by side on the later machine (2026-12-22), against the eight-core CI run
of 874906b on the same machine. It took 15,902 time points (4,055 rejected) and 68,143 Newton iterations at tt,
against 10,359 and 49,400, and 23% more transient time. Flags, words, codes and windows were identical:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, at 7
     - tt, at 3
     - ss, at 7
     - ss, at 3
   * - search time (ns)
     - 2.501
     - 2.473 (-1.1%)
     - 3.718
     - 3.696 (-0.6%)
   * - energy (fJ/bit/search)
     - 40.92
     - 40.81 (-0.3%)
     - 31.95
     - 31.96 (0.0%)
   * - droop (mV)
     - 104.3
     - 104.7 (+0.4%)
     - 72.0
     - 74.0 (+2.8%)
   * - stage margin (ns)
     - 0.434
     - 0.432 (-0.4%)
     - 0.597
     - 0.615 (+3.1%)
   * - flags settled (ns)
     - 3.003
     - 2.969 (-1.1%)
     - 4.428
     - 4.404 (-0.5%)
   * - output hold (ns)
     - 1.672
     - 1.632 (-2.4%)
     - 2.522
     - 2.533 (+0.4%)
   * - rising-edge gap (ns)
     - 0.227
     - 0.240 (+5.9%)
     - 0.405
     - 0.417 (+3.1%)
   * - falling-edge gap (ns)
     - 0.507
     - 0.498 (-1.8%)
     - 0.805
     - 0.813 (+0.9%)

So the energy at the sign-off tolerance lies within 0.3% of the tighter solution, and the search time within 1.1%,
while the edge gaps, the droop at ss and the output hold at tt carry a step error of 2 to 6%. Every one of those keeps
its row with a margin larger than that: the gaps are held above 0, the stage margin above 0.2 ns, the droop at ff
below 300 mV (128 mV in that CI run; ff was not run at 3) and the output hold above 1.1 ns, and at ss above 2.4 ns.
The sign-off deck keeps the tolerance of 7, whose figures the release was judged on.

The bank therefore stays at 61 to 62 CPU-minutes a corner on the earlier machine, above the plan's ceiling of 43,
and keeps a whole run on two cores there over 120 minutes. This is a two-core failure of the run budget on that
machine; on the later machine the same deck takes 32 to 35 CPU-minutes (Whole runs on the later machine, below). Its time is the model load of 7,580 of the
kit's transistors, with their internal nodes, in about 49,000 Newton iterations, and no simulator setting tried here
cuts those without moving a figure.

critical_row
------------

With ``rusage all`` at tt, a sample of the earlier deck spent 44.6 CPU-seconds in its 12 transients (about 86 time
points and 300 Newton iterations each) and about 35 CPU-seconds in the operating points before them. Each operating
point took 29 to 57 iterations, at 55 to 95 ms an iteration against 9 ms in the transient, because ngspice scans the
whole matrix for every ``.ic`` node in every iteration of an operating point. The levers, each measured at tt on top of
those kept before it:

.. list-table::
   :header-rows: 1

   * - Lever
     - CPU-seconds
     - Effect on the figures
     - Kept
   * - device bypass
     - 88.0 against 83.9
     - none
     - no
   * - ``.ic`` on z and o alone, the latch setting the complements
     - 74.8 against 93.0
     - none
     - replaced by the hold sources below
   * - precharge cut to 0.3 ns, keeper code applied in the operating point
     - 68.4 against 74.8
     - within 1e-5
     - yes
   * - largest step 200 ps
     - 68.8 against 68.4
     - segment-0 delay +1.4%
     - no
   * - stored trits held by sources that conduct only at time 0, in place of ``.ic``
     - 60.1 against 68.4
     - none
     - yes
   * - pre falling at time 0
     - 59.4 against 60.9
     - stage margin +0.9%, more time points
     - no
   * - both one-bit mismatches in one evaluation on two table rows
     - 61.8 against 60.9
     - segment-0 delay -1.0%, 1.27 GB in place of 1.04 GB
     - no
   * - one mismatch search for both counts when the trim chooses the default code
     - none in these runs, every sample trimmed to code 1
     - none
     - yes

The plain figures at tt, ss and ff and every figure of the 40 samples at ss and at ff stayed within 2e-5 of the
earlier deck. Beside six or seven other simulations a sample took 60 CPU-seconds in place of 112. Alone, a plain run
at tt takes 46.6 CPU-seconds: 5 in parsing, 5.5 in the operating points and 34.6 in the transients, whose 867
accepted time points (72 an evaluation, most at the 100 ps step that the delays need) take 3,027 Newton iterations.
In the two-core run below the samples took 45 to 71 CPU-seconds a run, 56 on average over 72 runs, beside a bank run.

A later profile of the final deck (plain run at tt, ``rusage`` after every analysis, 2026-12-21) gave 5.0 s of
subcircuit expansion and 2.1 s of parsing, then 3.0 to 4.2 s for each of the 12 evaluations, of which 0.4 to 0.5 s
is the operating point. An evaluation takes 72 time points and about 270 Newton iterations at 11 ms an iteration,
8 us a transistor. The expansion is short only because the start-up file sets ``ngbehavior=hsa``, which drops the
unused model bins of each instance: without it the same deck spent 45 s in expansion. Three more levers were run on
the final deck, each at tt, ss and ff beside the others on an eight-core machine:

.. list-table::
   :header-rows: 1

   * - Lever
     - CPU-seconds at tt
     - Effect on the figures
     - Kept
   * - largest step 200 ps in place of 100 ps
     - 53.9 against 61.2
     - segment-0 delay -6.0% at tt and -7.5% at ff, stage-2 delay +3.6% at tt
     - no
   * - largest step 400 ps
     - 50.4 against 61.2
     - search time at the trimmed code +5.4% at ss, segment-0 delay -9.5% at ss
     - no
   * - stored trits held by switches that open after time 0, in place of the behavioural sources
     - 59.9 against 61.2, within the spread of the machine
     - none
     - no

At the 100 ps step the delays have converged: at ss a 50 ps step moved every delay by at most 0.16% and a 25 ps step
by at most 0.35% (segment-0 1.1807 and 1.1844 against 1.1803 ns, stage-2 3.3432 and 3.3438 against 3.3379 ns, search
time at the trimmed code 3.5703 and 3.5691 against 3.5648 ns). The
transient time is therefore the model load of 1,405 transistors at the step that the delays need, and the two levers
left, fewer evaluations on more table rows and several codes in one transient, change the search-line load or the
state that each evaluation starts from. critical_row stays above its budget of 40 CPU-seconds a sample on the
earlier machine; on the later machine its runs took 22.0 to 40.5 CPU-seconds (below).

Model bench
-----------

The model bench spent its time in the DC sweeps and in the fixture. With ``ngbehavior=hsa``, which the sign-off
start-up file sets, ngspice solves every point of a DC sweep as a new operating point, about 20 Newton iterations a
point against 3 when a point starts from the one before. The bench therefore sweeps the feedback pfet on a grid of
0.05 vdd in kp and ml, at miss levels of 0 to 0.5 vdd in steps of 0.1 vdd and at vdd (a discharge ends when miss
reaches vdd/2), and carries the table onto the model's grid of 0.02 vdd by bilinear interpolation. Each mismatch
sample sweeps only what its margins use, the match current at full g and the keeper at code 0 and at the trimmed
code. The fixture's 16 transients run with a 25 ps step.

.. list-table::
   :header-rows: 1

   * - Part, CPU seconds at tt
     - Before the cuts
     - After
   * - match deck, 14 DC sweeps
     - 10.3
     - 11.9
   * - keeper deck, leg groups and feedback pfet
     - 150.9
     - 29.4
   * - six block transients (ramp, segment 0, T, stage 2, droop, ripple)
     - 12.0
     - 13.1
   * - fixture, 16 transients of one word
     - 115.3
     - 69.3
   * - 8 mismatch samples
     - 79.8
     - 25.2
   * - fits and model in Python
     - 12.4
     - 10.1

The parts are the CPU time of each ngspice run and of the bench's own process, in one run at tt on 2026-12-21,
beside other simulations. The whole ``signoff sim`` took 5.8, 7.6 and 5.7 CPU-minutes at tt, ss and ff before the
cuts and 2.4, 2.4 and 1.8 after.
Against the bench before the cuts (a 0.02 vdd grid at nine miss levels, the whole match deck for every sample and a
10 ps step), the model's delays moved by at most 0.13%, the transistors' by at most 0.35%, the delay error by at most
0.14 points and every other figure by at most 0.02%. Leaving out the miss levels 0.1 and 0.3 vdd moved the ff delays
at code 3 by 2.1%, and a grid of 0.1 vdd moved them by 0.5%, so neither was kept.

Planted faults
--------------

A fault reruns its row at every corner of the row. Both circuit faults therefore aim at model_delay_tt, the model's
delay error held at tt alone, and the logic fault at logic_bench. Before, each circuit fault reran the model bench at
three corners. keeper_bit2_eight_units cost 2.1 CPU-minutes with the layout rebuilt and code_bits_swapped 2.3, each
at tt alone (2026-12-21).

Whole run on two cores, earlier machine
---------------------------------------

Every run above was made on the earlier machine, an eight-core machine used until 03:40 UTC on 2026-12-22.
``taskset -c 0,1 bash .ci/run`` ran on a clean clone of 9b57e0d with an empty HOME on 2026-12-21, with
``make test`` choosing two simulations at once. It was stopped at 120 minutes, as CI would stop it.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - CPU-minutes
   * - install, build, generated netlists, unit tests
     - 0.3 minutes
     -
   * - ml_segment configuration (SIGNOFF PASS)
     - 1.3 minutes
     - 1.9
   * - bank at tt and ss, side by side, with device bypass
     - 58 minutes
     - 57.5 and 57.3
   * - bank at ff with device bypass, beside critical_row
     - 51 minutes
     - 51.3
   * - critical_row, 72 of 83 runs, beside the bank and then two at a time
     - until the stop
     - 67.2 (45 to 71 a run)
   * - left at the stop: 11 critical_row runs, cell, model, logic and flow benches, planted faults, datasheet
     -
     - about 30

The machine's memory in use peaked at 17.0 GB, of which 5.6 GB was the bank run at fast and cold on other cores
until 19:55, so the run's own peak was its two bank runs, about 11.2 GB. Device bypass was taken out after this run
(Bank bench, above), which adds 5, 5 and 9 CPU-minutes to the three bank corners. A whole run on two cores then comes
to about 2 + 62 + (62 + 99) / 2, about 145 minutes, where 99 CPU-minutes is everything but the banks. At the bank's
ceiling of 43 CPU-minutes the same sum is about 116 minutes, so the bank alone keeps the run over CI's 120.

Whole runs on the later machine
-------------------------------

The later machine is an eight-core AMD EPYC at 2.45 GHz, used from 03:40 UTC on 2026-12-22. Two whole CI runs were
made on it, each on a clean clone of 874906b with an empty HOME and nothing else running: first on all eight cores
(``make test`` chose seven simulations at once), then on two (``taskset -c 0,1 bash .ci/run``, two at once). The
bench figures of both are equal to those of the CI run of 46fa156 on the earlier machine: the datasheet generated
from each differs from the committed one only in the dates of its runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Eight cores
     - Two cores
   * - wall time of ``.ci/run``
     - 42 minutes
     - 77 minutes
   * - CPU time of ``.ci/run`` (user and system)
     - 186.4 minutes
     - 152.5 minutes
   * - peak memory in use on the machine
     - 21.0 GB
     - 11.5 GB
   * - exit status, verdicts
     - 0; ml_segment SIGNOFF PASS; tcam SIGNOFF OPEN, energy pending; faults 3 of 3
     - the same

CPU time by bench in the two-core run, from the kernel's process accounting, grouped by the process tree under the
signoff run:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-minutes
     - Budget each
   * - bank at tt, ss, ff
     - 31.8, 32.6, 35.1
     - 43, aim 35
   * - critical_row, 83 runs
     - 22.0 to 40.5 CPU-seconds a run, 30.8 on average, 42.6 together; only ff sample 16 above 40
     - 40 CPU-seconds
   * - model bench at tt, ss, ff
     - 0.93, 0.97, 0.86
     - 3
   * - planted faults (two model benches at tt, the layout rebuilt, the logic bench)
     - 2.0 together
     - 10 together
   * - flow
     - 3.8
     - 8 with the logic bench
   * - build, unit tests and the ml_segment configuration
     - under 0.6
     - 3
   * - whole run
     - 152.5
     - about 214

The bank ran the same deck to the same solution on both machines: at tt 10,359 time points (2,146 rejected) and
49,400 Newton iterations in both runs on the later machine. Its transient at tt took 1,874 s on two cores, of which
1,356 s was device load (27 ms an iteration, against 53 to 60 ms on the earlier machine in the 250 ns profile) and
273 s matrix factoring; the expansion and parsing took 44 s. In the eight-core run, beside six other simulations,
the transient at tt, ss and ff took 2,299, 2,361 and 2,333 s.

So on the later machine the bank meets its ceiling of 43 CPU-minutes at every corner and its aim of 35 at tt and ss,
and the whole run on two cores ends in 77 minutes, inside CI's 120 and the plan's aim of 100. On the earlier machine
the bank took 1.7 to 1.9 times the CPU time, and the run on two cores would take about 145 minutes. The CPU time
of a run is the machine's as much as the circuit's, so the two-core figure holds for design machines as fast as the
later one; a machine as slow as the earlier one needs the bank cut by about a third, for which no simulator setting
was found that keeps the figures within 1% (Bank bench, above).
