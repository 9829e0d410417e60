krelog model bench: signed sampler pedestal at 8 mV and 0.8 V

* supplies, gate drive and input
.param vlow=8m ts=300n tedge=0.2n
VDDA vdda 0 {vdd}
VSRC src 0 {vlow}
RSRC src vin 1k

* std-cell edges through 100 ohm
* BOT falls at the sampling instant, SAMP 2 ns later, BOT rises again after 5 ns.
VBOT bot_d 0 pwl(0 {vdig} {ts} {vdig} {ts+tedge} 0 {ts+5n} 0 {ts+5n+tedge} {vdig})
VBOTB botb_d 0 pwl(0 0 {ts} 0 {ts+tedge} {vdig} {ts+5n} {vdig} {ts+5n+tedge} 0)
VSAMP samp_d 0 pwl(0 {vdig} {ts+2n} {vdig} {ts+2n+tedge} 0)
VSAMPB sampb_d 0 pwl(0 0 {ts+2n} 0 {ts+2n+tedge} {vdig})
RSAMP samp_d samp 100
RSAMPB sampb_d sampb 100
RBOT bot_d bot 100
RBOTB botb_d botb 100
XDUT vin vs samp sampb bot botb vdda 0 krelog_sampler

* preamp input as the load of VS
CLOAD vs 0 40f

.control
set num_threads=1
save vs vin
foreach level 8m 0.8
  alterparam vlow=$level
  reset
  tran 20p 360n 250n
  let vheld = -1
  let vhold = -1
  meas tran vheld find v(vs) at=290n
  meas tran vhold find v(vs) at=350n
  if vheld lt -0.5 or vhold lt -0.5
    echo sampler_missing = 1
  end
  echo pedestal_point $&vheld $&vhold
end
.endc
.end
