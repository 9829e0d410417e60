v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog sampler} -600 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 0 0 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} -600 40 0 0 {name=p_VS lab=VS}
C {devices/ipin.sym} -600 80 0 0 {name=p_SAMP lab=SAMP}
C {devices/ipin.sym} -600 120 0 0 {name=p_SAMP_B lab=SAMP_B}
C {devices/ipin.sym} -600 160 0 0 {name=p_BOT lab=BOT}
C {devices/ipin.sym} -600 200 0 0 {name=p_BOT_B lab=BOT_B}
C {devices/iopin.sym} -600 240 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -600 280 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=si}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {input switch, settles 2 pF well inside 300 ns} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=VS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=sbi}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=VDDA}
T {its overlap cancels that of MSN once MSN is off, because both gate edges are mirror images} 420 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=RES L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 30 0 0 {name=l9 lab=si}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l10 lab=SAMP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 lab=VSSA}
T {slow fall, channel charge returns to VIN} 900 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CES model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l12 lab=si}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l13 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 0 0 0 {name=RESB L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l14 lab=sbi}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l15 lab=SAMP_B}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l16 lab=VSSA}
T {same RC as SAMP} 1860 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CESB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l17 lab=sbi}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CS model=cap_mim_m3_1 W=15.65 L=15.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l19 lab=VS}
C {devices/lab_pin.sym} 0 230 0 0 {name=l20 lab=plate}
T {2 pF} -60 245 0 0 0.18 0.18 {}
C {devices/capa.sym} 480 200 0 0 {name=CPB value=40f m=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l21 lab=plate}
C {devices/lab_pin.sym} 480 230 0 0 {name=l22 lab=VSSA}
T {wire-load estimate, bottom plate to substrate} 420 245 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 200 0 0 {name=CPT value=10f m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l23 lab=VS}
C {devices/lab_pin.sym} 960 230 0 0 {name=l24 lab=VSSA}
T {wire-load estimate, top plate route} 900 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l25 lab=plate}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l26 lab=bi}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l28 lab=VSSA}
T {bottom-plate switch} 1380 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MBD L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l29 lab=plate}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l30 lab=bbi}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l31 lab=plate}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l32 lab=VDDA}
T {PMOS dummy never conducts, its overlap cancels that of MB, trimmed at tt} 1860 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=REB L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l33 lab=bi}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l34 lab=bd}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l35 lab=VSSA}
T {slow fall} 2340 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CEB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l36 lab=bi}
C {devices/lab_pin.sym} 0 430 0 0 {name=l37 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 400 0 0 {name=REBB L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 430 0 0 {name=l38 lab=bbi}
C {devices/lab_pin.sym} 480 370 0 0 {name=l39 lab=bbd}
C {devices/lab_pin.sym} 460 400 0 0 {name=l40 lab=VSSA}
T {mirror edge for the dummy} 420 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=CEBB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l41 lab=bbi}
C {devices/lab_pin.sym} 960 430 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MGB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l43 lab=bd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l44 lab=BOT_B}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l46 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MGA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l47 lab=bd}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l48 lab=SAMP_B}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l49 lab=ga}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l50 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MGS L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l51 lab=ga}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l52 lab=si}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l54 lab=VSSA}
T {same threshold as MSN} 2340 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MGPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l55 lab=bd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l56 lab=BOT_B}
C {devices/lab_pin.sym} 20 570 0 1 {name=l57 lab=gp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l58 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MGPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 630 0 1 {name=l59 lab=gp}
C {devices/lab_pin.sym} 460 600 0 0 {name=l60 lab=SAMP_B}
C {devices/lab_pin.sym} 500 570 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 500 600 0 1 {name=l62 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MGPS L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 0 1 {name=l63 lab=gp}
C {devices/lab_pin.sym} 940 600 0 0 {name=l64 lab=si}
C {devices/lab_pin.sym} 980 570 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 980 600 0 1 {name=l66 lab=VDDA}
T {weak, so bd flips only near the NMOS threshold} 900 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l67 lab=bbd}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l68 lab=bd}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l69 lab=VSSA}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l70 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l71 lab=bbd}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l72 lab=bd}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l74 lab=VDDA}
