v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog sampler} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=SAMP}
C {ipin.sym} -300 90 0 0 {name=p4 lab=SAMP_B}
C {ipin.sym} -300 120 0 0 {name=p5 lab=BOT}
C {ipin.sym} -300 150 0 0 {name=p6 lab=BOT_B}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSN
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {input switch} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MSP
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l5 sig_type=std_logic lab=VS}
C {lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=SAMP_B}
C {lab_pin.sym} 560 -30 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 0 0 0 {name=CS model=cap_mim_m3_1 W=15.65 L=15.65 MF=4 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l9 sig_type=std_logic lab=VS}
C {lab_pin.sym} 880 30 0 0 {name=l10 sig_type=std_logic lab=plate}
T {2 pF sampling capacitor} 920 40 0 0 0.2 0.2 {}
C {capa.sym} 1220 0 0 0 {name=CPB
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1220 30 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {wire-load estimate, bottom plate to substrate} 1260 40 0 0 0.2 0.2 {}
C {capa.sym} 1560 0 0 0 {name=CPT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1560 30 0 0 {name=l14 sig_type=std_logic lab=VSSA}
T {wire-load estimate, top plate routing} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MB
L=0.15
W=2.93
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l15 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1880 0 0 0 {name=l16 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 0 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {bottom-plate switch} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MBD
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=plate}
C {lab_pin.sym} 180 260 0 0 {name=l20 sig_type=std_logic lab=BOT_B}
C {lab_pin.sym} 220 290 0 1 {name=l21 sig_type=std_logic lab=plate}
C {lab_pin.sym} 220 260 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {dummy} 240 300 0 0 0.2 0.2 {}
