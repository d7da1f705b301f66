* Timarc analog blocks, wired for the top and for the block benches

.subckt timarc_analog vinp vinn vrefp vrefn vdda vssa en strobe cm1 cm1b cm2 cm2b
+ g_dac4 g_dac3 g_dac2 g_dac1 g_dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out
+ high high_b low low_b

* Input switches, one for each sampling capacitor
xs1ap vdda vssa g_c1o_in vinp c1a_op timarc_bootswitch
xs1bp vdda vssa g_c1o_in vinp c1b_op timarc_bootswitch
xs3p vdda vssa g_c3o_in vinp c3_op timarc_bootswitch
xs1an vdda vssa g_c1o_in vinn c1a_on timarc_bootswitch
xs1bn vdda vssa g_c1o_in vinn c1b_on timarc_bootswitch
xs3n vdda vssa g_c3o_in vinn c3_on timarc_bootswitch

* MDAC core, its loop-break pins joined to the outputs
xcore vdda vssa vrefp vrefn ibias pd pdb az azb cm1 cm1b cm2 cm2b
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out
+ c1a_op c1b_op c3_op c1a_on c1b_on c3_on xp xn outp outn outp outn timarc_mdac_core

* Trim DAC into the summing nodes
xtrim vdda vssa vrefp vrefn xp xn g_x_tie g_dac4 g_dac3 g_dac2 g_dac1 g_dac0 timarc_trim

* Bias, with the power-down stage that takes en onto vdda
xbias vdda vssa en pd pdb ibias timarc_bias

* Estimated wiring from the bias to the OTA and from the pin, until the analog top is drawn
cw_ibias ibias vssa 20f
cw_pd pd vssa 20f
cw_pdb pdb vssa 20f
cw_en en vssa 10f

* Comparators at +Vref/4 and -Vref/4
xhigh vdda vssa strobe outp outn vrefp vrefn high high_b timarc_comparator
xlow vdda vssa strobe outp outn vrefn vrefp low low_b timarc_comparator

* Estimated wiring from the comparators to the phase driver, until the analog top is drawn
cw_high high vssa 5f
cw_high_b high_b vssa 5f
cw_low low vssa 5f
cw_low_b low_b vssa 5f
.ends
