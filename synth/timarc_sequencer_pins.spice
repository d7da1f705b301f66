* Timarc sequencer pins

* Give the Yosys netlist the pin order of the d_cosim wrapper
* write_spice orders every bus one way (-big_endian here), while the wrapper takes level bit 0 first and
* trim, trim_dac and code from the top bit down, and it adds the supplies after the RTL's ports.
.subckt timarc_sequencer vddd vssd clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
xcells clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c3o_out c3o_in c2o_taps c2o_out c1b_refn c1b_refp c1a_refn c1a_refp c1o_out c1o_in
+ store x_tie c3s_x c3s_ref c2s_x c2s_ref c1s_x c1s_ref
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vddd vssd timarc_sequencer_cells
.ends
