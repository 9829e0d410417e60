negative rail settling and supply current with the follower as its load

* supplies
VDDA vdda 0 {vdd}
VPUMP vdda vdda_pump 0
VPD pd_src 0 pwl(0 {vdig} 200n {vdig} 201n 0)
RPD pd_src pd 1k

* non-overlapping clocks, 10 MHz, 1 ns edges
VCP clkp_src 0 pulse(0 {vdig} 2n 1n 1n 46n 100n)
VCN clkn_src 0 pulse(0 {vdig} 52n 1n 1n 46n 100n)
RCP clkp_src clkp 200
RCN clkn_src clkn 200

XDUT clkp clkn pd vneg vdda_pump 0 krelog_negrail

* follower load, biased and following 0.8 V
XB vdda 0 pd vbp vbn krelog_bias
VIN fin_src 0 0.8
RIN fin_src fin 1k
XF fin f 0 azb pd vbp vbn vneg vdda 0 krelog_follower
VAZB azb 0 {vdig}
CF f 0 200f

.save v(vneg) i(VPUMP)
.control
set num_threads=1
tran 0.2n 3u uic

* settled rail and pump current
meas tran vneg_v avg v(vneg) from=2u to=3u
meas tran ipump avg i(VPUMP) from=2u to=3u

* last time outside 10 % of the settled value
let bad = abs(v(vneg) - vneg_v) gt 0.1 * abs(vneg_v)
let settle_ns = vecmax(time * bad) * 1e9 - 200
let idd_ua = ipump * 1e6
print vneg_v settle_ns idd_ua
.endc
