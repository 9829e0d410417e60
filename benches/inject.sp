krelog inject: trial errors at 8 mV, 80 mV and 0.8 V, and codes above and below the range

.include benches/converter.inc
.options klu method=trap rshunt=1e12

* clock, input levels and power-down
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Vin vin_src 0 PWL(0 0.008 1600.0n 0.008 1605.0n 0.08 2800.0n 0.08 2805.0n 0.8 4000.0n 0.8 4005.0n 0.9 5200.0n 0.9 5205.0n 0.005)
Vpd pd_src 0 0

.control
set num_threads=1

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.xcell.a xadc.xcell.b xadc.fin clk dp
tran 2n 7.0u
wrdata trials.txt xadc.xcell.a xadc.xcell.b xadc.fin clk e_samp dp vin_src
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
rusage traniter trantime tranpoints
.endc
.end
