Plain transmission gate on-resistance across the output swing

* supplies
Vdd vdda 0 {vdd}
Vss vssa 0 0

* gate drive from kit buffers, nfet gate high and pfet gate low
Xbn vdda vssa vssa vdda vdda gate_n sky130_fd_sc_hd__buf_2
Xbp vssa vssa vssa vdda vdda gate_p sky130_fd_sc_hd__buf_2

* gate under test, node forced on one side and 10 uA drawn from the other
Vnode node 0 0.9
XMN node gate_n far vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMP node gate_p far vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
Itest far vssa 10u

.control
set num_threads=1
dc Vnode 0.5 1.3 0.01
echo "figures from the schematic-level transmission gate of the side study"
let ron = (v(node) - v(far)) / 10e-6
meas dc tg_ron_max_ohm max ron from=0.9 to=1.1
meas dc tg_ron_wide_max_ohm max ron from=0.5 to=1.3
meas dc tg_ron_min_ohm min ron from=0.5 to=1.3
echo "tg_ron_max_ohm = $&tg_ron_max_ohm"
echo "tg_ron_wide_max_ohm = $&tg_ron_wide_max_ohm"
echo "tg_ron_min_ohm = $&tg_ron_min_ohm"
.endc
.end
