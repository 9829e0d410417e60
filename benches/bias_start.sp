bias start-up after supply ramp and power-down release
.param tramp=100n tpdon=1.6u tpdoff=2.2u

* supplies and power-down driver
VDDA vdda_src 0 pwl(0 0 {tramp} {vdd})
RDDA vdda_src vdda 1
VMEAS vdda vdda_bias 0
VPD pd_src 0 pwl(0 0 {tpdon} 0 {tpdon+1n} {vdig} {tpdoff} {vdig} {tpdoff+1n} 0)
RPD pd_src pd 1k
CPD pd 0 10f

XDUT vdda_bias 0 pd vbp vbn krelog_bias

* consumers' mirror gates, about 16 units on each line
XLP dlp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
VLP dlp 0 0.9
XLN dln vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
VLN vdda dln 0.9
CWP vbp 0 100f
CWN vbn 0 100f

* unit mirrors under test
XUP dup vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VUP dup 0 0.9
XUN dun vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUN vdda dun 0.9

.save i(VUP) i(VUN) i(VMEAS) v(vbp) v(vbn)
.control
set num_threads=1
tran 0.5n 3.7u uic

* unit currents, in uA
let ip = i(VUP) * 1e6
let in = i(VUN) * 1e6
meas tran ip_ramp avg ip from=1.3u to=1.5u
meas tran in_ramp avg in from=1.3u to=1.5u
meas tran ip_fin avg ip from=3.5u to=3.7u
meas tran in_fin avg in from=3.5u to=3.7u
meas tran idd_pd_a avg i(VMEAS) from=1.9u to=2.2u

* last time outside 5 % in each window
let win_ramp = time lt 1.5u
let win_pd = time gt 2.2u
let bad_p_ramp = abs(ip - ip_ramp) gt 0.05 * abs(ip_ramp)
let bad_n_ramp = abs(in - in_ramp) gt 0.05 * abs(in_ramp)
let bad_p_pd = abs(ip - ip_fin) gt 0.05 * abs(ip_fin)
let bad_n_pd = abs(in - in_fin) gt 0.05 * abs(in_fin)
let start_ramp_ns = vecmax(time * win_ramp * ((bad_p_ramp + bad_n_ramp) gt 0)) * 1e9
let start_pd_ns = vecmax(time * win_pd * ((bad_p_pd + bad_n_pd) gt 0)) * 1e9 - 2200
let start_ns = max(start_ramp_ns, start_pd_ns)

* figures
let unit_p_ua = ip_fin
let unit_n_ua = in_fin
let idd_pd_na = idd_pd_a * 1e9
print start_ns start_ramp_ns start_pd_ns unit_p_ua unit_n_ua idd_pd_na
.endc
