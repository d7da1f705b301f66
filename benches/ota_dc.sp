OTA DC gain over the output swing
* The OTA is a block of the MDAC core, which signoff supplies drawn, so its schematic is read here
.include build/xschem/timarc_ota.spice

* supplies and references
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vdig vdig 0 {vdd}
Vrp vrefp 0 1.3
Vrn vrefn 0 0.5

* bias block stand-in, 10 uA out of ibias
Ib ibias vssa 10u

* static controls through kit buffers: enabled, az open, cm2 closed
Vlo lo 0 0
Vhi hi 0 {vdd}
Xpd lo vssa vssa vdig vdig pd sky130_fd_sc_hd__buf_2
Xpdb hi vssa vssa vdig vdig pdb sky130_fd_sc_hd__buf_2
Xaz lo vssa vssa vdig vdig az sky130_fd_sc_hd__buf_2
Xazb hi vssa vssa vdig vdig azb sky130_fd_sc_hd__buf_2
Xcm1 lo vssa vssa vdig vdig cm1 sky130_fd_sc_hd__buf_2
Xcm1b hi vssa vssa vdig vdig cm1b sky130_fd_sc_hd__buf_2
Xcm2 hi vssa vssa vdig vdig cm2 sky130_fd_sc_hd__buf_2
Xcm2b lo vssa vssa vdig vdig cm2b sky130_fd_sc_hd__buf_2

* amplifier
Xdut vdda vssa inp inn outp outn ibias pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn outp outn timarc_ota

* phase D load less the feedback capacitor, which would close the loop at AC
XC3p1 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p2 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p3 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p4 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n1 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n2 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n3 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n4 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
Clp outp 0 40f
Cln outn 0 40f

* differential servo on the inputs
* It sets the DC differential input so that the output difference follows vt. The
* inductor opens it at AC, and the 1 F capacitor grounds its node there.
Vt vt 0 0
Bservo sv 0 v = v(vt) - (v(outp) - v(outn))
Lservo sv sd 1e9
Cservo sd 0 1
Vac ac 0 dc 0 ac 1
Bip ip 0 v = v(vrefn) + 0.5 * (v(sd) + v(ac))
Bin in 0 v = v(vrefn) - 0.5 * (v(sd) + v(ac))
Rip ip inp 1k
Rin in inn 1k

* common-mode operating point
* cm2 is held closed, so the sense and refresh capacitors act together at AC. The
* control node gets its DC through the inductor at the level where the refresh
* capacitors would move no charge (out_cm - cmfb = (vrefp + vrefn)/2 - vbn).
Bcm cm 0 v = 0.5 * (v(outp) + v(outn)) - 0.5 * (v(vrefp) + v(vrefn)) + v(xdut.vbn)
Lcm cm xdut.cmfb 1e9

* hold capacitors at their track level
* With az open the hold nodes have no DC path, so they take the 0.9 V that the
* offset storage leaves on them through inductors.
Bmid mid 0 v = 0.5 * (v(vrefp) + v(vrefn))
Lhp mid xdut.hp 1e9
Lhn mid xdut.hn 1e9

.control
set num_threads=1
echo "figures below come from the timarc_ota schematic"

* operating point at zero differential output
op
let supply_ua = -i(vdd) * 1e6
let outcm_v = 0.5 * (v(outp) + v(outn))
echo "operating point: outcm $&outcm_v V, supply $&supply_ua uA"

* sweep the differential output over +-0.4 V a side
setplot const
let steps = 17
let targets = vector(steps) * 0.1 - 0.8
let gains = vector(steps)
let k = 0
while k < steps
  let target = targets[k]
  alter vt dc = $&target
  ac lin 1 10 10
  let gain = db(abs((v(outp) - v(outn)) / (v(inp) - v(inn))))
  let gains[k] = gain
  let point = gain
  echo "output difference $&target V: gain $&point dB"
  destroy $curplot
  let k = k + 1
end

let gain_min_db = vecmin(gains)
let gain_mid_db = gains[8]
echo "gain_min_db = $&gain_min_db"
echo "gain_mid_db = $&gain_mid_db"
echo "supply_ua = $&supply_ua"
echo "outcm_v = $&outcm_v"
.endc

.end
