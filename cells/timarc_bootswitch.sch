v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped input switch, capacitance level shifter} -300 -400 0 0 0.4 0.4 {}
T {After "A 12-bit CMOS Ratio-Independent Algorithmic Analog-to-Digital Converter", section 3B} -300 -350 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -250 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -230 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 -210 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} -300 -190 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 -170 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=out}
T {main switch, 2/0.15 for about 550 ohm, kept small for low injection} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 720 0 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 lab=bottom}
T {puts the input on the bottom plate, minimum width for low injection} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l11 lab=top}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l12 lab=top}
T {weak top-plate charger, off once the gate is boosted} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=pass_gate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 lab=top}
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 lab=gate}
T {connects the top plate to the gate, 0.3 um long so that M8 can pull the gate below the top plate} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 720 200 0 1 {name=l19 lab=top}
C {devices/lab_pin.sym} 720 230 0 1 {name=l20 lab=pass_gate}
T {lifts the M4 gate onto the top plate once the gate falls, short so that M4 opens early} 770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 lab=pass_mid}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=ctl}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l23 lab=bottom}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l24 lab=bottom}
T {takes the M4 gate to the bottom plate as ctl rises, narrow so that ctl kicks the bottom plate little; M6, M7 and M16 share a p-well on the bottom plate} 1470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=pass_gate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 1 {name=l27 lab=bottom}
C {devices/lab_pin.sym} 20 430 0 1 {name=l28 lab=pass_mid}
T {cascode of M6, keeps M6 within vdda while the M4 gate sits on the top plate} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 720 400 0 1 {name=l31 lab=drive}
C {devices/lab_pin.sym} 720 430 0 1 {name=l32 lab=drive}
T {gate cascode in its own p-well with its body on drive, starts the turn-off and holds the gate low} 770 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l34 lab=ctl}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l36 lab=ctl_n}
T {control inverter, wide to hold ctl_n at vdda as ctl rises} 1470 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=ctl_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=ctl}
C {devices/lab_pin.sym} 20 600 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 20 630 0 1 {name=l40 lab=vssa}
T {control inverter} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 lab=ctl_n}
C {devices/lab_pin.sym} 720 600 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 720 630 0 1 {name=l44 lab=drive}
T {drive pull-up, long to cut hot leakage} 770 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l45 lab=drive}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 lab=ctl_n}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l48 lab=vssa}
T {drive pull-down, weak so that the gate follows drive through M8 at turn-off} 1470 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=drive}
C {devices/lab_pin.sym} 20 800 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 20 830 0 1 {name=l52 lab=reset}
T {reset inverter, holds the bottom plate at ground until drive has risen} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l53 lab=reset}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 lab=drive}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 720 830 0 1 {name=l56 lab=vssa}
T {reset inverter} 770 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 lab=bottom}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 lab=reset}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l60 lab=vssa}
T {grounds the bottom plate when off, 2 um to hold it while ctl kicks M6} 1470 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l61 lab=gate}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=pass_gate}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l63 lab=bottom}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l64 lab=bottom}
T {takes the gate down with the bottom plate once the M4 gate has risen} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l65 lab=top}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l66 lab=bottom}
T {bootstrap capacitor, about 660 fF. It is 18 um square rather than 14 um because the drawn cell's wells and wiring load the gate and top plate: at 14 um the extracted gate drive stayed 9.5% below vdda at ff even with the wiring capacitance of gate and top to fixed nets taken out} 30 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l67 lab=ctl_n}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l68 lab=vssa}
T {slows ctl_n, so that the edges of ctl kick it less than 50 mV past a rail} 30 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l69 lab=drive}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l70 lab=vssa}
T {slows drive for the same reason} 30 1690 0 0 0.2 0.2 {}
