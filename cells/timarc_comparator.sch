v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with reference pair, NOR latch and self-reset} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -500 -180 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -500 -160 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} -500 -140 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -500 -120 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -500 -100 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -500 -80 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -500 -60 0 0 {name=p8 lab=q}
C {devices/opin.sym} -500 -40 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=latch_p}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {precharge latch_p in reset, L 0.25 to cut leakage at ff} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M8 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l7 lab=latch_n}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l8 lab=vdda}
T {precharge latch_n, matches M7} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l11 lab=drain_p}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l12 lab=vdda}
T {precharge drain_p so no state carries over, L 0.25 as M7} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M10 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l15 lab=drain_n}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l16 lab=vdda}
T {precharge drain_n, matches M9} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=0.3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=latch_n}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=latch_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdda}
T {latch pull-up, L 0.3 for matching, regeneration still well inside 10 ns} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=latch_p}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 lab=latch_n}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 lab=vdda}
T {latch pull-up, matches M5} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=latch_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=latch_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=drain_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vssa}
T {latch pull-down, L 0.3 for matching, its offset is divided only by the pair gain} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.3 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=latch_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=latch_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=drain_n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=vssa}
T {latch pull-down, matches M3} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=drain_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vssa}
T {main pair, five fingers of M11, the fifth corrects the reference pair running above square law with refn near Vt} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=drain_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vssa}
T {main pair, matches M1} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=drain_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=refp}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=vssa}
T {reference pair, one finger of M1, L 0.4 as M1 so the ratio holds} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M12 L=0.4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l45 lab=drain_p}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 lab=refn}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l48 lab=vssa}
T {reference pair, matches M11, crossed so it subtracts} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M13 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 580 400 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 620 430 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 620 400 0 1 {name=l52 lab=vssa}
T {tail switch, wide so tail falls fast at the strobe} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M14 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l54 lab=latch_p}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l55 lab=set}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l56 lab=vdda}
T {inverter pull-up, sets q as latch_p falls, L 0.25 to cut leakage} 2660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M15 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l57 lab=set}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l58 lab=latch_p}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l60 lab=vssa}
T {inverter pull-down, small to load latch_p lightly} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l62 lab=latch_n}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l63 lab=reset}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l64 lab=vdda}
T {inverter pull-up, mirror of M14} 3260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M17 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l65 lab=reset}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l66 lab=latch_n}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l68 lab=vssa}
T {inverter pull-down, mirror of M15} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -400 0 0 {name=M18 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l71 lab=stack_q}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l72 lab=vdda}
T {NOR series pull-up, twice the width for the stack, L 0.25 to cut leakage} 3860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=M19 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l73 lab=stack_q}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l76 lab=vdda}
T {NOR series pull-up, drives one buf_2 input} 3860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=M20 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l80 lab=vssa}
T {NOR pull-down, reset input} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=M21 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l84 lab=vssa}
T {NOR pull-down, feedback input} 4460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -400 0 0 {name=M22 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -430 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 4980 -400 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=l87 lab=stack_qb}
C {devices/lab_pin.sym} 5020 -400 0 1 {name=l88 lab=vdda}
T {NOR series pull-up, mirror of M18} 5060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -200 0 0 {name=M23 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l89 lab=stack_qb}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 5020 -170 0 1 {name=l91 lab=qb}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l92 lab=vdda}
T {NOR series pull-up, mirror of M19} 5060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=M24 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l96 lab=vssa}
T {NOR pull-down, set input} 5060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M25 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l100 lab=vssa}
T {NOR pull-down, mirror of M21} 5660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M26 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l111 lab=captured_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l112 lab=set}
C {devices/lab_pin.sym} 20 830 0 1 {name=l113 lab=stack_set}
C {devices/lab_pin.sym} 20 800 0 1 {name=l114 lab=vssa}
T {decision check: set with q, L 0.25 to cut leakage} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M27 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l115 lab=stack_set}
C {devices/lab_pin.sym} 580 800 0 0 {name=l116 lab=q}
C {devices/lab_pin.sym} 620 830 0 1 {name=l117 lab=vssa}
C {devices/lab_pin.sym} 620 800 0 1 {name=l118 lab=vssa}
T {decision check, series with M26} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M28 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l119 lab=captured_b}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l120 lab=reset}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l121 lab=stack_reset}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l122 lab=vssa}
T {decision check: reset with qb, mirror of M26} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M29 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l123 lab=stack_reset}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l124 lab=qb}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l125 lab=vssa}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l126 lab=vssa}
T {decision check, mirror of M27} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M30 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l128 lab=set}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l129 lab=stack_check}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l130 lab=vdda}
T {decision check pull-up, set or q low} 2460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M31 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l132 lab=q}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l133 lab=stack_check}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l134 lab=vdda}
T {decision check pull-up, parallel to M30} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=M32 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l135 lab=stack_check}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l136 lab=reset}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l137 lab=captured_b}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l138 lab=vdda}
T {decision check pull-up, reset or qb low} 3660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=M33 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l139 lab=stack_check}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l140 lab=qb}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l141 lab=captured_b}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l142 lab=vdda}
T {decision check pull-up, parallel to M32} 4260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=M34 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 770 0 1 {name=l143 lab=captured}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l144 lab=captured_b}
C {devices/lab_pin.sym} 4820 830 0 1 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 4820 800 0 1 {name=l146 lab=vssa}
T {captured, inverter pull-down} 4860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 800 0 0 {name=M35 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 770 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 5380 800 0 0 {name=l148 lab=captured_b}
C {devices/lab_pin.sym} 5420 830 0 1 {name=l149 lab=captured}
C {devices/lab_pin.sym} 5420 800 0 1 {name=l150 lab=vdda}
T {captured, inverter pull-up} 5460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 800 0 0 {name=M36 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 770 0 1 {name=l151 lab=done_b}
C {devices/lab_pin.sym} 5980 800 0 0 {name=l152 lab=strobe}
C {devices/lab_pin.sym} 6020 830 0 1 {name=l153 lab=stack_done}
C {devices/lab_pin.sym} 6020 800 0 1 {name=l154 lab=vssa}
T {done latch: set while the strobe is high} 6060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 800 0 0 {name=M37 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 770 0 1 {name=l155 lab=stack_done}
C {devices/lab_pin.sym} 6580 800 0 0 {name=l156 lab=captured}
C {devices/lab_pin.sym} 6620 830 0 1 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 6620 800 0 1 {name=l158 lab=vssa}
T {done latch set input} 6660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M38 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l159 lab=stack_done}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l160 lab=done}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l162 lab=vssa}
T {done latch feedback, holds until the strobe falls} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M39 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l164 lab=strobe}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l165 lab=done_b}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l166 lab=vdda}
T {done latch clears when the strobe falls} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M40 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l168 lab=captured}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l169 lab=stack_hold}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l170 lab=vdda}
T {done latch pull-up, series} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M41 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l171 lab=stack_hold}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l172 lab=done}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l173 lab=done_b}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l174 lab=vdda}
T {done latch pull-up, series with M40} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M42 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l175 lab=done}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l176 lab=done_b}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l177 lab=vssa}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l178 lab=vssa}
T {done, inverter pull-down} 2460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=M43 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l180 lab=done_b}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l181 lab=done}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l182 lab=vdda}
T {done, inverter pull-up} 3060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=M44 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l183 lab=clk_b}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l184 lab=strobe}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l185 lab=stack_clk}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l186 lab=vssa}
T {clock gate: strobe and not done} 3660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1200 0 0 {name=M45 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l187 lab=stack_clk}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l188 lab=done_b}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l189 lab=vssa}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l190 lab=vssa}
T {clock gate, series with M44} 4260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=M46 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1170 0 1 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l192 lab=strobe}
C {devices/lab_pin.sym} 4820 1230 0 1 {name=l193 lab=clk_b}
C {devices/lab_pin.sym} 4820 1200 0 1 {name=l194 lab=vdda}
T {clock gate pull-up} 4860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1200 0 0 {name=M47 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 1170 0 1 {name=l195 lab=vdda}
C {devices/lab_pin.sym} 5380 1200 0 0 {name=l196 lab=done_b}
C {devices/lab_pin.sym} 5420 1230 0 1 {name=l197 lab=clk_b}
C {devices/lab_pin.sym} 5420 1200 0 1 {name=l198 lab=vdda}
T {clock gate pull-up, parallel to M46} 5460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1200 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 1170 0 1 {name=l199 lab=clk}
C {devices/lab_pin.sym} 5980 1200 0 0 {name=l200 lab=clk_b}
C {devices/lab_pin.sym} 6020 1230 0 1 {name=l201 lab=vssa}
C {devices/lab_pin.sym} 6020 1200 0 1 {name=l202 lab=vssa}
T {clock driver pull-down, ends the evaluation} 6060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 1200 0 0 {name=M49 L=0.25 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 1170 0 1 {name=l203 lab=vdda}
C {devices/lab_pin.sym} 6580 1200 0 0 {name=l204 lab=clk_b}
C {devices/lab_pin.sym} 6620 1230 0 1 {name=l205 lab=clk}
C {devices/lab_pin.sym} 6620 1200 0 1 {name=l206 lab=vdda}
T {clock driver pull-up, turns the tail on, L 0.25 as it leaks in power-down} 6660 1190 0 0 0.2 0.2 {}
