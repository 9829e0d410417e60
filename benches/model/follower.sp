krelog model bench: follower error after auto-zero at 8 mV

* supplies and bias
* The follower's sinking rail is VSSA in krelog_analog, so it is here too.
VDDA vdda 0 {vdd}
VPD pd 0 0
XB vdda 0 pd vbp vbn krelog_bias
CBP vbp 0 200f
CBN vbn 0 200f

* input through the sampler's impedance, auto-zero at 8 mV then ten held levels
VIN in_src 0 pwl(0 8m 600n 8m 602n 12m 900n 12m 902n 18m 1200n 18m 1202n 25m 1500n 25m 1502n 40m
+ 1800n 40m 1802n 80m 2100n 80m 2102n 0.15 2400n 0.15 2402n 0.25 2700n 0.25 2702n 0.45 3000n 0.45
+ 3002n 0.8 3300n 0.8)
RIN in_src fin 1k
CIN fin 0 2.8p

* auto-zero to 300 ns, std-cell edges through 200 ohm
VAZ az_src 0 pwl(0 {vdig} 300n {vdig} 300.3n 0)
RAZ az_src az 200
VAZB azb_src 0 pwl(0 0 300n 0 300.3n {vdig})
RAZB azb_src azb 200
* no copy switch is closed here, so both copy gates (CMA_B, CMB_B) are high
XF fin f az azb vdda vdda pd vbp vbn 0 vdda 0 krelog_follower

* copy load through the cell's switch
CL f 0 150f
XSN f sn_on cs 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP f 0 cs vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VSN sn_on 0 {vdig}
CS cs 0 6.2p

.control
set num_threads=1
save fin f
tran 0.5n 3300n
let missing = 0
foreach t 590 890 1190 1490 1790 2090 2390 2690 2990 3290
  let tr = $t * 1e-9
  let vi = -1
  let vo = -1
  meas tran vi find v(fin) at=$&tr
  meas tran vo find v(f) at=$&tr
  if vi lt -0.5 or vo lt -0.5
    let missing = 1
  end
  let verr = 1e6 * (vo - vi)
  echo follow_point $&vi $&vo
  echo follow_error_uv at $&vi V: $&verr
end
if missing > 0
  echo follower_missing = 1
end
.endc
.end
