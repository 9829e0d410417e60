v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog negative rail} -600 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 0 0 0 {name=p_CLK_P lab=CLK_P}
C {devices/ipin.sym} -600 40 0 0 {name=p_CLK_N lab=CLK_N}
C {devices/ipin.sym} -600 80 0 0 {name=p_PD lab=PD}
C {devices/iopin.sym} -600 120 0 0 {name=p_VNEG lab=VNEG}
C {devices/iopin.sym} -600 160 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -600 200 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=U1P1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=U1M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK_P}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {drives the flying cap, stops low in power-down} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=U1P2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=U1M}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=U1N1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=CLK_P}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=U1N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l13 lab=D1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=U2P1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l17 lab=U2M}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l18 lab=CLK_N}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=U2P2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l21 lab=D2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l23 lab=U2M}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=U2N1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=D2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=CLK_N}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=U2N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 170 0 1 {name=l29 lab=D2}
C {devices/lab_pin.sym} 460 200 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 500 230 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 500 200 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C1 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l33 lab=D1}
C {devices/lab_pin.sym} 960 230 0 0 {name=l34 lab=X1}
T {flying cap, about 5.8 pF} 900 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C2 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l35 lab=D2}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l36 lab=X2}
T {flying cap} 1380 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l37 lab=X1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l38 lab=X2}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l40 lab=VSSA}
T {grounds X1 while X2 is low} 1860 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l41 lab=X2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l42 lab=X1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l45 lab=VNEG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=X2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l47 lab=X1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 lab=VNEG}
T {passes X1 to VNEG while X1 is low, off while X2 is low, p-well on VNEG} -60 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 370 0 1 {name=l49 lab=VNEG}
C {devices/lab_pin.sym} 460 400 0 0 {name=l50 lab=X1}
C {devices/lab_pin.sym} 500 430 0 1 {name=l51 lab=X2}
C {devices/lab_pin.sym} 500 400 0 1 {name=l52 lab=VNEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 370 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 940 400 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 980 430 0 1 {name=l55 lab=VNEG}
C {devices/lab_pin.sym} 980 400 0 1 {name=l56 lab=VNEG}
T {clamp, holds VNEG near -0.35 V at light load} 900 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l58 lab=PD}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l59 lab=VNEG}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l60 lab=VNEG}
T {returns VNEG to VSSA in power-down} 1380 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=C3 model=cap_mim_m3_1 W=90 L=90 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l62 lab=VNEG}
T {reservoir, 16 pF, sets the ripple} 1860 445 0 0 0.18 0.18 {}
