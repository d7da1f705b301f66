Timarc input-referred offset, trim found at 27 C and 1.8 V

* Supplies, references and bias on
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vpd pd 0 0
vpdb pdb 0 {vddd}
btemp temperature 0 V = temper
rtemp temperature 0 1meg

* Forced zero through 1 kohm
vcm in_src 0 0.9
rinp in_src vinp 1k
rinn in_src vinn 1k

* Switch gates from the bench: hold, then five cycles at Dk = 0
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=1
.include build/benches/offset_phases.spice

* Analog blocks with bench-driven switch gates, comparator outputs loaded as in the macro
.include benches/timarc_analog_bench.spice

.control
set num_threads=1
echo "offset: figures from the schematic"
op
let corner_vdd = v(vdda)
let corner_temp = v(temperature)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"

* Offset at trim 16 and trim 0 at 27 C and 1.8 V
* Five cycles at Dk = 0 multiply the held offset by 32; 1 LSB is 1.5625 mV.
alterparam vdd = 1.8
alterparam vddd = 1.8
reset
option temp = 27
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u
let residue = v(xana.outp)-v(xana.outn)
meas tran residue16 find residue at=3.395u
let offset16 = residue16/32/1.5625m
set offset16 = "$&offset16"
destroy all
alterparam trim_bit4 = 0
reset
option temp = 27
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u
let residue = v(xana.outp)-v(xana.outn)
meas tran residue0 find residue at=3.395u
let offset0 = residue0/32/1.5625m
set offset0 = "$&offset0"
destroy all

* Trim code from the offset and the step
let offset16 = $offset16
let offset0 = $offset0
let step = (offset16 - offset0)/16
let code = floor(16 - offset16/step + 0.5)
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
let bit4 = floor(code/16)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
set code = "$&code"
set bit4 = "$&bit4"
set bit3 = "$&bit3"
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
set step = "$&step"

* Offset at the corner with the code held, and untrimmed
alterparam vdd = $corner_vdd
alterparam vddd = $corner_vdd
alterparam trim_bit4 = $bit4
alterparam trim_bit3 = $bit3
alterparam trim_bit2 = $bit2
alterparam trim_bit1 = $bit1
alterparam trim_bit0 = $bit0
reset
option temp = $corner_temp
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u
let residue = v(xana.outp)-v(xana.outn)
meas tran residue_trimmed find residue at=3.395u
let trimmed = abs(residue_trimmed/32/1.5625m)
set trimmed = "$&trimmed"
destroy all
alterparam trim_bit4 = 1
alterparam trim_bit3 = 0
alterparam trim_bit2 = 0
alterparam trim_bit1 = 0
alterparam trim_bit0 = 0
reset
option temp = $corner_temp
save v(xana.outp) v(xana.outn)
tran 0.5n 3.4u
let residue = v(xana.outp)-v(xana.outn)
meas tran residue_untrimmed find residue at=3.395u
let untrimmed = abs(residue_untrimmed/32/1.5625m)

echo "offset16_lsb = $offset16"
echo "offset0_lsb = $offset0"
echo "trim_step_lsb = $step"
echo "trim_code = $code"
echo "trimmed_lsb = $trimmed"
echo "untrimmed_lsb = $&untrimmed"
.endc
.end
