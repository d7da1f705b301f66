Timarc power-down current with the clock stopped

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vrst rst_n 0 {vddd}

* Clock stopped low, en low, trim at 16
vclk clk 0 0
ven en 0 0
vt4 trim4 0 {vddd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* Input at mid-scale through 1 kohm
vin in_src 0 0.9
rinp in_src vinp 1k
rinn in_src vinn 1k

* Converter with the synthesized sequencer as transistors
.include build/synth/timarc_sequencer.spice
.include build/cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
.include cells/timarc.spice
xdut vinp vinn vrefp vrefn vdda 0 vddd 0 clk rst_n en
+ trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid timarc

.control
set num_threads=1
save i(vdda) i(vddd)
* Currents from a transient, since a failed operating point would leave latches undecided
tran 2n 2u
echo "pdown: transistors, MDAC core as cells.spice gives it, sequencer synthesized to kit cells"
meas tran ia avg i(vdda) from=1u to=2u
meas tran id avg i(vddd) from=1u to=2u
let analog_ua = -ia*1e6
let logic_ua = -id*1e6
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
.endc
.end
