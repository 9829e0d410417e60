* krelog converter on its bench
* The deck adds the clock clk_src, the input vin_src and the power-down pd_src.

.include spice/krelog_analog.spice
.include spice/krelog_logic_cosim.inc

* supplies: analog, drivers, and the bench's clock buffer
* The buffer stands for the clock's source outside the macro, so it has its own supply.
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vdig}
Vsupc vddc 0 {vdig}

* reference and input through their source impedances
Vref vref_src 0 0.8
Rref vref_src vref 50
Rin vin_src vin 1k

* clock through a kit buffer, controls through 1 kohm
Rclk clk_src clk_in 50
Xclkbuf clk_in 0 0 vddc vddc clk sky130_fd_sc_hd__buf_4
Vrst rst_src 0 PWL(0 0 120n 0 121n {vdig})
Rrst rst_src rst_n 1k
Rpd pd_src pd 1k
Vstart start_src 0 {vdig}
Rstart start_src start 1k

* converter
Xlogic vddd 0 clk rst_n pd start dp dn q d3 d5_b d6 d7_b d8 d9_b code7 code6 code5 code4 code3 code2 code1 code0
+ done ready go e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n krelog_logic_cosim vdig={vdig}
Xadc vin vref go pd e_load e_hv e_cwa e_cwb e_cma e_cmb e_fa e_fb e_fv e_tb7 e_tb6 e_tb5 e_tb4 e_tb3 e_tb2 e_tb1
+ e_tb0 e_ta6 e_ta5 e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_bf7 e_bf6 e_bf5 e_bf4 e_bf3 e_bf2 e_bf1 e_bf0 e_samp e_bot
+ e_az e_os e_hs_b e_ra_b e_rb_b e_bs7_b e_bs6_b e_bs5_b e_bs4_b e_bs3_b e_bs2_b e_bs1_b e_bs0_b
+ e_latch_b pump_p pump_n d3 d5_b d6 d7_b d8 d9_b dp dn q vdda 0 vddd 0 krelog_analog
