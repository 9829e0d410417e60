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

The switch leaves its channel charge on both plates when it opens, so it carries half-size dummies on the bottom
plate and on B. The top-side dummy sits on B and not on RT7, because every fF on the top plate moves the trial-1
ratio by about 0.016 LSB, while B's capacitance is covered by the storage trim. A carries the same device with
its gate held high, so both storage nodes keep equal capacitance. With the load switches and their dummies, A and
B gain about 17 fF, and the storage trim gives it back to within 2 fF from 80 mV to 0.8 V (0.5 unit instead of
0.8 unit). The top plate of Cr_128 still gains about 3 fF from the switch's drain, which moves trial 1 by about
0.05 LSB and is left for the ratio trim.

Results
-------

The figures come from a short deck of the whole converter that converts 8 mV and then 0.8 V back to back. They
are taken against the 0.8 V source 1 ns before the load opens, 2 ns after it opens (A) or 1 ns before trial 1 (B
and the plates), and at the share of trial 1.

========================  ===========  ===========  ===========  =====================
Figure                    ss_cold      tt           ff_hot       ss_cold, before
========================  ===========  ===========  ===========  =====================
A, end of load            -0.003 mV    0.000 mV     -0.001 mV    -0.81 mV
A, after opening          -0.008 mV    -0.023 mV    -0.071 mV    -0.91 mV
B, end of load            -0.055 mV    0.000 mV     -0.001 mV    +35.4 mV
B, before trial 1         -0.065 mV    -0.028 mV    -0.121 mV    +43.5 mV
Plates, end of load       +0.025 mV    0.000 mV     0.000 mV     +70.9 mV
Plates, before trial 1    +0.025 mV    -0.001 mV    -0.004 mV    +69.9 mV
Plates, at the share      -0.001 mV    -0.010 mV    -0.004 mV    +63.3 mV
========================  ===========  ===========  ===========  =====================

The injection bench gives these trial-1 errors for the conversions that follow another one:

==========================  ===========  ===========  =====================
Conversion                  ss_cold      tt           ss_cold, before
==========================  ===========  ===========  =====================
80 mV after 8 mV            +3.04 LSB    -0.81 LSB    +30.5 LSB
0.8 V after 80 mV           -0.45 LSB    -0.08 LSB    +44.4 LSB
0.9 V after 0.8 V           -0.47 LSB    -0.03 LSB    +56.5 LSB
==========================  ===========  ===========  =====================

What is left at 80 mV does not come from the load, because the plates differ by at most 0.08 mV at the share
there as well (0.05 LSB). The follower starts the trial-1 copy from the sampled level. At ss_cold it overshoots
to 0.97 V and takes B and the bottom plate of Cr_128 to 0.86 V, from where the copy switches cannot pull them
back at -40 C. At tt the follower input lowers A by 1.6 mV when it moves onto A. The first conversion after wake
shows the same +3.4 LSB at ss_cold with Cr_128 zeroed in park.
