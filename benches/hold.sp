krelog holder droop at 8 mV, design target with F from a source

* lower the junctions' gmin
* The default 1 pS put about 1.8 pA across each of the 18 reverse-biased PMOS junctions
* on A and FIN, which lifted A by 8 to 12 uV over the window, most of the figure at tt
* and ss_cold.
.options klu method=trap gmin=1e-15

* set the rails, the stepped input and the reference
.param vlow=8m vstep=0.8 vhold=8m
.param ts=200n tedge=0.2n tstep='ts+20n'
.csparam tfrom='ts+20n' tto='ts+920n'

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vsrc src 0 pwl(0 {vlow} {tstep} {vlow} {tstep+2n} {vstep})
rsrc src vin 1k
vrefsrc refsrc 0 0.8
rref refsrc vref 50

* drive the sampler with std-cell edges, 100 ohm output estimate
* BOT falls at the sampling instant, SAMP 2 ns later, BOT rises again after 5 ns.
vbot bot_d 0 pwl(0 {vdig} {ts} {vdig} {ts+tedge} 0 {ts+5n} 0 {ts+5n+tedge} {vdig})
vbotb botb_d 0 pwl(0 0 {ts} 0 {ts+tedge} {vdig} {ts+5n} {vdig} {ts+5n+tedge} 0)
vsamp samp_d 0 pwl(0 {vdig} {ts+2n} {vdig} {ts+2n+tedge} 0)
vsampb sampb_d 0 pwl(0 0 {ts+2n} 0 {ts+2n+tedge} {vdig})
rsamp samp_d samp 100
rsampb sampb_d sampb 100
rbot bot_d bot 100
rbotb botb_d botb 100

xsampler vin vs samp sampb bot botb vdda 0 krelog_sampler

* load VS with the preamp's input gate
cpreamp vs 0 40f

* hold the drivers as the phase decoder leaves them between trials
* Of the transmission gates only FA is closed. HS and the BS switches stay closed,
* as the decoder keeps the half-step and bottom plates on VSSA between trials.
vhigh high 0 {vdig}
xdrivers 0 0 0 0 0 0 0 0 high 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 high 0 0 0 high high 0 0 0 0 0 0 0 0 high
+ l l_b hv hv_b cwa cwa_b cwb cwb_b cma cma_b cmb cmb_b fa fa_b fb fb_b fv fv_b tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ tb7_b tb6_b tb5_b tb4_b tb3_b tb2_b tb1_b tb0_b ta6 ta5 ta4 ta3 ta2 ta1 ta0 ta6_b ta5_b ta4_b ta3_b ta2_b ta1_b
+ ta0_b bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 bf7_b bf6_b bf5_b bf4_b bf3_b bf2_b bf1_b bf0_b drv_samp drv_samp_b
+ drv_bot drv_bot_b azon azon_b oson oson_b hs ra rb bs7 bs6 bs5 bs4 bs3 bs2 bs1 bs0 latch pda d3 d5_b d6 d7_b
+ d8 d9_b vddd 0 krelog_drivers

xcell vref vs f fin l l_b ra rb cwa cwa_b cwb cwb_b cma cma_b cmb cmb_b fa fa_b fb fb_b fv fv_b hv hv_b hs tb7
+ tb6 tb5 tb4 tb3 tb2 tb1 tb0 tb7_b tb6_b tb5_b tb4_b tb3_b tb2_b tb1_b tb0_b ta6 ta5 ta4 ta3 ta2 ta1 ta0 ta6_b
+ ta5_b ta4_b ta3_b ta2_b ta1_b ta0_b bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 bf7_b bf6_b bf5_b bf4_b bf3_b bf2_b bf1_b
+ bf0_b bs7 bs6 bs5 bs4 bs3 bs2 bs1 bs0 vdda 0 krelog_cell

* stand in for the follower
* F is a source at the holder's level, so the droop is a design-target figure. The
* 300 ohm is the follower's closed-loop output impedance near its crossover, roughly
* 1/gm of its output PMOS, where the step's edge couples into F.
vfollow fsrc 0 {vhold}
rfollow fsrc f 300
cfin fin 0 8f

* start the holders at 8 mV and the ratio plates where the hold state leaves them
* Every top-plate switch is open, so each top plate starts at the holder's level with
* its bottom plate on VSSA. The 1/3 unit's series plates and the half-step midpoints
* start at their divided levels.
.ic v(xcell.a)=8m v(xcell.b)=8m v(xcell.hma)=4m v(xcell.hmb)=4m v(xcell.hba)=0
.ic v(xcell.rt7)=8m v(xcell.rt6)=8m v(xcell.rt5)=8m v(xcell.rt4)=8m
.ic v(xcell.rt3)=8m v(xcell.rt2)=8m v(xcell.rt1)=8m v(xcell.rt0)=8m
.ic v(xcell.rm3a)=5.333m v(xcell.rm3b)=2.667m
.ic v(xcell.rb7)=0 v(xcell.rb6)=0 v(xcell.rb5)=0 v(xcell.rb4)=0
.ic v(xcell.rb3)=0 v(xcell.rb2)=0 v(xcell.rb1)=0 v(xcell.rb0)=0

.control
set num_threads=1
save xcell.a xcell.b

* measure the droop with the input stepped to 0.8 V after sampling, then left at 8 mV
* Steps are held to 1 ns. The holders moved by the same amount to 0.01 uV as with
* 50 ps steps, at a twentieth of the time.
set moves = ( )
foreach step 0.8 8m
  alterparam vstep=$step
  reset
  tran 1n 1.12u
  let a_from = 1e3
  let a_to = 1e3
  let b_from = 1e3
  let b_to = 1e3
  meas tran a_from find v(xcell.a) at=$&tfrom
  meas tran a_to find v(xcell.a) at=$&tto
  meas tran b_from find v(xcell.b) at=$&tfrom
  meas tran b_to find v(xcell.b) at=$&tto
  let measured = (a_from lt 1e2) & (a_to lt 1e2) & (b_from lt 1e2) & (b_to lt 1e2)
  let move_a = 1e6 * (a_to - a_from)
  let move_b = 1e6 * (b_to - b_from)
  if measured eq 0
    echo hold: a measure of the run with the input at $step failed
    let move_a = 1e6
    let move_b = 1e6
  end
  set moves = ( $moves "$&move_a" "$&move_b" )
  rusage traniter trantime tranpoints
end
set droop_a = $moves[1]
set droop_b = $moves[2]
set droop_a_flat = $moves[3]
set droop_b_flat = $moves[4]

* take the worst movement in steps at 8 mV, 144 uV each
let worst_uv = max(abs($droop_a), abs($droop_b))
let worst_uv = max(worst_uv, abs($droop_a_flat))
let worst_uv = max(worst_uv, abs($droop_b_flat))
let droop_lsb = worst_uv / 144

echo droop_a_uv = $droop_a
echo droop_b_uv = $droop_b
echo droop_a_flat_uv = $droop_a_flat
echo droop_b_flat_uv = $droop_b_flat
echo droop_lsb_8mv = $&droop_lsb
.endc
.end
