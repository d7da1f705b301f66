Timarc phase driver timing

vdd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
ven en 0 pwl(0 0 100n 0 101n {vddd})
vrst rst_n 0 {vddd}
vhigh high 0 0
vhighb high_b 0 {vddd}
vlow low 0 0
vlowb low_b 0 {vddd}
vt4 trim4 0 0
vt3 trim3 0 {vddd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.include benches/timarc_sequencer_cosim.spice
aseq [seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0]
+ [seq_l17 seq_l16 seq_l15 seq_l14 seq_l13 seq_l12 seq_l11 seq_l10 seq_l9
+ seq_l8 seq_l7 seq_l6 seq_l5 seq_l4 seq_l3 seq_l2 seq_l1 seq_l0
+ seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
+ seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timarc_sequencer.vvp"]
.include cells/timarc_phase_driver.spice

xseq vddd 0 clk rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc_sequencer

xdrv vddd 0 clk_src en strobe_en cm_clock high high_b low low_b dac4 dac3 dac2 dac1 dac0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ clk pd pdb strobe cm1 cm1b cm2 cm2b cmp_high cmp_low
+ g_dac4 g_dac3 g_dac2 g_dac1 g_dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_phase_driver

* Switch gate loads
cl1 g_c3s_ref 0 5f
cl2 g_c3o_in 0 20f
cl3 g_c3o_out 0 15f
cl4 g_c1s_ref 0 5f
cl5 g_c1o_out 0 15f

.control
set num_threads=1
save v(vddd) v(clk) v(g_c3s_ref) v(g_c3o_in) v(g_c3o_out) v(g_c3s_x) v(g_c1s_ref) v(g_c1o_out) v(g_x_tie) v(g_dac4) v(g_dac3) v(valid) v(strobe)
tran 1n 3.2u
echo "phases: figures from the schematic"
let h = 0.5*v(vddd)[0]
* First switching at the end of the first track phase
meas tran t_sum_open when v(g_c3s_ref)=h fall=1
meas tran t_in_open when v(g_c3o_in)=h fall=1
meas tran t_out_close when v(g_c3o_out)=h rise=1
meas tran t_x_open when v(g_x_tie)=h fall=1
meas tran t_dac_step when v(g_dac3)=h rise=1
meas tran t_strobe_end when v(strobe)=h fall=1
let sum_first_ns = (t_in_open - t_sum_open)*1e9
let overlap_gap_ns = (t_out_close - t_in_open)*1e9
let dac_after_x_ns = (t_dac_step - t_x_open)*1e9
echo "sum_first_ns = $&sum_first_ns"
echo "nonoverlap_ns = $&overlap_gap_ns"
echo "dac_after_x_ns = $&dac_after_x_ns"
let strobe_end_after_sum_ns = (t_strobe_end - t_sum_open - 100n)*1e9
echo "strobe_end_after_sum_ns = $&strobe_end_after_sum_ns"
.endc
.end
