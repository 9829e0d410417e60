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

Fix: while no last copy switch is closed, an NMOS switch puts 3 kOhm across the 6.5 kOhm nulling resistor.
Three versions were run:

- Two series switches gated directly by CMA_B and CMB_B, shorting the resistor: follower_loop at tt gave the
  follow loop 79 degrees at 32 MHz (110 at 41 MHz before) with the copy loop unchanged, and the 80 mV deck put
  F within 0.02 mV of the candidate at the latch edge (2.2 mV before). But inject at 8 mV (tt) moved trials 3
  to 8 by +0.4 to +1.0 LSB: CMA_B rises before CMA falls, so the switch closed while the last copy switch's
  NMOS still conducted near 0 V, and its kick on A reached the target through it.
- The gate taken from a NAND of the copy gates and an inverter with a weak pull-up, so that the bypass opens at
  once and closes some ns late (an estimate, not simulated alone): the trials at 8 mV came back to within 0.2 LSB up to trial 6 (inject, tt).
  But follower_loop at ss_cold gave the follow loop only 46 degrees at 0.8 V: with the resistor shorted the
  right-half-plane zero of the Miller capacitor is no longer cancelled.
- The same gate with a series resistor: 1.5 kOhm gave 57 degrees and 2.5 kOhm 60 degrees at ss_cold; 3 kOhm is
  the size taken.

The preamp's slow recovery from saturation (review DR-33) is a separate fault that this does not touch.

Later change: when the wide copy switch went from 10 to 20 um (review DR-35), its smaller resistance in series
with the trial-2 load took the copy loop from 66 to 58 degrees at ss_cold (follower_loop, one run each). The
nulling resistor went to 8.4 kOhm, which lowers its zero toward the output pole and gave 63 degrees, and the
bypass to 2.7 kOhm, so that the follow phase still sees about 2.05 kOhm. 10.2 kOhm gave 67 degrees but a copy
settling of 40 ns against the 38 ns target, and 7.4 kOhm 61 degrees, so 8.4 kOhm is the size taken.
