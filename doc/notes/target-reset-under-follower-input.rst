Target reset under the follower input
=====================================

At 0.8 V the holder fell by about 3 mV in every trial after a discard, 0.2 LSB each, so the inject bench
printed 1.39 LSB at trial 8 (tt) and the telemetry codes from 200 mV to 0.73 V came out one step high. A deck
that saved A, B and FIN at every time point (tt, 0.8 V, inject levels) showed the cause in the first 8 ns of
each trial: the target reset started with the decision, while the follower input still sat on the target
until its switch opened at 3 ns. FIN followed the target down to about 6 mV, the opening switch kicked it to
-20 mV, and when FIN closed onto the 0.8 V holder at 5 ns its 8 fF took about 3 mV from it. The drop was the
same in every trial, because FIN always arrived from ground.

Fix: the phase decoder resets the target from 5 to 8 ns, after the input switch has opened, and closes the
copy and the ratio capacitor's bottom plate at 9 ns (trial 1 resets nothing and keeps 8 ns). The sequencer
moves the top-plate attachment at the decision, so the decoder holds that change in a latch until the reset
starts. The reset switch is 8 um instead of 4 um for the shorter reset. FIN now arrives from the candidate,
so a discard costs the holder 8 fF times (holder - candidate): -0.145 LSB after trial 1 at 0.8 V, falling to
-0.006 LSB by trial 8. Inject at tt (one run): worst trial 1.39 LSB before, 0.41 LSB after; conv16 at tt:
telemetry 2.12 LSB before, 1.25 LSB after.
