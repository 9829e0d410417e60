Sink reference paid twice through the pump
==========================================

A conversion at 0.8 V drew 416.4 uA at tt against the 400 uA limit, while the running bench converted only
0.17 V and read 391.9 uA. The follower's sink took its 10 uA reference from VDDA into VNEG through the diode
M18, and every microampere into VNEG is drawn from VDDA once more, 1.46 times, by the pump.

The reference is now 2.5 uA (M17 at 1 um by 1.35 um), and the sink M16 is 20 units of the diode's own size
(0.5 um by 1 um) instead of five units four times its width. The sink still carries 52 uA at tt, 46 uA at
ss_cold and 61 uA at ff_hot, within 2.5 percent of before, because one size for both keeps the ratio at every
corner. A diode of another width at the same length held the tt current but moved the sink by +19 and -14
percent at ss_cold and ff_hot. The running bench now takes both levels over one conversion from DONE to DONE.
