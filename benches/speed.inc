* krelog speed: three levels through the whole converter
* The deck sets the solver options, so a run and its reference differ in them alone.

.include benches/converter.inc

* clock, input levels and power-down
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Vin vin_src 0 PWL(0 0.2 1600n 0.2 1605n 0.8 2800n 0.8 2805n 0.45)
Vpd pd_src 0 0

.control
set num_threads=1

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.f xadc.vs xadc.latch clk
tran 2n 4.4u
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
wrdata decide.txt xadc.f xadc.vs xadc.latch clk
rusage traniter trantime tranpoints
.endc
