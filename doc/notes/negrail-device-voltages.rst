Negative rail over the 1.8 V rating
===================================

The negative rail spans VDDA above VSSA and VDEEP 1.2 to 1.4 V below it, so several of its 1.8 V devices saw
more than their rated 1.95 V. The negrail testbench now saves every net of the rail, and the figure
``device_v_max`` is the largest voltage between two terminals of any 1.8 V device over the whole run, from
release through power-down entry. The same script prints the largest forward bias of a body junction.

Reference source and park switch
--------------------------------

MI and M7 had their drains on Z, 2.0 to 2.3 V below VDDA while the rail ran. A thick-oxide PMOS cascode MC
with its gate on VSSA and its n-well on its own source now sits between them and Z, so neither sees more than
about 1 V. A 1.8 V cascode was not enough, because C4 lifts Z about 0.1 V above VDDA at release and at
power-down entry, which put 2.0 V from its gate to its drain at ff_hot.
MR saw 2.0 V from Z to VNEG just after release and at power-down entry, while Z was still near VDDA and VNEG
was still below VSSA. The thick-oxide cascode MRC, gated from PDB, now holds the drain of MR about 1 V below
VDDA at those moments and opens in power-down. M6 had 2.35 V from PD to VNEG at power-down entry and MN up to
3 V from Z to VDEEP, and both are now thick-oxide devices. MN at 4/0.5 needs a gate-source voltage of 1.1 to
1.3 V, which lifts Z and gives MR more headroom.

Plate crossover
---------------

A flying node floats while its plate falls, because the plate driver then sees only the bottom-plate
capacitance. With the falling plate 1.3 ns ahead of the rising one, X fell to about -VDDA before the gate of
its pass switch came up, so the p-well of M3 and M4 on VDEEP was forward-biased by 0.5 V at every transfer.
The rising side of each plate driver is now the faster one (wider NOR pull-up and buffer pull-down), so the
other pass switch is on when X falls through VDEEP. The plate pull-down is 3 um instead of 12 um, so the pass
switch, now 20 um, carries the plate's current with a small drop, and the plate pull-up is 4 um instead of
8 um, so the ground switch keeps X within about 0.3 V above VSSA. At tt the settled forward bias is 0.25 V on
M3 and M4 and 0.31 V on M1 and M2.

Start and power-down
--------------------

The plate drivers hold both plates low in power-down. At release the first rising plate lifts its flying node
about 1 V above VSSA before the ground switch conducts, and at power-down entry the falling plate leaves its
flying node below VDEEP while VDEEP returns to VSSA. The body junctions of M1 to M4 are forward-biased by
0.6 to 1.0 V at those moments, which is still open.
