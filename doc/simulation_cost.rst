Simulation cost
===============

Every whole-macro bench simulates about 2,800 sg13_lv devices (1,536 of them in the array) with
Gear integration and the KLU solver. Device evaluation takes over 90% of the run (matrix load
92.5 s of 100 s in a two-access run with ``rusage``), about 7 to 8 us a device and iteration,
with about four Newton iterations a time point. A time point therefore costs about 100 to
120 ms of one core, three times the plan's estimate of 40 ms.

The benches start from a 10 ns supply ramp and run it, and the idle time up to 50 ns, at
reltol 1e-5. The supply source has a breakpoint every 0.25 ns up to 20 ns and every node carries
a 1 Tohm shunt, because the settling of all latches near 0.7 V otherwise ended some runs with
'timestep too small' (see the design failure notes). After 50 ns each deck sets its own reltol
for the accesses (``access_reltol``, read by ``option reltol`` before ``resume`` in
benches/macro_probe.sp), as the sections below explain.

Tolerance after the start-up
----------------------------

The test deck holds the trim search's 18 accesses (the far row's two words written, then both
read at codes 0 to 7) at tt, 0.9 V, 27 C on the schematic. It was run from a scratch folder with
the same netlists, stimulus and probe as the split_column bench. The machine was shared with up
to eight ngspice runs, so the times are longer than on an idle machine.

.. list-table::
   :header-rows: 1

   * - reltol after 50 ns
     - Accepted points
     - Rejected points
     - Analysis time
     - Bits
     - Splits against 1e-4
   * - 1e-4
     - 4,872
     - 1,884
     - 530 s
     - all read
     - reference
   * - 3e-4
     - 3,185
     - 1,034
     - 348 s
     - all read
     - codes 0 to 4 (70 to 179 mV) within 3.6%, codes 5 to 7 (38 mV and below) 4% to 28% low
   * - 1e-3
     - 2,020
     - 509
     - 302 s
     - all read
     - code 4 27% low (51.6 mV against 70.3 mV), clock-to-data 0.5 ns longer

The pattern bench reads only at code 0, where 3e-4 stays within 3%, so it would cut a pattern
run to about two thirds. That alone does not bring a run under 30 minutes, and it was not
checked at the slow and fast corners, so we kept 1e-4. A run with trtol 20 was stopped before
it finished. The first cut's trial of trtol 20 gave 20% fewer points and moved the split by 4%.

Measured runs
-------------

All runs are schematic runs on this machine (8 cores, one ngspice thread a run).

The first cut's pattern bench (128 accesses, a 10 ns period, from a supply ramp and with a
100 ns standby window after it) in its CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted time points
     - Points a cycle
     - Time points tried
     - Analysis time (one core)
   * - typ (tt, 1.2 V, 27 C)
     - 34,409
     - 269
     - 48,374
     - 4,218 s (70 min)
   * - slow (ss, 0.9 V, -40 C)
     - 28,935
     - 226
     - 41,428
     - 3,908 s (65 min)
   * - fast (ff, 1.32 V, 85 C)
     - 33,506
     - 262
     - 46,475
     - 4,054 s (68 min)

The revised macro's pattern bench at reltol 1e-4 (``signoff sim signoff/bowlatch.toml pattern
--corner typ``, ``slow`` and ``fast``, each run beside up to seven other ngspice runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted time points
     - Points a cycle
     - Time points tried
     - Analysis time (one core)
   * - typ (tt, 1.2 V, 27 C)
     - 37,306
     - 291
     - 52,402
     - 4,035 s (67 min)
   * - slow (ss, 0.9 V, -40 C)
     - 30,629
     - 239
     - 44,105
     - 3,610 s (60 min)
   * - fast (ff, 1.32 V, 85 C)
     - 35,538
     - 278
     - 49,182
     - 3,845 s (64 min)

The revised sense timing adds the replica wordline, the completion tree and the read-gate
drivers and drops the first cut's timer start and its copied driver. The 18-access search deck
at tt, 0.9 V took 4,872 accepted and 1,884 rejected points, about 270 accepted points an access,
which is the first cut's rate.

The trim bench at the slow corner (``signoff sim signoff/bowlatch.toml trim --corner slow``)
took 17.5 minutes of wall time: the search deck (18 accesses at 0.9 V, 27 C) 6,925 time points
and 708 s of analysis, and the measurement deck (7 accesses) 3,053 time points and 236 s. That
is over the aim of well under 10 minutes. Note that the trim bench runs twice at the typical and
fast corners, once at the corner's supply and once at 0.9 V for clock_to_data.

What we tried
-------------

===================================  =============================================================
Change                               Result
===================================  =============================================================
KLU in place of the default solver   7% faster, same figures
Device bypass on or off              no change (84.7 s against 83.6 s on the two-access run)
trtol 20                             20% fewer points, split moved by 4% (first cut), not taken
reltol 1e-3 from time zero           'timestep too small' in the supply ramp (first cut at slow,
                                     revised macro at tt, 0.9 V)
reltol 1e-3 after the start-up       2.4 times fewer points, splits off by up to 27%, not taken
reltol 3e-4 after the start-up       1.5 times fewer points, code-0 splits within 3%, small
                                     splits off by up to 28%, not taken
===================================  =============================================================

One pattern run is therefore still over the 30-minute bound for a single run on one core, and
stands in signoff/pending as pattern_runtime.

The CI run of the second cut
----------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-24 ended
SIGNOFF OPEN with exit 0 after 84 minutes of wall time on 8 cores. Two pattern runs of
``make corners`` (sf and fs) ran beside it on the same machine. The analysis times below are
ngspice's own figures from the run logs. The offset, snm and start-up benches print no
analysis time, so their share is the span of each run folder's files.

========================  ====  =================  ==============
Bench                     Runs  Time points a run  Core-minutes
========================  ====  =================  ==============
pattern                   3     44,105 to 52,402   215 (analysis)
trim                      6     search and read    106 (analysis)
offset                    40    two decks a run    about 45
snm                       300                      about 4
startup                   2                        under 1
slice (DRC, LVS, rows)    3                        under 2
========================  ====  =================  ==============

The total is about 370 core-minutes against the plan's 200. The pattern runs took 4,572 s at
typ, 4,095 s at slow and 4,224 s at fast, so each is more than twice the 30-minute bound, and
the trim bench, which runs at each corner's own supply and again at 0.9 V for clock_to_data,
is four times its line.

Tolerance of the accesses after the latch repair
------------------------------------------------

A read that moved with the tolerance came first from the access latch, which the start pulse
left near its balance point (see the design failure notes). With the latch repaired the
accesses start within 26 ps of each other even at 1e-3, and what still moves is the split
itself, for two reasons. The data line follows the bitline through read gates that are still
opening when SAE closes them, so the split is steep at the close, and at 0.9 V the slow edges
of the tracking chain come later at looser tolerances (chain node 14 at ss, 0.9 V, -40 C came
1.00 ns after the wordline at 1e-4, 1.07 ns at 3e-4 and 1.19 ns at 5e-4).

Each run below is a scratch deck of the far row's two words written and then read at the codes
shown, schematic, with the header's reltol of 1e-4 up to 50 ns and the value shown after it.
Every read of every run returned the right word. Splits are the two reads at each code, at
SAE_N's fall, in mV.

.. list-table::
   :header-rows: 1

   * - Point and codes
     - 1e-4
     - 3e-4
     - 5e-4
   * - tt, 0.9 V, 27 C, code 0
     - 175.7, 174.7
     - 179.3, 179.1
     -
   * - tt, 0.9 V, 27 C, code 4
     - 70.6, 70.5
     - 70.3, 70.7
     -
   * - tt, 0.9 V, 27 C, code 7
     - 2.74, 2.82
     - 2.30, 2.35
     -
   * - typ, code 0
     - 221.5, 221.0
     - 224.3, 222.9
     - 226.4, 225.8
   * - typ, code 4
     - 82.3, 82.8
     - 83.6, 82.2
     - 78.2, 78.9
   * - slow, code 0
     - 178.8, 180.2
     - 185.8, 187.1
     -
   * - fast, code 0
     - 236.7, 236.6
     - 239.9, 238.7
     - 240.1, 239.1
   * - fast, code 4
     - 87.6, 87.9
     - 85.0, 85.0
     - 85.9, 85.6

At slow, 3e-4 came within 3.9% here, but with the first form of the latch repair (a 1.5 um set
pull-up at 0.13 um, otherwise the same netlist) it gave 184.4 and 189.1 mV against 178.0 and
177.6 mV, 6.4% high, and 5e-4 gave 192.2 and 190.6 mV. With that netlist reltol 2e-4 gave
186.4 and 186.2 mV (4.8% over 1e-4) and trapezoidal integration at 1e-4 gave 180.0 and
185.2 mV. Both are too close to the 5% bound to take. A run at 3e-5 gave
174.5 mV for both reads, so the split converges from above and 1e-4 is itself 2% high there.

So each bench takes the loosest value that keeps its own figures within 5% of 1e-4 and reads
the same bits, and sets it in its deck as ``access_reltol``. The pattern bench reads only at
code 0 and takes 5e-4 above 1 V (typ and fast). The trim bench reports the split at the
chosen code (code 3 at every corner with the eight-stage timer) and takes 3e-4 above 1 V. Every 0.9 V point keeps 1e-4,
which covers the slow corner and all three search decks. The code-7 split moves by up to 17% at
3e-4, but the search only needs its bit, and every read at code 7 was right at both tolerances.

The table above was made with the fourteen-stage sense timer. With the eight-stage timer, where
the trim picks code 3, the same decks at typ and fast gave (codes 0 and 3, two reads each, mV):

.. list-table::
   :header-rows: 1

   * - Point and codes
     - 1e-4
     - 3e-4
     - 5e-4
   * - typ, code 0
     - 169.3, 168.9
     - 172.1, 173.9
     - 173.2, 173.2
   * - typ, code 3
     - 106.8, 107.2
     - 108.0, 107.5
     - 102.8, 103.3
   * - fast, code 0
     - 181.7, 181.1
     - 184.4, 184.1
     - 183.9, 182.4
   * - fast, code 3
     - 111.9, 112.6
     - 113.0, 113.1
     - 112.3, 112.0

The accepted time points of the eight-access deck at tt, 0.9 V came to 2,419 at 1e-4 and 1,654
at 3e-4, of the six-access deck at typ to 2,238, 1,575 and 1,352, and at fast to 2,157, 1,550
and 1,341, at 1e-4, 3e-4 and 5e-4. About 305 of them are the start-up in every deck.

Pattern tolerance at 0.9 V
--------------------------

The pattern bench runs at 0.9 V at the slow corner and, outside CI, at sf and fs, and there it
took 1e-4, so the slow run was the longest of CI. With the present netlist we ran the six-access
deck (the far row's two words written, then each read twice at code 0, schematic, from a scratch
folder with the project's netlists, stimulus and probe) at every 0.9 V point at 1e-4 and 2e-4.
Every read returned the right word at both values.

.. list-table::
   :header-rows: 1

   * - Point
     - Splits at 1e-4 (mV)
     - Splits at 2e-4 (mV)
     - Largest change
     - Accepted points, 1e-4 and 2e-4
   * - ss, 0.9 V, -40 C
     - 164.2, 163.9, 163.9, 164.0
     - 165.2, 165.1, 166.4, 164.5
     - 1.5%
     - 2,066 and 1,636
   * - tt, 0.9 V, 27 C
     - 163.1, 163.5, 163.4, 163.6
     - 165.5, 165.7, 165.7, 166.3
     - 1.7%
     - 2,059 and 1,656
   * - ff, 0.9 V, 85 C
     - 159.8, 159.7, 159.5, 159.8
     - 161.2, 161.4, 161.1, 161.1
     - 1.1%
     - 2,048 and 1,656
   * - sf, 0.9 V, -40 C
     - 148.3, 148.5, 148.5, 148.4
     - 149.0, 149.5, 149.7, 149.9
     - 1.0%
     - 2,132 and 1,729
   * - fs, 0.9 V, 85 C
     - 178.7, 178.3, 178.1, 178.1
     - 181.2, 181.0, 181.0, 181.0
     - 1.6%
     - 1,987 and 1,613

At ss, 3e-4 gave 168.4, 167.6 and 167.8 mV (2.5% high, 1,464 points) and 2e-4 with trtol 10
gave up to 2.5% high in 1,477 points. We took 2e-4, the value with every point under 2%, for the
pattern at 0.9 V. The analysis time of the slow deck fell from 229 s to 160 s. At typ, trtol 10
on top of 5e-4 saved only 6% of the analysis time, and it was not taken. These decks hold the
schematic slice; the check was not repeated with the extracted slice.

Fewer stages do not mean fewer points
-------------------------------------

We replaced the start pulse's six-stage and five-stage chains with one slow stage into a gate
capacitor each (five switching nodes a cycle in place of eleven, delays within 5% from slow to
fast). The six-access deck at tt, 0.9 V took 2,377 accepted points against 2,401 with the
chains, so the simulator's steps are set by the analog settling of the bitlines, data lines and
latches, not by the count of logic edges. The chains were kept.

Trim decks run once
-------------------

The trim bench runs at each corner's own point and again at 0.9 V for clock_to_data. The search
deck is the same at both points of a corner (0.9 V, 27 C on that corner's process), and at
slow the two points are the same simulation. benches/trim.py therefore keys each deck by its
lines without comments and the contents of every file it includes, runs a deck once, and lets
a later point of the same bench take its trace, waiting on a lock if the first is still
running. Its log says when a trace was taken over. Of the twelve decks of a CI run, three
searches and five measurement decks are simulated.


The CI run of the third cut
---------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-24 ended
SIGNOFF OPEN with exit 0 after 73 minutes of wall time on 8 cores, with nothing else running
for most of it. The analysis times are ngspice's own figures from the run logs; the offset,
snm and start-up benches print none, so their share is the span of their run folders.

========================  ====  ========================================  ==============
Bench                     Runs  Figures                                   Core-minutes
========================  ====  ========================================  ==============
pattern, typ (5e-4)       1     20,314 points, 149 a cycle, 2,645 s       44
pattern, slow (1e-4)      1     32,872 points, 242 a cycle, 3,935 s       66
pattern, fast (5e-4)      1     20,154 points, 148 a cycle, 2,487 s       41
trim                      8     three searches of 542 to 603 s, five      49
                                measurement decks of 198 to 277 s
offset                    40    two decks a run                           about 45
snm, startup, slice                                                       about 7
========================  ====  ========================================  ==============

The pattern now has 136 accesses (the address pass adds eight). The total is about 250
core-minutes against the plan's 200, down from about 370, and the slow corner's pattern run is
still 66 minutes of one core against 30, because that corner keeps reltol 1e-4. On a 2-core
machine CI would take about 125 minutes.

The CI run of the fourth cut
----------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-25 ended
SIGNOFF OPEN with exit 0 after 59 minutes of wall time on 8 cores. From this run on, the macro's
benches hold the extracted slice. The analysis times are ngspice's own figures from the run
logs, and the offset bench's share is the span of its 40 run folders.

========================  ====  ========================================  ==============
Bench                     Runs  Figures                                   Core-minutes
========================  ====  ========================================  ==============
pattern, typ (5e-4)       1     19,993 points, 147 a cycle, 2,246 s       37
pattern, slow (2e-4)      1     23,688 points, 174 a cycle, 2,626 s       44
pattern, fast (5e-4)      1     19,899 points, 146 a cycle, 2,191 s       37
trim                      8     three searches of 549 to 550 s, five      45
                                measurement decks of 180 to 242 s
offset                    40    two decks a run, each read waits for      about 71
                                the amplifier's completion
snm, startup, slice                                                       about 7
========================  ====  ========================================  ==============

The slow pattern run fell from 66 to 44 minutes with 2e-4 at 0.9 V. At typ, at the same 5e-4
as in the third cut, the extracted slice left the count of time points about where it was
(19,993 against 20,314). The total is about 240 core-minutes against the plan's 200, because
the offset bench now takes about 71 core-minutes where it took 45. On a 2-core machine CI would
take about 120 minutes, at the limit. Every pattern run is still over the 30-minute bound.

The CI run of the fifth cut
---------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-25 ended
SIGNOFF OPEN with exit 0 after 50 minutes of wall time on 8 cores, with 226 minutes of user CPU
time for the whole run. This cut adds the model bench, the taps bench, the engine's logic bench
and its flow, two faults on them, and takes the offset bisection down from 12 steps to 10. The
analysis times are ngspice's own figures, and the offset, taps and flow shares are the spans of
their run folders.

========================  ====  ========================================  ==============
Bench                     Runs  Figures                                   Core-minutes
========================  ====  ========================================  ==============
pattern, typ (5e-4)       1     2,013 s of analysis                       34
pattern, slow (2e-4)      1     2,350 s                                   39
pattern, fast (5e-4)      1     1,907 s                                   32
trim                      8     three searches of 455 to 460 s, five      39
                                measurement decks of 160 to 237 s
offset                    40    two decks a run, ten bisection steps      about 49
model                     3     block decks 4.2 to 6.6 min and the        30
                                macro 4.5 to 5.6 min a corner
taps                      3     front end and sense timer                 about 3
faults                    4     taps at three corners, trim_logic         about 4
trim_flow                 1     3.2 minutes on two threads                about 6
snm, startup, slice,                                                      about 10
trim_logic, unit tests
========================  ====  ========================================  ==============

The total is about 230 core-minutes against the plan's 200 (the user time of 226 minutes
agrees). The model bench alone is three times its budget of 10, since its macro run reads at
every code at the corner's own point and its generator runs four block decks. On a 2-core
machine this CI would take about 115 to 120 minutes, at CI's limit.

