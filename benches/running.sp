krelog running: supply current over one conversion of a back-to-back run at two input levels, logic on the kit's cells

.include spice/krelog_analog.spice
.include build/bench/krelog_logic_gl.spice
.options klu method=trap rshunt=1e12

* supplies: analog, drivers, logic, and the bench's clock buffer
* The buffer stands for the clock's source outside the macro, so it has its own supply.
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}
Vsupl vddl 0 {vdig}
Vsupc vddc 0 {vdig}

* reference and input through their source impedances
* The control block sets the input level of each run.
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0 0.17
Rin vin_src vin 1k

* clock through a kit buffer, controls through 1 kohm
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
Xlogic vddl 0 clk rst_n pd start dp dn q d3 d5_b d6 d7_b d8 d9_b code7 code6 code5 code4 code3 code2 code1 code0
+ done ready go e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n krelog_logic_gl
Xadc vin vref go pd e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n d3 d5_b d6 d7_b d8 d9_b dp dn q vdda 0 vddd 0 krelog_analog

.control
set num_threads=1
save i(vsupa) i(vsupd) i(vsupl) ready done code7 code6 code5 code4 code3 code2 code1 code0

* one run per input level, each stopped just after its second DONE
* At 0.17 V (code 170) kept and discarded trials mix, and at 0.8 V every copy starts from VSSA and
* charges the array to the top of the range.
foreach level 170 800
  let vlevel = $level / 1000
  alter vin dc = $&vlevel
  tran 1n 3.105u

  * window from the first DONE to the second, twelve clock periods
  * The second conversion follows the first without an idle cycle, so the window holds the load,
  * sampling and auto-zero switching that opens every conversion of a back-to-back run.
  let ready_rise = -1
  let first_done = -1
  let second_done = -1
  meas tran ready_rise when v(ready)=0.9 rise=1
  meas tran first_done when v(done)=0.9 rise=1
  meas tran second_done when v(done)=0.9 rise=2
  let ok = (ready_rise gt 0) & (first_done gt ready_rise) & (second_done gt first_done)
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
    echo running: the conversion at $level mV did not span twelve periods from DONE to DONE
  end
  let ok = ok & (idda_ua gt 0) & (drivers_ua gt 0) & (logic_ua gt 0)

  * code of the second conversion, read 2 ns after DONE rises
  let code = 0
  let weight = 128
  foreach bit code7 code6 code5 code4 code3 code2 code1 code0
    let bit_level = -1
    meas tran bit_level find v($bit) at=second_done+2n
    let code = code + weight * (bit_level gt 0.9)
    let ok = ok & (bit_level gt -0.5)
    let weight = weight / 2
  end

  * total, or a failing current when a check failed
  * A logic that converts wrongly draws a current of no meaning, so the code must lie within
  * 4 steps of the law's code (half-step offset, at most 255).
  let law = floor(256 + ln(vlevel / 0.8) / ln(1.0182) + 0.5)
  if law gt 255
    let law = 255
  end
  let ok = ok & (abs(code - law) le 4)
  if ok
    let idd = idda_ua + drivers_ua + logic_ua
  else
    echo running: a measurement at $level mV did not complete
    let idd = 1e6
  end
  echo running at $level mV: total $&idd uA, VDDA $&idda_ua, drivers $&drivers_ua, logic $&logic_ua, code $&code
  set idd_$level = "$&idd"
  set idda_$level = "$&idda_ua"
  set drivers_$level = "$&drivers_ua"
  set logic_$level = "$&logic_ua"
  set code_$level = "$&code"
end

* worse of the two levels
let idd_170mv_ua = $idd_170
let idda_170mv_ua = $idda_170
let drivers_170mv_ua = $drivers_170
let logic_170mv_ua = $logic_170
let code_170mv = $code_170
let idd_800mv_ua = $idd_800
let idda_800mv_ua = $idda_800
let drivers_800mv_ua = $drivers_800
let logic_800mv_ua = $logic_800
let code_800mv = $code_800
let idd_ua = idd_170mv_ua
if idd_800mv_ua gt idd_ua
  let idd_ua = idd_800mv_ua
end
print idd_ua idd_170mv_ua idda_170mv_ua drivers_170mv_ua logic_170mv_ua code_170mv
print idd_800mv_ua idda_800mv_ua drivers_800mv_ua logic_800mv_ua code_800mv
rusage traniter trantime tranpoints
.endc
.end
