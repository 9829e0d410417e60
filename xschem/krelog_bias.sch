v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VSSA}
T {unit sink, same as the consumers' W=2 L=1} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=2 L=1 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=NS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=VSSA}
T {LVT so the resistor sees the threshold gap, which keeps the current within 20 % over corners} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=R1 W=0.69 L=17.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l8 lab=NS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l9 lab=NR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VSSA}
T {about 9 k, sets 10 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 W=4 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=NR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=PDB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSSA}
T {opens the resistor path in power-down, about 150 ohm on} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M4 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=VBP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 lab=VDDA}
T {unit source, W=4 L=1} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M5 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l22 lab=VDDA}
T {unit source, W=4 L=1} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M6 W=0.42 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=VBP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l24 lab=ST}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 lab=VSSA}
C {devices/lab_pin.sym} 20 320 0 1 {name=l26 lab=VSSA}
T {start-up kick, pulls VBP down} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M7 W=2 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=ST}
C {devices/lab_pin.sym} 380 320 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 420 350 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 420 320 0 1 {name=l30 lab=VSSA}
T {turns the kick off once VBN rises} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M8 W=0.42 L=16 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l31 lab=ST}
C {devices/lab_pin.sym} 780 320 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 820 290 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 820 320 0 1 {name=l34 lab=VDDA}
T {weak pull-up, well under 1 uA} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M9 W=0.42 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l35 lab=ST}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l36 lab=PD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l38 lab=VSSA}
T {holds the kick off in power-down} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M10 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l40 lab=PDB}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l42 lab=VDDA}
T {parks VBP at VDDA} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M11 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l43 lab=VBN}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l46 lab=VSSA}
T {parks VBN at VSSA} 2060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M12 W=0.42 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l47 lab=PDB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l48 lab=PD}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 20 640 0 1 {name=l50 lab=VDDA}
T {long to cut leakage if PD sits below VDDA} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M13 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 1 {name=l51 lab=PDB}
C {devices/lab_pin.sym} 380 640 0 0 {name=l52 lab=PD}
C {devices/lab_pin.sym} 420 670 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 420 640 0 1 {name=l54 lab=VSSA}
