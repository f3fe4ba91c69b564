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
RSEL_N, then fires SAE_N and ends WLEN. The split that the amplifier sees is frozen on the data
lines when the read gates close.

How the table is made
---------------------

Each column is one run of the trim search's accesses: the far row's two words (0xFF and 0x00)
are written and then both are read at codes 0 to 7. Each entry is the smaller of the two
splits, taken between DL and DLB at SAE_N's fall and signed toward the data. Every read in
every column returned the right word. All figures are schematic figures with reltol 1e-4.

The tt column comes from the split_column bench::

    signoff sim benches/outside_ci.toml split_column --corner typ --at vdd=0.9 --at temp=27

The ss and ff columns are the search runs of the trim bench, which reads exactly these accesses
at 0.9 V and 27 C on the corner's process::

    signoff sim signoff/bowlatch.toml trim --corner slow
    signoff sim signoff/bowlatch.toml trim --corner fast

Their splits were taken from each search's trace with the same measurement code
(measure.split_at_sense). The typ and fast columns are the split_column bench at the corner's
own point::

    signoff sim benches/outside_ci.toml split_column --corner typ
    signoff sim benches/outside_ci.toml split_column --corner fast

.. list-table:: Split at sense enable (mV)
   :header-rows: 1

   * - Code
     - Chain node
     - tt, 0.9 V, 27 C
     - ss, 0.9 V, 27 C
     - ff, 0.9 V, 27 C
     - typ (tt, 1.2 V, 27 C)
     - fast (ff, 1.32 V, 85 C)
   * - 0
     - 8
     - 133.65
     - 145.82
     - 120.19
     - 168.88
     - 180.94
   * - 1
     - 7
     - 129.90
     - 141.48
     - 119.24
     - 163.68
     - 174.65
   * - 2
     - 6
     - 101.39
     - 120.18
     - 87.55
     - 125.00
     - 133.01
   * - 3
     - 5
     - 89.60
     - 108.13
     - 75.85
     - 107.74
     - 113.79
   * - 4
     - 4
     - 55.69
     - 76.24
     - 44.47
     - 61.71
     - 65.93
   * - 5
     - 3
     - 41.96
     - 58.34
     - 34.58
     - 44.21
     - 47.43
   * - 6
     - 2
     - 15.03
     - 24.78
     - 12.57
     - 14.87
     - 17.90
   * - 7
     - replica
     - 2.74
     - 4.18
     - 2.67
     - 2.06
     - 3.82

Reading the table
-----------------

Code 7 gives 2.7 mV on the tt die at 0.9 V, 27 C, below the amplifier's offset sigma of about 4
mV, so a real die fails near its own offset. Code 0 gives 133.7 mV, inside the plan's 140 mV.
The mean step is 18.7 mV a code, but the steps alternate. A falling-node tap lands well past
the middle of its stage, so the step onto a falling node is 27 to 34 mV and the step from it to
the next rising node 12 to 14 mV (3.8 mV from code 1 to code 0). On the ff die codes 0 and 1 are
only 1 mV apart.

The nominal die reads every code at 0.9 V, 27 C on all three processes, so the search's last
passing code is 7. The guard is 4 (rtl/trim_pkg.sv), and the trim picks code 3 on each die.
Code 3 gives 89.6 mV on the tt die, close to the plan's 90 mV for code 7 − G. Code 4 gives
55.7 mV there and 44.5 mV on the ff die, under 60 mV, so we took a guard of 4.

The trim bench then reads at code 3 at each corner's own point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Command
     - Split at code 3
     - Clock-to-data at code 3
     - Clock-to-data at code 0
   * - slow (ss, 0.9 V, -40 C)
     - ``signoff sim signoff/bowlatch.toml trim --corner slow``
     - 112.66 mV
     - 6.48 ns
     - 6.75 ns
   * - typ (tt, 1.2 V, 27 C)
     - ``signoff sim signoff/bowlatch.toml trim --corner typ``
     - 107.31 mV
     - 2.29 ns
     - 2.36 ns
   * - tt, 0.9 V, 27 C
     - the same run, at ``vdd=0.9``
     - 88.66 mV
     - 4.62 ns
     - 4.77 ns
   * - fast (ff, 1.32 V, 85 C)
     - ``signoff sim signoff/bowlatch.toml trim --corner fast``
     - 113.62 mV
     - 1.74 ns
     - 1.80 ns
   * - ff, 0.9 V, 85 C
     - the same run, at ``vdd=0.9``
     - 74.44 mV
     - 3.47 ns
     - 3.57 ns

Every search read all eight codes without error and every measured read was right. On the ff
die at 0.9 V and 85 C, which the split row does not judge, code 3 still gives 74.4 mV. The
clock-to-data at code 0 on the slow corner, 6.75 ns, is the figure that the tester period at
0.9 V is derived from.

These figures were taken before the read-gate stack went from 1.2 um to 2.4 um for the drawn
slice and before the access latch was repaired. In the CI run with both, the trim still picks
code 3 on every die, and code 3 gives 162.9 mV at typ, 137.1 mV at slow and 168.4 mV at fast,
with clock-to-data at 0.9 V of 4.49 ns, 6.37 ns (6.64 ns at code 0) and 3.36 ns. The gates open
further before SAE closes them, so every code holds more split. The table above has not been
measured again with the wider stack.

The spreads that the tracking stages are meant to hold, from the columns above:

.. list-table::
   :header-rows: 1

   * - Spread of one code at 0.9 V, 27 C
     - Code 3
     - Code 4
     - Code 0
     - Aim
   * - ss against tt
     - 1.21
     - 1.37
     - 1.09
     - at most 1.3
   * - tt against ff
     - 1.18
     - 1.25
     - 1.11
     - at most 1.3

From the ff die at 0.9 V, 27 C to the fast corner the spread is 1.50 at code 3 and 1.51 at code 0,
inside the plan's 1.6. Code 0 gives 180.9 mV at the fast corner, against 235.9 mV with the
14-stage chain, which leaves more room under split_max's 300 mV.

At the chosen code 3 both spreads are inside 1.3. Code 4 still runs 37% higher on the ss die
than on the tt die, and the faster codes more, because the fixed part of the tap path (tap
inverters, tap mux, SAE buffer and read-gate close) does not track the cell.

Attempts at one stage a code
----------------------------

The plan asks for code 0 at most 140 mV and about 16 to 19 mV a code on the tt die at 0.9 V,
27 C. Two stages of the chain take about 105 ps there, whatever their size, which gives 30 to
35 mV in the middle of the range. These were the attempts, each run with the split_column bench
at tt, 0.9 V, 27 C:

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

The third is the netlist. An even step needs the falling taps about a quarter of a stage
earlier, which the size of their first inverter has not given so far, so the step stays open.

Note that the read gates open only as RSEL_N falls through its four-high stack after PRE_N
rises, about 0.35 ns after the wordline at tt, 0.9 V. Opening the gates with READ alone would
start the split with the wordline and make the table track better. That change is not in this
netlist.
