OTA residual offset after storage
* The OTA is a block of the MDAC core, which signoff supplies drawn, so its schematic is read here
.include build/xschem/timarc_ota.spice

* supplies and references
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vdig vdig 0 {vdd}
Vrp vrefp 0 1.3
Vrn vrefn 0 0.5
Vmid mid 0 0.9

* bias block stand-in, 10 uA out of ibias once enabled at 100 ns
Ib ibias vssa pwl(0 0 100n 0 101n 10u)

* controls
* Power-down ends at 100 ns, the 2 us wait and one 300 ns track follow with az
* high, then the summing nodes are released and az falls 1 ns later.
Bpd pdin 0 v = v(vdig) * (time < 100n ? 1 : 0)
Rpd pdin pdr 1k
Cpd pdr 0 1p
Baz azin 0 v = v(vdig) * (time < 2.401u ? 1 : 0)
Raz azin azr 1k
Caz azr 0 1p
Btie tiein 0 v = v(vdig) * (time < 2.4u ? 1 : 0)
Rtie tiein tier 1k
Ctie tier 0 1p
Vcm1 cm1in 0 pulse(0 {vdd} 1n 1n 1n 97n 200n)
Vcm2 cm2in 0 pulse(0 {vdd} 101n 1n 1n 97n 200n)

* kit drivers
Xpd pdr vssa vssa vdig vdig pd sky130_fd_sc_hd__buf_2
Xpdb pdr vssa vssa vdig vdig pdb sky130_fd_sc_hd__inv_2
Xaz azr vssa vssa vdig vdig az sky130_fd_sc_hd__buf_2
Xazb azr vssa vssa vdig vdig azb sky130_fd_sc_hd__inv_2
Xtie tier vssa vssa vdig vdig tie sky130_fd_sc_hd__buf_2
Xcm1 cm1in vssa vssa vdig vdig cm1 sky130_fd_sc_hd__buf_2
Xcm1b cm1in vssa vssa vdig vdig cm1b sky130_fd_sc_hd__inv_2
Xcm2 cm2in vssa vssa vdig vdig cm2 sky130_fd_sc_hd__buf_2
Xcm2b cm2in vssa vssa vdig vdig cm2b sky130_fd_sc_hd__inv_2

* amplifier with 3 mV offset in series with inp
Xdut vdda vssa inpin xn outp outn ibias pd pdb az azb cm1 cm1b cm2 cm2b vrefp vrefn outp outn timarc_ota
Vos inpin xp 3m

* summing node switches to vrefn
XTp xp tie vrefn vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XTn xn tie vrefn vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* phase D network, outp side feeding back to inn
XC1p1 outp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p2 outp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p3 outp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1p4 outp xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p1 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p2 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p3 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2p4 mid xn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p1 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p2 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p3 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3p4 outp vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
Cxn xn 0 75f
Clp outp 0 40f

* phase D network, outn side feeding back to inp
XC1n1 outn xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n2 outn xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n3 outn xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC1n4 outn xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n1 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n2 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n3 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC2n4 mid xp sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n1 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n2 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n3 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
XC3n4 outn vrefn sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
Cxp xp 0 75f
Cln outn 0 40f

.control
set num_threads=1
save outp outn xp xn xdut.hp xdut.hn xdut.cmfb vdd#branch
echo "figures below come from the timarc_ota schematic"
tran 0.2n 2.6u
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let xd = v(xp) - v(xn)

* state at the end of track
meas tran out_track find outd at = 2.39u
meas tran cm_track find outcm at = 2.39u
meas tran x_track find xd at = 2.39u
meas tran supply_track avg i(vdd) from = 2.19u to = 2.39u

* summing node difference once the loop has settled
meas tran x_hold find xd at = 2.59u
meas tran out_hold find outd at = 2.59u
meas tran x_early find xd at = 2.45u

let track_mv = out_track * 1000
let cm_v = cm_track
let supply_ua = -supply_track * 1e6
echo "end of track: output difference $&track_mv mV, output common mode $&cm_v V, supply $&supply_ua uA"
let residual_offset_mv = abs(x_hold - x_track) * 1000
echo "residual_offset_mv = $&residual_offset_mv"
.endc

.end
