* pair, extracted by Magic
.subckt pair vdda vssa ctl in out
X0 out ctl in vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 boost out sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 out boost vdda well sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 boost out 1.2e-16
Cw1 boost well 3.4e-17
Cw2 vssa well 8.1e-16
.ends
