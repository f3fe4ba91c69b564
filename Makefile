# bowlatch build and checks

CELLS := bitcell precharge column_mux sense_amp sense_amp_tied output_latch write_driver \
         register predecoder wordline_driver delay_stage tap_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULUS := build/benches/pattern_stimulus.sp

.PHONY: all cells test unit signoff typical pending clean

all: cells $(STIMULUS)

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

clean:
	rm -rf build
