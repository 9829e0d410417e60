Follower input before trial 1
=============================

At ss_cold the follower followed VS until the first trial began and only then moved to A, so trial 1's copy
started with F still slewing up from the input level. B and Cr_128 had been loaded to VREF, and the copy
connected them to an F that stood about 0.15 V lower, so B fell to 0.74 V and had to be brought back through
the copy switches (a deck at 0.5 V, ss_cold).

Fix: the follower input leaves VS and closes onto A in the low half of cycle 2, 7 and 8 ns after the falling
edge, once the preamp's offset storage has ended there and the sampler has opened. F then stands at the holder
when trial 1's copy starts. The phase decoder makes the move: in the sampler's last half it turns the
sequencer's FINV off and FINA on. A first version made FINV a half-cycle phase of the sequencer instead; the
stock flow then placed the sequencer differently and a live-steering path (DN to RSTB) missed its 1.5 ns bound
by 0.12 ns at the slow corner, so the sequencer stays as it was. The move costs the holder the follower
input's charge times (holder - input), as it did when it happened at the start of trial 1.
