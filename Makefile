# Timarc build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/timarc.toml
CORNER ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists clean

all: netlists build/rtl/timarc_sequencer.vvp build/rtl/timarc_harness.vvp

netlists: $(NETLISTS)

# Netlist each xschem leaf as a subcircuit
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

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
