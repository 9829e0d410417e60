krelog comparator testbench

* levels, steps and timing
.param pva=vdd pvd=vdig vlevel=8m rfol=500
.param d0=20m d1=-0.2m d2=1m d3=-6m d4=0.2m d5=-1m d6=0.2m d7=-0.2m d8=-1m
.param tr=2n tlat=355n tedge=0.2n
.csparam halfdig='vdig/2' halfana='vdd/2'

* A latch decision on a sub-mV input is decided by integration error at the default charge
* tolerance, so tighten it rather than the time step.
.option chgtol=1e-16

* supplies, each block on its own source for its current
vdda_bias vdda_b 0 {pva}
vdda_pre vdda_p 0 {pva}
vdda_lat vdda_l 0 {pva}
vdda_smp vdda_s 0 {pva}
vpd pd 0 0

* bias
xbias vdda_b 0 pd vbp vbn krelog_bias

* input held by the sampler from 300 ns, std-cell edges through 100 ohm
vsrc src 0 {vlevel}
rsrc src vin 1k
vbot bot_d 0 pwl(0 {pvd} 300n {pvd} {300n+tedge} 0 305n 0 {305n+tedge} {pvd})
vbotb botb_d 0 pwl(0 0 300n 0 {300n+tedge} {pvd} 305n {pvd} {305n+tedge} 0)
vsamp samp_d 0 pwl(0 {pvd} 302n {pvd} {302n+tedge} 0)
vsampb sampb_d 0 pwl(0 0 302n 0 {302n+tedge} {pvd})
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

* offset storage until 250 ns, latch clock from 355 ns
vos os_d 0 pwl(0 {pvd} 250n {pvd} {250n+tedge} 0)
vosb osb_d 0 pwl(0 0 250n 0 {250n+tedge} {pvd})
ros os_d os 100
rosb osb_d osb 100
vlat lat_d 0 pulse(0 {pvd} {tlat} 0.3n 0.3n 49.7n 100n)
rlat lat_d latch 100

* comparator
* copy gates held open, so the equalizers stay off
xpre f vs outp outn os osb vdda_p vdda_p pd vbp vdda_p 0 krelog_preamp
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
    let qk = -1
    let dk = -1
    meas tran qk find v(q) at=$&tread
    meas tran dk find v(dp) at=$&tread
    if qk lt -0.5 or dk lt -0.5
      echo missing decision at level $level trial $&k
      let dk = -100
    end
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
    let tres = 1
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

* decision threshold at 8 mV, bisection on F - VS over +-2 mV
* Each step reads the second decision, so the first one's kickback has already acted. Vectors
* live in each run's own plot, so the bounds are carried as variables.
alterparam vlevel=8m
set lo = -2e-3
set hi = 2e-3
set gap = 0
foreach pass 1 2 3 4 5 6 7 8
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alterparam d0=$mid
  alterparam d1=$mid
  reset
  tran 100p 500n
  let qk = -1
  let vfk = -1
  let vsk = -1
  meas tran qk find v(q) at=495n
  meas tran vfk find v(f) at=450n
  meas tran vsk find v(vs) at=450n
  if qk lt -0.5 or vfk lt -0.5 or vsk lt -0.5
    echo missing decision in the offset search
    set mid = 1
  end
  let gapk = vfk - vsk - $mid
  set gap = "$&gapk"
  if qk gt halfana
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_uv = 1e6 * (($lo + $hi) / 2 + $gap)

echo resolve_ns = $resolve
echo decision_errors = $errors
echo idd_ua = $idd_tot
echo idd_preamp_ua = $idd_pre
echo idd_latch_ua = $idd_lat
echo offset_uv = $&offset_uv
.endc
.end
