Follower input lifted near 0.8 V at ss_cold
===========================================

At 0.8 V and ss_cold the converter coded 248 instead of 255, because candidates near 0.8 V were kept. Read
over trial 2, FIN rose to 0.97 V while the holder it was switched to sat at 0.79 V, and F and the target
followed it. Near 0.8 V at 1.7 V and -40 C both halves of the minimum input switch barely conduct, so the
charge that the input pair's gate takes while F slews up from VSSA lifted FIN instead of flowing to the
holder.

The NMOS of the two holders' input switches is now LVT at the same minimum size. FIN stays within 30 mV of
the holder and the code at 0.8 V is 255 again (whole converter at ss_cold). The copy into the target is still
slow there, 4 mV short of the holder when the wide switch opens.
