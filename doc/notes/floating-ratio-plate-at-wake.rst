Floating ratio plate at the first load
======================================

With the new drivers the sixteen-level bench at ss_cold read seven levels 82 LSB low. The top plate of Cr_128
had settled at 0.38 V while it floated in reset, with the bottom plate at VSSA. The first load lifts the bottom
plate to VREF, so the top plate rose to 1.1 V and pulled B to 1.0 V through its attach switch. At ss and
-40 C both devices of the load switch barely conduct near 0.8 V, so B and Cr_128 took about 8 us to recover,
and every trial 1 until then was kept on a candidate near 0.34 V.

While parked or in reset, every top-plate switch is now closed and both storage nodes are reset to VSSA, so no
ratio capacitor enters the first load with a charge of unknown size. The same bench then reads 2.12 LSB at
ss_cold, as before the drivers changed.
