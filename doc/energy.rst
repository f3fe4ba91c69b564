Read energy by block
====================

The pattern bench gives one read energy for the whole macro (pattern bench at tt, 1.2 V, 27 C,
TRIM = 0, taken as the supply charge from each read's clock edge over one 10 ns period). To see
where it goes, we run a short deck in which each block draws VDD through its own 0 V source,
and integrate each source's current over the same window.

How the figures were made
-------------------------

The short deck is the whole macro with the same cells, supply ramp, stimulus generator and
probe as the whole-macro benches, at the pattern's access tolerance for 1.2 V (5e-4). It writes
0xFF and 0x00 into the far row (addresses 30 and 31) and then reads 30, 31 and 30 again at
code 0. Only the supply pins of the instances are changed, so that each block draws VDD through
its own 0 V source.

``make energy`` writes and runs the deck at typ (benches/energy_blocks.py, run through
``signoff sim`` as the bench energy_blocks of benches/outside_ci.toml, so the corner's header
and the cells come from signoff). The generator reads spice/bowlatch.sp and the files it
includes, splits the control, the sense timer and the column slice into groups, and gives each
group its own meter. A table of instance and subcircuit names in the generator assigns every
element. An element that no group takes, or that two groups take, stops the run, so a changed
netlist is never metered silently wrong. The groups are listed per element in groups.txt in the
run folder.

For the drawn slice, the deck takes the extracted slice with its well junctions (the netlist
that ``make all`` writes from the layout) in all eight places. The slice is split device by
device. Its four bitline precharge PMOS are found by their gate (PRE_N), VDD on one side and a
bitline on the other, and moved onto the precharge meter. The data-line precharge has the same
gate and source but sits on the data lines, so it stays with the slice. The schematic slice is
flattened to its devices first, so both versions of the slice are split the same way.

The deck runs with the default sparse solver instead of KLU, and the bench fails if ngspice
reports another solver. With KLU and the 19 meters of the first version of the deck, a 5-access
run had not finished after 40 minutes, while without KLU it takes under 3 minutes.

We take the mean of the second and third reads over the pattern bench's window (one 10 ns
period from each read's clock edge), because those change every Q bit (one rising, one
falling) as every read of the pattern does. The bench also checks that the reads return their
words and that the sum of the meters matches the main supply's charge within 0.5 fJ. On the
schematic slice the mean is 2.290 pJ, 1.5% under the 2.3246 pJ that the pattern bench gave in CI
on the same design, so the short deck reads a little low.

Energy per read at tt, 1.2 V, 27 C, code 0
------------------------------------------

The first column is the design before this round on the schematic slice, and the second the
same design with the drawn slice extracted. The last two columns add the two changes below,
both with the drawn slice.

.. list-table:: Read energy (pJ), short deck
   :header-rows: 1

   * - Block
     - Schematic slice
     - Drawn slice
     - With clock gates
     - With WLEN per group
   * - Clock buffer, clock gates and the 18 registers
     - 0.332
     - 0.357
     - 0.163
     - 0.163
   * - Start pulse and access state
     - 0.155
     - 0.155
     - 0.154
     - 0.153
   * - WLEN and WLEN_EARLY drivers
     - 0.278
     - 0.279
     - 0.279
     - 0.086
   * - PRE_N driver and its delay
     - 0.190
     - 0.253
     - 0.253
     - 0.253
   * - Read gate drivers (RSEL_N0, RSEL_N1)
     - 0.069
     - 0.084
     - 0.084
     - 0.090
   * - Sense state, OPEN and SAE_N
     - 0.208
     - 0.287
     - 0.287
     - 0.287
   * - Write gates and the end of access
     - 0.042
     - 0.041
     - 0.041
     - 0.042
   * - Replica wordline
     - 0.070
     - 0.070
     - 0.070
     - 0.070
   * - Tracking chain
     - 0.020
     - 0.020
     - 0.020
     - 0.020
   * - Taps, tap mux and SAE buffer
     - 0.053
     - 0.053
     - 0.053
     - 0.053
   * - Completion tree (sense_done)
     - 0.069
     - 0.069
     - 0.070
     - 0.069
   * - Row decoder, group gates and wordline drivers
     - 0.071
     - 0.071
     - 0.071
     - 0.146
   * - Bitline precharge (bitline restore)
     - 0.248
     - 0.446
     - 0.449
     - 0.450
   * - Column slices (data-line precharge, amplifier, write driver)
     - 0.343
     - 0.463
     - 0.422
     - 0.431
   * - Output latches and Q into 10 fF
     - 0.142
     - 0.146
     - 0.146
     - 0.145
   * - Total
     - 2.290
     - 2.795
     - 2.563
     - 2.459

The array's own supply and the write timer draw under 1 fJ a read. All four columns are from
the transistor-level short deck. The second to fourth use the extracted slice, and every other
block is the schematic with estimated wire loads.

With the schematic slice, the design with both changes gives 1.977 pJ in the same deck (2.290 pJ
before), with 203 mV of split at code 0 (204 mV before) and 2.329 ns clock-to-data (2.326 ns
before). The registers, the WLEN drivers and the row decoder move as with the drawn slice, and
the column slices lose 0.025 pJ because DQ stays still in a read.

The committed deck on the present design
----------------------------------------

The four columns above come from the first version of the deck, which was generated in a
scratch folder. ``make energy`` ran the committed generator at tt, 1.2 V, 27 C, code 0 (run of
2026-12-25 at commit a7e4bc9). It ran the present design, which holds both changes below, with
the drawn slice extracted and every other block schematic. The deck held 17 meters over 1,733
elements and took 2.2 minutes of one core (122 s of transient analysis). Its rows are the plan's.

.. list-table:: Read energy (pJ) in the plan's rows, short deck, drawn slice
   :header-rows: 1

   * - Row
     - With WLEN per group (above)
     - ``make energy``
   * - Clock, clock gates and 18 registers
     - 0.163
     - 0.163
   * - Start pulse, access state, write gates and the end of access
     - 0.195
     - 0.194
   * - WLEN, row decoder and wordline drivers
     - 0.232
     - 0.232
   * - PRE_N, read gates, sense state and SAE_N drivers
     - 0.630
     - 0.631
   * - Replica, chain, taps and completion
     - 0.212
     - 0.212
   * - Bitline restore
     - 0.450
     - 0.450
   * - Column slices and output latches
     - 0.576
     - 0.576
   * - Total
     - 2.459
     - 2.459

Each figure of the first column is the sum of the rows above that make up the plan's row. Every
meter agrees with its row of the last column of the table above within 1 fJ, with the operation
gates (WE_N, A0_N, READ and WRITE) counted with the write gates and the end of access. The
array's own supply takes 0.1 fJ and the write timer less. The meters add up to the main supply's
charge within 0.0001 fJ. The deck also gives 111.45 mV of split at SAE (the smallest bit, mean
of the two reads) and 2.541 ns clock-to-data (mean of the two reads), as the WLEN section below
records. A second run with the meters in another order changed no figure by more than 0.6 fJ,
and a rerun of the same deck repeated every figure.

The same generator with the schematic slice (bench energy_blocks_schematic of
benches/outside_ci.toml, run of 2026-12-25 with the same generator, 2.2 minutes) flattens
spice/column_slice.sp to its devices and finds its four bitline precharge PMOS in the precharge
cells. It gives 1.977 pJ, 202.8 mV of split and 2.328 ns clock-to-data, where the first version
gave 1.977 pJ, 203 mV and 2.329 ns on the same design. Its rows are 0.162, 0.195, 0.232, 0.467,
0.212, 0.247 and 0.462 pJ in the order of the table.

What the drawn slice adds
-------------------------

The drawn slice adds 0.505 pJ a read. The largest part is the bitline restore (0.198 pJ). Each
bitline carries 11 fF to 15 fF of extracted wire in the slice, and in every read the bitline of
the unselected column that holds the 0 falls all the way to 0 V, while that of the selected
column reaches about 0.05 V before the wordline ends. The restore therefore scales with the
bitline capacitance. Neighbouring bitlines of the two columns couple by 6.6 fF, which pulls the
high bitline of column 0 down to 0.88 V when column 1 discharges.

The other additions are the column slices (0.120 pJ, mostly the larger data lines and the
write driver's input on DQ), SAE_N (0.079 pJ) and PRE_N (0.063 pJ), which each carry 7.5 fF to
8 fF of extracted wire a slice, the registers' DQ outputs (0.025 pJ) and RSEL_N (0.015 pJ).

Clock gates on the input registers
----------------------------------

Before this change all 18 registers were clocked on every edge, and the data registers passed
the pins' data to DQ in every read, so that DQ and the write drivers' inputs switched too. Now
the CS register alone takes the clock buffer's CLOCK. The WE, address and trim registers take
ACCESS_CLOCK, which runs only while CS is high, and the data registers take DATA_CLOCK, which
runs only when CS and WE are both high. Each enable is held in a small latch that is open while
CLK is low, and each gated clock is a NOR of CLOCK_N and the latched enable. CLOCK_N rises
before the latch opens and falls before CLOCK rises, so the gated clock cannot glitch on either
edge. The register itself is unchanged. CS and WE must now also be set up at the enable latches,
which close as CLOCK rises. Setup and hold at the pins are not measured yet.

Its effect with the drawn slice, short deck at tt, 1.2 V, 27 C:

=============================  ===========  ==========
Figure                         Before       After
=============================  ===========  ==========
Read energy                    2.795 pJ     2.563 pJ
Clock and registers            0.357 pJ     0.163 pJ
Column slices                  0.463 pJ     0.422 pJ
Split at SAE                   101 mV       100 mV
Clock to data                  2.545 ns     2.513 ns
=============================  ===========  ==========

The smaller clock buffer (xclock2 now drives only the CS register, the two latches and the start
pulse) makes clock-to-data a little shorter.

WLEN for one group of rows
--------------------------

WLEN used to drive the WLEN gates of all 16 wordline drivers, about 190 fF, from an inverter
with an 8/0.25 um pull-up. The row decoder now gates WLEN with each predecoded line PB, so only
the four drivers of the selected group see it switch. Each group gate is a NAND2 and an inverter
that drives the four drivers' 2.5 um pairs. The control's WLEN inverter is now 1/2.5 um, because
it drives only the four group gates.

The group gate adds two stages between WLEN and the wordline, and the replica wordline has to
keep its lead on the wordline, because the split at every code depends on it. WLEN_EARLY still
comes from WLEN_N through one inverter, now a weak one (0.3/0.4 um), so that it rises about as
far ahead of the wordline as before. The replica's input edge also sets the timer's delay, so
the lead alone does not fix the split, and we chose the size from the split at code 0 in the
short deck (sizes tried are listed below).

Its effect with the drawn slice and the clock gates, short deck at tt, 1.2 V, 27 C:

================================  ===========  ==========
Figure                            Before       After
================================  ===========  ==========
Read energy                       2.563 pJ     2.459 pJ
WLEN drivers and row decoder      0.350 pJ     0.232 pJ
Split at SAE, code 0              100 mV       111 mV
Clock to data                     2.513 ns     2.541 ns
WLEN_EARLY to the wordline        0.267 ns     0.304 ns
SAE to the wordline's fall        0.527 ns     0.577 ns
================================  ===========  ==========

The two edge figures before the change come from the deck without the clock gates, which do
not touch that path. The wordline now falls 50 ps later after SAE, which the bitline restore
hardly shows, because both bitlines that fall are near 0 V by then.

Trim bench with the drawn slice
-------------------------------

The trim bench was run at typ, slow and fast on a copy of the configuration that gives the slice
its layout (``signoff sim`` with the extracted slice in all eight places, both changes in). Its
search at 0.9 V and 27 C reads codes 0 to 5 clean on the tt and ff dies and 0 to 6 on the ss
die. The ff die now passes one code more than the guard of 4, where it passed exactly the guard
before, most likely because the split grew by about 10%.

==============================================  ===============  ===============
Figure, trim bench                              Before           After
==============================================  ===============  ===============
Chosen code, typ / slow / fast                  1 / 2 / 0        1 / 2 / 1
split_sae, typ (1.2 V)                          not recorded     108.4 mV
split_sae, slow (0.9 V)                         not recorded     84.9 mV
split_sae, fast (1.32 V)                        not recorded     107.6 mV
clock_to_data, typ (0.9 V)                      5.157 ns         5.175 ns
clock_to_data, slow (0.9 V)                     7.327 ns         7.381 ns
clock_to_data at code 0, slow (0.9 V)           7.536 ns         7.624 ns
clock_to_data, fast (0.9 V)                     3.823 ns         3.805 ns
clock_to_data_typ (1.2 V, stretch 2.5 ns)       2.540 ns         2.549 ns
==============================================  ===============  ===============

The figures before come from the earlier run of the same bench with the drawn slice, listed in
signoff/pending. The start-up bench gives 0 wrong idle signals at slow and fast on the final
sizes.

Standby
-------

The group gates and the clock gates add leaking devices. The same short deck at ff, 1.32 V,
85 C (typical passives), followed by the pattern's idle window with CLK stopped and CS low,
gives 768.9 nA before the two changes and 779.5 nA after, both with the drawn slice. The row
decoder adds 29.7 nA (a transient of the row decoder alone at that corner gives 12.2 nA more,
and we have not found the rest), the clock gates 3.8 nA, the smaller clock buffer and WLEN
inverter save 18.0 nA, and the slices draw 5.1 nA less because DQ holds other data. With the
schematic slice and the design before this round, the same deck gave 754 nA against the 752 nA
of the pattern bench in CI.

A wordline for each column
--------------------------

Each row now has one wordline for each column of the mux, so a read turns on only the eight
cells of the addressed word and the unselected column's bitlines stay precharged. The row
decoder drives 32 wordlines of eight cells each. Its drivers are half the former size, and a
WLEN gate for each column of each group of four rows (a NAND3 of WLEN, PB and the column
select, and an inverter) feeds four drivers, so the column select drives eight small gates
rather than the drivers themselves. The replica carries the load of one wordline, and its copy
of WLEN is half the former inverter, so the replica keeps its lead.

Every column below is ``make energy`` (bench energy_blocks at tt, 1.2 V, 27 C, code 0, drawn
slice extracted, every other block schematic), run on 2026-12-25. The first column is the run
on the fourth cut's design recorded above. The second is the first decoder form, with four
group gates and the column select on every driver's second input. The third has the decoder
as built, with the wordline still ending nine gates after SAE. The last adds the wordline's end
at the later of SAE and PULSE_DONE (next section), the group gate's stack at 1.2 um and the
sense state's set gate with 0.8 um pull-ups, and is the design that CI runs.

.. list-table:: Read energy (pJ) in the plan's rows, short deck, drawn slice
   :header-rows: 1

   * - Row
     - Fourth cut
     - Wordline a column, first decoder
     - Wordline a column
     - With the wordline's end
   * - Clock, clock gates and 18 registers
     - 0.163
     - 0.171
     - 0.166
     - 0.166
   * - Start pulse, access state, write gates and the end of access
     - 0.194
     - 0.194
     - 0.194
     - 0.204
   * - WLEN, row decoder and wordline drivers
     - 0.232
     - 0.258
     - 0.191
     - 0.214
   * - PRE_N, read gates, sense state and SAE_N drivers
     - 0.631
     - 0.623
     - 0.623
     - 0.624
   * - Replica, chain, taps and completion
     - 0.212
     - 0.188
     - 0.188
     - 0.224
   * - Bitline restore
     - 0.450
     - 0.233
     - 0.237
     - 0.211
   * - Column slices and output latches
     - 0.576
     - 0.528
     - 0.521
     - 0.530
   * - Total
     - 2.459
     - 2.193
     - 2.119
     - 2.172
   * - Split at SAE, smallest bit
     - 111.5 mV
     - 148.9 mV
     - 142.1 mV
     - 150.9 mV
   * - Clock to data
     - 2.541 ns
     - 2.510 ns
     - 2.512 ns
     - 2.583 ns

The wordline for each column halves the bitline restore, which is the one large saving. The
unselected column's bitlines no longer fall, and with them the slices' share drops by 0.05 pJ,
since the selected column's reference bitline is no longer dragged down through their coupling
(the split at SAE grows by 30 to 40 mV at code 0). The first decoder form spent 0.07 pJ more in
the select lines, which switched sixteen drivers' inputs whenever A0 changed. The wordline's end
at the read gates' close saves 0.026 pJ of restore, but its two extra tracking stages, the WLEN
gate, the end state and the wider gates cost 0.079 pJ, so it adds 0.053 pJ as built. What keeps
the restore at 0.21 pJ rather than the plan's 0.12 pJ is the row decoder's four gates from
WLEN's fall to the wordline's, about 0.3 ns at typ, during which the selected column's eight
bitlines keep falling.

Wordline end at the read gates' close
-------------------------------------

In a read the wordline now ends at the later of SAE and PULSE_DONE, a new output of the sense
timer. The control's WLEN comes from one gate (``ctl_wordline_gate``), low when WLEN_N is high or
when SAE, PULSE_DONE and READ are all high, so WLEN falls one gate after the later of the two.
An end state (END_SET_N, END and END_HOLD_N) is set by the sense state and PULSE_DONE and holds
WLEN_N high until ACTIVE falls. SAE and PULSE_DONE fall only once the replica wordline has
fallen, which follows WLEN_N, so the end state always takes over before the gate lets go. READ
is low in a write and the sense state is set only in a read, so a write still lasts until
WRITE_END. From SAE to the wordline's fall there are now five gates (the WLEN gate, the group
NAND and inverter, the driver's NAND3 and inverter), where there were nine.

PULSE_DONE comes from two more tracking stages after CHAIN8 and two inverters. The plan asks for
a chain node at least the replica's lead plus one wordline rise after the replica, so that codes
6 and 7 still give the row a whole pulse. The taps bench prints how far CHAIN10 comes after that
point in the read at code 7 (``pulse_end_margin_ns``), and the far end's level and width in that
read. PULSE_DONE comes 0.29 ns after the wordline's half-VDD crossing at typ, 1.11 ns at slow
and 0.21 ns at fast, later than SAE at codes 3 to 7 at typ and fast and at codes 4 to 7 at slow,
so code 2 and the slower codes still end on SAE. The first choice, code 6's node, came at the wordline's own rise (see the
design failures).

The figures below come from the model generator's front-end deck (the far row only, extracted
slice, every other block schematic) through the taps bench, ``signoff sim`` runs of 2026-12-25
at each corner (about a minute each), on the design with one wordline for each row, before the
wordline for each column went in. The read is the
zeros of address 31 at code 0, so BL1 is the selected bitline that falls and BLB0 the
unselected one. "Before" is the same deck on the design without this change, in a scratch copy
with the bitline probes added. The read energy is the supply's over the read's 10 ns period in
this deck, which lacks the other 15 rows and so reads lower than the pattern bench.

=======================================  ==========  ==========  ==========  ==========
Figure, read at code 0                   Before,     After,      After,      After,
                                         typ         typ         slow        fast
=======================================  ==========  ==========  ==========  ==========
Wordline above half VDD                  0.965 ns    0.822 ns    2.743 ns    0.590 ns
Wordline's rise to the gates' close      0.508 ns    0.526 ns    1.923 ns    0.361 ns
Gates' close to the wordline's fall      0.456 ns    0.296 ns    0.820 ns    0.229 ns
Held split (DL - DLB at SAE_N's fall)    -109.6 mV   -116.8 mV   -100.3 mV   -119.8 mV
Selected bitline, lowest by the close    0.697 V     0.747 V     0.523 V     0.936 V
Unselected bitline, lowest by the close  0.205 V     0.181 V     0.065 V     0.325 V
Read energy, short deck                  2.335 pJ    2.378 pJ    0.758 pJ    2.986 pJ
=======================================  ==========  ==========  ==========  ==========

The wordline now falls 0.16 ns sooner after the close at typ, but the four gates of the row
decoder alone take 0.30 ns from WLEN's fall, and the WLEN gate another 0.12 ns after SAE's
slow edge. The selected bitline stops at 0.17 V instead of 0.02 V, and the unselected one still
reaches 0 V, so the short deck's read energy does not fall. It rose by 43 fJ, which is about
the new gates' switching (PULSE_DONE and its drive, the two stages, the end state, the wider set
gate of the sense state and the larger WLEN node) and the longer read that the later SAE gives. The WLEN gate's pull-up is two devices in series, so the wordline rises
27 ps later after the replica at typ (0.188 ns against 0.161 ns) and 40 ps later after CLK
(1.343 ns against 1.303 ns in this deck), and the larger load on SAE makes SAE about 25 ps
later. Codes 1 to 7 lose 3 to 7 ps of wordline-to-sense at typ (0.0968 ns at code 7 against
0.1026 ns), and code 0 gains 10 ps because stage 9 loads CHAIN8. The smallest tap step is now
21.65, 71.20 and 17.02 ps at typ, slow and fast (7.94, 31.64 and 6.50 ps before). The control,
the timers and the row decoder draw 0.45 nA more in standby at fast (300.96 nA against
300.51 nA, the start-up deck with a meter on its supply averaged over its last 0.5 us).

We also tried opening the read gates with the wordline, by taking PRE_N out of the read gate's
stack, in a scratch copy of the same deck (on the design before the sense state's set gate was
widened, whose short deck gave 2.366 pJ and -114.9 mV). At typ the gates then opened with the wordline
(1.40 ns against 1.57 ns from the edge), the held split grew by 6 mV (-120.8 mV), the selected
bitline no longer dipped to 0.75 V before its gate opened (0.90 V), the unselected one reached
0.18 V, the wordline stayed up as long (0.816 ns), and the short deck's read energy moved by
2 fJ (2.365 pJ). It does not pay, so the read gates still wait for PRE_N.

The shortest pulse, at code 7 on the far row, with the far end's highest level before WLEN
falls (the driver's turn-off kicks the wordline above VDD for a moment just before it falls):

===================================  ==========  ==========  ==========
Figure, read at code 7               typ         slow        fast
===================================  ==========  ==========  ==========
Highest level, fraction of VDD       0.9976      0.9996      0.9955
Width at half VDD                    0.702 ns    2.257 ns    0.509 ns
CHAIN10 past lead plus rise          0.089 ns    0.679 ns    0.034 ns
===================================  ==========  ==========  ==========

These figures are on the array with one wordline for each row. The row ``wordline_pulse`` holds
the highest level at 0.95 of VDD or more at slow and fast, measured at the far end of the
addressed word's wordline (the array puts the wire's resistance ahead of the far half of the
word). CI's taps bench gives the figures on the design as built (README).

The trim bench at typ on that design (``signoff sim``, 2026-12-25, extracted slice, about
20 minutes on one core) reads codes 0 to 6 right on the tt die at 0.9 V, 27 C and fails code 7,
where CI's run of the fifth cut failed code 6, so it now picks code 3 rather than 2. Code 6 sat
within 2 mV of the nominal offset before (the model's parameter record at that point gives 1.4
and 7.3 mV for its two reads), so a few ps move it. At code 3 the split is 79.88 mV at 1.2 V
(84.77 mV at code 2 in CI) and 72.27 mV at 0.9 V, clock-to-data is 5.164 ns at 0.9 V and
2.534 ns at 1.2 V (2.501 ns in CI, against the 2.5 ns stretch), and 5.327 ns at code 0 at 0.9 V.
The wordline's later rise and SAE's larger load add about 40 ps to every read at typ.

The pattern bench at typ on the same design (``signoff sim``, 2026-12-25, extracted slice,
2,189 s of analysis on one core) reads with 0 bit errors, a largest split of 190.49 mV
(177.6 mV in CI), a read energy of 2.5139 pJ (2.4843 pJ in CI) and 46.59 nA of standby. The
model bench gives a model_agreement of 1.546% at typ and 4.593% at slow on it,
and 1.431% at fast on the netlist before the sense state's set gate was widened. At slow its
code-7 read, which came while the code-6 read was still busy in CI, now runs and had not
resolved by the end of its cycle (10.5 mV of split, Q unmoved), so the bench counts one
disagreement with the model there, a figure that no row judges.

Attempts at read_energy
-----------------------

The limit is 2 pJ. Every figure here is the short deck at tt, 1.2 V, 27 C, code 0.

1. Shorter code 0 (previous round, schematic slice). Cutting code 0 from 14 to 8 tracking stages
   (220 mV to 170 mV of split at this point) saved 0.05 pJ, almost all on the data lines. The
   bitline restore did not move, which the bitline probes of this round explain: the bitlines
   that fall are near 0 V at either length.
2. Clock gates on the input registers (kept). 2.795 pJ to 2.563 pJ with the drawn slice.
3. WLEN per group, ended straight from SAE (dropped). The control's WLEN came from one complex
   gate (low while idle, after WRITE_END, or from SAE or SENSING in a read), so that SAE would end
   the wordline three gates sooner. It gave 2.443 pJ (first sizing) and 2.473 pJ (wider), but its
   four-deep pull-up made WLEN rise in about 0.3 ns, WLEN_EARLY rose 0.09 ns to 0.15 ns late,
   clock-to-data grew by 0.18 ns to 0.24 ns, and the wordline still fell 0.48 ns to 0.53 ns after
   SAE, so the bitlines gained nothing.
4. WLEN per group with the NAND3 and inverter kept (kept). 2.563 pJ to 2.459 pJ. The replica's
   copy of WLEN was tried as two inverters after WLEN (split 128 mV and 124 mV), one 0.3/0.6 um
   inverter from WLEN_N (96 mV), one with a 0.45/0.25 um pull-up (136 mV), one with a
   0.45/0.13 um pull-up (107 mV, dropped because the start-up bench stopped on it at slow) and
   one with a 0.4/0.13 um pull-up (111 mV, kept), against 100 mV before.
5. Wordline end at the later of SAE and PULSE_DONE through one gate (kept, because the access
   sequence ends the wordline there, though it costs energy as built, see above). 2.335 pJ
   to 2.378 pJ in the front-end deck on the array with one wordline a row, which holds only the
   far row, and 2.119 pJ to 2.172 pJ in the short deck with a wordline for each column.
6. A wordline for each column of the mux (kept). 2.459 pJ to 2.119 pJ in the short deck, the
   bitline restore from 0.450 pJ to 0.237 pJ.

The design that CI runs gives 2.172 pJ in the short deck with the drawn slice, which at the
short deck's 1.5% offset would be about 2.20 pJ in the pattern (CI's figure is in the README).
What remains is mostly fixed capacitance that no control change reaches: the column slices
(0.39 pJ), SAE_N with the sense state (0.29 pJ), PRE_N (0.24 pJ), the bitline restore of the
selected column (0.21 pJ) and the output latches (0.14 pJ). The plan takes the rest from the
slice redrawn with its control lines crossing it horizontally, about 0.16 pJ of the slice's own
wiring on SAE_N, PRE_N and RSEL_N. The start pulse's 13 slow stages (0.16 pJ), which fewer and
longer stages could make, were not tried.
