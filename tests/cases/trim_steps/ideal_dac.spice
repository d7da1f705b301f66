* Ideal trim DAC and buffers for the trim_steps tests
.param w0=1 w1=2 w2=4 w3=8 w4=16

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ex x vgnd a vgnd 1
.ends

* MIM units at 2 fF/um2, as the kit's model at tt
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 {2e-15 * w * l}
.ends

.subckt timarc_trim vdda vssa vrefp vrefn xp xn tie b4 b3 b2 b1 b0
* Plate levels, vrefn on a set bit for the p side and vrefp for the n side, following the
* bits through their edges at 1.8 V
bp0 dp0 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(b0) / 1.8
bp1 dp1 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(b1) / 1.8
bp2 dp2 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(b2) / 1.8
bp3 dp3 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(b3) / 1.8
bp4 dp4 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(b4) / 1.8
bn0 dn0 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(b0) / 1.8
bn1 dn1 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(b1) / 1.8
bn2 dn2 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(b2) / 1.8
bn3 dn3 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(b3) / 1.8
bn4 dn4 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(b4) / 1.8

* Bit capacitors of 10 fF units and 10 fF bridges
cp0 tp dp0 {w0 * 10f}
cp1 tp dp1 {w1 * 10f}
cp2 tp dp2 {w2 * 10f}
cp3 tp dp3 {w3 * 10f}
cp4 tp dp4 {w4 * 10f}
cn0 tn dn0 {w0 * 10f}
cn1 tn dn1 {w1 * 10f}
cn2 tn dn2 {w2 * 10f}
cn3 tn dn3 {w3 * 10f}
cn4 tn dn4 {w4 * 10f}
cbp xp tp 10f
cbn xn tn 10f

* Reset switches, closed while tie is high
sp tp vrefn tie 0 reset
sn tn vrefn tie 0 reset
.model reset sw vt=0.9 vh=0.1 ron=1k roff=1e15
.ends
