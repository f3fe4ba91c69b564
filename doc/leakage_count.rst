Standby leakage of the array and the row decoder
================================================

In standby the precharge holds every bitline at VDD, WLEN and every wordline are low, the
registered address is held and each cell stores a value. A device leaks when it is off with
the supply across it, so we count those devices and add up their off currents. The figures
below are for the fast corner (ff, 1.32 V, 85 C), where the specification's standby limit of
800 nA applies.

We take each off current from a transient of one device of the same geometry (gate at source,
drain across 1.32 V, 5 ns, averaged over the last nanosecond), run with ``signoff sim`` at the
fast corner. The per-um figures of the architecture's Budgets section are close for wide
devices but low for narrow ones: a 0.15 um NMOS leaks about as much as a 0.3 um one.

Off currents of one device
--------------------------

=============================  ===============  ==================
Device (W/L in um)             Measured (nA)    Per-um figure (nA)
=============================  ===============  ==================
NMOS 0.15/0.13                 0.53             0.29
NMOS 0.3/0.13                  0.53             0.57
NMOS 2.5/0.13                  5.72             4.75
PMOS 0.15/0.25                 0.31             0.11
PMOS 0.6/0.25                  0.49             0.42
PMOS 1.2/0.25                  0.79             0.84
PMOS 5/0.25, two fingers       2.86             3.50
=============================  ===============  ==================

Bitcell
-------

A cell that stores 0 on Q (the other value is its mirror image) has three devices off with the
full supply across them. The access device on the QB side is off too, but QB and BLB are both
at VDD, so it carries no current.

===========================  ===========  ============
Device                       W/L (um)     Off (nA)
===========================  ===========  ============
Access on the Q side         0.15/0.13    0.53
Pull-down on the QB side     0.3/0.13     0.53
Pull-up on the Q side        0.15/0.25    0.31
One cell                                  1.37
===========================  ===========  ============

For 256 cells the count gives 349 nA. A 20 ns transient of the whole array at the fast corner,
with a checkerboard stored, the bitlines tied to VDD and the wordlines held low, draws 366 nA
(1.43 nA a cell, averaged from 15 ns to 20 ns). The extra 5% is mostly gate tunnelling in the
devices that are on, which the count leaves out.

Predecoder
----------

Each predecoder has two input inverters, and each of its four lines a NAND2 into a line driver,
so that the new group line settles before WLEN rises (see the design failure notes). At the
address 00 the devices off with the supply across them are:

===================================  =====  ===========
Devices                              Count  W/L (um)
===================================  =====  ===========
Inverter NMOS (both inputs low)      2      0.3/0.13
NAND2 PMOS of the selected line      2      0.3/0.25
NAND2 NMOS stacks of the other lines 3      0.6/0.13
Line driver NMOS of the high line    1      0.8/0.13
Line driver PMOS of the low lines    3      2.4/0.25
===================================  =====  ===========

These were not counted device by device: none of their geometries but the inverters' is in the
table above. The three 2.4/0.25 um PMOS are the widest, and by the table they leak somewhat
more than the 1.2/0.25 um device each. The decoder transient below gives the total.

Wordline driver
---------------

Each row has one wordline for each column of the mux, so the decoder holds 32 drivers, each
sized for eight cells and the row's 40 um of wire. The wordline inverter's PMOS (2.5/0.25) is
off in every driver and leaks about half of the 5/0.25 um device above, 1.43 nA. The NAND3
output is high, so its PMOS have no drain bias. Its NMOS stack (1.25 um) is off from the WLEN
device down, and a stack of two or three off devices leaks far less than one. Halving every
device and doubling their number leaves the drivers' share where the sixteen full-size drivers
had it. The figures of the sixteen drivers, from a transient of one driver in each input state:

=====================  =======  ===============  ================
Inputs PA, PB          Drivers  One driver (nA)  All of them (nA)
=====================  =======  ===============  ================
Both high              1        9.43             9.43
One high               6        4.91             29.5
Both low               9        4.42             39.8
=====================  =======  ===============  ================

The decoder also holds a column select, two small inverters that drive SEL0 and SEL1 from the
registered A0 and one for the complement, and a WLEN gate for each column of each group of four
rows (a NAND3 and an inverter with a 1.5/0.25 um PMOS), eight in all. Each select inverter has
one device off, and each group inverter's PMOS is off.

Summary
-------

The sixteen-driver decoder counted 78.7 nA for the drivers and 9.0 nA for its two NOR predecoders,
87.7 nA in all, and its transient at the fast corner drew 93.0 nA, plus 12.2 nA once the WLEN
gate for each group of four rows (a NAND2 and an inverter with a 3/0.25 um PMOS) was added.

The decoder with 32 drivers, the column select, eight group gates and the two predecoders with
their line drivers, run alone at the fast corner with WLEN low and row address 4 and each
wordline loaded with its 16 access gates and wire (``signoff sim benches/outside_ci.toml
decoder_standby --corner fast``, schematic, averaged from 15 ns to 20 ns, run of 2026-12-26),
draws 121.2 nA. With the former NOR predecoders the same run drew 106.1 nA, so the line drivers
cost 15.1 nA. The eight group inverters have half the PMOS width of the four group gates of the
sixteen-driver decoder, so the group gates leak as those did. A first form with four group gates
and the column select on every driver's second input drew 112.6 nA with the NOR predecoders,
and it spent 0.07 pJ more a read in the select lines (doc/energy.rst). The line is 21% over its
100 nA budget, and the macro's standby figure is the pattern bench's at the fast corner
(README).

==================================  ===========  ==============  ==========
Line                                Count (nA)   Transient (nA)  Budget (nA)
==================================  ===========  ==============  ==========
256 bitcells                        349          366             450
Row decoder and wordline drivers    not counted  121.2           100
==================================  ===========  ==============  ==========

Runs
----

Every run is a schematic transient at the fast corner (ff, 1.32 V, 85 C) through
``signoff sim``, with the current averaged after the circuit has settled.

=================  ==============================================================  ==========
Run                Circuit and state                                               Average
=================  ==============================================================  ==========
Device             One device of each geometry above, gate at source               4 to 5 ns
Driver states      Three wordline drivers (PA, PB both high, one high, both low)   8 to 10 ns
                   and two NOR predecoders (address 00 and 01), WLEN low
Array and decoder  spice/array.sp with a checkerboard and spice/row_decoder.sp at   15 to 20 ns
                   row address 4, each on its own supply, bitlines at VDD
                   (sixteen-driver decoder)
Decoder            benches/decoder_standby.sp, the 32-driver decoder at row         15 to 20 ns
                   address 4, WLEN low, each wordline with its row's load
=================  ==============================================================  ==========
