Timarc bias start-up and power-down

* Ramp both supplies at 1 us
* vddd then steps by 100 mV at 30 us and turns off at 40 us, and vdda turns off at 50 us and comes
* back at 55 us with vddd still off.
.param vddd_step = {vddd > 1.75 ? -0.1 : 0.1}
vdd vdda 0 pwl(0 0 1u 0 2u {vdd} 50u {vdd} 51u 0 55u 0 56u {vdd})
vddd vddd 0 pwl(0 0 1u 0 2u {vddd} 30u {vddd} 30.1u {vddd + vddd_step} 40u {vddd + vddd_step} 41u 0)

* Enable through a kit buffer on vddd, low from 10 us to 20 us
* The buffer's input stays high after vddd turns off, so that en floats through an unpowered driver.
ven en_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 20u 0 20.001u {vddd})
ren en_src en_r 1k
xen en_r 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Bias with the OTA's input diode as its load
xdut vdda 0 en pd pdb ibias timarc_bias
vsense vdda sense 0
xload ibias ibias sense sense sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated wiring to the OTA and from the pin, as the converter's top places it
cw_ibias ibias 0 20f
cw_pd pd 0 20f
cw_pdb pdb 0 20f
cw_en en 0 10f

* Integrate with Gear. The trapezoidal rule left the load's capacitive current alternating in sign from
* one step to the next, about 1% of the current for 3 us after enable at ff, 1.7 V and 85 C, which the
* settling measure read as a slow creep.
.options method=gear

.control
set num_threads=1
save v(ibias) v(en) v(pd) v(pdb) v(vddd) i(vsense) i(vdd)
tran 2n 62u
echo "bias: figures from the bias netlist that signoff supplies"

* Currents after the ramp, in power-down, after enable, after the vddd step and with vddd off
* The change against vddd is the magnitude for 100 mV.
meas tran i_ramp avg i(vsense) from=9u to=9.9u
meas tran i_off avg i(vsense) from=19u to=19.9u
meas tran i_en avg i(vsense) from=29u to=29.9u
meas tran i_step avg i(vsense) from=39u to=39.9u
meas tran vddd_en avg v(vddd) from=29u to=29.9u
meas tran vddd_moved avg v(vddd) from=39u to=39.9u
meas tran i_dead avg i(vsense) from=49u to=49.9u
meas tran i_cold avg i(vsense) from=61u to=61.9u
meas tran supply_dead avg i(vdd) from=49u to=49.9u
meas tran supply_cold avg i(vdd) from=61u to=61.9u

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
* meas rounds its results to seven digits, so the change is read from the deviation vector.
let deviation = i(vsense) - i_en
meas tran dev_en avg deviation from=29u to=29.9u
meas tran dev_step avg deviation from=39u to=39.9u
let vddd_pct = abs((dev_step - dev_en)/i_en*100*0.1/(vddd_moved - vddd_en))
let dead_ua = max(abs(i_dead), abs(i_cold))*1e6
let dead_supply_ua = max(abs(supply_dead), abs(supply_cold))*1e6
echo "settle_ramp_us = $&s_ramp"
echo "settle_en_us = $&s_en"
echo "settle_us = $&settle_us"
echo "bias_out_ua = $&out_ua"
echo "bias_off_ua = $&off_ua"
echo "bias_vddd_pct = $&vddd_pct"
echo "bias_vddd_off_ua = $&dead_ua"
echo "vdda_vddd_off_ua = $&dead_supply_ua"
.endc
.end
