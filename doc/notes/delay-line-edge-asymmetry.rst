Unequal edges in the delay line
===============================

The first delay line with one inverter a tap used inverters with the widths of the kit's inv_1 and an HVT
PMOS. Their threshold sits well below mid-supply, so a stage whose RC node falls was about 45 % slower than
one whose node rises. The taps alternate in sense, so the out and back delays of one tap differed by up to
1 ns at tt, and the line's span grew to 27 ns at ss_cold.

The tap inverters now have a 1 um NMOS and a 2.5 um standard PMOS, which puts the threshold near mid-supply,
and each resistor length was set from a tt run of the delay_line bench. The out and back delays of every tap
now agree within 0.15 ns at tt.
