Design failures
===============

Each note gives what failed on the way to the first transistor cut, its cause and its fix. All
runs are schematic runs through ``signoff sim``.

Output latch too slow at ss, 0.9 V, -40 C
-----------------------------------------

Q fell 1.9 ns after SAE_N in the first slice read of a 0. The NOR pull-ups were 0.5/0.25 in
series, and the reset path had to raise QBL through both while loaded by a large Q-driver gate.
We widened the input pull-ups to 1.0/0.13 (they are on in standby, so they cost no leakage),
made the feedback pull-ups 0.8/0.18 and the Q driver smaller. The latch alone now sets in
0.51 ns and resets in 0.68 ns there.

Offset bench without a clear decision
-------------------------------------

The first offset bench read the latch 1.2 ns after SAE_N, and the nominal latch was still near
balance (OUT 0.46 V, OUTB 0.41 V). At 0.9 V the supply is close to Vtn + |Vtp|, so
regeneration near balance is slow, and a 0.01 mV split had not resolved in 1.35 ns. The bench
now reads 4 ns after SAE_N, and every step of 120 mismatch samples and the nominal die
resolved cleanly.

Stand-in comparator lost its decision at release
------------------------------------------------

The bitline sources of the offset bench returned to VDD on the same edge as SAE_N, so the
latch saw its inputs move while it was releasing. They now return with PRE_N, as in a real
read.

Sense amplifier too slow in its first sizing
--------------------------------------------

The first amplifier took 0.33 ns to resolve 60 mV at ss, -40 C and 0.78 ns for 10 mV at tt,
0.9 V, because the series PMOS were weak and 1 um latch NMOS loaded OUT. With P1/P2 at
1.5/0.13, P3/P4 at 1.0/0.2 and N1/N2 at 0.6/0.13 it takes 0.21 ns and 0.55 ns with the same
offset sigma.

Leakage from a uic start
------------------------

A slice started with uic read 15 nA, because nodes that settle only through leakage were
still charging. Started from the operating point and averaged after settling it reads 11 nA.
Standby figures are taken late in a transient, never from a uic start or from .op.

Wordline driver too slow in its first sizing
--------------------------------------------

The first wordline driver (NAND3 0.5 um PMOS and 1 um NMOS, inverter 3/0.25 and 1/0.13) gave
172 ps rise and 156 ps fall at tt, 0.9 V. The NAND3 output edge was slow (287 ps rise) into a
large inverter gate and about 20 fF of row. A wider NAND3 stack and WLEN PMOS, smaller PA/PB
PMOS and a 5/0.25 and 2/0.13 inverter give 115 ps and 73 ps. The rise stays about 15 ps over
its 100 ps target, because a wider long PMOS would break the 100 nA line of the row decoder.

Per-um leakage figures understate narrow devices
------------------------------------------------

A 0.15/0.13 NMOS leaks 0.53 nA at ff, 1.32 V, 85 C, which is 3.5 nA/um rather than 1.9. The
per-um count of the array gave 246 nA, but a transient gave 366 nA. The count now uses the
measured off current of one device of each geometry (see the leakage count).

Schematic label on the wrong pin
--------------------------------

Twice a label was placed on another device's gate coordinates: in the wordline driver the
inverter PMOS gate became ``net1`` and floated, and in the sense amplifier N3's gate label sat
on N1's gate, which would have shorted OUTB to SAE_N. Both were caught in the netlists before
simulation. The netlists are searched for ``net`` followed by a number after every edit.

Wordline overshoot
------------------

When WL_N rises at the start of the wordline fall, the inverter's gate-drain capacitance
pushes the wordline 80 to 100 mV above VDD for a few tens of ps. This is physical and was left
as it is.

Start pulse opened before CS_Q settled
--------------------------------------

With four slow stages, the start pulse opened 30 ps before CS_Q fell in a select followed by a
deselect at typ, and SET_N dipped to 0.98 V. The register's clock-to-Q (0.32 ns after the
buffered clock) was longer than the delay. Six stages give about 86 ps of margin at typ, and
the deselect checks at ss and ff are clean.

Access latch sagged at ss
-------------------------

The start pulse ended before the ACTIVE latch had closed, so ACTIVE sagged to 0.6 V and took
1.2 ns to resolve. The latch nodes carried a heavy fanout and the pulse was three stages wide.
The latch nodes are now lightly loaded and the pulse is five stages wide.

Access latch metastable after the supply ramp
---------------------------------------------

At ss the symmetric NAND latch sat near 0.5 V for about 4 ns after the ramp, so PRE_N was still
high when the control should have been idle. A PMOS gate load from ACTIVE_N (and from TIMER_N)
to VDD now holds that node high during the ramp.

Register leakage above its estimate
-----------------------------------

A 0.15/0.13 NMOS leaks 0.53 nA at ff, 85 C, 1.32 V, so the register leaks 2.9 to 3.5 nA instead
of 2 nA. Dropping the input inverter recovered part of it. Stacking the clock NMOS or L = 0.35
PMOS saved only about 0.3 nA each and cost speed, so neither was kept.

Slow tap mux
------------

Chain nodes driving the transmission-gate tree directly made the mux path about 880 ps at tt,
0.9 V, with steps alternating between 95 and 186 ps. One inverter buffer per tap and a mux that
passes the falling edge fixed both.

Fixed loop delay left code 7 long
---------------------------------

With SSTART taken from the access state, code 7 still gave 1.1 ns of wordline at tt, 0.9 V,
because the loop through the control, the tap mux and the wordline driver has a fixed delay.
The sense timer now starts at the clock edge and is aborted unless the cycle is a read.

Wordline ended by READ
----------------------

The wordline ended when READ rose instead of at WL_OFF, so every code gave 850 ps. READ came
late into the stop and sense gates. They are now gated with WE_N, and the sense enable with
BUSY.

Write gates late
----------------

WSEL and WEN rose after the wordline in the first write. The write timer is now started from
WEN_N, so the write-timer delay is all driver and wordline overlap.

Short wordline pulses filtered (open)
-------------------------------------

WLEN carries about 150 fF (16 wordline drivers). At tt, 0.9 V pulses under about 250 to 450 ps
die in WLEN and the wordline driver, so codes 4 to 7 give no wordline at all and the trim
search fails at code 4. A 16 um WLEN PMOS did not help, because the wordline driver itself
filters. This is still open and keeps split_sae and clock_to_data pending.

Whole-macro transient too slow at reltol 1e-3
---------------------------------------------

To cut the pattern's run time we tried reltol 1e-3. At the slow corner ngspice stopped with
'timestep too small' during the supply ramp, when all eighteen register masters resolve at the
same instant, and at typ the reads came out wrong. The benches stay at reltol 1e-4 with Gear
integration and KLU, which is about 7% faster than the default solver.
