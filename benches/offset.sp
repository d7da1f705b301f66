Timarc input-referred offset, trim found at 27 C and 1.8 V

.include benches/timarc_trim_search.spice

* OTA offset inside the core, in the same mismatch draw
* With servo_on = 1 the operating point holds the storage open, the hold nodes at 0.9 V and the
* common-mode control at its no-charge level, and the summing nodes take the difference that nulls
* the outputs; xp is the OTA's inverting input. With servo_on = 0 the 1e15 ohm ties do nothing.
.param servo_on=0
.param servo_r={servo_on > 0.5 ? 1 : 1e15}
bservo_x servo_x 0 v = v(xana.outp) - v(xana.outn)
bservo_xp servo_xp 0 v = v(vrefn) + 0.5*v(servo_x)
bservo_xn servo_xn 0 v = v(vrefn) - 0.5*v(servo_x)
rservo_xp servo_xp xana.xp {servo_r}
rservo_xn servo_xn xana.xn {servo_r}
bservo_mid servo_mid 0 v = 0.5*(v(vrefp) + v(vrefn))
rservo_hp servo_mid xana.xcore.xota_hp {servo_r}
rservo_hn servo_mid xana.xcore.xota_hn {servo_r}
bservo_cm servo_cm 0 v = max(0.5*(v(xana.outp) + v(xana.outn)) - 0.9 + v(xana.xcore.xota_vbn), 0)
rservo_cm servo_cm xana.xcore.xota_cmfb {servo_r}

.control
set num_threads=1
echo "offset: transistors, MDAC core as cells.spice gives it"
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
  .include benches/timarc_cm_start.spice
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
  .include benches/timarc_cm_start.spice
  save v(xana.outp) v(xana.outn)
  tran 0.5n 3.4u 0 5n
  let residue = v(xana.outp)-v(xana.outn)
  meas tran residue_trimmed find residue at=3.395u
  let trimmed = abs(residue_trimmed/32/1.5625m)
  set trimmed = "$&trimmed"
  destroy all
end

* OTA's own offset at the corner, inside the core with its storage open
alterparam servo_on = 1
alterparam vdd = $corner_vdd
alterparam vddd = $corner_vdd
reset
option temp = $corner_temp
alter vaz dc = 0
alter vazb dc = $corner_vdd
op
let ota_offset = (v(xana.xn) - v(xana.xp))*1000
let ota_out = v(xana.outp) - v(xana.outn)
let ota_input_lsb = 5*ota_offset/1.5625
echo "OTA inside the core: outputs $&ota_out V apart at the nulling input"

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
