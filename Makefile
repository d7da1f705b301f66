# Timarc build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/timarc.toml
CORNER ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCH_PHASES := build/benches/mdac_phases.spice build/benches/offset_phases.spice build/benches/static_phases.spice

.PHONY: all netlists clean test sim signoff

all: netlists build/cells/timarc_mdac_core.spice build/rtl/timarc_sequencer.vvp build/rtl/timarc_harness.vvp $(BENCH_PHASES) build/synth/timarc_sequencer.spice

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

# Write the switch-gate stimulus of the MDAC block benches

build/benches/mdac_phases.spice: scripts/phase_pwl.py
	@mkdir -p build/benches
	python3 scripts/phase_pwl.py mdac > $@

build/benches/static_phases.spice: scripts/phase_pwl.py
	@mkdir -p build/benches
	python3 scripts/phase_pwl.py static > $@

build/benches/offset_phases.spice: scripts/phase_pwl.py
	@mkdir -p build/benches
	python3 scripts/phase_pwl.py offset --cycles 5 --trim-param > $@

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

build/synth/timarc_sequencer.spice: rtl/timarc_sequencer.sv synth/timarc_sequencer.ys synth/netlist_spice.py
	@mkdir -p build/synth
	sed 's#@LIBERTY@#$(LIBERTY)#g' synth/timarc_sequencer.ys > build/synth/timarc_sequencer.ys
	yosys -q -l build/synth/yosys.log build/synth/timarc_sequencer.ys
	python3 synth/netlist_spice.py build/synth/timarc_sequencer.json $(KIT_CELLS) $@

# Run the tests of the scripts and the sequencer
test: all
	python3 -m pytest -q tests

# Run one bench at one corner, for example make sim BENCH=convert CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)
