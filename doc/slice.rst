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
error if two of them come closer than 0.21 um. Metal4 is used for a few straps that join two
tracks of one net (VDD, VSS, FOOT and the read selects) and for the VDD bridge from the
precharge well down to the write driver.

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
typ     0            +59.6 / -59.5    0.504       0.383             0.168           0.098
slow    0            +59.0 / -58.9    1.649       1.144             0.410           0.208
fast    0            +58.9 / -59.0    0.354       0.277             0.127           0.077
======  ===========  ===============  ==========  ================  ==============  ====================

The slice reads every split correctly, but the sense delay misses 0.8 ns at the slow corner,
on the schematic too. Most of it is the output latch (0.94 ns of the 1.14 ns on the schematic).
The extracted slice is 0.5 ns slower there, 0.2 ns in the amplifier and 0.3 ns in the latch
behind slower OUT and OUTB edges, because OUT and OUTB carry 7.8 fF and 8.0 fF of wiring.

The data lines carry 28.3 fF and 27.7 fF of parasitics (8.69 fF of wells, the rest wiring under
the capacitor plates and beside the bitlines) against 9.2 fF of estimated load in the schematic,
so with the same 80 fF capacitors the split that a read develops in a given time is about 18%
smaller than in the schematic. Each bitline gets 14 fF to 15 fF of wiring inside the slice.

A scratch configuration that added the drawn slice as a cell to signoff/bowlatch.toml ran the
offset deck of that time with its ``.include`` of the schematic slice removed (nominal die, typ
corner at 1.2 V). It gave an offset of -3.19 mV, against -1.58 mV for the schematic slice in
the same deck.

Whole macro with the drawn slice
--------------------------------

We ran the pattern bench with the drawn slice in all eight slices, through a scratch
configuration that adds the slice as a cell to signoff/bowlatch.toml (``signoff sim`` at the typ
and slow corners). Both runs read back 256 wrong bits of 512. Every read saw DL above DLB, by 78
mV to 114 mV, so every word came back as 0xFF. A shorter run of the first 36 cycles at the typ
corner, once with the drawn slice and once with the schematic slice on the same files, shows the
difference. The schematic macro reads the first four words correctly with splits of -218 mV and
+216 mV. With the drawn slice the same reads give +34 mV and +21 mV, and RSEL_N0 dips only to
1.13 V where it falls to 0.78 V in the schematic macro, so the read gates hardly open.

The drawn slice puts more load on the control lines than the estimate that the control was sized
for. Each slice adds 7.7 fF on PRE_N, 8.2 fF on SAE_N, 3.1 fF and 3.4 fF on RSEL_N0 and RSEL_N1,
3.2 fF on WEN and 5.3 fF on D, from its vertical Metal3 tracks, against 8 fF of estimated wire
for each control line across the whole macro. The read gate opens only while PRE_N is high, and
a slower PRE_N rise probably closes that window, but we have not probed it.

We do not know whether the writes work in the macro, because the reads never open the gates far
enough to tell. A write of one cell through the slice alone (a scratch bench with 16 cells on
the bitline, slow corner, 3 ns pulse) took 0.854 ns from WSEL0 to the cell's flip on the drawn
slice against 0.597 ns on the schematic, so a write pulse timed on the schematic has less margin
there.

Using it
--------

``make slice`` runs the layout script, extracts the slice through ``signoff extract``, writes the
well report and the netlist with the wells, runs the own rule scripts and then
``signoff run signoff/slice.toml``. The own rule scripts are layout/own_rules.py (LU.b and the
wide-metal spacing of Metal1 to Metal5 and TopMetal2), tested by tests/test_layout_rules.py on
the cases in tests/cases/.

Design failures
---------------

**The script drew over its previous output.** Magic loaded the column_slice.mag of the last run
and painted the new slice on top of it. The script now empties its output folder first.

**First DRC run, 7 rule groups.** Via pads of 0.2 um broke the Metal1 enclosure of Via1 and the
minimum areas of Metal1 and Metal2, the source and drain vias sat 0.165 um (Metal1) and 0.175 um
(Metal2) from the gate contact, and the upper VDD well had one tie for 24 um of PMOS (LU.a).
Pads grew to 0.26 um by 0.36 um, stubs to at least 0.75 um, the source and drain vias moved 0.47
um below the gate contact and the well got a second tie.

**LVS refused the ideal wire loads.** spice/column_slice.sp holds the estimated data-line, well
and write-line capacitors. ``make slice`` now writes build/slice/column_slice.sp without them,
and that file is the slice's schematic for LVS.

**Amplifier wells of 13.2 fF per data line.** The first wells spanned 3 um of the slice and the
whole row height. Wells that hug the diffusion give 8.69 fF, which is still above the 7 fF
budget.

**A systematic offset of 26 mV.** The first routing put OUT beside DL over the whole amplifier
and RSEL_N0 beside DL alone, so OUT carried 1.5 fF more than OUTB and DL 3.1 fF more than DLB.
The nominal die then needed +26 mV to read a 1 (offset bench in the scratch configuration).
Mirrored columns, equal rows for each pair and copies of the read selects brought it to
-3.19 mV. The first mirrored version extended X1 and X2 over the whole amplifier as well, which
raised the slow sense delay from 1.78 ns to 2.43 ns, so those two tracks keep their own rows.

**The well report missed the write driver's well.** KLayout's netlist extraction only joins
shapes on one layer when the layer is declared conductive to itself, and the VDD bridge meets
its strap as a second Metal4 shape. Every layer is now declared so.

Not done
--------

- The sense delay row (0.8 ns) is not met at the slow corner. It reads 1.649 ns extracted and
  1.144 ns on the schematic, where the output latch takes 0.94 ns. A more compact amplifier,
  with the two DLB wells side by side and the two DL wells side by side, would roughly halve
  the OUT and OUTB tracks.
- The data-line wells give 8.69 fF at zero bias against the 7 fF budget, and the data-line
  wiring is about 19 fF against 2.2 fF estimated.
- The slice cannot abut its neighbours yet, because its control lines are vertical tracks.
- Wire resistance is not extracted (``parasitics = "c"``).
- The whole macro does not work with the drawn slice yet (256 bit errors at typ and slow, see
  above). The control lines need horizontal straps across the slice, or the control's drivers
  and read-gate timing need sizing against the drawn loads.
- The whole macro has not been signed off with the drawn slice. A plain deck gets it once the
  slice is a cell of signoff/bowlatch.toml, because signoff drops the deck's own copy, but the
  command benches (offset, trim) write spice/column_slice.sp into their decks themselves.
- No dummy devices, and no guard rings round the amplifier.
