v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog follower} -600 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 0 0 0 {name=p_FIN lab=FIN}
C {devices/opin.sym} -600 40 0 0 {name=p_F lab=F}
C {devices/ipin.sym} -600 80 0 0 {name=p_AZ lab=AZ}
C {devices/ipin.sym} -600 120 0 0 {name=p_AZ_B lab=AZ_B}
C {devices/ipin.sym} -600 160 0 0 {name=p_CMA_B lab=CMA_B}
C {devices/ipin.sym} -600 200 0 0 {name=p_CMB_B lab=CMB_B}
C {devices/ipin.sym} -600 240 0 0 {name=p_PD lab=PD}
C {devices/ipin.sym} -600 280 0 0 {name=p_VBP lab=VBP}
C {devices/ipin.sym} -600 320 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} -600 360 0 0 {name=p_VNEG lab=VNEG}
C {devices/iopin.sym} -600 400 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -600 440 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBPL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PDB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {passes VBP when running} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MD9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=VBPL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=VBPL}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 lab=VDDA}
T {parks the local VBP} 900 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l13 lab=VBNL}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l16 lab=VSSA}
T {passes VBN when running} 1380 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l17 lab=VBNL}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l21 lab=VBNL}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=VSSA}
T {parks the local VBN} 2340 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MD5 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=PDB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MD6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 170 0 1 {name=l29 lab=PDB}
C {devices/lab_pin.sym} 460 200 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 500 230 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 500 200 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MD7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 230 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 940 200 0 0 {name=l34 lab=PDB}
C {devices/lab_pin.sym} 980 170 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 980 200 0 1 {name=l36 lab=VDDA}
T {turns the output device off} 900 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l37 lab=VBPT}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l38 lab=VBNL}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l40 lab=VSSA}
T {10 uA for the tail bias} 1380 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MB2 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l41 lab=VBPT}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l42 lab=VBPT}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l44 lab=VDDA}
T {four times the unit W/L for a low tail Vdsat} 1860 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MD11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l45 lab=VBPT}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l46 lab=PDB}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l48 lab=VDDA}
T {parks the tail bias} 2340 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1 L=1 W=16 nf=1 mult=3 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=VBPT}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VDDA}
T {tail, 30 uA, low Vdsat for the 0.8 V input} -60 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 430 0 1 {name=l53 lab=FL}
C {devices/lab_pin.sym} 460 400 0 0 {name=l54 lab=INM}
C {devices/lab_pin.sym} 500 370 0 1 {name=l55 lab=SL}
C {devices/lab_pin.sym} 500 400 0 1 {name=l56 lab=TAIL}
T {LVT, body on the tail} 420 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=M3 L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 430 0 1 {name=l57 lab=FR}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 lab=FIN}
C {devices/lab_pin.sym} 980 370 0 1 {name=l59 lab=SR}
C {devices/lab_pin.sym} 980 400 0 1 {name=l60 lab=TAIL}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 400 0 0 {name=R1 W=0.69 L=2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l61 lab=SL}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l62 lab=TAIL}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l63 lab=VDDA}
T {degeneration raises I/gm for slew, short for the tail headroom at 0.8 V} 1380 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 400 0 0 {name=R2 W=0.69 L=2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l64 lab=SR}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l66 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l67 lab=TAILA}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l68 lab=VBPT}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l70 lab=VDDA}
T {auxiliary tail, 5 uA} 2340 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l71 lab=FL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=AZ1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=TAILA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l74 lab=TAILA}
T {auxiliary pair} -60 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 600 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 630 0 1 {name=l75 lab=FR}
C {devices/lab_pin.sym} 460 600 0 0 {name=l76 lab=AZ2}
C {devices/lab_pin.sym} 500 570 0 1 {name=l77 lab=TAILA}
C {devices/lab_pin.sym} 500 600 0 1 {name=l78 lab=TAILA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l79 lab=AZ1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l80 lab=VSSA}
T {offset storage} 900 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 600 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l81 lab=AZ2}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l82 lab=VSSA}
T {offset storage} 1380 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l83 lab=VBNF}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l84 lab=VBPL}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l86 lab=VDDA}
T {10 uA for the fold bias} 1860 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MB4 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l87 lab=VBNF}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l88 lab=VBNF}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l90 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MD12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l91 lab=VBNF}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=PD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 20 800 0 1 {name=l94 lab=VSSA}
T {parks the fold bias} -60 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=M7 L=1 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 770 0 1 {name=l95 lab=FL}
C {devices/lab_pin.sym} 460 800 0 0 {name=l96 lab=VBNF}
C {devices/lab_pin.sym} 500 830 0 1 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 500 800 0 1 {name=l98 lab=VSSA}
T {fold sink, 40 uA, above the whole tail so the cascodes never starve} 420 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=M8 L=1 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 770 0 1 {name=l99 lab=FR}
C {devices/lab_pin.sym} 940 800 0 0 {name=l100 lab=VBNF}
C {devices/lab_pin.sym} 980 830 0 1 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 980 800 0 1 {name=l102 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l103 lab=ML}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l104 lab=VCN}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l105 lab=FL}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l106 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l107 lab=A}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l108 lab=VCN}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l109 lab=FR}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l110 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l111 lab=ML}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l112 lab=ML}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l114 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M12 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l115 lab=A}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 lab=ML}
C {devices/lab_pin.sym} 20 970 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l118 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=M13 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l119 lab=VCN}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l120 lab=VBPL}
C {devices/lab_pin.sym} 500 970 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l122 lab=VDDA}
T {cascode bias, 5 uA} 420 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=M14 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 970 0 1 {name=l123 lab=VCN}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l124 lab=VCN}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l125 lab=VSSA}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l126 lab=VSSA}
T {weak diode, keeps the fold sinks saturated} 900 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=M15 L=0.3 W=80 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l127 lab=F}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l128 lab=A}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l130 lab=VDDA}
T {output source} 1380 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=M16 L=1 W=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l131 lab=F}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l132 lab=NG}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l133 lab=VNEG}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l134 lab=VNEG}
T {output sink, 50 uA at tt, the pump's load and so the active current; its Vdsat needs VNEG below -0.2 V; body on VNEG, so an isolated p-well in a deep n-well} 1860 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M17 L=1.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l135 lab=NG}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l136 lab=VBPL}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l138 lab=VDDA}
T {sink reference, 2.5 uA at tt, parked by VBPL} 2340 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M18 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l139 lab=NG}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l140 lab=NG}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l141 lab=VNEG}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l142 lab=VNEG}
T {one sink unit; p-well on VNEG, an isolated p-well in a deep n-well, with no park switch, because a gate at VSSA leaks onto the rail} -60 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M19 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l143 lab=VCL}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l144 lab=VBPL}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l146 lab=VDDA}
T {5 uA for the clamp level} 420 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l147 lab=VCL}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l148 lab=VCL}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l149 lab=RR}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l150 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M21 L=0.3 W=0.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l151 lab=RR}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l152 lab=RR}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l154 lab=VDDA}
T {replica of M15 at 1/120 of its width} 1380 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=M22 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l155 lab=RR}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l156 lab=VBNL}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l157 lab=VSSA}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l158 lab=VSSA}
T {10 uA, so the replica carries 5 uA} 1860 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l160 lab=VCL}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l161 lab=A}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l162 lab=VSSA}
T {holds A near the level of 120 times the replica current, so a forced output recovers fast} 2340 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l163 lab=CZ}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l164 lab=F}
T {Miller compensation, 0.51 pF: 60 degrees into the trial-2 load with the 50 uA sink} -60 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 1400 0 0 {name=R3 W=0.69 L=18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l165 lab=CZ}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l166 lab=A}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l167 lab=VDDA}
T {nulling resistor, 8.4 kohm: with the 20 um copy switch the copy loop had 58 degrees at ss_cold at 6.5 kohm, 63 at 8.4 kohm (follower_loop, one run)} 420 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 1400 0 0 {name=MZP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l168 lab=ZN}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l169 lab=CMA_B}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l170 lab=VDDA}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l171 lab=VDDA}
T {NAND of the copy gates; high-Vt because the drivers hold its gates at VDD, which can lie 0.2 V below VDDA, and 0.84 um so that the bypass still opens within 0.3 ns at ss_cold} 900 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 1400 0 0 {name=MZP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l172 lab=ZN}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l173 lab=CMB_B}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l174 lab=VDDA}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l175 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1400 0 0 {name=MZN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l176 lab=ZN}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l177 lab=CMA_B}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l178 lab=ZM}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l179 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MZN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l180 lab=ZM}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l181 lab=CMB_B}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l182 lab=VSSA}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l183 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MZP3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l184 lab=ZG}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l185 lab=ZN}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l187 lab=VDDA}
T {weak pull-up: the bypass closes about 2 ns late (estimate)} -60 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=MZN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l188 lab=ZG}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l189 lab=ZN}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l190 lab=VSSA}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l191 lab=VSSA}
T {strong pull-down: the bypass opens at once} 420 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MZ L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l192 lab=A}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l193 lab=ZG}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l194 lab=ZR}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l195 lab=VSSA}
T {puts RZ across R3 while no last copy switch is closed} 900 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 1600 0 0 {name=RZ W=0.69 L=5.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l196 lab=CZ}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l197 lab=ZR}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l198 lab=VDDA}
T {2.7 kohm, so that R3 || RZ stays at the 2.05 kohm of 6.5 || 3 kohm: a full short left the follow loop 46 degrees at 0.8 V, ss_cold (right-half-plane zero uncancelled), and 2.5 kohm across 6.5 gave 60 degrees there} 1380 1645 0 0 0.18 0.18 {}
C {devices/capa.sym} 1920 1600 0 0 {name=C4 value=40f m=1}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l199 lab=F}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l200 lab=VSSA}
T {wire-load estimate, with the bottom plate of C3} 1860 1645 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 1600 0 0 {name=C5 value=10f m=1}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l201 lab=A}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l202 lab=VSSA}
T {wire-load estimate} 2340 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=S1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l203 lab=F}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l204 lab=AZ_B}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l205 lab=INM}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l206 lab=VSSA}
T {feedback when following} -60 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1800 0 0 {name=S1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l207 lab=F}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l208 lab=AZ}
C {devices/lab_pin.sym} 500 1770 0 1 {name=l209 lab=INM}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l210 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=S2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l211 lab=FIN}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l212 lab=AZ}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l213 lab=INM}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l214 lab=VSSA}
T {both inputs on FIN in auto-zero} 900 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=S2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l215 lab=FIN}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l216 lab=AZ_B}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l217 lab=INM}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l218 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1800 0 0 {name=S3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l219 lab=F}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l220 lab=AZ}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l221 lab=AZ1}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l222 lab=VSSA}
T {samples the output, 1 um: a minimum switch near 0.8 V at ss_cold put a pole in the auto-zero loop, and 2 um coupled F onto the stored output so that copies near 10 mV fell 0.25 mV short} 1860 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=S3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l223 lab=F}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l224 lab=AZ_B}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l225 lab=AZ1}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l226 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=S4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l227 lab=FIN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l228 lab=AZ}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l229 lab=AZ2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l230 lab=VSSA}
T {samples the input in auto-zero} -60 2045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=S4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l231 lab=FIN}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l232 lab=AZ_B}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l233 lab=AZ2}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l234 lab=VDDA}
