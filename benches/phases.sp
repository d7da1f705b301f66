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
* The output-side switch is a block of the MDAC core, which signoff supplies drawn, so its schematic is read here
.include build/xschem/timarc_bootswitch_out.spice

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

* Switches on the driver outputs, as many as the macro places on each
* Their inputs sit at 1.3 V, where the boosted gate takes longest to rise.
vdda vdda 0 {vdd}
vhi hi 0 1.3
xi1ap vdda 0 g_c1o_in hi p_c1ap timarc_bootswitch
xi1bp vdda 0 g_c1o_in hi p_c1bp timarc_bootswitch
xi1an vdda 0 g_c1o_in hi p_c1an timarc_bootswitch
xi1bn vdda 0 g_c1o_in hi p_c1bn timarc_bootswitch
xi3p vdda 0 g_c3o_in hi p_c3p timarc_bootswitch
xi3n vdda 0 g_c3o_in hi p_c3n timarc_bootswitch
xo1ap vdda 0 g_c1o_out hi p_c1ap timarc_bootswitch_out
xo1bp vdda 0 g_c1o_out hi p_c1bp timarc_bootswitch_out
xo1an vdda 0 g_c1o_out hi p_c1an timarc_bootswitch_out
xo1bn vdda 0 g_c1o_out hi p_c1bn timarc_bootswitch_out
xo2ap vdda 0 g_c2o_out hi p_c2ap timarc_bootswitch_out
xo2bp vdda 0 g_c2o_out hi p_c2bp timarc_bootswitch_out
xo2an vdda 0 g_c2o_out hi p_c2an timarc_bootswitch_out
xo2bn vdda 0 g_c2o_out hi p_c2bn timarc_bootswitch_out
xo3p vdda 0 g_c3o_out hi p_c3p timarc_bootswitch_out
xo3n vdda 0 g_c3o_out hi p_c3n timarc_bootswitch_out

* Plates
cp1 p_c1ap 0 0.25p
cp2 p_c1bp 0 0.25p
cp3 p_c1an 0 0.25p
cp4 p_c1bn 0 0.25p
cp5 p_c2ap 0 0.25p
cp6 p_c2bp 0 0.25p
cp7 p_c2an 0 0.25p
cp8 p_c2bn 0 0.25p
cp9 p_c3p 0 0.5p
cp10 p_c3n 0 0.5p

* Gates of the plain switches, both sides, with wire
cl1 g_c3s_ref 0 8f
cl2 g_c3s_x 0 12f
cl3 g_c1s_ref 0 8f
cl4 g_c1s_x 0 12f
cl5 g_c2o_taps 0 20f
cl6 gb_c2o_taps 0 35f
cl7 g_c1a_refp 0 12f
cl8 gb_c1a_refp 0 20f
cl9 g_c1b_refn 0 12f
cl10 gb_c1b_refn 0 20f

.control
set num_threads=1
save v(vddd) v(vdda) v(clk) v(g_c3s_ref) v(g_c3s_x) v(g_c1s_ref) v(g_x_tie) v(g_dac3) v(strobe)
+ v(g_c2o_taps) v(gb_c2o_taps) v(g_c1a_refp) v(gb_c1a_refp) v(g_c1b_refn) v(gb_c1b_refn)
+ v(hi) v(xi3p.gate) v(xo1ap.gate) v(xo2ap.gate) v(xo3p.gate)
* Steps of at most 1 ns between edges, which the truncation-error control resolves: 0.2 ns gave the
* same edge times within 25 ps (tt) and took 1.8 times as long
tran 0.2n 3.2u 0 1n
echo "phases: figures from the schematic, at the gates of the switch devices"
let h = 0.5*v(vddd)[0]
let hb = 0.5*v(vdda)[0]

* Boosted gates against their source
let vgs_in3 = v(xi3p.gate) - v(hi)
let vgs_out1 = v(xo1ap.gate) - v(hi)
let vgs_out2 = v(xo2ap.gate) - v(hi)
let vgs_out3 = v(xo3p.gate) - v(hi)

* Track to hold, C3 leaves the input for out, C2 leaves the taps for out
meas tran t_sum_open when v(g_c3s_ref)=h fall=1
let t0 = t_sum_open - 5n
meas tran t_x_open when v(g_x_tie)=h fall=1
meas tran t_c3s_x_close when v(g_c3s_x)=h rise=1 from=$&t0
meas tran t_in_open when vgs_in3=$&hb fall=1 from=$&t0
meas tran t_out_close when vgs_out3=$&hb rise=1 from=$&t0
meas tran t_taps_n_open when v(g_c2o_taps)=h fall=1 from=$&t0
meas tran t_taps_p_open when v(gb_c2o_taps)=h rise=1 from=$&t0
meas tran t_c2_close when vgs_out2=$&hb rise=1 from=$&t0
let gap_c3s = (t_c3s_x_close - t_sum_open)*1e9
let gap_c3o = (t_out_close - t_in_open)*1e9
let gap_c2o = (t_c2_close - max(t_taps_n_open, t_taps_p_open))*1e9
let first_c3 = (t_in_open - t_sum_open)*1e9
echo "track to hold: C3 summing side open to feedback $&gap_c3s ns, input open to out $&gap_c3o ns"
echo "track to hold: C2 taps open to out $&gap_c2o ns, C3 summing side first by $&first_c3 ns"

* Hold to A, C2 leaves out for the taps
let t1 = t_sum_open + 95n
meas tran t_c2_open when vgs_out2=$&hb fall=1 from=$&t1
meas tran t_taps_n_close when v(g_c2o_taps)=h rise=1 from=$&t1
meas tran t_taps_p_close when v(gb_c2o_taps)=h fall=1 from=$&t1
let gap_c2t = (min(t_taps_n_close, t_taps_p_close) - t_c2_open)*1e9
echo "hold to A: C2 out open to taps $&gap_c2t ns"

* A to B, C1 leaves out for its taps (c1b_refn closes at every decision but +1), C3 floats, C2 leaves the taps for out
let t2 = t_sum_open + 195n
meas tran t_c1s_open when v(g_c1s_ref)=h fall=1 from=$&t2
meas tran t_c3s_open when v(g_c3s_x)=h fall=1 from=$&t2
meas tran t_c1_open when vgs_out1=$&hb fall=1 from=$&t2
meas tran t_c3_open when vgs_out3=$&hb fall=1 from=$&t2
meas tran t_refn_n_close when v(g_c1b_refn)=h rise=1 from=$&t2
meas tran t_refn_p_close when v(gb_c1b_refn)=h fall=1 from=$&t2
meas tran t_taps_n_open2 when v(g_c2o_taps)=h fall=1 from=$&t2
meas tran t_taps_p_open2 when v(gb_c2o_taps)=h rise=1 from=$&t2
meas tran t_c2_close2 when vgs_out2=$&hb rise=1 from=$&t2
let t_ref_close = min(t_refn_n_close, t_refn_p_close)
let gap_c1t = (t_ref_close - t_c1_open)*1e9
let gap_c2o2 = (t_c2_close2 - max(t_taps_n_open2, t_taps_p_open2))*1e9
let first_c1 = (t_c1_open - t_c1s_open)*1e9
let first_c3b = (t_c3_open - t_c3s_open)*1e9
echo "A to B: C1 out open to taps $&gap_c1t ns, C2 taps open to out $&gap_c2o2 ns"
echo "A to B: C1 summing side first by $&first_c1 ns, C3 by $&first_c3b ns"

* B to C, C1 leaves its taps for out
let t3 = t_sum_open + 295n
meas tran t_refn_n_open when v(g_c1b_refn)=h fall=1 from=$&t3
meas tran t_refn_p_open when v(gb_c1b_refn)=h rise=1 from=$&t3
meas tran t_c1_close when vgs_out1=$&hb rise=1 from=$&t3
let t_ref_open = max(t_refn_n_open, t_refn_p_open)
let gap_c1o = (t_c1_close - t_ref_open)*1e9
echo "B to C: C1 taps open to out $&gap_c1o ns"

* Worst of each
let nonoverlap_ns = min(min(min(gap_c3s, gap_c3o), min(gap_c2o, gap_c2t)), min(min(gap_c1t, gap_c2o2), gap_c1o))
let sum_first_ns = min(min(first_c3, first_c1), first_c3b)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "sum_first_ns = $&sum_first_ns"

* Trim DAC after x is released, D strobe after C3 has sampled
meas tran t_dac_step when v(g_dac3)=h rise=1
let t4 = t_sum_open + 495n
meas tran t_d_open when v(g_c3s_ref)=h fall=1 from=$&t4
meas tran t_strobe_end when v(strobe)=h fall=1 from=$&t4
let strobe_end_after_sum_ns = (t_strobe_end - t_d_open)*1e9
echo "strobe_end_after_sum_ns = $&strobe_end_after_sum_ns"
.endc
.end
