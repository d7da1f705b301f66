* Timarc sequencer pins for d_cosim

* The bench places the d_cosim instance on the global digital nodes below, alone or with its tester.
.global seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0
.global seq_l17 seq_l16 seq_l15 seq_l14 seq_l13 seq_l12 seq_l11 seq_l10 seq_l9 seq_l8
.global seq_l7 seq_l6 seq_l5 seq_l4 seq_l3 seq_l2 seq_l1 seq_l0
.global seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
.global seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid

.subckt timarc_sequencer vddd vssd clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* Pins into the RTL
* Equal thresholds, so that no unknown state makes one clock edge two posedges in the RTL.
* The 1 ns input delay stands for the clock tree and clock-to-output delay of the built sequencer.
ain [clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0]
+ [seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0]
+ timarc_sequencer_in
.model timarc_sequencer_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n

* Pins out of the RTL
aout [seq_l0 seq_l1 seq_l2 seq_l3 seq_l4 seq_l5 seq_l6 seq_l7 seq_l8 seq_l9 seq_l10 seq_l11 seq_l12
+ seq_l13 seq_l14 seq_l15 seq_l16 seq_l17 seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
+ seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid]
+ [c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] timarc_sequencer_out
.model timarc_sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=200p t_fall=200p input_load=1e-15
.ends

* RTL pin vectors, most significant bit first, for the benches' d_cosim instances
* inputs:  seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 .. seq_trim0
* outputs: seq_l17 .. seq_l0 seq_cm seq_strobe seq_dac4 .. seq_dac0 seq_code9 .. seq_code0 seq_valid
