Timarc conversion at DC inputs with the trim code held

* The command bench sets conversions, record_x and trim_bit0 to trim_bit4, and writes plan.txt.

* Supplies, references through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 1.3
vrefn vrefn_src 0 0.5
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
vrst rst_n 0 {vddd}

* Trim pins at the held code
vt4 trim4 0 {vddd*trim_bit4}
vt3 trim3 0 {vddd*trim_bit3}
vt2 trim2 0 {vddd*trim_bit2}
vt1 trim1 0 {vddd*trim_bit1}
vt0 trim0 0 {vddd*trim_bit0}

* Bench clock, gated by the tester into the macro through a kit cell
vclk clk_free 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xgate clk_free clk_run 0 0 vddd vddd clk sky130_fd_sc_hd__and2_2

* Tester: raises en, starts the clock, selects each input from plan.txt and logs every code
atin [clk_free valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0]
+ [dclk dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt4 dt3 dt2 dt1 dt0] tester_in
.model tester_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
atout [den drun ds2 ds1 ds0 ddone] [en clk_run sel2 sel1 sel0 done] tester_out
.model tester_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* Tester and sequencer RTL in one Icarus run
alogic [dclk dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dt4 dt3 dt2 dt1 dt0
+ seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0]
+ [den drun ds2 ds1 ds0 ddone
+ seq_l17 seq_l16 seq_l15 seq_l14 seq_l13 seq_l12 seq_l11 seq_l10 seq_l9
+ seq_l8 seq_l7 seq_l6 seq_l5 seq_l4 seq_l3 seq_l2 seq_l1 seq_l0
+ seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
+ seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timarc_harness.vvp"]

* Input selected by the tester, through 1 kohm
* Selections 0 to 4 are zero and the centres of codes 15, 1008, 641 and 382 (-Vref + (code + 0.5) LSB),
* 5 and 6 are -0.95 FS and +0.95 FS.
bsel sel 0 V = (v(sel0) > {0.5*vddd} ? 1 : 0) + (v(sel1) > {0.5*vddd} ? 2 : 0) + (v(sel2) > {0.5*vddd} ? 4 : 0)
bdiff vdiff 0 V = v(sel) < 0.5 ? 0 : v(sel) < 1.5 ? -0.77578125 : v(sel) < 2.5 ? 0.77578125
+ : v(sel) < 3.5 ? 0.20234375 : v(sel) < 4.5 ? -0.20234375 : v(sel) < 5.5 ? -0.76 : 0.76
bp inp_src 0 V = 0.9 + 0.5*v(vdiff)
bn inn_src 0 V = 0.9 - 0.5*v(vdiff)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Converter, loaded by its sequencer cells
.include benches/timarc_sequencer_cosim.spice
.include build/cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
.include cells/timarc.spice
xdut vinp vinn vrefp vrefn vdda 0 vddd 0 clk rst_n en
+ trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc

* Common-mode loop and offset-storage capacitors start discharged
* The command bench writes their .ic line, because the extracted core names these nodes xota_cmfb and
* so on, and ngspice ignores an .ic on a missing node with no more than a warning.

* The phase driver's strobe request and the comparators' SR latches hold either state with the clock
* stopped, and the operating point settles between them unless it is started in one
.ic v(xdut.xdrv.req)=0
.nodeset v(xdut.high)=0 v(xdut.high_b)={vdd} v(xdut.low)=0 v(xdut.low_b)={vdd}

* XSPICE devices cut the truncation-error tolerance to 1 unless xtrtol says otherwise.
* The default of 7 of the analog devices is kept, which runs three times faster.
.options xtrtol=7
* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu
* 1 Tohm from every node to ground. Powered down, the OTA's bias nodes, the sampling plates and the
* bootstrapped cells' inner nodes are held only by subthreshold currents, and Newton needed about 36
* iterations a step there; with the shunt the same codes come about 4 times faster (doc/design_notes.md)
.options rshunt=1e12

* Run to just past the last code: the first valid comes 6.75 us in, then one every 4 us
.csparam stop_time={2.9u + 4u*conversions}
.csparam record_x={record_x}

.control
set num_threads=1
save v(done) v(xdut.xana.xp) v(xdut.xana.xn) v(xdut.g_x_tie)
* Steps of at most 5 ns between edges: the same codes as at 1 ns, in 19% less time (two conversions
* at tt). Gear integration took twice as long, with four times the rejected steps.
tran 1n $&stop_time 0 5n
echo "convert: trim code held at this corner, MDAC core as cells.spice gives it"
if record_x > 0
  wrdata summing_nodes.txt v(xdut.xana.xp) v(xdut.xana.xn) v(xdut.g_x_tie)
end

* Read done just short of the stop time, where a find at the last point falls out of range
let done_time = stop_time - 5n
meas tran done_level find v(done) at=$&done_time
.endc
.end
