Simulation cost of the switch drivers
=====================================

A sixteen-level conversion cost 45.6 CPU minutes at tt, and about 80 % of it went to the switch drivers. They
were built from 312 transistors of the kit's standard cells, with 13 RC delay taps of two inverters each. The
lines after the falling edge were started from the clock's low phase, so they ran out after the falling edge
and returned inside the latch's decision window, and every tap switched twice per use.

The drivers now have one delay line of seven taps with one inverter each. GO starts it with the decision
(with the clock in cycles 0 to 2) and stops it with the end of the copy, so the taps count the high half on
the way out and the low half on the way back, and nothing returns near the decision. The gate buffers are
own transistors, one device a side whatever the strength, the NMOS switches and the latch clock take one
inverter from an active-low enable, and the load and half-step pairs each drive both of their switches. The
drivers are 190 transistors, near the floor of two per gate line for the cell's 86 gate lines. The benches
use trapezoidal integration.

Note that a device costs more the larger the circuit around it: the gate buffers alone cost about 2.4 us of
load time per device and iteration on their own bench, and about 7 us inside the converter.
