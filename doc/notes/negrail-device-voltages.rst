Negative rail over the 1.8 V rating
===================================

The negative rail spans VDDA above VSSA and VDEEP 1.2 to 1.4 V below it, so several of its 1.8 V devices saw
more than their rated 1.95 V. The negrail testbench now saves every net of the rail, and the figure
``device_v_max`` is the largest voltage between two terminals of any 1.8 V device over the whole run, from
release through power-down entry. The same script prints the largest forward bias of a body junction.

Reference source and park switch
--------------------------------

MI and M7 had their drains on Z, 2.0 to 2.3 V below VDDA while the rail ran. A thick-oxide PMOS cascode MC
with its gate on VSSA and its n-well on its own source now sits between them and Z, so ZC stays near 1 V
while Z runs below VSSA. After release, the follower's sink current lifts VNEG and, through MN, VDEEP until
the first transfer, and C4 then carries Z about 0.1 V above VDDA. MC passes that to ZC, which put 2.0 V from
the gate to the drain of a 1.8 V MI at ff_hot. MI (2/4) and M7 are now thick-oxide devices.
MR saw 2.0 V from Z to VNEG just after release and at power-down entry, while Z was still near VDDA and VNEG
was still below VSSA. The thick-oxide cascode MRC, gated from PDB, now holds the drain of MR about 1 V below
VDDA at those moments and opens in power-down. M6 had 2.35 V from PD to VNEG at power-down entry and MN up to
3 V from Z to VDEEP, and both are now thick-oxide devices.

Sink size
---------

A thick-oxide MN at 4/0.5 moved F at 8 mV by 9.4 uV around the falling edge at ss_cold, against 1.6 uV with
the 1.8 V device at 4/1, because its short channel passes the slope of VDEEP on to VNEG. It also needs about
1.05 V of gate drive at ss_cold, against 0.85 V for the 1.8 V device. In the follower_loop testbench the rail
starts from zero with the follower already running, and the follower's sink holds VNEG about 0.77 V above
VSSA on the forward-biased p-well of MR until MN conducts. With the 4/0.5 device VNEG came down only at
500 ns, inside the auto-zero, so the follower stored the zero of a recovering F and then sat 1.19 mV above
its 8 mV input, and no phase margin was read. MN at 16/1 conducts about 50 ns earlier and has the output
resistance of a long channel. VNEG now falls through -0.3 V at 480 ns, F ends within 0.1 mV of its input,
and the margin at ss_cold is 62.4 degrees. A wider MN is not an option, because at ff_hot it would lower Z
into the headroom of MR.

Plate drivers
-------------

Skewing the plate drivers so that the rising plate leads the falling one (NOR pull-up 12 um, plate 3 um down
and 4 um up, pass switches 20 um) kept each flying node within about 0.3 V of its rail at every transfer.
It also cost 8 % more pump current at ff_hot, stretched the transfer to 24 ns at ss_cold and slowed the cold
start, so the drivers are back to a falling plate ahead and a 12 um pull-down, and a falling node again dips up
to about 0.5 V below VDEEP at each transfer. That also puts 2.0 V between the
two flying nodes at ff_hot, across the gates of M1 to M4.

The plate pull-down sets both limits. At ff_hot the flying nodes stay within 1.95 V of each other with a pull-
down of 6 um or less, and at ss_cold the transfer ends by 20 ns only with 10 um or more:

=========  ===========================  ==========================
Pull-down  ff_hot, largest voltage (V)  ss_cold, transfer end (ns)
=========  ===========================  ==========================
4 um       below 1.95                   not run
6 um       below 1.95                   21.2
8 um       1.956                        20.2
12 um      1.997                        19.2
=========  ===========================  ==========================

With PD high, the node between the two PMOS devices of each NOR floats, and the delayed clock's edge lifts
it 0.05 V above VDDA, which leaves 1.96 V across the PD device at ff_hot. A 0.42 um PMOS on PDB that ties
that node to VDDA in power-down brings it to 1.94 V. It is not in the schematic yet.

Start and power-down
--------------------

The plate drivers hold both plates low in power-down. At release the first rising plate lifts its flying node
about 1 V above VSSA before the ground switch conducts, and at power-down entry the falling plate leaves its
flying node below VDEEP while VDEEP returns to VSSA. The body junctions of M1 to M4 are forward-biased by
0.7 to 1.1 V at those moments, which is still open.
