follower loop gain, phase margin and copy settling
.param tcopy=1.3u

* supplies and bias
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdig}
VPD pd 0 0
VAZ0 az0 0 0
VAZB0 azb0 0 {vdig}
XB vdda 0 pd vbp vbn krelog_bias
CBP vbp 0 200f
CBN vbn 0 200f

* rail for the small-signal cases, at the pump's nominal level
VNEGAC vnegac 0 -0.3

* follow, light load, F at 0.8 V
VIN1 in1 0 dc 0.8 ac 1
XF1 in1 f1 az0 azb0 pd vbp vbn vnegac vdda 0 krelog_follower
CL1 f1 0 150f

* copy, heaviest load through the cell's switch
VIN2 in2 0 dc 0.8 ac 1
XF2 in2 f2 az0 azb0 pd vbp vbn vnegac vdda 0 krelog_follower
CL2 f2 0 150f
XSN2 f2 vdig cs2 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 f2 0 cs2 vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CS2 cs2 0 9p

* follow, light load, F at 8 mV
VIN3 in3 0 dc 8m ac 1
XF3 in3 f3 az0 azb0 pd vbp vbn vnegac vdda 0 krelog_follower
CL3 f3 0 150f

* auto-zero loop
VIN4 in4 0 dc 0.8 ac 1
XF4 in4 f4 vdig 0 pd vbp vbn vnegac vdda 0 krelog_follower
CL4 f4 0 150f

* copy transient, rail from the pump
VCP clkp_src 0 pulse(0 {vdig} 2n 1n 1n 46n 100n)
VCN clkn_src 0 pulse(0 {vdig} 52n 1n 1n 46n 100n)
RCP clkp_src clkp 200
RCN clkn_src clkn 200
XN clkp clkn pd vneg vdda 0 krelog_negrail
VIN5 in5_src 0 0.8
RIN5 in5_src in5 1k
VAZ5 az5_src 0 pwl(0 0 {tcopy-300n} 0 {tcopy-299n} {vdig} {tcopy-100n} {vdig} {tcopy-99n} 0)
RAZ5 az5_src az5 200
VAZB5 azb5_src 0 pwl(0 {vdig} {tcopy-300n} {vdig} {tcopy-299n} 0 {tcopy-100n} 0 {tcopy-99n} {vdig})
RAZB5 azb5_src azb5 200
XF5 in5 f5 az5 azb5 pd vbp vbn vneg vdda 0 krelog_follower
CL5 f5 0 150f
VRST rst_src 0 pwl(0 0 {tcopy-6n} 0 {tcopy-5n} {vdig} {tcopy} {vdig} {tcopy+1n} 0)
RRST rst_src rst 200
XRF f5 rst 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC cs5 rst 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCPY cpy_src 0 pwl(0 0 {tcopy} 0 {tcopy+1n} {vdig})
RCPY cpy_src cpy 200
VCPYB cpyb_src 0 pwl(0 {vdig} {tcopy} {vdig} {tcopy+1n} 0)
RCPYB cpyb_src cpyb 200
XSN5 f5 cpy cs5 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP5 f5 cpyb cs5 vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CS5 cs5 0 6.2p

.save v(f1) v(f2) v(f3) v(f4) v(f5) v(cs5) v(in5) v(vneg)
.control
set num_threads=1

* loop gain from the unity-feedback response, T = H / (1 - H)
ac dec 40 1k 3g
let t1 = v(f1) / (1 - v(f1))
let t2 = v(f2) / (1 - v(f2))
let t3 = v(f3) / (1 - v(f3))
let t4 = v(f4) / (1 - v(f4))
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)
let ph1 = 180 / pi * cph(t1)
let ph2 = 180 / pi * cph(t2)
let ph3 = 180 / pi * cph(t3)
let ph4 = 180 / pi * cph(t4)
meas ac ugf_follow when db1=0
meas ac ugf_copy when db2=0
meas ac ugf_8mv when db3=0
meas ac ugf_az when db4=0
meas ac ph_follow find ph1 at=ugf_follow
meas ac ph_copy find ph2 at=ugf_copy
meas ac ph_8mv find ph3 at=ugf_8mv
meas ac ph_az find ph4 at=ugf_az
meas ac gain_db_08v find db1 at=1k
meas ac gain_db_8mv find db3 at=1k
let pm_follow_deg = 180 + ph_follow
let pm_copy_deg = 180 + ph_copy
let pm_8mv_deg = 180 + ph_8mv
let pm_az_deg = 180 + ph_az
let pm_deg = min(min(pm_follow_deg, pm_copy_deg), min(pm_8mv_deg, pm_az_deg))
let gbw_mhz = ugf_follow / 1e6
print pm_deg pm_follow_deg pm_copy_deg pm_8mv_deg pm_az_deg gbw_mhz gain_db_8mv

* copy from VSSA into the trial-2 load
tran 0.1n 1.4u uic
meas tran t10 when v(cs5)=0.1 rise=1 from=1.3u
meas tran t50 when v(cs5)=0.5 rise=1 from=1.3u
let slew_vus = 0.4 / (t50 - t10) / 1e6
let after = time gt 1.3u
let bad = abs(v(cs5) - v(in5)) gt 0.72e-3
let copy_settle_ns = vecmax(time * after * bad) * 1e9 - 1300
meas tran vneg_copy_v avg v(vneg) from=1.2u to=1.3u
print slew_vus copy_settle_ns vneg_copy_v
.endc
