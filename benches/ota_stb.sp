Timarc OTA stability in each feedback phase of the MDAC core

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vmid mid 0 0.9
vpd pd 0 0
vpdb pdb 0 {vddd}
vcm1 cm1 0 0
vcm1b cm1b 0 {vddd}
vcm2 cm2 0 {vddd}
vcm2b cm2b 0 0

* Static switch gates of one phase
.param stb_phase=1
.include build/benches/static_phases.spice

* MDAC core sides, the OTA and the bias, wired as in the core but for the break at the OTA outputs
.include cells/timarc_mdac_core.spice
xbias vdda 0 pd pdb ibias timarc_bias
xota vdda 0 xn xp op on ibias pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn timarc_ota
xsp vdda 0 vrefp vrefn vrefp vrefn xp lp c1a_op c1b_op c3_op
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_mdac_core_side
xsn vdda 0 vrefp vrefn vrefn vrefp xn ln c1a_on c1b_on c3_on
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out timarc_mdac_core_side

* Input switches off, as loads on the plates
vin in_src 0 0.9
xs1ap vdda 0 g_c1o_in in_src c1a_op timarc_bootswitch
xs1bp vdda 0 g_c1o_in in_src c1b_op timarc_bootswitch
xs3p vdda 0 g_c3o_in in_src c3_op timarc_bootswitch
xs1an vdda 0 g_c1o_in in_src c1a_on timarc_bootswitch
xs1bn vdda 0 g_c1o_in in_src c1b_on timarc_bootswitch
xs3n vdda 0 g_c3o_in in_src c3_on timarc_bootswitch

* Comparators as output load
vstrobe strobe 0 0
xhigh vdda 0 strobe lp ln vrefp vrefn high high_b timarc_comparator
xlow vdda 0 strobe lp ln vrefn vrefp low low_b timarc_comparator

* Loop break at the OTA output ports, voltage and current injection
vbp lp op dc 0 ac 0.5
vbn ln on dc 0 ac 0.5 180
gbp 0 op gp 0 1
gbn 0 on gn 0 1
vgp gp 0 dc 0 ac 0
vgn gn 0 dc 0 ac 0 180

* Operating point of a switched-capacitor phase
* The summing nodes sit at vrefn and the hold nodes at 0.9 V, as track leaves them, and the
* common-mode control takes the level at which the refresh capacitors move no charge.
* Each inductor opens its path at AC.
lxp vrefn xp 1e9
lxn vrefn xn 1e9
lhp mid xota.hp 1e9
lhn mid xota.hn 1e9
bcm cm 0 v = 0.5*(v(op) + v(on)) - 0.9 + v(xota.vbn)
lcm cm xota.cmfb 1e9
ccm xota.cmfb 0 1e-18

.control
set num_threads=1
echo "ota_stb: figures from the schematic, phases hold, A, B, C and D"
set pm_min = 180
set cm_min = 180
foreach phase 1 2 3 4 5
  alterparam stb_phase = $phase
  reset

  * Differential loop, voltage then current injection
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vgp[acmag] = 0
  alter @vgn[acmag] = 0
  ac dec 20 1e3 3e9
  let vtest = -(v(op) - v(on))/(v(lp) - v(ln))
  set vplot = $curplot
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @vgp[acmag] = 0.5
  alter @vgn[acmag] = 0.5
  ac dec 20 1e3 3e9
  let itest = (i(vbp) - i(vbn) + 1)/(i(vbn) - i(vbp))
  let loop = ({$vplot}.vtest*itest - 1)/({$vplot}.vtest + itest + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_ph at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "phase $phase: differential margin $&pm deg at $&ugf_mhz MHz"
  let worst = $pm_min
  if pm < worst
    set pm_min = "$&pm"
  end

  * Common-mode loop from the output common-mode impedance: T = Zopen/Zclosed - 1
  alter @vgn[acphase] = 0
  ac dec 20 1e3 3e9
  let zclosed = v(op) + v(on)
  set zplot = $curplot
  alter ccm = 1
  ac dec 20 1e3 3e9
  alter ccm = 1e-18
  alter @vgn[acphase] = 180
  let cloop = (v(op) + v(on))/{$zplot}.zclosed - 1
  let cloop_db = db(cloop)
  let cloop_ph = 180/pi*cph(cloop)
  meas ac cm_ugf when cloop_db=0
  meas ac cm_phase find cloop_ph at=cm_ugf
  let cm_pm = 180 + cm_phase
  echo "phase $phase: common-mode margin $&cm_pm deg"
  let worst = $cm_min
  if cm_pm < worst
    set cm_min = "$&cm_pm"
  end
  destroy all
end
echo "pm_min_deg = $pm_min"
echo "cm_pm_deg = $cm_min"
.endc
.end
