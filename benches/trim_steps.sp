Timarc trim DAC charge steps into a held x
* The DAC is a leaf that signoff supplies drawn, so its schematic is read here for hand runs
.include build/xschem/timarc_trim.spice

* Supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* Hold both summing nodes at the level that the tie leaves
vxp xp 0 0.5
vxn xn 0 0.5

* Drive tie and the trim pins from the digital supply, as the phase driver's latches do.
* The DAC rests at 16 while x is tied, then runs from code 0 to 31, 20 ns a code from 55 ns.
vtie tie_src 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vb4 b4_src 0 pwl(0 {vddd} 55n {vddd} 55.2n 0 375n 0 375.2n {vddd})
vb3 b3_src 0 pulse(0 {vddd} 215n 0.2n 0.2n 159.8n 320n)
vb2 b2_src 0 pulse(0 {vddd} 135n 0.2n 0.2n 79.8n 160n)
vb1 b1_src 0 pulse(0 {vddd} 95n 0.2n 0.2n 39.8n 80n)
vb0 b0_src 0 pulse(0 {vddd} 75n 0.2n 0.2n 19.8n 40n)
xbtie tie_src 0 0 vddd vddd tie sky130_fd_sc_hd__buf_2
xbb4 b4_src 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb3 b3_src 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb2 b2_src 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb1 b1_src 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb0 b0_src 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2

xdut vdda vssa vrefp vrefn xp xn tie b4 b3 b2 b1 b0 timarc_trim

* Read C3 at the corner from four MIM units of its size on a 1 V step
vc3 c3 0 pwl(0 0 10n 0 20n 1)
xc3a c3 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc3b c3 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc3c c3 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc3d c3 0 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* Tighten the tolerances for the floating array nodes. At reltol 1e-4 single steps read within 1%
* of a 1e-5 run on the extracted DAC, whose wiring damps those nodes. The schematic alone needs
* 1e-5: at 1e-4 its steps scatter by 25%, and at the default 1e-3 by up to 50%.
.options reltol=1e-4 chgtol=1e-18

.control
set num_threads=1
echo "trim_steps: charge into the held xp and xn at each code step, from the timarc_trim netlist that signoff supplies (the extracted layout in a sign-off run)"
save i(vxp) i(vxn) i(vc3) v(b4) v(b0) v(tie)
tran 0.1n 695n 0 2n

* Integrate each code's charge over its own 20 ns, from 2 ns before its edge, once for the mean
* step and once for each step's error. A code step draws charge from xp and gives it to xn.
let total = 0
let k = 1
while k < 32
  let t_from = 53e-9 + k * 20e-9
  let t_to = t_from + 20e-9
  meas tran qp integ i(vxp) from=$&t_from to=$&t_to
  meas tran qn integ i(vxn) from=$&t_from to=$&t_to
  let total = total + qn - qp
  let k = k + 1
end
let mean_step = total / 31

* Fold steps of the wrong sign or of zero, under 1% of the mean, to at least 100% from the mean
let scale = abs(mean_step) + 1e-20
let step_error_pct = 0
let bad_steps = 0
let k = 1
while k < 32
  let t_from = 53e-9 + k * 20e-9
  let t_to = t_from + 20e-9
  meas tran qp integ i(vxp) from=$&t_from to=$&t_to
  meas tran qn integ i(vxn) from=$&t_from to=$&t_to
  let step = qn - qp
  let error = 100 * abs(step - mean_step) / scale
  if step le 0.01 * abs(mean_step)
    let error = error + (100 - error) * (error lt 100)
    let bad_steps = bad_steps + 1
  end
  let step_error_pct = step_error_pct + (error - step_error_pct) * (error gt step_error_pct)
  let step_fc = step * 1e15
  echo "code $&k step $&step_fc fC, $&error %"
  let k = k + 1
end
echo "step_error_pct = $&step_error_pct"
echo "bad_steps = $&bad_steps"

* Refer the mean step to the input through C3: the charge a side over C3, both sides, over
* 1.5625 mV. On the schematic with 1.2 um units this read 0.508 LSB at tt, where model_offset
* gave the model 0.485 LSB.
meas tran q3 integ i(vc3) from=0 to=40n
let c3_ff = -q3 * 1e15
let mean_step_fc = mean_step * 1e15
let mean_step_lsb = mean_step / (-q3) / 1.5625e-3
echo "mean step of the charge into xn less that into xp, from the same netlist, and at the input through C3"
echo "c3_ff = $&c3_ff"
echo "mean_step_fc = $&mean_step_fc"
echo "mean_step_lsb = $&mean_step_lsb"
.endc
.end
