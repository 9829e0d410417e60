Sampled input moved by the follower's input switch
==================================================

At 8 mV the sampled input VS ended every conversion about 0.16 mV low, which shifts the threshold by more
than 1 LSB. VS also rises by 0.28 % of F while the follower output is high, through the preamp's input
device, but that part returns with F. The lasting step came 3 ns into trial 1, when the switch from FIN to VS
opens: its channel charge lands on the 2 pF sampling capacitor after the preamp has stored its offset.
A single preamp with F swinging from 8 mV to 0.8 V and back moved VS by only 5 uV, so preamp kickback was
ruled out.

The switch is now twice the minimum width with minimum-size (half-size) dummies on the VS side, because a
minimum dummy on a minimum switch took back twice the charge (VS ended 0.23 mV high). VS now ends within
0.02 mV of its sampled value (tt, rail at -0.5 V).
