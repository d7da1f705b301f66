Timarc OTA stability in every phase of the MDAC core

* Netlists of the core, input switches, comparators and bias
* Every netlist is named here, so that the deck also runs where only the core is supplied.
.include build/cells/timarc_mdac_core.spice
.include build/xschem/timarc_bootswitch.spice
.include build/xschem/timarc_comparator.spice
.include build/xschem/timarc_bias.spice

* Core in one phase, loop broken at the pins
.include benches/timarc_static_core.spice

* swing_ends = 0 reads the balanced point alone
.param swing_ends=1
vswing_ends swing_ends_flag 0 {swing_ends}

.control
set num_threads=1
echo "ota_stb: figures from the netlists of the MDAC core, loop broken at ota_outp and ota_outn"
echo "each closed bootstrapped switch's gate is set from the gate-source voltage that it reached in a transient"
set failing = -1000
set pm_min = 180
set pm_swing = 180
set cm_min = 180

* Every phase at the balanced point, and every feedback phase at both swing ends
set names = ( track hold A B C D hold A B C D hold A B C D )
set phases = ( 0 1 2 3 4 5 1 2 3 4 5 1 2 3 4 5 )
set swings = ( 0 0 0 0 0 0 0.8 0.8 0.8 0.8 0.8 -0.8 -0.8 -0.8 -0.8 -0.8 )
set ends = ( "" "" "" "" "" "" _plus _plus _plus _plus _plus _minus _minus _minus _minus _minus )
op
let cases = 6 + 10*(v(swing_ends_flag) gt 0.5)
set cases = "$&cases"
destroy all
set case = 1
while $case <= $cases
  set name = "$names[$case]$ends[$case]"
  alterparam stb_phase = $phases[$case]
  alterparam swing = $swings[$case]
  alterparam lbig = 1
  reset
  set phase_ok = 1

  * Close the bootstrapped switches in a transient and read each closed switch's gate-source voltage
  save v(vdda) v(vddd) v(outp) v(outn) v(in_src) v(g_c1o_out) v(g_c2o_out) v(g_c3o_out) v(g_c1o_in) v(g_c3o_in)
  + v(xcore.xsp.xb1a.gate) v(xcore.xsp.xb1b.gate) v(xcore.xsp.xb2a.gate) v(xcore.xsp.xb2b.gate) v(xcore.xsp.xb3.gate)
  + v(xcore.xsn.xb1a.gate) v(xcore.xsn.xb1b.gate) v(xcore.xsn.xb2a.gate) v(xcore.xsn.xb2b.gate) v(xcore.xsn.xb3.gate)
  + v(xs1ap.gate) v(xs1bp.gate) v(xs3p.gate) v(xs1an.gate) v(xs1bn.gate) v(xs3n.gate)
  tran 0.1n 60n 0 1n
  let last = length(v(outp)) - 1
  let boot_on = 0.5*v(vddd)[last]
  let vgs_floor = 0.9*v(vdda)[last]
  let vgs_low = v(vdda)[last]
  * Inner nets of the core are named one by one, so that signoff can map them onto the extracted core
  if v(g_c1o_out)[last] > boot_on
    let vgs = v(xcore.xsp.xb1a.gate)[last] - v(outp)[last]
    echo "$name: xcore.xsp.xb1a gate-source $&vgs V"
    alterparam vgs_o1ap = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_out)[last] > boot_on
    let vgs = v(xcore.xsp.xb1b.gate)[last] - v(outp)[last]
    echo "$name: xcore.xsp.xb1b gate-source $&vgs V"
    alterparam vgs_o1bp = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c2o_out)[last] > boot_on
    let vgs = v(xcore.xsp.xb2a.gate)[last] - v(outp)[last]
    echo "$name: xcore.xsp.xb2a gate-source $&vgs V"
    alterparam vgs_o2ap = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c2o_out)[last] > boot_on
    let vgs = v(xcore.xsp.xb2b.gate)[last] - v(outp)[last]
    echo "$name: xcore.xsp.xb2b gate-source $&vgs V"
    alterparam vgs_o2bp = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c3o_out)[last] > boot_on
    let vgs = v(xcore.xsp.xb3.gate)[last] - v(outp)[last]
    echo "$name: xcore.xsp.xb3 gate-source $&vgs V"
    alterparam vgs_o3p = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_out)[last] > boot_on
    let vgs = v(xcore.xsn.xb1a.gate)[last] - v(outn)[last]
    echo "$name: xcore.xsn.xb1a gate-source $&vgs V"
    alterparam vgs_o1an = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_out)[last] > boot_on
    let vgs = v(xcore.xsn.xb1b.gate)[last] - v(outn)[last]
    echo "$name: xcore.xsn.xb1b gate-source $&vgs V"
    alterparam vgs_o1bn = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c2o_out)[last] > boot_on
    let vgs = v(xcore.xsn.xb2a.gate)[last] - v(outn)[last]
    echo "$name: xcore.xsn.xb2a gate-source $&vgs V"
    alterparam vgs_o2an = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c2o_out)[last] > boot_on
    let vgs = v(xcore.xsn.xb2b.gate)[last] - v(outn)[last]
    echo "$name: xcore.xsn.xb2b gate-source $&vgs V"
    alterparam vgs_o2bn = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c3o_out)[last] > boot_on
    let vgs = v(xcore.xsn.xb3.gate)[last] - v(outn)[last]
    echo "$name: xcore.xsn.xb3 gate-source $&vgs V"
    alterparam vgs_o3n = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_in)[last] > boot_on
    let vgs = v(xs1ap.gate)[last] - v(in_src)[last]
    echo "$name: xs1ap gate-source $&vgs V"
    alterparam vgs_i1ap = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_in)[last] > boot_on
    let vgs = v(xs1bp.gate)[last] - v(in_src)[last]
    echo "$name: xs1bp gate-source $&vgs V"
    alterparam vgs_i1bp = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c3o_in)[last] > boot_on
    let vgs = v(xs3p.gate)[last] - v(in_src)[last]
    echo "$name: xs3p gate-source $&vgs V"
    alterparam vgs_i3p = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_in)[last] > boot_on
    let vgs = v(xs1an.gate)[last] - v(in_src)[last]
    echo "$name: xs1an gate-source $&vgs V"
    alterparam vgs_i1an = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c1o_in)[last] > boot_on
    let vgs = v(xs1bn.gate)[last] - v(in_src)[last]
    echo "$name: xs1bn gate-source $&vgs V"
    alterparam vgs_i1bn = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if v(g_c3o_in)[last] > boot_on
    let vgs = v(xs3n.gate)[last] - v(in_src)[last]
    echo "$name: xs3n gate-source $&vgs V"
    alterparam vgs_i3n = $&vgs
    let vgs_low = min(vgs_low, vgs)
  end
  if vgs_low < vgs_floor
    echo "$name: a closed bootstrapped switch is under 90% of vdda"
    set phase_ok = 0
  end
  destroy all
  alterparam lbig = 1e15
  reset

  * Output difference at the operating point
  op
  let out_diff = v(outp) - v(outn)
  echo "$name: output difference $&out_diff V"
  if abs(out_diff - $swings[$case]) > 0.01
    echo "$name: the outputs are not at the intended difference"
    set phase_ok = 0
  end
  destroy all

  * Differential loop, voltage then current injection
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vbn[acphase] = 180
  ac dec 20 1e3 3e9
  let vtest = -(v(op) - v(on))/(v(outp) - v(outn))
  set vplot = $curplot
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @vgp[acmag] = 0.5
  alter @vgn[acmag] = 0.5
  alter @vgn[acphase] = 180
  ac dec 20 1e3 3e9
  let itest = (i(vbp) - i(vbn) + 1)/(i(vbn) - i(vbp))
  let loop = ({$vplot}.vtest*itest - 1)/({$vplot}.vtest + itest + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  let dc_ph = loop_ph[0]
  let ugf = -1
  let phase_ugf = -1000
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_ph at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "$name: differential loop $&dc_db dB at 1 kHz, margin $&pm deg at $&ugf_mhz MHz"
  if dc_db < 20
    echo "$name: differential loop gain under 20 dB at 1 kHz"
    let pm = $failing
  end
  if abs(dc_ph) > 90
    echo "$name: differential loop positive at 1 kHz"
    let pm = $failing
  end
  if ugf < 0
    let pm = $failing
  end
  if $phase_ok = 0
    let pm = $failing
  end
  echo "pm_{$name}_deg = $&pm"
  let worst = $pm_min
  if pm < worst
    set pm_min = "$&pm"
  end
  if $swings[$case] <> 0
    let worst = $pm_swing
    if pm < worst
      set pm_swing = "$&pm"
    end
  end
  destroy all

  * Common-mode loop at the balanced point, voltage then current injection
  if $swings[$case] <> 0
    alter @vgp[acmag] = 0
    alter @vgn[acmag] = 0
    let next = $case + 1
    set case = "$&next"
    continue
  end
  alter @vgp[acmag] = 0
  alter @vgn[acmag] = 0
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vbn[acphase] = 0
  ac dec 20 1e3 3e9
  let vtest = -(v(op) + v(on))/(v(outp) + v(outn))
  set vplot = $curplot
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @vgp[acmag] = 0.5
  alter @vgn[acmag] = 0.5
  alter @vgn[acphase] = 0
  ac dec 20 1e3 3e9
  let itest = -(i(vbp) + i(vbn) + 1)/(i(vbp) + i(vbn))
  let cloop = ({$vplot}.vtest*itest - 1)/({$vplot}.vtest + itest + 2)
  let cloop_db = db(cloop)
  let cloop_ph = 180/pi*cph(cloop)
  let cm_dc_db = cloop_db[0]
  let cm_dc_ph = cloop_ph[0]
  let cm_ugf = -1
  let cm_phase = -1000
  meas ac cm_ugf when cloop_db=0 fall=1
  meas ac cm_phase find cloop_ph at=cm_ugf
  let cm_pm = 180 + cm_phase
  let cm_ugf_mhz = cm_ugf/1e6
  echo "$name: common-mode loop $&cm_dc_db dB at 1 kHz, margin $&cm_pm deg at $&cm_ugf_mhz MHz"
  if cm_dc_db < 20
    echo "$name: common-mode loop gain under 20 dB at 1 kHz"
    let cm_pm = $failing
  end
  if abs(cm_dc_ph) > 90
    echo "$name: common-mode loop positive at 1 kHz"
    let cm_pm = $failing
  end
  if cm_ugf < 0
    let cm_pm = $failing
  end
  if $phase_ok = 0
    let cm_pm = $failing
  end
  echo "cm_pm_{$name}_deg = $&cm_pm"
  let worst = $cm_min
  if cm_pm < worst
    set cm_min = "$&cm_pm"
  end
  alter @vgp[acmag] = 0
  alter @vgn[acmag] = 0
  destroy all
  let next = $case + 1
  set case = "$&next"
end
echo "pm_min_deg = $pm_min"
if $cases > 6
  echo "pm_swing_deg = $pm_swing"
end
echo "cm_pm_deg = $cm_min"
.endc
.end
