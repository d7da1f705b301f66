* pair, extracted with a well diode
.subckt pair vdda vssa ctl in out
X0 out ctl in vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 out boost vdda well sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
D0 vssa well sky130_fd_pr__diode_pw2nd_05v5 area=4 pj=8
Cw0 boost out 1.2e-16
.ends
