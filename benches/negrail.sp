krelog negative rail on the logic's pump phases, loaded by the follower at 8 mV

.include spice/krelog_logic_cosim.inc
.options klu method=trap

* supplies: analog, pump through an ammeter, logic and the clock buffer
Vsupa vdda 0 {vdd}
Vpump vdda vdda_pump 0
Vsupd vddd 0 {vdig}
Vsupc vddc 0 {vdig}

* clock through a kit buffer, stopped after 36 cycles
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n 36)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddc vddc clk sky130_fd_sc_hd__buf_4

* reset, and power-down released 37 ns after a rising edge and raised again at 3.25 us
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Vpd pd_src 0 PWL(0 {vdig} 237n {vdig} 238n 0 3250n 0 3251n {vdig})
Rpd pd_src pd 1k
Rstart start 0 1k

* logic, its pump phases and PD buffered for the analog blocks
Xlogic vddd 0 clk rst_n pd start 0 0 0 0 0 0 0 0 0 code7 code6 code5 code4 code3 code2 code1 code0
+ done ready go e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n krelog_logic_cosim vdig={vdig}
Xpdbuf pd 0 0 vddd vddd pda sky130_fd_sc_hd__buf_2

* rail, bias and follower following 8 mV through the input's 1 kohm
Xneg pump_p pump_n pda vneg vdda_pump 0 krelog_negrail
Vload vneg_f vneg 0
Xbias vdda 0 pda vbp vbn krelog_bias
Vin fin_src 0 8m
Rin fin_src fin 1k

* auto-zero from release until 0.7 us later, then following
* The follower must auto-zero first, because its offset storage floats otherwise and F then sat
* at -75 mV at ff_hot.
Vaz az_src 0 PWL(0 0 238n 0 239n {vdig} 937n {vdig} 938n 0)
Raz az_src az 200
Vazb azb_src 0 PWL(0 {vdig} 238n {vdig} 239n 0 937n 0 938n {vdig})
Razb azb_src azb 200
* no copy switch is closed here, so both copy gates (CMA_B, CMB_B) are high
Xf fin f az azb vdda vdda pda vbp vbn vneg_f vdda 0 krelog_follower
Cf f 0 200f

* the rail through two 30 ns RC sections, for its cycle average
Bcopy vneg_copy 0 V=v(vneg)
Ravg1 vneg_copy vneg_rc 30k
Cavg1 vneg_rc 0 1p
Ravg2 vneg_rc vneg_avg 30k
Cavg2 vneg_avg 0 1p

* two more followers on copies of the rail 25 mV apart, for the sensitivity of F to VNEG
Blow vneg_low 0 V=v(vneg)-25m
Bhigh vneg_high 0 V=v(vneg)+25m
Xbias2 vdda 0 pda vbp2 vbn2 krelog_bias
Xflow fin f_low az azb vdda vdda pda vbp2 vbn2 vneg_low vdda 0 krelog_follower
Cflow f_low 0 200f
Xfhigh fin f_high az azb vdda vdda pda vbp2 vbn2 vneg_high vdda 0 krelog_follower
Cfhigh f_high 0 200f

.control
set num_threads=1
save clk pd vddd vneg vneg_avg f f_low f_high vdda_pump i(vpump) i(vload)
* every net of the rail, for the devices' terminal voltages
save pump_p pump_n pda xneg.u1a xneg.u1m xneg.u1g xneg.u1b xneg.d1 xneg.u2a xneg.u2m xneg.u2g xneg.u2b xneg.d2
+ xneg.x1 xneg.x2 xneg.vdeep xneg.z xneg.zc xneg.zr xneg.pdb
tran 0.1n 4.2u
rusage traniter trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata nodes.txt pump_p pump_n pda vneg vdda_pump xneg.u1a xneg.u1m xneg.u1g xneg.u1b xneg.d1 xneg.u2a xneg.u2m
+ xneg.u2g xneg.u2b xneg.d2 xneg.x1 xneg.x2 xneg.vdeep xneg.z xneg.zc xneg.zr xneg.pdb

* release, the first edges after it, and the edges of a settled cycle
meas tran vdig_v avg v(vddd) from=0 to=200n
let half = vdig_v / 2
meas tran t_release when v(pd)=$&half fall=1
meas tran t_edge when v(clk)=$&half rise=28
meas tran t_fall when v(clk)=$&half fall=28

* settled rail, ripple, load and supply current over the last microsecond awake
meas tran vneg_v avg v(vneg) from=2.2u to=3.2u
meas tran vneg_max_v max v(vneg) from=2.2u to=3.2u
meas tran vneg_min_v min v(vneg) from=2.2u to=3.2u
meas tran vdeep_max_v max v(xneg.vdeep) from=2.2u to=3.2u
meas tran vdeep_min_v min v(xneg.vdeep) from=2.2u to=3.2u
meas tran ipump avg i(vpump) from=2.2u to=3.2u
meas tran iload avg i(vload) from=2.2u to=3.2u
let ripple_mv = (vneg_max_v - vneg_min_v) * 1e3
let idd_ua = ipump * 1e6
let load_ua = iload * 1e6
let idd_ratio = ipump / iload

* start: VNEG first below -0.3 V, and its average last outside 5 mV of the settled level
* A rail that never starts leaves the measure empty, so it starts at 1 s and the start reads far out.
let t_start = 1
meas tran t_start when v(vneg)=-0.3 fall=1
let start_ns = (t_start - t_release) * 1e9
let outside = abs(v(vneg_avg) - vneg_v) gt 5m
let settle_ns = (vecmax(time * outside * (time lt 3.2u)) - t_release) * 1e9

* drift over one conversion, 0.7 us to 1.9 us after release, one clock cycle averaged at each end
let t_early = t_release + 0.7u
let t_early_end = t_early + 100n
let t_late = t_release + 1.8u
let t_late_end = t_late + 100n
meas tran vneg_early avg v(vneg) from=$&t_early to=$&t_early_end
meas tran vneg_late avg v(vneg) from=$&t_late to=$&t_late_end
meas tran vneg_top_conv_v max v(vneg) from=$&t_early to=3.2u
let drift_mv = (vneg_late - vneg_early) * 1e3

* transfer window: the deep rail falling faster than 2 % of its steepest fall after the edge
let slope = deriv(v(xneg.vdeep))
let t_cycle_end = t_edge + 100n
meas tran slope_min min slope from=$&t_edge to=$&t_cycle_end
let threshold = 0.02 * slope_min
let t_on = 1
meas tran t_on when slope=$&threshold fall=1 from=$&t_edge to=$&t_cycle_end
* The end is the last time the rail still falls that fast, because a short blip of the
* slope early in the transfer crosses the threshold and would end it too soon.
let falling = (slope lt threshold) * (time ge t_on) * (time le t_cycle_end)
let t_off = vecmax(time * falling)
let window_start_ns = (t_on - t_edge) * 1e9
let window_end_ns = (t_off - t_edge) * 1e9

* quiet half: movement of VNEG and F from 10 ns before to 10 ns after the falling edge
let t_fall_from = t_fall - 10n
let t_fall_to = t_fall + 10n
meas tran vneg_fall_max max v(vneg) from=$&t_fall_from to=$&t_fall_to
meas tran vneg_fall_min min v(vneg) from=$&t_fall_from to=$&t_fall_to
meas tran f_fall_max max v(f) from=$&t_fall_from to=$&t_fall_to
meas tran f_fall_min min v(f) from=$&t_fall_from to=$&t_fall_to
let fall_vneg_uv = (vneg_fall_max - vneg_fall_min) * 1e6
let fall_f_uv = (f_fall_max - f_fall_min) * 1e6

* parked: VNEG back at VSSA and the pump's current with the clock stopped
meas tran vneg_park_v find v(vneg) at=4.2u
meas tran ipark avg i(vpump) from=4.0u to=4.2u
let park_na = ipark * 1e9

* sensitivity of F to a slow change of VNEG, around the settled level
meas tran f_low_v avg v(f_low) from=2.2u to=3.2u
meas tran f_high_v avg v(f_high) from=2.2u to=3.2u
let sens_uv_mv = (f_high_v - f_low_v) / 50m * 1e3
let f_rail_uv = abs(drift_mv * sens_uv_mv)

print vneg_v vneg_max_v vneg_min_v ripple_mv vdeep_max_v vdeep_min_v idd_ua load_ua idd_ratio
print start_ns settle_ns drift_mv f_rail_uv vneg_top_conv_v
print fall_vneg_uv fall_f_uv
if t_off gt t_on
  print window_start_ns window_end_ns
else
  echo negrail: no transfer was found after the rising edge
end
print vneg_park_v park_na sens_uv_mv
.endc
.end
