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
