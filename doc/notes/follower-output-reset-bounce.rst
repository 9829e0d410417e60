Follower output reset bounce
============================

The follower's output was reset to VSSA from 9 to 13 ns into the low half of every trial, so that F would
approach the candidate from below while the follower sourced. That reset came from the first cut, whose sink
sat on VSSA and went into triode near 8 mV (review DR-2). Since the sink returns to VNEG it stays saturated
down to 0 V, and the reset only did harm.

A probe of the whole converter at 83 mV (tt) read F through trial 1. The 4 um reset switch pulled F from
0.79 V only to 0.25 V, because the follower's clamp let its output device source about 0.6 mA into it while
the target was still sharing. When the switch opened, that current lifted F to 0.53 V within 2 ns, and F then
fell at the sink's slew rate, so it reached the candidate no earlier than without the reset. At 8 mV the same
reset took F to 2 mV and the release threw it back up to 64 mV, 20 ns before the edge. On the swing bench (tt,
preamp equalizers in) the reset left six wrong decisions out of 18 and its removal three.

Fix: the reset switch, its driver, the decoder's enable and the sequencer's request are removed, and with them
the D13 tap of the delay line, which timed only this reset. The line's last tap is now D9, and the line_length
row reads it.
