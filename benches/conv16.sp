krelog conv16: sixteen levels from 200 mV to 0.8 V through the whole converter

.include benches/converter.inc
.options klu method=trap rshunt=1e12

* clock, input levels and power-down
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Vin vin_src 0
+ PWL(0 0.2 1600.0n 0.2 1605.0n 0.219365 2800.0n 0.219365 2805.0n 0.240605 4000.0n 0.240605 4005.0n 0.263902 5200.0n 0.263902 5205.0n 0.289454 6400.0n 0.289454 6405.0n 0.31748 7600.0n 0.31748 7605.0n 0.34822 8800.0n 0.34822 8805.0n 0.381937 10000.0n 0.381937 10005.0n 0.418918 11200.0n 0.418918 11205.0n 0.459479 12400.0n 0.459479 12405.0n 0.503968 13600.0n 0.503968 13605.0n 0.552765 14800.0n 0.552765 14805.0n 0.606287 16000.0n 0.606287 16005.0n 0.66499 17200.0n 0.66499 17205.0n 0.729378 18400.0n 0.729378 18405.0n 0.8)
Vpd pd_src 0 0

.control
set num_threads=1

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.xcell.a xadc.xcell.b
tran 2n 20.5u
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.xcell.a xadc.xcell.b
rusage traniter trantime tranpoints
.endc
.end
