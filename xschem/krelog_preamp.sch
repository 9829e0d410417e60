v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog preamp} -600 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 0 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -600 80 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -600 120 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -600 160 0 0 {name=p_OS lab=OS}
C {devices/ipin.sym} -600 200 0 0 {name=p_OS_B lab=OS_B}
C {devices/ipin.sym} -600 240 0 0 {name=p_CMA_B lab=CMA_B}
C {devices/ipin.sym} -600 280 0 0 {name=p_CMB_B lab=CMB_B}
C {devices/ipin.sym} -600 320 0 0 {name=p_PD lab=PD}
C {devices/ipin.sym} -600 360 0 0 {name=p_VBP lab=VBP}
C {devices/iopin.sym} -600 400 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -600 440 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {wide so the tails lose only a few mV} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MBP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=VDDA}
T {quarter unit of the bias, 3.2 uA at W=1} 420 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MBN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 lab=VSSA}
T {sink mirror} 900 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MRP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l13 lab=ref}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l15 lab=top}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l16 lab=VDDA}
T {quarter unit} 1380 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 0 0 0 {name=RREF L=96.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l19 lab=VSSA}
T {reset level of the stored nodes, 0.3 V, tracks the load drops} 1860 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l20 lab=ref}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l21 lab=VSSA}
T {holds ref through the release of OS} 2340 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT1 L=1 W=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=tail1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 20 170 0 1 {name=l24 lab=top}
C {devices/lab_pin.sym} 20 200 0 1 {name=l25 lab=VDDA}
T {six quarter units, 19 uA} -60 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=M1A L=0.35 W=20 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 230 0 1 {name=l26 lab=a1n}
C {devices/lab_pin.sym} 460 200 0 0 {name=l27 lab=INP}
C {devices/lab_pin.sym} 500 170 0 1 {name=l28 lab=tail1}
C {devices/lab_pin.sym} 500 200 0 1 {name=l29 lab=VDDA}
T {low Vt keeps the tail alive at 0.8 V input, mult 2 for matching} 420 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=M1B L=0.35 W=20 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 230 0 1 {name=l30 lab=a1p}
C {devices/lab_pin.sym} 940 200 0 0 {name=l31 lab=INN}
C {devices/lab_pin.sym} 980 170 0 1 {name=l32 lab=tail1}
C {devices/lab_pin.sym} 980 200 0 1 {name=l33 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MK1A L=2 W=3.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l34 lab=a1n}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l36 lab=VSSA}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l37 lab=VSSA}
T {sink, half the branch current} 1380 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 200 0 0 {name=R1A L=52.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l39 lab=a1n}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l40 lab=VSSA}
T {0.25 V level so the pair stays saturated at 0 V input} 1860 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MK1B L=2 W=3.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l41 lab=a1p}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R1B L=52.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 0 370 0 0 {name=l46 lab=a1p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C2A model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l48 lab=g2p}
C {devices/lab_pin.sym} 480 430 0 0 {name=l49 lab=a1p}
T {first stored offset} 420 445 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 400 0 0 {name=CW2A value=15f m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l50 lab=a1p}
C {devices/lab_pin.sym} 960 430 0 0 {name=l51 lab=VSSA}
T {wire-load estimate, bottom plate and route} 900 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MS2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l52 lab=g2p}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l53 lab=OS}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l54 lab=ref}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l55 lab=VSSA}
T {reset switch} 1380 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MD2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l56 lab=g2p}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l57 lab=OS_B}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l58 lab=g2p}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l59 lab=VSSA}
T {half-size dummy} 1860 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C2B model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l60 lab=g2n}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l61 lab=a1n}
C {devices/capa.sym} 0 600 0 0 {name=CW2B value=15f m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l62 lab=a1n}
C {devices/lab_pin.sym} 0 630 0 0 {name=l63 lab=VSSA}
T {wire-load estimate, bottom plate and route} -60 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MS2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 570 0 1 {name=l64 lab=g2n}
C {devices/lab_pin.sym} 460 600 0 0 {name=l65 lab=OS}
C {devices/lab_pin.sym} 500 630 0 1 {name=l66 lab=ref}
C {devices/lab_pin.sym} 500 600 0 1 {name=l67 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MD2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 570 0 1 {name=l68 lab=g2n}
C {devices/lab_pin.sym} 940 600 0 0 {name=l69 lab=OS_B}
C {devices/lab_pin.sym} 980 630 0 1 {name=l70 lab=g2n}
C {devices/lab_pin.sym} 980 600 0 1 {name=l71 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=MT2 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l72 lab=tail2}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l73 lab=VBP}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l74 lab=top}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l75 lab=VDDA}
T {two quarter units, 6.4 uA} 1380 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 600 0 0 {name=M2A L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l76 lab=a2n}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l77 lab=g2p}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l78 lab=tail2}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l79 lab=VDDA}
T {input level set by ref, small gate keeps stage 1 fast} 1860 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=M2B L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l80 lab=a2p}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l81 lab=g2n}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l82 lab=tail2}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l83 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MK2A L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l84 lab=a2n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 20 800 0 1 {name=l87 lab=VSSA}
T {sink, half the branch current} -60 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 800 0 0 {name=R2A L=127.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 830 0 0 {name=l88 lab=VSSA}
C {devices/lab_pin.sym} 480 770 0 0 {name=l89 lab=a2n}
C {devices/lab_pin.sym} 460 800 0 0 {name=l90 lab=VSSA}
T {0.3 V level} 420 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MK2B L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 770 0 1 {name=l91 lab=a2p}
C {devices/lab_pin.sym} 940 800 0 0 {name=l92 lab=nb}
C {devices/lab_pin.sym} 980 830 0 1 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 980 800 0 1 {name=l94 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 800 0 0 {name=R2B L=127.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l96 lab=a2p}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l97 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 800 0 0 {name=C3A model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l98 lab=g3p}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l99 lab=a2p}
T {second stored offset} 1860 845 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 800 0 0 {name=CW3A value=15f m=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l100 lab=a2p}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l101 lab=VSSA}
T {wire-load estimate, bottom plate and route} 2340 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MS3A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l102 lab=g3p}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l103 lab=OS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l104 lab=ref}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l105 lab=VSSA}
T {reset switch} -60 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MD3A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 970 0 1 {name=l106 lab=g3p}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l107 lab=OS_B}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l108 lab=g3p}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l109 lab=VSSA}
T {half-size dummy} 420 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1000 0 0 {name=C3B model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 0 {name=l110 lab=g3n}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l111 lab=a2n}
C {devices/capa.sym} 1440 1000 0 0 {name=CW3B value=15f m=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l112 lab=a2n}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l113 lab=VSSA}
T {wire-load estimate, bottom plate and route} 1380 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MS3B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l114 lab=g3n}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l115 lab=OS}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l116 lab=ref}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l117 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MD3B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l118 lab=g3n}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l119 lab=OS_B}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l120 lab=g3n}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l121 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MT3 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l122 lab=tail3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l123 lab=VBP}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l124 lab=top}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l125 lab=VDDA}
T {two quarter units} -60 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M3A L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l127 lab=g3p}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l128 lab=tail3}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l129 lab=VDDA}
T {standard Vt matches better, its offset is divided by the first two gains} 420 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=M3B L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l130 lab=OUTP}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l131 lab=g3n}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l132 lab=tail3}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l133 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MK3A L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l134 lab=OUTN}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l135 lab=nb}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l136 lab=VSSA}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l137 lab=VSSA}
T {sink, half the branch current} 1380 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 1200 0 0 {name=R3A L=172.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l138 lab=VSSA}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l140 lab=VSSA}
T {0.4 V level, the latch input range} 1860 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MK3B L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l141 lab=OUTP}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l142 lab=nb}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l144 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=R3B L=172.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l145 lab=VSSA}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l146 lab=OUTP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l147 lab=VSSA}
C {devices/capa.sym} 480 1400 0 0 {name=CWP value=10f m=1}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l148 lab=OUTP}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l149 lab=VSSA}
T {wire-load estimate} 420 1445 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 1400 0 0 {name=CWN value=10f m=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l150 lab=OUTN}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l151 lab=VSSA}
T {wire-load estimate} 900 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=MEQ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l152 lab=a1p}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l153 lab=eq}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l154 lab=a1n}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l155 lab=VSSA}
T {0.6 kOhm, a few mV of the stage's current step} 1380 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1400 0 0 {name=MEQ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l156 lab=a2p}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l157 lab=eq}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l158 lab=a2n}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l159 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MEQ3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l160 lab=OUTP}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l161 lab=eq}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l162 lab=OUTN}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l163 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1600 0 0 {name=MCP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l164 lab=copying}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l165 lab=CMA_B}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l166 lab=VDDA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l167 lab=VDDA}
T {high Vt, its gate swings to VDD only} -60 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 1600 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l168 lab=copying}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l169 lab=CMB_B}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l170 lab=VDDA}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l171 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MCN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l172 lab=copying}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l173 lab=CMA_B}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l174 lab=cn}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l175 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=MCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l176 lab=cn}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l177 lab=CMB_B}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l178 lab=VSSA}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l179 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l180 lab=idle}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l181 lab=copying}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l182 lab=VSSA}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l183 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l184 lab=idle}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l185 lab=copying}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l187 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=RDLY L=194.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l188 lab=delay}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l189 lab=idle}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l190 lab=VSSA}
T {203 kOhm, 28 ns to mid-supply on 4 units} -60 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1800 0 0 {name=CDLY model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l191 lab=delay}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l192 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=MCLR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l193 lab=delay}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l194 lab=copying}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l196 lab=VSSA}
T {clears the ramp while copying} 900 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1800 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l197 lab=late_b}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l198 lab=delay}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l199 lab=VSSA}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l200 lab=VSSA}
T {long channel, low crowbar on the ramp} 1380 1845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1800 0 0 {name=MDP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l201 lab=late_b}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l202 lab=delay}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l203 lab=VDDA}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MLN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l205 lab=late}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l206 lab=late_b}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l208 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MLP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l209 lab=late}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l210 lab=late_b}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l211 lab=VDDA}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l212 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=MQP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l213 lab=eq}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l214 lab=idle}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l216 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 2000 0 0 {name=MQP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l217 lab=eq}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l218 lab=late}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l219 lab=VDDA}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l220 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l221 lab=eq}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l222 lab=idle}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l223 lab=qn}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l224 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2000 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1970 0 1 {name=l225 lab=qn}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=l226 lab=late}
C {devices/lab_pin.sym} 1940 2030 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 1940 2000 0 1 {name=l228 lab=VSSA}
