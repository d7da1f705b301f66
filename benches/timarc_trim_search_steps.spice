* Timarc trim search steps, for the control block of a deck holding timarc_trim_search.spice
* They leave the corner's supply and temperature in corner_vdd and corner_temp, the offsets at trim 16
* and 0 and the step in LSB, the code found in code and bit0 to bit4, and the supply and temperature
* that each search run saw in search_vdd16, search_temp16, search_vdd0 and search_temp0.

* Read the corner from the operating point
op
let corner_vdd = v(vdda)
let corner_temp = v(temperature)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"
destroy all

* Measure the offset at trim 16 and trim 0 at 27 C and 1.8 V
* Five cycles at Dk = 0 multiply the held offset by 32; 1 LSB is 1.5625 mV.
* Steps of at most 5 ns: 1 ns and 2 ns gave the same offsets within 0.003 LSB, in half the time of 0.5 ns.
alterparam vdd = 1.8
alterparam vddd = 1.8
alterparam trim_bit4 = 1
reset
option temp = 27
.include benches/timarc_cm_start.spice
save v(xana.outp) v(xana.outn) v(vdda) v(temperature)
tran 0.5n 3.4u 0 5n
let residue = v(xana.outp)-v(xana.outn)
meas tran residue16 find residue at=3.395u
meas tran search_vdd16 find v(vdda) at=3.395u
meas tran search_temp16 find v(temperature) at=3.395u
let offset16 = residue16/32/1.5625m
set offset16 = "$&offset16"
set search_vdd16 = "$&search_vdd16"
set search_temp16 = "$&search_temp16"
destroy all
alterparam trim_bit4 = 0
reset
option temp = 27
.include benches/timarc_cm_start.spice
save v(xana.outp) v(xana.outn) v(vdda) v(temperature)
tran 0.5n 3.4u 0 5n
let residue = v(xana.outp)-v(xana.outn)
meas tran residue0 find residue at=3.395u
meas tran search_vdd0 find v(vdda) at=3.395u
meas tran search_temp0 find v(temperature) at=3.395u
let offset0 = residue0/32/1.5625m
set offset0 = "$&offset0"
set search_vdd0 = "$&search_vdd0"
set search_temp0 = "$&search_temp0"
destroy all

* Work out the code from the offset and the step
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
