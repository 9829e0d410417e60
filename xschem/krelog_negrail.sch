v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=CLK_P}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=CLK_N}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=PD}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VNEG}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=U1P1 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0 lab=U1M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK_P}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
T {drives the flying cap, stops low in power-down} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=U1P2 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=D1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=PD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=U1M}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=U1N1 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8 lab=D1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=CLK_P}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=VSSA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=U1N2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l12 lab=D1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=PD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=U2P1 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 lab=U2M}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=CLK_N}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=U2P2 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l20 lab=D2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=U2M}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=U2N1 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 lab=D2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 lab=CLK_N}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 20 320 0 1 {name=l27 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=U2N2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l28 lab=D2}
C {devices/lab_pin.sym} 380 320 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 420 350 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 420 320 0 1 {name=l31 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C1 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l32 lab=D1}
C {devices/lab_pin.sym} 800 350 0 1 {name=l33 lab=X1}
T {flying cap, 3 pF} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C2 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l34 lab=D2}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l35 lab=X2}
T {flying cap, 3 pF} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M1 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l36 lab=X1}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l37 lab=X2}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l39 lab=VSSA}
T {grounds X1 while D1 is high} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=M2 W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l40 lab=X2}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l41 lab=X1}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l43 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M3 W=4 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l44 lab=VNEG}
C {devices/lab_pin.sym} -20 640 0 0 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 20 670 0 1 {name=l46 lab=X1}
C {devices/lab_pin.sym} 20 640 0 1 {name=l47 lab=X1}
T {passes X1 to VNEG while X1 is low, isolated p-well on X1} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M4 W=4 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 1 {name=l48 lab=VNEG}
C {devices/lab_pin.sym} 380 640 0 0 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 420 670 0 1 {name=l50 lab=X2}
C {devices/lab_pin.sym} 420 640 0 1 {name=l51 lab=X2}
T {isolated p-well on X2} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=M5 W=4 L=0.5 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l52 lab=VSSA}
C {devices/lab_pin.sym} 780 640 0 0 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 820 670 0 1 {name=l54 lab=VNEG}
C {devices/lab_pin.sym} 820 640 0 1 {name=l55 lab=VNEG}
T {clamp, holds VNEG near -0.35 V at light load} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M6 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l56 lab=VSSA}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l57 lab=PD}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l58 lab=VNEG}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l59 lab=VNEG}
T {returns VNEG to VSSA in power-down} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 640 0 0 {name=C3 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 610 0 1 {name=l60 lab=VSSA}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l61 lab=VNEG}
T {reservoir, 5 pF} 1660 680 0 0 0.2 0.2 {}
