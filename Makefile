XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
PYTHON_PACKAGES := build/python-packages.stamp

# PYTHON PACKAGES
# The measurements, the model and the plots import these, so every target that runs them installs them first.
$(PYTHON_PACKAGES): requirements.txt
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

.PHONY: netlists
netlists: $(CELLS:%=build/xschem/%.spice)

# Netlisting from xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# SEQUENCER
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: sequencer
sequencer: build/rtl/wake_sequencer.vvp build/rtl/wake_sequencer_gates.vvp build/rtl/wake_sequencer_routed.spice build/rtl/standard_cells.spice

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ -s wake_sequencer $(SC_VERILOG) $<

# Gate-level view for d_cosim: its cell models clear at the level of PD, where the RTL needs an edge
build/rtl/wake_sequencer_gates.vvp: build/rtl/wake_sequencer_netlist.v
	$(IVERILOG) -o $@ -s wake_sequencer $(SC_VERILOG) $<

build/rtl/wake_sequencer_netlist.v: rtl/wake_sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/rtl
	LIB=$(SC_LIB) TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c scripts/synth_sequencer.tcl

# Kit cells used on transistors: the routed sequencer's, the boundary buffers and the polarity drivers
build/rtl/standard_cells.spice: build/rtl/wake_sequencer_routed.spice netlist/empiq.spice netlist/demod.spice
	{ grep -oh 'sky130_fd_sc_hd__[a-z0-9_]*' $^ | sort -u; } > build/rtl/standard_cells.txt
	awk 'FNR==NR {want[$$1]=1; next} /^\.subckt/ {keep=($$2 in want)} keep {print} /^\.ends/ {keep=0}' \
	  build/rtl/standard_cells.txt $(SC_HD)/spice/sky130_fd_sc_hd.spice > $@
	@test $$(grep -c '^\.subckt' $@) -eq $$(wc -l < build/rtl/standard_cells.txt)

# Self-checking bench, reset test and stock flow, also run by signoff as command benches
.PHONY: logic logic-bench logic-reset logic-flow
logic: logic-bench logic-reset logic-flow

logic-bench:
	@mkdir -p build/rtl/bench
	scripts/sequencer_logic.sh bench build/rtl/bench > build/rtl/bench/figures.txt
	@cat build/rtl/bench/figures.txt
	@grep -q '^failures = 0$$' build/rtl/bench/figures.txt

logic-reset:
	@mkdir -p build/rtl/reset
	scripts/sequencer_logic.sh reset build/rtl/reset > build/rtl/reset/figures.txt
	@cat build/rtl/reset/figures.txt
	@grep -q '^unknown_outputs = 0$$' build/rtl/reset/figures.txt

logic-flow:
	flow/run.sh > build/flow_figures.txt
	@cat build/flow_figures.txt
	@grep -q '^route_violations = 0$$' build/flow_figures.txt
	@awk '/^(setup|hold)_slack_ns = / {seen++; if ($$3 < 0) bad = 1} END {exit bad || seen != 2}' build/flow_figures.txt

# BUILD
.PHONY: build drawn typ test pytest rtl-test model layout crossings
build: netlists sequencer $(PYTHON_PACKAGES)

# Whole circuit at typical, 1 MHz carrier, with the drawn cells extracted
typ: build drawn
	signoff sim signoff/empiq.toml system --corner typical

# TESTS
# The main sign-off runs beside the unit tests and the drawn cells' and tops' own sign-offs, which
# need none of its results.
test: build drawn macro-views
	$(MAKE) -j 6 --output-sync=target pytest rtl-test spec-run $(SIGNOFF_LAYOUTS:%=signoff-%)

.PHONY: spec-run
spec-run: build drawn
	signoff run signoff/empiq.toml

pytest: $(PYTHON_PACKAGES)
	python3 -m pytest -q tests

build/rtl/sequencer_short.vvp: rtl/wake_sequencer.sv tests/rtl/sequencer_short_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ -s sequencer_short_tb $(SC_VERILOG) $^

rtl-test: build/rtl/sequencer_short.vvp
	vvp -n $< | tee build/rtl/sequencer_short.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/sequencer_short.log

# Crossings outside CI, recorded in doc/crossings.rst
crossings: build layout
	python3 scripts/crossings.py


# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
comma := ,
space := $(subst ,, )
PYTHON_EXE ?= python3
LAYOUT_CELLS := core adder otra bias carrier_switch lpf comparator
MERGED_CELLS := core adder otra bias carrier_switch comparator

drawn: $(LAYOUT_CELLS:%=build/layout/%.gds) $(MERGED_CELLS:%=build/merged/%.spice)

# Each drawn cell is signed off alone (DRC, LVS, extraction and its own row), and so are the
# macro and the I/Q pair; the runs have folders of their own, so four go at a time.
SIGNOFF_LAYOUTS := $(LAYOUT_CELLS) empiq_macro empiq_iq_macro
layout: drawn macro-views
	$(MAKE) -j 4 --output-sync=target $(SIGNOFF_LAYOUTS:%=signoff-%)

signoff-%:
	signoff run -j 2 signoff/$*.toml

# Magic's extraction of each drawn cell, through its own configuration, in build/magic
build/magic/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	@mkdir -p build/magic
	signoff extract signoff/$*.toml $* --to build/magic

# The netlists that signoff/empiq.toml simulates: Magic's extraction with the fingers of one
# transistor merged into one device, which ngspice evaluates once (a third to a half of the
# devices). signoff holds them to the schematic (LVS) and to Magic's capacitance. The lpf has no
# transistor and is simulated as Magic wrote it.
build/merged/%.spice: build/magic/%.spice scripts/merge_fingers.py
	@mkdir -p build/merged
	python3 scripts/merge_fingers.py $< > $@.new
	mv $@.new $@

build/layout/%.gds: layout/%.tcl layout/wiring.tcl layout/rows.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 < /dev/null
	@test -s $@

# MACRO TOP
# The stock flow's routed sequencer: its GDS goes into the macro, its netlist into the macro's
# LVS netlist and the power bench. The files are copied out of the flow's folder, because the
# sequencer_flow bench runs the flow again from scratch.
FLOW_RESULTS := build/flow/results/sky130hd/wake_sequencer/base
SEQUENCER_PORTS := clk pd flag_raw cpol flag polarity

build/layout/wake_sequencer.gds build/rtl/wake_sequencer_routed.v &: rtl/wake_sequencer.sv flow/config.mk flow/constraint.sdc flow/io.tcl flow/run.sh
	@mkdir -p build/layout build/rtl
	flow/run.sh > build/flow_figures.txt
	cp $(FLOW_RESULTS)/6_final.gds build/layout/wake_sequencer.gds
	cp $(FLOW_RESULTS)/6_final.v build/rtl/wake_sequencer_routed.v

build/rtl/wake_sequencer_routed.spice: build/rtl/wake_sequencer_routed.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@ $(SEQUENCER_PORTS)

build/layout/%.pins.tcl: build/layout/%.gds layout/pins.py $(PYTHON_PACKAGES)
	$(PYTHON_EXE) layout/pins.py $< $@

MACRO_PARTS := $(LAYOUT_CELLS) wake_sequencer
build/layout/empiq.gds: layout/empiq.tcl layout/macro.tcl layout/wiring.tcl $(MACRO_PARTS:%=build/layout/%.gds) $(MACRO_PARTS:%=build/layout/%.pins.tcl)
	@mkdir -p build/layout/empiq
	cd build/layout/empiq && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/empiq.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^macro size' build/layout/empiq/magic.log || { tail -20 build/layout/empiq/magic.log; exit 1; }
	@test -s $@

# The I/Q pair as a second top, from the same cells
build/layout/demod_iq.gds: layout/empiq_iq.tcl layout/macro.tcl layout/wiring.tcl $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/layout/%.pins.tcl)
	@mkdir -p build/layout/demod_iq
	cd build/layout/demod_iq && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/empiq_iq.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^macro size' build/layout/demod_iq/magic.log || { tail -20 build/layout/demod_iq/magic.log; exit 1; }
	@test -s $@

# The macro's LVS netlist: the leaf cells' netlists, the netlists above them and the routed
# sequencer, without the benches' wire loads, whose subcircuits only the bench include defines.
LEAF_NETLISTS := $(CELLS:%=build/xschem/%.spice)
build/lvs/empiq.spice: $(LEAF_NETLISTS) netlist/demod.spice netlist/empiq.spice build/rtl/wake_sequencer_routed.spice
	@mkdir -p build/lvs
	{ echo '* Generated by make from the leaf netlists, netlist/demod.spice, netlist/empiq.spice and the routed sequencer'; \
	  cat $^ | awk '$$NF !~ /_wire_loads$$/'; } > $@

build/lvs/demod_iq.spice: $(LEAF_NETLISTS) netlist/demod.spice netlist/empiq_iq.spice
	@mkdir -p build/lvs
	{ echo '* Generated by make from the leaf netlists, netlist/demod.spice and netlist/empiq_iq.spice'; \
	  cat $^ | awk '$$NF !~ /_wire_loads$$/'; } > $@

# The benches' wire loads, from the macro's extraction less the leaf cells' own; signoff's
# rebuilt check holds the committed copy to this one, and make wire-loads renews it.
build/layout/wire_loads.spice: build/layout/empiq.gds build/lvs/empiq.spice $(LAYOUT_CELLS:%=build/magic/%.spice) scripts/wire_loads.py netlist/demod.spice netlist/empiq.spice
	signoff extract signoff/empiq_macro.toml empiq --to build/magic
	python3 scripts/wire_loads.py build/magic $(subst $(space),$(comma),$(LAYOUT_CELLS)) netlist/empiq.spice netlist/demod.spice > $@.new
	mv $@.new $@

.PHONY: macro macro-views wire-loads
macro-views: build/layout/empiq.gds build/lvs/empiq.spice build/layout/wire_loads.spice build/layout/demod_iq.gds build/lvs/demod_iq.spice

macro: macro-views signoff-empiq_macro signoff-empiq_iq_macro

wire-loads: build/layout/wire_loads.spice
	cp $< netlist/wire_loads.spice

# MODEL
# The model bench runs at every locked corner of the process named, then the model
# sweeps the carrier and adds transistor points at 10 kHz and 100 kHz.
CORNER ?= tt

model: build drawn
	python3 -m model.report $(CORNER)

# DATASHEET
# Plots from named runs: the model bench at its rows' corners (all five), and system,
# comparator and polarity_flag at typical. The carrier sweep comes from make model CORNER=tt.
.PHONY: datasheet
datasheet: build drawn
	signoff sim signoff/empiq.toml model --out build/datasheet/model
	signoff sim signoff/empiq.toml system comparator polarity_flag --corner typical --samples 0 --out build/datasheet/typical
	python3 scripts/datasheet_plots.py build/datasheet/model build/datasheet/typical
	$(MAKE) model CORNER=tt
