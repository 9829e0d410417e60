Decisions after a large swing
=============================

Open. A trial whose candidate lies just below VS is still kept when F has come down from a holder several
times VS. The swing bench drives the comparator through the follower from the holder down to a candidate
0.25 LSB (0.45 %) on either side of VS and counts the wrong decisions out of 18. The window bench converts
levels 0.5, 2 and 5 % above the first candidates of trials 1 to 3.

The cause is now F itself. After the share F falls at the follower's internal slew rate, the first stage's
30 uA into the 0.51 pF Miller capacitor, and then settles with the follow loop's time constant. Read on the
swing bench at 80 mV, trial 1 (the first-stage node A, F and FIN saved at 0.1 ns):

=========  ==========  ==============  ==========================================
Corner     Slew        Time constant   F above the candidate 5 ns before the edge
=========  ==========  ==============  ==========================================
tt         49 V/us     3.9 ns          0.28 mV (0.35 %)
ss_cold    38 V/us     4.8 ns          1.62 mV (2.0 %)
=========  ==========  ==============  ==========================================

In the top at ff_hot the tail is slower still (5.6 ns, probe at 83 mV), and F crosses a VS 5 % above the
candidate only 12 ns before the edge. Once the equalizers release the preamp, it integrates whatever part of
that tail lies above VS, and the latch keeps the candidate.

Three attempts are recorded:

#. Preamp equalizers released 28 ns after the copy (note preamp-recovery-after-the-copy). With the follower
   output reset still in, the swing bench read 6 wrong decisions at tt, as without them; the 83 mV probe went
   from 127 to 130 (ideal 130).
#. The follower output reset removed (note follower-output-reset-bounce). The swing bench reads 3, 2 and 5 at
   tt, ss_cold and ff_hot, and the window bench 1.51, 1.51 and 3.12 LSB (3.28 at every corner before both
   changes). This is the design.
#. The latch clock delayed by 4 ns through an RC stage and a NOR in the drivers (a probe netlist), so F
   settles 4 ns longer. The swing bench, with its timing moved to match, read 2, 2 and 4, and the window
   bench 1.51, 1.88 and 1.67 LSB. It was not taken: ss_cold got worse, the copy loses 4 ns, and the decision
   then falls within 2 ns of the pump's transfer (from 6.2 ns after the edge at ff_hot).

A smaller degeneration in the follower's input pair (0.7, 1.0 and 1.3 um of resistor instead of 2 um) left 2
wrong decisions at tt and ss_cold, but the follow loop's phase margin at ss_cold fell to 59.6, 60.3 and 60.9
degrees against the 60 degrees of the follower_stability row, so it was not taken either.

What is left to try: a faster slew after the share without more static current (the follower's first stage
boosted for the share alone), or a share that starts earlier, since the copy settles within 27 to 30 ns of
the 41 ns it is given.
