Timarc conversion at DC inputs

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vrst rst_n 0 {vddd}

* Bench clock, gated by the tester into the macro through a kit cell
vclk clk_free 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xgate clk_free clk_run 0 0 vddd vddd clk sky130_fd_sc_hd__and2_2

* Tester: starts the converter, searches the trim code and logs every code
atin [clk_free valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [dclk dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] tester_in
.model tester_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
atout [den drun dt4 dt3 dt2 dt1 dt0 ds2 ds1 ds0 ddone]
+ [en clk_run trim4 trim3 trim2 trim1 trim0 sel2 sel1 sel0 done] tester_out
.model tester_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* Tester and sequencer RTL in one Icarus run
alogic [dclk dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0]
+ [den drun dt4 dt3 dt2 dt1 dt0 ds2 ds1 ds0 ddone
+ seq_l17 seq_l16 seq_l15 seq_l14 seq_l13 seq_l12 seq_l11 seq_l10 seq_l9
+ seq_l8 seq_l7 seq_l6 seq_l5 seq_l4 seq_l3 seq_l2 seq_l1 seq_l0
+ seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
+ seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timarc_harness.vvp"]

* Input selected by the tester, code centres -Vref + (code + 0.5) LSB, through 1 kohm
* Selections: zero, code 15, code 1008, code 641 and code 382.
bsel sel 0 V = (v(sel0) > {0.5*vddd} ? 1 : 0) + (v(sel1) > {0.5*vddd} ? 2 : 0) + (v(sel2) > {0.5*vddd} ? 4 : 0)
bdiff vdiff 0 V = v(sel) < 0.5 ? 0 : v(sel) < 1.5 ? -0.77578125 : v(sel) < 2.5 ? 0.77578125 : v(sel) < 3.5 ? 0.20234375 : -0.20234375
bp inp_src 0 V = 0.9 + 0.5*v(vdiff)
bn inn_src 0 V = 0.9 - 0.5*v(vdiff)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Converter, loaded by its sequencer cells
.include benches/timarc_sequencer_cosim.spice
.include cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
.include cells/timarc.spice
xdut vinp vinn vrefp vrefn vdda 0 vddd 0 clk rst_n en
+ trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc

* Common-mode loop and offset-storage capacitors start discharged
.ic v(xdut.xana.xcore.xota.cmfb)=0 v(xdut.xana.xcore.xota.hp)=0 v(xdut.xana.xcore.xota.hn)=0
.ic v(xdut.xana.xcore.xota.crpa)=0 v(xdut.xana.xcore.xota.crpb)=0 v(xdut.xana.xcore.xota.crna)=0 v(xdut.xana.xcore.xota.crnb)=0

* XSPICE devices cut the truncation-error tolerance to 1 unless xtrtol says otherwise.
* The default of 7 of the analog devices is kept, which runs three times faster.
.options xtrtol=7

.control
set num_threads=1
save v(done) v(en) v(valid) v(clk) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.xp) v(xdut.xana.xn)
tran 1n 51u
echo "convert: figures from the schematic, trim searched at this corner's supply and temperature"
.endc
.end
