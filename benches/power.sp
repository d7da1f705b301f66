Timarc active power over one conversion

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vrst rst_n 0 {vddd}

* Clock, enable and trim pins
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2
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

* Converter with the synthesized sequencer as transistors, outputs loaded by kit cells
.include build/synth/timarc_sequencer.spice
.include cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
.include cells/timarc.spice
xdut vinp vinn vrefp vrefn vdda 0 vddd 0 clk rst_n en
+ trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc
xload0 code0 0 0 vddd vddd load0 sky130_fd_sc_hd__buf_1
xload9 code9 0 0 vddd vddd load9 sky130_fd_sc_hd__buf_1
xloadv valid 0 0 vddd vddd loadv sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(vdda) i(vddd) i(vrefp) i(vrefn) v(vdda) v(vddd) v(valid) v(code9)
tran 1n 7u
echo "power: figures from the schematic, sequencer synthesized to kit cells"
* One conversion period of back-to-back conversions, 2.75 us to 6.75 us
meas tran ia avg i(vdda) from=2.75u to=6.75u
meas tran id avg i(vddd) from=2.75u to=6.75u
meas tran ip avg i(vrefp) from=2.75u to=6.75u
meas tran in avg i(vrefn) from=2.75u to=6.75u
meas tran va avg v(vdda) from=2.75u to=6.75u
meas tran vd avg v(vddd) from=2.75u to=6.75u
let analog_mw = -ia*va*1000
let logic_mw = -id*vd*1000
let reference_mw = -(ip*1.3 + in*0.5)*1000
let active_mw = analog_mw + logic_mw + reference_mw
echo "analog_mw = $&analog_mw"
echo "logic_mw = $&logic_mw"
echo "reference_mw = $&reference_mw"
echo "active_mw = $&active_mw"
.endc
.end
