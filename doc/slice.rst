Column slice layout
===================

The column slice (``column_slice`` in spice/column_slice.sp) is the one block of bowlatch that
is drawn. It holds the precharge of two columns, the 2:1 column mux with its two data-line
capacitors, the body-biased sense amplifier and the write driver, and it serves one bit of the
word. layout/column_slice.tcl draws it in Magic from the kit's own device generator and writes
build/slice/layout/column_slice.gds. The slice is 4.8 um wide, two bitcell pitches of the
array, and 78.5 um tall (376.85 um2).

.. image:: plots/slice_layout.png

The picture is turned on its side, with the bitline edge on the left. doc/plots/slice_layout.py
draws it from the GDS that ``make slice`` writes.

Floorplan
---------

Every transistor has a row of its own, centred on the slice, and the rows are stacked along the
column in signal order. Each net runs vertically on a Metal3 track in one of eleven columns at a
0.42 um pitch. A device reaches its tracks through short Metal2 stubs. Its left diffusion goes
to a column on the left, its right diffusion to a column on the right and its gate to any
column. Tracks that share a column cover rows that do not overlap, and the script stops with an
error if two of them come closer than 0.21 um. The data lines are the exception. DL and DLB run
in Metal4 over columns 3 and 7, with a Metal3 pad under each via, so that they do not run beside
the bitlines of column 1 (see Unselected bitline on the data lines). Metal4 also carries a few
straps that join two tracks of one net (VDD, VSS, FOOT and the read selects) and the VDD bridge
from the precharge well down to the write driver.

================================  =====================================================
Rows, from the bitline edge       Content
================================  =====================================================
Precharge and read gates          Six precharge PMOS, four read gates and the data-line
                                  precharge, in one VDD well with a tie at each end
Write gates                       The four NMOS from WD/WDB to the bitlines
Sense amplifier                   P3, P1, N1, substrate tie, N2, P2, P4, then N3 to N5
Write driver                      Four NMOS, then five PMOS in a VDD well
================================  =====================================================

The two data-line capacitors (cap_cmim, 3.6 um by 14.55 um) sit over the devices. Their Metal5
bottom plates span the slice, are joined to each other in Metal5 and reach VSS through a via
stack on the amplifier's VSS strap. Each top plate comes down in TopMetal1 to a via stack on
its own data-line track.

Every port is labelled on its Metal3 track in the top cell. The bitlines reach the top edge.
The control lines (PRE_N, RSEL_N0/1, WSEL0/1, SAE_N, WEN) are vertical tracks inside the slice,
so the slice cannot yet abut its neighbours in the macro, which needs them as horizontal lines.

The data-line capacitors were reshaped to fit the slice. The kit's cap_cmim model gives 80.004 fF
for the old 7.25 um square and 80.022 fF for 3.6 um by 14.55 um (+0.023%), from an ngspice AC
run of both shapes at the typical capacitor corner. cells/column_mux.sch carries the new w and l.

Sense amplifier and matching
----------------------------

Each amplifier PMOS sits in its own n-well, and the wells are stacked along the column: P3 and
P1 on DLB, then the latch NMOS N1 and N2 with a substrate tie between them, then P2 and P4 on
DL. The two DLB wells are 0.62 um or more apart (NW.b) and the DLB and DL wells more than 1.8 um
(NW.b1). The pairs P1/P2, P3/P4 and N1/N2 face each other across the latch, with the same gate
orientation, and the left and right halves of each pair are mirror images about the slice's
centre column. Their tracks are mirrored as well: DL and DLB, OUT and OUTB, X2 and X1 and the two
VSS tracks sit in columns 3 and 7, 2 and 8, 1 and 9 and 4 and 6, and each mirror pair covers
the same rows. The read selects get a copy in the mirror column, because RSEL_N0 closes just
before the amplifier fires and would otherwise kick only the data line beside it. No dummy
devices are drawn.

Each amplifier well hugs its PMOS and its tie (1.43 um wide), because every um of well edge
adds 0.47 fF to a data line.

N-well junctions
----------------

Magic's extraction rules for this kit leave the n-well to substrate capacitance out, so
layout/well_report.py adds it. It reads the GDS in KLayout, traces each merged n-well through its
tie up to a labelled Metal3 track, and takes the kit's NWell to substrate junction at zero bias
from the ddnwpsub diode (70.13 aF/um2 of area and 471.3 aF/um of edge, at xd = 0). We leave out
that model's fixed corner term. It writes Magic's netlist with one capacitor to VSS per well
(build/slice/column_slice_wells.spice), which is the netlist that signoff simulates, and the
report below (build/slice/wells.txt). A well that reaches no named net, or two, stops the
script.

=======  =====  ==========  ==========  ===============
Net      Wells  Area (um2)  Edge (um)   Junction (fF)
=======  =====  ==========  ==========  ===============
BL0..1   0      0           0           0
BLB0..1  0      0           0           0
DL       2      8.24        17.22       8.69
DLB      2      8.24        17.22       8.69
VDD      2      171.94      90.84       54.87
=======  =====  ==========  ==========  ===============

The bitlines carry no well of their own. A selected bitline sees its data line's 8.69 fF
through the open read gate. At zero bias the figure is an upper bound, since the data lines sit
near VDD and a reverse bias of 1.2 V lowers the area term by about 45% and the edge term by
about 25%.

Results
-------

These come from ``make slice`` (which ends in ``signoff run signoff/slice.toml``) and from
``signoff sim signoff/slice.toml slice_read --corner C``, all on the extracted slice unless the
table says schematic.

======================================  ==================================================
Check                                   Result
======================================  ==================================================
DRC, kit KLayout deck                   0 errors (antenna and density rules not run)
LVS, Magic and netgen                   circuits match uniquely
Own LU.b script                         0 N+ areas farther than 20 um from a substrate tie
Own wide-metal spacing script           0 violations
Planted fault merged_well_pair          caught by LVS (DL and DLB shorted through the well)
======================================  ==================================================

The slice's own bench (benches/slice_read.sp) holds one bitline 60 mV below VDD through
2 kOhm while the read gate is open, closes the gate, fires SAE_N on the held split and reads
+60, -60 and +60 mV. 60 mV is the smallest split that the specification allows at sense
enable. The load is a copy of the output latch with 10 fF on Q. The sense delay runs from
SAE_N to Q, and its limit of 0.8 ns is what the clock-to-data budget at 0.9 V allows for the
amplifier and the output latch together.

The bench also prints the amplifier's own delay (resolve_ns, SAE_N to the rising OUT or OUTB),
which is not judged.

======  ===========  ===============  ==========  ================  ==============  ====================
Corner  Read errors  Held split (mV)  Sense (ns)  Sense, schematic  Amplifier (ns)  Amplifier, schematic
======  ===========  ===============  ==========  ================  ==============  ====================
typ     0            +60.2 / -58.8    0.485       0.383             0.154           0.098
slow    0            +59.7 / -58.5    1.606       1.144             0.369           0.208
fast    0            +59.5 / -58.1    0.341       0.277             0.117           0.077
======  ===========  ===============  ==========  ================  ==============  ====================

The slice reads every split correctly, but the sense delay misses 0.8 ns at the slow corner,
on the schematic too. Most of it is the output latch (0.94 ns of the 1.14 ns on the schematic).
The extracted slice is 0.46 ns slower there, 0.16 ns in the amplifier and 0.3 ns in the latch
behind slower OUT and OUTB edges. Before the data lines moved to Metal4 the figures were
0.504 ns, 1.649 ns and 0.354 ns.

The data lines carry 22.8 fF and 23.7 fF of parasitics (8.69 fF of wells, the rest wiring,
mostly to the capacitor plates) against 9.2 fF of estimated load in the schematic, so with the
same 80 fF capacitors the split that a read develops in a given time is about 13% smaller than
in the schematic. Each bitline gets 14 fF to 15 fF of wiring inside the slice.

Before the data lines moved to Metal4, a scratch configuration that added the drawn slice as a
cell to signoff/bowlatch.toml ran the offset deck of that time with its ``.include`` of the
schematic slice removed (nominal die, typ corner at 1.2 V). It gave an offset of -3.19 mV,
against -1.58 mV for the schematic slice in the same deck. On the present layout the offset
bench itself (``signoff sim signoff/bowlatch.toml offset --corner typ --samples 2``, 0.9 V)
gave -2.59 mV and +3.41 mV on its first two draws (tied wells -2.96 mV and +3.84 mV, equal
draws in both runs), with 8 and 9 late reads in the body-biased runs. Two draws say nothing of
the sigma, and the late reads are not explained yet.

Whole macro with the drawn slice
--------------------------------

signoff/bowlatch.toml lists the drawn slice as a cell, so every bench that holds
``column_slice`` simulates build/slice/column_slice_wells.spice. The pattern deck gets it from
signoff in place of its own copy. The trim and offset benches list the slice in their cells and
take it from the netlist that signoff hands them: benches/trim.py then leaves out the
``.include`` of spice/column_slice.sp, and benches/offset.py uses the given slice for the body
run and a copy with the four amplifier wells and their junctions moved to VDD for the tied run,
so both runs keep the same instances and draws. With ``--schematic``, or without the cell
entry, the benches run the schematic slice.

The first runs with the drawn slice read every word as 0xFF. A scratch deck of three writes and
three reads (tt, 1.2 V, code 0) found two causes in the drivers of the control lines, which the
slices load with 3 to 8 fF of track each on top of their gates. The read gates opened 0.2 ns
later and closed at the same time, so the data lines held about 30 mV, and the writes that had
to flip a cell did not, because WEN rose late against a write timer that starts from WEN_N. We
doubled the read-gate pull-down stack and widened the WEN and WSEL drivers (spice/control.sp,
with the figures in Design failures). The wire loads of spice/bowlatch.sp stay, because they
stand for the horizontal lines across the eight slices, which the slice does not draw yet.

=============================  ==================  ==================================
Scratch deck, tt, 1.2 V        Schematic slice     Drawn slice, Metal3 data lines
=============================  ==================  ==================================
RSEL_N0 at half supply         1.50 ns             1.65 ns (1.80 ns before the fix)
Split at SAE_N, 0x55 and 0xAA  +242 / -242 mV      +163 / -164 mV and -109 / +107 mV
Words read back                0x55, 0xAA, 0x0F    0x55, 0xAA, 0x0F
=============================  ==================  ==================================

The times run from the clock edge. The drawn slice's splits depend by about 35 mV on the data of
the slice, which Unselected bitline on the data lines below explains.

With both fixes in, the macro reads with the drawn slice. The runs below are all ``signoff sim
signoff/bowlatch.toml BENCH``, with the extracted slice and every other block from its
schematic. The pattern ran on the slice with Metal3 data lines, before the change described in
the next section, and there was no time to run it again. The trim bench ran at 0.9 V (``trim
--corner C --at vdd=0.9``), where the clock_to_data row is judged.

=======================  =============  ====================================================
Run                      Data lines     Result
=======================  =============  ====================================================
pattern, typ             Metal3         0 bit errors of 512, split_max 164.0 mV, read energy
                                        2.906 pJ, standby 38.71 nA (at typ)
trim, typ, 0.9 V         Metal3         search errors by code 0 0 0 0 8 8 8 8, code 0,
                                        split_sae 89.31 mV, clock-to-data 5.647 ns
trim, typ, 0.9 V         Metal4         search errors by code 0 0 0 0 0 8 8 8, code 1,
                                        split_sae 102.43 mV, clock-to-data 5.375 ns
                                        (5.459 ns at code 0)
trim, slow, 0.9 V        Metal3         search errors by code 0 0 0 0 0 8 0 8, code 1, then
                                        8 wrong bits in the code-0 read, so the bench failed
trim, slow, 0.9 V        Metal4         search errors by code 0 0 0 0 0 0 8 8, code 2,
                                        split_sae 94.55 mV, clock-to-data 7.632 ns
                                        (8.215 ns at code 0)
trim, fast, 0.9 V        Metal4         search errors by code 0 0 0 0 0 8 8 8, code 1,
                                        split_sae 94.03 mV, clock-to-data 3.975 ns
                                        (4.034 ns at code 0)
=======================  =============  ====================================================

With the Metal4 data lines clock_to_data holds its 8 ns at all three corners, at the code each
die picks. On the schematic slice CI gave code 4 on every die and a clock-to-data of 4.58 ns
(typ), 6.40 ns (slow) and 3.44 ns (fast). With the drawn slice the dies take slower codes,
because the read gates open later against the same SAE and the data lines carry more load, and
the read energy rises from 2.31 pJ to 2.91 pJ with the wiring of the slice and the wider
drivers.

At the slow corner (ss, 0.9 V, -40 C) with Metal3 data lines the reads at codes 0 and 1 ended
at or after the next clock edge of the bench's 10 ns period (SAE_N rose up to 1 ns after it), so
the data-line precharge had no time and the next read started with DL and DLB near 0.7 V. The
amplifier then resolved slowly on its low data lines, and the second code-0 read was still
undecided when Q was sampled. Taken from that run's trace with the bench's own measure
functions, the clock-to-data of the reads at code 1 was 8.08 ns to 8.66 ns. With Metal4 data
lines the slow die takes code 2 and reads every word, but its code-0 clock-to-data of 8.215 ns
still leaves little of the 10 ns period for the precharge.

The fast corner of this table is ff at 85 C and 0.9 V. These runs used the guard of 4 and a
timer that has since changed. The runs on the present timer and guard are in The macro with the
drawn slice below.

Unselected bitline on the data lines
------------------------------------

In the first drawn slice DL ran 22 um beside BLB1 and DLB beside BL1 on neighbouring Metal3
tracks, at 4.8 fF each. In a read the wordline is up on both columns, so both columns' bitlines
fall, by up to the supply, and 4.8 fF against about 110 fF on the data line is 40 mV for a
swing of 0.9 V. In the trim bench at tt, 0.9 V the reads of column 1 at code 4 held +2 mV where
those of column 0 held +40 mV, so codes 4 to 7 failed and the die took code 0 (search bit
errors by code 0 0 0 0 8 8 8 8, against no failing code with the schematic slice).

DL and DLB now run in Metal4 over their columns, with a Metal3 pad under each via. The label of
each sits on a pad, off its via, because Magic moves a label that covers a via onto the via
layer. The extraction gives:

=====================  =============  ===============
Coupling               Metal3 tracks  Metal4 tracks
=====================  =============  ===============
BLB1 to DL             4.81 fF        1.18 fF
BL1 to DLB             4.75 fF        1.12 fF
OUT to DL              3.55 fF        0.86 fF
DL to DLB              0.60 fF        1.85 fF
Wiring on DL / DLB     19.6 / 19.0 fF 14.1 / 15.0 fF
=====================  =============  ===============

The data lines now differ by 0.9 fF of wiring, against 0.6 fF before.

Sense delay and the output latch
--------------------------------

At slow the sense delay is 1.649 ns against 0.8 ns. In the extracted slice OUTB passes half
supply 0.41 ns after SAE_N, rises on slowly and stops at 0.81 V, because the amplifier pulls it
up from the data lines. The NOR latch behind it trips only when its 0.4 um input NMOS wins
against the on input PMOS, which needs OUTB near 0.6 V, 0.65 ns after SAE_N. QL then falls in
0.5 ns, QBL rises through the series PMOS in 0.2 ns and Q falls in 0.2 ns. We tried these
changes of cells/output_latch.sch in a copy of the slice_read deck (ss, 0.9 V, -40 C, extracted
slice), each with the latch's own standby current at ff, 1.32 V, 85 C with OUT and OUTB low,
which is 3.8 nA (Q low) and 3.6 nA (Q high) today.

==========================================================  ==========  ======================
Latch change                                                Sense (ns)  Standby, Q low/high
==========================================================  ==========  ======================
None                                                        1.648       3.8 / 3.6 nA
Input NMOS 0.4 um to 0.8 um                                 1.561       4.6 / 4.4 nA
Input NMOS 0.8 um, feedback PMOS 0.8 um to 0.4 um           1.587       4.1 / 3.9 nA
Input NMOS 0.8 um, Q driver 1.2 um PMOS and 0.8 um NMOS     1.552       5.3 / 5.2 nA
Ratioed latch without input PMOS, feedback 0.3/0.25         2.020       2.8 / 2.6 nA
Ratioed latch, feedback 0.3/0.18, input NMOS 0.6 um         1.764       3.4 / 3.2 nA
==========================================================  ==========  ======================

A ratioed latch with 0.5/0.18 feedback PMOS read two of three words wrong.

None comes near 0.8 ns, and the best saves 0.1 ns for 1.5 nA a latch, 12 nA for the macro, so
the latch is unchanged. The delay is set by the slow, low OUT and OUTB edges, so the next step is
in the amplifier and its wiring. The Metal4 data lines above cut OUT's coupling to DL from
3.55 fF to 0.86 fF and give 1.606 ns. A compact amplifier, with both DLB wells side by side and
both DL wells side by side, would roughly halve the OUT and OUTB tracks.

Abutment
--------

Two slices cannot abut yet. For that the slice needs:

- PRE_N, RSEL_N0/1, WSEL0/1, SAE_N and WEN as horizontal lines that reach both side edges, in
  Metal2 or Metal4 above the rows that use them, with the vertical Metal3 tracks kept only
  inside the slice. The estimated wire loads of spice/bowlatch.sp then go, because the slices
  carry the whole line.
- VDD and VSS rails that reach both edges, and n-wells that meet their neighbour's or keep
  NW.b1 (1.8 um) from it across the edge. The upper and lower VDD wells span the full width
  today, so they would merge with the neighbour's, which is legal on one net.
- A check of the pair, for example a two-slice cell in LVS and DRC, and the array's bitline
  pitch (2.4 um a column) at the top edge.

The macro with the drawn slice
------------------------------

signoff/bowlatch.toml now holds the ``[[cell]]`` block of the slice, so the pattern, trim and
offset benches run the macro with all eight slices extracted and every other block on its
schematic. The drawn slice costs split at the fastest codes, so the nominal dies last pass code
5 (tt and ss) or 4 (ff) in the trim search instead of code 7, and the guard is now 3 (the
split table and the sizing of the guard are in Split at sense enable). The runs below are on
the eight-stage timer with G = 3.

=====================  =======================  =====  =========  ===================
Point                  Search errors, code 0-7  Code   split_sae  clock_to_data
=====================  =======================  =====  =========  ===================
typ (tt, 1.2 V)        0 0 0 0 0 0 8 8          2      63.39 mV   2.512 ns
tt, 0.9 V, 27 C        0 0 0 0 0 0 8 8          2      56.87 mV   5.129 ns
slow (ss, 0.9 V)       0 0 0 0 0 0 8 16         2      80.13 mV   7.325 ns
fast (ff, 1.32 V)      0 0 0 0 0 8 8 8          1      103.25 mV  1.910 ns
ff, 0.9 V, 85 C        0 0 0 0 0 8 8 8          1      70.83 mV   3.815 ns
=====================  =======================  =====  =========  ===================

The typ and fast rows, with their 0.9 V rows, are ``signoff sim signoff/bowlatch.toml trim
--corner typ`` and ``--corner fast``, which run the corner at ``vdd=0.9`` as well. At slow the
bench stopped in the start-up of its measurement deck (see Slow start-up with the drawn slice in
Design failures), so that row is the same deck run by hand with the start-up at reltol 1e-4 and
measured with the bench's functions. Its search row comes from the bench. Code 0 gives 7.536 ns
at slow. split_sae and clock_to_data hold at every corner. The stretch row clock_to_data_typ
(2.5 ns) is missed by 12 ps at typ.

The pattern ran at typ with the Metal4 slice (``signoff sim signoff/bowlatch.toml pattern
--corner typ``) with 0 bit errors, split_max 161.3 mV, read energy 2.830 pJ and
standby 37.8 nA. The read energy was taken before the read-energy changes of the control
drivers. At fast (``--corner fast``) it gave 0 bit errors, split_max 172.9 mV
and standby 746.8 nA, under the 800 nA limit. At slow the pattern deck stopped at 46.06 ns in
the same start-up as the trim bench, and the run was ended there.

Not done
--------

- The sense delay row (0.8 ns) is not met at the slow corner: 1.649 ns extracted and 1.144 ns
  on the schematic (see above).
- The data-line wells give 8.69 fF at zero bias against the 7 fF budget, and the data-line
  wiring is 14.1 fF and 15.0 fF against 2.2 fF estimated.
- The pattern has not run through at slow with the drawn slice (it stops in its start-up).
- The trim bench at slow stops in its start-up with the drawn slice, so split_sae and
  clock_to_data at slow come from a run by hand (see above).
- The slice cannot abut its neighbours yet (see above).
- Wire resistance is not extracted (``parasitics = "c"``).
- No dummy devices, and no guard rings round the amplifier.
