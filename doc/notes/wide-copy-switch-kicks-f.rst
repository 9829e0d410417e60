Wide copy switch kicks the follower output
==========================================

With the rail held at -0.5 V, trials near 10 mV still landed 0.3 mV high, about 2 LSB each. Read at 0.5 ns
steps, the target fell 2.5 mV when the wide copy switch opened at the falling edge, and F fell 3.5 mV with
it. The half-size dummies cancel the switch's charge on the target side only. The other half landed on F,
whose own capacitance is about 0.3 pF, and the follower rang back through the last switch, so the target was
still 0.3 mV above its copy when the last switch opened 6 ns later.

The wide switch now has half-size dummies on the F side too, driven by the same gate lines. The dip on the
target fell to 0.05 mV and the target is within 0.04 mV of the holder when the last switch opens (tt, rail at
-0.5 V, 8 mV input).
