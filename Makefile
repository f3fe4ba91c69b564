# bowlatch build and checks

CELLS := bitcell precharge column_mux sense_amp sense_amp_tied output_latch write_driver \
         register predecoder wordline_driver delay_stage tap_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULUS := build/benches/pattern_stimulus.sp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_GDS := build/slice/layout/column_slice.gds
SLICE_NETLIST := build/slice/column_slice_wells.spice
SLICE_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all cells test unit signoff typical pending clean slice

all: cells $(STIMULUS) $(SLICE_NETLIST)

cells: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked for its subcircuit.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; cat build/cells/$*.log; rm -f $@; exit 1; }
	@! grep -qi 'not found\|error' build/cells/$*.log || { cat build/cells/$*.log; rm -f $@; exit 1; }

$(STIMULUS): benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/sequence.py $@

unit: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the pending list is printed whatever the verdicts were.
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff

typical: all
	signoff sim signoff/bowlatch.toml pattern --corner typ

# Drawn column slice: layout, well junctions, then DRC, LVS and its own row through signoff

slice: $(SLICE_NETLIST)
	@echo "n-well junctions (build/slice/wells.txt):"; cat build/slice/wells.txt
	$(SLICE_PYTHON) layout/own_rules.py $(SLICE_GDS)
	signoff run signoff/slice.toml

$(SLICE_GDS): layout/column_slice.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/slice.log 2>&1 || { cat build/slice.log; exit 1; }
	@! grep -q 'Error\|error parsing' build/slice.log || { cat build/slice.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# The schematic for LVS is the slice without its estimated wire loads.
build/slice/column_slice.sp: spice/column_slice.sp
	@mkdir -p $(dir $@)
	awk 'tolower(substr($$1, 1, 1)) != "c"' $< > $@

$(SLICE_NETLIST): $(SLICE_GDS) build/slice/column_slice.sp layout/well_report.py $(NETLISTS)
	signoff extract signoff/slice.toml column_slice -D wells_netlist=
	$(SLICE_PYTHON) layout/well_report.py $(SLICE_GDS) build/extracted/column_slice.spice $@ build/slice/wells.txt

# Long mismatch runs outside CI, recorded in doc/mismatch.rst
.PHONY: mc
MC_JOBS ?= 3
mc: all
	signoff sim signoff/bowlatch.toml offset --samples 200 -j $(MC_JOBS) --out build/mc/offset
	$(PYTHON) doc/plots/offset_histogram.py build/mc/offset/spec/offset doc/plots/offset_histogram.png
	signoff sim signoff/bowlatch.toml snm --corner fs --samples 100 --at temp=85 -j $(MC_JOBS) --out build/mc/snm

# Skewed-corner pattern and the crossings outside CI, recorded in doc/corners.rst
.PHONY: corners
CROSSINGS := slow_cold_high,fast_hot_low,fast_rc_slow,slow_rc_fast
# each die at the four crossings of 0.9 V and 1.32 V with -40 C and 85 C
TRIM_SLOW := slow,slow_hot_low,slow_cold_high,slow_hot_high
TRIM_TYPICAL := typical_cold_low,typical_hot_low,typical_cold_high,typical_hot_high
TRIM_FAST := fast_cold_low,fast_hot_low,fast_cold_high,fast
TRIM_CROSSINGS := $(TRIM_SLOW),$(TRIM_TYPICAL),$(TRIM_FAST)
CORNER_JOBS ?= 3
corners: all
	signoff sim benches/corners.toml pattern --corner sf,fs --out build/corners/pattern
	signoff sim benches/corners.toml offset snm startup --corner $(CROSSINGS) --samples 0 --out build/corners/blocks
	signoff sim benches/corners.toml split_window --corner $(CROSSINGS) --at code=0 --out build/corners/split_window
	signoff sim benches/corners.toml trim --corner $(TRIM_CROSSINGS) -j $(CORNER_JOBS) --out build/corners/trim

# Real-number model against the transistor macro at the three corners of model_agreement,
# outside CI, recorded in doc/model.rst
.PHONY: model model_params
MODEL_VVP := build/model/bowlatch_model.vvp
model: all $(MODEL_VVP)
	signoff sim signoff/bowlatch.toml model --corner typ --out build/model/typ
	signoff sim signoff/bowlatch.toml model --corner slow --out build/model/slow
	signoff sim signoff/bowlatch.toml model --corner fast --out build/model/fast

$(MODEL_VVP): model/bowlatch_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The tester's parameter file at the trim point (tt, 0.9 V, 27 C), offsets drawn from 12 seeds
model_params: all
	signoff sim signoff/bowlatch.toml offset --corner typ --samples 12 -j 2 --out build/sim/offset12
	signoff sim benches/outside_ci.toml model_params --corner typ --at vdd=0.9 --out build/sim/model_params
	cp build/sim/model_params/spec/model_params/typ_vdd_0.9/params.txt model/params/tester.txt

# Trim engine: synthesis, its testbench, and its full search on the transistor macro at tt, 0.9 V,
# 27 C outside CI, recorded in doc/trim.rst
.PHONY: trim
trim: all
	@mkdir -p build/trim
	yosys -q -l build/trim/synth.log -p 'read_slang rtl/trim_pkg.sv rtl/trim_engine.sv; synth -top trim_engine; stat'
	@grep -E '^ +[0-9]+ +cells$$' build/trim/synth.log | tail -1
	$(PYTHON) benches/trim_logic.py
	signoff sim benches/outside_ci.toml trim_full --corner typ --out build/trim/full

# Input setup and hold, minimum cycle and the tester period's chain ratio, outside CI; results in doc/timing.rst
.PHONY: timing plots
TIMING_CORNERS := typ,slow,fast,sf,fs
# the worst setup and hold at slow (input_timing run of 2026-12-25) plus 100 ps
WINDOW_SETUP_PS ?= 520
WINDOW_HOLD_PS ?= 759
timing: all
	signoff sim benches/timing.toml input_timing --corner $(TIMING_CORNERS) -j 2 --out build/timing/input
	signoff sim benches/timing.toml input_window --corner slow --at setup_ps=$(WINDOW_SETUP_PS) --at hold_ps=$(WINDOW_HOLD_PS) --out build/timing/window
	signoff sim benches/timing.toml minimum_cycle --corner slow,typ,fast -j 2 --out build/timing/cycle
	signoff sim benches/timing.toml cell_chain --corner liberty_slow,tester,ss_1v08_27 --out build/timing/chain

# Read energy by block in the metered short deck at typ, outside CI, recorded in doc/energy.rst
.PHONY: energy
energy: all
	signoff sim benches/outside_ci.toml energy_blocks --corner typ --out build/energy/typ

# Datasheet plots from a run or a table. offset_histogram.png comes from make mc, slice_layout.png from doc/plots/slice_layout.py.
plots: all
	$(PYTHON) doc/plots/split_code.py doc/split_table.rst doc/plots/split_code.png
	$(PYTHON) doc/plots/butterfly.py doc/plots/butterfly.png

clean:
	rm -rf build
