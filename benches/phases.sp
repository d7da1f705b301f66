Timarc phase driver timing

* The clock stops low at the middle of the second D phase, where en falls, en rises again with the
* clock stopped, and the clock starts again with a rising edge.
vdd vddd 0 {vddd}
vclk clk_run 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
bclk clk_src 0 v = (time < 3.401u || time > 3.74u) ? v(clk_run) : 0
ven en 0 pwl(0 0 100n 0 101n {vddd} 3.4u {vddd} 3.401u 0 3.6u 0 3.601u {vddd})
vrst rst_n 0 {vddd}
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

xdrv vddd 0 clk_src strobe_en cm_clock high high_b low low_b dac4 dac3 dac2 dac1 dac0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ clk strobe cm1 cm1b cm2 cm2b cmp_high cmp_low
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

* References through 50 ohm
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50

* Comparators on the driver's strobe, their decisions into the sequencer
* Each sees its own out, 1 mV past its threshold (the high one above, the low one below), through 1 kohm.
vout_high out_high 0 0.2
vout_low out_low 0 -0.2
boutp_high outp_high_src 0 v = 0.9 + 0.5*v(out_high)
boutn_high outn_high_src 0 v = 0.9 - 0.5*v(out_high)
boutp_low outp_low_src 0 v = 0.9 + 0.5*v(out_low)
boutn_low outn_low_src 0 v = 0.9 - 0.5*v(out_low)
routp_high outp_high_src outp_high 1k
routn_high outn_high_src outn_high 1k
routp_low outp_low_src outp_low 1k
routn_low outn_low_src outn_low 1k
xhigh vdda 0 strobe outp_high outn_high vrefp vrefn high high_b timarc_comparator
xlow vdda 0 strobe outp_low outn_low vrefn vrefp low low_b timarc_comparator

* Copies that find the thresholds first, on a strobe of their own that stops at 1.6 us
* Their strobe keeps to the clock's edges, where the time steps are short anyway.
vcal_pulse cal_pulse 0 pulse(0 {vddd} 150n 1n 1n 49n 100n)
bcal cal_strobe_src 0 v = time < 1.6u ? v(cal_pulse) : 0
xcal_buf cal_strobe_src 0 0 vddd vddd cal_strobe sky130_fd_sc_hd__buf_2
vcal_high cal_high 0 0.2
vcal_low cal_low 0 -0.2
bcalp_high calp_high_src 0 v = 0.9 + 0.5*v(cal_high)
bcaln_high caln_high_src 0 v = 0.9 - 0.5*v(cal_high)
bcalp_low calp_low_src 0 v = 0.9 + 0.5*v(cal_low)
bcaln_low caln_low_src 0 v = 0.9 - 0.5*v(cal_low)
rcalp_high calp_high_src calp_high 1k
rcaln_high caln_high_src caln_high 1k
rcalp_low calp_low_src calp_low 1k
rcaln_low caln_low_src caln_low 1k
xcal_high vdda 0 cal_strobe calp_high caln_high vrefp vrefn cal_q_high cal_qb_high timarc_comparator
xcal_low vdda 0 cal_strobe calp_low caln_low vrefn vrefp cal_q_low cal_qb_low timarc_comparator

* KLU, and 1 Tohm from every node to ground for the switch nodes that nothing drives while the
* cells are open: 26% less time, edge times within 15 ps (tt, doc/design_notes.md)
.options klu rshunt=1e12

* The sequencer's XSPICE device cuts the truncation-error tolerance to 1 unless xtrtol says otherwise.
* At 2 the edges stay as near a run at a 0.2 ns step cap as at 1, in 22% less time; 7 moved the
* narrowest blank by 170 ps (tt, doc/design_notes.md).
.options xtrtol=2

.control
set num_threads=1
save v(vddd) v(vdda) v(clk) v(g_c3s_ref) v(g_c3s_x) v(g_c1s_ref) v(g_x_tie) v(g_dac3) v(strobe) v(strobe_en)
+ v(g_c2o_taps) v(gb_c2o_taps) v(g_c1a_refp) v(gb_c1a_refp) v(g_c1b_refn) v(gb_c1b_refn)
+ v(hi) v(xi1ap.gate) v(xi3p.gate) v(xo1ap.gate) v(xo2ap.gate) v(xo3p.gate) v(xdrv.blank_early)
+ v(xhigh.clk) v(xlow.clk) v(cmp_high) v(cmp_low) v(cal_q_high) v(cal_q_low)

* Bisect both thresholds on the copies, one strobe a step, between 0.1 V and 0.3 V
* The transient stops after each of their strobes, and the copies' inputs move before the next one.
set low_high = 0.1
set high_high = 0.3
set low_low = -0.3
set high_low = -0.1
let step = 0
while step < 14
  let t_stop = 195n + step*100n
  stop when time = $&t_stop
  let step = step + 1
end
alter vcal_high dc = 0.2
alter vcal_low dc = -0.2
let step = 0
* Steps of at most 1 ns between edges, which the truncation-error control resolves: 0.2 ns gave the
* same edge times within 25 ps (tt) and took 1.8 times as long
tran 0.2n 4u 0 1n
while step < 14
  let last = length(time) - 1
  let q_high = v(cal_q_high)[last]
  let q_low = v(cal_q_low)[last]
  let mid_high = ($low_high + $high_high)/2
  let mid_low = ($low_low + $high_low)/2
  if q_high > 0.5*v(vdda)[0]
    set high_high = "$&mid_high"
  else
    set low_high = "$&mid_high"
  end
  if q_low > 0.5*v(vdda)[0]
    set high_low = "$&mid_low"
  else
    set low_low = "$&mid_low"
  end
  let next_high = ($low_high + $high_high)/2
  let next_low = ($low_low + $high_low)/2
  alter vcal_high dc = $&next_high
  alter vcal_low dc = $&next_low
  let step = step + 1
  if step eq 14
    * Drive the comparators on the strobe 1 mV past the thresholds
    let threshold_high = next_high
    let threshold_low = next_low
    let drive_high = threshold_high + 1m
    let drive_low = threshold_low - 1m
    alter vout_high dc = $&drive_high
    alter vout_low dc = $&drive_low
  end
  resume
end

echo "phases: figures at the gates of the switch devices, with the output-side switch from its schematic"
let threshold_high_mv = threshold_high*1000
let threshold_low_mv = threshold_low*1000
echo "thresholds found on the copies: $&threshold_high_mv mV and $&threshold_low_mv mV"
let h = 0.5*v(vddd)[0]
let hb = 0.5*v(vdda)[0]

* Boosted gates against their source
let vgs_in1 = v(xi1ap.gate) - v(hi)
let vgs_in3 = v(xi3p.gate) - v(hi)
let vgs_out1 = v(xo1ap.gate) - v(hi)
let vgs_out2 = v(xo2ap.gate) - v(hi)
let vgs_out3 = v(xo3p.gate) - v(hi)

* Track to hold, C1 and C3 leave the input, C3 goes to out, C2 leaves the taps for out
meas tran t_sum_open when v(g_c3s_ref)=h fall=1
let t0 = t_sum_open - 5n
meas tran t_x_open when v(g_x_tie)=h fall=1
meas tran t_c1s_track_open when v(g_c1s_ref)=h fall=1 from=$&t0
meas tran t_c3s_x_close when v(g_c3s_x)=h rise=1 from=$&t0
meas tran t_in1_open when vgs_in1=$&hb fall=1 from=$&t0
meas tran t_in_open when vgs_in3=$&hb fall=1 from=$&t0
meas tran t_out_close when vgs_out3=$&hb rise=1 from=$&t0
meas tran t_taps_n_open when v(g_c2o_taps)=h fall=1 from=$&t0
meas tran t_taps_p_open when v(gb_c2o_taps)=h rise=1 from=$&t0
meas tran t_c2_close when vgs_out2=$&hb rise=1 from=$&t0
let gap_c3s = (t_c3s_x_close - t_sum_open)*1e9
let gap_c3o = (t_out_close - t_in_open)*1e9
let gap_c2o = (t_c2_close - max(t_taps_n_open, t_taps_p_open))*1e9
let first_c3 = (t_in_open - t_sum_open)*1e9
let first_c1_track = (t_in1_open - t_c1s_track_open)*1e9
echo "track to hold: C3 summing side open to feedback $&gap_c3s ns, input open to out $&gap_c3o ns"
echo "track to hold: C2 taps open to out $&gap_c2o ns, summing side first by $&first_c3 ns (C3) and $&first_c1_track ns (C1)"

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
let sum_first_ns = min(min(min(first_c3, first_c1), first_c3b), first_c1_track)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "sum_first_ns = $&sum_first_ns"

* Trim DAC after x is released, D strobe after C3 has sampled
meas tran t_dac_step when v(g_dac3)=h rise=1
let t4 = t_sum_open + 495n
meas tran t_d_open when v(g_c3s_ref)=h fall=1 from=$&t4
meas tran t_strobe_end when v(strobe)=h fall=1 from=$&t4
let strobe_end_after_sum_ns = (t_strobe_end - t_d_open)*1e9
echo "strobe_end_after_sum_ns = $&strobe_end_after_sum_ns"

* Count rising edges from the end of the first early blank
* The driver's strobe request powers up in either state, and the first rising clock edge clears it.
meas tran t_count when v(xdrv.blank_early)=h fall=1
let last = length(time) - 1
let counted = time[1,last] gt t_count
let level_en = v(strobe_en) gt h
let level_strobe = v(strobe) gt h
let level_high = v(xhigh.clk) gt hb
let level_low = v(xlow.clk) gt hb
let level_blank = v(xdrv.blank_early) gt h
let rises_en = (level_en[1,last] gt level_en[0,last-1]) * counted
let rises_strobe = (level_strobe[1,last] gt level_strobe[0,last-1]) * counted
let rises_high = (level_high[1,last] gt level_high[0,last-1]) * counted
let rises_low = (level_low[1,last] gt level_low[0,last-1]) * counted
let rises_blank = level_blank[1,last] gt level_blank[0,last-1]
* Each count is a mean times a length, so it is rounded: 3 came out as 2.9999999 on some step sequences
let count_en = floor(mean(rises_en)*length(rises_en) + 0.5)
let count_strobe = floor(mean(rises_strobe)*length(rises_strobe) + 0.5)
let count_high = floor(mean(rises_high)*length(rises_high) + 0.5)
let count_low = floor(mean(rises_low)*length(rises_low) + 0.5)
let count_blank = floor(mean(rises_blank)*length(rises_blank) + 0.5)
echo "strobe_en periods $&count_en, strobes $&count_strobe, comparator clocks $&count_high (high) and $&count_low (low)"

* One strobe for each strobe_en period, and one evaluation of each comparator for each strobe
* The run holds three strobe_en periods (hold and two D phases), so fewer is a broken run.
let strobe_count_error = abs(count_strobe - count_en)
let comparator_fire_error = abs(count_high - count_strobe) + abs(count_low - count_strobe)
if count_en < 3
  let strobe_count_error = 99
end
echo "strobe_count_error = $&strobe_count_error"
echo "comparator_fire_error = $&comparator_fire_error"

* Each comparator's reset against the next rising clock edge after its strobe began
* A comparator that never decided resets when the strobe ends, after that edge, and reads negative.
let strobe_clearance_ns = 1e3
let decision_errors = 0
let wrong_decisions = 0
let k = 1
while k <= count_strobe
  let t_strobe = 0
  meas tran t_strobe when v(strobe)=h rise=$&k from=$&t_count
  let t_edge = 0
  let t_reset_high = 1
  let t_reset_low = 1
  meas tran t_edge when v(clk)=h rise=1 from=$&t_strobe
  meas tran t_reset_high when v(xhigh.clk)=$&hb fall=1 from=$&t_strobe
  meas tran t_reset_low when v(xlow.clk)=$&hb fall=1 from=$&t_strobe
  let clearance = min(t_edge - t_reset_high, t_edge - t_reset_low)*1e9
  let strobe_clearance_ns = min(strobe_clearance_ns, clearance)

  * The latches still hold the decisions at that edge, where the sequencer takes them
  let t_after_high = t_reset_high + 3n
  let t_after_low = t_reset_low + 3n
  meas tran decided_high find v(cmp_high) at=$&t_after_high
  meas tran decided_low find v(cmp_low) at=$&t_after_low
  meas tran held_high find v(cmp_high) at=$&t_edge
  meas tran held_low find v(cmp_low) at=$&t_edge
  if (decided_high gt h) ne (held_high gt h)
    let decision_errors = decision_errors + 1
  end
  if (decided_low gt h) ne (held_low gt h)
    let decision_errors = decision_errors + 1
  end
  if decided_high < h
    let wrong_decisions = wrong_decisions + 1
  end
  if decided_low > h
    let wrong_decisions = wrong_decisions + 1
  end
  let reset_ns = (t_reset_high - t_strobe)*1e9
  let strobe_ns = t_strobe*1e9
  echo "strobe at $&strobe_ns ns: high comparator resets $&reset_ns ns in, clearance $&clearance ns"
  let k = k + 1
end
if count_strobe < 1
  let strobe_clearance_ns = -1e3
end
echo "strobe_clearance_ns = $&strobe_clearance_ns"
echo "decision_errors = $&decision_errors"
echo "decisions against the overdrive: $&wrong_decisions"

* Narrowest early blank, inside which the sequencer's outputs must settle
let blank_early_min_ns = 1e3
let k = 1
while k <= count_blank
  meas tran t_blank_rise when v(xdrv.blank_early)=h rise=$&k
  let t_blank_fall = 1
  meas tran t_blank_fall when v(xdrv.blank_early)=h fall=1 from=$&t_blank_rise
  let blank_early_min_ns = min(blank_early_min_ns, (t_blank_fall - t_blank_rise)*1e9)
  let k = k + 1
end
if count_blank < 30
  let blank_early_min_ns = 0
end
echo "blank_early_min_ns = $&blank_early_min_ns"
.endc
.end
