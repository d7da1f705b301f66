# Timarc build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/timarc.toml
CORNER ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCH_PHASES := build/benches/mdac_phases.spice build/benches/offset_phases.spice build/benches/static_phases.spice
LEAVES := timarc_bootswitch timarc_comparator timarc_bias timarc_trim
LEAF_LAYOUTS := $(foreach cell,$(LEAVES),build/layout/$(cell)/$(cell).gds)

.PHONY: all netlists clean test sim signoff

all: netlists build/cells/timarc_mdac_core.spice build/layout/timarc_mdac_core.gds $(LEAF_LAYOUTS) build/rtl/timarc_sequencer.vvp build/rtl/timarc_harness.vvp $(BENCH_PHASES) build/synth/timarc_sequencer.spice

netlists: $(NETLISTS)

# Netlist each xschem leaf as a subcircuit
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Gather the MDAC core with the OTA and output-side switches it holds
build/cells/timarc_mdac_core.spice: cells/timarc_mdac_core.spice build/xschem/timarc_ota.spice build/xschem/timarc_bootswitch_out.spice
	@mkdir -p build/cells
	cat build/xschem/timarc_ota.spice build/xschem/timarc_bootswitch_out.spice cells/timarc_mdac_core.spice > $@

# Draw the MDAC core layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/timarc_mdac_core.gds: layout/timarc_mdac_core.tcl layout/timarc_draw.tcl build/cells/timarc_mdac_core.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/timarc_mdac_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^wrote ' build/layout.log || { tail -20 build/layout.log; echo "layout script did not finish"; exit 1; }

# Draw each analog leaf into a folder of its own, since the core's script clears build/layout

.SECONDEXPANSION:
$(LEAF_LAYOUTS): build/layout/%.gds: layout/$$(notdir $$*).tcl layout/timarc_draw.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(notdir $*).tcl < /dev/null > build/layout/$(notdir $*).log 2>&1 || { tail -20 build/layout/$(notdir $*).log; exit 1; }
	@grep -q '^wrote ' build/layout/$(notdir $*).log || { tail -20 build/layout/$(notdir $*).log; echo "$(notdir $*) layout script did not finish"; exit 1; }

# Plot the drawn core and leaves for the documents, with KLayout's Python
PYTHON_EXE ?= python3

doc/timarc_mdac_core_layout.png: build/layout/timarc_mdac_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

doc/timarc_leaves_layout.png: $(LEAF_LAYOUTS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(LEAF_LAYOUTS) $@

# Plot the datasheet's curves from the last sign-off run (needs matplotlib and numpy)
SIGNOFF_RUN ?= build/signoff/timarc

.PHONY: datasheet-plots
datasheet-plots:
	python3 doc/plots.py $(SIGNOFF_RUN) --out doc

# Write the switch-gate stimulus of the MDAC block benches from the sequencer's own levels
PHASE_STIMULUS := build/rtl/timarc_phase_stimulus.vvp

$(PHASE_STIMULUS): rtl/timarc_sequencer.sv benches/timarc_phase_stimulus.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s timarc_phase_stimulus -o $@ $^

build/benches/mdac_levels.txt: $(PHASE_STIMULUS)
	@mkdir -p build/benches
	vvp -n $< +decisions=00+0- +idle=10 +cycles=1 > $@.tmp && mv $@.tmp $@

build/benches/static_levels.txt: $(PHASE_STIMULUS)
	@mkdir -p build/benches
	vvp -n $< +decisions=+ +cycles=1 > $@.tmp && mv $@.tmp $@

# Run at trim 15, whose every bit differs from the rest code, so that each bit marks where the code applies
build/benches/offset_levels.txt: $(PHASE_STIMULUS)
	@mkdir -p build/benches
	vvp -n $< +decisions=0 +idle=10 +cycles=5 +trim=15 > $@.tmp && mv $@.tmp $@

build/benches/mdac_phases.spice: build/benches/mdac_levels.txt scripts/phase_pwl.py
	python3 scripts/phase_pwl.py mdac $< > $@.tmp && mv $@.tmp $@

build/benches/static_phases.spice: build/benches/static_levels.txt scripts/phase_pwl.py
	python3 scripts/phase_pwl.py static $< > $@.tmp && mv $@.tmp $@

build/benches/offset_phases.spice: build/benches/offset_levels.txt scripts/phase_pwl.py
	python3 scripts/phase_pwl.py offset $< --trim-param > $@.tmp && mv $@.tmp $@

clean:
	rm -rf build

# Compile the sequencer for d_cosim
build/rtl/timarc_sequencer.vvp: rtl/timarc_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Compile the convert bench logic: sequencer and tester in one Icarus run
build/rtl/timarc_harness.vvp: rtl/timarc_sequencer.sv benches/timarc_tester.sv benches/timarc_harness.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s timarc_harness -o $@ $^

# Synthesize the sequencer for the transistor-level power benches
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/synth/timarc_sequencer.spice: rtl/timarc_sequencer.sv synth/timarc_sequencer.ys synth/timarc_sequencer.tcl synth/timarc_sequencer_pins.spice
	@mkdir -p build/synth
	LIBERTY=$(LIBERTY) KIT_CELLS=$(KIT_CELLS) SYNTH_DIR=build/synth yosys -q -l build/synth/yosys.log -c synth/timarc_sequencer.tcl
	cat build/synth/timarc_sequencer_cells.spice synth/timarc_sequencer_pins.spice > $@

# Take the sequencer through the stock OpenROAD flow, into build/flow
.PHONY: seq-flow
seq-flow:
	python3 flow/seq_flow.py

# Run the tests of the scripts and the sequencer
test: all
	python3 -m pytest -q tests

# Run one bench at one corner, for example make sim BENCH=convert CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

# Runs outside CI, each in its own folder, from the review configuration
REVIEW := review/timarc_review.toml
CROSSINGS := ss_hot,ff_cold,ff_low_hot,tt_slow_passives,tt_fast_passives
CROSSING_BENCHES := bootswitch ota_dc comparator bias offset phases mdac

# Extra flags of these runs, for example REVIEW_FLAGS=--schematic while the layout lags the schematic
REVIEW_FLAGS ?=
CROSSING_JOBS ?= 2

.PHONY: review-r2 crossings

# Convert a forced zero at trim 0, 16 and 31 at tt, and alternate near-full-scale inputs at ff
review-r2: all
	status=0; \
	signoff sim $(REVIEW) review_r2_trims --corner tt $(REVIEW_FLAGS) --out build/signoff/review_r2_trims || status=1; \
	signoff sim $(REVIEW) review_r2_alternate --corner ff $(REVIEW_FLAGS) --out build/signoff/review_r2_alternate || status=1; \
	exit $$status

# Run each block's shortest bench once at every crossing, nominal circuit only
crossings: all
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(REVIEW) $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) $(REVIEW_FLAGS) \
			--out build/signoff/crossings.$$bench || status=1; \
	done; \
	exit $$status
