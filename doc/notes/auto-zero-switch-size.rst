Auto-zero switch size
=====================

With the follower_loop bench reading margins from a transient on the pump's rail, the auto-zero loop had no
margin at 0.8 V, ss_cold. F carried 52 mV peak to peak at 12 MHz in auto-zero. The old small-signal bench had
printed the same loop's phase as +200 degrees and taken it as a margin. Near 0.8 V at 1.7 V and -40 C the
minimum switch that samples F onto the auxiliary pair's gate barely conducts, and with the 0.45 pF storage
capacitor it puts a pole near 3 MHz inside the loop.

At 2 um the loop had 91 degrees, but copies near 10 mV then stood 0.25 mV short 42 ns into the copy. The
wider switch couples F onto the stored node while it is open, so the follower's offset follows F after the
auto-zero. At 1 um the loop has 75 degrees at ss_cold and the copies end within 0.03 mV (tt, whole converter
with the rail held at -0.55 V). LVT devices were not an option, because the LVT PMOS has no model below
0.35 um length.
