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
``copy_err_08_lsb``, ss_cold). All these switches are 4 um. The switches themselves are the limit, and a copy
path that keeps its overdrive near 0.8 V at 1.7 V (a PMOS with more gate overdrive, or a gate boosted above the
supply) is the next step.
