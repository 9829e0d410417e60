krelog parked: supply currents in power-down with the clock stopped, after a conversion is cut short

.include spice/krelog_analog.spice
.include spice/krelog_logic_cosim.inc
.options klu method=gear rshunt=1e12

* supplies: analog, drivers, and the bench's clock buffer
* The logic runs in d_cosim and draws nothing, so the digital figure holds the
* drivers and their delay taps alone.
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}
Vsupc vddc 0 {vdig}

* reference and input through their source impedances
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0 0.8
Rin vin_src vin 1k

* clock through a kit buffer, stopped low after 15 periods
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n 15)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddc vddc clk sky130_fd_sc_hd__buf_4

* controls through 1 kohm
* Power-down rises in the trials of the first conversion, so every holder and
* the latch are parked from a live state rather than from reset.
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Vpd pd_src 0 PWL(0 0 1353n 0 1354n {vdig})
Rpd pd_src pd 1k
Vstart start_src 0 {vdig}
Rstart start_src start 1k

* converter
Xlogic vddd 0 clk rst_n pd start dp dn q k1 k2 n2 n5 n6 n7 n8 n9 n13 g3 g5 g7 g8 code7 code6 code5 code4 code3
+ code2 code1 code0 done ready kgo ngo go e_load e_hv e_hs e_ra e_rb e_rf e_cwa e_cwb e_cma e_cmb e_fa e_fb
+ e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1 e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6
+ e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_bs7 e_bs6 e_bs5 e_bs4 e_bs3 e_bs2 e_bs1 e_bs0 e_samp e_bot e_az e_os
+ e_latch e_pumpp e_pumpn
+ krelog_logic_cosim vdig={vdig}
Xadc vin vref kgo ngo pd go e_load e_hv e_hs e_ra e_rb e_rf e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6
+ e_tb5 e_tb4 e_tb3 e_tb2 e_tb1 e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3
+ e_bf2 e_bf1 e_bf0 e_bs7 e_bs6 e_bs5 e_bs4 e_bs3 e_bs2 e_bs1 e_bs0 e_samp e_bot e_az e_os e_latch e_pumpp
+ e_pumpn k1 k2 n2 n5 n6 n7 n8 n9 n13 g3 g5 g7 g8 dp dn q vdda 0 vddd 0 krelog_analog

.control
set num_threads=1

save i(vsupa) i(vsupd) clk pd e_samp e_latch
tran 1n 10u

* window check
* A window past the last time point would still average, so the run's end is checked first.
let tend = time[length(time) - 1]
let ok = tend ge 9.99u

* supply currents in two windows of the park
let idda = -i(vsupa) * 1e6
let iddd = -i(vsupd) * 1e6
let idda_early = 1e9
let iddd_early = 1e9
let idda_late = 1e9
let iddd_late = 1e9
meas tran idda_early avg idda from=5u to=6u
meas tran iddd_early avg iddd from=5u to=6u
meas tran idda_late avg idda from=9u to=10u
meas tran iddd_late avg iddd from=9u to=10u

* park state in the late window
meas tran pd_min min v(pd) from=9u to=10u
meas tran clk_max max v(clk) from=9u to=10u
let ok = ok & (pd_min gt 1.5) & (clk_max lt 0.2)
let ok = ok & (idda_late lt 1e8) & (iddd_late lt 1e8) & (idda_early lt 1e8) & (iddd_early lt 1e8)

* figures, or a large current when a check failed
if ok
  let idda_ua = idda_late
  let drivers_ua = iddd_late
else
  echo parked: the run or one of its measurements did not complete, or the converter was not parked
  let idda_ua = 1e6
  let drivers_ua = 1e6
end
let idda_drift_ua = idda_early - idda_late
let drivers_drift_ua = iddd_early - iddd_late
print idda_ua drivers_ua idda_drift_ua drivers_drift_ua
rusage traniter trantime tranpoints
.endc
.end
