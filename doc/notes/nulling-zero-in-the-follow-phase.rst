Nulling zero in the follow phase
================================

At 80 mV (tt) the first trial was kept although its candidate, 78.8 mV, lay 1.1 mV below the sampled
input, and the code was 127 instead of 128. A deck that saved F, FIN, VS and the preamp's outputs over two
conversions showed F still 2.2 mV above the candidate at the latch edge: after the output reset F overshot
to 0.53 V and then fell with a time constant of about 7 ns, in every trial and at every level. Without the
output reset the tail was the same (a run with the reset taken out), so the reset was not its cause.

The follower's closed-loop bandwidth with a light load was 29 MHz (ac run of the follower alone at 25 mV to
0.79 V), against a crossover of 41 MHz on the follower_loop bench with 110 degrees of margin. The nulling
resistor puts a left-half-plane zero near 48 MHz, which is what the heavy copy load (the target behind the
copy switches) needs; with only F's own load that zero lies below the crossover, and the closed loop keeps a
pole near ωu/(1 + ωu/ωz), about 23 MHz.

Fix: two series 4 um NMOS switches, gated by CMA_B and CMB_B, short the nulling resistor while neither last
copy switch is closed. They open early in the falling edge of a copy gate pair, before the copy switch
conducts, and close late in its rising edge, after it has stopped. follower_loop at tt: follow loop 79
degrees at 32 MHz (was 110 at 41 MHz), copy loop unchanged at 65 to 69 degrees. The same 80 mV deck: F
within 0.02 mV of the candidate at the latch edge (was 2.2 mV). The decision there is still wrong, because
the preamp has not recovered from its saturation during the copy (review DR-33).
