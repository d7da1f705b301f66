* Timarc phase driver

* Summing-side switch drive, a latch in one cell
* The gate feeds back so that it closes only once the late blank is over, and opens as soon as the level falls.
.subckt timarc_phase_driver_sum vddd vssd level nblank_late gate
xgate gate nblank_late level vssd vssd vddd vddd gate sky130_fd_sc_hd__o21a_2
.ends

* Output-side switch drive: held closed through the early blank, closed after the late blank
.subckt timarc_phase_driver_out vddd vssd level blank_early nblank_late gate gate_b
xmid mid blank_early level vssd vssd vddd vddd mid sky130_fd_sc_hd__a21o_1
xgate gate nblank_late mid vssd vssd vddd vddd gate sky130_fd_sc_hd__o21a_2
xinv gate vssd vssd vddd vddd gate_b sky130_fd_sc_hd__inv_2
.ends

.subckt timarc_phase_driver vddd vssd clk_in strobe_en cm_clock high high_b low low_b
+ trim4 trim3 trim2 trim1 trim0
+ c1s_ref c1s_x c2s_ref c2s_x c3s_ref c3s_x x_tie store
+ c1o_in c1o_out c1a_refp c1a_refn c1b_refp c1b_refn c2o_out c2o_taps c3o_in c3o_out
+ clk strobe cm1 cm1b cm2 cm2b cmp_high cmp_low
+ dac4 dac3 dac2 dac1 dac0
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie az azb
+ g_c1o_in g_c3o_in
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out

* Clock buffer
xclk clk_in vssd vssd vddd vddd clk sky130_fd_sc_hd__clkbuf_2

* Delay the clock for the two blanking windows
* Eleven gates set the early window, eighteen the late one. Two of the eleven keep the summing side
* 0.5 ns ahead of the bootstrapped output side at ss and ff, and the last two let the synthesized
* sequencer's outputs settle inside the early blank at ss_n40C_1v60 (seq_flow).
xd1 clk vssd vssd vddd vddd d1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 d1 vssd vssd vddd vddd d2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 d2 vssd vssd vddd vddd d3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 d3 vssd vssd vddd vddd d4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 d4 vssd vssd vddd vddd d5 sky130_fd_sc_hd__dlygate4sd3_1
xd6 d5 vssd vssd vddd vddd d6 sky130_fd_sc_hd__dlygate4sd3_1
xd7 d6 vssd vssd vddd vddd d7 sky130_fd_sc_hd__dlygate4sd3_1
xd8e d7 vssd vssd vddd vddd d8e sky130_fd_sc_hd__dlygate4sd3_1
xd9e d8e vssd vssd vddd vddd d9e sky130_fd_sc_hd__dlygate4sd3_1
xd10e d9e vssd vssd vddd vddd d10e sky130_fd_sc_hd__dlygate4sd3_1
xd11e d10e vssd vssd vddd vddd clk_early sky130_fd_sc_hd__dlygate4sd3_1
xd8 clk_early vssd vssd vddd vddd d8 sky130_fd_sc_hd__dlygate4sd3_1
xd9 d8 vssd vssd vddd vddd d9 sky130_fd_sc_hd__dlygate4sd3_1
xd10 d9 vssd vssd vddd vddd d10 sky130_fd_sc_hd__dlygate4sd3_1
xd11 d10 vssd vssd vddd vddd d11 sky130_fd_sc_hd__dlygate4sd3_1
xd12 d11 vssd vssd vddd vddd d12 sky130_fd_sc_hd__dlygate4sd3_1
xd13 d12 vssd vssd vddd vddd d13 sky130_fd_sc_hd__dlygate4sd3_1
xd14 d13 vssd vssd vddd vddd clk_late sky130_fd_sc_hd__dlygate4sd3_1

* Blank from each rising clock edge to its delayed copy
xbe clk_early clk vssd vssd vddd vddd blank_early_in sky130_fd_sc_hd__and2b_1
xbl clk_late clk vssd vssd vddd vddd blank_late_in sky130_fd_sc_hd__and2b_1
xbeb blank_early_in vssd vssd vddd vddd blank_early sky130_fd_sc_hd__buf_4
xblb blank_late_in vssd vssd vddd vddd blank_late sky130_fd_sc_hd__buf_2
xbln blank_late_in vssd vssd vddd vddd nblank_late sky130_fd_sc_hd__clkinv_4

* Summing-side switches and offset storage
xs1r vddd vssd c1s_ref nblank_late g_c1s_ref timarc_phase_driver_sum
xs1x vddd vssd c1s_x nblank_late g_c1s_x timarc_phase_driver_sum
xs2r vddd vssd c2s_ref nblank_late g_c2s_ref timarc_phase_driver_sum
xs2x vddd vssd c2s_x nblank_late g_c2s_x timarc_phase_driver_sum
xs3r vddd vssd c3s_ref nblank_late g_c3s_ref timarc_phase_driver_sum
xs3x vddd vssd c3s_x nblank_late g_c3s_x timarc_phase_driver_sum
xxt vddd vssd x_tie nblank_late g_x_tie timarc_phase_driver_sum
xst vddd vssd store nblank_late az timarc_phase_driver_sum
xstb az vssd vssd vddd vddd azb sky130_fd_sc_hd__inv_2

* Output-side switches
xo1v vddd vssd c1o_in blank_early nblank_late g_c1o_in o1v_b timarc_phase_driver_out
xo3v vddd vssd c3o_in blank_early nblank_late g_c3o_in o3v_b timarc_phase_driver_out
xo1o vddd vssd c1o_out blank_early nblank_late g_c1o_out o1o_b timarc_phase_driver_out
xo1ap vddd vssd c1a_refp blank_early nblank_late g_c1a_refp gb_c1a_refp timarc_phase_driver_out
xo1an vddd vssd c1a_refn blank_early nblank_late g_c1a_refn gb_c1a_refn timarc_phase_driver_out
xo1bp vddd vssd c1b_refp blank_early nblank_late g_c1b_refp gb_c1b_refp timarc_phase_driver_out
xo1bn vddd vssd c1b_refn blank_early nblank_late g_c1b_refn gb_c1b_refn timarc_phase_driver_out
xo2o vddd vssd c2o_out blank_early nblank_late g_c2o_out o2o_b timarc_phase_driver_out
xo2t vddd vssd c2o_taps blank_early nblank_late g_c2o_taps gb_c2o_taps timarc_phase_driver_out
xo3o vddd vssd c3o_out blank_early nblank_late g_c3o_out o3o_b timarc_phase_driver_out

* Common-mode loop clocks, break before make
xcmi cm_clock vssd vssd vddd vddd cm_clock_b sky130_fd_sc_hd__inv_1
xcm1 vddd vssd cm_clock nblank_late cm1 timarc_phase_driver_sum
xcm2 vddd vssd cm_clock_b nblank_late cm2 timarc_phase_driver_sum
xcm1b cm1 vssd vssd vddd vddd cm1b sky130_fd_sc_hd__inv_1
xcm2b cm2 vssd vssd vddd vddd cm2b sky130_fd_sc_hd__inv_1

* Comparator strobe from mid-period to the end of the early blank
* Each comparator resets itself once it has decided, and the strobe's end only resets one that has not.
* strobe_en rises inside the early blank, where clk_early is still low, so the strobe is set only once
* d2 has fallen. The request is held until the next early blank, so en falling in the first half of the
* period still gives one whole strobe, and the late fall of d2 keeps the set on until the blank holds it.
xben blank_early_in vssd vssd vddd vddd nblank_early sky130_fd_sc_hd__inv_1
xreq req nblank_early strobe_en vssd vssd vddd vddd req sky130_fd_sc_hd__a21o_1
xsts d2 req vssd vssd vddd vddd strobe_set sky130_fd_sc_hd__and2b_1
xstm strobe_mid blank_early strobe_set vssd vssd vddd vddd strobe_mid sky130_fd_sc_hd__a21o_1
xstr clk_early strobe_mid vssd vssd vddd vddd strobe_in sky130_fd_sc_hd__and2b_1
xstrb strobe_in vssd vssd vddd vddd strobe sky130_fd_sc_hd__buf_4

* Trim DAC steps once x is released
xt4 trim4 blank_late vssd vssd vddd vddd dac4 sky130_fd_sc_hd__dlxtn_1
xt3 trim3 blank_late vssd vssd vddd vddd dac3 sky130_fd_sc_hd__dlxtn_1
xt2 trim2 blank_late vssd vssd vddd vddd dac2 sky130_fd_sc_hd__dlxtn_1
xt1 trim1 blank_late vssd vssd vddd vddd dac1 sky130_fd_sc_hd__dlxtn_1
xt0 trim0 blank_late vssd vssd vddd vddd dac0 sky130_fd_sc_hd__dlxtn_1

* Comparator outputs, both sides loaded alike
xch high vssd vssd vddd vddd cmp_high sky130_fd_sc_hd__buf_2
xchb high_b vssd vssd vddd vddd high_load sky130_fd_sc_hd__buf_2
xcl low vssd vssd vddd vddd cmp_low sky130_fd_sc_hd__buf_2
xclb low_b vssd vssd vddd vddd low_load sky130_fd_sc_hd__buf_2
.ends
