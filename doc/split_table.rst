Split at sense enable
=====================

The sense timer starts from a replica wordline, a wordline driver with the gate and wire load of
one row, which takes its own copy of WLEN (WLEN_EARLY). That copy does not carry the 16 row
drivers, so the replica rises a little ahead of the selected wordline. The replica drives a
chain of 14 delay stages, and every second stage pulls down through a copy of the cell's access
and pull-down devices. Code 7 takes the replica itself and code k takes chain node 14 - 2k, so
each code adds two stages. The selected tap raises SAE, which closes the read gates through a
6 um pull-up on RSEL_N, then fires SAE_N and ends WLEN. The split that the amplifier sees is
frozen on the data lines when the read gates close.

How the table is made
---------------------

Each column is one run of the trim search's accesses: the far row's two words (0xFF and 0x00)
are written and then both are read at codes 0 to 7. Each entry is the smaller of the two
splits, taken between DL and DLB at SAE_N's fall and signed toward the data. Every read in
every column returned the right word. All figures are schematic figures with reltol 1e-4.

The two corner columns at their own supply and temperature come from the split_column bench::

    signoff sim benches/outside_ci.toml split_column --corner typ
    signoff sim benches/outside_ci.toml split_column --corner fast

The four 0.9 V columns were run from a scratch folder with the same netlists, stimulus and
probe as that bench, and can be repeated with ``--corner slow`` and with
``--at vdd=0.9 --at temp=27`` at each corner. The ss columns were run before the supply ramp got
its 0.25 ns breakpoints, which changes only the start-up.

.. list-table:: Split at sense enable (mV)
   :header-rows: 1

   * - Code
     - tt, 0.9 V, 27 C
     - ss, 0.9 V, 27 C
     - ff, 0.9 V, 27 C
     - slow (ss, 0.9 V, -40 C)
     - typ (tt, 1.2 V, 27 C)
     - fast (ff, 1.32 V, 85 C)
   * - 0
     - 172.5
     - 179.1
     - 166.8
     - 178.6
     - 220.2
     - 235.9
   * - 1
     - 158.0
     - 166.1
     - 147.2
     - 165.5
     - 199.5
     - 212.0
   * - 2
     - 135.2
     - 146.8
     - 121.6
     - 147.2
     - 169.4
     - 179.2
   * - 3
     - 104.8
     - 124.9
     - 89.1
     - 126.1
     - 128.8
     - 136.6
   * - 4
     - 70.3
     - 94.2
     - 56.7
     - 97.4
     - 83.3
     - 88.2
   * - 5
     - 38.0
     - 56.8
     - 30.8
     - 61.9
     - 42.3
     - 47.6
   * - 6
     - 14.0
     - 23.3
     - 11.1
     - 29.1
     - 14.0
     - 17.4
   * - 7
     - 2.7
     - 4.2
     - 2.6
     - 6.2
     - 2.1
     - 3.8

Reading the table
-----------------

Code 7 gives 2.7 mV on the tt die at 0.9 V, 27 C, below the amplifier's offset sigma of about 4
mV, so a real die fails near its own offset. The steps are not even. Near code 0 the split grows
by about 15 mV a code and in the middle by 30 to 35 mV, so the split flattens toward 180 mV at
0.9 V. We have not separated the causes of that flattening. Code 0 gives 172.5 mV on the tt die,
above the plan's 140 mV. Two delay stages are the smallest step that keeps every tap on a rising
node, and their delay (about 105 ps at tt, 0.9 V) did not move with the stage size (see the
design failure notes). Code 0 still stays below 300 mV at the fast corner, which the pattern
bench checks as split_max.

The nominal die reads every code at 0.9 V, 27 C on all three processes, so the search's last
passing code is 7. The guard is 3 (rtl/trim_pkg.sv), and the trim picks code 4 on each die.
At code 4 the split is 97.4 mV at slow, 83.3 mV at typ and 88.2 mV at fast, against the 60 mV
of split_sae. Code 5 gives 42.3 mV at typ, so a guard of 2 would miss the row there.

The chosen code was then run at each corner's own point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Command
     - Split at code 4
     - Clock-to-data at code 4
   * - slow (ss, 0.9 V, -40 C)
     - ``signoff sim signoff/bowlatch.toml trim --corner slow`` (search picked code 4)
     - 97.11 mV
     - 6.40 ns (7.04 ns at code 0)
   * - typ (tt, 1.2 V, 27 C)
     - ``signoff sim benches/outside_ci.toml split_window --corner typ --at code=4``
     - 83.02 mV
     - 2.26 ns
   * - fast (ff, 1.32 V, 85 C)
     - ``signoff sim benches/outside_ci.toml split_window --corner fast --at code=4``
     - 88.14 mV
     - 1.72 ns

The trim bench itself was not run at typ and fast. Its search at 0.9 V, 27 C would read the
same deck as the tt and ff columns above, where every code read back.

The spreads that the tracking stages are meant to hold, taken at code 4 and code 3:

.. list-table::
   :header-rows: 1

   * - Spread of one code
     - Code 4
     - Code 3
     - Aim
   * - ff die, 0.9 V, 27 C to 1.32 V, 85 C
     - 1.56
     - 1.53
     - at most 1.6
   * - fast corner against tt, 0.9 V, 27 C
     - 1.25
     - 1.30
     - at most 1.6
   * - ss against tt at 0.9 V, 27 C
     - 1.34
     - 1.19
     - at most 1.3
   * - tt against ff at 0.9 V, 27 C
     - 1.24
     - 1.18
     - at most 1.3

The ss die runs 34% above the tt die at code 4 and more at the faster codes. The likely cause is
the part of the path that does not track the cell (the tap mux, the SAE buffer and the read-gate
drivers), which we have not checked stage by stage. The spread between the slow and fast corners
at code 4 stays inside the split window, so the guard of 3 still holds 60 mV everywhere.

Note that the read gates open only as RSEL_N falls through its four-high stack after PRE_N
rises, about 0.35 ns after the wordline at tt, 0.9 V. Opening the gates with READ alone would
start the split with the wordline and make the table track better. That change is not in this
netlist.
