.subckt pair vdda vssa ctl in out
XMN out ctl in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1
Q1 out ctl in npn
.ends
