# bowlatch

bowlatch is a 256-bit synchronous SRAM hard macro (32 words of 8 bits) for a low-voltage microcontroller on IHP SG13G2. It runs from one supply between 0.9 V and 1.32 V over -40 to 85 C, with sg13_lv devices only. Its sense amplifier is the body-biased pre-discharge latch: the four PMOS take their current from the data lines, and each sits in its own n-well tied to the opposite data line, so the split forward-biases the stronger side and reverse-biases the weaker side. The sense-enable delay tracks the bitcell's read current and is set by TRIM[2:0], which a production trim picks at 0.9 V and 27 C.

## Block diagram

```
            CLK CS WE A[4:0] D[7:0] TRIM[2:0]
                          |
                +---------v---------+ WLEN_EARLY +------------------+
                |      control      |----------->| sense_timer      |
                | 18 registers,     |<-----------| replica wordline,|
                | access and sense  |    SAE     | 10 stages, 8 taps|
                | state, read gates |            +------------------+
                |                   |----------->| write_timer      |
                |                   |<-----------+------------------+
                +--+-----+-----+----+<---- RESOLVED (sense_done)
           RA[4:0] |     |     | PRE_N RSEL_N WSEL WEN SAE_N DQ[7:0]
          +--------v--+  |  +--v---------------------------------------+
          | row_decoder|  |  |  8 column slices (2 columns each):        |
          | 2 predec,  |  |  |  precharge, column mux, data-line caps,   |
          | 32 WL drv  |  |  |  sense_amp (wells on the opposite line),  |
          +-----+------+  |  |  write driver                              |
                | WL[31:0]|  +------------------+------------------------+
          +-----v---------v---------+            | OUT OUTB
          |  array 16 x 16 6T cells |<-----------+  BL/BLB[15:0]
          +-------------------------+     output_latch x 8 --> Q[7:0]
```

A read works as follows. The clock edge starts the access, PRE_N releases the precharge, the selected column's read gate opens and WLEN raises the selected wordline through the gate of its column and group of four rows, so only that gate's four drivers switch. Each row has one wordline for each column of the mux, so the read turns on only the eight cells of the addressed word. An early copy of WLEN raises a replica wordline that carries the load of one wordline, and the replica starts a chain of eight tracking stages, each pulling down through a copy of the cell's read path, with one stage a code. The tap that TRIM selects raises SAE. SAE closes the read gates, so the data lines hold the split that the cell made, and fires SAE_N. The wordline ends at the later of SAE and PULSE_DONE, which the sense timer raises two stages past its last tap, so that the fastest codes still give the row a whole pulse, and an end state holds it down until the access ends. A write ignores both and keeps its wordline until WRITE_END. The access ends when every amplifier has resolved (RESOLVED from sense_done), and only then are the latches pre-discharged and the precharge turned on again. Code 0 is the slowest tap and code 7 the replica itself. The trim's guard is 3 codes (rtl/trim_pkg.sv), taken from the table of split against code measured on the drawn slice in doc/split_table.rst.

Only the CS register takes every clock edge. The WE, address and TRIM registers are clocked in cycles with CS high and the data registers only in a write, each through a gated clock whose enable is latched while CLK is low, so CS and WE also need setup to the rising edge at those latches.

## Results

"Schematic" means leaf cells from xschem and the levels above in SPICE, with estimated wire loads. "Extracted slice" means that the eight column slices are the drawn slice, extracted with its well junctions and without its estimated wire loads, while every other block is schematic. Every bench that holds the slice runs it extracted. "Model" means the real-number SystemVerilog model in model/, whose parameters the model bench extracts from block runs at the same corner (doc/model.rst).

Each figure comes from CI's `make test` on this machine (run of 2026-12-26 on the design with the predecoder's line drivers, from a clean clone with an empty HOME, 84 minutes on 8 cores), through `signoff run signoff/bowlatch.toml` with the extracted slice, and for the slice's own rows through `signoff run signoff/slice.toml` on the extracted slice. The macro's configuration ended SIGNOFF OPEN and the slice's SIGNOFF OPEN, with every failing item in signoff/pending.

| Row | Limit | Figure | Bench and corner | Status |
|---|---|---|---|---|
| function_typ (bit errors) | 0 | 0 | pattern, typ, extracted slice | met |
| function (bit errors) | 0 at typ, slow, fast | 0, 0 and 0 | pattern, extracted slice | met |
| split_max | at most 300 mV | 160.5 mV (typ), 138.2 mV (slow), 168.3 mV (fast) | pattern, code 0, extracted slice | met |
| read_energy | at most 2 pJ | 2.199 pJ | pattern, typ, extracted slice | not met, in signoff/pending |
| standby_leakage | at most 800 nA | 784.1 nA | pattern, fast, extracted slice | met |
| split_sae | at least 60 mV | 108.88 mV (typ, code 3), 91.81 mV (slow, code 4), 105.64 mV (fast, code 3), each the worst of three reads of which two change the row group | trim, extracted slice | met |
| clock_to_data | at most 8 ns at 0.9 V | 5.047 ns (typ), 7.090 ns (slow), 3.743 ns (fast) | trim, the trim's code, 0.9 V, extracted slice | met |
| clock_to_data_typ (stretch) | at most 2.5 ns | 2.504 ns | trim, typ, 1.2 V, code 3, extracted slice | missed by 4 ps, in signoff/pending |
| offset_sigma | at most 10 mV | 4.21 mV | offset, 40 samples, typ, 0.9 V, extracted slice | met |
| offset_sigma_tied (stretch) | ratio at most 0.90 | 4.82 mV, ratio 0.874 | offset, the same 40 draws | met |
| read_noise_margin | at least 60 mV | 92.0 mV worst (ff, 0.9 V, 85 C) | snm, 30 samples at ten conditions, schematic | met at all ten conditions |
| startup_idle (own row) | 0 wrong idle signals | 0 at slow and fast | startup, slow and fast, 10 us ramp, schematic | met |
| slice_read_errors (own row) | 0 | 0 at typ, slow and fast | slice_read, extracted slice | met |
| slice_sense_delay (own row) | at most 0.8 ns | 0.485 ns (typ), 1.606 ns (slow), 0.341 ns (fast) | slice_read, extracted slice | not met at slow, in signoff/pending |
| model_agreement | at most 15 % | 3.664 % (typ), 3.775 % (slow), 1.761 % (fast) | model bench, worst code, model against transistors with the extracted slice | met |
| tap_step_min (own row) | at least 2 ps | 21.73 ps (typ), 71.33 ps (slow), 17.19 ps (fast) | taps (the model generator's front-end and sense-timer decks), extracted slice | met |
| wordline_pulse (own row) | at least 0.95 of VDD | 1.0005 (slow), 0.9955 (fast) | taps, code 7, far end of the read word's wordline before WLEN falls, extracted slice | met |
| trim_bench (failures) | 0 | 0 | trim_logic, engine against the model in Icarus, model | met |
| trim_reset (unknown outputs) | 0 | 0 | trim_logic, model | met |
| trim_flow_violations | 0 | 0 | trim_flow, stock OpenROAD flow, routed engine | met |
| trim_flow_setup, trim_flow_hold | at least 0 ns | 0.8779 ns, 0.1157 ns (worst of the slow and fast Liberty corners, 5% derate) | trim_flow, routed engine | met |

The trim bench's short search at 0.9 V and 27 C fails only code 7 on the tt and ff dies and no code on the ss die, so the tt and ff dies pick code 3 and the ss die code 4 (the last passing code less the guard of 3). Clock-to-data at code 0 is 7.545 ns at the slow corner (ss, 0.9 V, -40 C), one of the two figures from which the tester period is derived. The ff die at 0.9 V, 85 C gives 81.15 mV at its code (CI run of 2026-12-26), the lowest of the twelve crossings. The extracted slice also shifts the offset: the 40 samples of CI's offset run at 0.9 V have a mean of -3.4 mV, where the schematic's nominal die gave -0.04 mV.

The offset bench runs the body-biased and the tied amplifier in two ngspice runs on the same seed and device order, ends each read when the amplifier's branch of the completion tree resolves, and prints the threshold shift of P1 and P3 from both, so the stretch ratio is taken on identical draws. `make mc` ran 132 of its 200 seeds on the present bench with the extracted slice (sigma 4.42 mV and 5.07 mV, ratio 0.873), and the read noise margin over 100 seeds at fs, 0.9 V, 85 C is 86.4 mV as mean minus 3 sigma on the schematic bitcell (doc/mismatch.rst).

Outside CI, `make corners` ran the pattern at sf (0.9 V, -40 C) and fs (0.9 V, 85 C) with the extracted slice with 0 bit errors and at most 148.5 mV of split (runs of 2026-12-26), and the start-up, read-margin, offset and split-window benches at the four crossings, all reading right (doc/corners.rst). It also ran the trim bench for the ss, tt and ff dies at the twelve crossings of 0.9 V and 1.32 V with -40 C and 85 C, each at its die's code, with at least 81.15 mV of split at sense enable in the worst read (ff, 0.9 V, 85 C; runs of 2026-12-26, doc/split_table.rst).

Outside CI, `make timing` (runs of 2026-12-25) searched the input setup and hold on the control's input stage (schematic) at typ, slow, fast, sf and fs (worst 420 ps of setup on CS and 659 ps of hold on D, both at slow), confirmed the slow window plus 100 ps on the whole macro (extracted slice) with every read right, and bisected on the whole macro (extracted slice) the minimum cycle of a write followed by an opposite read in one column to 7.625 ns at slow, 2.75 ns at typ and 2.125 ns at fast, each set by the clock-to-data at code 0 (doc/timing.rst). The datasheet (doc/datasheet.rst) gives the tester period at 0.9 V and 27 C as 10.5 ns.

Open items are in signoff/pending. The largest are the read energy (2.199 pJ at typ), the run time of CI, and a read whose end has no time bound when an amplifier's offset equals the split.

## Using it

| Target | What it does |
|---|---|
| `make typical` | Writes the checkerboard and its inverse to all 32 words at 1.2 V and 27 C on transistors and reads both back, then writes and reads four distinct words at addresses 0, 4, 8 and 16, printing bit_errors, split_max_mv, read_energy_pj and standby_na. |
| `make test` | Builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. CI runs this. |
| `make cells` | Netlists the xschem leaf cells into build/cells/. |
| `make slice` | Draws the column slice in Magic, reports the n-well capacitance on each bitline and data line, runs the project's own LU.b and wide-metal scripts and `signoff run signoff/slice.toml` (DRC, LVS, extraction and the slice's rows). |
| `make corners` | Runs the pattern at sf and fs, each block's shortest bench at the crossings of the specification's ranges, and the trim bench for the ss, tt and ff dies at the twelve crossings of 0.9 V and 1.32 V with -40 C and 85 C (benches/corners.toml), outside CI. Results are in doc/corners.rst and doc/split_table.rst. |
| `make mc` | Runs the offset over 200 seeds and the read noise margin over 100 seeds at fs, outside CI, and draws the offset histogram. Results are in doc/mismatch.rst. |
| `make trim` | Synthesises the trim engine in Yosys, runs its Icarus testbench against the real-number model (trim_logic, also in CI), then plays the engine's full search on the transistor macro at tt, 0.9 V, 27 C with the extracted slice and replays the words read into the RTL. Results are in doc/trim.rst. |
| `make model` | Compiles the model and runs the model bench at typ, slow and fast: the generator's block runs, the transistor macro's read at every code and the model on the same accesses, printing ctd_error_pct. Results are in doc/model.rst. |
| `make timing` | Searches the input setup and hold of every input at typ, slow, fast, sf and fs on the control's input stage, checks the slow figures on the whole macro, bisects the minimum cycle of a write followed by an opposite read at slow, typ and fast, and simulates the kit-cell chain for the tester period, outside CI. Results are in doc/timing.rst. |
| `make energy` | Runs the metered short deck at typ, in which each block draws VDD through its own meter, and prints the read energy in the plan's rows, outside CI. Results are in doc/energy.rst. |
| `make plots` | Draws the datasheet's plot of split against code and the read butterfly at fs, 0.9 V, 85 C. |


## Sign-off

The project needs the `signoff` command, installed on the build machine, which judges the benches against the specification's locked rows (signoff/bowlatch.limits.toml, copied unchanged). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints, and no release is cut while a row stands there. signoff/slice.toml judges the drawn slice on its own, with limits of the project's own.

## Layout of the sources

| Path | Content |
|---|---|
| cells/ | Leaf cells in xschem, each device with the reason for its size. register, delay_stage and tap_mux are typed out by cells/control_cells.py. |
| spice/ | The levels above the leaves, in SPICE. spice/array.sp is generated by spice/array.py. |
| layout/ | The Magic Tcl script of the column slice, its well report and the project's own LU.b and wide-metal spacing scripts. |
| benches/ | ngspice decks, the trim and offset command benches, the measurement code and the configurations run outside CI. |
| rtl/ | The trim engine and its package, which holds the guard. |
| tb/ | The engine's self-checking Icarus testbench and the replay bench of its transistor search. |
| model/ | The real-number model, its parameter generator and the tester point's parameters. |
| flow/ | The engine's OpenROAD configuration, SDC and flow script. |
| signoff/ | The locked limits, the configurations and the pending list. |
| tests/ | Tests of the project's own measurement and rule code, tests/cases/ for inputs we write and tests/faults/ for planted faults. |
| doc/ | Design review, split table, slice, mismatch and corner records, design failure notes and measured costs, with the plots and their generators in doc/plots/. |

Tools used: ngspice 45, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts, Python 3 with NumPy and pytest (matplotlib for the plots), GNU make, on the IHP SG13G2 kit under $PDK_ROOT.
