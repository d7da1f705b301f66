Timarc trim step at the corner, for the real-number model

.include benches/timarc_trim_search.spice

.control
set num_threads=1
echo "model_offset: transistors, MDAC core as cells.spice gives it, at the corner's supply and temperature"

* Offset at trim 16, from five cycles at Dk = 0 that multiply it by 32
alterparam trim_bit4 = 1
reset
.include benches/timarc_cm_start.spice
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u 0 5n
let residue = v(xana.outp) - v(xana.outn)
meas tran residue16 find residue at=3.395u
let offset16_lsb = residue16/32/1.5625m
echo "offset16_lsb = $&offset16_lsb"
destroy all

* Offset at trim 0, for the step
alterparam trim_bit4 = 0
reset
.include benches/timarc_cm_start.spice
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u 0 5n
let residue = v(xana.outp) - v(xana.outn)
meas tran residue0 find residue at=3.395u
let offset0_lsb = residue0/32/1.5625m
echo "offset0_lsb = $&offset0_lsb"
.endc
.end
