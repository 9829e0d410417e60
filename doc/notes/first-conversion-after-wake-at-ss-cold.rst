First conversion after a wake-up at ss_cold
===========================================

Fixed, see the last paragraph. The wake bench at ss_cold converted 8 mV to 4 in the first conversion after the power-down
release and to 3 in the next two (ideal 1), so its first valid code came 2.96 us after the release against 2 us. The
array starts empty in all three (the array is cleared at the end of each conversion, note
ratio-capacitors-carried-into-the-next-conversion), so a state still settling after the release was suspected
first.

What was read: a probe deck of the wake run (with the 4 um trim, codes 4, 4 and 5) saved VNEG, F, FIN, VS, A
and B at 0.5 ns steps. The rail moves about 6 mV during the first conversion's trials and is steady after it,
and VS before each decision differs by up to 22 uV from one conversion to the next. At trial 7 F stood
0.150 mV above VS in the first conversion and 0.139 mV above it in the second; read from the next trial's
candidate, the first discarded and the second kept, so the comparator's threshold itself differed by more
than 11 uV between the two. The 8 mV codes at ss_cold are two to three steps high, so the decisions there sit
close to that threshold.

Not isolated by that probe: whether the rail, the preamp's offset storage starting from its parked state, or the preamp's
kickback on VS (review DR-25) makes the first conversion differ. Before the wider
copy switch the same bench read 5, 5 and 5; the codes at 8 mV, ss_cold, sit near a step with any of these
designs, so the bench's result there turns on tens of microvolts.

A second probe of the release at ss_cold held the input at 8 mV, limited the step to 0.5 ns and saved VS, F and
the preamp's stage nodes. Its first conversion read 3, as did its second. The decisions of both show the cause:

==========  ==================  ==================  ========
Trial       F - VS, first       F - VS, second      Decision
==========  ==================  ==================  ========
6           +306 uV             +329 uV             keep
7           +10 uV              +30 uV              discard
8           +127 uV             +159 uV             discard
==========  ==================  ==================  ========

At trial 7 the preamp's output read -40 mV with F 10 uV above VS, so the threshold after the trials' large swings
of F lies 0.13 to 0.3 mV above VS at ss_cold. Both wrong discards make the code 3 where the ideal law gives 1, and
they put 8 mV near the edge between codes 3 and 4, where the bench's step limit alone moves the first code. The
fix is the comparator's recovery after F's swing (review DR-33), not a change to the wake-up sequence.

With the preamp's stages equalized until 28 ns after each copy and the follower output reset removed (notes
preamp-recovery-after-the-copy and follower-output-reset-bounce), the wake bench at ss_cold converts 8 mV to 1
in all three conversions (ideal 1), and the first valid code comes 1.76 us after the release at every corner
(clean-clone run of commit 1ba559b).
