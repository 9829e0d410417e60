krelog parked: supply currents in power-down with the clock stopped, after a conversion is cut short

.include benches/converter.inc
.options klu method=trap rshunt=1e12

* The logic runs in d_cosim and draws nothing, so the digital figure holds the
* drivers and their delay line alone.

* clock stopped low after 15 periods, input at the top of the range
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n 15)
Vin vin_src 0 0.8

* Power-down rises in the trials of the first conversion, so every holder and
* the latch are parked from a live state rather than from reset.
Vpd pd_src 0 PWL(0 0 1353n 0 1354n {vdig})

.control
set num_threads=1

save i(vsupa) i(vsupd) clk pd e_samp e_latch_b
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
