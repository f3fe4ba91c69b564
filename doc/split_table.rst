Split at sense enable
=====================

The sense timer starts from a replica wordline, a wordline driver with the gate and wire load of
one row, which takes its own copy of WLEN (WLEN_EARLY). That copy does not carry the 16 row
drivers, so the replica rises a little ahead of the selected wordline. The replica drives a
chain of 8 delay stages, and every second stage pulls down through a copy of the cell's access
and pull-down devices. Code 7 takes the replica itself, code 6 chain node 2 and codes 5 to 0
chain nodes 3 to 8, so from code 6 on each code adds one stage. The rising nodes (the replica,
2, 4, 6, 8) reach the tap mux through one minimum inverter. The falling nodes (3, 5, 7) need two
inverters for the same edge, and the first has a wide pull-up so that it trips early on the slow
falling edge. The selected tap raises SAE, which closes the read gates through a 6 um pull-up on
RSEL_N, then fires SAE_N and ends WLEN. At the fastest codes the sense timer's PULSE_DONE
comes later and ends WLEN instead (see Read energy by block). The split that the amplifier sees is
frozen on the data lines when the read gates close.

The table below is measured on the drawn column slice. signoff/bowlatch.toml lists the slice as a
cell, so the trim bench and every other bench that holds it simulate all eight slices from the
extracted layout with their n-well junctions, and every other block from its schematic.

The table was measured before the register clock gates and the WLEN gate for each group of rows
went in (see Read energy by block). Those changes moved the replica's lead, and the splits at a
given code grew. In the CI run of that netlist the trim bench picked code 2 on tt and ff and
code 3 on ss, with 84.77 mV at typ, 80.39 mV at slow and 83.33 mV at fast, and 74.92 mV for the
tt die at 0.9 V, 27 C. The table has not been measured again on it.

The table on a wordline for each column
---------------------------------------

With one wordline for each column of the mux and the wordline's end at the later of SAE and
PULSE_DONE, the unselected column's bitlines stay precharged, so the selected column's
reference bitline is no longer dragged down, and every code holds more split. The columns at
0.9 V and 27 C are the search runs of CI's trim bench on the commit that added both changes
(``make test`` in a clean clone, 2026-12-25), taken from each search's trace with the bench's
own functions as below. The typ, slow and fast columns are the split_column bench of
benches/outside_ci.toml at each corner's own point (``signoff sim benches/outside_ci.toml
split_column --corner typ,fast,slow``, same day and netlist). All figures are from the
extracted slice, and an asterisk marks a code at which the nominal die read wrong bits. The
predecoder's line drivers came after these runs. The search runs of the trim bench on the
netlist that holds them (runs of 2026-12-26, below) give every entry of the three 0.9 V
columns within 0.7 mV, since the search reads only the far row; the typ, slow and fast columns
were not run again.

.. list-table:: Split at sense enable (mV), extracted slice
   :header-rows: 1

   * - Code
     - Chain node
     - tt, 0.9 V, 27 C
     - ss, 0.9 V, 27 C
     - ff, 0.9 V, 27 C
     - typ (tt, 1.2 V, 27 C)
     - slow (ss, 0.9 V, -40 C)
     - fast (ff, 1.32 V, 85 C)
   * - 0
     - 8
     - 123.69
     - 128.87
     - 118.15
     - 148.03
     - 131.80
     - 155.36
   * - 1
     - 7
     - 118.62
     - 121.94
     - 112.46
     - 138.00
     - 125.10
     - 144.82
   * - 2
     - 6
     - 102.35
     - 108.47
     - 92.95
     - 114.58
     - 111.28
     - 118.00
   * - 3
     - 5
     - 96.23
     - 101.53
     - 85.17
     - 105.56
     - 106.08
     - 103.05
   * - 4
     - 4
     - 74.18
     - 85.64
     - 52.12
     - 68.43
     - 90.57
     - 67.79
   * - 5
     - 3
     - 62.20
     - 77.89
     - 39.63
     - 51.52
     - 84.24
     - 45.96
   * - 6
     - 2
     - 25.86
     - 53.02
     - 10.12
     - 13.29
     - 62.78
     - 15.22
   * - 7
     - replica
     - 1.13*
     - 14.03
     - -2.26*
     - -3.15*
     - 25.07
     - -2.22*

Code 7 on the tt die now sits at 1.1 mV and code 0 at 123.7 mV, inside the plan's few mV and
140 mV. The tt and ff dies fail only code 7 and the ss die fails none, so the trim picks code 3
on tt and ff and code 4 on ss. The steps are still uneven (5 to 36 mV a code on the tt die
against a mean of 17.5 mV), because every second stage tracks, and the taps have not been
moved. The tables below are the fourth cut's and are kept for the record.

The worst read at each die's code
--------------------------------

The split_sae row is judged on the trim bench's reads at the code that the die's own search
picks at 0.9 V and 27 C. After the three words are written (word 30, word 0, then word 31), the
bench reads word 0, whose row group (A[4:3]) differs from that of the write before it, then word
30, back in the far row's group, and then word 31 in word 30's row, all at the code. The figure
is the smallest split of the three reads over all eight bits, taken between DL and DLB at
SAE_N's fall and signed toward the data. Each line below is one point of the trim bench on the
extracted slice; the ss points hold code 4 and the tt and ff points code 3, as each die's search
returns. The typ line is ``signoff sim signoff/bowlatch.toml trim --corner typ``, and the other
twelve are the crossings of 0.9 V and 1.32 V with -40 C and 85 C for each die (runs of
2026-12-26)::

    signoff sim benches/corners.toml trim --corner slow,slow_hot_low,slow_cold_high,slow_hot_high,\
        typical_cold_low,typical_hot_low,typical_cold_high,typical_hot_high,\
        fast_cold_low,fast_hot_low,fast_cold_high,fast

The split of each read was taken from the measurement deck's trace with the bench's own
functions (measure.split_at_sense), and split_sae is the smallest of the three. CI's run of
2026-12-26 gave the same split_sae and clock-to-data at typ, slow and fast.

.. list-table:: Split at sense enable (mV) at the die's trim code, extracted slice
   :header-rows: 1

   * - Point
     - Die, code
     - Word 0 after a write of word 30 (new group)
     - Word 30 after word 0 (new group)
     - Word 31 after word 30 (same row)
     - split_sae
     - Clock-to-data at the point (ns)
   * - typ (tt, 1.2 V, 27 C)
     - tt, 3
     - 109.84
     - 108.88
     - 109.57
     - 108.88
     - 2.504
   * - slow (ss, 0.9 V, -40 C)
     - ss, 4
     - 92.86
     - 91.81
     - 93.20
     - 91.81
     - 7.090
   * - ss, 0.9 V, 85 C
     - ss, 4
     - 83.74
     - 83.67
     - 84.22
     - 83.67
     - 6.426
   * - ss, 1.32 V, -40 C
     - ss, 4
     - 92.55
     - 94.18
     - 91.59
     - 91.59
     - 2.248
   * - ss, 1.32 V, 85 C
     - ss, 4
     - 86.03
     - 85.95
     - 85.06
     - 85.06
     - 2.525
   * - tt, 0.9 V, -40 C
     - tt, 3
     - 102.73
     - 102.11
     - 102.74
     - 102.11
     - 5.273
   * - tt, 0.9 V, 85 C
     - tt, 3
     - 93.48
     - 93.28
     - 93.84
     - 93.28
     - 4.889
   * - tt, 1.32 V, -40 C
     - tt, 3
     - 117.66
     - 119.21
     - 121.34
     - 117.66
     - 1.973
   * - tt, 1.32 V, 85 C
     - tt, 3
     - 111.44
     - 110.42
     - 110.50
     - 110.42
     - 2.193
   * - ff, 0.9 V, -40 C
     - ff, 3
     - 93.65
     - 92.68
     - 92.48
     - 92.48
     - 3.908
   * - ff, 0.9 V, 85 C
     - ff, 3
     - 83.11
     - 82.71
     - 81.15
     - 81.15
     - 3.743
   * - ff, 1.32 V, -40 C
     - ff, 3
     - 116.66
     - 115.66
     - 116.37
     - 115.66
     - 1.685
   * - fast (ff, 1.32 V, 85 C)
     - ff, 3
     - 108.42
     - 105.64
     - 107.25
     - 105.64
     - 1.887

Every point holds at least 60 mV; the lowest is 81.15 mV on the ff die at 0.9 V, 85 C. A read
whose row group changes holds within 3% of the same-row read at every point, since the
predecoder's line drivers settle the new group line before WLEN rises. ``benches/corners.toml``
holds these twelve points under its row split_sae_crossings, run by ``make corners``. signoff
sim also prints the trim bench's other locked rows at each point, so clock_to_data_typ, whose
corner is typ, shows as missed at the six 0.9 V points and at ss, 1.32 V, 85 C; it is judged
only at typ.

How the table is made
---------------------

Each column is one run of the trim search's accesses: the far row's two words (0xFF and 0x00)
are written and then both are read at codes 0 to 7. Both words lie in one row group, so no read
of the table changes the row group; the split_sae figures are those of the table above, whose
reads change it. Each entry is the smaller of the two
splits, taken between DL and DLB at SAE_N's fall and signed toward the data. Entries marked
with an asterisk are codes at which the nominal die read 8 or 16 wrong bits. All figures are from the
extracted slice.

The tt, ss and ff columns at 0.9 V and 27 C are the search runs of the trim bench, which reads
exactly these accesses on the corner's process::

    signoff sim signoff/bowlatch.toml trim --corner typ
    signoff sim signoff/bowlatch.toml trim --corner slow
    signoff sim signoff/bowlatch.toml trim --corner fast

Their splits were taken from each search's trace with the bench's own measurement code
(measure.split_at_sense). The typ and fast columns are the split_column bench at the corner's
own point, run from a scratch copy of benches/outside_ci.toml that holds the slice's cell
entry::

    signoff sim COPY split_column --corner typ
    signoff sim COPY split_column --corner fast

The same bench at the slow corner stopped in its start-up (see the note on the slow corner
below). The slow column comes from its deck run by hand with the start-up (the first 50 ns) at reltol
1e-4 in place of 1e-5. The accesses keep the bench's own tolerance.

.. list-table:: Split at sense enable (mV), extracted slice, fourth cut
   :header-rows: 1

   * - Code
     - Chain node
     - tt, 0.9 V, 27 C
     - ss, 0.9 V, 27 C
     - ff, 0.9 V, 27 C
     - typ (tt, 1.2 V, 27 C)
     - slow (ss, 0.9 V, -40 C)
     - fast (ff, 1.32 V, 85 C)
   * - 0
     - 8
     - 86.54
     - 93.38
     - 74.53
     - 101.68
     - 94.56
     - 109.23
   * - 1
     - 7
     - 83.96
     - 90.96
     - 72.23
     - 98.12
     - 92.45
     - 103.24
   * - 2
     - 6
     - 58.59
     - 76.85
     - 41.24
     - 63.44
     - 79.80
     - 70.71
   * - 3
     - 5
     - 45.33
     - 66.97
     - 30.42
     - 45.44
     - 73.54
     - 53.76
   * - 4
     - 4
     - 11.93
     - 34.91
     - 4.44
     - 6.75
     - 47.09
     - 13.42
   * - 5
     - 3
     - 3.65
     - 16.75
     - 0.88*
     - -0.22*
     - 33.11
     - 4.04*
   * - 6
     - 2
     - -3.19*
     - 7.67*
     - -3.49*
     - -4.46*
     - none*
     - -3.58*
   * - 7
     - replica
     - -3.50*
     - none*
     - -3.61*
     - -4.27*
     - none*
     - -4.06*

Where the table says none, a read before it did not end within its cycle, so sense enable never
fell in the read that the table would take. This happens at code 7 on the ss die at 27 C and at
codes 6 and 7 at slow, and each of those codes read 8 or 16 wrong bits.

Compared with the schematic slice, every code holds about 35% less split at 0.9 V and 27 C on
the tt die (86.5 mV against 133.7 mV at code 0). The data lines carry 23 fF of extracted wiring
and well junction against 9 fF estimated, and the read gates open later behind the longer
read-select tracks. The fastest codes lose the most, so the nominal dies now fail codes 5 to 7
instead of reading every code.

Sizing the guard
----------------

The search reads every code at 0.9 V and 27 C, and the trim takes the last passing code less
the guard G. On the drawn slice the nominal dies last pass code 5 (tt and ss) and code 4 (ff).
The split_sae row (at least 60 mV) is judged at each corner's own point, so the code that the
tt die picks must hold 60 mV at typ, the ss die's at slow and the ff die's at fast.

=====  ==================  ==================  ==================
G      tt die, typ         ss die, slow        ff die, fast
=====  ==================  ==================  ==================
2      code 3, 45.44 mV    code 3, 73.54 mV    code 2, 70.71 mV
3      code 2, 63.44 mV    code 2, 79.80 mV    code 1, 103.24 mV
4      code 1, 98.12 mV    code 1, 92.45 mV    code 0, 109.23 mV
=====  ==================  ==================  ==================

G = 2 fails on the tt die at typ. We took G = 3 (rtl/trim_pkg.sv), the smallest guard that
holds every corner. It leaves the ff die one code above rejection (last passing code 4) where
G = 4 left none, and with a three-bit code last + 3 and last - 3 never agree modulo 8, so a
guard applied toward the faster codes gives a different code from the right one. The margin is
thin on the tt die at typ, 3.4 mV over the limit. Note that on a real die the amplifier's offset
(about 4 mV sigma) moves the last passing code, which the nominal search does not show.

Trim bench at G = 3
-------------------

Each line is one ``signoff sim signoff/bowlatch.toml trim --corner C`` run on the extracted
slice. That command also runs the corner at ``vdd=0.9``, where clock_to_data is judged. The slow
rows could not come from the bench (see below) and are the same measurement deck at code 2 run
by hand with the start-up at reltol 1e-4, measured with the bench's own functions.

.. list-table::
   :header-rows: 1

   * - Point
     - Search errors, codes 0 to 7
     - Code
     - Split
     - Clock-to-data
     - Clock-to-data at code 0
   * - typ (tt, 1.2 V, 27 C)
     - 0 0 0 0 0 0 8 8
     - 2
     - 63.39 mV
     - 2.512 ns
     - 2.546 ns
   * - tt, 0.9 V, 27 C
     - 0 0 0 0 0 0 8 8
     - 2
     - 56.87 mV
     - 5.129 ns
     - 5.165 ns
   * - slow (ss, 0.9 V, -40 C), by hand
     - 0 0 0 0 0 0 8 16
     - 2
     - 80.13 mV
     - 7.325 ns
     - 7.536 ns
   * - fast (ff, 1.32 V, 85 C)
     - 0 0 0 0 0 8 8 8
     - 1
     - 103.25 mV
     - 1.910 ns
     - 1.919 ns
   * - ff, 0.9 V, 85 C
     - 0 0 0 0 0 8 8 8
     - 1
     - 70.83 mV
     - 3.815 ns
     - 3.823 ns

split_sae holds at all three corners and clock_to_data at 0.9 V stays under 8 ns, with 7.325 ns
at slow. The stretch row clock_to_data_typ misses 2.5 ns by 12 ps. The code costs little time
at 1.2 V. Code 0 is 34 ps slower than code 2 for 38 mV more split, so 12 ps from a faster tap
would cost roughly 13 mV, against 3.4 mV of margin at typ. The taps were left where they are.

The slow corner
---------------

At ss, 0.9 V, -40 C both decks that we ran on the drawn slice (the trim bench's measurement
deck at code 2 and the split_column deck) stop at 46.06 ns with 'timestep too small' on CLK,
inside the start-up at reltol 1e-5. The supply ramp leaves all 256 bitcells balanced (node Q of
every cell at 0.4455 V, half the supply), and at -40 C they regenerate so slowly that
all of them flip together 36 ns after the ramp. With the schematic slice they settled without an
error, and with reltol 1e-4 for the start-up the same decks run through. The benches' start-up is
not part of the slice, so this stays open.

Spreads
-------

The spreads that the tracking stages are meant to hold, from the 0.9 V, 27 C columns:

.. list-table::
   :header-rows: 1

   * - Spread of one code at 0.9 V, 27 C
     - Code 2
     - Code 3
     - Code 0
     - Aim
   * - ss against tt
     - 1.31
     - 1.48
     - 1.08
     - at most 1.3
   * - tt against ff
     - 1.42
     - 1.49
     - 1.16
     - at most 1.3

On the drawn slice the spreads at the middle codes are wider than on the schematic (1.21 and
1.18 at code 3 there). The fixed part of the tap path (tap inverters, tap mux, SAE buffer and
read-gate close) does not track the cell, and it is now a larger share of a smaller split.

Steps
-----

The steps still alternate. On the tt die at 0.9 V, 27 C code 1 to code 0 is 2.6 mV, code 2 to
code 1 25.4 mV, code 3 to code 2 13.3 mV and code 4 to code 3 33.4 mV. A falling-node tap lands
well past the middle of its stage, so the step onto a falling node is large and the step from it
to the next rising node small. An even step needs the falling taps about a quarter of a stage
earlier.

Earlier figures on the schematic slice
--------------------------------------

On the schematic slice every nominal die read all eight codes, the guard was 4 and each die
picked code 3. CI gave 162.9 mV (typ), 137.1 mV (slow) and 168.4 mV (fast) there, with a
clock-to-data at 0.9 V of 4.49 ns, 6.37 ns and 3.36 ns. These attempts at one stage a code were
made on the schematic slice with the split_column bench at tt, 0.9 V, 27 C:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 0 to code 7 (mV)
     - Result
   * - 14 stages, taps on the even nodes only, two stages a code
     - 172.5, 158.0, 135.2, 104.8, 70.3, 38.0, 14.0, 2.7
     - monotonic, code 0 over 140 mV, steps of 15 to 35 mV
   * - 8 stages, taps on every node from node 2, rising taps through an inverter with a two-high
       pull-down, falling taps through two inverters (0.45 um first pull-up)
     - 165.7, 133.8, 141.0, 92.7, 101.2, 44.1, 52.5, 23.0
     - not monotonic, and code 7 far from zero (see the design failure notes)
   * - 8 stages as above, rising taps through one minimum inverter, falling taps through a
       0.5 um pull-up and a minimum inverter
     - 133.7, 129.9, 101.4, 89.6, 55.7, 42.0, 15.0, 2.7
     - monotonic, code 0 inside 140 mV, mean step 18.7 mV but alternating between about 12 and
       30 mV

The third is the present netlist.

Note that the read gates open only as RSEL_N falls through its four-high stack after PRE_N
rises, about 0.35 ns after the wordline at tt, 0.9 V. Opening the gates with READ alone would
start the split with the wordline and make the table track better. That change is not in this
netlist.
