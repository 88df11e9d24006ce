CELLS    := stage bias tap schmitt latch tspc gate cp cpbuf hold
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/cosim/tdc_cosim.so
CONFIG   := signoff/tdc.toml

export PDK := ihp-sg13g2
SHELL := /bin/bash

.PHONY: all build netlists layout cosim stimulus tdc test unit signoff pending crossings clean picture pump-mismatch pump-up pump-down ring-mismatch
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
STIMULUS := build/stimulus/tdc.spice build/stimulus/hold.spice build/stimulus/power.spice build/stimulus/calibrate.spice
build/stimulus/%.spice: scripts/stimulus.tcl
	tclsh $< $* $@

stimulus: $(STIMULUS)

# RUNS
tdc: build
	signoff sim $(CONFIG) tdc --corner tt

# PUMP MISMATCH
# Copies of the pump with its up sources (M44, M45) or its down sinks (M40 to M43) 10 % wide, each
# converted at tt outside CI; `make -j2 pump-mismatch` runs both at once.
build/pump_up/cp.spice: build/netlist/cp.spice
	@mkdir -p $(@D)
	sed -E '/^XM4[45] /s/w=48u/w=52.8u/' $< >$@
	test $$(grep -c 'w=52.8u' $@) -eq 2

build/pump_down/cp.spice: build/netlist/cp.spice
	@mkdir -p $(@D)
	sed -E -e '/^XM4[02] /s/w=64u/w=70.4u/' -e '/^XM4[13] /s/w=8u/w=8.8u/' $< >$@
	test $$(grep -c 'w=70.4u\|w=8.8u' $@) -eq 4

pump-up pump-down: pump-%: build build/pump_%/cp.spice
	signoff sim $(CONFIG) tdc --corner tt -D pump=pump_$* --out build/signoff/pump_$* >build/pump_$*/tdc.log 2>&1
	grep -E '^tdc tt:|^row ' build/pump_$*/tdc.log

pump-mismatch: pump-up pump-down

# RING MISMATCH
# The ring deck at tt over ten mismatch samples drawn from signoff's default seed, outside CI.
ring-mismatch: build
	@mkdir -p build/ring_mismatch
	signoff sim $(CONFIG) ring --corner tt --samples 10 -j 4 --out build/signoff/ring_mismatch >build/ring_mismatch/ring.log 2>&1
	grep -E '^ring tt' build/ring_mismatch/ring.log

# UNIT TESTS
# Every test file runs even when one before it fails, so the log holds the counts of all three.
# The finger test reads the built stage, bias, tap and Schmitt netlists.
UNIT_TESTS := measure plots fingers

unit: build/netlist/stage.spice build/netlist/bias.spice build/netlist/tap.spice build/netlist/schmitt.spice
	@mkdir -p build/tests
	@rm -f build/tests/unit.log
	@status=0; for name in $(UNIT_TESTS); do \
	  echo "tclsh tests/$$name.test"; \
	  tclsh tests/$$name.test 2>&1 | tee -a build/tests/unit.log; test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; exit $$status

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit logic-tb signoff pending

# CROSSINGS
# Run by hand, never by test or CI. The configuration sits in signoff/crossings/,
# which the signoff target's signoff/*.toml does not reach.
CROSSING_CONFIG  := signoff/crossings/tdc.toml
CROSSINGS        := ss_hot ff_cold ff_hot_low ff_wcs ss_bcs
CROSSING_BENCHES := stage startup cpbuf ring hold
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench)/%.log))

# A missed row makes signoff sim exit 1, so a run counts as done when signoff printed
# its bench's line, with figures or with a measure that found nothing. A run that
# printed no such line, or whose simulation ngspice aborted, fails the target.
build/crossings/%.log: $(NETLISTS) $(COSIM) $(STIMULUS)
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out build/crossings/$* >$@.part 2>&1; \
	  echo "exit status $$?" >>$@.part
	@grep -q '^$(*D) $(*F): ' $@.part && ! grep -q '^$(*D) $(*F): ngspice:' $@.part \
	  || { cat $@.part; echo "signoff gave no result: $@" >&2; exit 1; }
	@mv $@.part $@

crossings: $(CROSSING_LOGS)
	@grep -h '^[a-z]* [a-z_]*: \|^row ' $(CROSSING_LOGS) | tee build/crossings/figures.txt

clean:
	rm -rf build spec

# LOGIC TESTBENCH
# The logic bench and the reset test, both around the model. Failed checks are counted in the log and
# judged by the logic rows of signoff; the target fails only when a bench stops before its summary.
.PHONY: logic-tb
LOGIC_SOURCES := rtl/tdc_ctrl.sv rtl/tdc_model.sv
logic-tb: $(RTL) $(LOGIC_SOURCES) tests/logic/tdc_ctrl_tb.sv tests/logic/reset_tb.sv scripts/logic.tcl
	@mkdir -p build/logic build/tests
	verilator --lint-only -Wall --top-module tdc_cosim $(RTL)
	verilator --lint-only -Wall --timing --top-module tdc_ctrl_tb $(LOGIC_SOURCES) tests/logic/tdc_ctrl_tb.sv
	verilator --lint-only -Wall --timing --top-module reset_tb $(LOGIC_SOURCES) tests/logic/reset_tb.sv
	tclsh scripts/logic.tcl build/logic 2>&1 | tee build/tests/logic.log; test $${PIPESTATUS[0]} -eq 0

# FLOW
# The stock OpenROAD flow of the logic, in build/flow. `make flow` prints its slack, violations and power,
# and the routed netlist as transistors goes to the power bench's leakage deck.
.PHONY: flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/tdc_ctrl/base
ROUTED       := build/flow/tdc_ctrl_routed.spice

$(FLOW_RESULTS)/6_final.v: rtl/tdc_ctrl.sv flow/config.mk flow/tdc_ctrl.sdc scripts/flow.tcl
	tclsh scripts/flow.tcl route

$(ROUTED): $(FLOW_RESULTS)/6_final.v scripts/routed_spice.tcl
	tclsh scripts/routed_spice.tcl $< $@

build: $(ROUTED)

flow: $(ROUTED)
	@tclsh scripts/flow.tcl report

# DATASHEET PLOTS
# Drawn into doc/ from the bench outputs of a signoff run, by hand and never by test or CI:
# make plots RUN=build/signoff/tdc/spec
.PHONY: plots
plots:
	@test -n "$(RUN)" || { echo "usage: make plots RUN=build/signoff/NAME/spec" >&2; exit 1; }
	tclsh scripts/plots.tcl $(RUN)
