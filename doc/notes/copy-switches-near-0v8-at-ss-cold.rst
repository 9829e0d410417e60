Copy switches near 0.8 V at ss_cold
===================================

At ss_cold the sixteen-level bench gave codes two steps high from 200 mV to 240 mV. A deck at 0.5 V
(ss_cold, every time point of A, B, FIN and F) showed trial 2 landing 1.9 LSB low: its candidate is formed from
a copy of the 0.79 V holder onto the target with Cr_64 riding on it, and that copy had not ended with Cr_64
empty. The follower_loop bench's trial-2 load, with the plates probed 41 ns into the copy, read the target at
798.3 mV, Cr_64's top plate at 788.5 mV and its bottom plate at 805.7 mV: 17 mV left on Cr_64, which the share
turns into an error of 0.68 times that on the candidate.

At 1.7 V and -40 C on the slow corner a transmission gate near 0.8 V has almost no overdrive: the NMOS source
sits at 0.8 V and its threshold with body effect is close to the 0.9 V left to its gate, and the PMOS has about
0.05 V. The copy puts F on the bottom plate at once through its plate switch, while the top plate follows the
target through its 4 um top-plate switch, so the top plate lags and Cr_64 charges; the charge then drains only
around the loop of the copy switch, the top-plate switch, Cr_64 and the plate switch.

Two steps were tried and taken out again. On the follower_loop bench at ss_cold, with the plates probed by a
copy of the bench, 4 um top-plate and 8 um plate switches left 17.2 mV on Cr_64, and 12 um top-plate and 16 um
plate switches 11.5 mV. But the wider top-plate switches' junctions on the top plate and on the storage nodes
raised trial 2's candidate by 0.5 LSB at tt (inject, one run), and with the top-plate switches back at 4 um the
16 um plate switches left the copy at 0.8 V 0.20 LSB short against 0.05 LSB with 4 um ones (follower_loop
``copy_err_08_lsb``, ss_cold). All these switches are 4 um.

A third step put LVT PMOS devices (L 0.35 um, the kit's shortest for that device) in every transmission gate
of the copy path: the wide and last copy switches with their dummies, and the top-plate and plate switches.
On the inject bench at ss_cold trial 2 at 0.8 V moved from -1.80 to -1.72 LSB (one run each), so it was taken
out.

A deck at 80 mV and then twice at 0.8 V (ss_cold, A, B, F, FIN and both plates of Cr_64 and Cr_128 at 0.2 ns
steps) shows where the charge comes from. The copy's ramp drives Cr_64's bottom plate from F through its plate
switch and its top plate from the target, which lags F by the wide copy switch's drop while it is charged
(6 mV at the falling edge, where F still rises by 2 mV/ns). So Cr_64 takes the lag as charge. The loop that
would drain it (copy switch, top-plate switch, Cr_64, plate switch) has about 28 kOhm near 0.8 V in the
low half, read from the drops across each switch and the 0.31 uA that flows there: the last copy switch
16 kOhm, the top-plate switch 6.8 kOhm and the plate switch 4.8 kOhm, a time constant near 170 ns. With the
NMOS at 0.9 V of gate drive on a 0.8 V source with body effect, and the PMOS in a well at 1.7 V, no width of
these switches that was tried drained it within the copy. The charge left on Cr_64 when the last switch opens was -8.7 mV
after an 80 mV conversion and -5.0 mV after a 0.8 V one, because Cr_64 also carries its last candidate into
the next conversion (241 mV after a 0.8 V conversion) and the 3 ns target reset empties it only in part; the
inject bench reads trial 2 at -1.80 and -1.17 LSB in the same two cases.

Fix, the fourth attempt: the wide copy switch is 20 um with 10 um dummies on both sides, driven by a pair of
strength 8. Its half resistance halves the target's lag during the ramp, and with it the charge Cr_64 keeps.
Its junctions on the storage nodes raised every trial's candidate at tt by about 1.5 % of Cs (+0.78 LSB on
trial 1, inject, one run), so the storage capacitor lost one unit and the trim element grew to 6 um (1.2
units), which puts the sixteen codes within one step at every corner: conv16 reads 1.00, 1.25 and 1.14 LSB at
tt, ss_cold and ff_hot (one run each; with a 4 um trim it was 1.00, 1.50 and 1.00, the ss_cold codes mostly
one step high). The lower series resistance took the copy loop's phase margin at ss_cold from 66 to 58
degrees, and the nulling resistor went to 8.4 kOhm (note nulling-zero-in-the-follow-phase), after which the
follower_loop bench gives 63 degrees and a copy settling of 27, 30 and 29 ns at tt, ss_cold and ff_hot
(38 ns target). The follower_loop bench's trial-2 load carries the same switch, dummies and trim.

What is left: the charge is smaller, not gone, and the bottom plate is still driven from F. Driving it from
the target, or a gate drive that follows the signal, would remove it.
