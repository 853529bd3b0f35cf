# blendfold build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS := sample_hold reference_ladder folding_stage comparator bias clock_phases
GENERATED := sample_hold reference_ladder folding_stage comparator bias clock_phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT

.PHONY: all netlists logic schematics test unit-test logic-test schematic-test conversion signoff check clean

all: netlists logic

# Netlist each leaf cell; xschem needs a .xschem folder in HOME
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n '^[^*].*\bnet[0-9]' $@ || { echo "$@ has an unnamed net"; exit 1; }

# Regenerate the schematics that are written by a script
schematics:
	for cell in $(GENERATED); do $(PYTHON) xschem/$$cell.py xschem/$$cell.sch || exit 1; done

# Synthesise the logic and write its transistor-level netlist
logic: build/logic/blendfold_logic.spice

build/logic/blendfold_logic.spice: rtl/blendfold_logic.sv synth/blendfold_logic.tcl tools/netlist_spice.py
	@mkdir -p build/logic
	SYNTH_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c synth/blendfold_logic.tcl
	$(PYTHON) tools/netlist_spice.py build/logic/blendfold_logic.v $(KIT_CELLS) $@

# Tests of the project's own code
test: unit-test logic-test schematic-test

unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

logic-test:
	@mkdir -p build/test
	iverilog -g2012 -Wall -o build/test/blendfold_logic_tb.vvp rtl/blendfold_logic.sv tests/blendfold_logic_tb.sv
	vvp -n build/test/blendfold_logic_tb.vvp | tee build/test/blendfold_logic_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/test/blendfold_logic_tb.log

schematic-test:
	@mkdir -p build/test/xschem
	@for cell in $(GENERATED); do \
	    $(PYTHON) xschem/$$cell.py build/test/xschem/$$cell.sch || exit 1; \
	    cmp -s build/test/xschem/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch differs from its generator"; exit 1; }; \
	    echo "xschem/$$cell.sch matches its generator"; \
	done

# Convert the 4.375 MHz sine once at the typical corner
conversion: all
	signoff sim signoff/blendfold.toml conversion --corner tt

# Sign-off, whole, on each configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff

clean:
	rm -rf build
