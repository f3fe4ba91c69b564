Real-number model
=================

``model/bowlatch_model.sv`` is a timed SystemVerilog model of the macro with its pins. The trim
engine's testbench runs it in Icarus Verilog (``iverilog -g2012``) in place of the transistors,
so that long records and many dies can be run without transistors. Every figure in it comes from a
parameter file that ``model/extract.py`` writes from transistor runs of the macro's blocks at
one corner. Nothing in the model or the generator is a typed circuit figure.

Operation
---------

The model samples CS, WE, A, D and TRIM at the rising edge of CLK. A write stores D at A at the
edge. A read runs as the transistor macro's read does:

* the wordline rises ``clock_to_wordline_ns`` after the edge,
* the read gates close and the amplifiers fire at sense enable, ``wordline_to_senseK_ns`` after
  the wordline for the code K sampled on TRIM,
* each bit of Q takes its amplifier's decision once that amplifier has resolved.

Q holds the last word read until a later read moves it, bit by bit. An unknown CS or WE at an
edge, or an unknown A or TRIM at a read's edge, makes Q unknown.

For a read at code K, the split that follows the data and the input of amplifier i at sense
enable are

.. code-block:: text

   split_K  = slew_mv_per_ns * (wordline_to_senseK_ns - lagK_ns)
   input_i  = (D_i ? +split_K : -split_K) + commonK_mv        (DL - DLB, mV)
   Q_i      = input_i > offset_i_mv
   t_Q_i    = t_sense + sense_to_q_ns + resolve_mv_ns / |input_i - offset_i_mv|

so a read of bit i fails when the split is below that amplifier's offset in the direction of
the data, and the bit then takes the offset's sign. A large positive offset reads 0 and a
large negative one reads 1. A bit whose input equals its offset never resolves and is shown as
x. The lag is the time by which the data lines trail the wordline. The read gates open about
0.2 ns after the wordline, and codes 6 and 7 close them before they are fully open, so the lag
is given for each code and may exceed the wordline-to-sense delay, which gives a negative split.
``commonK_mv`` is the part of DL - DLB that does not follow the data. At typ and fast it is
under 1.2 mV up to code 3 and 2 to 4 mV from code 4 on, and at slow it stays under 0.3 mV up to
code 5 and reaches 2.7 mV at code 7, so it matters only where the split itself is a few mV.

The testbench makes random dies with two hooks. ``task set_offset(input int bit_index, input
real millivolts)`` replaces one amplifier's offset, and the real ``offset_sigma_mv`` holds the
sigma from the parameter file.

A read keeps the model busy until its last bit has resolved, and an edge that comes in that time
is ignored whole, as the macro ignores it. The model's read ends there, without the macro's end
of access and precharge, and like the macro it has no sense bound.

Parameters
----------

A parameter file holds one ``name value`` pair a line, with ``#`` comments. The model reads it
at time zero from the plusarg ``+params=PATH`` and stops with ``$fatal`` when the plusarg, the
file or any parameter is missing, a name is unknown or given twice, or a line does not parse.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run that gives it
   * - ``clock_to_wordline_ns``
     - CLK's rise to the far row's wordline at half supply
     - front end
   * - ``wordline_to_senseK_ns``
     - wordline to SAE at half supply, code K
     - sense timer alone, less the replica's lead from the front end
   * - ``slew_mv_per_ns``
     - slope of the least-squares line through the eight codes' splits
     - slice with its bitcell columns
   * - ``lagK_ns``
     - wordline-to-sense delay less the time that the slew needs for code K's split
     - slice with its bitcell columns
   * - ``commonK_mv``
     - half the sum of DL - DLB in the reads of a 1 and a 0 at code K
     - slice with its bitcell columns
   * - ``sense_to_q_ns``, ``resolve_mv_ns``
     - SAE to Q, fitted as ``settled + charge / margin`` over the reads that moved Q
     - slice with its bitcell columns, margins from the nominal offset
   * - ``offset_nominal_mv``
     - the nominal slice's own offset
     - offset bench deck, nominal die
   * - ``offset_sigma_mv``
     - sample sigma of an offset bench run, 0 for a nominal die
     - offset bench run named in the file
   * - ``offsetI_mv``
     - amplifier I's offset, the nominal one plus sigma times a normal draw with a fixed seed
     - generator

Block runs
----------

The generator runs four decks at the corner in signoff's command-bench environment
(``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_VDD`` and the rest), each on the netlist that
signoff hands over, so the eight column slices are the drawn slice extracted with its well
junctions and every other block is its schematic. It runs them one after the other, in this
order, because each of the later decks replays edges that the front end measured.

Front end (``benches/model_front.ctl`` on the supply ramp and loads of
``benches/macro_probe.sp``)
   The macro with its array cut to the far row (row 15) and that row's bitline and wordline
   wires, from a supply ramp. It writes the far row's two words and then reads the zeros at
   code 0, as the model bench does, so the read's row is already selected, and once more at
   code 7. It gives clock to wordline, the replica wordline's lead over the row's wordline,
   ACTIVE to wordline, the shapes of the WLEN_EARLY, ACTIVE, wordline and SAE edges, and from
   the read at code 7 the shortest wordline pulse. The read's row group does not change,
   so no read waits on the predecoder. In development probes of the whole macro a read whose
   row group changes raised its wordline within 1 ps of a same-row read at typ and within 5 ps
   at ss, 1.32 V, 85 C, and the model takes one delay for both.
Sense timer (``benches/model_timer.sp``)
   Eight sense timers side by side, TRIM tied to one code each, all driven by the front end's
   WLEN_EARLY edge replayed as a PWL, each SAE loaded by copies of the control gates that it
   drives. It gives WLEN_EARLY to SAE for every code.
Slice (``benches/model_slice.sp``)
   Slice 0 with columns 0 and 1 of the array (16 cells each and their bitline wires), seven more
   slices on ideal copies of slice 0's bitlines so that every control line carries its eight
   slices, the output latches and the completion tree. The control's access state and sense path
   are copied from ``spice/control.sp`` with every gate that loads them, and ACTIVE, the
   wordline and SAE replay the front end's edges, SAE at each code's own delay. The wordline
   falls at the later of SAE plus the front end's SAE-to-fall delay and the shortest pulse, as
   in the macro. It reads a 0 and a 1 at every code. It gives the splits at SAE_N's fall and SAE
   to Q.
Offset (``benches/offset.sp`` through ``benches/offset.py``)
   The offset bench's body-well deck on the nominal die at the corner.

No segment is taken from a whole-macro run. The front end holds most of the macro, since the
clock path, the access state and the row decoder cannot be cut apart from the loads they drive.

Before the copies of the write gates, the end of access and the busy inverter were added to
the slice deck, its read gates opened 28 ps early and its splits at codes 4 and 5 were 20 mV
above the macro's. A single lag for all codes, fitted to the slice's reads at typ, leaves the split at codes 5 to 7
up to 15 mV off those reads, enough to fail the read of 0xFF at code 7 that the transistors
pass, so the lag is given for each code.

Agreement with the transistors
------------------------------

The model bench (``benches/model.py``) runs the generator and the whole transistor macro side
by side at the corner's own supply and temperature, on the nominal die. It writes the far row's
two words (0xFF at address 30, 0x00 at 31) and reads them alternately at codes 0 to 7, 0x00
first, because the output latches come up holding ones. It then drives the model in Icarus with
the same pin timing and the generated parameters, and compares each read. Clock-to-data is
CLK's rise to the last bit of Q that moves, at half supply. ``ctd_error_pct`` is the largest
difference over the codes that read right on transistors, as a percentage of the transistors'
figure. A code whose read moved no bit of Q, or that came while the read before it was still
busy, is printed and left out. The macro's accesses take reltol 3e-4 above 1 V and 1e-4 at
0.9 V after the start-up, as in the trim bench.

The figures below come from ``make model`` on 2026-12-25 (``signoff sim signoff/bowlatch.toml
model --corner typ``, then ``slow`` and ``fast``, run folders build/model/CORNER). Both sides
hold the extracted slice and the schematic of every other block. Splits are DL - DLB of bit 0
at SAE_N's fall, toward the word read, for the transistors, and the model's input for that read.
"none" marks a read that moved no bit of Q.

.. list-table:: Summary
   :header-rows: 1

   * - Corner
     - ctd_error_pct
     - Pass or fail disagreements
     - Reads after a busy edge
     - tap_step_min_ps
     - Bench wall time (min)
     - Core-minutes
   * - typ (tt, 1.2 V, 27 C)
     - 1.833
     - 0
     - 0
     - 7.94
     - 3.50
     - 6.3
   * - slow (ss, 0.9 V, -40 C)
     - 6.037
     - 0
     - 1
     - 31.64
     - 5.77
     - 10.0
   * - fast (ff, 1.32 V, 85 C)
     - 1.710
     - 0
     - 0
     - 6.50
     - 3.29
     - 5.9

The core-minutes add ngspice's analysis times of the macro, the front end and the slice deck to
the wall times of the sense timer and the offset deck, which print none. The macro and the block
decks run side by side, two ngspice runs at a time, so the bench's wall time is close to the
longer of the two sides. The three corners take about 22 core-minutes against the
plan's 10.

CI's run of the fifth cut gave ctd_error_pct of 1.833, 6.026 and 1.710 % at typ, slow and fast,
with no pass or fail disagreement, and took 9.4, 12.1 and 8.7 core-minutes there on a loaded
machine (doc/simulation_cost.rst). The tables below are that cut's ``make model`` runs.

CI's run of the sixth cut, with a wordline for each column and the wordline's end at the later
of SAE and PULSE_DONE, gave ctd_error_pct of 3.820, 3.323 and 1.772 % at typ, slow and fast.
Every read of the transistor macro was right at every corner, and at slow the slowest read
(code 7) took 7.62 ns from the clock, so no read came while the one before it was still busy.
``make model`` was not run on this cut.

CI's run of 2026-12-26, with the predecoder's line drivers, gave ctd_error_pct of 3.664, 3.775
and 1.761 % at typ, slow and fast, with no pass or fail disagreement and no busy edge. At slow the slowest read (code 7) took 7.64 ns from the
clock on transistors against 7.36 ns in the model.

At typ and fast the model and the transistors agree on every read. The nominal die reads 0x00
wrong at code 6 there, where the split is within 2 mV of zero and the nominal offset (-6.18 mV
at typ) decides it, and every other read is right on both. At slow the read at code 6 sees
22 mV and takes 8.8 ns from the clock on transistors, so the macro is still busy when the
code-7 edge comes. That read starts from data lines that still hold the last split (61 mV at
SAE_N's fall) and is left out. The model gives its code-7 read 7 mV over the offset and
resolves it 8.9 ns after sense enable, after the sample, so its Q still shows the old word. The
largest error left at slow is the code-6 read (8.30 ns in the model against 8.84 ns), where the
fitted resolve curve is 0.5 ns short.

.. list-table:: typ (tt, 1.2 V, 27 C)
   :header-rows: 1

   * - Code
     - Word read
     - Clock-to-data, transistors (ns)
     - Clock-to-data, model (ns)
     - Split, transistors (mV)
     - Split, model (mV)
     - Wrong bits, transistors and model
   * - 0
     - 0x00
     - 2.5561
     - 2.5260
     - 110.88
     - 106.93
     - 0, 0
   * - 1
     - 0xFF
     - 2.4976
     - 2.5150
     - 107.57
     - 105.56
     - 0, 0
   * - 2
     - 0x00
     - 2.4997
     - 2.4710
     - 85.03
     - 83.49
     - 0, 0
   * - 3
     - 0xFF
     - 2.4330
     - 2.4480
     - 74.11
     - 73.34
     - 0, 0
   * - 4
     - 0x00
     - 2.4988
     - 2.4530
     - 32.47
     - 33.42
     - 0, 0
   * - 5
     - 0xFF
     - 2.4207
     - 2.4220
     - 21.84
     - 23.42
     - 0, 0
   * - 6
     - 0x00
     - none
     - 2.6180
     - -1.83
     - -1.36
     - 8, 8
   * - 7
     - 0xFF
     - none
     - 2.4730
     - 4.18
     - 4.15
     - 0, 0

.. list-table:: slow (ss, 0.9 V, -40 C)
   :header-rows: 1

   * - Code
     - Word read
     - Clock-to-data, transistors (ns)
     - Clock-to-data, model (ns)
     - Split, transistors (mV)
     - Split, model (mV)
     - Wrong bits, transistors and model
   * - 0
     - 0x00
     - 7.5392
     - 7.4380
     - 98.99
     - 93.86
     - 0, 0
   * - 1
     - 0xFF
     - 7.5096
     - 7.3920
     - 95.46
     - 92.31
     - 0, 0
   * - 2
     - 0x00
     - 7.4466
     - 7.3110
     - 83.76
     - 81.85
     - 0, 0
   * - 3
     - 0xFF
     - 7.2303
     - 7.2420
     - 80.71
     - 77.48
     - 0, 0
   * - 4
     - 0x00
     - 7.2238
     - 7.2270
     - 66.31
     - 64.77
     - 0, 0
   * - 5
     - 0xFF
     - 7.0770
     - 7.1880
     - 58.76
     - 57.91
     - 0, 0
   * - 6
     - 0x00
     - 8.8354
     - 8.3020
     - 22.28
     - 25.15
     - 0, 0
   * - 7
     - 0xFF
     - 7.6975, busy edge
     - none
     - 61.03
     - 5.20
     - 0, 8

.. list-table:: fast (ff, 1.32 V, 85 C)
   :header-rows: 1

   * - Code
     - Word read
     - Clock-to-data, transistors (ns)
     - Clock-to-data, model (ns)
     - Split, transistors (mV)
     - Split, model (mV)
     - Wrong bits, transistors and model
   * - 0
     - 0x00
     - 1.9187
     - 1.8930
     - 113.63
     - 107.53
     - 0, 0
   * - 1
     - 0xFF
     - 1.8741
     - 1.8850
     - 108.63
     - 105.91
     - 0, 0
   * - 2
     - 0x00
     - 1.8709
     - 1.8500
     - 83.37
     - 81.76
     - 0, 0
   * - 3
     - 0xFF
     - 1.8205
     - 1.8300
     - 72.59
     - 71.87
     - 0, 0
   * - 4
     - 0x00
     - 1.8527
     - 1.8210
     - 32.45
     - 33.72
     - 0, 0
   * - 5
     - 0xFF
     - 1.7847
     - 1.7890
     - 21.36
     - 24.72
     - 0, 0
   * - 6
     - 0x00
     - none
     - 1.8580
     - -0.50
     - 0.47
     - 8, 8
   * - 7
     - 0xFF
     - none
     - 1.7670
     - 4.22
     - 4.30
     - 0, 0

Taps and the dropped-stage fault
--------------------------------

The model bench and the short taps bench (``benches/taps.py``) both print ``tap_step_min_ps``,
the smallest drop of the sense timer's delay from one code to the next faster one. The taps
bench runs only the generator's front-end and sense-timer decks, which give the model its
wordline-to-sense delays, in about a minute of one core a corner. The project's own row
``tap_step_min`` holds that figure from the taps bench at 2 ps or more at typ, slow and fast
(7.94, 31.64 and 6.50 ps in the model bench run above, and 7.94 ps from ``signoff sim
signoff/bowlatch.toml taps --corner typ``). The row sits on the short bench because a fault
reruns its row's bench at every corner, and the model bench costs about 22 core-minutes.

The planted fault ``tests/faults/dropped_delay_stage.patch`` drops stages 3 and 4 and moves taps
5 and 4 to chain nodes 1 and 2. On a patched copy at typ (``signoff sim signoff/bowlatch.toml
model --corner typ``, 2026-12-25) the wordline-to-sense delays of codes 0 to 7 moved from 0.377,
0.369, 0.316, 0.293, 0.236, 0.212, 0.155 and 0.103 ns to 0.340, 0.331, 0.280, 0.255, 0.203,
0.161, 0.206 and 0.107 ns, so code 6 came 44.59 ps after code 5 and the row failed.
model_agreement stayed met there (2.18 %), because the fault moves the transistors and the model
together. The taps bench on the same patched copy at typ gave -44.59 ps and the row failed with
no crash.

The tester's parameter file
---------------------------

``model/params/tester.txt`` is the parameter file for tt, 0.9 V and 27 C, where the trim runs.
It was written by ``make model_params``, which runs the offset bench on 12 fixed seeds
(``signoff sim signoff/bowlatch.toml offset --corner typ --samples 12 -j 2 --out
build/sim/offset12``) and then the generator through ``benches/outside_ci.toml`` with
``--sigma-run build/sim/offset12``. Its first lines name both runs.

It was written again with the predecoder's line drivers (make model_params of 2026-12-26). At this point the
slice deck read 122.1 mV at code 0, 65.2 mV at code 5, 29.9 mV at code 6 and 4.6 mV at code 7
(the read of a 0), with the nominal offset of -3.22 mV, so the nominal model reads every code,
where the trim bench's search on transistors fails code 7 on the tt die (see the split table).
The eight offsets are drawn with seed 1 from the sigma of 4.034 mV that the 12 seeds gave, and
come to -1.83, 0.09, -1.89, -8.47, 0.43, -1.42, -5.39 and -0.88 mV for bits 0 to 7.
