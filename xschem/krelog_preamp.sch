v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog preamp} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {opin.sym} -300 60 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 90 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 120 0 0 {name=p5 lab=OS}
C {ipin.sym} -300 150 0 0 {name=p6 lab=OS_B}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PD}
C {ipin.sym} -300 210 0 0 {name=p8 lab=VBP}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -300 270 0 0 {name=p10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPD
L=0.15
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {power-down switch, wide so the tail loses only a few mV} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MT1
L=1
W=4
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 -30 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {first tail, bias units of 10 uA} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=M1
L=0.35
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l9 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {low Vt for tail headroom at 0.8 V, body on VDDA for drain headroom at 8 mV and ff hot} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 0 0 0 {name=M2
L=0.35
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1200 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R1N
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l17 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1560 30 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1540 0 0 0 {name=l19 sig_type=std_logic lab=VSSA}
T {load, sets 0.2 V drop so the pair stays saturated at 0 V input} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R1P
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l20 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1900 30 0 0 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1880 0 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MT2
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l23 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 180 260 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 230 0 1 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 260 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {second tail} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 260 0 0 {name=M3
L=0.5
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l27 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 520 260 0 0 {name=l28 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 560 230 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 560 260 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {standard Vt so the pair stays saturated at ff hot} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 260 0 0 {name=M4
L=0.5
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l31 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 860 260 0 0 {name=l32 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 900 230 0 1 {name=l33 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 900 260 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 1220 260 0 0 {name=R2N
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1220 290 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1200 260 0 0 {name=l37 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1560 260 0 0 {name=R2P
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 230 0 0 {name=l38 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1560 290 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1540 260 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=CSP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 290 0 0 {name=l42 sig_type=std_logic lab=a2p}
T {offset storage, bottom plate on the driven side} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=CSN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 550 0 0 {name=l44 sig_type=std_logic lab=a2n}
C {capa.sym} 540 520 0 0 {name=CBP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 540 490 0 0 {name=l45 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 540 550 0 0 {name=l46 sig_type=std_logic lab=VSSA}
T {wire-load estimate, bottom plate and routing} 580 560 0 0 0.2 0.2 {}
C {capa.sym} 880 520 0 0 {name=CBN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 880 490 0 0 {name=l47 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 880 550 0 0 {name=l48 sig_type=std_logic lab=VSSA}
T {wire-load estimate, bottom plate and routing} 920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=MSP
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1240 490 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 520 0 0 {name=l50 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1240 550 0 1 {name=l51 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1240 520 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {offset storage switch} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MSN
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1540 520 0 0 {name=l54 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1580 550 0 1 {name=l55 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1580 520 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MDP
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
C {lab_pin.sym} 1920 490 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1880 520 0 0 {name=l58 sig_type=std_logic lab=OS_B}
C {lab_pin.sym} 1920 550 0 1 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1920 520 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {half-size dummy} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MDN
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
C {lab_pin.sym} 220 750 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 780 0 0 {name=l62 sig_type=std_logic lab=OS_B}
C {lab_pin.sym} 220 810 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 780 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 780 0 0 {name=MRP
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 810 0 1 {name=l65 sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 780 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 750 0 1 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 560 780 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {reference branch, about 2.5 uA} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 780 0 0 {name=MRN
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l69 sig_type=std_logic lab=ref}
C {lab_pin.sym} 860 780 0 0 {name=l70 sig_type=std_logic lab=ref}
C {lab_pin.sym} 900 810 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 780 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {diode sets the latch input level near one Vth} 920 820 0 0 0.2 0.2 {}
