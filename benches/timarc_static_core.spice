* Timarc MDAC core held in one phase at its operating point, with its input switches, comparators and bias
* The deck that includes this file names the netlists of the core, bootstrapped switch, comparator and bias.

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vmid mid 0 0.9
ven en 0 {vddd}
vcm1 cm1 0 0
vcm1b cm1b 0 {vddd}
vcm2 cm2 0 {vddd}
vcm2b cm2b 0 0

* Static switch gates of one phase
.param stb_phase=1
.include build/benches/static_phases.spice

* Core with its loop-break pins left apart
xcore vdda 0 vrefp vrefn ibias pd pdb az azb cm1 cm1b cm2 cm2b
+ g_c1s_ref g_c1s_x g_c2s_ref g_c2s_x g_c3s_ref g_c3s_x g_x_tie
+ g_c1o_out g_c1a_refp gb_c1a_refp g_c1a_refn gb_c1a_refn
+ g_c1b_refp gb_c1b_refp g_c1b_refn gb_c1b_refn g_c2o_out
+ g_c2o_taps gb_c2o_taps g_c3o_out
+ c1a_op c1b_op c3_op c1a_on c1b_on c3_on xp xn outp outn op on timarc_mdac_core
xbias vdda 0 en pd pdb ibias timarc_bias

* Input switches on the plates
vin in_src 0 0.9
xs1ap vdda 0 g_c1o_in in_src c1a_op timarc_bootswitch
xs1bp vdda 0 g_c1o_in in_src c1b_op timarc_bootswitch
xs3p vdda 0 g_c3o_in in_src c3_op timarc_bootswitch
xs1an vdda 0 g_c1o_in in_src c1a_on timarc_bootswitch
xs1bn vdda 0 g_c1o_in in_src c1b_on timarc_bootswitch
xs3n vdda 0 g_c3o_in in_src c3_on timarc_bootswitch

* Comparators in reset as output load
vstrobe strobe 0 0
xhigh vdda 0 strobe outp outn vrefp vrefn high high_b timarc_comparator
xlow vdda 0 strobe outp outn vrefn vrefp low low_b timarc_comparator
* Their SR latches hold either state in reset, so the operating point is steered to one
.nodeset v(high)=0 v(high_b)={vdd} v(low)=0 v(low_b)={vdd}

* Loop break at the pins, voltage and current injection
vbp outp op dc 0 ac 0
vbn outn on dc 0 ac 0
gbp 0 op gp 0 1
gbn 0 on gn 0 1
vgp gp 0 dc 0 ac 0
vgn gn 0 dc 0 ac 0

* Operating point of a switched-capacitor phase
* The summing nodes sit at vrefn and the hold nodes at 0.9 V, as track leaves them, and the
* common-mode control takes the level at which the refresh capacitors move no charge.
* Each inductor opens its path at AC. They are 1e15 H because the boosted output's common-mode
* pole lies below 1 kHz, where 1e9 H would still act. The common-mode control is kept above
* ground, since a negative cmfb would pull vbn down through the refresh switch and turn off the
* folding sinks at the operating point.
* lbig is lowered for a short transient, where 1e15 H makes the first step fail; 1 H still carries
* under 0.1 uA of change in 60 ns.
.param lbig=1e15

* The differential servo holds the outputs at swing (0 V, or a swing end), as the charge on the
* capacitors would; its 1 V/V on x against the OTA's gain leaves the outputs within 0.01% of it.
.param swing=0
bxd xd 0 v = v(op) - v(on) - {swing}
bxp xp_set 0 v = v(vrefn) + 0.5*v(xd)
bxn xn_set 0 v = v(vrefn) - 0.5*v(xd)
lxp xp_set xp {lbig}
lxn xn_set xn {lbig}
lhp mid xcore.xota.hp {lbig}
lhn mid xcore.xota.hn {lbig}
bcm cm 0 v = max(0.5*(v(op) + v(on)) - 0.9 + v(xcore.xota.vbn), 0)
lcm cm xcore.xota.cmfb {lbig}

* Boosted gates of the closed bootstrapped switches
* At DC a boot capacitor holds no charge and leakage parks the gate, so each closed switch's gate is
* set to its source plus the gate-source voltage that the cell reached in a transient of this deck
* (vgs_NAME, set by the deck's control block; vdda until then).
.param boot_on = {0.5*vddd}
.param boot_close = 10n
.param vgs_o1ap={vdd} vgs_o1bp={vdd} vgs_o2ap={vdd} vgs_o2bp={vdd} vgs_o3p={vdd}
.param vgs_o1an={vdd} vgs_o1bn={vdd} vgs_o2an={vdd} vgs_o2bn={vdd} vgs_o3n={vdd}
.param vgs_i1ap={vdd} vgs_i1bp={vdd} vgs_i3p={vdd} vgs_i1an={vdd} vgs_i1bn={vdd} vgs_i3n={vdd}
bgo1ap go1ap 0 v = v(g_c1o_out) > {boot_on} ? v(outp) + {vgs_o1ap} : 0
bgo1bp go1bp 0 v = v(g_c1o_out) > {boot_on} ? v(outp) + {vgs_o1bp} : 0
bgo2ap go2ap 0 v = v(g_c2o_out) > {boot_on} ? v(outp) + {vgs_o2ap} : 0
bgo2bp go2bp 0 v = v(g_c2o_out) > {boot_on} ? v(outp) + {vgs_o2bp} : 0
bgo3p go3p 0 v = v(g_c3o_out) > {boot_on} ? v(outp) + {vgs_o3p} : 0
bgo1an go1an 0 v = v(g_c1o_out) > {boot_on} ? v(outn) + {vgs_o1an} : 0
bgo1bn go1bn 0 v = v(g_c1o_out) > {boot_on} ? v(outn) + {vgs_o1bn} : 0
bgo2an go2an 0 v = v(g_c2o_out) > {boot_on} ? v(outn) + {vgs_o2an} : 0
bgo2bn go2bn 0 v = v(g_c2o_out) > {boot_on} ? v(outn) + {vgs_o2bn} : 0
bgo3n go3n 0 v = v(g_c3o_out) > {boot_on} ? v(outn) + {vgs_o3n} : 0
bgi1ap gi1ap 0 v = v(g_c1o_in) > {boot_on} ? v(in_src) + {vgs_i1ap} : 0
bgi1bp gi1bp 0 v = v(g_c1o_in) > {boot_on} ? v(in_src) + {vgs_i1bp} : 0
bgi3p gi3p 0 v = v(g_c3o_in) > {boot_on} ? v(in_src) + {vgs_i3p} : 0
bgi1an gi1an 0 v = v(g_c1o_in) > {boot_on} ? v(in_src) + {vgs_i1an} : 0
bgi1bn gi1bn 0 v = v(g_c1o_in) > {boot_on} ? v(in_src) + {vgs_i1bn} : 0
bgi3n gi3n 0 v = v(g_c3o_in) > {boot_on} ? v(in_src) + {vgs_i3n} : 0
lgo1ap go1ap xcore.xsp.xb1a.gate {lbig}
lgo1bp go1bp xcore.xsp.xb1b.gate {lbig}
lgo2ap go2ap xcore.xsp.xb2a.gate {lbig}
lgo2bp go2bp xcore.xsp.xb2b.gate {lbig}
lgo3p go3p xcore.xsp.xb3.gate {lbig}
lgo1an go1an xcore.xsn.xb1a.gate {lbig}
lgo1bn go1bn xcore.xsn.xb1b.gate {lbig}
lgo2an go2an xcore.xsn.xb2a.gate {lbig}
lgo2bn go2bn xcore.xsn.xb2b.gate {lbig}
lgo3n go3n xcore.xsn.xb3.gate {lbig}
lgi1ap gi1ap xs1ap.gate {lbig}
lgi1bp gi1bp xs1bp.gate {lbig}
lgi3p gi3p xs3p.gate {lbig}
lgi1an gi1an xs1an.gate {lbig}
lgi1bn gi1bn xs1bn.gate {lbig}
lgi3n gi3n xs3n.gate {lbig}

