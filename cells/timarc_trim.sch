v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timarc trim DAC} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vrefn}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=xn}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=tie}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=b4}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=b3}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=b2}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=b1}
C {devices/ipin.sym} -400 20 0 0 {name=p12 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CBp model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=tp}
T {bridge, 9.5 fF at the generator's 2 um minimum, for 0.55 LSB a step (schematic) with the 31-unit array} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=tp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=tie}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=vrefn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=vssa}
T {resets the array node while x is tied} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CBn model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=tn}
T {bridge, 9.5 fF at the generator's 2 um minimum, for 0.55 LSB a step (schematic) with the 31-unit array} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=tn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=tie}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=vrefn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=vssa}
T {resets the array node while x is tied} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=bn0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=b0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdda}
T {complement for the negative side} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l21 lab=bn0}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vssa}
T {complement for the negative side} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPp0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=dp0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l27 lab=vrefp}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=vdda}
T {plate driver, vrefp rail} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNp0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l29 lab=dp0}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=b0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 lab=vrefn}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 lab=vssa}
T {plate driver, vrefn rail} 940 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CUp0_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l34 lab=dp0}
T {unit of bit 0, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPn0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l35 lab=dn0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l36 lab=bn0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l37 lab=vrefp}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l38 lab=vdda}
T {plate driver, vrefp rail} 1540 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l39 lab=dn0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 lab=bn0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l41 lab=vrefn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l42 lab=vssa}
T {plate driver, vrefn rail} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CUn0_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l43 lab=tn}
C {devices/lab_pin.sym} 300 430 0 1 {name=l44 lab=dn0}
T {unit of bit 0, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l45 lab=bn1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 620 400 0 1 {name=l48 lab=vdda}
T {complement for the negative side} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l49 lab=bn1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 920 430 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 920 400 0 1 {name=l52 lab=vssa}
T {complement for the negative side} 940 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l53 lab=dp1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l55 lab=vrefp}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l56 lab=vdda}
T {plate driver, vrefp rail} 1240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNp1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 lab=dp1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l59 lab=vrefn}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 lab=vssa}
T {plate driver, vrefn rail} 1540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CUp1_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l61 lab=tp}
C {devices/lab_pin.sym} 0 630 0 1 {name=l62 lab=dp1}
T {unit of bit 1, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CUp1_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l63 lab=tp}
C {devices/lab_pin.sym} 300 630 0 1 {name=l64 lab=dp1}
T {unit of bit 1, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l65 lab=dn1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l66 lab=bn1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l67 lab=vrefp}
C {devices/lab_pin.sym} 620 600 0 1 {name=l68 lab=vdda}
T {plate driver, vrefp rail} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l69 lab=dn1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l70 lab=bn1}
C {devices/lab_pin.sym} 920 630 0 1 {name=l71 lab=vrefn}
C {devices/lab_pin.sym} 920 600 0 1 {name=l72 lab=vssa}
T {plate driver, vrefn rail} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CUn1_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l73 lab=tn}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l74 lab=dn1}
T {unit of bit 1, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CUn1_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l75 lab=tn}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l76 lab=dn1}
T {unit of bit 1, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l77 lab=bn2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=l80 lab=vdda}
T {complement for the negative side} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l81 lab=bn2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 320 830 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 320 800 0 1 {name=l84 lab=vssa}
T {complement for the negative side} 340 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l85 lab=dp2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 620 770 0 1 {name=l87 lab=vrefp}
C {devices/lab_pin.sym} 620 800 0 1 {name=l88 lab=vdda}
T {plate driver, vrefp rail} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNp2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l89 lab=dp2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 920 830 0 1 {name=l91 lab=vrefn}
C {devices/lab_pin.sym} 920 800 0 1 {name=l92 lab=vssa}
T {plate driver, vrefn rail} 940 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CUp2_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l93 lab=tp}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l94 lab=dp2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CUp2_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l95 lab=tp}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l96 lab=dp2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CUp2_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l97 lab=tp}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l98 lab=dp2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CUp2_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 1 {name=l99 lab=tp}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l100 lab=dp2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l101 lab=dn2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l102 lab=bn2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l103 lab=vrefp}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l104 lab=vdda}
T {plate driver, vrefp rail} 640 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l105 lab=dn2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l106 lab=bn2}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l107 lab=vrefn}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l108 lab=vssa}
T {plate driver, vrefn rail} 940 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CUn2_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l109 lab=tn}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l110 lab=dn2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CUn2_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l111 lab=tn}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l112 lab=dn2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CUn2_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l113 lab=tn}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l114 lab=dn2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CUn2_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l115 lab=tn}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l116 lab=dn2}
T {unit of bit 2, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l117 lab=bn3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l120 lab=vdda}
T {complement for the negative side} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l121 lab=bn3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l122 lab=b3}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l123 lab=vssa}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l124 lab=vssa}
T {complement for the negative side} 940 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPp3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l125 lab=dp3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l126 lab=b3}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l127 lab=vrefp}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l128 lab=vdda}
T {plate driver, vrefp rail} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNp3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l129 lab=dp3}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l130 lab=b3}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l131 lab=vrefn}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l132 lab=vssa}
T {plate driver, vrefn rail} 1540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CUp3_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l133 lab=tp}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l134 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CUp3_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l135 lab=tp}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l136 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CUp3_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l137 lab=tp}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l138 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=CUp3_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l139 lab=tp}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l140 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CUp3_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l141 lab=tp}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l142 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CUp3_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l143 lab=tp}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l144 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CUp3_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l145 lab=tp}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l146 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CUp3_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l147 lab=tp}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l148 lab=dp3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MPn3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l149 lab=dn3}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l150 lab=bn3}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l151 lab=vrefp}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l152 lab=vdda}
T {plate driver, vrefp rail} 640 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNn3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l153 lab=dn3}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l154 lab=bn3}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l155 lab=vrefn}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l156 lab=vssa}
T {plate driver, vrefn rail} 940 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CUn3_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l157 lab=tn}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l158 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CUn3_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l159 lab=tn}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l160 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CUn3_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l161 lab=tn}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l162 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=CUn3_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l163 lab=tn}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l164 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CUn3_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l165 lab=tn}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l166 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CUn3_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l167 lab=tn}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l168 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CUn3_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l169 lab=tn}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l170 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CUn3_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l171 lab=tn}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l172 lab=dn3}
T {unit of bit 3, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l173 lab=bn4}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l174 lab=b4}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l176 lab=vdda}
T {complement for the negative side} 40 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l177 lab=bn4}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l178 lab=b4}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l179 lab=vssa}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l180 lab=vssa}
T {complement for the negative side} 340 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MPp4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l181 lab=dp4}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l182 lab=b4}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l183 lab=vrefp}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l184 lab=vdda}
T {plate driver, vrefp rail} 640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MNp4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l185 lab=dp4}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l186 lab=b4}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l187 lab=vrefn}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l188 lab=vssa}
T {plate driver, vrefn rail} 940 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=CUp4_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l189 lab=tp}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l190 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=CUp4_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l191 lab=tp}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l192 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CUp4_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l193 lab=tp}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l194 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CUp4_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 1 {name=l195 lab=tp}
C {devices/lab_pin.sym} 300 2230 0 1 {name=l196 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CUp4_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2170 0 1 {name=l197 lab=tp}
C {devices/lab_pin.sym} 600 2230 0 1 {name=l198 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2200 0 0 {name=CUp4_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l199 lab=tp}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l200 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2200 0 0 {name=CUp4_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=l201 lab=tp}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=l202 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=CUp4_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 1 {name=l203 lab=tp}
C {devices/lab_pin.sym} 1500 2230 0 1 {name=l204 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CUp4_8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l205 lab=tp}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l206 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CUp4_9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l207 lab=tp}
C {devices/lab_pin.sym} 300 2430 0 1 {name=l208 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CUp4_10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l209 lab=tp}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l210 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=CUp4_11 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l211 lab=tp}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l212 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CUp4_12 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l213 lab=tp}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l214 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CUp4_13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=l215 lab=tp}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=l216 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CUp4_14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l217 lab=tp}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l218 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2600 0 0 {name=CUp4_15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 1 {name=l219 lab=tp}
C {devices/lab_pin.sym} 300 2630 0 1 {name=l220 lab=dp4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MPn4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l221 lab=dn4}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l222 lab=bn4}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l223 lab=vrefp}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l224 lab=vdda}
T {plate driver, vrefp rail} 640 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MNn4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l225 lab=dn4}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l226 lab=bn4}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l227 lab=vrefn}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l228 lab=vssa}
T {plate driver, vrefn rail} 940 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2600 0 0 {name=CUn4_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l229 lab=tn}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l230 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2600 0 0 {name=CUn4_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2570 0 1 {name=l231 lab=tn}
C {devices/lab_pin.sym} 1500 2630 0 1 {name=l232 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CUn4_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l233 lab=tn}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l234 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=CUn4_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l235 lab=tn}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l236 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2800 0 0 {name=CUn4_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2770 0 1 {name=l237 lab=tn}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l238 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2800 0 0 {name=CUn4_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l239 lab=tn}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l240 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2800 0 0 {name=CUn4_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l241 lab=tn}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l242 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=CUn4_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2770 0 1 {name=l243 lab=tn}
C {devices/lab_pin.sym} 1500 2830 0 1 {name=l244 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CUn4_8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l245 lab=tn}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l246 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=CUn4_9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 1 {name=l247 lab=tn}
C {devices/lab_pin.sym} 300 3030 0 1 {name=l248 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3000 0 0 {name=CUn4_10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2970 0 1 {name=l249 lab=tn}
C {devices/lab_pin.sym} 600 3030 0 1 {name=l250 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 640 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3000 0 0 {name=CUn4_11 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2970 0 1 {name=l251 lab=tn}
C {devices/lab_pin.sym} 900 3030 0 1 {name=l252 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 940 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=CUn4_12 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 1 {name=l253 lab=tn}
C {devices/lab_pin.sym} 1200 3030 0 1 {name=l254 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1240 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3000 0 0 {name=CUn4_13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 1 {name=l255 lab=tn}
C {devices/lab_pin.sym} 1500 3030 0 1 {name=l256 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 1540 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CUn4_14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l257 lab=tn}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l258 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 40 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3200 0 0 {name=CUn4_15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 1 {name=l259 lab=tn}
C {devices/lab_pin.sym} 300 3230 0 1 {name=l260 lab=dn4}
T {unit of bit 4, 9.5 fF at the 2 um side that the kit's MIM generator allows} 340 3240 0 0 0.15 0.15 {}
