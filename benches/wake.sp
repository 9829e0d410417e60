krelog wake: two power-down releases, first code at 8 mV and at 0.5 V against the last conversion

.include spice/krelog_analog.spice
.include spice/krelog_logic_cosim.inc
.options klu method=gear rshunt=1e12

* supplies
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}

* reference and input through their source impedances
* The input moves from 8 mV to 0.5 V while the converter is parked. At 0.5 V the
* law gives 229.97, so the code sits mid-step and a one-step error shows.
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0 PWL(0 8m 4600n 8m 4605n 0.5)
Rin vin_src vin 1k

* clock through a kit buffer, controls through 1 kohm
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k

* power-down from the operating point, released 37 ns after a rising edge for
* three conversions, raised again, released 71 ns after an edge for two more
Vpd pd_src 0 PWL(0 {vdig} 237n {vdig} 238n 0 4460n 0 4461n {vdig} 4971n {vdig} 4972n 0)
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

* run both wake-ups and keep what the post script reads
save vin_src pd e_samp done code7 code6 code5 code4 code3 code2 code1 code0
tran 1n 7.95u
wrdata wake.txt vin_src pd e_samp done code7 code6 code5 code4 code3 code2 code1 code0
rusage traniter trantime tranpoints
.endc
.end
