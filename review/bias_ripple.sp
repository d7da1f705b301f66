Timarc bias with clock-rate ripple on the logic supply

* Supplies, with 50 mV peak to peak at 10 MHz on vddd from 10 us on
vdd vdda 0 {vdd}
vddd vddd 0 sin({vddd} 0.025 10meg 10u)

* Enable held high through a kit buffer on vddd
ven en_src 0 {vddd}
ren en_src en_r 1k
xen en_r 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Bias with the OTA's input diode as its load
xdut vdda 0 en pd pdb ibias timarc_bias
vsense vdda sense 0
xload ibias ibias sense sense sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Integrate with Gear, as the bias bench does
* Device bypass is off and the tolerances are tight, because the ripple's effect lies below the defaults.
.options method=gear bypass=0 reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(en) v(pdb) v(vddd) i(vsense)
tran 1n 20u 0 1n
echo "bias_ripple: figures from the schematic"

* Mean and peak-to-peak current over 19 ripple periods, without and with the ripple
* meas rounds its results to seven digits, so the mean shift is read from the deviation vector.
meas tran i_clean avg i(vsense) from=8u to=9.9u
let deviation = i(vsense) - i_clean
meas tran dev_clean avg deviation from=8u to=9.9u
meas tran dev_ripple avg deviation from=18u to=19.9u
meas tran clean_pp pp i(vsense) from=8u to=9.9u
meas tran ripple_pp pp i(vsense) from=18u to=19.9u
meas tran vddd_pp pp v(vddd) from=18u to=19.9u
meas tran pdb_pp pp v(pdb) from=18u to=19.9u
let mean_ppm = (dev_ripple - dev_clean)/i_clean*1e6
let clean_pp_ppm = clean_pp/i_clean*1e6
let ripple_pp_ppm = ripple_pp/i_clean*1e6
let vddd_pp_mv = vddd_pp*1000
let pdb_pp_uv = pdb_pp*1e6
let out_ua = i_clean*1e6
echo "bias_out_ua = $&out_ua"
echo "vddd_ripple_mv = $&vddd_pp_mv"
echo "pdb_ripple_uv = $&pdb_pp_uv"
echo "bias_ripple_mean_ppm = $&mean_ppm"
echo "bias_ripple_pp_ppm = $&ripple_pp_ppm"
echo "bias_clean_pp_ppm = $&clean_pp_ppm"
.endc
.end
