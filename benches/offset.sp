Timarc input-referred offset, trim found at 27 C and 1.8 V

.include benches/timarc_trim_search.spice

* OTA alone for its own offset, storage open, powered only in its own run
* Its references are its own, so that its junctions load nothing while it is off. This copy is the OTA's
* schematic and draws its own mismatch, not that of the OTA inside the core, so its offset is compared
* with the converter's over the spread of the seeds and not seed by seed.
.param ota_run=0
vota_vdda ota_vdda 0 {ota_run*ota_vdd}
.param ota_vdd=1.8
vota_refp ota_vrefp 0 {ota_run*1.3}
vota_refn ota_vrefn 0 {ota_run*0.5}
iota_bias ota_ibias 0 {ota_run*10u}
xota_dc ota_vdda 0 ota_inp ota_inn ota_outp ota_outn ota_ibias 0 ota_vdda 0 ota_vdda
+ 0 ota_vdda ota_vdda 0 ota_vrefp ota_vrefn ota_outp ota_outn timarc_ota

* Differential servo: the input difference that nulls the output is the offset
bota_servo ota_servo 0 V = -(v(ota_outp) - v(ota_outn))
bota_inp ota_inp 0 V = v(ota_vrefn) + 0.5*v(ota_servo)
bota_inn ota_inn 0 V = v(ota_vrefn) - 0.5*v(ota_servo)

* Common-mode control and hold nodes at the levels the switched loops would leave
bota_cm ota_cm 0 V = 0.5*(v(ota_outp) + v(ota_outn)) - 0.5*(v(ota_vrefp) + v(ota_vrefn)) + v(xota_dc.vbn)
rota_cm ota_cm xota_dc.cmfb 1
bota_mid ota_mid 0 V = 0.5*(v(ota_vrefp) + v(ota_vrefn))
rota_hp ota_mid xota_dc.hp 1
rota_hn ota_mid xota_dc.hn 1

.control
set num_threads=1
echo "offset: transistors, MDAC core as cells.spice gives it, stand-alone OTA from its schematic"
.include benches/timarc_trim_search_steps.spice

* Offset at the corner with the code held, and untrimmed
* At 27 C and 1.8 V the search runs already hold both results for trim 16, so they are not run again.
let search_corner = 0
if abs($corner_temp - 27) < 0.01
  if abs($corner_vdd - 1.8) < 0.001
    let search_corner = 1
  end
end
let code_held = $code
if search_corner > 0
  let untrimmed = abs($offset16)
  set untrimmed = "$&untrimmed"
  echo "the corner is the search's own 27 C and 1.8 V, so the trim 16 run stands for the untrimmed one"
else
  alterparam vdd = $corner_vdd
  alterparam vddd = $corner_vdd
  alterparam trim_bit4 = 1
  alterparam trim_bit3 = 0
  alterparam trim_bit2 = 0
  alterparam trim_bit1 = 0
  alterparam trim_bit0 = 0
  reset
  option temp = $corner_temp
  save v(xana.outp) v(xana.outn)
  tran 0.5n 3.4u 0 5n
  let residue = v(xana.outp)-v(xana.outn)
  meas tran residue_untrimmed find residue at=3.395u
  let untrimmed = abs(residue_untrimmed/32/1.5625m)
  set untrimmed = "$&untrimmed"
  destroy all
end
* A held code of 16 is the untrimmed circuit, whose run at this corner is already done
if code_held = 16
  set trimmed = "$untrimmed"
  echo "the code held is 16, so the untrimmed run stands for the trimmed one"
else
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
  tran 0.5n 3.4u 0 5n
  let residue = v(xana.outp)-v(xana.outn)
  meas tran residue_trimmed find residue at=3.395u
  let trimmed = abs(residue_trimmed/32/1.5625m)
  set trimmed = "$&trimmed"
  destroy all
end

* OTA's own offset at the corner, from a DC run of the stand-alone copy
* The converter's blocks are unpowered for it: with them on, the operating point of ss sample 2 in the
* .ci/run of commit e1e51a6 took 796 s and read 59 mV; with them off it took 1.4 s and read 2.7 mV.
alterparam ota_run = 1
alterparam ota_vdd = $corner_vdd
alterparam vdd = 0
alterparam vddd = 0
alterparam main_on = 0
reset
option temp = $corner_temp
op
let ota_offset = (v(ota_outp) - v(ota_outn))*1000
let ota_cm = 0.5*(v(ota_outp) + v(ota_outn))
let ota_input_lsb = 5*ota_offset/1.5625
echo "stand-alone OTA output common mode $&ota_cm V"

echo "offset16_lsb = $offset16"
echo "offset0_lsb = $offset0"
echo "trim_step_lsb = $step"
echo "trim_code = $code"
echo "search runs at $search_vdd16 V and $search_temp16 C"
echo "trimmed_lsb = $trimmed"
echo "untrimmed_lsb = $untrimmed"
echo "ota_offset_mv = $&ota_offset"
echo "ota_offset_unstored_lsb = $&ota_input_lsb"
.endc
.end
