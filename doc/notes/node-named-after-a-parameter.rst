Node named after a deck parameter
=================================

The switch drivers first ran with every output stuck low. Their standard cells took power from a node
named ``VDD``, and each deck gets ``.param vdd`` from its corner. ngspice replaced the node in the cells'
instance lines with the parameter, so the cells' supply pins were left on a floating node called ``{vdd}``.

The digital supply is now ``VDDD`` and ``VSSD`` in every cell, and no deck or cell names a node ``vdd`` or
``vdig``.
