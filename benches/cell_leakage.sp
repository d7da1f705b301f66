Timarc kit cell leakage, one flop state and inverter state a supply

* Supplies, one for each cell
vff1 vff1 0 {vdd}
vff2 vff2 0 {vdd}
vff3 vff3 0 {vdd}
vinv0 vinv0 0 {vdd}
vinv1 vinv1 0 {vdd}

* Inputs
* One clock pulse loads the flops that are out of reset, and the clock then rests low.
vclk clk 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
vlow low 0 0
vhigh high 0 {vdd}

* Flop in reset with D low, flops holding 1 and 0
xff1 clk low low 0 0 vff1 vff1 q1 sky130_fd_sc_hd__dfrtp_1
xff2 clk high high 0 0 vff2 vff2 q2 sky130_fd_sc_hd__dfrtp_1
xff3 clk low high 0 0 vff3 vff3 q3 sky130_fd_sc_hd__dfrtp_1

* Inverters with the input low and high
xinv0 low 0 0 vinv0 vinv0 y0 sky130_fd_sc_hd__inv_1
xinv1 high 0 0 vinv1 vinv1 y1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vff1) i(vff2) i(vff3) i(vinv0) i(vinv1) v(q2) v(q3)
* Currents from a transient, since a failed operating point would leave the flops undecided
tran 2n 2u
meas tran iff1 avg i(vff1) from=1.5u to=2u
meas tran iff2 avg i(vff2) from=1.5u to=2u
meas tran iff3 avg i(vff3) from=1.5u to=2u
meas tran iinv0 avg i(vinv0) from=1.5u to=2u
meas tran iinv1 avg i(vinv1) from=1.5u to=2u
meas tran q2_v find v(q2) at=2u
meas tran q3_v find v(q3) at=2u
let reset_flop_na = -iff1*1e9
let flop_one_na = -iff2*1e9
let flop_zero_na = -iff3*1e9
let inverter_low_na = -iinv0*1e9
let inverter_high_na = -iinv1*1e9
let flop_inverters_na = reset_flop_na + inverter_low_na + inverter_high_na
echo "q_one_v = $&q2_v"
echo "q_zero_v = $&q3_v"
echo "reset_flop_na = $&reset_flop_na"
echo "flop_one_na = $&flop_one_na"
echo "flop_zero_na = $&flop_zero_na"
echo "inverter_low_na = $&inverter_low_na"
echo "inverter_high_na = $&inverter_high_na"
echo "flop_inverters_na = $&flop_inverters_na"
.endc
.end
