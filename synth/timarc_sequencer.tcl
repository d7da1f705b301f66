# Timarc sequencer as a kit-cell SPICE netlist

set liberty $::env(LIBERTY)
set kit_cells $::env(KIT_CELLS)
set out $::env(SYNTH_DIR)

# Map the RTL to kit cells with the project's synthesis script
set source [open synth/timarc_sequencer.ys r]
set script [string map [list @LIBERTY@ $liberty] [read $source]]
close $source
set mapping [open $out/timarc_sequencer.ys w]
puts -nonewline $mapping $script
close $mapping
yosys script $out/timarc_sequencer.ys

# Drop aliases between bits of internal nets
yosys splitnets
yosys opt_clean -purge

# Buffer each output port that shares its net with another
# write_spice would join such ports with a 0 V source, so a kit buffer drives the second one instead.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X o:*
yosys opt_clean -purge
yosys stat

# Declare the kit cells with the pin order of their SPICE netlists
# write_spice connects a cell by the port order of its module, and the kit's Verilog models list
# their pins in another order than the kit's SPICE subcircuits.
set stubs [open $out/kit_cells.v w]
set spice [open $kit_cells r]
while {[gets $spice line] >= 0} {
  if {[regexp {^\.subckt (sky130_fd_sc_hd__\S+) (.*)$} $line -> name pins]} {
    set pins [join [regexp -all -inline {\S+} $pins] {, }]
    puts $stubs "(* blackbox *) module $name ($pins); inout $pins; endmodule"
  }
}
close $spice
close $stubs
yosys read_verilog -lib $out/kit_cells.v

# Tie every cell's supply and body pins to the supply ports
yosys cd timarc_sequencer
yosys add -input vddd 1
yosys add -input vssd 1
yosys select -write $out/cells.txt t:sky130_fd_sc_hd__*
set cells [open $out/cells.txt r]
set count 0
while {[gets $cells line] >= 0} {
  set cell [lindex [split $line /] end]
  yosys connect -port $cell VPWR vddd
  yosys connect -port $cell VPB vddd
  yosys connect -port $cell VGND vssd
  yosys connect -port $cell VNB vssd
  incr count
}
close $cells
if {$count == 0} { error "no kit cells in the synthesized sequencer" }
puts "timarc_sequencer.tcl: supplies tied on $count cells"

# Write the cells as a subcircuit for the pin wrapper
yosys cd
yosys rename timarc_sequencer timarc_sequencer_cells
yosys setattr -mod -unset top timarc_sequencer_cells
yosys write_spice -neg vssd -pos vddd $out/timarc_sequencer_cells.spice
