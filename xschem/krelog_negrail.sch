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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RU1 L=85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=U1A}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=CLK_P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
T {delay, about 6 ns to the NOR threshold, puts the transfer 5 ns or more after the edge} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CU1A model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 lab=U1A}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 lab=VSSA}
T {delay capacitor, two units} 420 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 0 0 0 {name=U1P1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l6 lab=U1M}
C {devices/lab_pin.sym} 940 0 0 0 {name=l7 lab=U1A}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l9 lab=VDDA}
T {NOR with PD, HVT against leakage at ff, 105 C in power-down} 900 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 0 0 0 {name=U1P2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l10 lab=U1G}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l12 lab=U1M}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l13 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=U1N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l14 lab=U1G}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l15 lab=U1A}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l16 lab=VSSA}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=U1N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l18 lab=U1G}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l20 lab=VSSA}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l21 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=U1N3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l22 lab=U1B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=U1G}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l25 lab=VSSA}
T {buffer, a sixth of the plate driver} -60 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 200 0 0 {name=U1P3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 230 0 1 {name=l26 lab=U1B}
C {devices/lab_pin.sym} 460 200 0 0 {name=l27 lab=U1G}
C {devices/lab_pin.sym} 500 170 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 500 200 0 1 {name=l29 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=U1N4 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 170 0 1 {name=l30 lab=D1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l31 lab=U1B}
C {devices/lab_pin.sym} 980 230 0 1 {name=l32 lab=VSSA}
C {devices/lab_pin.sym} 980 200 0 1 {name=l33 lab=VSSA}
T {12 um ends the transfer by 20 ns at ss_cold, a 3 um plate took 24 ns, but 12 um puts 2.0 V between X1 and X2 at ff_hot} 900 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 200 0 0 {name=U1P4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l34 lab=D1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l35 lab=U1B}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l37 lab=VDDA}
T {8 um HVT, recharge has about 90 ns and the rail starts from cold within 500 ns, HVT against leakage in power-down} 1380 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 200 0 0 {name=RU2 L=85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l38 lab=U2A}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l39 lab=CLK_N}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CU2A model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l41 lab=U2A}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=U2P1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=U2M}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=U2A}
C {devices/lab_pin.sym} 20 370 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 400 0 0 {name=U2P2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 430 0 1 {name=l47 lab=U2G}
C {devices/lab_pin.sym} 460 400 0 0 {name=l48 lab=PD}
C {devices/lab_pin.sym} 500 370 0 1 {name=l49 lab=U2M}
C {devices/lab_pin.sym} 500 400 0 1 {name=l50 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=U2N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 370 0 1 {name=l51 lab=U2G}
C {devices/lab_pin.sym} 940 400 0 0 {name=l52 lab=U2A}
C {devices/lab_pin.sym} 980 430 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 980 400 0 1 {name=l54 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=U2N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l55 lab=U2G}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l56 lab=PD}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l58 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=U2N3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l59 lab=U2B}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l60 lab=U2G}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l62 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 400 0 0 {name=U2P3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l63 lab=U2B}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l64 lab=U2G}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l66 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=U2N4 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 lab=D2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=U2B}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l70 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 600 0 0 {name=U2P4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 630 0 1 {name=l71 lab=D2}
C {devices/lab_pin.sym} 460 600 0 0 {name=l72 lab=U2B}
C {devices/lab_pin.sym} 500 570 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 500 600 0 1 {name=l74 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C1 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l75 lab=X1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l76 lab=D1}
T {flying cap, 12.8 pF, sets the pump conductance, drawn as an array of 30 um kit cells} 900 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 600 0 0 {name=C2 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l77 lab=X2}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l78 lab=D2}
T {flying cap, an array of kit cells} 1380 645 0 0 0.18 0.18 {}
C {devices/capa.sym} 1920 600 0 0 {name=CPD1 value=320f m=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l79 lab=D1}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l80 lab=VSSA}
T {bottom plate estimate} 1860 645 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 600 0 0 {name=CPD2 value=320f m=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l81 lab=D2}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l82 lab=VSSA}
T {bottom plate estimate} 2340 645 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 800 0 0 {name=CWX1 value=30f m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l83 lab=X1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l84 lab=VSSA}
T {wiring and top plate estimate} -60 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 480 800 0 0 {name=CWX2 value=30f m=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l85 lab=X2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l86 lab=VSSA}
T {wiring and top plate estimate} 420 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 830 0 1 {name=l87 lab=X1}
C {devices/lab_pin.sym} 940 800 0 0 {name=l88 lab=X2}
C {devices/lab_pin.sym} 980 770 0 1 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 980 800 0 1 {name=l90 lab=VSSA}
T {grounds X1 while X2 is low, 3 um still recharges within the cycle and loses less charge at the edge} 900 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l91 lab=X2}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l92 lab=X1}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l94 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l95 lab=VDEEP}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l96 lab=X2}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l97 lab=X1}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l98 lab=VDEEP}
T {passes X1 to VDEEP, about 1 V of gate drive at the end of the transfer, p-well on VDEEP, needs an isolated p-well in a deep n-well} 1860 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M4 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l99 lab=VDEEP}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l100 lab=X1}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l101 lab=X2}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l102 lab=VDEEP}
T {isolated p-well in a deep n-well} 2340 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l104 lab=VDEEP}
T {deep reservoir, 20 pF, holds the ripple inside the headroom of MN, drawn as an array of kit cells} -60 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MR L=0.5 W=0.42 nf=1 mult=110 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 970 0 1 {name=l105 lab=ZR}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l106 lab=VSSA}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l107 lab=VNEG}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l108 lab=VNEG}
T {minimum width, L=0.5 against drain-induced barrier lowering, p-well on VNEG, needs an isolated p-well in a deep n-well} 420 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1000 0 0 {name=MRC L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 970 0 1 {name=l109 lab=Z}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l110 lab=PDB}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l111 lab=ZR}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l112 lab=VNEG}
T {cascode on PDB, holds ZR 1 V below VDDA while Z is still parked near VDDA after release and opens at power-down entry, thick oxide for the 2.4 V from PDB to its p-well while running, isolated p-well in a deep n-well} 900 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1000 0 0 {name=MI L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l113 lab=ZC}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l116 lab=VDDA}
T {reference current, about 5 uA at tt, off in power-down, thick oxide because ZC follows Z 0.1 V above VDDA after release, which put 2.0 V from gate to drain on a 1.8 V device at ff_hot} 1380 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 1000 0 0 {name=MC L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l117 lab=Z}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l118 lab=VSSA}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l119 lab=ZC}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l120 lab=ZC}
T {cascode, gate on VSSA, keeps ZC near 1 V while Z runs below VSSA, thick oxide because C4 lifts Z 0.1 V above VDDA at release and at power-down entry, n-well on its source} 1860 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1000 0 0 {name=MN L=1 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l121 lab=VNEG}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l122 lab=Z}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l123 lab=VDEEP}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l124 lab=VDEEP}
T {sinks the load into VDEEP, thick oxide because Z leads VDEEP by up to 3 V at power-down entry, 16/1 so it turns on early from a cold start and its output resistance keeps the ripple of VDEEP off VNEG at the falling edge, isolated p-well in a deep n-well} 2340 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l125 lab=Z}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l126 lab=VDEEP}
T {2 pF, dominant pole, holds the gate of MN on VDEEP through the transfers and lets VNEG recover from one before the falling edge, drawn as an array of kit cells} -60 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=M5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l127 lab=PDB}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l128 lab=PD}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l129 lab=VSSA}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l130 lab=VSSA}
T {PD inverter} 420 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 1200 0 0 {name=M5P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l131 lab=PDB}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l132 lab=PD}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l134 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1200 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l135 lab=ZC}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l136 lab=PDB}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l138 lab=VDDA}
T {parks Z at VDDA through MC, thick oxide because ZC reaches VDDA while PDB is low at entry} 1380 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1200 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l140 lab=PD}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l141 lab=VNEG}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l142 lab=VNEG}
T {returns VNEG and VDEEP to VSSA in power-down within about 100 ns, thick oxide because PD rises while VNEG is still 0.6 V below VSSA, isolated p-well in a deep n-well} 1860 1245 0 0 0.18 0.18 {}
