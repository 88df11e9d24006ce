CELLS    := stage bias tap schmitt latch tspc gate cp cpbuf hold
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/cosim/tdc_cosim.so
CONFIG   := signoff/tdc.toml

export PDK := ihp-sg13g2
SHELL := /bin/bash

.PHONY: all build netlists layout cosim stimulus tdc test unit signoff pending clean picture
all: build tdc

build: netlists layout cosim stimulus

netlists: $(NETLISTS)

# XSCHEM NETLISTS
# xschem comments out the top .subckt of a netlist; restore it so the hand-written levels above can call it.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $< >$(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice >$@
	rm -f $(@D)/$*.raw.spice

# LAYOUT
# Magic keeps running after a Tcl error in batch, so a missing GDS is what marks the failure.
build/layout/core.gds: layout/core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

layout: build/layout/core.gds

picture: build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/core.png

# LOGIC FOR D_COSIM
# vlnggen names its library after a .v source; with .sv sources it writes .so, renamed here.
RTL := rtl/tdc_ctrl.sv rtl/tdc_cosim.sv
$(COSIM): $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module tdc_cosim -Wno-fatal $(abspath $(RTL)) >vlnggen.log 2>&1
	mv $(@D)/.so $@

cosim: $(COSIM)

# BENCH STIMULUS
STIMULUS := build/stimulus/tdc.spice build/stimulus/hold.spice build/stimulus/power.spice
build/stimulus/%.spice: scripts/stimulus.tcl
	tclsh $< $* $@

stimulus: $(STIMULUS)

# RUNS
tdc: build
	signoff sim $(CONFIG) tdc --corner tt

unit:
	@mkdir -p build/tests
	tclsh tests/measure.test 2>&1 | tee build/tests/unit.log; test $${PIPESTATUS[0]} -eq 0

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit logic-tb signoff pending

clean:
	rm -rf build spec

# LOGIC TESTBENCH
.PHONY: logic-tb
logic-tb: $(RTL) tests/logic/tdc_ctrl_tb.sv
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module tdc_cosim $(RTL)
	verilator --lint-only -Wall --top-module tdc_ctrl_tb rtl/tdc_ctrl.sv tests/logic/tdc_ctrl_tb.sv
	iverilog -g2012 -o build/logic/tdc_ctrl_tb.vvp rtl/tdc_ctrl.sv tests/logic/tdc_ctrl_tb.sv
	@mkdir -p build/tests
	vvp -n build/logic/tdc_ctrl_tb.vvp 2>&1 | tee build/tests/logic.log; test $${PIPESTATUS[0]} -eq 0
