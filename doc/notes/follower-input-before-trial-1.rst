Follower input before trial 1
=============================

At ss_cold the follower follows VS until the first trial begins and only then moves to A, so trial 1's copy
starts with F still slewing up from the input level. B and Cr_128 have been loaded to VREF, and the copy
connects them to an F that stands about 0.15 V lower, so B falls to 0.74 V and is brought back through the
copy switches (a deck at 0.5 V, ss_cold).

Tried: the follower input left VS and closed onto A in the low half of cycle 2, 7 and 8 ns after the falling
edge, made by the phase decoder (it turned the sequencer's FINV off and FINA on in the sampler's last half).
A first version made FINV a half-cycle phase of the sequencer instead; the stock flow then placed the
sequencer differently and a live-steering path (DN to RSTB) missed its 1.5 ns bound by 0.12 ns at the slow
corner.

Why it was taken out: the sampler's bottom plate is held open until the input switch's shaped gate is below
the NMOS threshold, and its gate then rises through a weak pull-up and an RC, so the plate is grounded again
only 25 ns (tt) to 35 ns (ss_cold) after the falling edge. The early move swung F from the input to the holder
inside that window. A deck at 8 mV that saved the sampler's nodes at 0.1 ns steps showed the preamp's
kickback carrying VS to 35 mV and the floating plate to 27 mV at tt, and VS settled 2.4 mV high once the
plate was grounded; at ss_cold the race between the plate and the move changed from one conversion to the
next, and the wake bench read 5, 5 and then 4 at 8 mV, so no first code was valid (a clean-clone run of the
stock flow printed wake_up at 1000 us at ss_cold). With the move back at the start of trial 1 (one run each
on the same commit): wake at ss_cold reads 5, 5, 5 and 1.76 us, inject at tt converts 8 mV to 1 (2 with the
early move), and conv16 at ss_cold gives the same sixteen codes as with the early move, so the early move had
not helped the telemetry row there.

The trial-1 copy meeting a low F stays open (review DR-34). A later start of trial 1's copy, once F has
reached the holder, is the next candidate; the sampler must be grounded again before anything swings F.
