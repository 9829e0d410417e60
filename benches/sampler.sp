krelog sampler testbench

* supplies, gate drive and input
.param pva=vdd pvd=vdig vlow=8m vhigh=0.8 vstart=8m vstep=8m
.param tb=300n tfb=10n tfs=4n tgap=2n
.param ts='tb+tfb+tgap' tc='ts+tfs+4n' tstep='ts+20n'
.csparam theld='ts+18n' tend='ts+900n'

vdda vdda 0 {pva}
vdd vdd 0 {pvd}
vsrc src 0 pwl(0 {vstart} 5n {vstart} 6n {vlow} {tstep} {vlow} {tstep+2n} {vstep})
rsrc src vin 1k

* gate drivers, 100 ohm output estimate
vsamp samp_d 0 pwl(0 {pvd} {ts} {pvd} {ts+tfs} 0)
vsampb sampb_d 0 pwl(0 0 {ts} 0 {ts+tfs} {pvd})
vbot bot_d 0 pwl(0 {pvd} {tb} {pvd} {tb+tfb} 0 {tc} 0 {tc+1n} {pvd})
vbotb botb_d 0 pwl(0 0 {tb} 0 {tb+tfb} {pvd} {tc} {pvd} {tc+1n} 0)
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
foreach a 1.7 1.9
  foreach d 1.7 1.9
    alterparam pva=$a
    alterparam pvd=$d
    alterparam vstep=8m
    reset
    tran 20p 400n
    meas tran vheld find v(vs) at=290n
    meas tran vhold find v(vs) at=390n
    let ped = vhold - vheld
    echo pedestal at vdda $a vdd $d: $&ped
    if abs(ped) > $pedworst
      let pedabs = abs(ped)
      set pedworst = "$&pedabs"
    end
  end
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
meas tran vheld find v(vs) at=$&theld
meas tran vend find v(vs) at=$&tend
let droop = abs(vend - vheld)
let droop_uv = 1e6 * droop
let droop_lsb_8mv = droop / 144e-6
set droop_uv = "$&droop_uv"
set droop_lsb = "$&droop_lsb_8mv"

* tracking error for 0.8 V
alterparam vlow=0.8
alterparam vstep=0.8
reset
tran 50p 320n
meas tran vtrack find v(vs) at=300n
let track_err_uv = 1e6 * abs(vtrack - 0.8)

echo pedestal_uv_8mv = $pedestal_uv
echo pedestal_lsb_8mv = $pedestal_lsb
echo droop_uv = $droop_uv
echo droop_lsb_8mv = $droop_lsb
echo track_err_uv = $&track_err_uv
.endc
.end
