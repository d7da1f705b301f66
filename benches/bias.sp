Timarc bias start-up

* Supplies: ramp at 1 us, en high throughout
vdd vdda 0 pwl(0 0 1u 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* Enable through kit cells, low until 1.5 us in the second run
ven en_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 20u 0 20.001u {vddd})
ren en_src en_r 1k
xenb en_r 0 0 vddd vddd en_b sky130_fd_sc_hd__inv_2
xpd en_b 0 0 vddd vddd pdb sky130_fd_sc_hd__inv_2
xpdi pdb 0 0 vddd vddd pd sky130_fd_sc_hd__inv_2

* Bias with the OTA's input diode as its load
xdut vdda 0 pd pdb ibias timarc_bias
vsense vdda sense 0
xload ibias ibias sense sense sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(ibias) i(vsense) i(vdd)
tran 2n 30u
echo "bias: figures from the schematic"
meas tran i_ramp avg i(vsense) from=9u to=9.9u
meas tran i_en avg i(vsense) from=29u to=29.9u
meas tran i_off avg i(vsense) from=19u to=19.9u
* Take the last time the current lies outside 1% of its final value
let err_ramp = abs(i(vsense) - i_ramp)/i_ramp
let err_en = abs(i(vsense) - i_en)/i_en
meas tran t_ramp when err_ramp=0.01 fall=last from=1u to=9.9u
meas tran t_en when err_en=0.01 fall=last from=20u to=29.9u
let s_ramp = (t_ramp - 1u)*1e6
let s_en = (t_en - 20u)*1e6
let settle_us = max(s_ramp, s_en)
let out_ua = i_en*1e6
let off_ua = abs(i_off)*1e6
echo "settle_ramp_us = $&s_ramp"
echo "settle_en_us = $&s_en"
echo "settle_us = $&settle_us"
echo "bias_out_ua = $&out_ua"
echo "bias_off_ua = $&off_ua"
.endc
.end
