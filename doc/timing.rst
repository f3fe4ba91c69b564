Timing
======

This record gives the macro's input setup and hold, its minimum cycle, the trim engine's flow
and the tester period that follows from them. Everything here runs outside CI through
``make timing`` (benches/timing.toml), except the engine's flow, which is CI's command bench
trim_flow. All macro figures are from the schematic, with the drawn column slice extracted
wherever a bench holds the slices.

Input setup and hold
--------------------

The whole macro costs about 0.1 s of one core a time point, too much for a search over five
inputs at five corners, so the search runs on the input stage alone
(benches/input_stage.sp with benches/input_timing.py). It holds the control of spice/control.sp
(clock buffer, the two clock-gate enable latches, the gated clocks and the 18 input registers)
with the blocks that the registers drive in the macro: the row decoder on A[4:1], the sense
timer with its tap mux on TRIM, the write timer and the eight write drivers on the data
registers. An inverter on SAE_N stands in for the eight amplifiers, so that reads end as they do
in the macro. Every input, CLK included, is a 100 ps ramp behind 500 Ohm and 5 fF, as in the
whole-macro benches.

Each test is a pair of edges 10 ns apart. The first edge is a write with every input set up half
a period ahead, which puts every register at a known level. At the second edge the input under
test changes late. For setup it moves to its new level a given time before the edge, and for
hold it leaves the level a given time after the edge. The test passes when

- every register of the deck is on its expected side of half the supply when WLEN rises (as
  long after CLK as in the pair's first write) and stays there until just before the next edge,
  and
- WLEN rises in that cycle exactly when CS was high at the edge, so a late CS can neither lose
  an access nor start one.

CS and WE are tested through the registers behind their clock gates. The address, TRIM and data
inputs move half a period ahead of each edge to the level opposite to what their registers
hold, so a lost or a spurious clock pulse shows as a wrong register. A, D and TRIM are searched
together in one deck, each group at its own time, because their registers are independent.

Each search starts with four times from 1.5 ns before the edge to 1.5 ns after it and must see
the earliest fail and the latest pass, or the bench stops. Two more rounds of four times inside
the last window leave a window of 40 ps, and the figure is the passing end of it, measured at
the pins as the time between the input's and CLK's crossings of half the supply. A pass below a
fail stops the bench too. Both directions of each input are searched, and the figure is the
larger requirement. The tests in tests/test_input_timing.py check the plan, the verdict and the
search's bookkeeping on traces with known answers.

.. list-table:: Setup and hold at the pins (ps), worst of a rising and a falling input
   :header-rows: 1

   * - Input
     - typ (tt, 1.2 V, 27 C)
     - slow (ss, 0.9 V, -40 C)
     - fast (ff, 1.32 V, 85 C)
     - sf (0.9 V, -40 C)
     - fs (0.9 V, 85 C)
   * - CS setup
     - 139
     - 420
     - 99
     - 300
     - 220
   * - CS hold
     - 180
     - 420
     - 140
     - 340
     - 300
   * - WE setup
     - 140
     - 380
     - 100
     - 300
     - 220
   * - WE hold
     - 220
     - 620
     - 180
     - 460
     - 420
   * - A[4:0] setup
     - -99
     - -379
     - -60
     - -259
     - -259
   * - A[4:0] hold
     - 219
     - 619
     - 179
     - 459
     - 419
   * - D[7:0] setup
     - -140
     - -419
     - -100
     - -299
     - -259
   * - D[7:0] hold
     - 259
     - 659
     - 179
     - 459
     - 419
   * - TRIM[2:0] setup
     - -99
     - -379
     - -60
     - -259
     - -259
   * - TRIM[2:0] hold
     - 219
     - 619
     - 179
     - 459
     - 419

Slow is the worst corner for every figure but the setup of A, D and TRIM, which is negative at
every corner and least so at fast. The hold of the registers behind the gated clocks is longer
than their setup because the clock reaches them through the clock buffer, the gate's NOR and
the register's own two inverters, while the data goes straight to the master's pass gates. CS
and WE also need setup at the enable latches, which close on the rising edge one inverter after
the gated clocks rise, so their setup is positive. Where CS is low at the edge and rises inside
its hold window, the search saw the access start, which is how the hold of a low CS fails.

At slow the start pulse opens 1.25 ns after CLK, while the row address registers reach half the
supply about 1.45 ns after it with their inputs set up 2 ns ahead (a trial run of the data deck
on the same netlist). WLEN rises 2.5 ns after CLK, so the search's criterion at WLEN holds, but
the start pulse itself does not wait for the address registers at slow, as the comment on it in
the control's netlist says it does.

The runs of 2026-12-25, each on one core, with the bench that ``make timing`` runs at all five
corners::

    signoff sim benches/timing.toml input_timing --corner typ    (36 minutes)
    signoff sim benches/timing.toml input_timing --corner slow   (31 minutes)
    signoff sim benches/timing.toml input_timing --corner fast   (30 minutes)
    signoff sim benches/timing.toml input_timing --corner sf     (30 minutes)
    signoff sim benches/timing.toml input_timing --corner fs     (29 minutes)

Each ran nine decks (three rounds of the data, CS and WE decks) of 32 edges.

Minimum cycle
-------------

benches/min_cycle.py runs the whole macro (extracted slices) from its supply ramp with TRIM = 0
and the accesses of the pattern's stimulus generator at a chosen period: 0xFF written to
address 30 and 0x00 to address 28 (rows 15 and 14, column 0), then three reads, each after a
write of the opposite word into the same column, and each unlike the read before. The period
passes when every read shows its word on Q 0.1 ns before the next rising edge and every
amplifier fired in its cycle. The search checks that 10 ns passes and 2 ns fails, then halves
the interval six times. A run that the solver stops ('timestep too small') counts as no pass.

.. list-table:: Minimum cycle, whole macro, TRIM = 0
   :header-rows: 1

   * - Corner
     - Shortest passing period
     - Longest failing period
     - Margin of the pattern's 10 ns
   * - slow (ss, 0.9 V, -40 C)
     - 7.625 ns
     - 7.5 ns
     - 2.375 ns
   * - typ (tt, 1.2 V, 27 C)
     - 2.75 ns
     - 2.625 ns
     - 7.25 ns
   * - fast (ff, 1.32 V, 85 C)
     - 2.125 ns
     - 2.0 ns
     - 7.875 ns

At slow the period is set by the read's clock-to-data, not by the restore after the write. Q's
last bit reached half the supply 7.478 ns after CLK in the last read at 7.5 ns (Q strobed at
7.4 ns, 8 wrong bits) and 7.49 ns after it at 7.625 ns and at 10 ns, so the bitlines were
restored in time at every period that read right. The 10 ns of the pattern therefore has
2.375 ns of margin at slow. At typ the same holds: Q's last bit came 2.55 ns after CLK at
2.625 ns (strobed at 2.525 ns) and 2.56 ns after it at 2.75 ns, and at fast it came 1.94 ns
after CLK at 2.0 ns (strobed at 1.9 ns) and 1.93 ns after it at 2.125 ns. The longest failing
period at fast is the search's own bottom of 2 ns.

The runs on 2026-12-25 took 22 minutes at slow (eight simulations of 83 to 209 s of transient),
16 minutes at typ (eight of 99 to 142 s) and 16 minutes at fast (eight of 89 to 135 s), each on
one core, with the bench that ``make timing`` runs::

    signoff sim benches/timing.toml minimum_cycle --corner slow
    signoff sim benches/timing.toml minimum_cycle --corner typ
    signoff sim benches/timing.toml minimum_cycle --corner fast


Input window on the whole macro
-------------------------------

benches/input_window.py runs the whole macro at slow with every input at its level only from
the setup time before each rising CLK to the hold time after it, and at the opposite level for
the rest of the cycle. Its eleven cycles hold writes and reads at several addresses, data
words and TRIM codes, and two cycles with CS low. Each input takes the opposite of its level
at the end of its window and keeps it until the next window, so it changes at the start of a
window only where two cycles in a row want the same level. CS therefore rises at the start of
the window in each access that follows an access, falls at the end of every access's window,
and rises at the end of the window in each cycle with CS low.

At slow the window was the worst setup and hold of the search there (420 ps and 659 ps) plus
100 ps, so every input held its level only from 520 ps before each rising CLK to 759 ps after
it. Every read was right (``bit_errors = 0``), in one run of 4.6 minutes (270 s of transient)::

    signoff sim benches/timing.toml input_window --corner slow --at setup_ps=520 --at hold_ps=759

Its first run read code 7 in one cycle, which reads wrong at slow by design (see the split
table record), and failed that read with 8 wrong bits. The bench now keeps TRIM at code 5 or
below.

The search's figures hold for one input at a time, with the others set up early, and not all at
once. With the window at the search's own worst figures (420 ps and 659 ps) the same bench lost
the first write and stored a later D in the second, and all three reads after them were wrong;
462 or 490 ps of setup with 759 ps of hold, and 520 ps with 700 or 725 ps, each left the first
write with two wrong bits. A CS or WE that reaches the write enable latch late leaves
WRITE_EN_N still falling when the data clock's gate opens on CLOCK_N (the latch closes on
CLOCK about 170 ps later at slow), so the data clock rises later and D needs more hold. The
window of 520 ps and 759 ps is the one shown to read right, and it is the datasheet's figure
for all inputs together.


Trim engine flow
----------------

flow/run.sh takes rtl/trim_pkg.sv and rtl/trim_engine.sv through the kit's stock OpenROAD flow
($FLOW_HOME, platform ihp-sg13g2, Yosys with read_slang), with flow/config.mk and the SDC
flow/trim_engine.sdc, on two threads. The flow repairs at both Liberty corners (slow, 1.08 V,
125 C, and fast, 1.32 V, -40 C), builds the clock tree, reads the SDC again with the tree built
and only then repairs timing, as the notes on the stock flow advise. flow/slack.tcl then loads
the routed design with both Liberty corners and the flow's extracted SPEF and reports the worst
setup and hold slack of each corner with the SDC's 5% derate, early and late. flow/flow_report.py
adds up the violations: the last count of detailed routing, the antenna check, slew and
capacitance limits, the flow's own count of fanout violations and anything that check_setup
reports (unconstrained endpoints, unclocked registers, loops).

The SDC times the engine's clk, which is also the macro's CLK during a trim, at a 10 ns period.
The macro takes its clock straight from the tester, so the macro pins count from the clk port.
mem_cs, mem_we, mem_addr, mem_d and mem_trim carry the macro's worst setup as their output
delay and its worst hold as a negative minimum output delay. mem_q arrives 7.622 ns after the
edge, the clock-to-data at code 0 at the slow corner (ss, 0.9 V, -40 C; trim bench, CI run of the
fourth cut, ctd_code0_ns), and no earlier than the edge itself. The system pins pass through the engine
only in system mode, when the macro runs on the system's clock, so they are false paths here.
The tester changes rst_n and test on the falling edge of clk, and holds sys_cs low while test
moves, so test's own paths to the macro pins are false paths as well.

One run of ``flow/run.sh`` (2 minutes of flow on two threads, 2026-12-25, also run once as
``signoff sim signoff/bowlatch.toml trim_flow``, which judged the three rows met) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow Liberty
     - fast Liberty
   * - Worst setup slack
     - 0.8779 ns
     - 1.7884 ns
   * - Worst hold slack
     - 0.3735 ns
     - 0.1157 ns

and 0 violations (routing, antenna, slew, capacitance, fanout, check_setup), so the bench prints
``violations = 0``, ``setup_slack_ns = 0.8779`` and ``hold_slack_ns = 0.1157``. The routed
engine has 246 cells, 22 of them registers and 84 buffers and delay cells that the repair put
in. The worst setup path runs from mem_q through the compare to the index register. The worst
hold path at the fast corner ends on mem_d, where the flow put a delay cell after the index
register so that mem_d holds for the macro's 659 ps. The tests in tests/test_flow_report.py
check the report's parsing.


Tester period at 0.9 V and 27 C
-------------------------------

No Liberty exists at 0.9 V, so the period is the larger of two figures. The first is the
engine's slow-corner critical path between registers, scaled by the delay ratio of a kit
standard-cell chain at 0.9 V against 1.08 V on the ss die. The second is the macro's
clock-to-data at code 0 at 0.9 V on the ss die, plus the engine's path from mem_q through its
compare to a register and that register's setup, scaled in the same way.

benches/cell_chain.py simulates eight kit cells (sg13g2_inv_1 and sg13g2_nand2_1 alternating,
each with two more NAND inputs as load) from the kit's SPICE netlist and prints the mean of the
rising and falling delay::

    signoff sim benches/timing.toml cell_chain --corner liberty_slow,tester,ss_1v08_27

.. list-table::
   :header-rows: 1

   * - Point (ss die)
     - Chain delay
   * - 1.08 V, 125 C (the slow Liberty's point)
     - 0.8204 ns
   * - 1.08 V, 27 C
     - 0.8241 ns
   * - 0.9 V, 27 C (the tester's point)
     - 1.4588 ns

The ratio is 1.778 against the Liberty's point and 1.770 at the same temperature, and we take
the larger.

From the flow's run above, at the slow Liberty corner with the 5% derate:

.. list-table::
   :header-rows: 1

   * - Path
     - At 1.08 V, 125 C
     - Scaled by 1.778
     - At 0.9 V, 27 C
   * - Register to register (10 ns less its 7.8394 ns of slack)
     - 2.161 ns
     - 3.842 ns
     - 3.842 ns
   * - mem_q to a register, with setup (10 ns less 7.622 ns and its 0.8779 ns of slack)
     - 1.500 ns
     - 2.667 ns
     - 10.289 ns with the macro's 7.622 ns
   * - Register to the macro's pins (10 ns less 0.420 ns and its 6.9257 ns of slack)
     - 2.654 ns
     - 4.720 ns
     - 5.140 ns with the macro's 420 ps setup

The third path is not one of the two that the architecture's Trim section names. It is longer
than the first and shorter than the second. The largest is the read path, so the tester period at 0.9 V and 27 C is at least 10.29 ns, and the datasheet takes
10.5 ns. That is also above the macro's minimum cycle of 7.625 ns at slow. The scaled paths
include the engine's clock latency at 1.08 V scaled by the same ratio. The engine's hold at
0.9 V was not simulated. Its paths there are slower than at the fast Liberty corner where the
flow closed hold, and the macro's hold at slow (0.9 V, -40 C) is the largest of the five corners.

