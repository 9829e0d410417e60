Copy-gate NAND leaks at unequal supplies
========================================

With the converter parked at ff_hot, VDDA at 1.9 V and VDD at 1.7 V, VDDA drew 0.90 uA against the 1 uA
limit (0.74 uA with equal supplies). The NAND of the copy gates in the follower had standard-Vt PMOS on VDDA
whose gates the drivers hold at VDD, so each sat 0.2 V into conduction.

Both PMOS are now high-Vt, and the same pairing reads 0.78 uA (0.73 uA with equal supplies). They are
0.84 um wide so that the bypass opens within 0.3 ns of a copy gate at ss_cold, as before. The parked bench
runs the corner's own supplies and both unequal pairings and reports the worst.
