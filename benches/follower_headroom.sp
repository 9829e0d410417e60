follower input-pair tail headroom at 0.8 V input
VDDA vdda 0 {vdd}
VPD pd 0 0
VAZ az 0 0
VAZB azb 0 {vdig}
XB vdda 0 pd vbp vbn krelog_bias
VIN fin 0 0.8
XF fin f az azb pd vbp vbn vneg vdda 0 krelog_follower
VNEG vneg 0 -0.3
CF f 0 150f
.control
set num_threads=1
op

* tail Vsd above Vdsat, in mV
let vsd = v(vdda) - v(xf.tail)
let vdsat = abs(@m.xf.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let follower_tail_mv = (vsd - vdsat) * 1000
print follower_tail_mv
.endc
