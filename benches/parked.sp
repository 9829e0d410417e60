krelog parked: supply currents in power-down with the clock stopped, after a conversion is cut short, at three supply pairings

.include spice/krelog_analog.spice
.include build/bench/krelog_logic_gl.spice
.options klu method=trap rshunt=1e12

* The logic is on the kit's cells, because the Icarus engine behind d_cosim runs once in an ngspice
* process and a reset for the next pairing leaves it dead. Its own supply keeps it out of the drivers'
* figure.

* supplies: analog, drivers, logic, and the bench's clock buffer
* The buffer stands for the clock's source outside the macro, so it has its own supply.
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}
Vsupl vddl 0 {vdig}
Vsupc vddc 0 {vdig}

* reference and input at the top of the range through their source impedances
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0 0.8
Rin vin_src vin 1k

* clock through a kit buffer, stopped low after 15 periods, controls through 1 kohm
* Power-down rises in the trials of the first conversion, so every holder and
* the latch are parked from a live state rather than from reset.
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n 15)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddc vddc clk sky130_fd_sc_hd__buf_4
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Vpd pd_src 0 PWL(0 0 1353n 0 1354n {vdig})
Rpd pd_src pd 1k
Vstart start_src 0 {vdig}
Rstart start_src start 1k

* converter
Xlogic vddl 0 clk rst_n pd start dp dn q d3 d5_b d6 d7_b d8 d9_b code7 code6 code5 code4 code3 code2 code1 code0
+ done ready go e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n krelog_logic_gl
Xadc vin vref go pd e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n d3 d5_b d6 d7_b d8 d9_b dp dn q vdda 0 vddd 0 krelog_analog

* supplies as the corner sets them, read back after every reset
.csparam supply_analog={vdd} supply_digital={vdig}

.control
set num_threads=1
save i(vsupa) i(vsupd) i(vsupl) vdda vddd vddl vddc clk pd e_samp e_latch_b

* corner's own supplies first, then VDDA 1.9 V with VDD 1.7 V, then VDDA 1.7 V with VDD 1.9 V
* An analog level of 0 keeps the corner's own pair.
set failed = 0
foreach analog 0 1.9 1.7
  set pairing = corner
  if $analog > 0
    let digital = 3.6 - $analog
    alterparam vdd = $analog
    alterparam vdig = $&digital
    reset
    set pairing = vdda_low
    if $analog > 1.8
      set pairing = vdda_high
    end
  end
  let expect_analog = supply_analog
  let expect_digital = supply_digital
  if $analog > 0
    let expect_analog = $analog
    let expect_digital = 3.6 - $analog
  end
  * The logic on cells costs about 12 CPU minutes over 10 us at 1 ns steps, so each run stops at 6 us
  * and takes steps of up to 10 ns, which the quiet park allows.
  tran 1n 6u 0 10n
  rusage traniter trantime tranpoints

  * window check
  * A window past the last time point would still average, so the run's end is checked first.
  let tend = time[length(time) - 1]
  let ok = tend ge 5.99u

  * supplies of the run against the pairing
  let vdda_run = -1
  let vddd_run = -1
  let vddl_run = -1
  let vddc_run = -1
  meas tran vdda_run avg v(vdda) from=5u to=6u
  meas tran vddd_run avg v(vddd) from=5u to=6u
  meas tran vddl_run avg v(vddl) from=5u to=6u
  meas tran vddc_run avg v(vddc) from=5u to=6u
  let ok = ok & (abs(vdda_run - expect_analog) lt 1m) & (abs(vddd_run - expect_digital) lt 1m)
  let ok = ok & (abs(vddl_run - expect_digital) lt 1m) & (abs(vddc_run - expect_digital) lt 1m)

  * supply currents in two windows of the park
  let idda = -i(vsupa) * 1e6
  let iddd = -i(vsupd) * 1e6
  let iddl = -i(vsupl) * 1e6
  let idda_early = 1e9
  let iddd_early = 1e9
  let idda_late = 1e9
  let iddd_late = 1e9
  let iddl_late = 1e9
  meas tran idda_early avg idda from=3u to=4u
  meas tran iddd_early avg iddd from=3u to=4u
  meas tran idda_late avg idda from=5u to=6u
  meas tran iddd_late avg iddd from=5u to=6u
  meas tran iddl_late avg iddl from=5u to=6u

  * park state in the late window
  let pd_min = -1
  let clk_max = 1e3
  meas tran pd_min min v(pd) from=5u to=6u
  meas tran clk_max max v(clk) from=5u to=6u
  let ok = ok & (pd_min gt expect_digital - 0.1) & (clk_max lt 0.2)
  let ok = ok & (idda_late lt 1e8) & (iddd_late lt 1e8) & (iddl_late lt 1e8)
  let ok = ok & (idda_early lt 1e8) & (iddd_early lt 1e8)
  if not ok
    echo parked: at VDDA $&vdda_run V and VDD $&vddd_run V the run or a measurement did not complete, the supplies missed the pairing, or the converter was not parked
    set failed = 1
  end
  let idda_drift = idda_early - idda_late
  echo parked at VDDA $&vdda_run V, VDD $&vddd_run V: VDDA $&idda_late uA, drivers $&iddd_late uA, logic $&iddl_late uA, drift $&idda_drift uA
  set idda_$pairing = "$&idda_late"
  set drivers_$pairing = "$&iddd_late"
  set logic_$pairing = "$&iddl_late"
  set drift_$pairing = "$&idda_drift"
end

* figures: the worst pairing, or a large current when a check failed
let idda_corner_ua = $idda_corner
let idda_vdda_high_ua = $idda_vdda_high
let idda_vdda_low_ua = $idda_vdda_low
let drivers_corner_ua = $drivers_corner
let drivers_vdda_high_ua = $drivers_vdda_high
let drivers_vdda_low_ua = $drivers_vdda_low
let logic_corner_ua = $logic_corner
let idda_drift_ua = $drift_corner
let idda_ua = idda_corner_ua
if idda_vdda_high_ua gt idda_ua
  let idda_ua = idda_vdda_high_ua
end
if idda_vdda_low_ua gt idda_ua
  let idda_ua = idda_vdda_low_ua
end
let drivers_ua = drivers_corner_ua
if drivers_vdda_high_ua gt drivers_ua
  let drivers_ua = drivers_vdda_high_ua
end
if drivers_vdda_low_ua gt drivers_ua
  let drivers_ua = drivers_vdda_low_ua
end
if $failed > 0
  let idda_ua = 1e6
  let drivers_ua = 1e6
end
print idda_ua idda_corner_ua idda_vdda_high_ua idda_vdda_low_ua idda_drift_ua
print drivers_ua drivers_corner_ua drivers_vdda_high_ua drivers_vdda_low_ua logic_corner_ua
.endc
.end
