v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=FIN}
C {devices/opin.sym} -400 40 0 0 {name=p1 lab=F}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=AZ}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=AZ_B}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=VNEG}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 lab=VBPL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VSSA}
T {passes VBP when running} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MD9 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=VBPL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=PD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MD2 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l8 lab=VBPL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=PDB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=VDDA}
T {parks the local VBP} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l12 lab=VBNL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=PDB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=VSSA}
T {passes VBN when running} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MD10 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l16 lab=VBNL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD4 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l20 lab=VBNL}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=VSSA}
T {parks the local VBN} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MD5 W=0.42 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l24 lab=PDB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 lab=PD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 20 320 0 1 {name=l27 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MD6 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l28 lab=PDB}
C {devices/lab_pin.sym} 380 320 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 420 350 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 420 320 0 1 {name=l31 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MD7 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l32 lab=A}
C {devices/lab_pin.sym} 780 320 0 0 {name=l33 lab=PDB}
C {devices/lab_pin.sym} 820 290 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 820 320 0 1 {name=l35 lab=VDDA}
T {turns the output device off} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MD8 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l36 lab=NG}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l37 lab=PD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l38 lab=VNEG}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l39 lab=VNEG}
T {turns the sink off, isolated p-well} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MB1 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l40 lab=VBPT}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l41 lab=VBNL}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l43 lab=VSSA}
T {10 uA for the tail bias} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MB2 W=16 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l44 lab=VBPT}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l45 lab=VBPT}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l47 lab=VDDA}
T {four times the unit W/L, halves the tail Vdsat} 2060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MD11 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l48 lab=VBPT}
C {devices/lab_pin.sym} -20 640 0 0 {name=l49 lab=PDB}
C {devices/lab_pin.sym} 20 610 0 1 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 20 640 0 1 {name=l51 lab=VDDA}
T {parks the tail bias} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=M1 W=16 L=1 model=pfet_01v8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l52 lab=TAIL}
C {devices/lab_pin.sym} 380 640 0 0 {name=l53 lab=VBPT}
C {devices/lab_pin.sym} 420 610 0 1 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 420 640 0 1 {name=l55 lab=VDDA}
T {tail, 30 uA at low Vdsat for the 0.8 V input} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=M2 W=40 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l56 lab=FL}
C {devices/lab_pin.sym} 780 640 0 0 {name=l57 lab=INM}
C {devices/lab_pin.sym} 820 610 0 1 {name=l58 lab=SL}
C {devices/lab_pin.sym} 820 640 0 1 {name=l59 lab=TAIL}
T {LVT, body on the common source} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=M3 W=40 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l60 lab=FR}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l61 lab=FIN}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l62 lab=SR}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l63 lab=TAIL}
T {LVT, body on the common source} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 640 0 0 {name=R1 W=0.69 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 610 0 1 {name=l64 lab=TAIL}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l65 lab=SL}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l66 lab=VDDA}
T {degeneration, keeps I/gm high for slew} 1660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 640 0 0 {name=R2 W=0.69 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 610 0 1 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l68 lab=SR}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l69 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M4 W=8 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l70 lab=TAILA}
C {devices/lab_pin.sym} -20 960 0 0 {name=l71 lab=VBPT}
C {devices/lab_pin.sym} 20 930 0 1 {name=l72 lab=VDDA}
C {devices/lab_pin.sym} 20 960 0 1 {name=l73 lab=VDDA}
T {auxiliary tail, 5 uA} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=M5 W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 1 {name=l74 lab=FL}
C {devices/lab_pin.sym} 380 960 0 0 {name=l75 lab=AZ1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l76 lab=TAILA}
C {devices/lab_pin.sym} 420 960 0 1 {name=l77 lab=TAILA}
T {auxiliary pair} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 0 0 {name=M6 W=2 L=0.5 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 1 {name=l78 lab=FR}
C {devices/lab_pin.sym} 780 960 0 0 {name=l79 lab=AZ2}
C {devices/lab_pin.sym} 820 930 0 1 {name=l80 lab=TAILA}
C {devices/lab_pin.sym} 820 960 0 1 {name=l81 lab=TAILA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 960 0 0 {name=C1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l82 lab=AZ1}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l83 lab=VSSA}
T {offset storage} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 960 0 0 {name=C2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l84 lab=AZ2}
C {devices/lab_pin.sym} 1600 990 0 1 {name=l85 lab=VSSA}
T {offset storage} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MB3 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l86 lab=VBNF}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l87 lab=VBPL}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l89 lab=VDDA}
T {10 uA for the fold bias} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MB4 W=8 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l90 lab=VBNF}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l91 lab=VBNF}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l92 lab=VSSA}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l93 lab=VSSA}
T {four times the unit W/L, halves the sink Vdsat} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MD12 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l94 lab=VBNF}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l95 lab=PD}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l96 lab=VSSA}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l97 lab=VSSA}
T {parks the fold bias} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M7 W=8 L=1 model=nfet_01v8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l98 lab=FL}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l99 lab=VBNF}
C {devices/lab_pin.sym} 820 1310 0 1 {name=l100 lab=VSSA}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l101 lab=VSSA}
T {fold sink, 20 uA} 860 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=M8 W=8 L=1 model=nfet_01v8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l102 lab=FR}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l103 lab=VBNF}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l104 lab=VSSA}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l105 lab=VSSA}
T {fold sink, 20 uA} 1260 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1280 0 0 {name=M9 W=4 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l106 lab=ML}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l107 lab=VCN}
C {devices/lab_pin.sym} 1620 1310 0 1 {name=l108 lab=FL}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l109 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=M10 W=4 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l110 lab=A}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l111 lab=VCN}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l112 lab=FR}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l113 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M11 W=2 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l114 lab=ML}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l115 lab=ML}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l116 lab=VDDA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l117 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M12 W=2 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l118 lab=A}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l119 lab=ML}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l120 lab=VDDA}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l121 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M13 W=2 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l122 lab=VCN}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l123 lab=VBPL}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l124 lab=VDDA}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l125 lab=VDDA}
T {cascode bias, 5 uA} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M14 W=2 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l126 lab=VCN}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l127 lab=VCN}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l128 lab=VSSA}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l129 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=M15 W=40 L=0.3 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l130 lab=F}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l131 lab=A}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l132 lab=VDDA}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l133 lab=VDDA}
T {output source} 1660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M16 W=2 L=1 model=nfet_01v8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l134 lab=F}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l135 lab=NG}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l136 lab=VNEG}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l137 lab=VNEG}
T {output sink, isolated p-well on VNEG} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M17 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l138 lab=NG}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l139 lab=VBPL}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l140 lab=VDDA}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l141 lab=VDDA}
T {sink bias, 10 uA} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M18 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 1 {name=l142 lab=NG}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l143 lab=NG}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l144 lab=VNEG}
C {devices/lab_pin.sym} 420 1920 0 1 {name=l145 lab=VNEG}
T {isolated p-well on VNEG} 460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1920 0 0 {name=C3 W=13 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1890 0 1 {name=l146 lab=CZ}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l147 lab=F}
T {Miller compensation} 860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1920 0 0 {name=R3 W=0.69 L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l148 lab=A}
C {devices/lab_pin.sym} 1200 1950 0 1 {name=l149 lab=CZ}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l150 lab=VDDA}
T {nulling resistor} 1260 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1920 0 0 {name=C4 value=40f m=1}
C {devices/lab_pin.sym} 1600 1890 0 1 {name=l151 lab=F}
C {devices/lab_pin.sym} 1600 1950 0 1 {name=l152 lab=VSSA}
T {wire-load estimate, with the bottom plate of C3} 1660 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1920 0 0 {name=C5 value=10f m=1}
C {devices/lab_pin.sym} 2000 1890 0 1 {name=l153 lab=A}
C {devices/lab_pin.sym} 2000 1950 0 1 {name=l154 lab=VSSA}
T {wire-load estimate} 2060 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=S1N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l155 lab=F}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l156 lab=AZ_B}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l157 lab=INM}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l158 lab=VSSA}
T {feedback when following} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2240 0 0 {name=S1P W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l159 lab=F}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l160 lab=AZ}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l161 lab=INM}
C {devices/lab_pin.sym} 420 2240 0 1 {name=l162 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 2240 0 0 {name=S2N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 2210 0 1 {name=l163 lab=FIN}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l164 lab=AZ}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l165 lab=INM}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l166 lab=VSSA}
T {both inputs on FIN in auto-zero} 860 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2240 0 0 {name=S2P W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l167 lab=FIN}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l168 lab=AZ_B}
C {devices/lab_pin.sym} 1220 2210 0 1 {name=l169 lab=INM}
C {devices/lab_pin.sym} 1220 2240 0 1 {name=l170 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2240 0 0 {name=S3N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l171 lab=F}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l172 lab=AZ}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l173 lab=AZ1}
C {devices/lab_pin.sym} 1620 2240 0 1 {name=l174 lab=VSSA}
T {samples the output in auto-zero} 1660 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2240 0 0 {name=S3P W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l175 lab=F}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l176 lab=AZ_B}
C {devices/lab_pin.sym} 2020 2210 0 1 {name=l177 lab=AZ1}
C {devices/lab_pin.sym} 2020 2240 0 1 {name=l178 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=S4N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l179 lab=FIN}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l180 lab=AZ}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l181 lab=AZ2}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l182 lab=VSSA}
T {samples the input in auto-zero} 60 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2560 0 0 {name=S4P W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l183 lab=FIN}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l184 lab=AZ_B}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l185 lab=AZ2}
C {devices/lab_pin.sym} 420 2560 0 1 {name=l186 lab=VDDA}
