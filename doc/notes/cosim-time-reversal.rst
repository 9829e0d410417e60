Time reversal messages from the logic
=====================================

The converter deck printed ``Error: time reversal ... in Icarus Shim VPI`` when ngspice rejected a step after
the logic had already run up to 70 ps ahead. The message is printed as an error, so the run counted as failed.

The d_cosim image is compiled at 100 ps precision, one tick of which covers every step rejection seen, so
no message is printed. The logic's outputs move on a 100 ps grid as a result.
