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

Short wordline pulses filtered (fixed)
--------------------------------------

WLEN carries about 150 fF (16 wordline drivers). At tt, 0.9 V pulses under about 250 to 450 ps
die in WLEN and the wordline driver, so codes 4 to 7 gave no wordline at all and the trim
search failed at code 4. A 16 um WLEN PMOS did not help, because the wordline driver itself
filters. The cause was the timer's start at the clock edge, and the fix is the replica start
described under "Sense timer outran WLEN" below.

Whole-macro transient too slow at reltol 1e-3
---------------------------------------------

To cut the pattern's run time we tried reltol 1e-3. At the slow corner ngspice stopped with
'timestep too small' during the supply ramp, when all eighteen register masters resolve at the
same instant, and at typ the reads came out wrong. The benches stay at reltol 1e-4 with Gear
integration and KLU, which is about 7% faster than the default solver.

Offset search stopped on an unresolved read
-------------------------------------------

Once the read gates closed before SAE_N, the offset bench stopped in two of four mismatch
samples with no clear read at the 10th to 12th step. Within a few hundredths of a millivolt of
the threshold the latch was still near balance (OUT 0.43 V, OUTB 0.47 V) when SAE_N rose,
about 4 ns after it fell at tt, 0.9 V. The bench now takes each read from Q after release, as
the macro does, and counts a trial whose outputs had not yet parted as a late read. The reads
of 0 and 1 that precede the trials must still resolve.

Sense timer outran WLEN
-----------------------

The first cut started the tap chain at the clock edge so that its lead would cancel the fixed
delay of the tap mux and the wordline path. At ff, 1.32 V, 85 C and code 2 the chain won the
race, WLEN was a 0.58 V runt, the wordline never rose and SAE fired on equal data lines. The
chain now starts from a replica wordline (a wordline driver with a row's gate and wire load)
that takes its own copy of WLEN, so no code can act before a wordline is up. SAE closes the
read gates through a wide pull-up, then fires SAE_N, and also ends WLEN. The fastest code gives
a whole wordline pulse at every corner we ran (the selected wordline reaches 0.99 V at tt,
0.9 V, code 7).

Code 7 too slow for a real trim
-------------------------------

With the replica driven from its early copy of WLEN and code 7 on the second chain node, code 7
still gave 22 mV at tt, 0.9 V and 43 mV at ss, 0.9 V, -40 C, which no die with a 4 mV offset
sigma would fail. The fixed part of the tap path (tap inverter, three transmission gates and
the SAE buffer) is about 450 ps at tt, 0.9 V, most of the time from the replica's rise to SAE
at code 7. Code 7 now takes the replica wordline itself and the other taps move down by one
step, so the chain has 14 stages instead of 16. Code 7 gives 7 mV at tt, 0.9 V.

One code's step is set by the chain, not by the stage size
----------------------------------------------------------

The plan asks for about 16 to 19 mV a code, and the chain gives about 25 mV on average at tt,
0.9 V. In a deck of the sense timer alone (tt, 0.9 V) we tried seven stage sizings, among them
the cell copy at twice its width, plain inverters for the rising stages, and a stage without
the series pull-down. Two stages moved between 103 ps and 116 ps in every case, because the
minimum stages are loaded mostly by their own junctions and the next gate. A step of one stage
would need taps of both polarities with unequal buffers, so we kept two stages a code and
sized the guard from the measured table instead (see the split table).

Access overran the cycle at ss, 0.9 V
-------------------------------------

With completion in place of the fixed SAE_N release, the first run at ss, 0.9 V, 27 C ended an
access 10.3 ns after its clock edge, so the next access started before the bitlines were
restored and its split dropped from 200 mV to 160 mV. The end-of-access path was two slow
delay stages, a weak access latch with about 10 fF on ACTIVE, and a release of SAE_N through
IDLE and BUSY. We took the slow stages out (the path from completion to SAE_N is still eight
gates, which covers the output latch), doubled the pull-downs of the access latch and the
sense latch, released the sense latch from ACTIVE, and gave SAE_N a 2 um pull-down. PRE_N now
also waits for SAE_N, so the data-line precharge cannot come on while an amplifier is enabled.
The margin is still small at ss, 0.9 V, -40 C. At code 0 SAE_N rises 9.4 ns after the edge and
PRE_N falls just after the next edge, and at code 7 the 6 mV split takes about 3.7 ns to
resolve, so the release moves past the next edge. Every read of that run was right and the two
reads at each code agreed within 2.4 mV. The next access's start pulse comes about 3 ns after
its edge, which leaves the precharge that long.

Access latch left half set
--------------------------

Widening the pull-down of the ACTIVE gate to 1.2 um, to end accesses sooner, broke the set of
the access latch. When the start pulse ended, ACTIVE_N had not yet fallen, the wide pull-down
took ACTIVE back to half supply, and the latch sat near 0.5 V for about 1.5 ns at tt, 0.9 V.
WLEN then rose 1.2 ns late and the two reads at one code gave 134 mV and 149 mV. The ACTIVE
pull-down is back at 0.6 um and the ACTIVE_N pull-down went from 0.45 um to 0.8 um, so the
latch closes within the pulse.

Supply ramp ended in 'timestep too small'
-----------------------------------------

During the 10 ns ramp every node of the control and the timers floats near half supply until
VDD passes about 0.7 V, and then all of them settle within about 2 ns. Runs stopped in that
stretch with 'timestep too small' in some runs and passed in others: at tt, 0.9 V with reltol
1e-4 and a 1 Tohm node shunt, at ss, 0.9 V, -40 C with reltol 1e-4 and no shunt (at the first
input change), and at tt, 0.9 V with reltol 1e-3 either way. The supply source now has a breakpoint every 0.25 ns up to 10 ns, which
keeps the step short through the settling without slowing the ramp, and every node carries
the 1 Tohm shunt. The whole-macro benches run the ramp and the idle time before the first access
at a tighter reltol than the accesses, and each bench sets its own reltol for the accesses (see
the simulation cost notes).

Read gates open after the wordline (open)
-----------------------------------------

RSEL_N may fall only once PRE_N has risen, and then through a stack of four NMOS into about
55 fF and the drain of the 6 um close pull-up. At tt, 0.9 V the gate passes half supply about
0.35 ns after the wordline, so the bitline has already moved when the data line joins it. The
split table is measured with this timing and the guard is sized from it. Opening the gates with
READ alone, through a three-high stack, would start the split with the wordline. That change
needs a new split table and is not made yet.

Split collapses after SAE_N
---------------------------

At tt, 0.9 V and code 4 the data lines held 70 mV when SAE_N fell, and 0.6 ns later DL was
about 9 mV below DLB. The amplifier draws its current from the data lines, and the side that
wins draws the most. The decision had already been taken, so every read in the run was right,
but a bench that samples the split after SAE_N would read a wrong sign. split_at_sense takes
the split at SAE_N's fall, and split_max stops at SAE_N's rise.

Offset bench at the slow corners
--------------------------------

At ss, 0.9 V, -40 C the offset bench stopped at its second step, because the data lines held
28.8 mV of a 30 mV trial when SAE rose. Through the ss read gate at -40 C the bitline sources
needed more than the 2.4 ns they had. SAE now comes 1 ns later in every access. The bench
then stopped at the 11th step, where the latch had not resolved within the fixed 4 ns of
SAE_N low and Q was left at 0.24 V. This is still open: the bench releases SAE_N at a fixed
time, while the control now waits for the amplifiers to resolve.

Read energy over its limit at typ (open)
----------------------------------------

The pattern bench at typ gave 2.31 pJ a read with the revised sense timing, against 1.89 pJ in
the first cut and the specification's 2 pJ (2.95 pJ at fast). The new parts that swing in every read are the
replica wordline with a row's load, the 6 um close pull-up on RSEL_N and its gate, the
completion tree and a larger SAE_N driver. We have not yet split the 0.42 pJ between them.

Access latch still near balance at the end of the start pulse
-------------------------------------------------------------

With reltol 1e-3 after the start-up, the same short read deck at tt, 0.9 V, 27 C started its
accesses 0.15 ns to 0.40 ns later than at 1e-4, and the start moved by 0.26 ns from one read
to the next within the run, while CLOCK_LATE moved by only 70 ps. When SET_N rose again, ACTIVE
and ACTIVE_N stood at 0.60 V and 0.55 V in the worst access (0.75 V and 0.30 V at 1e-4), so
the latch was left close to its balance point and took a different time to resolve in every
access. Its set pull-up was 1 um at 0.25 um length, charging about 20 fF of gates, inside a
start pulse of five slow stages.

A 1.5 um set pull-up at 0.13 um flipped the latch in time, but its leakage set the latch
during the 10 us supply ramp of the start-up bench at ff, 85 C (PRE_N high and SAE_N low after
the ramp). Widening the ACTIVE_N pull-down instead failed the same bench. The pull-up is now
2 um at 0.25 um and the start pulse has seven width stages. At SET_N's rise the latch now
stands at 0.92 V and 0.00 V at both tolerances, WLEN rises 0.12 ns sooner at 1e-4 (2.21 ns
after the edge), and at 1e-3 the accesses start within 26 ps of each other. The control alone
draws 139.5 nA in standby at ff, 1.32 V, 85 C, against 138.5 nA before. All runs are
schematic scratch runs of the far row's two words written and then read.

The start-up bench at slow then ended in 'timestep too small' on its CS input, which the bench
drove through 1 kOhm with no capacitance. Every input of that bench now carries the 5 fF of
wire that the whole-macro benches give it, and both corners pass.

Split depends on how far the read gates have opened (open)
----------------------------------------------------------

The read gates still open after PRE_N, and at 0.9 V RSEL_N is still falling when SAE closes the
gates, so the data line follows the bitline through a gate that is only partly on. At code 4
on the tt die at 0.9 V the split grows by about 250 mV/ns when the gates close, so a 30 ps
error in the close gives about 8 mV. This is why the small splits move with the tolerance.
We tried a driver that opens the gates with the access (GO = READ and SELECT through a two-high
stack). It raised the code-7 split from about 3 mV to about 67 mV (scratch run at tt, 0.9 V with
reltol 1e-3 after the start-up), so it needs new tap positions and a new guard, and it was not
taken in this cut. Its run at 1e-4 stopped with 'timestep too small' in the supply ramp, so we
have not measured whether it removes the dependence on the tolerance.

Rising taps behind a two-high pull-down
---------------------------------------

To get one stage a code, the taps now sit on every chain node, and a falling node needs one more
inversion than a rising one. We first gave the rising taps an inverter with a two-high NMOS
pull-down, so that they would match the two inverters of the falling taps. At tt, 0.9 V, 27 C
(split_column bench) the table came out as 165.7, 133.8, 141.0, 92.7, 101.2, 44.1, 52.5 and
23.0 mV for codes 0 to 7, so it was not monotonic and code 7 was far from zero. The tap inverter
drives the tap mux and the SAE buffer, and through two minimum NMOS in series it added about two
stages. The rising taps are back to one minimum inverter. The falling taps keep two inverters,
the first with a 0.5 um pull-up so that it trips early on the slow falling edge.

Supply ramp stopped with a 0.6 um tap pull-up
---------------------------------------------

With a 0.6 um pull-up in the first inverter of the falling taps, the split_column bench at tt,
0.9 V, 27 C stopped at 12.19 ns with 'timestep too small' at node clk, inside the settling after
the supply ramp. With 0.5 um it ran through. We did not find the cause, so the settling after the
ramp is still sensitive to small netlist changes.

Read energy after the short code 0 (open)
-----------------------------------------

Metering each block through its own supply (see Read energy by block) showed that the sense timer, the
replica and the completion tree take 0.21 pJ of the 2.27 pJ at typ, and that the longer code-0
wordline was not the cause either. Cutting code 0 from 14 stages to 8 saved only 0.05 pJ, and the
bitline restore did not change. The read energy of the short deck is now 2.22 pJ. The rest lies in
the fixed access path (registers and clock, WLEN, PRE_N, start pulse, sense state and SAE_N) and
in the column slices, so it is still over the specification's 2 pJ.

Macro misread every bit with the drawn slice
--------------------------------------------

With the extracted slice in all eight places, the pattern read 256 of 512 bits wrong at typ
and slow, and every word came back as 0xFF. A short scratch deck (writes of 0x55, 0xAA and
0x0F and their reads, tt, 1.2 V, code 0) showed two causes, both in the drivers of the lines
into the slices. The slices load every control line with 3 to 8 fF of track besides their gates,
against the 8 fF estimated for the whole macro.

- Read. RSEL_N0 passed half supply 0.2 ns later than in the schematic macro (1.80 ns against
  1.60 ns after the clock edge), and SAE came at the same time in both, so the read gates were
  barely open (RSEL_N0 reached only 0.36 V) and the data lines held about 30 mV. PRE_N, which
  the pull-down stack waits for, rose 50 ps later, and its coupling of 1.3 fF a slice kicked
  RSEL_N0 up to 1.3 V just as the stack turned on. The stack of ctl_read_gate went from 1.2 um
  to 2.4 um, and RSEL_N0 now passes half supply 1.65 ns after the edge.
- Write. The write timer starts from WEN_N, so the write lasts as long as WEN and WSEL overlap
  the wordline. WEN rose 0.1 ns later with the drawn load and the writes that had to flip a
  cell did not. WEN's inverter went from 1.5 um to 4 um of PMOS, WSEL's from 1.5 um to 3 um, and
  the NAND gates that drive them from 0.45 um to 0.9 um of NMOS. All PMOS stay at 0.25 um,
  because they are off and leak in standby.

After both changes the scratch deck reads 0x55, 0xAA and 0x0F with the drawn slice, with splits
of 107 mV to 176 mV at SAE_N. The schematic macro gives 242 mV in the same deck. Before the
change RSEL_N0 fell to 0.36 V in this deck, not to the 1.13 V of the earlier run, and the
extracted netlist has exactly the schematic's two read gates on each of RSEL_N0 and RSEL_N1, so
we found no short or swapped port.

Bitlines coupled into the data lines
------------------------------------

In the drawn slice DL ran 22 um beside BLB1 and DLB beside BL1 on neighbouring Metal3 tracks, at
4.8 fF each, the largest couplings of either data line, and both columns' bitlines fall in every
read. In the scratch deck the split of a read depended on the data of the slice by about 35 mV
either way (176 mV and 108 mV in one read of 0x0F). In the trim bench (tt, 0.9 V search) the
reads of column 1 at code 4 held +2 mV where those of column 0 held +40 mV, so codes 4 to 7
failed and the die took code 0. DL and DLB now run in Metal4 over their columns with a Metal3
pad under each via, and the two couplings are 1.18 fF and 1.12 fF.

Slow die overran the period
---------------------------

With the Metal3 data lines the trim bench at ss, 0.9 V, -40 C (code 1) read every word at code
1 but 8 wrong bits in its second code-0 read. Each read ended at or after the next clock edge,
so the data lines started the next read near 0.7 V and the amplifier resolved too slowly on
them. The Metal4 data lines let the die take code 2 and read every word, at 7.632 ns
clock-to-data (8.215 ns at code 0).

Supply ramp stopped again after the merge
-----------------------------------------

With the eight-stage timer, the wider slice drivers and the new access latch together, the trim
bench's search deck at tt, 0.9 V stopped at 12.2 ns with 'timestep too small' on CLK, where the
supply source had a point only every 0.5 ns after the ramp. Each change had run through alone.
Points every 0.25 ns up to 20 ns, a tighter reltol of 1e-5 for the start-up, and looser abstol
and vntol each carried the same deck through. We took the points first, and the search then
read every code at typ, but in the CI run the search deck on the ss die at 0.9 V, 27 C stopped
the same way at 23.1 ns. The probe now also runs the start-up (the first 50 ns) at reltol 1e-5.
With both, the start-ups of the search decks on tt, ss and ff and of the measurement decks at
typ, slow and fast all ran through. The accesses keep their own tolerance, so no figure of a
read moves, but the settling after the ramp stays sensitive to small netlist changes.

Wordline stop gate too slow to rise
-----------------------------------

To end the wordline sooner after SAE, WLEN was made by one complex gate, low while idle, after
WRITE_END, or from SAE or SENSING in a read. Its pull-up was four PMOS deep, and WLEN took about
0.3 ns to rise, so WLEN_EARLY rose up to 0.15 ns late and clock-to-data grew by up to 0.24 ns
(short deck, tt, 1.2 V, drawn slice). SAE itself rises slowly, and the wordline still fell
0.48 ns after it, so the bitlines gained nothing. We went back to the NAND3 and inverter for WLEN.

Replica lead set by size, not by the lead alone
-----------------------------------------------

With WLEN gated per group of rows, WLEN_EARLY was sized to keep its lead on the wordline. A copy
two inverters after WLEN gave a lead of 0.23 ns and 124 mV of split at code 0 against 100 mV
before, and a weak inverter with a 0.25 um pull-up gave a lead of 0.25 ns but 136 mV, because
its slow edge also delays the replica driver and the timer behind it. We sized the copy on the
split at code 0 in the short deck rather than on the lead, and kept 0.3/0.4 um (111 mV).

Start-up stopped on one size of the replica's WLEN copy
-------------------------------------------------------

With the replica's copy of WLEN at 0.3/0.45 um, the start-up bench at slow stopped at 6.0 us
of the 10 us ramp with 'timestep too small' on CLK, which is held low through 1 kOhm. The same
bench ran through at 0.3/0.4, 0.3/0.5, 0.25/0.45 and 0.35/0.45 um, and at 0.3/0.45 um with a
0.25 um pull-up, so the stop is the solver's and not a state of the circuit. We took 0.3/0.4 um,
the neighbour with the larger split, and ran the start-up at slow and fast, the short deck and
the trim bench again on it.

Guard too large for the drawn slice
-----------------------------------

With the slice extracted, the nominal dies failed code 5, 6 or 7 in the trim search, where the
schematic slice had read every code, and with G = 4 the ff die's last passing code (4) equalled
the guard, so it took code 0 with no code to spare. The extracted data lines carry more load and
the read gates open later, which takes most split from the fastest codes. We measured the split
table again on the extracted slice and took G = 3, the smallest guard that holds 60 mV at the
code each die picks at its own corner (63.4 mV for the tt die at typ). It also keeps last + G and
last - G apart modulo 8.

Slow start-up with the drawn slice
----------------------------------

At ss, 0.9 V, -40 C the trim bench's measurement deck and the split_column deck stopped at
46.06 ns with 'timestep too small' on CLK, inside the start-up at reltol 1e-5. The supply ramp
leaves every bitcell balanced with Q at half the supply, and at -40 C the 256 identical cells
regenerate so slowly that they all flip together 36 ns after the ramp, with a 0.85 mA spike on
the supply. With the start-up at reltol 1e-4 the same decks ran through and the code-2 read at
slow gave 80.13 mV and 7.325 ns.

The cause was in the benches, not in the slice. A real die tips each cell by its mismatch early
in the ramp, while the netlist is exactly symmetric. The stimulus generator now adds an initial
condition of 0.1 V on QB of every cell, so each cell comes up with Q low during the ramp (QB at
0.9 V and Q at 0 V by 20 ns at ss, 0.9 V, -40 C). The failing measurement deck, cut at 70 ns,
stopped at 46.06 ns without it and ran through with it. This also explains the earlier
start-up stops that the tighter start-up tolerance had only moved. Every pattern of the benches
writes a word before it reads it, so the power-up state reaches no figure.

Offset bench checked the outputs at completion
----------------------------------------------

The first completion-ended offset bench required OUT and OUTB to name the same side as Q at
the moment RESOLVED rose. On the nominal tt die at 1.2 V a trial 0.6 mV from the threshold
failed this, with OUT at 0.52 V and OUTB at 0.64 V, because the pending NOR sees both outputs
of the pre-discharge latch rise together near balance. The bench now reads Q after release, as
the macro does.

Offset reads pending at ss, 0.9 V, -40 C
----------------------------------------

With a fixed 7 ns from SAE to the limit, the nominal slow die failed its first rising trial
(0 mV). Near balance OUT and OUTB sit at about 0.43 V with the NMOS pair barely on, and a trial
0.3 mV from the threshold resolved only after 40 ns. A step with a pending read now runs again
with its phases 12, 48 and then 156 ns longer, and the slowest read of that die took 149 ns.

Data lines short of the split at slow
-------------------------------------

Once the bench took PRE_N from the control's own gate, PRE_N rose about 1 ns after the start
pulse at ss, 0.9 V, -40 C, and the data lines held -28.3 mV of a -30 mV trial when SAE closed
the gates. SAE now comes 4.6 ns after the start pulse instead of 3.6 ns.

Failed measures voided good runs
--------------------------------

A ``meas ... when`` that finds no crossing prints an error line, and ``benches/offset.py``
fails a run on any error line, so a read that resolved on its second run still voided the
run. The completion checks now use only measures that cannot fail (min, max and find at a
time), and the crossings are measured once a read is known to have resolved.

Offset bench came up in the access state at fast
------------------------------------------------

At ff, 1.32 V, 85 C the operating point put the copied access latch in its set state, with
SAE_N low and the amplifier parked at balance, so the first read never resolved. A nodeset did
not hold it. The deck now starts from an initial condition with ACTIVE low.

Model's front end read a row it had to select
---------------------------------------------

The generator's first front-end deck read the far row straight after the supply ramp, so the row
address changed from row 0 and the wordline waited on the row decoder. Its clock to wordline came
to 1.407 ns at typ against 1.303 ns in the model bench's macro, where every read stays in the far
row, and the code-0 split of the slice deck fell 23 mV short. The deck now writes the far row's two
words first, as the bench does.

Model's slice deck opened its read gates early
----------------------------------------------

The slice deck copied only the gates of the control's sense path, so IDLE, PRE_N and READ drove
less load than in the macro. The read gates opened 173 ps after the wordline against 202 ps in
the macro, and the splits at codes 4 and 5 came out 19 and 21 mV high at typ. The deck now also
copies the gates that load those nets (the busy inverter, the write gates, the end of access and
the wordline stop).

Input window bench read a failing code
--------------------------------------

The first whole-macro run of the input window at slow failed one read with 8 wrong bits. That
read was at code 7, which reads wrong at slow by design (see the split table record), so the
miss came from the bench, not from the inputs' window. The bench now keeps TRIM at code 5 or
below, and the same window then read every word right.

Wordline end from code 6's node came too early
----------------------------------------------

The first PULSE_DONE was an inverter on TAP6_N, the inverse of CHAIN2. At typ it rose at the
wordline's own half-VDD crossing, 0.17 ns after the replica, where the replica's lead plus the
wordline's rise is 0.27 ns, and its 1.2 um of gate on the minimum tap inverter made code 6
27 ps slower. The whole chain to CHAIN8 spans only about 0.3 ns at typ, so no tap node is late
enough. PULSE_DONE now comes from two more stages after CHAIN8 (CHAIN10), past every tap.

Wider group gate slowed the wordline's rise
-------------------------------------------

To shorten the row decoder's 0.30 ns from WLEN's fall to the wordline's, the group gate's NAND
pull-up on WLEN was widened to 2 um and its inverter's pull-down to 2.5 um, with the WLEN gate's
pull-down stack at 2.5 um (front-end deck at typ). The wordline fell 0.08 ns sooner after WLEN,
but it rose 59 ps later, and the code-0 split fell by 10 mV. The group gate keeps its sizes and
the stack is 2 um.

Wordline peak read above VDD
----------------------------

The first pulse check took the far end's highest level over the whole read at code 7 and gave
1.07 of VDD at typ. When the driver's NAND3 output rises at the end, it kicks the wordline up
through the output stage's gate-drain capacitance just before the pull-down takes it, so the
peak hid whether the rise had finished. The check now takes the highest level before WLEN
falls.

Offset bench with longer time steps
-----------------------------------

With the offset bench's steps allowed up to 1 ns, to save the points in the quiet part of each
phase, the tied run of one sample in 27 at tt, 0.9 V stopped with 'timestep too small' at node
SET_N at the end of the rising trial's access, where the access latch resets after a long
step. With reltol 1e-3 as well, 24 samples in 40 failed there. The bench keeps its limit of
50 ps and the header's reltol of 1e-4 (see Simulation cost, section "The offset bench").

Model bench at slow lost its last read
--------------------------------------

With the wordline's end state in, the model bench at slow stopped on its code-7 read, whose
edge came while the code-6 read was still busy, so that read never started. The end state
holds SAE high for about 1 ns longer, since the replica now falls only once the state is set.
When ACTIVE fell, SENSE_SET_N then rose through ACTIVE's 0.3 um PMOS alone, so SENSE fell 0.19 ns
later (0.92 ns against 0.73 ns after ACTIVE), the precharge came back later, and the data lines
started each read lower than the one before (0.65 V at the code-6 read against 0.90 V), which
slowed the amplifier until one read ran past the next edge. The sense state's set gate now has
0.8 um pull-ups, and ACTIVE to SENSE is 0.67 ns at slow.

Start-up at slow stopped on CS
------------------------------

The first CI run with a wordline for each column and the wordline's end stopped the start-up
bench at slow with 'timestep too small' at node CS, 5.98 us into the 10 us ramp (0.54 V of
supply). Each of the two runs that changed one device in the control (the WLEN_EARLY inverter
back to its former size, or the sense state's set gate back to its former pull-ups) ran
through with every signal idle, and so did the same deck with a 1 ns print step. We found no
latch or node that moves fast at that point, so we took it for the integrator's step control
on the slow ramp rather than a circuit fault. The bench now limits the step to 5 ns
(benches/idle_check.ctl), and the start-up at slow and fast gives 0 wrong idle signals with it.

First read of a row group lost its split
----------------------------------------

The trim bench read only the far row's words 30 and 31, which share a row group, so its split at
sense enable never held a read whose row group (A[4:3]) changes. In such a read the new group
line PB crossed half the supply only after WLEN: the NOR predecoder raised it through two
1.2/0.25 um PMOS in series into about 30 fF (eight wordline drivers, two group gates and 20 um
of track), so the group gate waited for PB. At typ PB0 crossed at 1.09 ns against WLEN's
1.08 ns, and the wordline of word 0 read after a write of word 30 rose 88 ps later than in a
read of the same row (development probe of the whole macro, extracted slice). The sense timer
starts from WLEN_EARLY at the same time in every read, so that read lost about a quarter of its
split. With word 0 read after a write of word 30, the ss die at its code 4 held 58.27 mV at
ss, 1.32 V, 85 C and 62.55 mV at -40 C against 60 mV (``signoff sim benches/corners.toml trim
--corner slow_hot_high,slow_cold_high``, extracted slice, NOR predecoder); a checkerboard read
of eight words with typical passives gave 47.8 mV at 85 C.

Each predecoder line is now a NAND2 into a line driver with a 2.4/0.25 um PMOS and a 0.8 um
NMOS. In development probes of the whole macro PB0 crosses half the supply 61 ps ahead of WLEN
at typ and 48 ps ahead at ss, 1.32 V, 85 C, and the first read's wordline rises within 1 ps and
5 ps of a same-row read there. The trim bench now reads word 0 after a write of word 30 and word
30 after word 0 at the code, and gives at least 81.15 mV at the twelve crossings (split table
record). The line drivers cost 15.1 nA of standby at fast (decoder_standby, 121.2 nA against
106.1 nA), and in CI's run of 2026-12-26 the macro drew 784.1 nA in standby at fast (770.0 nA
before) and 2.199 pJ a read at typ (2.184 pJ before).
