Bootstrapped switches, tracking, gate drive, delay and stress
* The output-side switch is a block of the MDAC core, which signoff supplies drawn, so its schematic is read here
.include build/xschem/timarc_bootswitch_out.spice

* supplies
Vdut vdda 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vssa 0 0

* track pulses, 300 ns high every 700 ns after a 2 us power-down
Vctl ctl_src 0 PULSE(0 {vdd} 2u 1n 1n 299n 700n 6)

* settling at 1 pF, 0.8 V steps at each track start
Vin1 src1 0 PWL(0 0.5 2.7u 0.5 2.701u 1.3 3.4u 1.3 3.401u 0.5 4.1u 0.5 4.101u 1.3 4.8u 1.3 4.801u 0.5 5.5u 0.5 5.501u 1.3)
R1 src1 in1 1k
Xb1 ctl_src vssa vssa vbuf vbuf ctl1 sky130_fd_sc_hd__buf_2
X1 vdda vssa ctl1 in1 out1 timarc_bootswitch
XL1a out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1b out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1c out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1d out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1e out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1f out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1g out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1h out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* gate drive and on-resistance at 0.5 pF, input stepped 100 ns before each track
Vin2 src2 0 PWL(0 0.5 2.6u 0.5 2.601u 0.7 3.3u 0.7 3.301u 0.9 4.0u 0.9 4.001u 1.1 4.7u 1.1 4.701u 1.3 5.4u 1.3 5.401u 0.9 6.0u 0.9 6.001u 1.3)
R2 src2 in2 1k
Xb2 ctl_src vssa vssa vbuf vbuf ctl2 sky130_fd_sc_hd__buf_2
X2 vdda vssa ctl2 in2 out2 timarc_bootswitch
XL2a out2 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL2b out2 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL2c out2 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL2d out2 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* 20 uA test current late in each track, off before the track ends
Itest out2 vssa PULSE(0 20u 2.15u 5n 5n 120n 700n 6)

* injection and hold at 0.5 pF, same input sequence
R3 src2 in3 1k
Xb3 ctl_src vssa vssa vbuf vbuf ctl3 sky130_fd_sc_hd__buf_2
X3 vdda vssa ctl3 in3 out3 timarc_bootswitch
XL3a out3 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL3b out3 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL3c out3 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL3d out3 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* charge drawn from a steady 1.3 V input in each cycle
Vin4 src4 0 1.3
R4 src4 in4 1k
Xb4 ctl_src vssa vssa vbuf vbuf ctl4 sky130_fd_sc_hd__buf_2
X4 vdda vssa ctl4 in4 out4 timarc_bootswitch
XL4a out4 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL4b out4 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL4c out4 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL4d out4 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* output-side switch onto 0.5 pF, its input held by the OTA output, same levels and test current
R5 src2 in5 10
Xb5 ctl_src vssa vssa vbuf vbuf ctl5 sky130_fd_sc_hd__buf_2
X5 vdda vssa ctl5 in5 out5 timarc_bootswitch_out
XL5a out5 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL5b out5 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL5c out5 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL5d out5 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
Itest5 out5 vssa PULSE(0 20u 2.15u 5n 5n 120n 700n 6)

* output-side switch closing across 0.8 V each way, its plate left at the other level
Vin6 src6 0 PWL(0 0.5 2.6u 0.5 2.601u 1.3 3.3u 1.3 3.301u 0.5 4.0u 0.5 4.001u 1.3 4.7u 1.3 4.701u 0.5 5.4u 0.5 5.401u 1.3)
R6 src6 in6 10
Xb6 ctl_src vssa vssa vbuf vbuf ctl6 sky130_fd_sc_hd__buf_2
X6 vdda vssa ctl6 in6 out6 timarc_bootswitch_out
XL6a out6 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL6b out6 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL6c out6 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL6d out6 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

.options reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear

.control
set num_threads=1
save v(vdda) v(vssa) v(src1) v(src2) i(vdut) i(vin4)
+ v(in1) v(out1) v(ctl1) v(in2) v(out2) v(ctl2) v(in3) v(out3) v(ctl3)
+ v(in4) v(out4) v(ctl4) v(in5) v(out5) v(ctl5) v(in6) v(out6) v(ctl6)
+ v(x1.gate) v(x1.top) v(x1.bottom) v(x1.pass_gate) v(x1.pass_mid) v(x1.drive) v(x1.reset) v(x1.ctl_n)
+ v(x2.gate) v(x2.top) v(x2.bottom) v(x2.pass_gate) v(x2.pass_mid) v(x2.drive) v(x2.reset) v(x2.ctl_n)
+ v(x3.gate) v(x3.top) v(x3.bottom) v(x3.pass_gate) v(x3.pass_mid) v(x3.drive) v(x3.reset) v(x3.ctl_n)
+ v(x4.gate) v(x4.top) v(x4.bottom) v(x4.pass_gate) v(x4.pass_mid) v(x4.drive) v(x4.reset) v(x4.ctl_n)
+ v(x5.gate) v(x5.top) v(x5.bottom) v(x5.pass_gate) v(x5.pass_mid) v(x5.drive) v(x5.reset) v(x5.ctl_n)
+ v(x6.gate) v(x6.top) v(x6.bottom) v(x6.pass_gate) v(x6.pass_mid) v(x6.drive) v(x6.reset) v(x6.ctl_n)
tran 0.1n 8u 0 2n
echo "figures from timarc_bootswitch as signoff supplies it and the schematic of timarc_bootswitch_out"
let supply = v(vdda)[0]
let late = supply * 0.95

* static current in power-down, five switches
meas tran idle_avg avg i(vdut) from=1u to=1.95u
let off_current_na = -idle_avg / 5 * 1e9
echo "off_current_na = $&off_current_na"

* tracking error when the switch opens, 1 pF
let settle_worst = 0
foreach k 1 2 3 4 5
  let t_open = 2.3005e-6 + $k * 0.7e-6
  meas tran level find v(src1) at=$&t_open
  meas tran t_edge when v(ctl1)=$&late fall=1 from=$&t_open
  meas tran held find v(out1) at=$&t_edge
  let error = abs(held - level) / 0.8 * 100
  if error > settle_worst
    let settle_worst = error
  end
end
let settle_err_pct = settle_worst
echo "settle_err_pct = $&settle_err_pct"

* gate drive, on-resistance and injection at five input levels
let vgs_low = 10
let vgs_high = 0
let ron_worst = 0
let inject_low = 1e3
let inject_high = -1e3
foreach k 0 1 2 3 4
  let t_start = 2e-6 + $k * 0.7e-6
  let t_from = t_start + 50e-9
  let t_to = t_start + 295e-9
  let t_quiet = t_start + 140e-9
  let t_load = t_start + 270e-9
  let t_held = t_start + 500e-9
  let vgs = v(x2.gate) - v(in2)
  meas tran vgs_min min vgs from=$&t_from to=$&t_to
  meas tran vgs_max max vgs from=$&t_from to=$&t_to
  let drop = v(in2) - v(out2)
  meas tran drop_quiet find drop at=$&t_quiet
  meas tran drop_load find drop at=$&t_load
  let ron = (drop_load - drop_quiet) / 20e-6
  meas tran level find v(src2) at=$&t_held
  meas tran held find v(out3) at=$&t_held
  let inject = (held - level) * 1e3
  echo "input $&level V: vgs $&vgs_min to $&vgs_max V, ron $&ron ohm, error $&inject mV"
  if vgs_min < vgs_low
    let vgs_low = vgs_min
  end
  if vgs_max > vgs_high
    let vgs_high = vgs_max
  end
  if ron > ron_worst
    let ron_worst = ron
  end
  if inject < inject_low
    let inject_low = inject
  end
  if inject > inject_high
    let inject_high = inject
  end
  if $k = 2
    let injection_mv = inject
  end
end
let vgs_min_v = vgs_low
let vgs_max_v = vgs_high
let vgs_err_pct = 100 * max(abs(vgs_low - supply), abs(vgs_high - supply)) / supply
let ron_max_ohm = ron_worst
let injection_span_mv = inject_high - inject_low
echo "vgs_min_v = $&vgs_min_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_err_pct = $&vgs_err_pct"
echo "ron_max_ohm = $&ron_max_ohm"
echo "injection_mv = $&injection_mv"
echo "injection_span_mv = $&injection_span_mv"

* hold droop, 0.9 V held with the input at 1.3 V
meas tran hold_a find v(out3) at=6.1u
meas tran hold_b find v(out3) at=7.9u
let droop_mv_per_us = (hold_b - hold_a) * 1e3 / 1.8
echo "droop_mv_per_us = $&droop_mv_per_us"

* charge taken from the input in one cycle at 1.3 V
meas tran input_charge integ i(vin4) from=4.7u to=5.4u
let input_charge_fc = -input_charge * 1e15
echo "input_charge_fc = $&input_charge_fc"

* output-side switch: gate drive, on-resistance and delays at five input levels
let out_vgs_low = 10
let out_vgs_high = 0
let out_ron_worst = 0
let delay_on_worst = 0
let delay_off_worst = 0
let half = supply * 0.5
foreach k 0 1 2 3 4
  let t_start = 2e-6 + $k * 0.7e-6
  let t_from = t_start + 50e-9
  let t_to = t_start + 295e-9
  let t_quiet = t_start + 140e-9
  let t_load = t_start + 270e-9
  let vgs = v(x5.gate) - v(in5)
  meas tran vgs_min min vgs from=$&t_from to=$&t_to
  meas tran vgs_max max vgs from=$&t_from to=$&t_to
  let drop = v(in5) - v(out5)
  meas tran drop_quiet find drop at=$&t_quiet
  meas tran drop_load find drop at=$&t_load
  let ron = (drop_load - drop_quiet) / 20e-6
  let t_before = t_start - 10e-9
  let t_after = t_start + 290e-9
  meas tran t_ctl_rise when v(ctl5)=$&half rise=1 from=$&t_before
  meas tran t_gate_rise when vgs=$&half rise=1 from=$&t_before
  meas tran t_ctl_fall when v(ctl5)=$&half fall=1 from=$&t_after
  meas tran t_gate_fall when vgs=$&half fall=1 from=$&t_after
  let delay_on = (t_gate_rise - t_ctl_rise) * 1e9
  let delay_off = (t_gate_fall - t_ctl_fall) * 1e9
  meas tran level find v(in5) at=$&t_load
  echo "output-side switch at $&level V: vgs $&vgs_min to $&vgs_max V, ron $&ron ohm, delay $&delay_on ns on, $&delay_off ns off"
  if vgs_min < out_vgs_low
    let out_vgs_low = vgs_min
  end
  if vgs_max > out_vgs_high
    let out_vgs_high = vgs_max
  end
  if ron > out_ron_worst
    let out_ron_worst = ron
  end
  if delay_on > delay_on_worst
    let delay_on_worst = delay_on
  end
  if delay_off > delay_off_worst
    let delay_off_worst = delay_off
  end
end
let out_vgs_min_v = out_vgs_low
let out_vgs_max_v = out_vgs_high
let out_vgs_err_pct = 100 * max(abs(out_vgs_low - supply), abs(out_vgs_high - supply)) / supply
let out_ron_max_ohm = out_ron_worst
let out_delay_on_ns = delay_on_worst
let out_delay_off_ns = delay_off_worst
echo "out_vgs_min_v = $&out_vgs_min_v"
echo "out_vgs_max_v = $&out_vgs_max_v"
echo "out_vgs_err_pct = $&out_vgs_err_pct"
echo "out_ron_max_ohm = $&out_ron_max_ohm"
echo "out_delay_on_ns = $&out_delay_on_ns"
echo "out_delay_off_ns = $&out_delay_off_ns"

* peak of the input switch's top plate
meas tran top_max_v max v(x1.top) from=0.5u to=8u
echo "top_max_v = $&top_max_v"

* every pair of every device of both cells, bodies included, read from the netlists of this run
write bootswitch_nodes.raw
shell python3 $ROOT/scripts/bootswitch_stress.py bootswitch_nodes.raw run.sp cells.spice --cells timarc_bootswitch timarc_bootswitch_out --figure timarc_bootswitch=in_stress_max_v --figure timarc_bootswitch_out=out_stress_max_v
.endc
.end
