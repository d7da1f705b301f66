* Timarc MDAC core

* Output-side transmission gate
.subckt timarc_mdac_core_tgate a b g gb vdda vssa wn=6 wp=12
* Minimum length, pfet twice as wide for equal drive near 0.9 V
xmn a g b vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp a gb b vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* One side of the capacitor network
.subckt timarc_mdac_core_side vdda vssa vrefp vrefn ref_hi ref_lo x out c1a_o c1b_o c3_o
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_hi gb_c1a_hi g_c1a_lo gb_c1a_lo
+ g_c1b_hi gb_c1b_hi g_c1b_lo gb_c1b_lo g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out

* C1 as two halves of two 125 fF units, summing side on the capm plate
xc1a0 c1_s c1a_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc1a1 c1_s c1a_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc1b0 c1_s c1b_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc1b1 c1_s c1b_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* C2 as two halves
xc2a0 c2_s c2a_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc2a1 c2_s c2a_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc2b0 c2_s c2b_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc2b1 c2_s c2b_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* C3 as four units
xc30 c3_s c3_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc31 c3_s c3_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc32 c3_s c3_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1
xc33 c3_s c3_o sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1

* Summing-side switches at 0.5 V, nfet only
* Switches onto x are wider to keep their pole well above the loop's unity-gain frequency.
xm1r c1_s g_c1s_ref vrefn vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1x c1_s g_c1s_x x vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2r c2_s g_c2s_ref vrefn vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2x c2_s g_c2s_x x vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3r c3_s g_c3s_ref vrefn vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3x c3_s g_c3s_x x vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxt x g_x_tie vrefn vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output-side switches onto out, bootstrapped
* A transmission gate near 0.9 V reaches 19.6 kohm at ss, so each switch boots its gate to vdda above out.
xb1a vdda vssa g_c1o_out out c1a_o timarc_bootswitch_out
xb1b vdda vssa g_c1o_out out c1b_o timarc_bootswitch_out
xb2a vdda vssa g_c2o_out out c2a_o timarc_bootswitch_out
xb2b vdda vssa g_c2o_out out c2b_o timarc_bootswitch_out
xb3 vdda vssa g_c3o_out out c3_o timarc_bootswitch_out

* Reference taps of C1, ref_hi is this side's Dk = +1 level, small since the taps sit near the rails
* Both polarities are drawn on each tap so that the two sides are identical with ref_hi and ref_lo exchanged.
xt1ah c1a_o ref_hi g_c1a_hi gb_c1a_hi vdda vssa timarc_mdac_core_tgate wn=2 wp=4
xt1al c1a_o ref_lo g_c1a_lo gb_c1a_lo vdda vssa timarc_mdac_core_tgate wn=2 wp=4
xt1bh c1b_o ref_hi g_c1b_hi gb_c1b_hi vdda vssa timarc_mdac_core_tgate wn=2 wp=4
xt1bl c1b_o ref_lo g_c1b_lo gb_c1b_lo vdda vssa timarc_mdac_core_tgate wn=2 wp=4

* Taps 2:2 of C2
xt2ah c2a_o vrefp g_c2o_taps gb_c2o_taps vdda vssa timarc_mdac_core_tgate wn=2 wp=4
xt2bl c2b_o vrefn g_c2o_taps gb_c2o_taps vdda vssa timarc_mdac_core_tgate wn=2 wp=4

.ends

.subckt timarc_mdac_core vdda vssa vrefp vrefn ibias pd pdb az azb cm1 cm1b cm2 cm2b
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out
+ c1a_op c1b_op c3_op c1a_on c1b_on c3_on xp xn outp outn ota_outp ota_outn

* OTA, crossed: outp - outn follows inp - inn, so xp goes on inn for negative feedback
* Its outputs leave on ota_outp and ota_outn, and its common-mode and offset-storage loops sense outp
* and outn beyond them, so one break at those pins opens every loop.
xota vdda vssa xn xp ota_outp ota_outn ibias pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn outp outn timarc_ota

* Positive side, refp is its Dk = +1 tap
xsp vdda vssa vrefp vrefn vrefp vrefn xp outp c1a_op c1b_op c3_op
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_mdac_core_side

* Negative side, the taps exchanged
xsn vdda vssa vrefp vrefn vrefn vrefp xn outn c1a_on c1b_on c3_on
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_mdac_core_side
.ends
