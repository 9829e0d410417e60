krelog delay line: tap delays after GO rises and after it falls

.include build/netlist/krelog_drivers.spice

* supply and the line's start with the logic's 0.3 ns edges
Vsupd vddd 0 {vdig}
Vgo go 0 PULSE(0 {vdig} 10n 0.3n 0.3n 40n 100n)

* every other enable held open, so the gate drivers sit still
Vlow low 0 0
Xdrivers go low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low
+ l l_b hv hv_b cwa cwa_b cwb cwb_b cma cma_b cmb cmb_b fa fa_b fb fb_b fv fv_b tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ tb7_b tb6_b tb5_b tb4_b tb3_b tb2_b tb1_b tb0_b ta6 ta5 ta4 ta3 ta2 ta1 ta0 ta6_b ta5_b ta4_b ta3_b ta2_b ta1_b
+ ta0_b bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 bf7_b bf6_b bf5_b bf4_b bf3_b bf2_b bf1_b bf0_b samp samp_b bot bot_b
+ azon azon_b oson oson_b hs ra rb bs7 bs6 bs5 bs4 bs3 bs2 bs1 bs0 latch pda d3 d5_b d6 d7_b d8 d9_b
+ vddd 0 krelog_drivers

.control
set num_threads=1
tran 10p 100n
meas tran supply avg v(vddd) from=1n to=2n
let half = supply / 2
meas tran go_rise when v(go)=half rise=1
meas tran go_fall when v(go)=half fall=1
meas tran d3_rise when v(d3)=half rise=1
meas tran d3_fall when v(d3)=half fall=1
meas tran d5_rise when v(d5_b)=half fall=1
meas tran d5_fall when v(d5_b)=half rise=1
meas tran d6_rise when v(d6)=half rise=1
meas tran d6_fall when v(d6)=half fall=1
meas tran d7_rise when v(d7_b)=half fall=1
meas tran d7_fall when v(d7_b)=half rise=1
meas tran d8_rise when v(d8)=half rise=1
meas tran d8_fall when v(d8)=half fall=1
meas tran d9_rise when v(d9_b)=half fall=1
meas tran d9_fall when v(d9_b)=half rise=1
let out_d3_ns = (d3_rise - go_rise) * 1e9
let out_d5_ns = (d5_rise - go_rise) * 1e9
let out_d6_ns = (d6_rise - go_rise) * 1e9
let out_d7_ns = (d7_rise - go_rise) * 1e9
let out_d8_ns = (d8_rise - go_rise) * 1e9
let out_d9_ns = (d9_rise - go_rise) * 1e9
let back_d3_ns = (d3_fall - go_fall) * 1e9
let back_d5_ns = (d5_fall - go_fall) * 1e9
let back_d6_ns = (d6_fall - go_fall) * 1e9
let back_d7_ns = (d7_fall - go_fall) * 1e9
let back_d8_ns = (d8_fall - go_fall) * 1e9
let back_d9_ns = (d9_fall - go_fall) * 1e9
print out_d3_ns out_d5_ns out_d6_ns out_d7_ns out_d8_ns out_d9_ns
print back_d3_ns back_d5_ns back_d6_ns back_d7_ns back_d8_ns back_d9_ns
.endc
.end
