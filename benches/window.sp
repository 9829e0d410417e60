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
*  1  trial3_top +0.5 %     448.2326 mV  N  223.882
*  2  800 mV                800.0000 mV  N  256.000
*  3  trial1 +0.5 %          79.0746 mV  N  127.691
*  4  trial3_top +2 %       454.9226 mV  N  224.703
*  5  trial1 +2 %            80.2548 mV  N  128.513
*  6  trial3_top +5 %       468.3027 mV  N  226.310
*  7  trial1 +5 %            82.6152 mV  N  130.120
*  8  code 191              247.7074 mV  N  191.000
*  9  trial2_top +0.5 %     251.7984 mV  N  191.908
* 10  code 191              247.7074 mV  N  191.000
* 11  trial2_top +2 %       255.5566 mV  N  192.730
* 12  trial2_top +5 %       263.0729 mV  N  194.337
* 13  code 63                24.6209 mV  N   63.000
* 14  trial2_kept +0.5 %     25.0012 mV  N   63.850
* 15  code 63                24.6209 mV  N   63.000
* 16  trial2_kept +2 %       25.3743 mV  N   64.671
* 17  trial2_kept +5 %       26.1206 mV  N   66.278
Vin vin_src 0
+ PWL(0 0.4482326 1600.0n 0.4482326 1605.0n 0.8 2800.0n 0.8 2805.0n 0.0790746 4000.0n 0.0790746
+ 4005.0n 0.4549226 5200.0n 0.4549226 5205.0n 0.08025481 6400.0n 0.08025481 6405.0n 0.4683027 7600.0n 0.4683027
+ 7605.0n 0.08261525 8800.0n 0.08261525 8805.0n 0.2477074 10000.0n 0.2477074 10005.0n 0.2517984 11200.0n 0.2517984
+ 11205.0n 0.2477074 12400.0n 0.2477074 12405.0n 0.2555566 13600.0n 0.2555566 13605.0n 0.2630729 14800.0n 0.2630729
+ 14805.0n 0.02462085 16000.0n 0.02462085 16005.0n 0.02500116 17200.0n 0.02500116 17205.0n 0.02462085 18400.0n 0.02462085
+ 18405.0n 0.02537431 19600.0n 0.02537431 19605.0n 0.02612061)

.control
set num_threads=1

save vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0 xadc.xcell.a xadc.xcell.b
tran 2n 21.7u
wrdata codes.txt vin_src e_samp done code7 code6 code5 code4 code3 code2 code1 code0
wrdata holders.txt xadc.xcell.a xadc.xcell.b
rusage traniter trantime tranpoints
.endc
.end
