* Timarc analog blocks under bench-driven switch gates

.include build/cells/timarc_mdac_core.spice
.include cells/timarc_analog.spice

* Enable held high at the logic supply's level
ven en 0 {vddd}
xana vinp vinn vrefp vrefn vdda 0 en strobe cm1 cm1b cm2 cm2b
+ g_dac4 g_dac3 g_dac2 g_dac1 g_dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out
+ high high_b low low_b timarc_analog

* Comparator outputs loaded as in the macro
xch high 0 0 vddd vddd high_load sky130_fd_sc_hd__buf_2
xchb high_b 0 0 vddd vddd high_b_load sky130_fd_sc_hd__buf_2
xcl low 0 0 vddd vddd low_load sky130_fd_sc_hd__buf_2
xclb low_b 0 0 vddd vddd low_b_load sky130_fd_sc_hd__buf_2
