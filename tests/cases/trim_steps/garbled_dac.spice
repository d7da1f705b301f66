* Trim DAC stand-in that lost its subcircuit: only the buffers remain
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ex x vgnd a vgnd 1
.ends
