Mismatch
========

The sense amplifier's offset and the bitcell's read noise margin are the two figures that
depend on device mismatch. This page describes how the offset bench measures the offset, what
its known-answer case shows, and the long runs of both figures that ``make mc`` makes outside
CI. Every figure here comes from the schematic (leaf cells from xschem, levels above in SPICE
with estimated wire loads). Nothing on this page is extracted.

Offset bench
------------

The bench reads one column slice (``spice/column_slice.sp``) with the selected column driven
from two bitline sources through 2 kOhm, the unselected column precharged, and the output
latch and the completion flag of the control on OUT and OUTB. SAE_N and the read-gate close
come from the control's own gates, which ``benches/offset.py`` copies from the control's
netlist for every run. SAE closes the read gates through OPEN and fires SAE_N two gates later
through the control's SAE_N inverter, loaded by the other seven slices' gates and the 8 fF of
wire of the top level. The amplifier therefore
resolves on the split that the data lines hold, as in a macro read.

Each trial is one access. The offset is the split V(DL) - V(DLB) at which the read flips,
with a positive offset meaning that the amplifier needs DL higher to read a 1.

Same draw for both well ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/offset.py`` is a command bench that runs the deck twice on the seed that signoff
hands it. The two decks are identical except for the amplifier line of the slice, which
becomes ``sense_amp_tied`` with its extra VDD port in the second run. Both cells hold the same
devices under the same names and in the same order, so every device draws the same mismatch
in both runs. The bench prints the threshold shift (delvto) of P1 and P3 from each run and
stops with an error if they differ, so every sample of a run shows its own draw twice.

Two searches a die
~~~~~~~~~~~~~~~~~~

The first cut stressed every trial with a read of the opposite sign. With a hysteresis h the
search then converged on T + h sign(T), or on 0 when the offset T was smaller than h, as the
review of the first cut's netlists pointed out. The bench now runs two bisections side by side in one transient of four
accesses: a read of 0 at -100 mV, the rising trial, a read of 1 at +100 mV and the falling
trial. The rising search always follows a 0, and the falling search always follows a 1, so
they converge on T + h and T - h. The bench prints their mean as ``offset_mv`` and half their
difference as ``hysteresis_mv``. Each search takes 12 steps over -60 to +60 mV, so the
resolution is 0.03 mV. In every access the bitline sources settle for 3.4 ns before SAE, which
the slow corner needs (at 2.4 ns the data lines of an ss die at -40 C still lacked 1.2 mV of a
30 mV split).

A read is the value on Q after SAE_N has risen again. Near a threshold the latch can still be
close to balance when SAE_N rises at 0.9 V, so a trial whose OUT and OUTB are not yet apart is
accepted on Q and counted in ``late_reads``. This happens only within a fraction of a
millivolt of a threshold, where either answer moves the result by less than the current
bisection step. The two reads of 0 and 1 must always be resolved, or the run fails.

Known-answer case
~~~~~~~~~~~~~~~~~

On the nominal tt die at 0.9 V and 27 C we put +5 mV of delvto on one device and bisect again
(``tests/test_offset_bisect.py``, ``test_known_shift_on_the_real_amplifier``, schematic). The
test requires the P3 and P4 shifts to read back between 1.6 and 3.2 mV with opposite signs.

=========================  ============  ===========================
Shift                      Offset (mV)   Change from nominal (mV)
=========================  ============  ===========================
none                       -0.41
P3 +5 mV                   1.68          +2.09
P4 (mirror of P3) +5 mV    -2.49         -2.08
P1 +5 mV                   1.08          +1.49
=========================  ============  ===========================

The P1 row was run once outside the test, through the test's own bisection function. The sign and the symmetry are
as expected, but a device shift reads back at about 0.4 of its size on P3 and 0.3 on P1, not at
its full size. Our explanation, which no separate run has checked yet, is the pre-discharge
phase. While SAE_N falls, P3 and P4 already conduct into the held outputs and draw charge from
the data lines, and the stronger side pulls its own data line down further, which opposes the
device's offset before the latch is released. A split on the data lines is not taken up this
way. A scratch run of the tied amplifier with +5 mV on P3 read back about half of it too, so
the wells are not the cause. This would also explain why the sigma stays near 4 mV although P3/P4
alone spread about 7 mV as a pair.

Offset over 200 seeds
---------------------

``make mc`` bisects the offset on seeds 1 to 200 with both ties. We ran it once as
``make mc MC_JOBS=2`` on 2026-12-24, at tt, 0.9 V and 27 C on the schematic. The offset part
took 71.5 minutes of wall time on two cores, and the whole target 72 minutes and 142
core-minutes.

================================  ===================  ===================
Figure                            Wells on data lines  Wells on VDD
================================  ===================  ===================
Sigma                             4.17 mV              4.78 mV
Mean                              0.04 mV              0.05 mV
Range                             -12.2 to 12.4 mV     -14.1 to 14.2 mV
Hysteresis, range                 -0.32 to 0.03 mV     -0.38 to 0.03 mV
================================  ===================  ===================

The ratio of the two sigmas is 0.873, below the stretch goal of 0.90. The largest run had four
late reads in 24 trials. The histogram (``doc/plots/offset_histogram.png``, made by
``doc/plots/offset_histogram.py`` from the samples' logs) shows both ties.

.. image:: plots/offset_histogram.png

This run used the offset bench as it stood before two later changes: its sense path was a
hand copy of the control's gates at that time (a 0.6/1.5 um SAE_N inverter, where the control
now has 2/3 um), and SAE came 2.6 ns after the precharge release instead of 3.6 ns. The bench
now copies those gates from ``spice/control.sp`` itself. The added gates also shift the order
of the random draws, so a seed gives another die than before. The nominal offset at tt, 0.9 V
moved from -0.35 mV to -0.41 mV with the new sense path.

The CI rows take seeds 1 to 40 of the present bench (``signoff sim signoff/bowlatch.toml
offset``, tt, 0.9 V, 27 C, schematic). They gave a sigma of 4.05 mV with the wells on the data
lines and 4.64 mV with the wells on VDD, a ratio of 0.872. The run took 35 core-minutes, 17.8
minutes of wall time on two cores.

Read noise margin over 100 seeds
--------------------------------

``make mc`` also runs the read noise margin bench (``benches/snm.sp`` and
``benches/snm_margin.py``) on seeds 1 to 100 at fs, 0.9 V and 85 C, the corner where the
margin is smallest. It took about half a minute in the same run.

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

