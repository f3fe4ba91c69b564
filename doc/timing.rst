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

@SETUP_HOLD@

Minimum cycle
-------------

benches/min_cycle.py runs the whole macro (extracted slices) from its supply ramp with TRIM = 0
and the accesses of the pattern's stimulus generator at a chosen period: 0xFF written to
address 30 and 0x00 to address 28 (rows 15 and 14, column 0), then three reads, each after a
write of the opposite word into the same column, and each unlike the read before. The period
passes when every read shows its word on Q 0.1 ns before the next rising edge and every
amplifier fired in its cycle. The search checks that 10 ns passes and 2 ns fails, then halves
the interval six times. A run that the solver stops ('timestep too small') counts as no pass.

@MIN_CYCLE@

Input window on the whole macro
-------------------------------

benches/input_window.py runs the whole macro at slow with every input at its level only from
the setup time before each rising CLK to the hold time after it, and at the opposite level for
the rest of the cycle. Its eleven cycles hold writes and reads at several addresses, data
words and TRIM codes, and two cycles with CS low, so CS falls and rises inside its window and the
pins swing hard around every edge.

@WINDOW@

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
edge, the clock-to-data at code 0 on the ss die at 0.9 V, 27 C (trim bench, CI run of the fourth
cut, ctd_code0_ns), and no earlier than the edge itself. The system pins pass through the engine
only in system mode, when the macro runs on the system's clock, so they are false paths here.
The tester changes rst_n and test on the falling edge of clk.

@FLOW@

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

@TESTER@
