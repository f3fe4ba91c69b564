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
     - Delay stages pull down through a copy of the cell's read path, WL_OFF ends the wordline
       before SAE, and split_max counts the wordline fall.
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
     - 7 fF a data line is carried as an estimate in column_slice.sp. The drawn slice's well
       report is not built yet (pending: slice_layout).
     - split_sae and clock_to_data once the slice is extracted.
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

Code 2 is what a nominal die gets when every code passes (7 less the guard of 5). Both points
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
     - The pattern now runs at a stated 10 ns period, and its first read after the writes is
       in the column of the last write with the opposite value. The shortest period is not
       measured yet.
     - pattern bench order; pending: minimum_cycle.
   * - S2
     - Setup and hold of the macro's inputs are never defined or checked, so the engine's
       outputs can change inside the macro's capture window.
     - serious
     - Not built yet: the macro's setup and hold need a bench, and the engine's flow needs
       them as output delays.
     - pending: input_setup_hold, trim_flow.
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
     - About 80 fF of cap_cmim on each data line, and the sense timer started at the clock
       edge ahead of WLEN. The tracked step is now about 110 ps a code at tt, 0.9 V, but codes
       4 to 7 give no wordline pulse, so the case still stands.
     - pending: split_sae.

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
     - Still open. The taps or the wordline path must change so that every code gives a
       pulse, or SAE must be timed from the replica wordline's rise.
     - trim bench (search bit errors by code: 0 0 0 0 8 8 8 8 at tt, 0.9 V); pending:
       split_sae, clock_to_data.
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
     - Still open. reltol 1e-3 fails the supply ramp at the slow corner and reads wrongly at
       typ; KLU and device bypass gave 0 to 7%. See doc/simulation_cost.rst.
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
     - Still open: the inverse writes should end at an address whose first read is unlike the
       last checkerboard read.
     - pending: pattern_order.
   * - R8
     - Clock to WLEN alone is 2.8 ns at ss, 0.9 V, -40 C, so code-0 clock-to-data is about
       6.3 ns there, not the 4.2 ns of the path table.
     - minor
     - The path table is replaced by measured figures once the trim passes.
     - ctd_code0_ns (trim bench).
   * - R9
     - WLEN alone costs about 0.22 pJ a read against 0.15 pJ for decoder and wordline.
     - minor
     - The energy table is replaced by the measured 1.8 pJ, still under the 2 pJ limit.
     - read_energy.
   * - R10
     - Start-up relies on gate loads coupling the ramp, which a slow ramp (over about 40 us)
       does not give, and no ramp range is stated.
     - minor
     - Still open: the benches use a 10 ns ramp; a slow-ramp start-up run is needed.
     - pending: slow_ramp_startup.
