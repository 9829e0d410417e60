krelog window: levels 0.5, 2 and 5 % above the first candidates of trials 1 to 3 through the whole converter

.include benches/converter.inc
.options klu method=trap rshunt=1e12

* clock and power-down
Vclk clk_src 0 PULSE(0 {vdig} 0 0.5n 0.5n 49.5n 100n)
Vpd pd_src 0 0

* input levels
* Written by tools/window_levels.py from the cell's schematic netlist, so do not edit the source by hand.
* Each candidate is found from the charge of the cell's capacitors and switches at tt. The follower's input
* and the switches' channel charge are left out, and the ss and ff models move the candidates by at most
* 0.22 LSB. A trial-1 level follows the 0.8 V conversion, and trial-2 levels follow codes 191 and 63.
*  1  trial3_top +0.5 %     449.1778 mV  N  223.998
*  2  800 mV                800.0000 mV  N  256.000
*  3  trial1 +0.5 %          79.4046 mV  N  127.922
*  4  trial3_top +2 %       455.8819 mV  N  224.820
*  5  trial1 +2 %            80.5897 mV  N  128.744
*  6  trial3_top +5 %       469.2902 mV  N  226.427
*  7  trial1 +5 %            82.9600 mV  N  130.351
*  8  code 191              247.7074 mV  N  191.000
*  9  trial2_top +0.5 %     252.6143 mV  N  192.088
* 10  code 191              247.7074 mV  N  191.000
* 11  trial2_top +2 %       256.3847 mV  N  192.909
* 12  trial2_top +5 %       263.9254 mV  N  194.516
* 13  code 63                24.6209 mV  N   63.000
* 14  trial2_kept +0.5 %     25.1820 mV  N   64.250
* 15  code 63                24.6209 mV  N   63.000
* 16  trial2_kept +2 %       25.5579 mV  N   65.071
* 17  trial2_kept +5 %       26.3096 mV  N   66.678
Vin vin_src 0
+ PWL(0 0.4491778 1600.0n 0.4491778 1605.0n 0.8 2800.0n 0.8 2805.0n 0.0794046 4000.0n 0.0794046
+ 4005.0n 0.4558819 5200.0n 0.4558819 5205.0n 0.08058974 6400.0n 0.08058974 6405.0n 0.4692902 7600.0n 0.4692902
+ 7605.0n 0.08296003 8800.0n 0.08296003 8805.0n 0.2477074 10000.0n 0.2477074 10005.0n 0.2526143 11200.0n 0.2526143
+ 11205.0n 0.2477074 12400.0n 0.2477074 12405.0n 0.2563847 13600.0n 0.2563847 13605.0n 0.2639254 14800.0n 0.2639254
+ 14805.0n 0.02462085 16000.0n 0.02462085 16005.0n 0.02518203 17200.0n 0.02518203 17205.0n 0.02462085 18400.0n 0.02462085
+ 18405.0n 0.02555788 19600.0n 0.02555788 19605.0n 0.02630959)

.control
set num_threads=1

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.xcell.a xadc.xcell.b
tran 2n 21.7u
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
wrdata holders.txt xadc.xcell.a xadc.xcell.b
rusage traniter trantime tranpoints
.endc
.end
