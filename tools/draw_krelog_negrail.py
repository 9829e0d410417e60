#!/usr/bin/env python3
"""Draw xschem/krelog_negrail.sch"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

SIZES = dict(delay_l=85, fly_w=80, deep_w=100, hold_w=32, plate_n=3, plate_p=4, switch_w=20, ground_w=3,
             nor_p=12, nor_n=1, buffer_n=3, buffer_p=2, replica_mult=110, sink_w=4, sink_l=0.5, reference_w=1, cascode_w=1, cascode_l=0.5,
             park_w=4, replica_cascode_w=4)

MIM_FF_PER_UM2 = 2.0
BOTTOM_PLATE = 0.025     # estimate, metal3 plate to substrate as a share of the capacitance


def thick(sheet, kind, name, drain, gate, source, body, width, length=0.5, note=""):
    """Thick-oxide kit device, for a node pair that can exceed the 1.8 V rating."""
    model = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}[kind]
    params = (f"L={length} W={width} nf=1 mult=1 model={model} spiceprefix=X "
              "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
              "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
              "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
    sheet.device(f"sky130_fd_pr/{model}.sym", name, {"D": drain, "G": gate, "S": source, "B": body}, params, note)


def farads(width):
    return width * width * MIM_FF_PER_UM2 * 1e-15


def plate_driver(sheet, name, clock, plate, s, labelled=False):
    """Delayed plate driver, low while the clock input or PD is high."""
    sheet.device("sky130_fd_pr/res_high_po_0p35.sym", f"R{name}", {"P": clock, "M": f"{name}A", "B": "VSSA"},
                 f"L={s['delay_l']} model=res_high_po_0p35 spiceprefix=X mult=1",
                 "delay, about 6 ns to the NOR threshold, puts the transfer 5 ns or more after the edge" if labelled else "")
    mim(sheet, f"C{name}A", f"{name}A", "VSSA", 2, "delay capacitor, two units" if labelled else "")
    mos(sheet, "ph", f"{name}P1", f"{name}M", f"{name}A", "VDDA", "VDDA", s["nor_p"],
        note=f"NOR with PD, {s['nor_p']} um so the rising plate's edge starts early, HVT against leakage at ff, "
        "105 C in power-down" if labelled else "")
    mos(sheet, "ph", f"{name}P2", f"{name}G", "PD", f"{name}M", "VDDA", s["nor_p"])
    mos(sheet, "n", f"{name}N1", f"{name}G", f"{name}A", "VSSA", "VSSA", s["nor_n"])
    mos(sheet, "n", f"{name}N2", f"{name}G", "PD", "VSSA", "VSSA", 0.42)
    mos(sheet, "n", f"{name}N3", f"{name}B", f"{name}G", "VSSA", "VSSA", s["buffer_n"],
        note=f"buffer, {s['buffer_n']} um down and {s['buffer_p']} um up, skewed so the rising plate leads the "
        "falling one" if labelled else "")
    mos(sheet, "ph", f"{name}P3", f"{name}B", f"{name}G", "VDDA", "VDDA", s["buffer_p"])
    mos(sheet, "n", f"{name}N4", plate, f"{name}B", "VSSA", "VSSA", s["plate_n"],
        note=f"{s['plate_n']} um, weak enough that the pass switch holds the falling X within 0.3 V of VDEEP, "
        "ends the transfer by 19 ns" if labelled else "")
    mos(sheet, "ph", f"{name}P4", plate, f"{name}B", "VDDA", "VDDA", s["plate_p"],
        note=f"{s['plate_p']} um HVT, fast enough to raise the other pass switch's gate ahead of the falling X and "
        "weak enough that the ground switch holds X within 0.3 V above VSSA, HVT against leakage in power-down"
        if labelled else "")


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
    mim(sheet, "C1", "X1", "D1", 1, f"flying cap, {fly * 1e12:.1f} pF, sets the pump conductance, "
        "drawn as an array of 30 um kit cells", s["fly_w"], s["fly_w"])
    mim(sheet, "C2", "X2", "D2", 1, "flying cap, an array of kit cells", s["fly_w"], s["fly_w"])
    for plate in ("D1", "D2"):
        wire_load(sheet, f"CP{plate}", plate, f"{fly * BOTTOM_PLATE * 1e15:.0f}f", "bottom plate estimate")
    for node in ("X1", "X2"):
        wire_load(sheet, f"CW{node}", node, "30f", "wiring and top plate estimate")

    # cross-coupled switches into the deep rail
    # The rising plate leads the falling one by a few tenths of a nanosecond, so each pass switch is already on
    # when its flying node falls through VDEEP. With the falling plate ahead, the node fell 0.5 V below VDEEP
    # and forward-biased the p-well of the pass switch.
    mos(sheet, "p", "M1", "X1", "X2", "VSSA", "VSSA", s["ground_w"],
        note="grounds X1 while X2 is low, 3 um still recharges within the cycle and loses less charge at the edge")
    mos(sheet, "p", "M2", "X2", "X1", "VSSA", "VSSA", s["ground_w"])
    mos(sheet, "n", "M3", "VDEEP", "X2", "X1", "VDEEP", s["switch_w"],
        note=f"passes X1 to VDEEP, {s['switch_w']} um carries the falling plate's current with under 0.3 V drop, "
        "p-well on VDEEP, needs an isolated p-well in a deep n-well")
    mos(sheet, "n", "M4", "VDEEP", "X1", "X2", "VDEEP", s["switch_w"], note="isolated p-well in a deep n-well")
    mim(sheet, "C3", "VSSA", "VDEEP", 1, f"deep reservoir, {farads(s['deep_w']) * 1e12:.0f} pF, holds the ripple "
        "inside the headroom of MN, drawn as an array of kit cells", s["deep_w"], s["deep_w"])

    # flipped follower: MR carries the reference current, so VNEG settles where it conducts 50 nA a device,
    # and MN sinks the load into VDEEP
    # The level tracks the threshold of an NMOS with its gate on VSSA, so the park switch M6 leaks well under 1 uA.
    mos(sheet, "n", "MR", "ZR", "VSSA", "VNEG", "VNEG", 0.42, 0.5, s["replica_mult"],
        note="minimum width, L=0.5 against drain-induced barrier lowering, p-well on VNEG, needs an isolated "
        "p-well in a deep n-well")
    thick(sheet, "n", "MRC", "Z", "PDB", "ZR", "VNEG", s["replica_cascode_w"], 0.5,
          note="cascode on PDB, holds ZR 1 V below VDDA while Z is still parked near VDDA after release and "
          "opens at power-down entry, thick oxide for the 2.4 V from PDB to its p-well while running, isolated "
          "p-well in a deep n-well")
    mos(sheet, "p", "MI", "ZC", "PD", "VDDA", "VDDA", s["reference_w"], 4,
        note="reference current, about 5.5 uA at tt, off in power-down")
    thick(sheet, "p", "MC", "Z", "VSSA", "ZC", "ZC", s["cascode_w"], s["cascode_l"],
          note="cascode, gate on VSSA, holds ZC near 1 V so MI and M7 see at most 1 V, thick oxide because C4 "
          "lifts Z 0.1 V above VDDA at release and at power-down entry, n-well on its source")
    thick(sheet, "n", "MN", "VNEG", "Z", "VDEEP", "VDEEP", s["sink_w"], s["sink_l"],
          note="sinks the load into VDEEP, thick oxide because Z leads VDEEP by up to 3 V at power-down entry, "
          "4/0.5 for a Vgs of 1.1 to 1.3 V that keeps Z above VNEG, so MR stays saturated over the ripple of VDEEP, "
          "isolated p-well in a deep n-well")
    mim(sheet, "C4", "Z", "VDEEP", 1, f"{farads(s['hold_w']) * 1e12:.0f} pF, dominant pole, holds the gate of MN "
        "on VDEEP through the transfers and lets VNEG recover from one before the falling edge, drawn as an array "
        "of kit cells", s["hold_w"], s["hold_w"])

    # power-down
    # Z is parked at VDDA, so MN ties VDEEP to VNEG and both return to VSSA through M6.
    mos(sheet, "n", "M5N", "PDB", "PD", "VSSA", "VSSA", 0.42, note="PD inverter")
    mos(sheet, "ph", "M5P", "PDB", "PD", "VDDA", "VDDA", 0.84)
    mos(sheet, "p", "M7", "ZC", "PDB", "VDDA", "VDDA", 0.42, note="parks Z at VDDA through MC")
    thick(sheet, "n", "M6", "VSSA", "PD", "VNEG", "VNEG", s["park_w"], 0.5,
          note="returns VNEG and VDEEP to VSSA in power-down within about 100 ns, thick oxide because PD rises "
          "while VNEG is still 0.6 V below VSSA, isolated p-well in a deep n-well")

    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_negrail.sch"
    main(target, json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
