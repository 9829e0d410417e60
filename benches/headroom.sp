krelog headroom testbench

.param pva=vdd pvd=vdig vin=0.8

vdda vdda 0 {pva}
vpd pd 0 0
xbias vdda 0 pd vbp vbn krelog_bias

* preamp with both inputs at the top of the range
vinp inp_s 0 {vin}
vinn inn_s 0 {vin}
rinp inp_s inp 500
rinn inn_s inn 1k
cinn inn 0 2p
xpre inp inn outp outn 0 vdda vdda vdda pd vbp vdda 0 krelog_preamp
cop outp 0 5f
con outn 0 5f

* replica of one tail unit at the tail's own terminal voltages, for its Vdsat
esrc rep_s 0 xpre.top 0 1
edrn rep_d 0 xpre.tail1 0 1
xrep rep_d vbp rep_s vdda sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* follower at the top of the range, sinking into the pump's rail as in the analog top
vpp pump_p 0 pulse(0 {pvd} 0 0.3n 0.3n 99.7n 200n)
vpn pump_n 0 pulse({pvd} 0 0 0.3n 0.3n 99.7n 200n)
xneg pump_p pump_n pd vneg vdda 0 krelog_negrail
vaz az 0 0
vazb azb 0 {pvd}
vfin fin_s 0 {vin}
rfin fin_s fin 1k
* no copy switch is closed here, so both copy gates (CMA_B, CMB_B) are high
xfol fin f az azb vdda vdda pd vbp vbn vneg vdda 0 krelog_follower
cf f 0 150f

* replica of the follower tail at its own terminal voltages
eftail frep_d 0 xfol.tail 0 1
efgate frep_g 0 xfol.vbpt 0 1
xfrep frep_d frep_g vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vdda xpre.top xpre.tail1 @m.xrep.msky130_fd_pr__pfet_01v8[vdsat] xfol.tail @m.xfrep.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 600n
meas tran vtop find v(xpre.top) at=580n
meas tran vtail find v(xpre.tail1) at=580n
meas tran vdsat find @m.xrep.msky130_fd_pr__pfet_01v8[vdsat] at=580n
let preamp_tail_mv = 1000 * (vtop - vtail - abs(vdsat))
echo preamp_tail_mv = $&preamp_tail_mv
meas tran ftail find v(xfol.tail) at=580n
meas tran fvdsat find @m.xfrep.msky130_fd_pr__pfet_01v8[vdsat] at=580n
meas tran fvdda find v(vdda) at=580n
let follower_tail_mv = 1000 * (fvdda - ftail - abs(fvdsat))
echo follower_tail_mv = $&follower_tail_mv
.endc
.end
