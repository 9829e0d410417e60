krelog wake: two power-down releases, first code at 8 mV and at 0.5 V against the last conversion

.include benches/converter.inc
.options klu method=trap rshunt=1e12

* clock and input levels
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
* The input moves from 8 mV to 0.5 V while the converter is parked. At 0.5 V the
* law gives 229.97, so the code sits mid-step and a one-step error shows.
Vin vin_src 0 PWL(0 8m 4600n 8m 4605n 0.5)

* power-down from the operating point, released 37 ns after a rising edge for
* three conversions, raised again, released 71 ns after an edge for two more
Vpd pd_src 0 PWL(0 {vdig} 237n {vdig} 238n 0 4460n 0 4461n {vdig} 4971n {vdig} 4972n 0)

.control
set num_threads=1

* run both wake-ups and keep what the post script reads
save vin_src pd e_samp done code7 code6 code5 code4 code3 code2 code1 code0
tran 1n 7.95u
wrdata wake.txt vin_src pd e_samp done code7 code6 code5 code4 code3 code2 code1 code0
rusage traniter trantime tranpoints
.endc
.end
