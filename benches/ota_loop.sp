OTA loop gain with the phase D network and in track
* The OTA is a block of the MDAC core, which signoff supplies drawn, so its schematic is read here
.include build/xschem/timarc_ota.spice

* supplies and references
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vdig vdig 0 {vdd}
Vrp vrefp 0 1.3
Vrn vrefn 0 0.5
Vmid mid 0 0.9

* bias block stand-ins, 10 uA out of each ibias
Ib ibias vssa 10u
Ibt ibiast vssa 10u

* controls through kit buffers
Vlo lo 0 0
Vhi hi 0 {vdd}
Vsel sel 0 0
Bc1 c1 0 v = v(vdig) * v(sel)
Bc1b c1b 0 v = v(vdig) * (1 - v(sel))
Bc2 c2 0 v = v(vdig) * (1 - v(sel))
Bc2b c2b 0 v = v(vdig) * v(sel)
Xpd lo vssa vssa vdig vdig pd sky130_fd_sc_hd__buf_2
Xpdb hi vssa vssa vdig vdig pdb sky130_fd_sc_hd__buf_2
Xaz lo vssa vssa vdig vdig az sky130_fd_sc_hd__buf_2
Xazb hi vssa vssa vdig vdig azb sky130_fd_sc_hd__buf_2
Xcm1 c1 vssa vssa vdig vdig cm1 sky130_fd_sc_hd__buf_2
Xcm1b c1b vssa vssa vdig vdig cm1b sky130_fd_sc_hd__buf_2
Xcm2 c2 vssa vssa vdig vdig cm2 sky130_fd_sc_hd__buf_2
Xcm2b c2b vssa vssa vdig vdig cm2b sky130_fd_sc_hd__buf_2

* phase D amplifier, loop broken at the output ports
Xdut vdda vssa xp xn op on ibias pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn op on timarc_ota
Vbp lp op dc 0 ac 0.5
Vbn ln on dc 0 ac 0.5 180
* ngspice ignores an altered AC value on a current source, so each current
* injection is a transconductance driven from a voltage source.
Gbp 0 op gp 0 1
Gbn 0 on gn 0 1
Vgp gp 0 dc 0 ac 0
Vgn gn 0 dc 0 ac 0 180

* phase D network, outp side feeding back to inn
XC1p1 lp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p2 lp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p3 lp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p4 lp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p1 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p2 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p3 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p4 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p1 lp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p2 lp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p3 lp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p4 lp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
Cxn xn 0 75f
Clp lp 0 40f

* phase D network, outn side feeding back to inp
XC1n1 ln xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n2 ln xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n3 ln xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n4 ln xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n1 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n2 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n3 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n4 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n1 ln vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n2 ln vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n3 ln vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n4 ln vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
Cxp xp 0 75f
Cln ln 0 40f

* phase D operating point
* The summing nodes sit at vrefn, where the track phase left them, and the hold
* nodes at 0.9 V. The common-mode control gets the level at which the refresh
* capacitors move no charge. Each inductor opens its path at AC.
* A differential servo on the summing nodes holds the outputs at swing, 0 V or a swing end; xp is
* the amplifier's non-inverting input here.
.param swing=0
Bxd xd 0 v = v(op) - v(on) - {swing}
Bxp xp_set 0 v = v(vrefn) - 0.5 * v(xd)
Bxn xn_set 0 v = v(vrefn) + 0.5 * v(xd)
Lxp xp_set xp 1e9
Lxn xn_set xn 1e9
Lhp mid xdut.hp 1e9
Lhn mid xdut.hn 1e9
Bcm cm 0 v = 0.5 * (v(op) + v(on)) - 0.5 * (v(vrefp) + v(vrefn)) + v(xdut.vbn)
Lcm cm xdut.cmfb 1e9
Ccm xdut.cmfb 0 1e-18

* track amplifier, inputs tied to vrefn, offset storage closed
Xtrk vdda vssa ip in tp tn ibiast pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn tp tn timarc_ota
Rip vrefn ip 1k
Rin vrefn in 1k
Cip ip 0 1.575p
Cin in 0 1.575p
Ctp tp 0 40f
Ctn tn 0 40f
Bcmt cmt 0 v = 0.5 * (v(tp) + v(tn)) - 0.5 * (v(vrefp) + v(vrefn)) + v(xtrk.vbn)
Lcmt cmt xtrk.cmfb 1e9

* offset storage loop broken at the auxiliary pair gates
* The cell's own az switches are held open, and replicas of them drive replica
* hold nodes. Each hold node takes its DC from the replica through an inductor
* and its AC from the injection through a large capacitor.
XRpN tp vdig hrp vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XRpP hrp vssa tp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XRnN tn vdig hrn vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XRnP hrn vssa tn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XHp hrp vssa sky130_fd_pr__cap_mim_m3_1 W=15.44 L=15.44 MF=1 m=1
XHn hrn vssa sky130_fd_pr__cap_mim_m3_1 W=15.44 L=15.44 MF=1 m=1
Chp hrp 0 25f
Chn hrn 0 25f
Lhtp hrp xtrk.hp 1e9
Lhtn hrn xtrk.hn 1e9
Cjp xtrk.hp jp 1
Cjn xtrk.hn jn 1
Vjp jp 0 dc 0 ac 0.5
Vjn jn 0 dc 0 ac 0.5 180

* booster references of both amplifiers, driven at AC through large capacitors
* Each booster holds its node at nb1 or pb1, so the node follows the reference
* with T / (1 + T), T being the booster loop gain.
Vboostn boostn 0 dc 0 ac 0
Vboostp boostp 0 dc 0 ac 0
Cdboostn xdut.nb1 boostn 1
Cdboostp xdut.pb1 boostp 1
Ctboostn xtrk.nb1 boostn 1
Ctboostp xtrk.pb1 boostp 1

.control
set num_threads=1
echo "figures below come from the timarc_ota schematic"

* differential loop, voltage then current injection, cm2 closed
echo "differential loop in phase D"
ac dec 40 1e3 3e9
let vtest = -(v(op) - v(on)) / (v(lp) - v(ln))
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
ac dec 40 1e3 3e9
let itest = (i(vbp) - i(vbn) + 1) / (i(vbn) - i(vbp))
let loop = (ac1.vtest * itest - 1) / (ac1.vtest + itest + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_ph at = ugf
meas ac dc_loop_db find loop_db at = 1e3
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
set pm_value = "$&pm_deg"
set ugf_value = "$&ugf_mhz"
echo "differential loop: $&dc_loop_db dB at 1 kHz, crossing $&ugf_mhz MHz"

* common-mode loop, cm2 closed then cm1 closed
* The sense capacitors tap the outputs inside the cell, so a break at the ports
* misses this loop. Its gain comes from the output common-mode impedance instead,
* with the control node free and then held at AC ground: T = Zopen / Zclosed - 1.
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 0
alter vsel dc = 0
ac dec 40 1e3 3e9
let zclosed = v(op) + v(on)
set zplot = $curplot
alter ccm = 1
ac dec 40 1e3 3e9
alter ccm = 1e-18
let cloop = (v(op) + v(on)) / {$zplot}.zclosed - 1
let cloop_db = db(cloop)
let cloop_ph = 180 / pi * cph(cloop)
meas ac cm_dc_db find cloop_db at = 1e3
meas ac cm_ugf when cloop_db = 0
meas ac cm_phase find cloop_ph at = cm_ugf
let cm_pm = 180 + cm_phase
let cm_ugf_mhz = cm_ugf / 1e6
echo "common-mode loop with cm2 closed: $&cm_dc_db dB at 1 kHz, crossing $&cm_ugf_mhz MHz, margin $&cm_pm deg"
set cm_pm_cm2 = "$&cm_pm"

alter vsel dc = 1
ac dec 40 1e3 3e9
let zclosed = v(op) + v(on)
set zplot = $curplot
alter ccm = 1
ac dec 40 1e3 3e9
alter ccm = 1e-18
let cloop = (v(op) + v(on)) / {$zplot}.zclosed - 1
let cloop_db = db(cloop)
let cloop_ph = 180 / pi * cph(cloop)
meas ac cm_dc_db find cloop_db at = 1e3
meas ac cm_ugf when cloop_db = 0
meas ac cm_phase find cloop_ph at = cm_ugf
let cm_pm = 180 + cm_phase
let cm_ugf_mhz = cm_ugf / 1e6
echo "common-mode loop with cm1 closed: $&cm_dc_db dB at 1 kHz, crossing $&cm_ugf_mhz MHz, margin $&cm_pm deg"
set cm_pm_cm1 = "$&cm_pm"
alter vsel dc = 0

* offset storage loop in track
echo "offset storage loop in track"
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
ac dec 40 1e3 3e9
let azloop = -(v(hrp) - v(hrn)) / (v(xtrk.hp) - v(xtrk.hn))
let azloop_db = db(azloop)
let azloop_ph = 180 / pi * cph(azloop)
meas ac az_ugf when azloop_db = 0
meas ac az_phase find azloop_ph at = az_ugf
meas ac az_dc_db find azloop_db at = 1e3
let az_pm_deg = 180 + az_phase
let az_ugf_mhz = az_ugf / 1e6
echo "offset storage loop: $&az_dc_db dB at 1 kHz, crossing $&az_ugf_mhz MHz"

echo "pm_deg = $pm_value"
echo "ugf_mhz = $ugf_value"
let margins = vector(2)
let margins[0] = $cm_pm_cm2
let margins[1] = $cm_pm_cm1
let cm_pm_deg = vecmin(margins)
echo "cm_pm_deg = $&cm_pm_deg"
echo "az_pm_deg = $&az_pm_deg"

* booster loops in phase D and in track
echo "booster loops"
alter @vjp[acmag] = 0
alter @vjn[acmag] = 0
alter @vboostn[acmag] = 1
ac dec 40 1e3 3e9
set nplot = $curplot
alter @vboostn[acmag] = 0
alter @vboostp[acmag] = 1
ac dec 40 1e3 3e9
set pplot = $curplot
alter @vboostp[acmag] = 0
set sweeps = ( $nplot $nplot $pplot $pplot )
set references = ( nb1 nb1 pb1 pb1 )
set boost_min = 180
foreach amplifier xdut xtrk
  set index = 1
  foreach node fn fp tn tp
    setplot $sweeps[$index]
    set reference = $references[$index]
    let boost = v({$amplifier}.{$node}) / v({$amplifier}.{$reference})
    let boost = boost / (1 - boost)
    let boost_db = db(boost)
    let boost_ph = 180 / pi * cph(boost)
    let boost_ugf = -1
    let boost_phase = -1000
    meas ac boost_dc find boost_db at = 1e3
    meas ac boost_ugf when boost_db = 0
    meas ac boost_phase find boost_ph at = boost_ugf
    let boost_pm = 180 + boost_phase
    if boost_ugf < 0
      let boost_pm = -1000
    end
    let boost_mhz = boost_ugf / 1e6
    echo "booster on $amplifier $node: $&boost_dc dB at 1 kHz, crossing $&boost_mhz MHz, margin $&boost_pm deg"
    let worst = $boost_min
    if boost_pm < worst
      set boost_min = "$&boost_pm"
    end
    let next = $index + 1
    set index = "$&next"
  end
end
echo "boost_balanced_pm_deg = $boost_min"

* booster loops of the phase D amplifier at the swing ends
set boost_swing = 180
foreach swing 0.8 -0.8
  alterparam swing = $swing
  reset
  op
  let out_diff = v(op) - v(on)
  echo "phase D amplifier held at $&out_diff V"
  if abs(out_diff - $swing) > 0.01
    echo "the outputs are not at the swing end"
    set boost_swing = -1000
  end
  destroy all
  alter @vboostn[acmag] = 1
  ac dec 40 1e3 3e9
  set nplot = $curplot
  alter @vboostn[acmag] = 0
  alter @vboostp[acmag] = 1
  ac dec 40 1e3 3e9
  set pplot = $curplot
  alter @vboostp[acmag] = 0
  set sweeps = ( $nplot $nplot $pplot $pplot )
  set index = 1
  foreach node fn fp tn tp
    setplot $sweeps[$index]
    set reference = $references[$index]
    let boost = v(xdut.{$node}) / v(xdut.{$reference})
    let boost = boost / (1 - boost)
    let boost_db = db(boost)
    let boost_ph = 180 / pi * cph(boost)
    let boost_ugf = -1
    let boost_phase = -1000
    meas ac boost_dc find boost_db at = 1e3
    meas ac boost_ugf when boost_db = 0
    meas ac boost_phase find boost_ph at = boost_ugf
    let boost_pm = 180 + boost_phase
    if boost_ugf < 0
      let boost_pm = -1000
    end
    let boost_mhz = boost_ugf / 1e6
    echo "booster on xdut $node at $swing V: $&boost_dc dB at 1 kHz, crossing $&boost_mhz MHz, margin $&boost_pm deg"
    let worst = $boost_swing
    if boost_pm < worst
      set boost_swing = "$&boost_pm"
    end
    let next = $index + 1
    set index = "$&next"
  end
  destroy all
end
echo "boost_swing_pm_deg = $boost_swing"
let worst = min($boost_min, $boost_swing)
echo "boost_pm_deg = $&worst"
.endc

.end
