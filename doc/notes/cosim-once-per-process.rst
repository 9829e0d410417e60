Logic in d_cosim runs once per ngspice process
==============================================

The parked bench was to rerun its deck at other supply pairings with ``alterparam`` and ``reset``. After the
reset the logic printed ``This VVP simulation has already run and can not be reused`` and held every output
low, so the second run never converted and parked from reset. The Icarus engine behind d_cosim keeps its
state for the whole process, and a reset cannot start it again.

The parked bench now uses the logic on the kit's cells, as the running bench does, and checks in every run
that the supplies match the pairing and that the converter is parked. A deck that needs d_cosim must run its
logic in a single transient.
