#!/usr/bin/env python3
"""Draw xschem/krelog_negrail.sch"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

SIZES = dict(delay_l=85, fly_w=80, deep_w=100, hold_w=32, plate_n=12, plate_p=8, switch_w=10, ground_w=3,
             replica_mult=110, sink_w=4, sink_l=1, reference_w=1)

MIM_FF_PER_UM2 = 2.0
BOTTOM_PLATE = 0.025     # estimate, metal3 plate to substrate as a share of the capacitance


def farads(width):
    return width * width * MIM_FF_PER_UM2 * 1e-15


def plate_driver(sheet, name, clock, plate, s, labelled=False):
    """Delayed plate driver, low while the clock input or PD is high."""
    sheet.device("sky130_fd_pr/res_high_po_0p35.sym", f"R{name}", {"P": clock, "M": f"{name}A", "B": "VSSA"},
                 f"L={s['delay_l']} model=res_high_po_0p35 spiceprefix=X mult=1",
                 "delay, about 6 ns to the NOR threshold, puts the transfer 5 ns or more after the edge" if labelled else "")
    mim(sheet, f"C{name}A", f"{name}A", "VSSA", 2, "delay capacitor, two units" if labelled else "")
    mos(sheet, "ph", f"{name}P1", f"{name}M", f"{name}A", "VDDA", "VDDA", 4,
        note="NOR with PD, HVT against leakage at ff, 105 C in power-down" if labelled else "")
    mos(sheet, "ph", f"{name}P2", f"{name}G", "PD", f"{name}M", "VDDA", 4)
    mos(sheet, "n", f"{name}N1", f"{name}G", f"{name}A", "VSSA", "VSSA", 1)
    mos(sheet, "n", f"{name}N2", f"{name}G", "PD", "VSSA", "VSSA", 0.42)
    mos(sheet, "n", f"{name}N3", f"{name}B", f"{name}G", "VSSA", "VSSA", 2,
        note="buffer, a sixth of the plate driver" if labelled else "")
    mos(sheet, "ph", f"{name}P3", f"{name}B", f"{name}G", "VDDA", "VDDA", 4)
    mos(sheet, "n", f"{name}N4", plate, f"{name}B", "VSSA", "VSSA", s["plate_n"],
        note=f"{s['plate_n']} um pulls the plate down for the transfer in a few ns" if labelled else "")
    mos(sheet, "ph", f"{name}P4", plate, f"{name}B", "VDDA", "VDDA", s["plate_p"],
        note="recharge has about 90 ns, HVT against leakage in power-down" if labelled else "")


def main(path, sizes):
    s = dict(SIZES, **sizes)
    fly = farads(s["fly_w"])
    sheet = Schematic("krelog negative rail", columns=6)
    sheet.ports(["CLK_P", "CLK_N", "PD"], "in")
    sheet.ports(["VNEG", "VDDA", "VSSA"], "inout")

    # plate drivers
    plate_driver(sheet, "U1", "CLK_P", "D1", s, labelled=True)
    plate_driver(sheet, "U2", "CLK_N", "D2", s)

    # flying capacitors, bottom plate on the driver
    mim(sheet, "C1", "X1", "D1", 1, f"flying cap, {fly * 1e12:.1f} pF, sets the pump conductance",
        s["fly_w"], s["fly_w"])
    mim(sheet, "C2", "X2", "D2", 1, "flying cap", s["fly_w"], s["fly_w"])
    for plate in ("D1", "D2"):
        wire_load(sheet, f"CP{plate}", plate, f"{fly * BOTTOM_PLATE * 1e15:.0f}f", "bottom plate estimate")
    for node in ("X1", "X2"):
        wire_load(sheet, f"CW{node}", node, "30f", "wiring and top plate estimate")

    # cross-coupled switches into the deep rail
    # The falling plate leads the rising one by 1 to 2 ns, and in that gap the ground switch of the other side
    # discharges its flying cap into VSSA. The ground switches are kept narrow to limit that loss.
    mos(sheet, "p", "M1", "X1", "X2", "VSSA", "VSSA", s["ground_w"],
        note="grounds X1 while X2 is low, 3 um still recharges within the cycle and loses less charge at the edge")
    mos(sheet, "p", "M2", "X2", "X1", "VSSA", "VSSA", s["ground_w"])
    mos(sheet, "n", "M3", "VDEEP", "X2", "X1", "VDEEP", s["switch_w"],
        note="passes X1 to VDEEP, p-well on VDEEP, about 1 V of gate drive at the end of the transfer")
    mos(sheet, "n", "M4", "VDEEP", "X1", "X2", "VDEEP", s["switch_w"])
    mim(sheet, "C3", "VSSA", "VDEEP", 1, f"deep reservoir, {farads(s['deep_w']) * 1e12:.0f} pF, holds the ripple "
        "inside the headroom of MN", s["deep_w"], s["deep_w"])

    # flipped follower: MR carries the reference current, so VNEG settles where it conducts 50 nA a device,
    # and MN sinks the load into VDEEP
    # The level tracks the threshold of an NMOS with its gate on VSSA, so the park switch M6 leaks well under 1 uA.
    mos(sheet, "n", "MR", "Z", "VSSA", "VNEG", "VNEG", 0.42, 0.5, s["replica_mult"],
        note="minimum width, L=0.5 against drain-induced barrier lowering, p-well on VNEG")
    mos(sheet, "p", "MI", "Z", "PD", "VDDA", "VDDA", s["reference_w"], 4,
        note="reference current, about 5.5 uA at tt, off in power-down")
    mos(sheet, "n", "MN", "VNEG", "Z", "VDEEP", "VDEEP", s["sink_w"], s["sink_l"],
        note="sinks the load into VDEEP, 4/1 for a Vgs of 0.9 to 1 V that keeps Z above VNEG, so MR stays saturated "
        "over the ripple of VDEEP, p-well on VDEEP")
    mim(sheet, "C4", "Z", "VDEEP", 1, f"{farads(s['hold_w']) * 1e12:.0f} pF, dominant pole, holds the gate of MN "
        "on VDEEP through the transfers and lets VNEG recover from one before the falling edge", s["hold_w"], s["hold_w"])

    # power-down
    # Z is parked at VDDA, so MN ties VDEEP to VNEG and both return to VSSA through M6.
    mos(sheet, "n", "M5N", "PDB", "PD", "VSSA", "VSSA", 0.42, note="PD inverter")
    mos(sheet, "ph", "M5P", "PDB", "PD", "VDDA", "VDDA", 0.84)
    mos(sheet, "p", "M7", "Z", "PDB", "VDDA", "VDDA", 0.42, note="parks Z at VDDA")
    mos(sheet, "n", "M6", "VSSA", "PD", "VNEG", "VNEG", 4, 0.5, note="returns VNEG and VDEEP to VSSA in power-down within about 100 ns")

    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_negrail.sch"
    main(target, json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
