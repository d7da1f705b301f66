Timarc trim code at 27 C and 1.8 V for the convert bench

.include benches/timarc_trim_search.spice

.control
set num_threads=1
.include benches/timarc_trim_search_steps.spice
echo "offset16_lsb = $offset16"
echo "offset0_lsb = $offset0"
echo "trim_step_lsb = $step"
echo "trim_code = $code"
echo "search_vdd16 = $search_vdd16"
echo "search_temp16 = $search_temp16"
echo "search_vdd0 = $search_vdd0"
echo "search_temp0 = $search_temp0"
.endc
.end
