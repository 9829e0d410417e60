krelog comparator testbench

* levels, steps and timing
.param pva=vdd pvd=vdig vlevel=8m rfol=500
.param d0=20m d1=-0.2m d2=1m d3=-6m d4=0.2m d5=-1m d6=0.2m d7=-0.2m d8=-1m
.param tr=2n tlat=55n
.csparam halfdig='vdig/2' halfana='vdd/2'

* supplies, each block on its own source for its current
vdda_bias vdda_b 0 {pva}
vdda_pre vdda_p 0 {pva}
vdda_lat vdda_l 0 {pva}
vdda_smp vdda_s 0 {pva}
vdd vdd 0 {pvd}
vpd pd 0 0

* bias
xbias vdda_b 0 pd vbp vbn krelog_bias

* input held by the sampler, tracking until 300 ns
vsrc src 0 {vlevel}
rsrc src vin 1k
vsamp samp_d 0 pwl(0 {pvd} 312n {pvd} 316n 0)
vsampb sampb_d 0 pwl(0 0 312n 0 316n {pvd})
vbot bot_d 0 pwl(0 {pvd} 300n {pvd} 310n 0 320n 0 321n {pvd})
vbotb botb_d 0 pwl(0 0 300n 0 310n {pvd} 320n {pvd} 321n 0)
rsamp samp_d samp 100
rsampb sampb_d sampb 100
rbot bot_d bot 100
rbotb botb_d botb 100
xsmp vin vs samp sampb bot botb vdda_s 0 krelog_sampler

* follower output, one trial step per cycle from 300 ns
vfol fsrc 0 pwl(0 {vlevel}
+ 300n {vlevel} {300n+tr} {vlevel+d0}
+ 400n {vlevel+d0} {400n+tr} {vlevel+d1}
+ 500n {vlevel+d1} {500n+tr} {vlevel+d2}
+ 600n {vlevel+d2} {600n+tr} {vlevel+d3}
+ 700n {vlevel+d3} {700n+tr} {vlevel+d4}
+ 800n {vlevel+d4} {800n+tr} {vlevel+d5}
+ 900n {vlevel+d5} {900n+tr} {vlevel+d6}
+ 1000n {vlevel+d6} {1000n+tr} {vlevel+d7}
+ 1100n {vlevel+d7} {1100n+tr} {vlevel+d8})
rfol fsrc f {rfol}

* offset storage until 250 ns, latch clock high from 55 ns into each cycle
vos os_d 0 pwl(0 {pvd} 250n {pvd} 251n 0)
vosb osb_d 0 pwl(0 0 250n 0 251n {pvd})
ros os_d os 100
rosb osb_d osb 100
vlat lat_d 0 pulse(0 {pvd} {tlat} 0.7n 0.7n 49.3n 100n)
rlat lat_d latch 100

* comparator
xpre f vs outp outn os osb pd vbp vdda_p 0 krelog_preamp
xlat outp outn latch dp dn q qb vdda_l 0 krelog_latch
cdp dp 0 20f
cdn dn 0 20f
cq q 0 20f
cqb qb 0 20f

* one of DP and DN rises once the latch resolves
bsum dsum 0 v=v(dp)+v(dn)

.control
set num_threads=1
save vs f outp outn latch dp dn q dsum vdda_pre#branch vdda_lat#branch
set errors = 0
set resolve = 0
set signs = ( 1 -1 1 -1 1 -1 1 -1 -1 )
foreach level 8m 0.8
  alterparam vlevel=$level
  reset
  tran 50p 1200n
  let k = 0
  foreach s $signs
    let tstart = 300e-9 + 100e-9 * k
    let tread = tstart + 95e-9
    meas tran qk find v(q) at=$&tread
    meas tran dk find v(dp) at=$&tread
    let want = $s gt 0
    let miss = abs((qk gt halfana) - want) + abs((dk gt halfana) - want)
    if miss gt 0
      echo wrong decision at level $level trial $&k
    end
    let nerr = $errors + miss
    set errors = "$&nerr"
    let k = k + 1
  end

  * resolution time of the 1 mV trials
  foreach t 500 800 1100
    let tl = $t * 1e-9 + 50e-9
    meas tran tres trig v(latch) val=$&halfdig td=$&tl rise=1 targ v(dsum) val=$&halfana td=$&tl rise=1
    let tns = tres * 1e9
    echo resolve at level $level trial $t: $&tns ns
    if tns gt $resolve
      set resolve = "$&tns"
    end
  end

  * supply current over the trials at the 8 mV level
  if $level eq 8m
    meas tran ipre avg vdda_pre#branch from=300n to=1200n
    meas tran ilat avg vdda_lat#branch from=300n to=1200n
    let idd_preamp_ua = -1e6 * ipre
    let idd_latch_ua = -1e6 * ilat
    let idd = idd_preamp_ua + idd_latch_ua
    set idd_pre = "$&idd_preamp_ua"
    set idd_lat = "$&idd_latch_ua"
    set idd_tot = "$&idd"
  end
end
echo resolve_ns = $resolve
echo decision_errors = $errors
echo idd_ua = $idd_tot
echo idd_preamp_ua = $idd_pre
echo idd_latch_ua = $idd_lat
.endc
.end
