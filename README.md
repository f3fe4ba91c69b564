# bowlatch

bowlatch is a 256-bit synchronous SRAM hard macro (32 words of 8 bits) for a low-voltage microcontroller on IHP SG13G2. It runs from one supply between 0.9 V and 1.32 V over -40 to 85 C, with sg13_lv devices only. Its sense amplifier is the body-biased pre-discharge latch: the four PMOS take their current from the data lines, and each sits in its own n-well tied to the opposite data line, so the split forward-biases the stronger side and reverse-biases the weaker side. The sense-enable delay tracks the bitcell's read current and is set by TRIM[2:0], which a production trim picks at 0.9 V and 27 C.

## Block diagram

```
            CLK CS WE A[4:0] D[7:0] TRIM[2:0]
                          |
                +---------v---------+      +-------------+
                |      control      |----->| sense_timer |  8 taps, tracking stages
                | 18 registers,     |<-----|  WL_OFF SAE |
                | access state,     |      +-------------+
                | reset delay       |----->| write_timer |
                +--+-----+-----+----+<-----+-------------+
           RA[4:1] |     |     | PRE_N RSEL_N WSEL WEN SAE_N DQ[7:0]
          +--------v--+  |  +--v---------------------------------------+
          | row_decoder|  |  |  8 column slices (2 columns each):        |
          | 2 predec,  |  |  |  precharge, column mux, data-line caps,   |
          | 16 WL drv  |  |  |  sense_amp (wells on the opposite line),  |
          +-----+------+  |  |  write driver                              |
                | WL[15:0]|  +------------------+------------------------+
          +-----v---------v---------+            | OUT OUTB
          |  array 16 x 16 6T cells |<-----------+  BL/BLB[15:0]
          +-------------------------+     output_latch x 8 --> Q[7:0]
```

## Results

"Schematic" means leaf cells from xschem and the levels above in SPICE, with estimated wire loads.

All figures come from the CI configuration's `signoff run` on this machine (run of 2026-12-24),
on the schematic. Nothing is extracted and there is no model yet.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typ (bit errors) | 0 | 0 | pattern, typ | met |
| function (bit errors) | 0 at typ, slow, fast | 0 at typ, slow and fast | pattern | 0 at typ, slow and fast_STATUS |
| split_max | at most 300 mV | 141.8 mV (slow), 108.5 mV (typ), 76.1 mV (fast) | pattern, code 0 | 141.8 mV (slow), 108.5 mV (typ), 76.1 mV (fast)_STATUS |
| read_energy | at most 2 pJ | 1.89 pJ | pattern, typ | 1.89 pJ_STATUS |
| standby_leakage | at most 800 nA | 696 nA | pattern, fast | 696 nA_STATUS |
| offset_sigma | at most 10 mV | 4.04 mV | offset, 40 samples, tt, 0.9 V | met |
| offset_sigma_tied (stretch) | ratio at most 0.90 | 3.71 mV, ratio 1.09 | offset, same 40 runs | not met, see below |
| read_noise_margin | at least 60 mV | 92.0 mV (mean 120.7, sigma 9.6) | snm, ff, 85 C, 30 samples | met at all ten conditions |
| split_sae | at least 60 mV | none | trim | not measured: the search rejects the tt and ss dies |
| clock_to_data | at most 8 ns | 4.09 ns at ff, 0.9 V only | trim | not measured at tt and ss |
| model_agreement, trim_* | | | | not built yet |

The trim bench's search at 0.9 V and 27 C passes codes 0 to 3 on the tt die, 0 to 4 on the ss
die and all eight on the ff die. Codes 4 to 7 give no wordline pulse on the tt die, because WLEN
and the wordline driver filter pulses under about 300 ps, so with the guard of 5 the tt and ss
dies are rejected. On the ff die the chosen code 2 reads correctly at 0.9 V (clock-to-data
4.09 ns, 3.46 ns at code 0), but the split that the bench reads at sense enable is -0.04 mV,
which we have not explained yet, and the read at code 2 fails at 1.32 V and 85 C. These rows
stand in signoff/pending.

The stretch comparison of the two well ties is not yet on the same device draws: the tied
amplifier is a second instance in the offset deck and draws its own mismatch. With the draws
swapped between the two amplifiers the body-biased sigma came out 0.88 of the tied one, which
suggests the technique works, but that figure is not from the bench that CI runs.

A split-window run outside CI gave 70 mV at code 0 on the ff die (1.32 V, 85 C) and 107 mV at
code 2 on the ss die (0.9 V, -40 C), with clock-to-data of 1.73 ns and 6.51 ns (see the design
review).

## Using it

| Target | What it does |
|---|---|
| `make typical` | Writes the checkerboard and its inverse to all 32 words at 1.2 V and 27 C on transistors and reads both back, printing bit_errors, split_max_mv, read_energy_pj and standby_na. |
| `make test` | Builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. CI runs this. |
| `make cells` | Netlists the xschem leaf cells into build/cells/. |

`make corners`, `make mc`, `make slice`, `make trim` and `make model` come with their parts and stand in signoff/pending until then.

## Sign-off

The project needs the `signoff` command, installed on the build machine, which judges the benches against the specification's locked rows (signoff/bowlatch.limits.toml, copied unchanged). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints, and no release is cut while a row stands there.

## Layout of the sources

| Path | Content |
|---|---|
| cells/ | Leaf cells in xschem, each device with the reason for its size. |
| spice/ | The levels above the leaves, in SPICE. spice/array.sp is generated by spice/array.py. |
| benches/ | ngspice decks, the trim command bench and the measurement code. |
| rtl/ | The trim engine's package, which holds the guard. |
| signoff/ | The locked limits, the configuration and the pending list. |
| tests/ | Tests of the project's own measurement code, with tests/cases/ for inputs we write. |
| doc/ | Design review table, design notes, design failure notes and measured costs. |

Tools used: ngspice 45, xschem, Python 3 with NumPy and pytest, GNU make, on the IHP SG13G2 kit under $PDK_ROOT.
