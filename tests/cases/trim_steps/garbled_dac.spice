* Trim DAC stand-in that lost its subcircuit: only the buffers remain
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ex x vgnd a vgnd 1
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 {2e-15 * w * l}
.ends
