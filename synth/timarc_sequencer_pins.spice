* Timarc sequencer pins

* Give the Yosys netlist the pin order of the d_cosim wrapper
* The synthesis script splits every bus into bits and write_spice lists them from bit 0, while the
* wrapper takes trim, trim_dac and code from the top bit down and puts the supplies first.
.subckt timarc_sequencer vddd vssd clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
xcells clk rst_n en cmp_high cmp_low trim0 trim1 trim2 trim3 trim4
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac0 dac1 dac2 dac3 dac4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddd vssd timarc_sequencer_cells
.ends
