Trim after the equalized comparator
===================================

With the preamp's equalizers in and the follower output reset removed, conv16 at ss_cold read 1.61 LSB
(1.25 before): 240.6 mV converted to 191 against an ideal 189. A probe of that level on both designs saved
A, B, F and VS. The candidates were the same in both, but the old design kept trial 8's candidate with VS
0.45 mV above it and read 190, while the new one discarded it, as it should, and read 191. The wrong keep
had been hiding a trial-2 candidate about 2 % low at ss_cold, where the copy of trial 2 near 0.8 V ends about
5 mV short.

Fix: the storage trim on A and B went from 1.2 to 1.45 units (L from 6.0 to 7.25 um), which gives 1.00, 1.00
and 1.14 LSB at tt, ss_cold and ff_hot (conv16, one run a corner, then the clean-clone run of 1ba559b). The
window levels were generated again from the new cell.
