Wide d_cosim port hangs ngspice
===============================

A 47-bit output port of the sequencer hung ngspice the first time a bit below 32 changed. The Icarus shim
behind d_cosim carries at most 32 bits on a port.

The logic's wrapper has one input vector and two output vectors of 31 bits.
