Design review
=============

The plan was reviewed before design work by reviewers who received only the requirements and
the plan, and later a second reading of the plan and the specification added four cases. Each
row below gives the failing case, its severity, what we did about it and the test or run that
covers it. Where the part is not built yet the row says so, and signoff/pending lists it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A plain inverter chain spreads 2 to 2.7 over corners while the bitline slew spreads 8, so
       one code spreads 3 to 4 in split against the 60 to 300 mV window, and the split kept
       growing until the wordline fell.
     - serious
     - Delay stages pull down through a copy of the cell's read path. In the second cut the
       selected tap's SAE closes the read gates before the amplifier fires, so the split is
       frozen on the data lines, and SAE then ends WLEN.
     - split_max (pattern, code 0, three corners) and split_sae (trim bench). The short bench
       of code 0 at fast and the trimmed code at slow is recorded below.
   * - 2
     - The write pulse ended at the selected tap, so a write at code 7 was up to 1.5 ns shorter
       than the writes the pattern verified.
     - serious
     - write_timer has its own stages, independent of TRIM, started from WEN.
     - The trim bench writes its two words at the chosen code before reading them there, and
       the pattern writes at code 0.
   * - 3
     - The trim bench as first planned cost ten times its CPU line (288 cycles a run).
     - serious
     - A short search of 18 cycles on transistors, and 7 more cycles at the chosen code.
     - Trim bench run time in doc/simulation_cost.rst. The model test of short against full
       search is not built yet (pending: model).
   * - 4
     - The search's edges were undefined (never fails, fails at code 0, last passing code below
       G).
     - serious
     - Stop after code 7, pass only when code 0 passes and the last passing code is at least G.
     - tests/test_trim_search.py for the trim bench's decision. The engine's directed cases
       are not built yet (pending: trim_engine).
   * - 5
     - Kit flip-flops leak 22 to 29 nA each at ff, 85 C, 1.32 V, so 15 registers break the
       standby line.
     - serious
     - Our own register (minimum NMOS, PMOS at L = 0.25 um), measured at 2.9 to 3.5 nA.
     - standby_leakage (pattern, fast corner) and the off-device count in
       doc/leakage_count.rst.
   * - 6
     - The n-well junctions were under-budgeted and missing from Magic's extraction.
     - serious
     - 7 fF a data line is carried as an estimate in column_slice.sp. The drawn slice's
       well report gives 8.69 fF a data line from the kit's diode figures, and its netlist
       with those junctions is what signoff/slice.toml simulates.
     - make slice (well report), slice_read rows on the extracted slice; the macro with the
       drawn slice does not read yet (pending: slice_in_macro, clock_to_data_extracted).
   * - 7
     - The tester period at 0.9 V was set only by the engine's cells.
     - serious
     - The trim bench prints clock-to-data at code 0 for the datasheet's period.
     - ctd_code0_ns (trim bench). The datasheet and make trim are not built yet.
   * - 8
     - The read noise margin never reached its worst corner.
     - serious
     - The row runs at all five corners at 0.9 V, -40 C and 85 C.
     - read_noise_margin (snm bench, 30 samples at each of ten conditions).
   * - 9
     - TRIM was taken live, so a code step at the end of an access could change its tap.
     - minor
     - TRIM is registered with the other inputs.
     - pattern and trim benches (TRIM changes with each access in the trim search).
   * - 10
     - Register clock energy and code-0 bitline energy were over their lines.
     - minor
     - Own registers, new taps.
     - read_energy (pattern, typical corner).
   * - 11
     - Clock-to-data was measured only at the nominal die's code.
     - minor
     - The trim bench prints clock-to-data at code 0 too.
     - ctd_code0_ns (trim bench).
   * - 12
     - The offset rows were said to run at all corners.
     - none
     - Not a fault: a sampled row without a corner list runs at the typical corner.
     - offset_sigma

Short bench for finding 1
-------------------------

Before the taps are final we ran the split-window bench (``benches/split_window.py`` through
``signoff sim benches/outside_ci.toml split_window``) once outside CI, on the schematic. It
writes the far row's two words at a forced code and reads them back three times.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Bit errors
     - Split at SAE (mV)
     - Clock-to-data (ns)
     - Window held
   * - ff, 1.32 V, 85 C
     - 0
     - 0
     - 69.8 to 71.1
     - 1.73
     - yes, under 300 mV
   * - ss, 0.9 V, -40 C
     - 2
     - 0
     - 107.1 to 108.4
     - 6.51
     - yes, over 60 mV

This bench was run on the first cut's timing, before the sense timer was started from the
replica wordline. The measured table of split against code in doc/split_table.rst replaces it
for the second cut. Code 2 is what a nominal die got when every code passed (7 less the guard
of 5 at the time). Both points
sit inside the 60 to 300 mV window, but not as the plan meant: the code-0 split on the ff die
is smaller than the code-2 split on the ss die, because the timer's early start is a larger
share of the short wordline at the fast corner.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - No minimum cycle time is defined or measured, and the tester period leaves out the
       macro's own recovery, so a write followed by an opposite read in one column may fail at
       a period that every row accepts.
     - serious
     - The pattern runs at a stated 10 ns period, and its first read after the writes is in
       the column of the last write with the opposite value. The minimum cycle of a write
       followed by an opposite read in one column is 7.625 ns at slow, 2.75 ns at typ and
       2.125 ns at fast, set by the read's clock-to-data at code 0 (extracted slices), so the
       pattern's period has 2.375 ns of margin at slow. The tester period at 0.9 V, 27 C is
       10.5 ns.
     - minimum_cycle bench (make timing, run of 2026-12-25), doc/timing.rst.
   * - S2
     - Setup and hold of the macro's inputs are never defined or checked, so the engine's
       outputs can change inside the macro's capture window.
     - serious
     - Setup and hold of every input are searched on the control's input stage at typ, slow,
       fast, sf and fs (worst 420 ps of setup on CS and 659 ps of hold on D, both at slow), and
       the slow window plus 100 ps read right on the whole macro. The engine's SDC takes them
       as output delays on mem_*.
     - input_timing and input_window benches (make timing, runs of 2026-12-25),
       doc/timing.rst; trim_flow_setup and trim_flow_hold.
   * - S3
     - The trim rows could pass on a die that the engine rejects, because the bench applied the
       guard and still printed figures at code 0.
     - serious
     - The trim bench fails with no figure unless code 0 passes and the last passing code is
       at least G.
     - tests/test_trim_search.py, and the trim bench itself: it rejects the nominal die today
       (pending: split_sae).
   * - S4
     - Tracking stages on a 15 to 25 fF bitline are too slow for eight taps inside 140 mV of
       split.
     - serious
     - About 80 fF of cap_cmim on each data line, and in the second cut a chain started from
       the replica wordline with two stages a code (about 105 ps at tt, 0.9 V). The step was 15
       to 35 mV a code. The third cut takes one stage a code over eight stages, and the step
       averages 18.7 mV but alternates between 12 and 34 mV.
     - doc/split_table.rst; pending: split_table_targets.

Review of the changes after the first transistor cut
----------------------------------------------------

The changes made while building the first circuit (data-line capacitors, the sense timer
started at the clock edge, the write timer started from WEN, the write driver holding its lines
high, the control's start pulse, the pattern's order and the trim bench's rejection) went to a
reviewer who received only the specification and the changed plan, and who worked by reading
and arithmetic. Its cases, and what we did about each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With WL_OFF ending the wordline, a pulse that WLEN and the driver filter (250 to 450 ps
       at tt, 0.9 V) still means 52 to 93 mV of split, far above the largest offset, so the
       failing code is set by the filter. The last passing code is 3, below G = 5, and every
       die is rejected.
     - serious
     - Fixed in the second cut. The chain starts from a replica wordline, SAE ends WLEN, and
       code 7 taps the replica itself, so every code gives a whole wordline pulse.
     - trim bench at slow (search reads every code on the ss die, code 4 chosen); the split
       table at six points.
   * - R2
     - The planned model takes the split as slew times wordline-to-sense time, and knows no
       pulse filter, so it would pass codes that the transistors fail.
     - serious
     - The model is not built yet; its description gets the filter and the SAE delay after
       the wordline falls.
     - pending: model, model_agreement.
   * - R3
     - If the sense timer's early edge were not gated, a deselected cycle would fire SAE on
       equal data lines and a write would be cut to the read pulse.
     - serious
     - Already handled in the circuit, which the plan text did not say: SAE_N is a NAND3 of
       SAE, BUSY and WE_N, and WL_OFF ends WLEN only through a NAND with WE_N.
     - pattern (writes and reads), deselected cycles in the control's own sequence run.
   * - R4
     - Standby adds up to 815 to 851 nA with control and timers at 150 nA, the row decoder at
       111 nA and the write-driver pull-downs at full drain bias.
     - serious
     - Measured whole in the pattern at the fast corner of the CI run: 696 nA, under the
       800 nA limit (schematic).
     - standby_leakage.
   * - R5
     - One pattern run takes about 68 minutes of one core, over the 30-minute bound.
     - serious
     - Still open after the second cut: 60 to 67 minutes a run. See doc/simulation_cost.rst.
     - pending: pattern_runtime.
   * - R6
     - The step is 0.207 mV/ps times 110 ps, about 23 mV, so code 0 on the tt die would be
       164 mV and 341 mV on the ff die at 1.32 V, 85 C.
     - minor
     - Not a fault as built: the CI run's pattern gives 76 mV of largest split at code 0 on
       the ff die (schematic), because the early timer start shortens the fast wordline.
     - split_max (fast).
   * - R7
     - The last checkerboard read (address 31) and the first inverse read (address 2) are both
       0x00, so an output latch that missed that capture would go unseen.
     - minor
     - Fixed: the last checkerboard read is 0xFF and the first inverse read 0x00, and every
       pair of consecutive reads differs.
     - tests/test_measure.py (read order), pattern bench.
   * - R8
     - Clock to WLEN alone is 2.8 ns at ss, 0.9 V, -40 C, so code-0 clock-to-data is about
       6.3 ns there, not the 4.2 ns of the path table.
     - minor
     - The path table is replaced by measured figures once the trim passes.
     - ctd_code0_ns (trim bench).
   * - R9
     - WLEN alone costs about 0.22 pJ a read against 0.15 pJ for decoder and wordline.
     - minor
     - The energy table was replaced by the measured 1.89 pJ of the first cut. The second cut
       reads 2.31 pJ, over the limit (see C1 below).
     - read_energy.
   * - R10
     - Start-up relies on gate loads coupling the ramp, which a slow ramp (over about 40 us)
       does not give, and no ramp range is stated.
     - minor
     - The control and timers come up idle from a 10 us ramp at slow and fast (0 wrong idle
       signals, schematic). The registers now have a gate load that brings their slave up
       with Q low.
     - startup_idle (startup bench, slow and fast), doc/corners.rst.

Second round of the plan's review
---------------------------------

After the first transistor cut the plan's sense timing was revised and reviewed once more by
a reviewer who received only the specification and the revised plan. Its five cases, and what
covers each in the second cut:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The CPU table counted one pattern corner, so CI would take about 350 core-minutes and
       170 minutes on a 2-core machine.
     - serious
     - Still open. The race behind the first cut's misread at reltol 1e-3 (the timer started
       at the clock edge racing WLEN, and the fixed SAE_N release) is gone from the circuit,
       and the supply ramp no longer ends in 'timestep too small'. In the third cut the access
       latch, which the start pulse left near balance, no longer moves the access start with the
       tolerance, and each whole-macro bench loosens reltol only where its figures stay within
       5% (5e-4 for the pattern and 3e-4 for the trim bench above 1 V). The slow corner keeps
       1e-4, so its pattern run is still over 30 minutes.
     - doc/simulation_cost.rst; pending: pattern_runtime, trim_runtime, ci_budget.
   * - 2
     - With about 22 mV a code, code 0 sits far above code 7 and reaches 320 to 366 mV at ff,
       1.32 V, 85 C.
     - serious
     - Taps placed from the measured table. In the second cut code 0 gave 172.5 mV on the tt
       die at 0.9 V and 236 mV at fast. The third cut's eight-stage chain gives 133.7 mV and
       180.9 mV, under the plan's 140 mV and the 300 mV of split_max.
     - split_max (pattern, code 0, three corners), doc/split_table.rst; pending:
       split_table_targets.
   * - 3
     - If code 7 still gives about 22 mV, no die ever fails and the trim returns a fixed code.
     - serious
     - Code 7 taps the replica wordline, driven from WLEN_EARLY, and gives 2.7 mV on the tt die
       at 0.9 V, 27 C, below the amplifier's offset sigma of about 4 mV.
     - doc/split_table.rst; the engine's bench on the model is not built yet (pending:
       trim_engine).
   * - 4
     - A data-line precharge gated by the read gates erases the held split while the latch
       resolves.
     - serious
     - The data-line precharge follows PRE_N alone, and PRE_N now also waits for SAE_N, so it
       stays off until the amplifier is released.
     - pattern at typ, slow and fast (0 bit errors), trim bench at slow.
   * - 5
     - After the gates close, the bitlines keep falling until the wordline is down, and
       unselected bitlines fall faster, about 0.55 pJ against a 0.15 pJ line.
     - minor
     - Not fixed. With the longer code-0 wordline of the second cut the read energy at typ is
       2.31 pJ, over the 2 pJ limit.
     - read_energy (pattern, typ); pending: read_energy.

Review of the first cut's netlists
----------------------------------

A reviewer read the first cut's cells, levels and benches, by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The offset sigma of 4.0 mV is below what the PMOS mismatch of P3 and P4 allows, and
       the stress always opposed the trial's sign, so with hysteresis h the search returned
       T + h sign(T) or 0.
     - serious
     - Two bisections a die, one always after a read of 0 and one after a read of 1; the
       offset is their mean and the hysteresis half their difference. A known shift of 5 mV on
       P3 reads back only 2.09 mV (P4, -2.08 mV), which is not explained yet.
     - tests/test_offset_bisect.py (stand-in with T = 3 mV, h = 5 mV reads 3.003 mV; the
       known-answer case on the real amplifier); pending: offset_known_answer.
   * - N2
     - Every checkerboard word is 0x00 or 0xFF, so a stuck row-address bit or a swapped OUT to
       Q pair reads back with zero errors.
     - serious
     - Not built yet. The address-unique pass (walking ones over A2 to A4) was not added to
       the pattern in this cut.
     - pending: pattern_address_pass.
   * - N3
     - SAE_N was released after a fixed delay, so a small split could be pre-discharged before
       it resolved and the NOR output latch could leave its both-set state by a race.
     - moderate
     - The sense phase ends on completion: a gate tree raises RESOLVED once OUT or OUTB of
       every amplifier is high. The offset bench uses the control's own SAE_N gates but still
       releases at a fixed time.
     - pattern at typ, slow and fast; pending: offset_slow_corners.
   * - N4
     - split_max compared RSEL_N with half the nominal supply, so the supply ramp counted as a
       read.
     - moderate
     - Each read is windowed from its clock edge to SAE_N's rise, against the supply in the
       trace.
     - tests/test_measure.py, split_max (pattern).
   * - N5
     - RSEL_N0 carried about 55 fF behind one 0.6 um PMOS, 0.3 to 0.5 ns to close the read
       gates.
     - moderate
     - SAE drives two 6 um close pull-ups through OPEN, ahead of SAE_N.
     - doc/split_table.rst (code 7 gives 2.1 to 6.2 mV at the six points).

Review of the changes after the second cut
------------------------------------------

The second cut changed the sense timing and the control beyond the revised plan (the held
sense state, the close path, the completion tree, PRE_N waiting for SAE_N, the registers'
power-up bias, the guard of 3). A reviewer who received only the specification and the plan
with these changes written into it worked by reading and arithmetic. Its cases, each checked
against the netlists:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Read energy is 2.31 pJ at typ on the schematic, and the drawn slice adds 24 to 64 fF
       to each of PRE_N, RSEL_N and SAE_N, about 0.1 to 0.28 pJ more.
     - serious
     - Still open. The share of each block is to be measured from its own supply current
       before the energy is cut.
     - read_energy (pattern, typ); pending: read_energy, slice_in_macro.
   * - C2
     - The longest run breaks the CPU table: 330 to 351 core-minutes against 200, at least
       165 minutes on a 2-core machine.
     - serious
     - Still open. Splitting the pattern into independent decks that each start from the
       supply ramp is the reviewer's proposal beside a faster circuit; neither is built.
     - doc/simulation_cost.rst; pending: pattern_runtime, ci_budget.
   * - C3
     - The end of a read has no time bound. Where an amplifier's offset equals the split (the
       trim's fastest codes on a real die), OUT and OUTB rise together toward balance, and
       sense_done either ends an undecided access or never ends it, and PRE_N waits for SAE_N
       with no reset pin to recover.
     - serious
     - Not fixed. A detector that needs OUT and OUTB apart, and a timeout from SAE into the
       access reset, are the proposed repair; a bench with a device shift equal to the code-7
       split must show that the access ends.
     - pending: sense_completion_bound.
   * - C4
     - Two drivers fight on RSEL_N: the NAND of READ, PRE_N and the column holds it low while
       the 6 um pull-ups from OPEN pull it up.
     - serious
     - Not a fault as built. ctl_read_gate has OPEN in its NMOS stack as well, so the pull-down
       is cut when the pull-ups turn on. The plan's text left that out.
     - spice/control.sp (ctl_read_gate), pattern at three corners.
   * - C5
     - The model's rule, split as bitline slew times the wordline-to-sense time, overstates
       every code by 58 to 81 mV, because the split starts when the read gate opens, about
       0.35 ns after the wordline.
     - moderate
     - Taken for the model, which is not built yet: its split will start at the gate's opening
       and use the data-line slope, from figures the transistor benches print.
     - pending: model, model_agreement.
   * - C6
     - SAE_N fires in writes, because the chain runs on every WLEN and OPEN is not qualified by
       READ, so Q changes on every write.
     - moderate
     - Not a fault as built. The held sense state is set by SAE with ACTIVE and WE_N, so SENSE
       and SAE_N stay idle in a write, and RUN_READ ignores OPEN while WE_N is low. OPEN does
       pulse in a write, on read gates that are already closed.
     - pattern (writes followed by reads at typ, slow and fast, 0 bit errors).
   * - C7
     - Dropping one delay stage flips the polarity of every later tap, so the planted fault
       breaks every read instead of moving one code's delay.
     - minor
     - Already so in the patch: it drops stages 3 and 4 together.
     - tests/faults/dropped_delay_stage.patch; its [[fault]] comes with the model.

Review of the changes after the third cut
-----------------------------------------

The third cut shortened the sense timer to eight stages with one stage a code and a guard of
4, made the access latch set fully inside a longer start pulse, widened the drivers of the
lines into the drawn slice, moved the slice's data lines to Metal4, and changed the benches
(a tolerance for the accesses set by each bench, trim decks that run once, an address pass in
the pattern). A reviewer who received only the specification and the plan with these changes
written into it worked by reading and arithmetic. Its cases, each checked against the
netlists and the runs:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Read energy is over 2 pJ on the schematic (2.22 pJ in the metered deck) and 2.91 pJ
       with an extracted slice, and the figures quoted in the plan summed to only 1.89 pJ.
     - serious
     - Still open. The plan's summary left out the start pulse, the row decoder, the write
       gates and the end of access; the full table in doc/energy.rst adds up to the supply's
       charge. The metered deck ran at code 0, as the pattern does.
     - read_energy (pattern, typ); pending: read_energy, slice_in_macro.
   * - D2
     - clock_to_data is taken at the nominal die's code (3), but almost every real die fails
       code 7 and gets code 2 or lower, so the delay row should hold at code 0.
     - serious
     - The locked row is at the trim's code on the nominal die, and the bench also prints
       clock_to_data at code 0 (6.75 ns at slow on the schematic). With the extracted slice and
       the fourteen-stage timer code 0 gave 8.22 ns at slow, over 8 ns.
     - trim bench (ctd_code0_ns); pending: clock_to_data_extracted.
   * - D3
     - With G = 4 and a three-bit code, a guard applied toward the faster codes gives the same
       code as the right one (last + 4 and last - 4 agree modulo 8), so the planted logic fault
       cannot be caught.
     - serious
     - Taken for the engine, which is not built yet: it must compute the code in wider
       arithmetic and saturate, and its bench must have dies whose first failure is exactly at
       G and at G + 1.
     - pending: trim_engine, fault_guard_toward_faster.
   * - D4
     - Every timing figure of the cut rests on the schematic slice, while the one extracted
       macro run moved the trim by two or three codes.
     - serious
     - Still open. The drawn slice is not yet in signoff/bowlatch.toml.
     - pending: slice_in_macro, clock_to_data_extracted.
   * - D5
     - At 0.9 V the split is set by how far the read gates have opened when SAE closes them,
       not by the chain alone, which the uneven steps of the split table show.
     - serious
     - Confirmed by the runs (doc/design_failures.rst, split depends on how far the read gates
       have opened). Opening the gates with the access needs new taps and a new guard and was
       not taken. The suspected fight of the 2.4 um stack with the close pull-ups is not a
       fault as built: OPEN is in the stack (see C4).
     - pending: split_table_targets.
   * - D6
     - The CPU table is still broken: the trim search and the slow pattern stay at 1e-4.
     - moderate
     - Still open. The run times at the new tolerances come from the CI run.
     - doc/simulation_cost.rst; pending: pattern_runtime, trim_runtime, ci_budget.
   * - D7
     - The smallest split at the trim's code is on the ff die at 0.9 V, 85 C (74.4 mV), which
       CI does not run.
     - moderate
     - Not a fault: the locked row judges split_sae at each corner's own point, and 74.4 mV
       holds the 60 mV there too. The point is recorded in doc/split_table.rst.
     - trim bench at fast with vdd 0.9 (outside CI).
   * - D8
     - The model's one-slew split cannot follow the uneven steps, and the test that the short
       search equals the full search passes on the model by construction.
     - moderate
     - Taken for the model: per-code splits from the transistor benches, and the 32-word
       search on transistors by make trim as the real evidence.
     - pending: model, model_agreement, make_trim.
   * - D9
     - SAE_N may fire in writes and change Q.
     - moderate
     - Not a fault as built (see C6).
     - pattern.
   * - D10
     - ACTIVE was quoted at 0.92 V on a 0.9 V supply, and the latch fix was checked at tt only.
     - minor
     - The 0.92 V is ACTIVE lifted by SET_N's rise through the set device's gate capacitance at
       the moment it was sampled. The start-up bench passes at slow and fast with the new
       latch, and the trim bench runs it at every corner; the pulse's end against completion
       at ff, 1.32 V has not been run on its own.
     - startup (slow, fast), trim bench.

Review of the changes after the fourth cut
------------------------------------------

The fourth cut put the drawn slice into the macro's configuration, set the guard to 3 from a
split table measured on the extracted slice, gated the register clocks, gated WLEN per group
of four rows, moved the offset bench to completion-timed reads, and started every bitcell of
the whole-macro benches tipped toward Q low. A fresh reviewer received only the specification
and the plan with these changes written into it and worked by reading and arithmetic. Its
cases, each checked against the netlists and the runs:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The sense phase has no timeout, and the trim search reads at codes whose split is close
       to the die's offset, where a read can take 40 to 150 ns (offset bench at ss, 0.9 V,
       -40 C). A read whose Q never updates matches the checkerboard's expected word half the
       time, and floating data lines could sag until RESOLVED never rises.
     - critical
     - Agreed and still open. The macro has no timeout; the offset bench now fails a read that
       is still undecided at its last limit. A bounded sense phase and its bench are not built.
     - pending: sense_completion_bound.
   * - E2
     - Read energy is over 2 pJ with the extracted slice that every bench now uses (2.83 pJ in
       the pattern before the clock gates, 2.46 pJ in the metered deck after), and the
       bitline restore alone is 0.45 pJ.
     - high
     - Agreed and still open. The pattern figure with both changes comes from the CI run of
       this cut (README). The 1.98 pJ of the schematic slice is no longer a signoff
       configuration and is quoted only to separate the slice's share.
     - read_energy (pattern, typ); pending: bowlatch:spec:read_energy.
   * - E3
     - At the trim's own point (tt, 0.9 V, 27 C) the tt die takes code 2 with 58.6 mV of split,
       under 60 mV, while the split row is judged only at typ, slow and fast; a guard of 4 would
       reject most ff dies instead.
     - high
     - Agreed. The locked row's corners are typ, slow and fast, where it holds (63.4, 80.1 and
       103.3 mV in the trim bench); the 0.9 V figure is printed by the trim bench but not
       judged. Even steps need new taps on the drawn slice. In the CI run of this cut, with
       the clock gates and the WLEN groups in, the tt die gives 74.92 mV at code 2 at 0.9 V,
       27 C, and the ff die at 0.9 V, 85 C gives 58.59 mV at its code 2.
     - pending: split_at_trim_point, split_table_targets.
   * - E4
     - The split table marks ss code 6 (+7.7 mV) and ff code 5 (+0.9 mV) as failing, which
       the plan's summary ("negative splits read wrong") contradicts, and the systematic offset
       of the ss die at 0.9 V is not measured.
     - high
     - The summary sentence was wrong: a code fails when the smaller split of its two reads is
       below the die's offset in the adverse direction, which can be positive. The offset
       bench has not been run at ss, 0.9 V, 27 C or at ff, 0.9 V.
     - pending: slice_offset_asymmetry, offset_slow_corners.
   * - E5
     - A model with zero-mean offsets and splits proportional to a positive delay cannot give
       the failing fast codes or the slice's common offset, so it would pick code 4 where the
       transistors pick 2 or 1, while model_agreement compares clock-to-data only.
     - medium-high
     - Taken for the model, which is not built yet: its per-code split must come from the
       measured table (negative values allowed) and each amplifier's offset mean from the
       extracted slice.
     - pending: model, model_agreement.
   * - E6
     - SAE rises in writes too, so the amplifiers might fire on floating, balanced data lines
       and overwrite Q after every write.
     - medium
     - Not a fault as built. SAE_N comes from the held sense state, which WE_N qualifies. In
       the pattern at typ with the extracted slice (before the clock gates) SAE_N stayed at
       1.197 V through every write and fell to about 0 V in every read (trace read for the
       first 40 accesses).
     - pattern trace (sae_n).
   * - E7
     - No bench measures the time from the clock to idle after a read or a write (completion,
       clear, SAE_N, PRE_N, bitline restore, chain reset), so the tester period has no floor.
     - medium
     - Agreed and still open.
     - pending: minimum_cycle.
   * - E8
     - The clock gates may glitch or move hold, the CLK high time now matters, and no bench has
       a CS-low cycle followed by a CS-high cycle.
     - medium
     - The enable latch is clocked by CLOCK and the gate is a NOR on CLOCK_N. At the falling
       edge of CLK the gated clock falls one inverter before the latch opens, so it cannot
       glitch there. At the rising edge the gated clock rises one inverter before the latch
       closes, so CS and WE need hold at the latch for that inverter. Neither setup nor hold
       is measured, and no bench has CS-low cycles.
     - pending: input_setup_hold.
   * - E9
     - The CPU budget is still over: 2e-4 at the slow corner cannot bring a pattern run to 30
       minutes, the trim bench is over its share, and completion-timed offset reads are slow.
     - medium
     - Agreed. The CI run of this cut gives each run's minutes (doc/simulation_cost.rst).
     - pending: pattern_runtime, trim_runtime, ci_budget.
   * - E10
     - The 2.4 um read-gate stack fights the close pull-ups for the whole sense phase.
     - low-medium
     - Not a fault as built: OPEN is the top device of the NMOS stack, so the stack is off
       whenever the pull-ups are on (as in D5 and C4).
     - netlist of ctl_read_gate.

The reviewer also noted that the start-up is shown only for a 10 us ramp and that the
registers' power-up state rests on a gate load on the slave node, so slower ramps are not
covered.

Review of the model, the trim engine and the macro timing
---------------------------------------------------------

The model, its generator and benches, the trim engine with its testbench, SDC and flow, the
macro's setup, hold and minimum cycle and the tester period were written into the plan, and a
fresh reviewer who received only the specification and that plan worked by reading and
arithmetic. Its cases, each checked against what was built:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - With G = 4 the guard applied toward the faster codes gives last + 4, whose low three bits
       equal last - 4, so the planted fault could not be caught.
     - serious
     - Not a fault as built, because G is 3 and the fault's patched copy gave 524 failures.
       A move to G = 4 or 5 must keep a guard fault that the bench can tell apart.
     - trim_bench under the guard fault; pending: guard_fault_wider_guard.
   * - M2
     - The model has no sense bound, no end of access and no busy time after a write, so a read
       near balance stays busy for ever and the model goes idle earlier than the macro.
     - serious
     - Agreed. The macro has no bound either, and the model follows it. The bound, the Q
       rule on a timeout and the end-of-access time come with the sense bound.
     - pending: sense_completion_bound, busy_edge_ignored.
   * - M3
     - The model bench holds clock-to-data only, so a model split that is wrong by a factor
       of two passes on the nominal die while every random die's code moves.
     - serious
     - Agreed. The bench prints both splits at every code but no row holds them.
     - pending: model_split_row.
   * - M4
     - The well slip moves no gating row.
     - serious
     - Known (W7). The own row on the known-answer deck comes with the sense bound's round.
     - pending: fault_well_on_wrong_line.
   * - M5
     - On the model, the short search returns the full search's code by construction, since
       the model has no row or word dependence.
     - moderate
     - Agreed for the model. On transistors the recorded full search (make trim, tt, 0.9 V,
       27 C) gave code 2, as CI's short search does for tt.
     - doc/trim.rst; pending: short_search_on_transistors.
   * - M6
     - No directed die fails only on the last reads of a code, so booking a late miss to the
       right code is not tested.
     - moderate
     - Agreed. It needs a fault hook for one word in the model.
     - pending: trim_late_failure_case.
   * - M7
     - The minimum cycle was measured for a write followed by a read only, and a read followed
       by another access at code 0 may need longer.
     - moderate
     - Agreed. The pattern's 10 ns period has 2.375 ns of margin over the write-read figure at
       slow, and the read-read and read-write cycles are not measured.
     - pending: minimum_cycle_after_read.
   * - M8
     - At a failing code a slow bit of Q can change inside the engine's capture window at the
       10.5 ns tester period.
     - moderate
     - Agreed. The sense bound must end every read before the capture deadline.
     - pending: tester_capture_window.
   * - M9
     - The system's pins are false paths, so hold buffers that the flow puts after the
       multiplexer slow the system's path unchecked.
     - moderate
     - Agreed. The routed netlist was not read for it.
     - pending: system_path_timing.
   * - M10
     - tap_step_min checks falling steps only, not even ones.
     - moderate
     - The even steps are the split table's open row, which the taps' round takes.
     - pending: split_table_targets.
   * - M11
     - The plan's CPU table does not hold with the model and taps benches.
     - moderate
     - Agreed. Benches share no results, so taps cannot reuse the generator's output.
     - pending: ci_budget, model_runtime.
   * - M12
     - trim_logic runs on a committed tester-point parameter file that no CI run makes.
     - moderate
     - Agreed. It was generated from a recorded run and says so in its first lines.
     - pending: model_tester_params_in_ci.
   * - M13
     - The model's clock-to-data leaves out the delay from SAE to SAE_N.
     - minor
     - Agreed. It is inside the 6.0% error at slow.
     - pending: model_sae_to_sae_n.
   * - M14
     - The code-0 read is the first after the ramp, so the bits that move depend on the
       latches' power-up state.
     - minor
     - Not a fault as built. The output latches come up holding ones and the first read is
       of the zeros, so every bit moves.
     - model bench (benches/model.py).
   * - M15
     - "Otherwise takes the offset's sign" reads a failing bit right when split and offset
       share a sign.
     - minor
     - Not a fault as built. The model decides on the split less the offset
       (model/bowlatch_model.sv), so a split of +30 mV against an offset of +40 mV reads 0.
     - model/bowlatch_model.sv; tests/test_model_bench.py checks the offset's sign with large
       offsets only.
   * - M16
     - The bisection can pin a sample at the window's edge, and a merged well of P1 and P3
       would pass LVS.
     - minor
     - Not faults as built. A search that never flips between -60 and +60 mV fails the
       bench, and the planted merged well joins the P1 well on DLB with the P2 well on DL,
       which LVS fails.
     - benches/bisect.ctl; the merged-well fault in signoff/slice.toml.

Repairs after the review of the drawn cut
-----------------------------------------

The review of the drawn cut's netlists and waveforms (W1 to W8) and the review of the plan as
changed after it (V1 to V5) are in the plan's review record. This round builds the wordline for
each column of the mux and the wordline's end at the read gates' close, and works on CI's cost.
The circuit follows the changed plan: the decoder's column select and its WLEN gate for each
column of each group are the plan's "32 drivers of half the load" built out, and PULSE_DONE is
the plan's chain node, so no part departs from it and no new review round was held. The rows
below name the test or run that covers each finding this round touches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - W1
     - Read energy 2.48 pJ against 2 pJ, with the wordline up 0.97 ns where the held split
       needs 0.51 ns and the unselected column's bitlines near ground.
     - serious
     - A wordline for each column of the mux, so the unselected column stays precharged, and
       the wordline's end at the later of SAE and PULSE_DONE. The short deck went from 2.459
       to 2.172 pJ (doc/energy.rst). Opening the read gates with the wordline was measured and
       moved the energy by 2 fJ, so the gates still wait for PRE_N. Still over 2 pJ.
     - read_energy (pattern, typ) and ``make energy``; pending: bowlatch:spec:read_energy.
   * - V1
     - The plan's energy targets did not reach 1.9 pJ by the means named.
     - serious
     - The block table measured again by ``make energy``, now a committed bench: bitline
       restore 0.211 pJ against the 0.12 pJ target, because the row decoder's four gates
       keep the wordline up about 0.3 ns after WLEN falls; the wordline's end itself costs
       0.053 pJ net. The slice redraw's 0.16 pJ is not built.
     - ``make energy`` (benches/energy_blocks.py); pending: bowlatch:spec:read_energy.
   * - V5
     - Ending the wordline at the gates' close gives codes 6 and 7 no wordline, and SAE also
       rises in a write.
     - moderate
     - PULSE_DONE comes from two tracking stages past the last tap, placed after the replica's
       lead plus a wordline rise at typ, slow and fast, and the end is qualified by READ, so a
       write lasts until WRITE_END. The taps bench prints the far end's highest level and width
       at code 7 and how far CHAIN10 comes after the lead plus the rise.
     - own row wordline_pulse (taps bench, slow and fast); pattern writes at typ, slow and fast.
   * - W8
     - CI took about 240 core-minutes.
     - serious
     - The offset bench's tied run starts from the body-biased run's flips (5.8 core-minutes
       less at typ, same figures within 0.07 mV). Longer steps and looser tolerances in the
       offset bench and a shorter start-up in the trim decks were measured and not taken
       (doc/simulation_cost.rst).
     - CI's core-minutes in doc/simulation_cost.rst; pending: ci_budget.
   * - G1
     - First read of a row group: split 58.27 mV at ss, 1.32 V, 85 C, code 4.
     - serious
     - Predecoder lines now NAND2 into a line driver; the group line settles before WLEN.
     - trim bench split_sae; split_sae_crossings, twelve crossings.
