Negrail bench on a dead rail
============================

With the pump clocked from the delay line's first tap, which the negrail bench ties low, VNEG never fell below
-0.3 V and the deck's transfer edge was never found. The two measures that look for them (t_start and t_on)
came back empty, and because later figures are computed from them, the whole run was void. A rail that never
starts then gave no figure at all instead of a failing one.

Both measures now start at 1 s before they run, so a missing crossing gives a start far outside any bound, and
the bench lists them as measures that may fail. The run then prints VNEG as it is: +0.72 V at tt with the pump
stopped, and rail_top fails on it. The planted fault pump_from_gated_line keeps this case.
