krelog sampler testbench

* supplies, gate drive and input
.param pva=vdd pvd=vdig vlow=8m vstart=8m vstep=8m
.param ts=300n tedge=0.2n tstep='ts+20n'
.csparam theld='ts+20n' tend='ts+920n'

vdda vdda 0 {pva}
vsrc src 0 pwl(0 {vstart} 5n {vstart} 6n {vlow} {tstep} {vlow} {tstep+2n} {vstep})
rsrc src vin 1k

* std-cell edges on the digital supply, 100 ohm output estimate
* BOT falls at the sampling instant, SAMP 2 ns later, BOT rises again after 5 ns.
vbot bot_d 0 pwl(0 {pvd} {ts} {pvd} {ts+tedge} 0 {ts+5n} 0 {ts+5n+tedge} {pvd})
vbotb botb_d 0 pwl(0 0 {ts} 0 {ts+tedge} {pvd} {ts+5n} {pvd} {ts+5n+tedge} 0)
vsamp samp_d 0 pwl(0 {pvd} {ts+2n} {pvd} {ts+2n+tedge} 0)
vsampb sampb_d 0 pwl(0 0 {ts+2n} 0 {ts+2n+tedge} {pvd})
rsamp samp_d samp 100
rsampb sampb_d sampb 100
rbot bot_d bot 100
rbotb botb_d botb 100

xdut vin vs samp sampb bot botb vdda 0 krelog_sampler

* preamp input gate as the load of VS
cload vs 0 40f

.control
set num_threads=1
save vs vin

* pedestal at 8 mV over the four supply pairings
set pedworst = 0
set pedmissing = 0
foreach a 1.7 1.9
  foreach d 1.7 1.9
    alterparam pva=$a
    alterparam pvd=$d
    alterparam vstep=8m
    reset
    tran 20p 360n 250n
    let vheld = -1
    let vhold = -1
    meas tran vheld find v(vs) at=290n
    meas tran vhold find v(vs) at=350n
    if vheld lt -0.5 or vhold lt -0.5
      set pedmissing = 1
    end
    let ped = vhold - vheld
    echo pedestal at vdda $a vdigital $d: $&ped
    if abs(ped) > $pedworst
      let pedabs = abs(ped)
      set pedworst = "$&pedabs"
    end
  end
end
if $pedmissing > 0
  set pedworst = 1
end
let pedestal_uv_8mv = 1e6 * $pedworst
let pedestal_lsb_8mv = $pedworst / 144e-6
set pedestal_uv = "$&pedestal_uv_8mv"
set pedestal_lsb = "$&pedestal_lsb_8mv"

* droop with the input stepped to 0.8 V after sampling
alterparam pva=vdd
alterparam pvd=vdig
alterparam vstep=0.8
reset
tran 50p 1.25u
let vheld = -1
let vend = -1
meas tran vheld find v(vs) at=$&theld
meas tran vend find v(vs) at=$&tend
let droop = abs(vend - vheld)
if vheld lt -0.5 or vend lt -0.5
  let droop = 1
end
let droop_uv = 1e6 * droop
let droop_lsb_8mv = droop / 144e-6
set droop_uv = "$&droop_uv"
set droop_lsb = "$&droop_lsb_8mv"

* tracking error for 0.8 V
alterparam vlow=0.8
alterparam vstep=0.8
reset
tran 50p 300n
let vtrack = -1
meas tran vtrack find v(vs) at=298n
let track_err_uv = 1e6 * abs(vtrack - 0.8)

echo pedestal_uv_8mv = $pedestal_uv
echo pedestal_lsb_8mv = $pedestal_lsb
echo droop_uv = $droop_uv
echo droop_lsb_8mv = $droop_lsb
echo track_err_uv = $&track_err_uv
.endc
.end
