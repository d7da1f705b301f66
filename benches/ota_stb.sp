Timarc OTA stability in every phase of the MDAC core

* Netlists of the core, input switches, comparators and bias
* Every netlist is named here, so that the deck also runs where only the core is supplied.
.include build/cells/timarc_mdac_core.spice
.include build/xschem/timarc_bootswitch.spice
.include build/xschem/timarc_comparator.spice
.include build/xschem/timarc_bias.spice

* Core in one phase, loop broken at the pins
.include benches/timarc_static_core.spice

.control
set num_threads=1
echo "ota_stb: figures from the netlists of the MDAC core, loop broken at ota_outp and ota_outn"
set failing = -1000
set pm_min = 180
set cm_min = 180
set index = 0
foreach name track hold A B C D
  alterparam stb_phase = $index
  reset
  let next = $index + 1
  set index = "$&next"
  set phase_ok = 1

  * Gate-source voltage of every closed bootstrapped switch
  op
  let vgs_floor = 0.9*v(vdda)
  let vgs_low = v(vdda)
  * Inner nets are named one by one, so that signoff can map them onto the extracted core
  if v(go1ap) > v(vdda)
    let vgs = v(xcore.xsp.xb1a.gate) - v(outp)
    echo "$name: xcore.xsp.xb1a gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go1bp) > v(vdda)
    let vgs = v(xcore.xsp.xb1b.gate) - v(outp)
    echo "$name: xcore.xsp.xb1b gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go2ap) > v(vdda)
    let vgs = v(xcore.xsp.xb2a.gate) - v(outp)
    echo "$name: xcore.xsp.xb2a gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go2bp) > v(vdda)
    let vgs = v(xcore.xsp.xb2b.gate) - v(outp)
    echo "$name: xcore.xsp.xb2b gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go3p) > v(vdda)
    let vgs = v(xcore.xsp.xb3.gate) - v(outp)
    echo "$name: xcore.xsp.xb3 gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go1an) > v(vdda)
    let vgs = v(xcore.xsn.xb1a.gate) - v(outn)
    echo "$name: xcore.xsn.xb1a gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go1bn) > v(vdda)
    let vgs = v(xcore.xsn.xb1b.gate) - v(outn)
    echo "$name: xcore.xsn.xb1b gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go2an) > v(vdda)
    let vgs = v(xcore.xsn.xb2a.gate) - v(outn)
    echo "$name: xcore.xsn.xb2a gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go2bn) > v(vdda)
    let vgs = v(xcore.xsn.xb2b.gate) - v(outn)
    echo "$name: xcore.xsn.xb2b gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  if v(go3n) > v(vdda)
    let vgs = v(xcore.xsn.xb3.gate) - v(outn)
    echo "$name: xcore.xsn.xb3 gate-source $&vgs V"
    if vgs < vgs_low
      let vgs_low = vgs
    end
  end
  foreach side p n
    foreach unit 1a 1b 3
      let closed = v(gi{$unit}{$side}) > v(vdda)
      if closed
        let vgs = v(xs{$unit}{$side}.gate) - v(in_src)
        echo "$name: xs{$unit}{$side} gate-source $&vgs V"
        if vgs < vgs_low
          let vgs_low = vgs
        end
      end
    end
  end
  if vgs_low < vgs_floor
    echo "$name: a closed bootstrapped switch is under 90% of vdda"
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
  destroy all

  * Common-mode loop, voltage then current injection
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
end
echo "pm_min_deg = $pm_min"
echo "cm_pm_deg = $cm_min"
.endc
.end
