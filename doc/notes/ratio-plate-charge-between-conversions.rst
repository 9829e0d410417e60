Ratio plate charge between conversions
======================================

In back-to-back conversions at ss_cold, trial 1 came out 31 to 59 LSB high, and 1.15 LSB high at tt. After a
conversion, Cr_128 still holds the trial-1 candidate (about 80 mV) with its bottom plate on VSSA. The load lifted
the bottom plate to VREF through SBV7 and the top plate through SLB and STB7, so that charge could only leave
through three switches in series, all near 0.8 V. At ss, 1.7 V and -40 C a standard NMOS 1 um wide has about
44 kOhm there, and the PMOS does not conduct at all. The bottom plate rose first and pushed B about 35 mV above
VREF, and at the end of the load the plates still differed by 71 mV. Even a Cr_128 zeroed in park was left with a
difference, because the two plates rose through paths of different speed.

The plates are now shorted during the load by SZ7, an LVT NMOS on the load gates, so the difference drains
through one switch that conducts at 0.8 V in every corner, and the plates rise together. SBV7 is removed. The
load switches are NMOS only, with half-size dummies, because their PMOS half does nothing near 0.8 V. They stay
standard-Vt: an LVT load switch would leak about 0.7 nA from VREF into an 8 mV holder at ff and 105 C, which is
1.7 LSB per microsecond. At 0.18 um length the standard device leaks 9 times less than at 0.15 um, for a third
more on-resistance.

The switches and dummies add about 9 fF to A and B, which the storage trim gives back (0.6 unit instead of 0.8
unit). They add about 3 fF to the top plate of Cr_128, which moves trial 1 by about 0.05 LSB and is left for the
ratio trim. If you resize SZ7, keep its drain strip on RT7 and its dummy on RB7 only: a dummy on the top plate
costs 0.016 LSB of trial-1 ratio for every fF it adds.

Results
-------

The figures come from a short deck of the whole converter that converts 8 mV and then 0.8 V back to back. They
are taken at the end of the load (1 ns before it opens) and 2 ns after it opens, against the 0.8 V source.

======================  ===========  ===========  ===========  =====================
Figure                  ss_cold      tt           ff_hot       ss_cold, before
======================  ===========  ===========  ===========  =====================
A, end of load          -0.003 mV    0.000 mV     -0.001 mV    -0.81 mV
A, after opening        -0.008 mV    -0.024 mV    -0.078 mV    -0.91 mV
B, end of load          -0.055 mV    0.000 mV     -0.001 mV    +35.4 mV
B, after opening        -0.35 mV     -1.02 mV     -1.49 mV     +36.2 mV
Plates, end of load     +0.025 mV    0.000 mV     0.000 mV     +70.8 mV
Plates, after opening   -0.047 mV    -0.044 mV    -0.064 mV    +70.7 mV
Plates, at the share    -0.021 mV    -0.026 mV    -0.013 mV    +63.3 mV
======================  ===========  ===========  ===========  =====================

B moves after the opening by the charge that SZ7 leaves on the top plate. The trial-1 copy drives B from the
follower, so this offset does not reach the candidate.

The injection bench gives these trial-1 errors for the conversions that follow another one:

==========================  ===========  ===========  =====================
Conversion                  ss_cold      tt           ss_cold, before
==========================  ===========  ===========  =====================
80 mV after 8 mV            +3.01 LSB    -0.84 LSB    +30.5 LSB
0.8 V after 80 mV           -0.47 LSB    -0.11 LSB    +44.4 LSB
0.9 V after 0.8 V           -0.51 LSB    -0.06 LSB    +56.5 LSB
==========================  ===========  ===========  =====================

What is left at 80 mV does not come from the load, because the plates differ by at most 0.08 mV at the share
there as well (0.05 LSB). The follower starts the trial-1 copy from the sampled level. At ss_cold it overshoots
to 0.97 V and takes B and the bottom plate of Cr_128 to 0.86 V, from where the copy switches cannot pull them
back at -40 C. At tt the follower input lowers A by 1.6 mV when it moves onto A. The first conversion after wake
shows the same +3.4 LSB at ss_cold with Cr_128 zeroed in park.
