timarc comparator threshold, decision time and static current

* feed each comparator from its own supply so its current is taken alone
Vdda_pos vdda_pos 0 {vdd}
Vdda_neg vdda_neg 0 {vdd}
Vddd vddd 0 {vddd}

* strobe through kit buffers, high in the second half of each 100 ns period
Vstrobe strobe 0 pulse(0 {vddd} 49.5n 1n 1n 49n 100n)
Xclkbuf_pos strobe 0 0 vddd vddd clk_pos sky130_fd_sc_hd__buf_2
Xclkbuf_neg strobe 0 0 vddd vddd clk_neg sky130_fd_sc_hd__buf_2

* apply the references, exchanged for the second comparator
Vrefp refp_src 0 1.3
Vrefn refn_src 0 0.5
Rrefp_pos refp_src refp_pos 1k
Rrefn_pos refn_src refn_pos 1k
Rrefp_neg refn_src refp_neg 1k
Rrefn_neg refp_src refn_neg 1k

* drive the inputs at 0.9 V common mode, preset until 110 ns, then the test value
Vwindow window 0 pulse(1 0 110n 1n 1n 1 2)
Vtest_pos test_pos 0 0.2
Vtest_neg test_neg 0 -0.2
Vpreset preset 0 -0.4
Binp_pos inp_src_pos 0 V = 0.9 + 0.5*(v(test_pos) + v(preset)*v(window))
Binn_pos inn_src_pos 0 V = 0.9 - 0.5*(v(test_pos) + v(preset)*v(window))
Binp_neg inp_src_neg 0 V = 0.9 + 0.5*(v(test_neg) + v(preset)*v(window))
Binn_neg inn_src_neg 0 V = 0.9 - 0.5*(v(test_neg) + v(preset)*v(window))
Rinp_pos inp_src_pos inp_pos 1k
Rinn_pos inn_src_pos inn_pos 1k
Rinp_neg inp_src_neg inp_neg 1k
Rinn_neg inn_src_neg inn_neg 1k

* place the two comparators
Xpos vdda_pos 0 clk_pos inp_pos inn_pos refp_pos refn_pos q_pos qb_pos timarc_comparator
Xneg vdda_neg 0 clk_neg inp_neg inn_neg refp_neg refn_neg q_neg qb_neg timarc_comparator

* load each output with one buf_2 input
Xload_q_pos q_pos 0 0 vddd vddd load_q_pos sky130_fd_sc_hd__buf_2
Xload_qb_pos qb_pos 0 0 vddd vddd load_qb_pos sky130_fd_sc_hd__buf_2
Xload_q_neg q_neg 0 0 vddd vddd load_q_neg sky130_fd_sc_hd__buf_2
Xload_qb_neg qb_neg 0 0 vddd vddd load_qb_neg sky130_fd_sc_hd__buf_2

* The operating point leaves the set-reset latch metastable, so q starts low.
.ic v(q_pos)=0 v(q_neg)=0

* Bisection of each threshold: 15 steps over 0.1 to 0.3 V end 6 uV apart
* Steps of 40 ps already misread the latch at the default truncation-error tolerance, so these runs
* keep 20 ps. A coarse bisection can take 0.2 ns at a tolerance of 1, which reads the threshold
* 1 mV high in a fifth of the time (tt, doc/design_notes.md).
.param bisect_steps=15
.param bisect_low=0.1
.param bisect_high=0.3
.param timing_runs=1
.param step_cap=20p
.csparam timing_runs={timing_runs}
.csparam step_cap={step_cap}
.csparam bisect_steps={bisect_steps}
.csparam bisect_low={bisect_low}
.csparam bisect_high={bisect_high}

.control
set num_threads=1
set timing_wanted = "$&timing_runs"
* Tighten the tolerance under a coarse step cap
if step_cap > 2.1e-11
  option trtol=1
end
save v(clk_pos) v(clk_neg) v(xpos.clk) v(xneg.clk) v(q_pos) v(qb_pos) v(q_neg) v(qb_neg) v(vdda_pos) i(vdda_pos) i(vdda_neg) v(inp_pos) v(inn_pos) v(inp_src_pos) v(inn_src_pos)

* bisect both thresholds from a low preset
set low_pos = "$&bisect_low"
set high_pos = "$&bisect_high"
let bisect_neg_low = -bisect_high
let bisect_neg_high = -bisect_low
set low_neg = "$&bisect_neg_low"
set high_neg = "$&bisect_neg_high"
let step = 0
while step < bisect_steps
  let mid_pos = ($low_pos + $high_pos)/2
  let mid_neg = ($low_neg + $high_neg)/2
  alter vtest_pos $&mid_pos
  alter vtest_neg $&mid_neg
  tran 20p 200n 0 $&step_cap
  meas tran vsupply find v(vdda_pos) at=1n
  meas tran qend_pos find v(q_pos) at=198n
  meas tran qend_neg find v(q_neg) at=198n
  if qend_pos > vsupply/2
    set high_pos = "$&mid_pos"
  else
    set low_pos = "$&mid_pos"
  end
  if qend_neg > vsupply/2
    set high_neg = "$&mid_neg"
  else
    set low_neg = "$&mid_neg"
  end
  echo "step $&step: pos $low_pos to $high_pos, neg $low_neg to $high_neg"
  destroy all
  let step = step + 1
end
let threshold_pos = ($low_pos + $high_pos)/2
let threshold_neg = ($low_neg + $high_neg)/2

echo "figures from the timarc_comparator netlist that signoff supplies, the extracted layout where the configuration draws it"
let threshold_mv = threshold_pos*1000
let threshold_neg_mv = threshold_neg*1000
echo "threshold_mv = $&threshold_mv"
echo "threshold_neg_mv = $&threshold_neg_mv"

* Take the worse threshold's distance from a quarter of the 0.8 V reference
let threshold_error_mv = max(abs(threshold_mv - 200), abs(threshold_neg_mv + 200))
echo "threshold_error_mv = $&threshold_error_mv"

* Decision time, static current and kickback, which the model does not need
if $timing_wanted > 0
  * decide 1 mV beyond each threshold, q rising after a low preset
  let over_pos = threshold_pos + 1m
  let over_neg = threshold_neg + 1m
  alter vtest_pos $&over_pos
  alter vtest_neg $&over_neg
  alter vpreset -0.4
  tran 20p 200n 0 $&step_cap
  meas tran vsupply find v(vdda_pos) at=1n
  let half = vsupply/2
  let tq_pos = 1
  let tq_neg = 1
  meas tran tclk_pos when v(clk_pos)=$&half rise=2
  meas tran tclk_neg when v(clk_neg)=$&half rise=2
  meas tran tq_pos when v(q_pos)=$&half rise=1 td=120n
  meas tran tq_neg when v(q_neg)=$&half rise=1 td=120n
  meas tran idle_low_pos avg i(vdda_pos) from=135n to=148n
  meas tran idle_low_neg avg i(vdda_neg) from=135n to=148n
  meas tran idle_high_pos avg i(vdda_pos) from=185n to=198n
  meas tran idle_high_neg avg i(vdda_neg) from=185n to=198n
  let kick = v(inp_pos) - v(inn_pos) - v(inp_src_pos) + v(inn_src_pos)
  meas tran kick_max max kick from=149n to=170n
  meas tran kick_min min kick from=149n to=170n
  let rise_pos = tq_pos - tclk_pos
  let rise_neg = tq_neg - tclk_neg

  * each comparator resets itself once, after its decision and inside the strobe
  let treset_pos = 1
  let treset_neg = 1
  meas tran treset_pos when v(xpos.clk)=$&half fall=1 from=$&tclk_pos
  meas tran treset_neg when v(xneg.clk)=$&half fall=1 from=$&tclk_neg
  let last = length(time) - 1
  let in_strobe = (time[1,last] gt 149n) * (time[1,last] lt 199n)
  let on_pos = v(xpos.clk) gt half
  let on_neg = v(xneg.clk) gt half
  let starts = ((on_pos[1,last] gt on_pos[0,last-1]) + (on_neg[1,last] gt on_neg[0,last-1])) * in_strobe
  let starts_a = mean(starts)*length(starts)
  let reset_a = max(treset_pos - tclk_pos, treset_neg - tclk_neg)
  set starts_a = "$&starts_a"
  set reset_a = "$&reset_a"
  let idle_a = max(max(abs(idle_low_pos), abs(idle_low_neg)), max(abs(idle_high_pos), abs(idle_high_neg)))
  let kickback = max(abs(kick_max), abs(kick_min))
  echo "rise: pos $&rise_pos neg $&rise_neg, idle $&idle_a"
  set rise_pos = "$&rise_pos"
  set rise_neg = "$&rise_neg"
  set idle_a = "$&idle_a"
  set kickback = "$&kickback"
  set half = "$&half"
  destroy all

  * decide 1 mV short of each threshold, qb rising after a high preset
  let under_pos = threshold_pos - 1m
  let under_neg = threshold_neg - 1m
  alter vtest_pos $&under_pos
  alter vtest_neg $&under_neg
  alter vpreset 0.4
  tran 20p 200n 0 $&step_cap
  let tqb_pos = 1
  let tqb_neg = 1
  meas tran tclk_pos when v(clk_pos)=$half rise=2
  meas tran tclk_neg when v(clk_neg)=$half rise=2
  meas tran tqb_pos when v(qb_pos)=$half rise=1 td=120n
  meas tran tqb_neg when v(qb_neg)=$half rise=1 td=120n
  meas tran idle_low_pos avg i(vdda_pos) from=135n to=148n
  meas tran idle_low_neg avg i(vdda_neg) from=135n to=148n
  meas tran idle_high_pos avg i(vdda_pos) from=185n to=198n
  meas tran idle_high_neg avg i(vdda_neg) from=185n to=198n
  let fall_pos = tqb_pos - tclk_pos
  let fall_neg = tqb_neg - tclk_neg
  let treset_pos = 1
  let treset_neg = 1
  meas tran treset_pos when v(xpos.clk)=$half fall=1 from=$&tclk_pos
  meas tran treset_neg when v(xneg.clk)=$half fall=1 from=$&tclk_neg
  let last = length(time) - 1
  let in_strobe = (time[1,last] gt 149n) * (time[1,last] lt 199n)
  let on_pos = v(xpos.clk) gt $half
  let on_neg = v(xneg.clk) gt $half
  let starts = ((on_pos[1,last] gt on_pos[0,last-1]) + (on_neg[1,last] gt on_neg[0,last-1])) * in_strobe
  let starts_b = mean(starts)*length(starts)
  let reset_b = max(treset_pos - tclk_pos, treset_neg - tclk_neg)
  let idle_b = max(max(abs(idle_low_pos), abs(idle_low_neg)), max(abs(idle_high_pos), abs(idle_high_neg)))
  echo "fall: pos $&fall_pos neg $&fall_neg, idle $&idle_b"

  let decision_ns = max(max($rise_pos, $rise_neg), max(fall_pos, fall_neg))*1e9
  let static_ua = max($idle_a, idle_b)*1e6
  let kickback_mv = $kickback*1000
  echo "decision_ns = $&decision_ns"
  echo "static_ua = $&static_ua"
  echo "kickback_mv = $&kickback_mv"

  * one evaluation a strobe, ended by the comparator's own reset
  let reset_ns = max($reset_a, reset_b)*1e9
  let extra_evaluations = abs($starts_a + starts_b - 4)
  echo "reset_ns = $&reset_ns"
  echo "extra_evaluations = $&extra_evaluations"
end
.endc

.end
