bowlatch datasheet
==================

bowlatch is a synchronous 256-bit SRAM hard macro, 32 words of 8 bits, for IHP SG13G2 with
sg13_lv devices only. It runs from one supply between 0.9 V and 1.32 V over -40 to 85 C. Every
access is self-timed from the rising edge of CLK. The sense amplifier is a body-biased
pre-discharge latch: each of its four PMOS sits in its own n-well tied to the opposite data line,
so the split forward-biases the stronger side and reverse-biases the weaker one. The time from
the wordline to sense enable follows the bitcell's read current through a replica wordline and
a chain of tracking stages, and TRIM[2:0] selects one of eight taps on that chain. A production
trim at 0.9 V and 27 C picks the code for each die.

The array has 16 rows of 16 columns. Each row holds two words, and bit i of the word in column
a sits in physical column 2i + a behind a 2:1 column mux, so one column slice (two columns, mux,
amplifier and write driver) serves one bit. Each word has its own wordline (number A[4:0]), so an
access turns on only the eight cells of the addressed word and the other column's bitlines stay
precharged.

.. image:: plots/slice_layout.png
   :alt: Drawn column slice

The drawn column slice (doc/plots/slice_layout.py from the slice GDS of ``make slice``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - An access starts at the rising edge. The enables of the register clock gates are latched
       while CLK is low.
   * - CS
     - input
     - Chip select, sampled at the rising edge. Low means no access, and the address, TRIM and
       data registers keep their contents.
   * - WE
     - input
     - Sampled with CS high. High writes, low reads.
   * - A[4:0]
     - input
     - Word address, sampled with CS high. A[4:1] selects the row and A[0] the column of each
       bit's pair.
   * - D[7:0]
     - input
     - Write data, sampled in a write.
   * - TRIM[2:0]
     - input
     - Sense-enable code, sampled with CS high. 0 is the slowest tap and 7 the fastest. The
       system drives the code that the trim found.
   * - Q[7:0]
     - output
     - Read data. Q holds the last word read until the next read completes.
   * - VDD, VSS
     - supply
     - 0.9 V to 1.32 V. There is no second supply.

Operation
---------

The macro has no reset pin. It comes up idle (precharge on, wordlines low, sense amplifiers
pre-discharged) from a supply ramp with CLK low, as the start-up bench shows for a 10 us ramp.

A read starts when CLK rises with CS high and WE low. The registers capture the address and
TRIM, the precharge is released and the selected row's wordline rises. The replica wordline
starts the sense timer, and the tap that TRIM selects closes the read gates and fires the
amplifiers on the split that the data lines hold. The output latches take the result, and Q
changes once for each bit whose value differs from the last read. The access ends when every
amplifier has resolved, and the precharge is then restored.

A write starts when CLK rises with CS and WE high. The data registers take D only in a write,
so a read leaves them still. The write driver pulls one bitline of the selected column low while
the wordline is up, and the write timer ends the wordline. The amplifiers stay isolated from the
bitlines throughout a write.

A cycle with CS low does nothing. Only the CS register takes every edge. The WE, address and
TRIM registers are clocked only in cycles with CS high, and the data registers only in writes,
each through a gated clock whose enable is latched while CLK is low. CS and WE therefore need
their setup before the rising edge at those latches as well as at their registers.

A read whose split is near an amplifier's offset resolves slowly. The access ends only when
every amplifier has resolved, and there is no timeout yet, so a read near balance at the slow
corner can outlast a cycle. The completion bound is an open item of the design.

Timing diagram
~~~~~~~~~~~~~~

A write followed by a read. "inputs" stands for CS, WE, A, D and TRIM, all valid together over
the whole-macro input window of the Timing table (tSU before the edge to tH after it)::

                       edge 1                        edge 2
                          +--------------+              +--------------+
    CLK         __________|              |______________|              |____________________
                     :    :     :                  :    :     :
    inputs      =====X write    X==================X read     X=============================
                     :    :     :                  :    :     :
                      tSU   tH                      tSU   tH
    Q           ================================================================X word read ======
                                                        |--------- tCQ ---------|
                          |----------- tCYC ------------|

tSU and tH count from each input's crossing of half the supply to CLK's, at the pins. tCQ is
the clock-to-data of the read, from CLK's rise to the last bit of Q crossing half the supply
with 10 fF on each bit. tCYC is the period.

Timing
------

Setup and hold come from the input stage (clock buffer, clock gates, the 18 input registers and
the blocks that they drive, as in the macro) with each input driven through 500 Ohm and 5 fF
with 100 ps edges. A capture counts only when the register shows its new value by the time the
wordline enable rises and keeps it for the rest of the cycle, and when an access starts exactly
in the cycles with CS high. Negative setup means that the input may change after the edge. The
figures are the worst of a rising and a falling input, searched to 40 ps, and at each corner the
worst of every input of the group. Each input was searched with every other input set up early,
so each of these rows holds for one input at a time only. The minimum cycle is the shortest period at which a write
followed by a read of the opposite word in the same column still reads right, with Q strobed
0.1 ns before the next edge, at TRIM = 0.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Worst figure
     - Corner of the worst
     - Source and run
   * - CS setup
     - tSU
     - 420 ps
     - slow
     - schematic input stage, input_timing bench, run of 2026-12-25
   * - CS hold
     - tH
     - 420 ps
     - slow
     - as above
   * - WE setup
     - tSU
     - 380 ps
     - slow
     - as above
   * - WE hold
     - tH
     - 620 ps
     - slow
     - as above
   * - A[4:0] setup
     - tSU
     - -60 ps
     - fast
     - as above
   * - A[4:0] hold
     - tH
     - 619 ps
     - slow
     - as above
   * - D[7:0] setup
     - tSU
     - -100 ps
     - fast
     - as above
   * - D[7:0] hold
     - tH
     - 659 ps
     - slow
     - as above
   * - TRIM[2:0] setup
     - tSU
     - -60 ps
     - fast
     - as above
   * - TRIM[2:0] hold
     - tH
     - 619 ps
     - slow
     - as above
   * - Input window, every input at once
     - tSU, tH
     - 520 ps before to 759 ps after CLK
     - slow
     - extracted, input_window bench, run of 2026-12-25
   * - Clock-to-data at 0.9 V, the trim's code
     - tCQ
     - 7.090 ns
     - slow
     - extracted, trim bench, CI run of 2026-12-26
   * - Clock-to-data at 0.9 V, code 0
     - tCQ
     - 7.545 ns
     - slow
     - extracted, trim bench, CI run of 2026-12-26
   * - Minimum cycle, write then opposite read, code 0
     - tCYC
     - 7.625 ns
     - slow
     - extracted, minimum_cycle bench, run of 2026-12-25
   * - Tester period with the trim engine
     - 
     - 10.5 ns
     - 0.9 V, 27 C
     - engine flow and kit-cell chain, see below

The setup and hold, the minimum cycle and the tester period were measured on the fifth cut,
before the wordline for each column and the wordline's end went in, and ``make timing`` has not
been run again on this cut. The clock-to-data rows are this cut's. The setup and hold at every
corner (typ, slow, fast, sf and fs) are in the timing record,
which also gives the minimum cycle at the corners where it was run.

The per-input setup and hold rows do not hold with every input at its figure at once. On the
whole macro at slow (extracted slices, each input from a kit sg13g2_buf_1), with every input
valid only from 420 ps before to 659 ps after each rising CLK (input_window bench at those two
figures), the first write was lost and the second stored the D that followed its window, so all
three reads after them were wrong. With 462 or 490 ps of setup and 759 ps of hold, or 520 ps of
setup and 700 or 725 ps of hold, the first write stored two bits wrong. The write enable latch
closes on CLOCK about 170 ps after the data clock's gate opens on CLOCK_N, so a CS or WE that
arrives late delays the data clock (500 ps after CLK with CS and WE set up 1.5 ns ahead, 570 to
590 ps with 520 ps of setup, 625 to 690 ps with 462 ps), and D needs that much more hold. The
window shown to read right on the whole macro at slow is the input window row: every input
valid from 520 ps before to 759 ps after each rising CLK, with every read right (input_window
bench, run of 2026-12-25).

Limits and results
------------------

Every row of the specification, and the project's own rows, with the figure of its last run.
"Extracted" means that the eight column slices are the drawn slice, extracted with its n-well
junctions, and every other block is the schematic. "Schematic" means leaf cells from xschem and
the levels above in SPICE with estimated wire loads. CI's run is ``make test`` on 2026-12-26 on
the design with the predecoder's line drivers, from a clean clone with an empty HOME, which ended SIGNOFF OPEN with every
failing row in the pending list. The slice's own rows come from the slice configuration in
the same run, and the slice has not changed since the fourth cut.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - offset_sigma
     - at most 10 mV
     - 4.21 mV
     - typ process, 0.9 V, 27 C, 40 samples
     - extracted
     - offset bench, CI run of 2026-12-26
   * - offset_sigma_tied (stretch)
     - offset_sigma at least 10% lower than tied
     - 4.82 mV tied, ratio 0.874
     - the same 40 draws
     - extracted
     - offset bench, CI run of 2026-12-26
   * - function_typ
     - 0 bit errors
     - 0
     - typ
     - extracted
     - pattern bench, CI run of 2026-12-26
   * - function
     - 0 bit errors
     - 0, 0 and 0
     - typ, slow, fast
     - extracted
     - pattern bench, CI run of 2026-12-26
   * - split_max
     - at most 300 mV
     - 160.5, 138.2 and 168.3 mV
     - typ, slow, fast, code 0
     - extracted
     - pattern bench, CI run of 2026-12-26
   * - read_energy
     - at most 2 pJ
     - 2.199 pJ, not met
     - typ
     - extracted
     - pattern bench, CI run of 2026-12-26
   * - standby_leakage
     - at most 800 nA
     - 784.1 nA
     - fast
     - extracted
     - pattern bench, CI run of 2026-12-26
   * - split_sae
     - at least 60 mV
     - 108.88 mV (code 3), 91.81 mV (code 4), 105.64 mV (code 3)
     - typ, slow, fast, the trim's code, worst of three reads of which two change the row group
     - extracted
     - trim bench, CI run of 2026-12-26
   * - clock_to_data
     - at most 8 ns at 0.9 V
     - 5.047, 7.090 and 3.743 ns
     - typ, slow and fast, each at 0.9 V, the trim's code
     - extracted
     - trim bench, CI run of 2026-12-26
   * - clock_to_data_typ (stretch)
     - at most 2.5 ns
     - 2.504 ns, missed by 4 ps
     - typ, code 3
     - extracted
     - trim bench, CI run of 2026-12-26
   * - read_noise_margin
     - at least 60 mV, mean less 3 sigma
     - 92.0 mV worst
     - ff, 0.9 V, 85 C (worst of ten conditions), 30 samples
     - schematic
     - snm bench, CI run of 2026-12-26
   * - model_agreement
     - at most 15%
     - 3.664, 3.775 and 1.761 %, worst code
     - typ, slow, fast
     - model against the extracted slice
     - model bench, CI run of 2026-12-26
   * - trim_bench
     - 0 failures
     - 0
     - typ (logic)
     - model
     - trim_logic bench, CI run of 2026-12-26
   * - trim_reset
     - 0 unknown outputs
     - 0
     - typ (logic)
     - model
     - trim_logic bench, CI run of 2026-12-26
   * - trim_flow_violations
     - 0
     - 0
     - the flow's slow and fast Liberty corners
     - extracted (routed engine)
     - trim_flow bench, CI run of 2026-12-26
   * - trim_flow_setup
     - at least 0 ns
     - 0.8779 ns
     - the flow's slow and fast Liberty corners, 5% derate
     - extracted (routed engine)
     - trim_flow bench, CI run of 2026-12-26
   * - trim_flow_hold
     - at least 0 ns
     - 0.1157 ns
     - the flow's slow and fast Liberty corners, 5% derate
     - extracted (routed engine)
     - trim_flow bench, CI run of 2026-12-26
   * - tap_step_min (own)
     - at least 2 ps
     - 21.73, 71.33 and 17.19 ps
     - typ, slow, fast
     - extracted (sense timer and front end)
     - taps bench, CI run of 2026-12-26
   * - wordline_pulse (own)
     - at least 0.95 of VDD
     - 1.0005 and 0.9955
     - slow, fast, code 7, far end of the read word's wordline
     - extracted
     - taps bench, CI run of 2026-12-26
   * - startup_idle (own)
     - 0 wrong idle signals
     - 0 and 0
     - slow, fast, 10 us ramp
     - schematic
     - startup bench, CI run of 2026-12-26
   * - slice_read_errors (own)
     - 0
     - 0, 0 and 0
     - typ, slow, fast
     - extracted slice alone
     - slice_read bench, CI run of 2026-12-26 (slice configuration)
   * - slice_sense_delay (own)
     - at most 0.8 ns
     - 0.485, 1.606 and 0.341 ns, not met at slow
     - typ, slow, fast
     - extracted slice alone
     - slice_read bench, CI run of 2026-12-26 (slice configuration)

Production trim
---------------

The trim engine (rtl/trim_engine.sv) sits between the tester, the system and the macro. With
test high it drives the macro's pins. It writes the checkerboard to all 32 words, reads all 32
at code 0, then at code 1 and onward, and stops at the first code that reads a wrong bit or
after code 7. The result is the last passing code less the guard G = 3 (rtl/trim_pkg.sv). pass
is set only when code 0 passed and the last passing code is at least G, and code is 0 whenever
pass is low. The system then drives TRIM[2:0] with that code at every supply and temperature.

Tester procedure at 0.9 V and 27 C:

1. Hold the die at 27 C, ramp VDD to 0.9 V with clk and every input low, and keep rst_n low.
2. Run clk at the tester period below, and hold sys_cs low.
3. Release rst_n, and after two clk cycles raise test. The tester changes rst_n and test on the
   falling edge of clk, which is how the engine's flow times them.
4. Wait for done, which rises after the 32 writes and at most 256 reads (32 at each code).
5. Read pass and code while done is high. A die with pass low is rejected. Otherwise store code
   in the die's trim memory, from which the system drives TRIM[2:0].
6. Lower test. The engine hands the macro's pins back to the system, and done, pass and code
   hold until the next trim.

The tester period is 10.5 ns. It is the larger of the two figures that bound it, rounded up to
0.5 ns. The engine's critical path between registers at the slow Liberty corner (1.08 V, 125 C,
5% derate) is 2.161 ns, which scales to 3.842 ns at 0.9 V and 27 C by the delay ratio 1.778 of a
kit standard-cell chain on the ss die (0.9 V, 27 C against 1.08 V, 125 C). The macro's
clock-to-data at code 0 at the slow corner (ss, 0.9 V, -40 C) was 7.622 ns, and the engine's path from
mem_q through its compare into a register, with setup, is 1.500 ns at the slow Liberty corner,
2.667 ns scaled, which gives 10.289 ns. The engine's flow run, the chain's runs and the
arithmetic are in the timing record (engine flow of 2026-12-25, cell_chain bench of the same
day).

Plots
-----

.. image:: plots/split_code.png
   :alt: Split at sense enable against code

Split at sense enable against TRIM code on the drawn slice at six points, drawn by
doc/plots/split_code.py from the first table of the split table record, whose columns are the
trim bench's search runs and the split_column bench (extracted). A cross marks a code at which
the nominal die read wrong bits. That table was measured before the register clock gates and
the WLEN gate for each group of rows went in, which moved the splits at a given code up.

.. image:: plots/offset_histogram.png
   :alt: Offset histogram of both well ties

Offset of the body-biased and the tied amplifier on the same draws, from ``make mc`` on the
extracted slice (132 of 200 seeds, tt, 0.9 V, 27 C), drawn by doc/plots/offset_histogram.py.

.. image:: plots/butterfly.png
   :alt: Read butterfly at fs, 0.9 V, 85 C

Read butterfly of the nominal bitcell at fs, 0.9 V, 85 C, drawn by doc/plots/butterfly.py from a
run of the snm bench (``signoff sim signoff/bowlatch.toml snm --corner fs --at vdd=0.9 --at
temp=85 --samples 0``, schematic, 2026-12-25). The nominal cell's margin there is 134.7 mV. The
read noise margin row takes mean minus 3 sigma over 30 samples, which is lower.
