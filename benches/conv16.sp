krelog conv16: sixteen levels from 200 mV to 0.8 V through the whole converter

.include spice/krelog_analog.spice
.include spice/krelog_logic_cosim.inc
.options klu method=gear rshunt=1e12

* supplies
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}

* reference and input through their source impedances
Vref vref_src 0 0.8
Rref vref_src vref 50
Vin vin_src 0
+ PWL(0 0.2 1600.0n 0.2 1605.0n 0.219365 2800.0n 0.219365 2805.0n 0.240605 4000.0n 0.240605 4005.0n 0.263902 5200.0n 0.263902 5205.0n 0.289454 6400.0n 0.289454 6405.0n 0.31748 7600.0n 0.31748 7605.0n 0.34822 8800.0n 0.34822 8805.0n 0.381937 10000.0n 0.381937 10005.0n 0.418918 11200.0n 0.418918 11205.0n 0.459479 12400.0n 0.459479 12405.0n 0.503968 13600.0n 0.503968 13605.0n 0.552765 14800.0n 0.552765 14805.0n 0.606287 16000.0n 0.606287 16005.0n 0.66499 17200.0n 0.66499 17205.0n 0.729378 18400.0n 0.729378 18405.0n 0.8)
Rin vin_src vin 1k

* clock through a kit buffer, controls through 1 kohm
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Vpd pd_src 0 0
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

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
tran 2n 20.5u
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
rusage traniter trantime tranpoints
.endc
.end
