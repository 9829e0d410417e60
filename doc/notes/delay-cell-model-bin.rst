Delay cell fails the slow model check
=====================================

The first drivers used the kit's ``dlygate4sd3`` cells for their short delays. At ss and -40 C ngspice stops
with a fatal parameter check in one bin of the high-threshold PMOS inside that cell, so no slow-corner run
could start.

The delays are now RC taps (an inverter, a ``res_high_po_0p35`` resistor, a two-unit MIM load and an
inverter), and the logic cells that remain were checked to load at ss and -40 C. Note that the flow's hold
fixing may insert these cells, which matters only if its netlist is simulated at the slow corner.
