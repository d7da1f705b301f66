v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timarc bias} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=pdb}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {unit diode, long for matching} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {four units, K = 4} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR L=1.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=nr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
T {triode resistor, about 20 kohm with its gate on pdb at vdda} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {mirror diode} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {mirror, feeds the unit diode} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M5 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {output, twice the branch current for the OTA} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=sus}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdda}
T {cuts the start-up sense in power-down} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 lab=su}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 320 170 0 1 {name=l31 lab=sus}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 lab=vdda}
T {weak start-up sense, under 0.3 uA when running} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=su}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=vssa}
T {start-up sense pull-down} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 lab=su}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 920 200 0 1 {name=l40 lab=vssa}
T {holds start-up off in power-down} 940 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MST L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=pg}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=su}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=vssa}
T {start-up kick into the mirror} 1240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 lab=n1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 lab=vssa}
T {power-down clamp} 1540 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=pg}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=pdb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdda}
T {power-down clamp} 40 440 0 0 0.15 0.15 {}
T {Power-down stage on vdda: en at vddd levels in, pd and pdb on vdda rails out} -300 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l59 lab=pd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 1 {name=l62 lab=vssa}
T {input pull-down, L 0.5 with MEP puts the threshold at 0.68 to 0.76 V at every corner and supply} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MEP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 680 600 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 720 630 0 1 {name=l65 lab=pd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l66 lab=vdda}
T {input pull-up, L 0.5 leaks under 10 pA with en at 1.7 V and vdda at 1.9 V (ff, 85 C)} 740 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MEK L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l67 lab=en}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l70 lab=vssa}
T {keeper, 6 to 8 uA at full gate drive, which any logic driver overrides, holds a floating en low once pd is high} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MON L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l71 lab=pdb}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l74 lab=vssa}
T {pdb pull-down, L 0.25 to cut its leakage while enabled} 2140 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MOP L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l76 lab=pd}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l77 lab=pdb}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l78 lab=vdda}
T {pdb pull-up, twice the nfet for equal edges, L 0.25 because at 0.15 it leaked 32 nA off at ff, 85 C} 2840 640 0 0 0.15 0.15 {}
