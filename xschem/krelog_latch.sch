v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog latch} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 60 0 0 {name=p3 lab=LATCH}
C {opin.sym} -300 90 0 0 {name=p4 lab=DP}
C {opin.sym} -300 120 0 0 {name=p5 lab=DN}
C {opin.sym} -300 150 0 0 {name=p6 lab=Q}
C {opin.sym} -300 180 0 0 {name=p7 lab=Q_B}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPCK
L=0.15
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
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MNCK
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
C {lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 560 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MT
L=0.15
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
C {lab_pin.sym} 900 30 0 1 {name=l9 sig_type=std_logic lab=tl}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {tail switch, on while LATCH is high} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 0 0 0 {name=MIP
L=0.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {low-Vt input pair keeps its drive at ss cold, large area for offset} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MIN
L=0.5
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1580 -30 0 1 {name=l19 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1580 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MCP
L=0.3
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
C {lab_pin.sym} 1920 30 0 1 {name=l21 sig_type=std_logic lab=on}
C {lab_pin.sym} 1880 0 0 0 {name=l22 sig_type=std_logic lab=op}
C {lab_pin.sym} 1920 -30 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1920 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MCN
L=0.3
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
C {lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 260 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 540 260 0 0 {name=MLP
L=0.3
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 230 0 1 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} 520 260 0 0 {name=l30 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 290 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 260 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=MLN
L=0.3
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 860 260 0 0 {name=l34 sig_type=std_logic lab=on}
C {lab_pin.sym} 900 290 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 260 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1220 260 0 0 {name=MRXP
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
C {lab_pin.sym} 1240 230 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 260 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1240 290 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 260 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {reset pulls every node low} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MRXN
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
C {lab_pin.sym} 1580 230 0 1 {name=l41 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1540 260 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1580 290 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 260 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=MROP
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
C {lab_pin.sym} 1920 230 0 1 {name=l45 sig_type=std_logic lab=on}
C {lab_pin.sym} 1880 260 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1920 290 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 260 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MRON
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
C {lab_pin.sym} 220 490 0 1 {name=l49 sig_type=std_logic lab=op}
C {lab_pin.sym} 180 520 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 550 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 520 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=MPBP1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l53 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 520 520 0 0 {name=l54 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 490 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 520 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MNBP1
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
C {lab_pin.sym} 900 490 0 1 {name=l57 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 860 520 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 900 550 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 520 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1220 520 0 0 {name=MPBP2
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
C {lab_pin.sym} 1240 550 0 1 {name=l61 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1200 520 0 0 {name=l62 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1240 490 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 520 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MNBP2
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l65 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1540 520 0 0 {name=l66 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1580 550 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 520 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 520 0 0 {name=MPBN1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 550 0 1 {name=l69 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1880 520 0 0 {name=l70 sig_type=std_logic lab=on}
C {lab_pin.sym} 1920 490 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1920 520 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNBN1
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
C {lab_pin.sym} 220 750 0 1 {name=l73 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 780 0 0 {name=l74 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 810 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 780 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 780 0 0 {name=MPBN2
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
C {lab_pin.sym} 560 810 0 1 {name=l77 sig_type=std_logic lab=DN}
C {lab_pin.sym} 520 780 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 560 750 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 780 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MNBN2
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l81 sig_type=std_logic lab=DN}
C {lab_pin.sym} 860 780 0 0 {name=l82 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 900 810 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 780 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1220 780 0 0 {name=MPAQ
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
C {lab_pin.sym} 1240 810 0 1 {name=l85 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1200 780 0 0 {name=l86 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1240 750 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 780 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=MPBQ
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
C {lab_pin.sym} 1580 810 0 1 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1540 780 0 0 {name=l90 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 1580 750 0 1 {name=l91 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1580 780 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 780 0 0 {name=MNAQ
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1880 780 0 0 {name=l94 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1920 810 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1920 780 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNBQ
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 1040 0 0 {name=l98 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 220 1070 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1040 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 1040 0 0 {name=MPAQB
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
C {lab_pin.sym} 560 1070 0 1 {name=l101 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 520 1040 0 0 {name=l102 sig_type=std_logic lab=DP}
C {lab_pin.sym} 560 1010 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 1040 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 880 1040 0 0 {name=MPBQB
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
C {lab_pin.sym} 900 1070 0 1 {name=l105 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 860 1040 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 1010 0 1 {name=l107 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 900 1040 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1040 0 0 {name=MNAQB
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1240 1010 0 1 {name=l109 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 1200 1040 0 0 {name=l110 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1240 1070 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 1040 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=MNBQB
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l113 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 1540 1040 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 1070 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 1040 0 1 {name=l116 sig_type=std_logic lab=VSSA}
