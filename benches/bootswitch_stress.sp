Input-side bootstrapped switch, device stress across the input range

* supplies
Vdut vdda 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vssa 0 0

* track pulses, 300 ns high every 700 ns after 0.5 us off
Vctl ctl_src 0 PULSE(0 {vdd} 0.5u 1n 1n 299n 700n 5)

* input range ends and middle, stepped 100 ns before each track, so that the switch closes
* across 0.8 V each way and opens at 0.5 V, 0.9 V and 1.3 V
Vin src 0 PWL(0 0.5 1.1u 0.5 1.101u 1.3 1.8u 1.3 1.801u 0.5 2.5u 0.5 2.501u 0.9 3.2u 0.9 3.201u 1.3 3.9u 1.3 3.901u 0.5)
R1 src in1 1k
Xb1 ctl_src vssa vssa vbuf vbuf ctl1 sky130_fd_sc_hd__buf_2
X1 vdda vssa ctl1 in1 out1 timarc_bootswitch
XL1a out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1b out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1c out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
XL1d out1 vssa sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

.options reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear

.control
set num_threads=1
save all
tran 0.1n 4.3u 0 2n

* peak of the top plate
meas tran top_max_v max v(x1.top) from=0.5u to=4.3u
echo "top_max_v = $&top_max_v"

* every pair of every device of the cell, bodies included, read from the netlists of this run
write bootswitch_nodes.raw
shell python3 $ROOT/scripts/bootswitch_stress.py bootswitch_nodes.raw run.sp cells.spice --cells timarc_bootswitch --figure timarc_bootswitch=in_stress_max_v
.endc
.end
