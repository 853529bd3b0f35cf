# blendfold build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

CELLS := sample_hold reference_ladder folding_stage comparator bias clock_phases
GENERATED := sample_hold reference_ladder folding_stage comparator bias clock_phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT

.PHONY: all netlists logic flow layout layout-picture schematics test unit-test logic-test schematic-test symbol-test conversion conversion-nyquist conversion-phases signoff plots check clean

all: netlists logic flow layout

# Netlist each leaf cell; xschem needs a .xschem folder in HOME
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n '^[^*].*\bnet[0-9]' $@ || { echo "$@ has an unnamed net"; exit 1; }

# Draw the folding stage with its Magic script, then extract it with the
# parallel fingers merged; Magic exits with 0 after a script error, so look
# for each script's last line
layout: build/layout/folding_stage.gds build/layout/folding_stage.lvs.spice build/layout/folding_stage.pex.spice

build/layout/folding_stage.gds: layout/folding_stage.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/folding_stage.log 2>&1
	@grep -q '^folding_stage: wrote' build/layout/folding_stage.log || { cat build/layout/folding_stage.log; exit 1; }

build/layout/folding_stage.pex.spice: build/layout/folding_stage.gds layout/extract.tcl tools/merge_fingers.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/extract.log 2>&1
	@grep -q '^folding_stage: extracted' build/layout/extract.log || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/layout/folding_stage.magic.spice $@

# Compare without the estimated wire loads (Cw_*), which the extraction replaces
build/layout/folding_stage.lvs.spice: build/xschem/folding_stage.spice
	@mkdir -p build/layout
	sed '/^Cw_/d' $< > $@

# Redraw the datasheet picture; needs a Python with the klayout module
layout-picture: build/layout/folding_stage.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/folding_stage_layout.png

# Regenerate the schematics that are written by a script
schematics:
	for cell in $(GENERATED); do $(PYTHON) xschem/$$cell.py xschem/$$cell.sch || exit 1; done

# Synthesise the logic and write its transistor-level netlist, and the same
# cells as XSPICE gates for the long conversion records. The gates' edge
# counter starts full, so a bench that holds en high from its first instant
# converts as soon as bias_good is through the synchroniser; en low clears it
# as it clears the cells
logic: build/logic/blendfold_logic.spice build/logic/blendfold_logic.xspice.spice

build/logic/blendfold_logic.spice: rtl/blendfold_logic.sv synth/blendfold_logic.tcl tools/netlist_spice.py
	@mkdir -p build/logic
	SYNTH_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c synth/blendfold_logic.tcl
	$(PYTHON) tools/netlist_spice.py build/logic/blendfold_logic.v $(KIT_CELLS) $@

build/logic/blendfold_logic.xspice.spice: build/logic/blendfold_logic.spice synth/blendfold_logic_gates.tcl tools/netlist_xspice.py
	SYNTH_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/gates.log -c synth/blendfold_logic_gates.tcl
	$(PYTHON) tools/netlist_xspice.py build/logic/blendfold_logic.cells.json build/logic/blendfold_logic.gates.json \
	    $(KIT_LIBERTY) $@ --start edges=16

# Place and route the logic with the stock OpenROAD flow, then time the
# routed layout at the slow and fast corners, one session each
flow: build/flow/report/route.rpt

build/flow/report/route.rpt: rtl/blendfold_logic.sv $(wildcard flow/*)
	flow/run.sh

# Tests of the project's own code
test: unit-test logic-test schematic-test symbol-test

unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

logic-test: build/logic/blendfold_logic.xspice.spice
	@mkdir -p build/test
	iverilog -g2012 -Wall -o build/test/blendfold_logic_tb.vvp rtl/blendfold_logic.sv tests/blendfold_logic_tb.sv
	vvp -n build/test/blendfold_logic_tb.vvp | tee build/test/blendfold_logic_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/test/blendfold_logic_tb.log
	@echo "the same test on the gates that the XSPICE netlist is written from"
	iverilog -g2012 -Wall -DGATE_NETLIST -o build/test/blendfold_logic_gates_tb.vvp \
	    build/logic/blendfold_logic.gates.v tests/blendfold_logic_gates.sv tests/blendfold_logic_tb.sv
	vvp -n build/test/blendfold_logic_gates_tb.vvp | tee build/test/blendfold_logic_gates_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/test/blendfold_logic_gates_tb.log

schematic-test:
	@mkdir -p build/test/xschem
	@for cell in $(GENERATED); do \
	    $(PYTHON) xschem/$$cell.py build/test/xschem/$$cell.sch || exit 1; \
	    cmp -s build/test/xschem/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch differs from its generator"; exit 1; }; \
	    echo "xschem/$$cell.sch matches its generator"; \
	done

# Place the macro's symbol with a pin on every port and compare the instance
# line with the subcircuit's ports
symbol-test:
	@mkdir -p build/test/xschem build/home/.xschem
	@rm -f build/test/xschem/blendfold_symbol.spice
	HOME=$(CURDIR)/build/home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o build/test/xschem --netlist_filename blendfold_symbol.spice tests/cases/blendfold_symbol.sch
	@instance=$$(awk '$$1 == "X1" { $$1 = ""; print substr($$0, 2) }' build/test/xschem/blendfold_symbol.spice); \
	ports=$$(awk '$$1 == ".subckt" && $$2 == "blendfold" { $$1 = $$2 = ""; print substr($$0, 3), "blendfold" }' spice/blendfold.spice); \
	echo "instance: $$instance"; echo "ports:    $$ports"; \
	test -n "$$ports" && test "$$instance" = "$$ports" || { echo "xschem/blendfold.sym does not match .subckt blendfold"; exit 1; }; \
	echo "xschem/blendfold.sym matches .subckt blendfold"

# Convert the 4.375 MHz sine once at the typical corner
conversion: all
	signoff sim signoff/blendfold.toml conversion --corner tt

# Convert a 19.375 MHz sine, 31 periods in 64 samples, on the transistors and
# on the model at the typical corner; no row judges it
conversion-nyquist: all
	signoff sim signoff/blendfold.toml conversion_nyquist --corner tt

# Convert at ss, 1.62 V and 85 C with the samples moved across one 5.625
# degree step of the input in sixteenths, one run per phase (make -j 8), and
# print the worst record
PHASES := 30.0000 29.6484 29.2969 28.9453 28.5938 28.2422 27.8906 27.5391 \
	27.1875 26.8359 26.4844 26.1328 25.7812 25.4297 25.0781 24.7266

conversion-phases: $(PHASES:%=build/phases/%.log)
	@grep -H 'sndr_db=' $^ | sed 's|build/phases/\(.*\)\.log:.*sndr_db=|record_phase \1: sndr_db |' | sort -n -k4 \
	    | tee build/phases/summary.txt
	@test $$(wc -l < build/phases/summary.txt) -eq $(words $(PHASES)) || { echo "a phase printed no sndr_db"; exit 1; }
	@echo "worst: $$(head -1 build/phases/summary.txt)"

build/phases/%.log: all
	@mkdir -p build/phases
	signoff sim signoff/blendfold.toml conversion_phase --corner ss_cold --at temp=85 -D record_phase=$* -j 1 \
	    --out build/phases/$* > $@

# Sign-off, whole, on each configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw the datasheet plots from a finished sign-off run; needs matplotlib
plots:
	$(PYTHON) tools/plots.py build/signoff/blendfold

check: all test signoff

clean:
	rm -rf build
