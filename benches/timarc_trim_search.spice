* Timarc trim search circuit: a forced zero cycled with Dk = 0

* Supplies and references through 50 ohm
* main_on = 0 with vdd and vddd at 0 leaves every source of this circuit at 0 V, for a deck that solves
* an operating point of something else beside it
.param main_on=1
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 {main_on*1.3}
vrefn vrefn_src 0 {main_on*0.5}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
btemp temperature 0 V = temper
rtemp temperature 0 1meg

* Forced zero through 1 kohm
vcm in_src 0 {main_on*0.9}
rinp in_src vinp 1k
rinn in_src vinn 1k

* Switch gates from the bench: hold, then five cycles at Dk = 0
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=1
.include build/benches/offset_phases.spice

* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu

* Analog blocks with bench-driven switch gates, comparator outputs loaded as in the macro
.include benches/timarc_analog_bench.spice
