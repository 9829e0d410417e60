Follower input before trial 1
=============================

At ss_cold the follower followed VS until the first trial began and only then moved to A, so trial 1's copy
started with F still slewing up from the input level. B and Cr_128 had been loaded to VREF, and the copy
connected them to an F that stood about 0.15 V lower, so B fell to 0.74 V and had to be brought back through
the copy switches (a deck at 0.5 V, ss_cold).

Fix: the follower input leaves VS and closes onto A in the low half of cycle 2, 7 and 8 ns after the falling
edge, once the preamp's offset storage has ended there and the sampler has opened. F then stands at the holder
when trial 1's copy starts. The sequencer's FINV is now a half-cycle phase, and the sequencer's bench table
follows it. The move costs the holder the follower input's charge times (holder - input), as it did when it
happened at the start of trial 1.
