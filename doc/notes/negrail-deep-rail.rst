Negative rail behind a flipped follower
=======================================

The pump charges a deep rail (VDEEP, about -1.0 to -1.3 V) and a flipped follower holds VNEG above it. MR
carries the reference current from MI, so VNEG settles where MR conducts 50 nA a device, and MN sinks the load
into VDEEP. The gate node Z is held on VDEEP by C4, so the transfers on VDEEP leave the gate drive of MN
unchanged. Six attempts failed on the way there.

PMOS pass device
----------------

The first regulator used a PMOS source follower from VNEG into VDEEP, with its n-well on VSSA. With the body
effect, a standard PMOS needed 1.14 V of gate drive at 4 uA at tt, and an LVT one 0.72 V at ss_cold, so its gate
had to sit 1.1 to 1.4 V below VNEG. The current sink of the level shift then had no headroom above VDEEP and
VNEG sat at -0.09 V. The NMOS sink MN needs only its Vdsat between VNEG and VDEEP.

Short replica device
--------------------

MR first had the minimum length (0.15 um). Its drain follows VDEEP through C4, and at that length
drain-induced barrier lowering moves the gate voltage by 70 to 90 mV per volt of drain. The 0.3 V ripple of
VDEEP put 47 mV of ripple on VNEG, and the slow settling of VDEEP a drift of 35 mV over a conversion. At 0.5 um the
shift is 13 mV per volt, and the drift at tt fell to 3 mV.

Leakage in power-down
---------------------

With standard-Vt PMOS in the plate drivers, the parked pump drew 1.6 uA at ff, 105 C, 0.63 uA of it in each
8 um plate pull-up. Every PMOS that holds VDDA while off is now HVT, and the parked current is under 3 nA.

Dead time between the plates
----------------------------

Weakening the NOR pull-up to let the falling plate lead the rising one raised the pump's current from 125 uA
to 138 uA at tt, because the slow edge ran through the plate driver as crowbar current. It was reverted.

Sink too wide for the lighter load
----------------------------------

MR is saturated only while Z stays about 0.1 V above VNEG, and Z sits one gate-source voltage of MN above
VDEEP, so the drop across MN must stay below that gate-source voltage less 0.1 V. MN at 16/0.5 needed only
0.74 V at 60 to 80 uA. When the follower's sink fell from 80 uA to 60 uA at tt, VDEEP went deeper and the drop
across MN reached 0.6 to 0.75 V, so MR went into triode and VNEG followed VDEEP through it. VNEG then carried
82 mV of ripple at tt and 156 mV at ff_hot, and F moved by 30 uV around the falling edge at tt. A reservoir
on VNEG could not help because the regulator had lost its gain. MN is now 4/1, whose gate-source voltage of
0.9 to 1.0 V keeps MR saturated over the whole ripple of VDEEP, and the ripple on VNEG is about 20 mV.

Ground switch loss at the edge
------------------------------

The falling plate leads the rising one by 1 to 2 ns. In that gap the other flying cap still has its plate low,
and its ground switch, driven hard by the falling side, discharges it into VSSA. At tt that cost 2.8 pC of the
11 pC drawn per cycle. The ground switches M1 and M2 are now 3 um instead of 10 um, which still recharges the
flying caps within the cycle, and the pump draws 96 uA instead of 110 uA at tt (87 uA instead of 114 uA at ss_cold).
