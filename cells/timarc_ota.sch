v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded cascode OTA with switched-capacitor common-mode loop and offset storage} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=pdb}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=az}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=azb}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=cm1}
C {devices/ipin.sym} -400 -60 0 0 {name=p13 lab=cm1b}
C {devices/ipin.sym} -400 -40 0 0 {name=p14 lab=cm2}
C {devices/ipin.sym} -400 -20 0 0 {name=p15 lab=cm2b}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=vrefp}
C {devices/ipin.sym} -400 20 0 0 {name=p17 lab=vrefn}
C {devices/ipin.sym} -400 40 0 0 {name=p18 lab=senp}
C {devices/ipin.sym} -400 60 0 0 {name=p19 lab=senn}
T {Bias from the 10 uA at ibias} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {diode of the 10 uA reference, 5 uA a 12 um finger, unit of the pfet mirrors} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB2 L=1.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdda}
T {10 uA into the nfet diode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vssa}
T {nfet diode, 5 uA a 4 um finger, unit of the nfet mirrors} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB4 L=1.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=vbnc}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vdda}
T {10 uA for the nfet cascode bias} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=vbnc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=vbnc}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=nb1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=vssa}
T {replica of the nfet cascode at its current density} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MB6 L=1.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=nb1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=vssa}
T {triode, sets the folding nodes near 0.25 V} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB7 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 lab=vssa}
T {10 uA for the pfet cascode bias} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MB8 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 lab=pb1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 lab=vdda}
T {replica of the pfet cascode at its current density} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MB9 L=0.85 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l35 lab=pb1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l36 lab=vdda}
T {triode, sets the top sources near 0.25 V below vdda} 60 1590 0 0 0.2 0.2 {}
T {Power-down clamps} 700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 680 0 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 720 0 0 1 {name=l40 lab=vdda}
T {pulls the pfet mirror gates to vdda} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 680 200 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 720 200 0 1 {name=l44 lab=vdda}
T {pulls the pfet cascode gates to vdda} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 680 400 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 720 430 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 720 400 0 1 {name=l48 lab=vssa}
T {pulls the nfet mirror gates to vssa} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 680 600 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 720 630 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 720 600 0 1 {name=l52 lab=vssa}
T {pulls the nfet cascode gates to vssa} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l53 lab=cmfb}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 lab=vssa}
T {pulls the common-mode control to vssa} 760 790 0 0 0.2 0.2 {}
T {Input pair, folding and cascodes} 1400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MT L=1.5 W=408 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l60 lab=vdda}
T {tail, 170 uA from the mirror, below 0.25 V drop} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=inp}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=d1}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=tail}
T {input pair, shortest L for low Vth and about 25 fF at the gate, well on the source} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l66 lab=inn}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l67 lab=d2}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l68 lab=tail}
T {matched to M1} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MK1 L=0.25 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l69 lab=d1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l71 lab=fn}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l72 lab=d1}
T {pair cascode, gate on vssa, lifts the folding node resistance} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MK2 L=0.25 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l73 lab=d2}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l75 lab=fp}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l76 lab=d2}
T {matched to MK1} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MPTn L=1.5 W=120 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l79 lab=tn}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l80 lab=vdda}
T {top source, 50 uA for cascode and auxiliary pair} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MPCn L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l81 lab=tn}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l82 lab=vbpc}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l84 lab=vdda}
T {pfet cascode, low drop for the 1.3 V swing end} 1460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MNCn L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l85 lab=outn}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l86 lab=vbnc}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l87 lab=fn}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l88 lab=vssa}
T {nfet cascode, low drop for the 0.5 V swing end} 1460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MNBn L=2 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l89 lab=fn}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l92 lab=vssa}
T {fixed folding sink, 75 uA} 1460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MNFn L=2 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l93 lab=fn}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l94 lab=cmfb}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l96 lab=vssa}
T {common-mode controlled sink, 50 uA at balance} 1460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPTp L=1.5 W=120 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l98 lab=ibias}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l99 lab=tp}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l100 lab=vdda}
T {top source, 50 uA for cascode and auxiliary pair} 2160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPCp L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l101 lab=tp}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l102 lab=vbpc}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l104 lab=vdda}
T {pfet cascode, low drop for the 1.3 V swing end} 2160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MNCp L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l106 lab=vbnc}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l107 lab=fp}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l108 lab=vssa}
T {nfet cascode, low drop for the 0.5 V swing end} 2160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MNBp L=2 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l109 lab=fp}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l112 lab=vssa}
T {fixed folding sink, 75 uA} 2160 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MNFp L=2 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l113 lab=fp}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l114 lab=cmfb}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l116 lab=vssa}
T {common-mode controlled sink, 50 uA at balance} 2160 1490 0 0 0.2 0.2 {}
T {Offset storage} 2800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MAp L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l117 lab=tp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l118 lab=hp}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l119 lab=asp}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l120 lab=vssa}
T {auxiliary pair, gate at the 0.9 V output level} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MAn L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l121 lab=tn}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l122 lab=hn}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l123 lab=asn}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l124 lab=vssa}
T {matched to MAp} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MATp L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l125 lab=asp}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l127 lab=vssa}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l128 lab=vssa}
T {auxiliary tail, 10 uA a side} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MATn L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l129 lab=asn}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l132 lab=vssa}
T {matched to MATp} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MAR L=1.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l133 lab=asp}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l134 lab=vdda}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l135 lab=asn}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l136 lab=vssa}
T {triode degeneration, brings the pair gm near a tenth of the main pair and widens its range} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CHp model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l137 lab=hp}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l138 lab=vssa}
T {hold capacitor, one 125 fF unit} 2830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 400 0 0 {name=CHn model=cap_mim_m3_1 W=7.72 L=7.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l139 lab=hn}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l140 lab=vssa}
T {hold capacitor, one 125 fF unit} 3530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=SApN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l141 lab=senp}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l142 lab=az}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l143 lab=hp}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l144 lab=vssa}
T {offset storage switch, transmission gate for the 0.9 V level} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=SApP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l145 lab=senp}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l146 lab=azb}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l147 lab=hp}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l148 lab=vdda}
T {pfet half of the same gate} 2860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=SAnN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l149 lab=senn}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l150 lab=az}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l151 lab=hn}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l152 lab=vssa}
T {matched to SAp} 3560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 700 0 0 {name=SAnP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l153 lab=senn}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l154 lab=azb}
C {devices/lab_pin.sym} 3520 730 0 1 {name=l155 lab=hn}
C {devices/lab_pin.sym} 3520 700 0 1 {name=l156 lab=vdda}
T {pfet half of the same gate} 3560 690 0 0 0.2 0.2 {}
T {Switched-capacitor common-mode loop} 4300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=CSp model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 -30 0 1 {name=l157 lab=cmfb}
C {devices/lab_pin.sym} 4300 30 0 1 {name=l158 lab=senp}
T {sense capacitor, 50 fF, bottom plate on the output} 4330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=CSn model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 -30 0 1 {name=l159 lab=cmfb}
C {devices/lab_pin.sym} 5000 30 0 1 {name=l160 lab=senn}
T {sense capacitor, 50 fF, bottom plate on the output} 5030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 200 0 0 {name=CRpa model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 170 0 1 {name=l161 lab=crpt}
C {devices/lab_pin.sym} 4300 230 0 1 {name=l162 lab=crpa}
T {refresh half, 25 fF, charged to vrefp} 4330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 200 0 0 {name=CRpb model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 170 0 1 {name=l163 lab=crpt}
C {devices/lab_pin.sym} 5000 230 0 1 {name=l164 lab=crpb}
T {refresh half, 25 fF, charged to vrefn} 5030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=S1paN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l165 lab=crpa}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l166 lab=cm1}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l167 lab=vrefp}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l168 lab=vssa}
T {refresh switch, small for low charge injection} 4360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 500 0 0 {name=S1paP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 470 0 1 {name=l169 lab=crpa}
C {devices/lab_pin.sym} 4280 500 0 0 {name=l170 lab=cm1b}
C {devices/lab_pin.sym} 4320 530 0 1 {name=l171 lab=vrefp}
C {devices/lab_pin.sym} 4320 500 0 1 {name=l172 lab=vdda}
T {pfet half of the same gate} 4360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=S2paN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 370 0 1 {name=l173 lab=crpa}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l174 lab=cm2}
C {devices/lab_pin.sym} 5020 430 0 1 {name=l175 lab=senp}
C {devices/lab_pin.sym} 5020 400 0 1 {name=l176 lab=vssa}
T {transfer switch, passes 0.5 to 1.3 V} 5060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 500 0 0 {name=S2paP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 470 0 1 {name=l177 lab=crpa}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l178 lab=cm2b}
C {devices/lab_pin.sym} 5020 530 0 1 {name=l179 lab=senp}
C {devices/lab_pin.sym} 5020 500 0 1 {name=l180 lab=vdda}
T {pfet half of the same gate} 5060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=S1pbN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 670 0 1 {name=l181 lab=crpb}
C {devices/lab_pin.sym} 4280 700 0 0 {name=l182 lab=cm1}
C {devices/lab_pin.sym} 4320 730 0 1 {name=l183 lab=vrefn}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l184 lab=vssa}
T {refresh switch to vrefn} 4360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 800 0 0 {name=S1pbP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 770 0 1 {name=l185 lab=crpb}
C {devices/lab_pin.sym} 4280 800 0 0 {name=l186 lab=cm1b}
C {devices/lab_pin.sym} 4320 830 0 1 {name=l187 lab=vrefn}
C {devices/lab_pin.sym} 4320 800 0 1 {name=l188 lab=vdda}
T {pfet half of the same gate} 4360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 700 0 0 {name=S2pbN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 670 0 1 {name=l189 lab=crpb}
C {devices/lab_pin.sym} 4980 700 0 0 {name=l190 lab=cm2}
C {devices/lab_pin.sym} 5020 730 0 1 {name=l191 lab=senp}
C {devices/lab_pin.sym} 5020 700 0 1 {name=l192 lab=vssa}
T {transfer switch to the output} 5060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 800 0 0 {name=S2pbP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 770 0 1 {name=l193 lab=crpb}
C {devices/lab_pin.sym} 4980 800 0 0 {name=l194 lab=cm2b}
C {devices/lab_pin.sym} 5020 830 0 1 {name=l195 lab=senp}
C {devices/lab_pin.sym} 5020 800 0 1 {name=l196 lab=vdda}
T {pfet half of the same gate} 5060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1000 0 0 {name=S1ptN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 970 0 1 {name=l197 lab=crpt}
C {devices/lab_pin.sym} 4280 1000 0 0 {name=l198 lab=cm1}
C {devices/lab_pin.sym} 4320 1030 0 1 {name=l199 lab=vbn}
C {devices/lab_pin.sym} 4320 1000 0 1 {name=l200 lab=vssa}
T {refresh switch to the nominal sink bias} 4360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1100 0 0 {name=S1ptP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1070 0 1 {name=l201 lab=crpt}
C {devices/lab_pin.sym} 4280 1100 0 0 {name=l202 lab=cm1b}
C {devices/lab_pin.sym} 4320 1130 0 1 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 4320 1100 0 1 {name=l204 lab=vdda}
T {pfet half of the same gate} 4360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1000 0 0 {name=S2ptN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 970 0 1 {name=l205 lab=crpt}
C {devices/lab_pin.sym} 4980 1000 0 0 {name=l206 lab=cm2}
C {devices/lab_pin.sym} 5020 1030 0 1 {name=l207 lab=cmfb}
C {devices/lab_pin.sym} 5020 1000 0 1 {name=l208 lab=vssa}
T {transfer switch to the control node} 5060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1100 0 0 {name=S2ptP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1070 0 1 {name=l209 lab=crpt}
C {devices/lab_pin.sym} 4980 1100 0 0 {name=l210 lab=cm2b}
C {devices/lab_pin.sym} 5020 1130 0 1 {name=l211 lab=cmfb}
C {devices/lab_pin.sym} 5020 1100 0 1 {name=l212 lab=vdda}
T {pfet half of the same gate} 5060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 200 0 0 {name=CRna model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 170 0 1 {name=l213 lab=crnt}
C {devices/lab_pin.sym} 5700 230 0 1 {name=l214 lab=crna}
T {refresh half, 25 fF, charged to vrefp} 5730 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 200 0 0 {name=CRnb model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 170 0 1 {name=l215 lab=crnt}
C {devices/lab_pin.sym} 6400 230 0 1 {name=l216 lab=crnb}
T {refresh half, 25 fF, charged to vrefn} 6430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 400 0 0 {name=S1naN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 370 0 1 {name=l217 lab=crna}
C {devices/lab_pin.sym} 5680 400 0 0 {name=l218 lab=cm1}
C {devices/lab_pin.sym} 5720 430 0 1 {name=l219 lab=vrefp}
C {devices/lab_pin.sym} 5720 400 0 1 {name=l220 lab=vssa}
T {refresh switch, small for low charge injection} 5760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 500 0 0 {name=S1naP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 470 0 1 {name=l221 lab=crna}
C {devices/lab_pin.sym} 5680 500 0 0 {name=l222 lab=cm1b}
C {devices/lab_pin.sym} 5720 530 0 1 {name=l223 lab=vrefp}
C {devices/lab_pin.sym} 5720 500 0 1 {name=l224 lab=vdda}
T {pfet half of the same gate} 5760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 400 0 0 {name=S2naN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 370 0 1 {name=l225 lab=crna}
C {devices/lab_pin.sym} 6380 400 0 0 {name=l226 lab=cm2}
C {devices/lab_pin.sym} 6420 430 0 1 {name=l227 lab=senn}
C {devices/lab_pin.sym} 6420 400 0 1 {name=l228 lab=vssa}
T {transfer switch, passes 0.5 to 1.3 V} 6460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 500 0 0 {name=S2naP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 470 0 1 {name=l229 lab=crna}
C {devices/lab_pin.sym} 6380 500 0 0 {name=l230 lab=cm2b}
C {devices/lab_pin.sym} 6420 530 0 1 {name=l231 lab=senn}
C {devices/lab_pin.sym} 6420 500 0 1 {name=l232 lab=vdda}
T {pfet half of the same gate} 6460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 700 0 0 {name=S1nbN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 670 0 1 {name=l233 lab=crnb}
C {devices/lab_pin.sym} 5680 700 0 0 {name=l234 lab=cm1}
C {devices/lab_pin.sym} 5720 730 0 1 {name=l235 lab=vrefn}
C {devices/lab_pin.sym} 5720 700 0 1 {name=l236 lab=vssa}
T {refresh switch to vrefn} 5760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 800 0 0 {name=S1nbP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 770 0 1 {name=l237 lab=crnb}
C {devices/lab_pin.sym} 5680 800 0 0 {name=l238 lab=cm1b}
C {devices/lab_pin.sym} 5720 830 0 1 {name=l239 lab=vrefn}
C {devices/lab_pin.sym} 5720 800 0 1 {name=l240 lab=vdda}
T {pfet half of the same gate} 5760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 700 0 0 {name=S2nbN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 670 0 1 {name=l241 lab=crnb}
C {devices/lab_pin.sym} 6380 700 0 0 {name=l242 lab=cm2}
C {devices/lab_pin.sym} 6420 730 0 1 {name=l243 lab=senn}
C {devices/lab_pin.sym} 6420 700 0 1 {name=l244 lab=vssa}
T {transfer switch to the output} 6460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 800 0 0 {name=S2nbP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 770 0 1 {name=l245 lab=crnb}
C {devices/lab_pin.sym} 6380 800 0 0 {name=l246 lab=cm2b}
C {devices/lab_pin.sym} 6420 830 0 1 {name=l247 lab=senn}
C {devices/lab_pin.sym} 6420 800 0 1 {name=l248 lab=vdda}
T {pfet half of the same gate} 6460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 1000 0 0 {name=S1ntN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 970 0 1 {name=l249 lab=crnt}
C {devices/lab_pin.sym} 5680 1000 0 0 {name=l250 lab=cm1}
C {devices/lab_pin.sym} 5720 1030 0 1 {name=l251 lab=vbn}
C {devices/lab_pin.sym} 5720 1000 0 1 {name=l252 lab=vssa}
T {refresh switch to the nominal sink bias} 5760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 1100 0 0 {name=S1ntP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 1070 0 1 {name=l253 lab=crnt}
C {devices/lab_pin.sym} 5680 1100 0 0 {name=l254 lab=cm1b}
C {devices/lab_pin.sym} 5720 1130 0 1 {name=l255 lab=vbn}
C {devices/lab_pin.sym} 5720 1100 0 1 {name=l256 lab=vdda}
T {pfet half of the same gate} 5760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1000 0 0 {name=S2ntN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 970 0 1 {name=l257 lab=crnt}
C {devices/lab_pin.sym} 6380 1000 0 0 {name=l258 lab=cm2}
C {devices/lab_pin.sym} 6420 1030 0 1 {name=l259 lab=cmfb}
C {devices/lab_pin.sym} 6420 1000 0 1 {name=l260 lab=vssa}
T {transfer switch to the control node} 6460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1100 0 0 {name=S2ntP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 1070 0 1 {name=l261 lab=crnt}
C {devices/lab_pin.sym} 6380 1100 0 0 {name=l262 lab=cm2b}
C {devices/lab_pin.sym} 6420 1130 0 1 {name=l263 lab=cmfb}
C {devices/lab_pin.sym} 6420 1100 0 1 {name=l264 lab=vdda}
T {pfet half of the same gate} 6460 1090 0 0 0.2 0.2 {}
T {Estimated wire loads} 7300 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 7300 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 -30 0 1 {name=l265 lab=ibias}
C {devices/lab_pin.sym} 7300 30 0 1 {name=l266 lab=vssa}
T {estimated wire load} 7330 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 0 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7600 -30 0 1 {name=l267 lab=vbn}
C {devices/lab_pin.sym} 7600 30 0 1 {name=l268 lab=vssa}
T {estimated wire load} 7630 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 7900 0 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7900 -30 0 1 {name=l269 lab=vbnc}
C {devices/lab_pin.sym} 7900 30 0 1 {name=l270 lab=vssa}
T {estimated wire load} 7930 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 170 0 1 {name=l271 lab=vbpc}
C {devices/lab_pin.sym} 7300 230 0 1 {name=l272 lab=vssa}
T {estimated wire load} 7330 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 200 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7600 170 0 1 {name=l273 lab=tail}
C {devices/lab_pin.sym} 7600 230 0 1 {name=l274 lab=vssa}
T {estimated wire load} 7630 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 7900 200 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7900 170 0 1 {name=l275 lab=fp}
C {devices/lab_pin.sym} 7900 230 0 1 {name=l276 lab=vssa}
T {estimated wire load} 7930 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 400 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 370 0 1 {name=l277 lab=fn}
C {devices/lab_pin.sym} 7300 430 0 1 {name=l278 lab=vssa}
T {estimated wire load} 7330 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 400 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7600 370 0 1 {name=l279 lab=tp}
C {devices/lab_pin.sym} 7600 430 0 1 {name=l280 lab=vssa}
T {estimated wire load} 7630 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 7900 400 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7900 370 0 1 {name=l281 lab=tn}
C {devices/lab_pin.sym} 7900 430 0 1 {name=l282 lab=vssa}
T {estimated wire load} 7930 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 600 0 0 {name=Cw10 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 570 0 1 {name=l283 lab=cmfb}
C {devices/lab_pin.sym} 7300 630 0 1 {name=l284 lab=vssa}
T {estimated wire load} 7330 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 600 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7600 570 0 1 {name=l285 lab=hp}
C {devices/lab_pin.sym} 7600 630 0 1 {name=l286 lab=vssa}
T {estimated wire load} 7630 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 7900 600 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7900 570 0 1 {name=l287 lab=hn}
C {devices/lab_pin.sym} 7900 630 0 1 {name=l288 lab=vssa}
T {estimated wire load} 7930 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 800 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 770 0 1 {name=l289 lab=asp}
C {devices/lab_pin.sym} 7300 830 0 1 {name=l290 lab=vssa}
T {estimated wire load} 7330 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 800 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7600 770 0 1 {name=l291 lab=asn}
C {devices/lab_pin.sym} 7600 830 0 1 {name=l292 lab=vssa}
T {estimated wire load} 7630 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 7900 800 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7900 770 0 1 {name=l293 lab=d1}
C {devices/lab_pin.sym} 7900 830 0 1 {name=l294 lab=vssa}
T {estimated wire load} 7930 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 7300 1000 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7300 970 0 1 {name=l295 lab=d2}
C {devices/lab_pin.sym} 7300 1030 0 1 {name=l296 lab=vssa}
T {estimated wire load} 7330 990 0 0 0.2 0.2 {}
