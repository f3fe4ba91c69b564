Mismatch
========

The sense amplifier's offset and the bitcell's read noise margin are the two figures that
depend on device mismatch. This page describes how the offset bench measures the offset, what
its known-answer cases show, and the long runs of both figures that ``make mc`` makes outside
CI. Each figure says whether it comes from the schematic slice or from the drawn slice,
extracted with its n-well junctions (``build/slice/column_slice_wells.spice``).

Offset bench
------------

The bench reads one column slice with the selected column driven from two bitline sources
through 2 kOhm, the unselected column precharged, and the output latch on OUT and OUTB. When
signoff hands over the drawn slice, the bench simulates that one, and otherwise it builds its
own from ``spice/column_slice.sp``. Everything that times the read comes from the control's own
gates, which ``benches/offset.py`` copies by instance name from ``spice/control.sp`` for every
run:

- the sense state, the SAE_N inverter and the read-gate drivers, loaded by the other seven
  slices' gates and the 8 fF of wire of the top level,
- the access latch with PRE_N, READ and BUSY behind it, set by a 1 ns start pulse,
- the branch of the completion tree (``sense_done``) that the amplifier drives, with the other
  three inputs of the tree tied as if their amplifiers had resolved, and the end-of-access gates
  after it.

SAE closes the read gates through OPEN and fires SAE_N two gates later, so the amplifier
resolves on the split that the data lines hold. As in the macro, the read ends when OUT or
OUTB is high: RESOLVED rises, the access latch resets, SAE_N rises and PRE_N restores the
lines. The read is the value that Q holds after that.

Each trial is one access. The offset is the split V(DL) - V(DLB) at which the read flips,
with a positive offset meaning that the amplifier needs DL higher to read a 1.

Completion and its limit
~~~~~~~~~~~~~~~~~~~~~~~~

A phase of the bench lasts 13 ns from its start pulse, SAE comes at 4.6 ns, and the read must
have resolved and released SAE_N by 11.6 ns. If any read of a bisection step is still pending
there, the step runs again with every phase 12 ns longer, then 48 ns and then 156 ns longer.
A read still pending after the fourth run is a failed read, and the search stops with "read
undecided at the limit", because neither half of the window can take it. The bench prints
the longest wait from SAE_N to RESOLVED of each run as ``slowest_read_ns``.

Near balance the latch can take far longer than a macro read allows. On the nominal ss die at
0.9 V and -40 C, OUT and OUTB both rise to about 0.43 V and sit there, with the NMOS pair
barely on, for tens of ns. A rising trial 0.3 mV from the threshold took between 40 and 50 ns,
and the slowest read of the search took 149 ns, close to the fourth run's limit of about
162 ns after SAE_N. At typ and fast the slowest read was under 3 ns.

At the end of a read the completion tree can fire before the latch has chosen. On the nominal
tt die at 1.2 V, in a first version of this bench, a trial 0.6 mV from the threshold had OUT at
0.52 V and OUTB at 0.64 V when RESOLVED rose, so Q is taken from the race between the latch and the rising SAE_N. The bench
therefore judges a read by Q alone and measures the threshold of the read as the macro makes
it.

Same draw for both well ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/offset.py`` is a command bench that runs the deck twice on the seed that signoff
hands it. For the tied run it puts the four amplifier PMOS wells, with their junctions, on VDD
(``sense_amp_tied`` in the schematic slice), and changes nothing else. Both runs hold the same
devices under the same names and in the same order, so every device draws the same mismatch
in both. The bench prints the threshold shift (delvto) of P1 and P3 from each run and stops
with an error if they differ, so every sample shows its own draw twice.

Two searches a die
~~~~~~~~~~~~~~~~~~

A search whose every trial follows a read of the opposite sign converges on T + h sign(T),
or on 0 when the offset T is smaller than the hysteresis h. The bench therefore runs two
bisections side by side in one transient of four accesses: a read of 0 at -100 mV, the rising
trial, a read of 1 at +100 mV and the falling trial. The rising search always follows a 0 and
the falling search always follows a 1, so they converge on T + h and T - h. The bench prints
their mean as ``offset_mv`` and half their difference as ``hysteresis_mv``. Each search takes
10 steps over -60 to +60 mV, so the resolution is 0.12 mV (12 steps and 0.03 mV before the
model bench was added to CI, whose minutes the two steps pay for in part).

The tied run comes second and starts from the body-biased run's flips, times 1.15, since the
tied wells give about 15% more offset on the same draw. Each of its searches tries the point
0.1 mV either side of that guess which lies nearer the middle of its window, but never further
from the middle than bisection's bound allows, so it still ends within ten steps and with a
window of 0.12 mV or less, and it stops once both windows are that narrow. A guess that is far
off costs nothing but the steps it fails to save. The bench prints the transients of each run as
``transient_runs`` and ``transient_runs_tied``. The saving is given in Simulation cost, section "The offset bench".

The bitline sources settle for 4.4 ns before SAE. PRE_N is now released by the control's own
gate about 1 ns after the start pulse at ss, 0.9 V, -40 C, and with SAE at 3.6 ns the data lines
of that die still lacked 1.7 mV of a 30 mV split when the gates closed.

Nominal dies at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner was run once without mismatch on the drawn slice, extracted, as
``signoff sim signoff/bowlatch.toml offset --corner CORNER --samples 0`` (typ at 0.9 V with
``--at vdd=0.9``). Every search resolved all its reads.

=====================  ==============  ==============  ===================  ===========
Corner                 Offset (mV)     Tied (mV)       Slowest read (ns)    Minutes
=====================  ==============  ==============  ===================  ===========
typ, 1.2 V, 27 C       -6.18           -7.08           0.53                 2.3
typ, 0.9 V, 27 C       -3.24           -3.71           2.62                 2.0
slow, 0.9 V, -40 C     -1.98           -2.24           148.6                10.9
fast, 1.32 V, 85 C     -8.73           -10.17          0.29                 2.2
=====================  ==============  ==============  ===================  ===========

The slowest read is the body-biased run's. In the slow run the body-biased search still took
the access latch's state at start-up from a nodeset, and the tied search from the initial
condition that replaced it. The nominal offset of the schematic slice at tt, 0.9 V is
-0.04 mV, so the drawn slice adds about -3 mV at 0.9 V and -6 mV at 1.2 V of systematic
offset. Its extracted data lines are not symmetric, for example 0.68 fF from DL to VDD against
1.91 fF from DLB to VDD, and 0.86 fF from OUT to DL against 1.43 fF from OUTB to DLB.

Known-answer cases
~~~~~~~~~~~~~~~~~~

On the nominal tt die at 0.9 V and 27 C, with the schematic slice, we put a known shift into
the amplifier and bisect again through ``bisect_real`` of ``tests/test_offset_bisect.py``. The
reference case is a 5 mV source in series with the amplifier's DL input, inside the slice, so
that the amplifier sees DL 5 mV higher than the bench applies. Its offset must move by
-5 mV. The other cases put +5 mV of delvto on one or two devices.

=====================  ============  ===========================  =========
Shift                  Offset (mV)   Change from nominal (mV)     Share
=====================  ============  ===========================  =========
none                   -0.044
DL series +5 mV        -4.995        -4.95                        0.99
P3 +5 mV               2.080         +2.12                        0.42
P1 +5 mV               1.421         +1.46                        0.29
P1 and P3 +5 mV        3.530         +3.57                        0.71
N1 +5 mV               -0.498        -0.45                        0.09
=====================  ============  ===========================  =========

The series case reads back its full size, so the bench applies the split it reports and the
bisection refers it correctly. ``test_series_source_reads_back_one_to_one`` keeps it, and
``test_known_shift_on_the_real_amplifier`` keeps the P3 case and its mirror P4.

A threshold shift reaches the input at less than its size because of how the split enters the
latch. DL is the source of the stack P1 and P3, whose gates sit at OUTB and SAE_N, so a split
changes the source-gate voltage of both devices at once. It also moves each PMOS source against
its well, which sits on the opposite data line in the body-biased amplifier, and on VDD in the
tied one, so the split acts through the body effect as well. A delvto on one device acts on
that device alone. The P1 and P3 shifts add up (2.12 + 1.46 = 3.58 mV, against 3.57 mV for
both together), so the stack takes 0.71 of the input's effect and the body effect the other
0.29. P3 takes more than P1 because it limits the current while SAE_N falls, when P1 is still
in triode with its gate at OUTB near 0 V. The NMOS pair turns on only after the outputs have
risen, once the PMOS have already set the sign, so N1 reads back at 0.09.

So the input-referred offset of a PMOS in this latch is about 0.4 of its threshold shift for
P3 and P4 and 0.3 for P1 and P2, and a sigma near 4 mV is consistent with the device spreads.

Offset over 200 seeds
---------------------

``make mc`` bisects the offset on seeds 1 to 200 with both ties, at tt, 0.9 V and 27 C on the
drawn slice, extracted. We ran it once as ``make mc MC_JOBS=3`` on the present bench and
stopped it after 79 minutes of wall time, when seeds 1 to 132 had finished, because the 200
would have needed about two hours. The figures below are those 132 seeds, read from each
sample's log. A sample takes about 2 core-minutes (1 a tie), so the 200 seeds need about
400 core-minutes, or 135 minutes on three cores.

================================  ===================  ===================
Figure                            Wells on data lines  Wells on VDD
================================  ===================  ===================
Sigma                             4.42 mV              5.07 mV
Mean                              -3.27 mV             -3.73 mV
Range                             -12.7 to 6.4 mV      -14.5 to 7.4 mV
Hysteresis, range                 -0.19 to 1.30 mV     -0.22 to 1.70 mV
Slowest read, largest             9.2 ns               8.6 ns
================================  ===================  ===================

The ratio of the two sigmas is 0.873, below the stretch goal of 0.90. Seeds 1 to 40, the CI
rows' samples, give 4.32 mV and 4.95 mV, also a ratio of 0.873. No read of any seed was
undecided at the limit. The mean follows the drawn slice's systematic offset at this corner.
The histogram (``doc/plots/offset_histogram.png``, made by ``doc/plots/offset_histogram.py``
from the 132 finished samples) shows both ties.

.. image:: plots/offset_histogram.png

The earlier 200-seed run on the schematic slice, with a fixed 4 ns of SAE_N and its own copy
of the sense path, gave 4.17 mV and 4.78 mV (ratio 0.873) and a mean of 0.04 mV.

Read noise margin over 100 seeds
--------------------------------

``make mc`` also runs the read noise margin bench (``benches/snm.sp`` and
``benches/snm_margin.py``) on seeds 1 to 100 at fs, 0.9 V and 85 C, the corner where the
margin is smallest. Since the offset part was stopped, we ran this step of the target by
itself (``signoff sim signoff/bowlatch.toml snm --corner fs --samples 100 --at temp=85 -j 3
--out build/mc/snm``, schematic bitcell). It took 19 seconds.

=====================  ==========
Figure                 Value
=====================  ==========
Mean                   122.6 mV
Sigma                  12.1 mV
Mean - 3 sigma         86.4 mV
Smallest sample        90.0 mV
Largest sample         153.9 mV
=====================  ==========

The specification asks for at least 60 mV (mean - 3 sigma), so the 100 seeds leave 26 mV.
