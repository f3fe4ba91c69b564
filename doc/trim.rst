Trim engine
===========

The trim engine (rtl/trim_engine.sv) finds the sense-enable code of a die on the tester. When
test rises it takes the macro's pins, writes the checkerboard to all 32 words, and then reads
every word at code 0, 1, 2 and onward. It stops at the first code that reads a wrong bit, or
after code 7, and returns the last passing code less the guard G, which is the constant GUARD
of rtl/trim_pkg.sv (3 today). While test is low the system's own pins pass straight through to
the macro.

On the checkerboard every cell is unlike its four neighbours. Bit i of the word at address a
sits in physical column 2i + a[0] of row a[4:1], so every word is either all ones or all zeros
(0xFF where a[1] differs from a[0]), and each amplifier reads both values. The engine walks
the addresses in the order 0, 1, 3, 2, 4, 5, 7, 6 and so on, for its writes and for each code's
reads. In that order every read wants the opposite word of the read before it, across the
change of code too. A read that never completes leaves the output latch at the previous word,
so it shows up as wrong bits instead of passing unnoticed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Test clock. It is also the macro's CLK during a trim.
   * - rst_n
     - input
     - Asynchronous reset, active low. It clears the result and stops any access.
   * - test
     - input
     - A rising edge, seen at clk, starts a trim. While high the engine drives the macro.
   * - sys_cs, sys_we, sys_addr[4:0], sys_d[7:0], sys_trim[2:0]
     - input
     - The system's access and its stored code, passed through while test is low.
   * - mem_cs, mem_we, mem_addr[4:0], mem_d[7:0], mem_trim[2:0]
     - output
     - To the macro's CS, WE, A, D and TRIM.
   * - mem_q[7:0]
     - input
     - The macro's Q.
   * - done, pass, code[2:0]
     - output
     - The result. They are cleared when a trim starts and held from its end until the next one.

The result is worked out in 32-bit arithmetic, so it cannot wrap on the 3-bit code:

.. list-table::
   :header-rows: 1

   * - First failing code
     - Last passing code
     - pass
     - code (G = 3)
   * - 0
     - none
     - 0
     - 0
   * - 1 to G
     - 0 to G - 1
     - 0
     - 0
   * - k from G + 1 to 7
     - k - 1
     - 1
     - k - 1 - G
   * - none
     - 7
     - 1
     - 7 - G

The package is checked at elaboration. A GUARD outside 1 to 7 stops both Icarus and Yosys with
an error, because a guard of 0 would pass a die with no margin and one of 8 would pass none.

Sequence
--------

The macro samples its inputs at the rising edge of CLK, and Q is valid a clock-to-data later.
The engine's outputs come from registers, so an access launched at one edge is sampled by the
macro at the next edge, and its Q is compared at the edge after that. A small tag (valid,
expected bit, code and last word of the code) follows each read through that one extra stage,
so the engine keeps issuing a read every cycle. Note that this requires the tester period to
exceed the macro's clock-to-data at code 0 plus the engine's input path and setup.

The example is a die whose first wrong bit is at code 5, in word 6. Edges are counted from the
one that sees test high, and the reads of code 5 are launched from edge 192 on.

.. list-table::
   :header-rows: 1

   * - Edge
     - Engine launches
     - Macro samples
     - Engine compares
   * - 0
     - write 0 with 0x00
     -
     -
   * - 1
     - write 1 with 0xFF
     - write 0
     -
   * - 31
     - write 30 with 0xFF
     - write 31
     -
   * - 32
     - read 0 at code 0
     - write 30
     -
   * - 33
     - read 1 at code 0
     - read 0
     -
   * - 34
     - read 3 at code 0
     - read 1
     - read 0 against 0x00
   * - 199
     - read 6 at code 5
     - read 7
     - read 5 against 0xFF
   * - 200
     - read 8 at code 5
     - read 6
     - read 7 against 0x00
   * - 201
     - nothing
     - read 8
     - read 6 against 0xFF, wrong

At edge 201 the compare finds the wrong bit. done rises with pass = 1 and code = 5 - 1 - 3 = 1,
and mem_cs falls, so the macro sees one read past the failing one and nothing after. A die that
never fails launches 32 writes and 256 reads and raises done at edge 289, about 2.9 us at a
10 ns period.

Synthesis
---------

``yosys -p 'read_slang rtl/trim_pkg.sv rtl/trim_engine.sv; synth -top trim_engine; stat'``
gives 117 generic cells, of which 22 are flip-flops with asynchronous reset (15 of them with an
enable). The flip-flops are the test edge detector, the write and read states, the 5-bit index,
the 3-bit code counter, the 6-bit compare tag and the 5-bit result. The place-and-route flow and
its timing are a separate step (trim_flow).

Testbench
---------

tb/trim_tb.sv runs the engine against the macro's real-number model (bowlatch_model in
model/bowlatch_model.sv) in Icarus Verilog 13 with a 10 ns clock. A second instance of the model,
given the same offsets, serves the testbench's own searches. They are plain procedural code that
launches an access every cycle and takes Q at the edge after the access was sampled, the same
timing as the engine's. Each die is checked in three ways:

* the engine's pass and code against the reference full search, in the same address order, and
  against the result the die was built to give;
* the trim bench's short search (the far row's words 30 and 31 written, then both read at codes
  0 to 7, then the guard) against the engine's result, as benches/trim.py does on transistors;
* the engine's own accesses, by a monitor: every write carries the word of the physical map,
  all 32 words are written before the first read, each code reads every word once at its own
  code, each read is unlike the one before, and the number of reads matches the first failing
  code.

The result must also hold, unchanged, for three cycles with test high and after test falls, and
with test low the macro's pins must equal random system values.

The model decides a stored 1 right while the bit's offset is below an upper threshold, and a
stored 0 right while the offset is at or above a lower one. The two are not mirror images, because
a small part of the data lines' difference does not follow the data, and a read near its offset
resolves late, after the edge that would take its Q, so the window that the engine sees is
narrower than the split alone. The testbench measures both thresholds at every code through the
model's ports, by bisecting bit 0's offset on a third instance (40 steps over -1 to 1 V), with the
read before each trial wanting the opposite value. Those trials stay on a die of their own, away
from the two that are compared. The model ignores every edge while a read is still resolving, so
each search, trim and trial starts once all three dies are idle, which the testbench reads from
the model's busy flag (bounded by 100,000 cycles). The engine and the reference therefore see the
same sequence from idle, and both take Q at the rising edge.

A directed die has one bit whose offset sits halfway inside the window that the codes before its
failing code share and beyond that code's own threshold, on the side that reads a stored 1 wrong
or on the side that reads a stored 0 wrong, with every other bit at zero. Each case names its
side, and the other side is tried when the first leaves no room of at least 0.1 mV.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Expected
   * - fails at code 0 (a positive and a negative offset, bits 3 and 6)
     - pass 0, code 0
   * - first failure at code G - 1 (below the guard)
     - pass 0, code 0
   * - first failure at code G
     - pass 0, code 0
   * - first failure at code G + 1
     - pass 1, code 0
   * - first failure at each code from G + 2 to 7, where one offset can place it
     - pass 1, code k - 1 - G
   * - one read at code 1, and one at code G + 1, that does not complete in one bit
     - fails at that code
   * - never fails
     - pass 1, code 7 - G
   * - reset 100 cycles into a trim, off the clock grid, then released with test still high
     - outputs known and cleared at once, then the same result as without the reset
   * - test falling 60 cycles into a trim
     - the pins pass through at once and done stays low, then a new trim gives the reference result
   * - random dies, each bit's offset drawn from the model's offset_sigma_mv with $dist_normal
     - the reference full search's result

The read that does not complete is made in the testbench: it holds one bit of Q at its previous
value for exactly one read. A search whose consecutive reads could share a value (an ascending
order with 0x00, 0xFF, 0xFF, 0x00) misses that read when the held value happens to equal the
expected one, and the case fails it. Reset is first asserted before any clock edge, and every
output is checked for X and Z right after it, at every falling clock edge from then on, and
during the reset inside a trim. Each check that finds one counts in unknown_outputs.

The bench trim_logic (benches/trim_logic.py) compiles the engine, the model and the testbench
once and runs them at two points of the model. At the tester point (model/params/tester.txt)
it runs 200 random dies on seed 1 and every directed case that the measured windows allow. The
die that never fails is required only at the second point, because the extracted slice reads
wrong bits at the fastest codes on the nominal die (see Split at sense enable), so the tester point
may have no die that passes code 7. That point is the wide window
(tests/cases/trim_wide_window.txt, round test values with splits of 180 mV down to 10 mV), with
every case, 50 random dies on seed 2 and an offset sigma of 6 mV. The bench prints each failure
and each unknown output (the first 50 of a run), and the sums as failures and unknown_outputs.

The figures below come from one run of ``python3 benches/trim_logic.py`` (2026-12-26), the
trim_logic step of ``make trim``, with the model and its tester point as generated by
model/extract.py at tt, 0.9 V, 27 C from block decks with the extracted slice. They are runs of
the model, not of transistors. Both points gave 0 failures and 0 unknown outputs, in 24 s for
the whole bench. The windows that the testbench measured at
the tester point are:

.. list-table:: Offsets that read both values at the tester point (mV), model
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - stored 1 reads below
     - 119.79
     - 114.07
     - 99.45
     - 93.17
     - 72.94
     - 63.43
     - 29.06
     - 5.06
   * - stored 0 reads from
     - -121.47
     - -115.95
     - -101.12
     - -94.77
     - -74.29
     - -64.66
     - -29.37
     - -4.06

Every window holds a zero offset, so the nominal model reads every code, and every directed case
ran, a die that first fails at code 7 and one that never fails among them. Of the 200 random
dies, 178 first failed at code 7 and 22 never failed, and the engine gave them code 3 and code 4.
At the wide window the 50 random dies split 27 that first fail at code 7 and 23 that never fail.

The planted fault tests/faults/guard_toward_faster.patch applies the guard toward the faster
codes (last passing code plus G). Because G = 3, the faulty code differs modulo 8 from the right
one for every last passing code, so the bench catches it through the code alone, and the pass
flag stays right under the fault. On a patched copy the same two runs gave 410 and 114
failures, the first at the die whose first failure is at G + 1 (code 6 in place of code 0).

Full search on transistors
--------------------------

``make trim`` synthesises the engine, runs trim_logic and then runs the engine's full search
once on the transistor macro at tt, 0.9 V, 27 C, with the eight column slices from the drawn
and extracted layout and every other block from its schematic (the trim bench's cells). The
engine's accesses do not depend on Q until it stops, so benches/trim_full.py dumps the whole
sequence from the RTL (tb/trim_replay_tb.sv against a perfect memory), checks it against the
physical map, plays the 32 writes and 256 reads in one deck of 288 accesses at a 10 ns period
(the trim bench's deck, header and tolerance), reads each word from Q 0.5 ns before the next
edge and replays those words into the RTL for the engine's own result. In the deck the inputs
change half a period before their edge, as in every macro bench, not just after it as from the
engine's registers. The macro's setup and hold are not measured yet.

The deck ran once, through the last step of ``make trim`` (``signoff sim benches/outside_ci.toml
trim_full --corner typ``), at tt, 0.9 V, 27 C with the extracted slice. It took 110 minutes of one
core (105,205 time points, 6,576 s of analysis), and a later ``make
trim`` takes the same deck's stored trace. Every read passed at codes 0 to 5. At code 6 every
zero word in column 1 (addresses 3, 7, 11 and so on, A[0] = 1) read 0xFF, 64 wrong bits in 8
reads, while every other word read right, and at code 7 16 reads failed whole (128 bits). The
words replayed into the RTL gave:

.. list-table:: Full search on transistors, tt, 0.9 V, 27 C, extracted slice
   :header-rows: 1

   * - Figure
     - Value
   * - First failing code
     - 6 (word 3, the third read at that code)
   * - Last passing code
     - 5
   * - Reads the engine made
     - 196
   * - pass
     - 1
   * - code
     - 2

The engine's code 2 is the same as the trim bench's short search on the tt die at 0.9 V, 27 C in
the CI run of the fourth cut. In this run the far row's words also first read wrong at code 6
(8 bits at code 6 and 8 at code 7), so the short search's reads alone would have given the same
code.
