# Capacitor array of krelog_cell

`krelog_cell.tcl` draws the MiM capacitor array of the recurrent cell in Magic from
`sky130_fd_pr__cap_mim_m3_1` units, wires it and checks it. The switches are not drawn yet.
Run it from the repository root:

```
echo 'source layout/krelog_cell.tcl; quit -noprompt' | \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

The script prints each device's unit count and the offset of its centroid from the array centre,
the array size and the Magic DRC count. It writes `build/layout/krelog_cell_caps.mag` and `.gds`,
which are never committed.

## Array

The inner array has 27 rows and 30 columns of 5 x 5 um units at a pitch of 6.5 um across and 6.9 um
up, inside a ring of dummy units. Every device with an even unit count is placed in pairs mirrored
about the centre, so its centroid is exactly at the centre. Devices with an odd count leave one unit,
and these units are paired across the centre (CSA with CSB, CHA1 with CHB1, CHA2 with CHB2, CR3S1
with CR3S3, CR3S2 with CR0, CR6 with a dummy). The two trims (W = 5, L = 7.25) each take two cells
beside the centre, and the odd storage unit is placed to balance its trim. Spare cells and the ring
are dummies with both plates on VSSA.

| Plate | Layer | Route |
|---|---|---|
| top | capm, via3 (mimcc) to met4 | up to 8 met4 tracks over each column, to met3 buses above the array |
| bottom | met3 plate, via2 to met2 | up to 12 met2 tracks under each column, to met3 buses below the array |

Nets that are both a top and a bottom plate (HMA, HMB, RM3A, RM3B, VSSA) join their two buses with
met4 risers at the left. Every bus is labelled with its schematic net name at its left end.

The pitch follows from the Magic deck's capm.11 rule, which keeps unrelated met3 1.34 um from a capm,
and from the via2 row that the plate carries 0.5 um below its capm. Because each column holds only
eight met4 tracks, the placement admits a device to a column only while the column has a free track,
and the top-plate nets per column are printed.
