* Timarc trim search circuit: a forced zero cycled with Dk = 0

* Supplies, references through 50 ohm, bias enabled
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 1.3
vrefn vrefn_src 0 0.5
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
btemp temperature 0 V = temper
rtemp temperature 0 1meg

* Forced zero through 1 kohm
vcm in_src 0 0.9
rinp in_src vinp 1k
rinn in_src vinn 1k

* Switch gates from the bench: hold, then five cycles at Dk = 0
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=1
.include build/benches/offset_phases.spice

* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu

* Start of each transient, cmfb_ic set by benches/timarc_cm_start.spice
.param cmfb_ic=0.7
.ic v(xana.outp)=0.9 v(xana.outn)=0.9 v(xana.xcore.xota_cmfb)={cmfb_ic}

* Analog blocks with bench-driven switch gates, comparator outputs loaded as in the macro
.include benches/timarc_analog_bench.spice
