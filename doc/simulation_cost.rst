Simulation cost
===============

Every whole-macro bench simulates about 2,800 sg13_lv devices (1,536 of them in the array) with
Gear integration, reltol 1e-4 and the KLU solver. Device evaluation takes over 90% of the run
(matrix load 92.5 s of 100 s in a two-access run with ``rusage``), about 7 to 8 us a device and
iteration, with about four Newton iterations a time point. A time point therefore costs about
100 to 120 ms of one core, three times the plan's estimate of 40 ms.

Measured runs
-------------

All runs are schematic runs of the CI configuration on this machine (8 cores, one ngspice
thread a run, up to eight runs at once).

The pattern bench (128 accesses, a 10 ns period, from a supply ramp and with a 100 ns standby
window after it) in the CI run:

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

The whole CI run (make test from a clean clone, with an empty HOME) took about 75 minutes of
wall time on 8 cores, bounded by these three runs.

The trim bench's search deck (18 accesses from a supply ramp, at 0.9 V and 27 C) took 5,717
time points and 24,936 iterations, 523 to 579 s of analysis. A whole trim point, search and
measurement, took 531 to 817 s. The split-window bench (7 accesses) took 2,677 time points and
237 s at the fast corner.

What we tried
-------------

===================================  =============================================================
Change                               Result
===================================  =============================================================
KLU in place of the default solver   7% faster, same figures
Device bypass on or off              no change (84.7 s against 83.6 s on the two-access run)
trtol 20                             20% fewer points, split moved by 4%, not taken
reltol 1e-3                          twice as fast, but 'timestep too small' in the supply ramp at
                                     the slow corner and wrong reads at typ, not taken
===================================  =============================================================

One pattern run is therefore over the 30-minute bound for a single run on one core, and stands
in signoff/pending as pattern_runtime. The CI run is bounded by the three pattern runs, which
run side by side.
