Timarc active power over one conversion, analog and phase driver with the sequencer RTL

* Supplies, references through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vrefp vrefp_src 0 1.3
vrefn vrefn_src 0 0.5
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
vrst rst_n 0 {vddd}

* Clock through a bench buffer on its own supply, en and trim pins
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2
ven en 0 pwl(0 0 0.5u 0 0.501u {vddd})
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* Input at +0.5 FS through 1 kohm
vinp inp_src 0 1.1
vinn inn_src 0 0.7
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Sequencer RTL alone under d_cosim
alogic [seq_clk seq_rst_n seq_en seq_cmp_high seq_cmp_low seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0]
+ [seq_l17 seq_l16 seq_l15 seq_l14 seq_l13 seq_l12 seq_l11 seq_l10 seq_l9
+ seq_l8 seq_l7 seq_l6 seq_l5 seq_l4 seq_l3 seq_l2 seq_l1 seq_l0
+ seq_cm seq_strobe seq_dac4 seq_dac3 seq_dac2 seq_dac1 seq_dac0
+ seq_code9 seq_code8 seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timarc_sequencer.vvp"]

* Converter; vddd feeds the phase driver alone, since the RTL draws nothing
.include benches/timarc_sequencer_cosim.spice
.include build/cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
.include cells/timarc.spice
xdut vinp vinn vrefp vrefn vdda 0 vddd 0 clk rst_n en
+ trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc

* The command bench writes the .ic line of the OTA's loop capacitors, named as the core's netlist names them

* The phase driver's strobe request and the comparators' SR latches hold either state with the clock
* stopped, and the operating point settles between them unless it is started in one
.ic v(xdut.xdrv.req)=0
.nodeset v(xdut.high)=0 v(xdut.high_b)={vdd} v(xdut.low)=0 v(xdut.low_b)={vdd}
.options xtrtol=7
* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu

.control
set num_threads=1
save i(vdda) i(vddd) i(vrefp) i(vrefn) v(vdda) v(vddd) v(valid)
save v(xdut.high) v(xdut.high_b) v(xdut.low) v(xdut.low_b)
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Steps of at most 5 ns between edges, as in the convert bench
tran 1n 7u 0 5n
echo "power analog part: sequencer RTL under d_cosim, MDAC core as cells.spice gives it"

* One conversion period of back-to-back conversions, 2.75 us to 6.75 us
meas tran ia avg i(vdda) from=2.75u to=6.75u
meas tran id avg i(vddd) from=2.75u to=6.75u
meas tran ip avg i(vrefp) from=2.75u to=6.75u
meas tran in avg i(vrefn) from=2.75u to=6.75u
meas tran va avg v(vdda) from=2.75u to=6.75u
meas tran vd avg v(vddd) from=2.75u to=6.75u
meas tran valid_at when v(valid)=0.8 rise=1
let analog_mw = -ia*va*1000
let driver_mw = -id*vd*1000
let reference_mw = -(ip*1.3 + in*0.5)*1000
echo "analog_mw = $&analog_mw"
echo "driver_mw = $&driver_mw"
echo "reference_mw = $&reference_mw"
.include benches/timarc_code_pins.spice

* Comparator outputs for the replay into the synthesized sequencer
wrdata decisions.txt v(xdut.high) v(xdut.high_b) v(xdut.low) v(xdut.low_b)
.endc
.end
