Timarc MDAC residue gain and reference level

* Supplies, references and bias on
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vpd pd 0 0
vpdb pdb 0 {vddd}

* Five one-cycle conversions: -0.39 V and +0.39 V at Dk = 0, then 0 V at Dk = +1, 0 and -1
vdiff vdiff 0 pwl(0 0 1u 0 1.001u -0.39 1.8u -0.39 1.801u 0.39 2.6u 0.39 2.601u 0)
bp inp_src 0 V = 0.9 + 0.5*v(vdiff)
bn inn_src 0 V = 0.9 - 0.5*v(vdiff)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Switch gates from the bench, summing side first
.include build/benches/mdac_phases.spice

.include cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice
xana vinp vinn vrefp vrefn vdda 0 pd pdb strobe cm1 cm1b cm2 cm2b
+ g_dac4 g_dac3 g_dac2 g_dac1 g_dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out gb_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out gb_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out gb_c3o_out
+ high high_b low low_b timarc_analog

* Comparator outputs loaded as in the macro
xch high 0 0 vddd vddd high_load sky130_fd_sc_hd__buf_2
xchb high_b 0 0 vddd vddd high_b_load sky130_fd_sc_hd__buf_2
xcl low 0 0 vddd vddd low_load sky130_fd_sc_hd__buf_2
xclb low_b 0 0 vddd vddd low_b_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xana.outp) v(xana.outn)
tran 0.5n 5u
echo "mdac: figures from the schematic"
let residue = v(xana.outp) - v(xana.outn)
* Residue at the end of each D phase
meas tran r_low find residue at=1.795u
meas tran r_high find residue at=2.595u
meas tran r_plus find residue at=3.395u
meas tran r_zero find residue at=4.195u
meas tran r_minus find residue at=4.995u
let gain = (r_high - r_low)/0.78
let gain_error_pct = abs(gain/2 - 1)*100
let ref_level = (r_minus - r_plus)/2
let ref_level_err_pct = (ref_level/0.8 - 1)*100
let zero_residue_mv = r_zero*1000
echo "gain_error_pct = $&gain_error_pct"
echo "ref_level_v = $&ref_level"
echo "ref_level_err_pct = $&ref_level_err_pct"
echo "zero_residue_mv = $&zero_residue_mv"
.endc
.end
