Ratio capacitors carried into the next conversion
=================================================

A deck at 80 mV and then twice at 0.8 V (ss_cold, both plates of Cr_64 and Cr_128 saved at 0.2 ns steps) showed
Cr_64's top plate at 24 mV before trial 2 of the conversion after an 80 mV one and at 241 mV after a 0.8 V one:
each ratio capacitor floated from its trial to the same trial of the next conversion with its last candidate on
it. Only parking emptied the array. The 3 ns target reset before the copy drains Cr_64 only in part, so the
charge the copy left on it depended on the conversion before: -8.7 mV and -5.0 mV in the two cases, and trial
2 read -0.89 and -0.30 LSB on the inject bench. At the bottom of the range a 5 mV conversion after a 0.9 V one
had every candidate about 0.6 mV low (up to 6 LSB), and 5 mV converted to 1 instead of 0.

Fix: in the low half of cycle 11, after the last decision has been latched, the phase decoder resets both
storage nodes with every ratio capacitor attached and its bottom plate on VSSA, as it does while parked.
The half is found from the latch enable, which is high in the high half of cycle 11 and low after it. On the
inject bench at ss_cold (one run), trial 2 at 0.8 V reads -0.93 and -0.84 LSB after an 80 mV and a 0.8 V
conversion, the 5 mV conversion's trials lie within 0.12 LSB of the 8 mV conversion's, and 5 mV converts to
0. Every conversion now starts from the array that a wake-up gives.
