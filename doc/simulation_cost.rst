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


The offset bench
----------------

The offset bench searches each well tie's flip in its own ngspice run, and each step of the
search is one transient of four accesses (a read of 0, the rising trial, a read of 1 and the
falling trial, 53.5 ns). Ten steps a tie make 20 transients a sample and 800 for CI's 40
samples. Every run below holds the drawn slice, extracted, at tt, 0.9 V and 27 C, on the seeds
of CI's 40 samples, and was run on 2026-12-25 with two ngspice runs at a time on a machine that
other runs shared. The reference is the present bench (``signoff sim signoff/bowlatch.toml
offset --corner typ --out build/sim/offset_base -j 2``), whose minutes are the spans of its run
folders.

==========================  ==============================================================
Figure                      Present bench (build/sim/offset_base)
==========================  ==============================================================
offset_sigma                4.3213 mV
offset_sigma_tied           4.9491 mV
Ratio                       0.8731
Mean                        -3.419 mV
Transients                  807 (ten steps a tie and seven reruns with longer phases)
Core-minutes                53.2 (80 s a sample), against about 49 in CI's fifth cut
==========================  ==============================================================

Cost of one transient
~~~~~~~~~~~~~~~~~~~~~

One step's transient of sample 1's body-biased run, with both trials 0.03 mV above their
flips, was run on its own with the settings below (``rusage all``):

============================  ========  ========  ==========  ==============
Setting                       Accepted  Rejected  Iterations  Analysis time
============================  ========  ========  ==========  ==============
reltol 1e-4, steps to 50 ps   1,433     173       5,311       3.30 s
reltol 1e-4, steps to 400 ps  911       274       4,535       2.92 s
reltol 1e-4, steps to 1 ns    888       281       4,496       2.82 s
reltol 3e-4, steps to 1 ns    624       151       3,138       2.55 s
reltol 1e-3, steps to 1 ns    472       63        2,520       1.58 s
============================  ========  ========  ==========  ==============

The transient card gives no step limit, so ngspice takes its print step of 50 ps as the
limit. That limit alone makes 1,070 points over the 53.5 ns, and most of the 1,433 sit on it
in the quiet part of each phase. Those points take one or two iterations each, so a limit of
1 ns saves 15% of the iterations and not the third that the count of points suggests. The work
is in the edges of the access and the latch's decision.

Longer steps and a looser tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With steps of up to 1 ns and reltol 1e-3 set after each reset (``build/sim/offset_loose``),
24 of the 40 samples failed with 'timestep too small' at node SET_N, each at the end of a
trial's access, where the access latch resets and the previous step was long. The 16 samples
that finished moved by up to 0.47 mV from the present bench. On six of the failed samples,
reltol 3e-4 with the same steps still hit 'timestep too small' in two body-biased runs. Neither
was taken.

With steps of up to 1 ns at the header's reltol of 1e-4 and the guess below
(``build/sim/offset_guided``), a sample took 58.9 s against 81.0 s on the present bench for
the 24 samples that finished, and every offset stayed within 0.14 mV. The tied run of sample
13 failed with 'timestep too small' at SET_N at 22.3 ns, at the end of the rising trial's
access, so we stopped the run after 27 samples and kept the limit of 50 ps, with which no
run has failed there (CI's fifth cut, the 132 seeds of ``make mc`` and the present bench
above).

An early decision to interpolate on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Plain bisection ignores how clearly a trial read. We looked for an analog measure of the
decision that a search could interpolate on, on sample 1's body-biased run with each trial set
a known distance from the flips that the present bench found (1.82 mV rising, 1.46 mV falling).
OUT - OUTB 0.8 ns after SAE_N fires is close to linear over several mV, about 13 mV of output
for 1 mV of split, but it changes sign away from the read:

================  ===================  ===========  ===================  ===========
Trial from flip   OUT - OUTB, rising   Read         OUT - OUTB, falling  Read
================  ===================  ===========  ===================  ===========
-1 mV             -6.7 mV              0            -15.0 mV             0
-0.3 mV           2.3 mV               0            -6.0 mV              0
-0.1 mV           4.9 mV               0            -3.4 mV              0
-0.03 mV          5.8 mV               1            -2.5 mV              1
+0.03 mV          6.5 mV               1            -1.7 mV              1
+0.3 mV           10.0 mV              1            1.7 mV               1
+1 mV             18.9 mV              1            10.7 mV              1
================  ===================  ===========  ===================  ===========

At the moment RESOLVED rises the rising trial 0.1 mV below its flip still has OUT 28 mV above
OUTB, and still reads 0. Near balance OUT and OUTB rise together to about 0.44 V, the
completion tree fires, and Q is set by the race between the output latch and the rising SAE_N
(the open item sense_completion_bound). So the amplifier's own outputs cross 0.2 to 0.5 mV
from the flip of Q, on opposite sides for the two searches, and a search that interpolates on
them lands that far from its flip.

A search that may never take more steps than bisection must keep each trial within reach -
width / 2 of the window's middle, where reach is 0.06 mV times two to the power of the steps
left (the projection of the ITP method with no extra steps). Ten steps of bisection over 120 mV
leave 0.117 mV against the 0.12 mV allowed, so the first trials may move only 1.44 mV from the
middle, and a search can leave bisection's path only once its window is a few mV wide. We
played that search in a few lines of Python on 4,000 flips drawn like CI's (mean -3.4 mV, sigma
4.3 mV), each search trying the point a set distance either side of its guess. A guess 0.3 to
0.5 mV off the flip saved at best 0.3 to 0.7 of a step out of ten, and a guess within 0.08 mV
rms about two. We did not build the interpolation.

The tied run's guess
~~~~~~~~~~~~~~~~~~~~

The tied run follows the body-biased run on the same draw, and its flips are close to 1.15
times the body-biased ones. Over the present bench's 40 samples the rising flips fit at 1.146
times with 0.084 mV rms left over (0.21 mV at most), and the falling flips alike. The tied run
therefore gets both flips times 1.15 as its guess, and each of its searches tries the point
0.1 mV either side of the guess that lies nearer its window's middle, within the bound above.
Once both windows are down to 0.12 mV the run stops. The body-biased run has no guess and
bisects as before. The tied run cannot take more than ten steps, and its window ends at 0.12 mV
or less, as before.

The run with the tied run's guess (``signoff sim signoff/bowlatch.toml offset --corner typ
--out build/sim/offset_tied_guess -j 2``, extracted slice) against the present bench, on the
same 40 draws:

========================  ==================  ==================
Figure                    Present bench       Tied run's guess
========================  ==================  ==================
offset_sigma              4.3213 mV           4.3213 mV
offset_sigma_tied         4.9491 mV           4.9500 mV
Ratio                     0.8731              0.8730
Transients, body-biased   402                 402
Transients, tied          405                 322 (7 to 11 a run)
Core-minutes (spans)      53.2                47.4
User time of the run      53.2 min            47.4 min
========================  ==================  ==================

The body-biased runs are the same simulations as before and gave the same offset on every
sample. The tied offsets moved by 0.029 mV rms and 0.068 mV at most, inside the half window of
0.06 mV on either side that both searches allow, and the tied sigma by 0.001 mV. The transients
include the reruns with longer phases, two in the body-biased runs and five in the tied runs of
each. The tied run saves 10% of the bench, about 5 core-minutes of CI's 49.

Start-up of the whole-macro decks
---------------------------------

Every whole-macro deck runs the supply ramp and the idle time up to 50 ns at reltol 1e-5
(benches/macro_probe.sp). We ran the trim bench at typ (``signoff sim signoff/bowlatch.toml
trim --corner typ --out build/sim/trim_typ``, extracted slice) and then its two decks again
from scratch folders, with the tight tolerance ending at 25 ns instead of 50 ns and the rusage
printed at that point. The run itself gave CI's figures (code 2, split_mv 84.77, ctd_ns 2.5013,
ctd_code0_ns 2.5528).

==============================  ==================  ==================
Deck                            Start-up to 50 ns   Start-up to 25 ns
==============================  ==================  ==================
Search, tt, 0.9 V, 27 C         7,251 points,       7,252 points,
                                447.5 s             456.4 s
Measurement, typ                2,479 points,       2,479 points,
                                149.4 s             155.0 s
==============================  ==================  ==================

Both decks read the same bits at both settings. The measurement deck gave the same split,
clock-to-data and clock-to-data at code 0 to the last digit. The search deck's splits at codes
0 to 5 moved by 1.8% at most, except one read at code 5 (26.1 mV against 27.3 mV, 4.6%), and
those at codes 6 and 7, which are 7 mV and below, by 0.2 mV at most. The time did not move,
since the idle stretch costs as little at the access tolerance as at 1e-5. The start-up up to 25 ns took 524 points and 25 s of the search deck and 530 points and
26 s of the measurement deck, so it is about a sixth of a short deck, and it lies in the ramp
and the settling of the latches up to 20 ns, which is where the looser tolerances failed
before. We kept 50 ns.

Decks run twice
---------------

The trim bench already runs each distinct deck once. The model bench's macro reads once at
each code, and the comparison uses every read. The taps bench runs the model generator's
front-end and sense-timer decks, which the model bench's generator runs again at the same
three corners, about 1 core-minute a corner. Each bench runs in its own folder, so that time
can go only if one bench stops running those decks, and we left both as they are.

Where CI stands
---------------

Of the levers measured here, only the tied run's guess was taken, and it saves about
5 core-minutes of the fifth cut's 226. The offset bench's time lies in the edges of each
access and in the latch's decision, not in the quiet stretches, and a looser tolerance or
longer steps there fail at the access latch's reset. The start-up of the whole-macro decks is
about a sixth of a short deck and does not shrink with the idle time. CI therefore stays at
about 220 core-minutes against the plan's 200.

The CI run of the sixth cut
---------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-25, on the
design with a wordline for each column and the wordline's end, ended SIGNOFF OPEN with exit 0
after 58 minutes of wall time on 8 cores. Its whole process tree took 266 minutes of CPU,
read by summing the user and system times of every process under ``.ci/run`` every two seconds
(reaped children included). The benches ran more ngspice runs than the machine has cores for
most of the run, so every analysis time below is longer than on an idle machine. The pattern,
trim and model figures are ngspice's own analysis times, and the offset, snm and start-up
figures are the spans of their run folders.

========================  ====  ========================================  ==============
Bench                     Runs  Figures                                   Core-minutes
========================  ====  ========================================  ==============
pattern, typ (5e-4)       1     18,909 points, 139 a cycle, 2,399 s       40
pattern, slow (2e-4)      1     22,539 points, 166 a cycle, 2,797 s       47
pattern, fast (5e-4)      1     18,907 points, 139 a cycle, 2,421 s       40
trim                      8     three searches of 539 to 554 s, five      46
                                measurement decks of 178 to 276 s
model                     3     macro, front end and slice decks 1,768 s  about 31
                                and the timer and offset decks
offset                    40    two runs a sample, the tied run guided    about 50
taps                      3     front end 212 s and the timer decks       about 4
snm, startup, slice                                                       about 6
========================  ====  ========================================  ==============

The pattern now takes about 5% fewer time points than in the fourth cut at typ and fast
(18,909 against 19,993 and 18,907 against 19,899, at 5e-4), probably because the unselected
column's bitlines now stay still, but its analysis times are longer here because the machine
was oversubscribed. CI is still over
the plan's 200 core-minutes, and on a 2-core machine it would take about 133 minutes, over
CI's 120. The fifth cut's 226 minutes were user time alone, so the two totals are not
measured the same way.

The CI run of 2026-12-26
------------------------

``make test`` from a clean clone with an empty HOME (``bash .ci/run``) on 2026-12-26, on the
design with the predecoder's line drivers and the trim bench's eight-access measurement decks,
ended SIGNOFF OPEN with exit 0 after 84 minutes of wall time on 8 cores. Its whole process tree
took 382 minutes of CPU, read as for the sixth cut's run by summing the user and system times of
every process under ``.ci/run`` every two seconds (reaped children included). Samples taken 31
and 41 minutes in saw eight ngspice runs at once, and the one at 51 minutes saw three. The
pattern and trim figures are ngspice's own analysis times, the model figures the bench's own
bench_minutes, and the offset figure the sum of the spans of its 40 run folders.

========================  ====  ========================================  ==============
Bench                     Runs  Figures                                   Core-minutes
========================  ====  ========================================  ==============
pattern, typ (5e-4)       1     19,090 points, 140 a cycle, 3,493 s       58
pattern, slow (2e-4)      1     22,779 points, 167 a cycle, 4,147 s       69
pattern, fast (5e-4)      1     18,999 points, 140 a cycle, 3,273 s       55
trim                      8     three searches of 667 to 674 s, five      65
                                measurement decks of 285 to 466 s
model                     3     bench_minutes 8.74, 12.99 and 8.13        about 30
offset                    40    two runs a sample, the tied run guided    about 71
taps, snm, startup,                                                       about 34
slice, build and tests
========================  ====  ========================================  ==============

The pattern took 0.5 to 1.1% more time points than in the sixth cut's run (19,090 against
18,909 at typ), and each measurement deck of the trim bench holds eight accesses where it held
seven, so the netlist and the benches account for a few core-minutes. The rest of the rise from
266 minutes is time per point: the typ pattern took 0.183 s a point against 0.127 s. Both runs
had eight or more ngspice runs at once for much of their time, so that figure moves with the
machine's load as much as with the design. On a 2-core machine this run would take about
191 minutes, over CI's 120.
