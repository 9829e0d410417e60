Preamp recovery after the copy
==============================

At 80 mV (tt) trial 1 was kept although its candidate lay 1.1 mV below the sampled input, and the code was 127
instead of 128. With the follower's bypass in (note nulling-zero-in-the-follow-phase) F was within 0.02 mV of
the candidate at the latch edge, but the preamp's outputs still read 535 mV and 238 mV, the sign of F above VS.
During the copy F stands at the holder, ten times VS here, and all three stages saturate; their time constants
are about 5, 11 and 5 ns (load resistors of 55, 133 and 180 kOhm on the stored nodes' capacitance, estimated from
the sizes), and F crossed VS only 11 ns before the edge. The comparator bench steps its input by at most 20 mV,
50 ns before the edge, so it could not show this.

Not fixed yet (review DR-33). Clamping each stage's output swing, or equalising the stages until F has settled,
are the candidates, and the comparator bench first needs to drive F the way the top does.
