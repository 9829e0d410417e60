krelog running: supply current over one conversion of a back-to-back run, logic on the kit's cells

.include spice/krelog_analog.spice
.include build/bench/krelog_logic_gl.spice
.options klu method=gear rshunt=1e12

* supplies: analog, drivers, logic, and the bench's clock buffer
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}
Vsupl vddl 0 {vdig}
Vsupc vddc 0 {vdig}

* reference and input through their source impedances
* 0.17 V converts to about 170, a code with a mix of kept and discarded trials.
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0 0.17
Rin vin_src vin 1k

* clock through a kit buffer, controls through 1 kohm
* The buffer stands for the clock's source outside the macro, so it has its own supply.
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddc vddc clk sky130_fd_sc_hd__buf_4
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vstart start_src 0 {vdig}
Rstart start_src start 1k

* converter
Xlogic vddl 0 clk rst_n pd start dp dn q k1 k2 n2 n5 n6 n7 n8 n9 n13 g3 g5 g7 g8 code7 code6 code5 code4 code3
+ code2 code1 code0 done ready kgo ngo go e_load e_hv e_hs e_ra e_rb e_rf e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7
+ e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1 e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4
+ e_bf3 e_bf2 e_bf1 e_bf0 e_bs7 e_bs6 e_bs5 e_bs4 e_bs3 e_bs2 e_bs1 e_bs0 e_samp e_bot e_az e_os e_latch
+ e_pumpp e_pumpn krelog_logic_gl
Xadc vin vref kgo ngo pd go e_load e_hv e_hs e_ra e_rb e_rf e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6
+ e_tb5 e_tb4 e_tb3 e_tb2 e_tb1 e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3
+ e_bf2 e_bf1 e_bf0 e_bs7 e_bs6 e_bs5 e_bs4 e_bs3 e_bs2 e_bs1 e_bs0 e_samp e_bot e_az e_os e_latch e_pumpp
+ e_pumpn k1 k2 n2 n5 n6 n7 n8 n9 n13 g3 g5 g7 g8 dp dn q vdda 0 vddd 0 krelog_analog

.control
set num_threads=1

* two conversions back to back, the second one measured
save i(vsupa) i(vsupd) i(vsupl) done code7 code6 code5 code4 code3 code2 code1 code0
tran 1n 3.15u

* window from the first DONE to the second, twelve clock periods
let first_done = -1
let second_done = -1
meas tran first_done when v(done)=0.9 rise=1
meas tran second_done when v(done)=0.9 rise=2
let ok = (first_done gt 0) & (second_done gt first_done)
let ok = ok & (abs(second_done - first_done - 1.2u) lt 5n)

* supply currents in the window
let idda = -i(vsupa) * 1e6
let iddd = -i(vsupd) * 1e6
let iddl = -i(vsupl) * 1e6
let idda_ua = -1
let drivers_ua = -1
let logic_ua = -1
if ok
  meas tran idda_ua avg idda from=first_done to=second_done
  meas tran drivers_ua avg iddd from=first_done to=second_done
  meas tran logic_ua avg iddl from=first_done to=second_done
else
  echo running: the run did not finish two conversions twelve periods apart
end
let ok = ok & (idda_ua gt 0) & (drivers_ua gt 0) & (logic_ua gt 0)

* codes of both conversions, read 2 ns after DONE rises
let first_code = 0
let second_code = 0
let weight = 128
foreach bit code7 code6 code5 code4 code3 code2 code1 code0
  let level_first = -1
  let level_second = -1
  meas tran level_first find v($bit) at=first_done+2n
  meas tran level_second find v($bit) at=second_done+2n
  let first_code = first_code + weight * (level_first gt 0.9)
  let second_code = second_code + weight * (level_second gt 0.9)
  let ok = ok & (level_first ge 0) & (level_second ge 0)
  let weight = weight / 2
end

* total, or a failing current when a check failed
* A logic that converts wrongly draws a current of no meaning, so the second
* code must lie within 4 steps of the law's 170.
let ok = ok & (abs(second_code - 170) le 4)
if ok
  let idd_ua = idda_ua + drivers_ua + logic_ua
else
  echo running: a measurement did not complete
  let idd_ua = 1e6
end
print idd_ua idda_ua drivers_ua logic_ua first_code second_code
rusage traniter trantime tranpoints
.endc
.end
