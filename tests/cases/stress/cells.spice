* two-transistor cell for the stress reader
.subckt pair vdda vssa ctl in out
XMN out ctl in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='0.29' as='0.29' pd='2' ps='2'
XMP out boost vdda well sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='0.29' as='0.29' pd='2' ps='2'
XC1 boost out sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
Cw1 well vssa 1f
.ends
