follower loop gain, phase margin and copy settling on the pump's rail

.options klu method=trap

* follower as the top biases and supplies it
* cm_b is low while a last copy switch is closed, as CMA_B and CMB_B in the top
.subckt follower_top fin f az az_b cm_b pump_p pump_n vneg vdda
XB vdda 0 0 vbp vbn krelog_bias
CBP vbp 0 200f
CBN vbn 0 200f
XN pump_p pump_n 0 vneg vdda 0 krelog_negrail
XF fin f az az_b cm_b vdda 0 vbp vbn vneg vdda 0 krelog_follower
.ends

* trial-2 load on target B as drawn in krelog_cell
* Cr_64 has its top plate on the target and its bottom plate on F during the copy.
* One copy pair drives the wide and the last copy switch and the bottom-plate switch,
* and one reset drives the target reset and the bottom plate's share switch.
.subckt trial2_load f b reset copy copy_b high vdda
XCSB b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=49 m=49
XCTBR b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=6.0 MF=1 m=1
CWIREB b 0 30f m=1
CTB b 0 2.50f m=1
XCHB1 b hmb sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCHB2 hmb 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCR6 rt6 rb6 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=117 m=117
CPB6 rb6 0 234.00f m=1
CPT6 rt6 0 10.85f m=1
XSTB6N rt6 high b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSTB6P rt6 0 b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSBF6N rb6 copy f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSBF6P rb6 copy_b f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSBS6 rb6 reset 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSRB b reset 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSCWBN b copy f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSCWBP b copy_b f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XDCWBN b copy_b b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XDCWBP b copy b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* dummies on F too, as in the cell
XDFWBN f copy_b f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XDFWBP f copy f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSCMBN b copy f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSCMBP b copy_b f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XDCMBN b copy_b b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XDCMBP b copy b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CWIREF f 0 100f m=1
.ends

* supplies
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdig}

* pump phases as the logic makes them
* Both toggle at every rising clock edge (every 100 ns) through dac bridges with 0.3 ns edges.
VPP pump_p 0 pulse(0 {vdig} 0 0.3n 0.3n 99.7n 200n)
VPN pump_n 0 pulse({vdig} 0 0 0.3n 0.3n 99.7n 200n)

* auto-zero for 200 ns from 800 ns, after the rail has settled at every corner (about 650 ns at ss_cold)
VAZ az_src 0 pwl(0 0 800n 0 801n {vdig} 1000n {vdig} 1001n 0)
RAZ az_src az 200
VAZB azb_src 0 pwl(0 {vdig} 800n {vdig} 801n 0 1000n 0 1001n {vdig})
RAZB azb_src azb 200

* target reset for 3 ns from 5 ns after a clock edge, as the top resets a target, then copy from 8 ns on
VRST rst_src 0 pwl(0 0 1104n 0 1105n {vdig} 1107n {vdig} 1108n 0)
RRST rst_src rst 200
VCPY cpy_src 0 pwl(0 0 1108n 0 1109n {vdig})
RCPY cpy_src cpy 200
VCPYB cpyb_src 0 pwl(0 {vdig} 1108n {vdig} 1109n 0)
RCPYB cpyb_src cpyb 200

* probe tones, 0.2 mV each from 1.2 us, after the copy has settled
* Every tone lies on the 0.5 MHz grid of the 2 us window from 1.3 us, and no two
* differ by a multiple of 5 MHz, so neither the pump's harmonics nor their mixing
* products fall on a tone. The grid holds nine such tones, and the lowest reach the
* auto-zero loop's crossover near 2 MHz at ss_cold.
VT1 tone1 0 sin(0 0.2m 1.5meg 1200n)
VT2 tone2 tone1 sin(0 0.2m 3meg 1200n)
VT3 tone3 tone2 sin(0 0.2m 4meg 1200n)
VT4 tone4 tone3 sin(0 0.2m 5.5meg 1200n)
VT5 tone5 tone4 sin(0 0.2m 9.5meg 1200n)
VT6 tone6 tone5 sin(0 0.2m 16meg 1200n)
VT7 tone7 tone6 sin(0 0.2m 27meg 1200n)
VT8 tone8 tone7 sin(0 0.2m 43.5meg 1200n)
VT9 probe tone8 sin(0 0.2m 72.5meg 1200n)

* follow, light load, at 0.8 V and 8 mV
VLF1 src_follow probe dc 0.8 ac 1
RIF1 src_follow fin_follow 1k
XFOLLOW fin_follow f_follow az azb vdig pump_p pump_n vneg_follow vdda follower_top
CLF1 f_follow 0 150f
VLF2 src_follow_8mv probe dc 8m ac 1
RIF2 src_follow_8mv fin_follow_8mv 1k
XFOLLOW8 fin_follow_8mv f_follow_8mv az azb vdig pump_p pump_n vneg_follow_8mv vdda follower_top
CLF2 f_follow_8mv 0 150f

* copy into the trial-2 load, then held, at 0.8 V and 8 mV
* F starts from a tenth of the level, as on the candidate of a discarded trial 1, and the input
* moves back to the holder 5 ns after the edge, as the top's follower input does.
VLC1 src_copy probe pwl(0 0.8 1060n 0.8 1061n 0.08 1105n 0.08 1106n 0.8)
RIC1 src_copy fin_copy 1k
XCOPY fin_copy f_copy az azb cpyb pump_p pump_n vneg_copy vdda follower_top
XLC1 f_copy b_copy rst cpy cpyb vdig vdda trial2_load
VLC2 src_copy_8mv probe pwl(0 8m 1060n 8m 1061n 0.8m 1105n 0.8m 1106n 8m)
RIC2 src_copy_8mv fin_copy_8mv 1k
XCOPY8 fin_copy_8mv f_copy_8mv az azb cpyb pump_p pump_n vneg_copy_8mv vdda follower_top
XLC2 f_copy_8mv b_copy_8mv rst cpy cpyb vdig vdda trial2_load

* auto-zero loop, AZ held, light load
VLA1 src_az probe 0.8
RIA1 src_az fin_az 1k
XAZ fin_az f_az vdig 0 vdig pump_p pump_n vneg_az vdda follower_top
CLA1 f_az 0 150f
VLA2 src_az_8mv probe 8m
RIA2 src_az_8mv fin_az_8mv 1k
XAZ8 fin_az_8mv f_az_8mv vdig 0 vdig pump_p pump_n vneg_az_8mv vdda follower_top
CLA2 f_az_8mv 0 150f

* rail and stored zero of the follow cases for the ac run
* The switches stay open in the transient. Before the ac run they close onto the
* pump's mean level and the stored zero, which would otherwise float in the
* operating point, so the ac run leaves the ripple out.
.model pin sw vt=0.5 vh=0.1 ron=1 roff=1e14
VPIN pin 0 0
SNF1 vneg_follow vneg_pin_follow pin 0 pin
VNF1 vneg_pin_follow 0 -0.3
SZF1 xfollow.xf.az1 az1_pin_follow pin 0 pin
VZF1 az1_pin_follow 0 0.8
SZF2 xfollow.xf.az2 az2_pin_follow pin 0 pin
VZF2 az2_pin_follow 0 0.8
SNF2 vneg_follow_8mv vneg_pin_follow_8mv pin 0 pin
VNF2 vneg_pin_follow_8mv 0 -0.3
SZF3 xfollow8.xf.az1 az1_pin_follow_8mv pin 0 pin
VZF3 az1_pin_follow_8mv 0 8m
SZF4 xfollow8.xf.az2 az2_pin_follow_8mv pin 0 pin
VZF4 az2_pin_follow_8mv 0 8m

.save v(fin_follow) v(f_follow) v(fin_follow_8mv) v(f_follow_8mv) v(fin_copy) v(f_copy)
+ v(fin_copy_8mv) v(f_copy_8mv) v(fin_az) v(f_az) v(fin_az_8mv) v(f_az_8mv)
+ v(vneg_follow) v(vneg_follow_8mv) v(vneg_copy)
+ v(xfollow.xf.az1) v(xfollow.xf.az2) v(xfollow8.xf.az1) v(xfollow8.xf.az2) v(b_copy) v(b_copy_8mv)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transient, kept from the copy on
tran 0.1n 3.3u 1.1u 0.4n uic
wrdata loop.txt fin_follow f_follow fin_follow_8mv f_follow_8mv fin_copy f_copy fin_copy_8mv f_copy_8mv fin_az f_az fin_az_8mv f_az_8mv

* rail levels from the pump, at the copy and over the window
let vneg_copy_v = 1e3
let vneg_follow_v = 1e3
let vneg_follow_8mv_v = 1e3
meas tran vneg_copy_v avg v(vneg_copy) from=1100n to=1200n
meas tran vneg_follow_v avg v(vneg_follow) from=1.3u to=3.3u
meas tran vneg_follow_8mv_v avg v(vneg_follow_8mv) from=1.3u to=3.3u
let ok = (vneg_copy_v lt 1e2) & (vneg_follow_v lt 1e2) & (vneg_follow_8mv_v lt 1e2)
if ok
  print vneg_copy_v vneg_follow_v vneg_follow_8mv_v
else
  echo follower_loop: a rail level was not measured
end

* copy settling: last time outside 0.72 mV of FIN before the next pump edge
let target_reset_v = 1e3
meas tran target_reset_v find v(b_copy) at=1107n
let inside = (time ge 1108n) * (time lt 1199n)
let bad = abs(v(b_copy) - v(fin_copy)) gt 0.72m
let last_bad = vecmax(time * inside * bad)
let copy_settle_ns = last_bad * 1e9 - 1108
if (abs(target_reset_v) lt 10m) & (last_bad lt 1198n)
  print copy_settle_ns
else
  echo follower_loop: the target was not reset, or the copy had not settled 90 ns after it began
end

* copy error when the wide switch opens, 42 ns into the copy, in steps of each level
* At 8 mV a step is 146 uV, so a slow tail of the copy that the 0.72 mV bound above
* hides is several steps there.
let copy_target_08 = 1e3
let copy_input_08 = -1e3
let copy_target_8m = 1e3
let copy_input_8m = -1e3
meas tran copy_target_08 find v(b_copy) at=1150n
meas tran copy_input_08 find v(fin_copy) at=1150n
meas tran copy_target_8m find v(b_copy_8mv) at=1150n
meas tran copy_input_8m find v(fin_copy_8mv) at=1150n
let copy_err_08_lsb = (copy_target_08 - copy_input_08) / (0.8 * 0.0182)
let copy_err_8mv_lsb = (copy_target_8m - copy_input_8m) / (8m * 0.0182)
if (abs(copy_err_08_lsb) lt 1e3) & (abs(copy_err_8mv_lsb) lt 1e3)
  let copy_err_lsb = max(abs(copy_err_08_lsb), abs(copy_err_8mv_lsb))
  print copy_err_08_lsb copy_err_8mv_lsb copy_err_lsb
else
  echo follower_loop: the copy error was not measured
end

* stored zero of the follow cases
let az1_follow = 1e3
let az2_follow = 1e3
let az1_follow_8mv = 1e3
let az2_follow_8mv = 1e3
meas tran az1_follow avg v(xfollow.xf.az1) from=1.3u to=3.3u
meas tran az2_follow avg v(xfollow.xf.az2) from=1.3u to=3.3u
meas tran az1_follow_8mv avg v(xfollow8.xf.az1) from=1.3u to=3.3u
meas tran az2_follow_8mv avg v(xfollow8.xf.az2) from=1.3u to=3.3u
let ok = ok & (az1_follow lt 1e2) & (az2_follow lt 1e2) & (az1_follow_8mv lt 1e2) & (az2_follow_8mv lt 1e2)

* loop gain at 1 kHz on the rail's mean level
if ok
  alter vnf1 dc = vneg_follow_v
  alter vzf1 dc = az1_follow
  alter vzf2 dc = az2_follow
  alter vnf2 dc = vneg_follow_8mv_v
  alter vzf3 dc = az1_follow_8mv
  alter vzf4 dc = az2_follow_8mv
  alter vpin dc = 1
  ac lin 1 1k 1k
  let gain_db_08v = db(v(f_follow) / (v(fin_follow) - v(f_follow)))
  let gain_db_8mv = db(v(f_follow_8mv) / (v(fin_follow_8mv) - v(f_follow_8mv)))
  print gain_db_08v gain_db_8mv
else
  echo follower_loop: a stored zero was not measured, so the loop gain was not run
end
rusage traniter trantime tranpoints
.endc
