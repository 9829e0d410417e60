krelog swing: decisions after F comes down from the holder, through the follower

* levels and the candidate's distance from VS, 0.25 LSB
.param pvd=vdig vlevel=80m step=0.0045 tedge=0.2n
.param h1='min(10*vlevel, 0.8)' h2='min(3*vlevel, 0.8)' h3='min(1.8*vlevel, 0.8)' h4='min(1.0182*vlevel, 0.8)'
.param cup='vlevel*(1+step)' cdown='vlevel*(1-step)'
.csparam halfana='vdd/2'

.option chgtol=1e-16

* supplies
vdda vdda 0 {vdd}
vdig vdig 0 {pvd}
vpd pd 0 0

* bias and the follower's rail, pumped at every rising edge as the top does
xbias vdda 0 pd vbp vbn krelog_bias
vpp pump_p 0 pulse(0 {pvd} 0 0.3n 0.3n 99.7n 200n)
vpn pump_n 0 pulse({pvd} 0 0 0.3n 0.3n 99.7n 200n)
xrail pump_p pump_n pd vneg vdda 0 krelog_negrail

* input held by the sampler from 553 ns
vsrc src 0 {vlevel}
rsrc src vin 1k
vbot bot_d 0 pwl(0 {pvd} 550n {pvd} {550n+tedge} 0 556n 0 {556n+tedge} {pvd})
vbotb botb_d 0 pwl(0 0 550n 0 {550n+tedge} {pvd} 556n {pvd} {556n+tedge} 0)
vsamp samp_d 0 pwl(0 {pvd} 553n {pvd} {553n+tedge} 0)
vsampb sampb_d 0 pwl(0 0 553n 0 {553n+tedge} {pvd})
rsamp samp_d samp 100
rsampb sampb_d sampb 100
rbot bot_d bot 100
rbotb botb_d botb 100
xsmp vin vs samp sampb bot botb vdda 0 krelog_sampler

* follower input as the target gives it, one trial a cycle from 700 ns, holders 10, 3, 1.8 and
* alpha times VS
* The input moves to the holder 4 ns after the edge and falls to the candidate with the
* share from 57 ns, as read from the whole converter's target at tt.
vfin fin_src 0 pwl(0 {vlevel}
+ 704n {vlevel} 707n {h1} 757n {h1} 759n {cup+0.75*(h1-cup)} 762n {cup+0.18*(h1-cup)} 764n {cup+0.04*(h1-cup)} 766n {cup+0.01*(h1-cup)} 772n {cup}
+ 804n {cup} 807n {h1} 857n {h1} 859n {cdown+0.75*(h1-cdown)} 862n {cdown+0.18*(h1-cdown)} 864n {cdown+0.04*(h1-cdown)} 866n {cdown+0.01*(h1-cdown)} 872n {cdown}
+ 904n {cdown} 907n {h2} 957n {h2} 959n {cup+0.75*(h2-cup)} 962n {cup+0.18*(h2-cup)} 964n {cup+0.04*(h2-cup)} 966n {cup+0.01*(h2-cup)} 972n {cup}
+ 1004n {cup} 1007n {h2} 1057n {h2} 1059n {cdown+0.75*(h2-cdown)} 1062n {cdown+0.18*(h2-cdown)} 1064n {cdown+0.04*(h2-cdown)} 1066n {cdown+0.01*(h2-cdown)} 1072n {cdown}
+ 1104n {cdown} 1107n {h3} 1157n {h3} 1159n {cup+0.75*(h3-cup)} 1162n {cup+0.18*(h3-cup)} 1164n {cup+0.04*(h3-cup)} 1166n {cup+0.01*(h3-cup)} 1172n {cup}
+ 1204n {cup} 1207n {h3} 1257n {h3} 1259n {cdown+0.75*(h3-cdown)} 1262n {cdown+0.18*(h3-cdown)} 1264n {cdown+0.04*(h3-cdown)} 1266n {cdown+0.01*(h3-cdown)} 1272n {cdown}
+ 1304n {cdown} 1307n {h4} 1357n {h4} 1359n {cup+0.75*(h4-cup)} 1362n {cup+0.18*(h4-cup)} 1364n {cup+0.04*(h4-cup)} 1366n {cup+0.01*(h4-cup)} 1372n {cup}
+ 1404n {cup} 1407n {h4} 1457n {h4} 1459n {cdown+0.75*(h4-cdown)} 1462n {cdown+0.18*(h4-cdown)} 1464n {cdown+0.04*(h4-cdown)} 1466n {cdown+0.01*(h4-cdown)} 1472n {cdown})
rfin fin_src fin 1k

* follower auto-zero until 500 ns, then the copy gates of eight trials
vaz az_d 0 pwl(0 0 300n 0 {300n+tedge} {pvd} 500n {pvd} {500n+tedge} 0)
vazb azb_d 0 pwl(0 {pvd} 300n {pvd} {300n+tedge} 0 500n 0 {500n+tedge} {pvd})
raz az_d az 200
razb azb_d azb 200
vcm cm_d 0 pulse({pvd} 0 708n {tedge} {tedge} 48n 100n 8)
rcm cm_d cm_b 100
xfol fin f az azb cm_b vdig pd vbp vbn vneg vdda 0 krelog_follower

* switches of the cell on F, open
* Cell devices from krelog_cell. The copy switches stay open, so F carries no target while
* it follows the holder: that part of the swing is lighter than in the top.
.subckt f_side f vdig vdda
chold held 0 2p
XSBF7N rb7 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF7P rb7 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF6N rb6 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF6P rb6 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF5N rb5 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF5P rb5 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF4N rb4 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF4P rb4 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF3N rb3 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF3P rb3 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF2N rb2 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF2P rb2 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF1N rb1 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF1P rb1 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF0N rb0 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSBF0P rb0 vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rb7 rb7 0 1
rb6 rb6 0 1
rb5 rb5 0 1
rb4 rb4 0 1
rb3 rb3 0 1
rb2 rb2 0 1
rb1 rb1 0 1
rb0 rb0 0 1
XSCWAN held 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCWAP held vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDFWAN f vdig f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDFWAP f 0 f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCMAN held 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCMAP held vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCWBN held 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCWBP held vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDFWBN f vdig f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDFWBP f 0 f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCMBN held 0 f 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XSCMBP held vdig f vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
CWIREF f 0 100f
.ends
xside f vdig vdda f_side

* offset storage until 650 ns, latch clock at the end of each trial
vos os_d 0 pwl(0 {pvd} 650n {pvd} {650n+tedge} 0)
vosb osb_d 0 pwl(0 0 650n 0 {650n+tedge} {pvd})
ros os_d os 100
rosb osb_d osb 100
vlat lat_d 0 pulse(0 {pvd} 800n 0.3n 0.3n 49.7n 100n 8)
rlat lat_d latch 100

* comparator as the top wires it
xpre f vs outp outn os osb cm_b vdig pd vbp vdda 0 krelog_preamp
xlat outp outn latch dp dn q qb vdda 0 krelog_latch
cdp dp 0 20f
cdn dn 0 20f

.control
set num_threads=1
save vs f fin outp outn dp dn latch xpre.eq
set errors = 0
set trials = 0
set signs = ( 1 -1 1 -1 1 -1 1 -1 )
foreach level 8m 80m 0.8
  alterparam vlevel=$level
  reset
  tran 0.1n 1510n

  * F - VS that the preamp stored as its zero
  let fos = -1
  let vos = -1
  meas tran fos find v(f) at=649n
  meas tran vos find v(vs) at=649n
  let stored_uv = 1e6 * (fos - vos)
  echo stored F - VS at level $level: $&stored_uv uV
  let k = 0
  foreach s $signs
    let tread = 805e-9 + 100e-9 * k
    let tlast = tread - 10e-9
    let dk = -1
    let fk = -1
    let vk = -1
    meas tran dk find v(dp) at=$&tread
    meas tran fk find v(f) at=$&tlast
    meas tran vk find v(vs) at=$&tlast
    let margin_uv = 1e6 * (fk - vk) - stored_uv
    let want = $s gt 0
    if dk lt -0.5
      echo missing decision at level $level trial $&k
      let miss = 1
    else
      let miss = abs((dk gt halfana) - want)
    end
    if miss gt 0
      echo wrong decision at level $level trial $&k: F - VS from its stored zero 5 ns before the edge $&margin_uv uV
    else
      echo right decision at level $level trial $&k: F - VS from its stored zero 5 ns before the edge $&margin_uv uV
    end
    let nerr = $errors + miss
    set errors = "$&nerr"
    let ntr = $trials + 1
    set trials = "$&ntr"
    let k = k + 1
  end
end
echo decisions = $trials
echo wrong_decisions = $errors
rusage traniter trantime tranpoints
.endc
.end
