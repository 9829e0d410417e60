Preamp recovery after the copy
==============================

At 80 mV (tt) trial 1 was kept although its candidate lay 1.1 mV below the sampled input, and the code was 127
instead of 128. With the follower's bypass in (note nulling-zero-in-the-follow-phase) F was within 0.02 mV of
the candidate at the latch edge, but the preamp's outputs still read 535 mV and 238 mV, the sign of F above VS.
During the copy F stands at the holder, ten times VS here, and all three stages saturate; their time constants
are about 5, 11 and 5 ns (load resistors of 55, 133 and 180 kOhm on the stored nodes' capacitance, estimated from
the sizes), and F crossed VS only 11 ns before the edge. The comparator bench steps its input by at most 20 mV,
50 ns before the edge, so it could not show this.

A probe of the whole converter at 83 mV (tt, 0.5 ns steps, every preamp node saved) showed the chain 20 ns
behind F: at the latch edge the first stage had followed F below VS (-14 mV), the second had just crossed
zero and the output stage still read +215 mV from its saturated +915 mV, so the latch kept a candidate 3.7 mV
(4.5 %) below VS.

Fix: an NMOS switch (1 um, about 0.6 kOhm) across each stage's outputs holds the three stages equalized from
the start of the copy until 28 ns after its last switch opens, so no stage saturates while F stands at the
holder. The release comes from a timer inside the preamp: a NAND of the copy gates clears a 203 kOhm and
200 fF ramp while a copy runs, and the ramp's crossing of mid-supply ends the equalization, about 84 ns into
the trial at tt. The offset storage is not touched, because the copy gates are idle in the sampling cycles.

With ideal switches released at 80, 85 and 90 ns, the 83 mV probe converted to 130 (ideal 130) instead of 127,
and the drawn switches and timer gave the same code. The equalizers cannot help once F itself is late: at
79.9 mV and 80.8 mV, 0.8 % and 2 % above the candidate, the codes stayed at 127, because F still stood above
VS when the stages were released (note follower-output-reset-bounce and note decisions-after-a-large-swing).
