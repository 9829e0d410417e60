Latch kickback on the offset-storage nodes
==========================================

With 200 fF storage capacitors and a 12 um latch pair, kickback drove the latch inputs from -0.6 V to 1.1 V,
turned on the storage switches and lost the stored offset. With larger capacitors the residue still decided
0.2 mV inputs wrongly at ff_hot, because the storage nodes recovered through about 50 kOhm and 1 pF.

The preamp now has three stages with two storage points, and the third stage drives the latch, so kickback
never reaches a floating node.
