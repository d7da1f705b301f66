Timarc active power over one conversion, synthesized sequencer replaying the decisions

* Supplies: the sequencer on vseq, the phase driver that loads it on vddd
vseq vseq 0 {vddd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vrst rst_n 0 {vddd}

* Clock, en and trim pins as in the analog part
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2
ven en 0 pwl(0 0 0.5u 0 0.501u {vddd})
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* The command bench adds the comparator outputs of the analog part (sources vhigh, vhigh_b, vlow, vlow_b)

* Synthesized sequencer and its phase driver as its load
.include build/synth/timarc_sequencer.spice
xseq vseq 0 clk_buf rst_n en cmp_high cmp_low trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ cm_clock strobe_en dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc_sequencer
* The driver's blanking clock is held low, so that its delay chains stand still, and the sequencer takes
* its clock from a buffer of the driver's own clock cell on vddd. Over 7 us with the same decisions at
* tt this read 0.018317 mW against 0.018316 mW with the driver clocked, in 37% of the time.
xclkseq clk 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_2
xdrv vddd 0 0 strobe_en cm_clock high high_b low low_b dac4 dac3 dac2 dac1 dac0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ clk_held strobe cm1 cm1b cm2 cm2b cmp_high cmp_low
+ g_dac4 g_dac3 g_dac2 g_dac1 g_dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_phase_driver

* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu

.control
set num_threads=1
save i(vseq) v(vseq)
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Steps of at most 5 ns between edges, as in the convert bench
tran 1n 7u 0 5n
echo "power sequencer part: figures from the synthesized sequencer as kit-cell transistors"
meas tran is avg i(vseq) from=2.75u to=6.75u
meas tran vs avg v(vseq) from=2.75u to=6.75u
let sequencer_mw = -is*vs*1000
echo "sequencer_mw = $&sequencer_mw"
.include benches/timarc_code_pins.spice
.endc
.end
