Follower input charge on the held node
======================================

In the first whole-converter runs the holder fell by 2 to 5 mV on every discarded trial. The follower output
was reset to VSSA in both halves of the cycle, and the follower's input switch moved while that reset was on.
A follower forced off its operating point no longer bootstraps its input pair, so the switch that closed on
the holder shared the charge of a 40 um gate with it.

The output is now reset only in the low half, after the input switch has closed on the new candidate, and not
in the copy half, where the target's own reset is enough. The input pair is 10 um wide and the FIN node is
drawn short with minimum switches.
