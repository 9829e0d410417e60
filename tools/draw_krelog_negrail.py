#!/usr/bin/env python3
"""Draw xschem/krelog_negrail.sch"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

SIZES = dict(delay_l=85, fly_w=80, deep_w=100, hold_w=32, plate_n=12, plate_p=8, switch_w=10, ground_w=3,
             nor_p=4, nor_n=1, buffer_n=2, buffer_p=4, replica_mult=110, sink_w=16, sink_l=1, reference_w=2,
             cascode_w=1, cascode_l=0.5, park_w=4, replica_cascode_w=4)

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
        note="NOR with PD, HVT against leakage at ff, 105 C in power-down" if labelled else "")
    mos(sheet, "ph", f"{name}P2", f"{name}G", "PD", f"{name}M", "VDDA", s["nor_p"])
    mos(sheet, "n", f"{name}N1", f"{name}G", f"{name}A", "VSSA", "VSSA", s["nor_n"])
    mos(sheet, "n", f"{name}N2", f"{name}G", "PD", "VSSA", "VSSA", 0.42)
    mos(sheet, "n", f"{name}N3", f"{name}B", f"{name}G", "VSSA", "VSSA", s["buffer_n"],
        note="buffer, a sixth of the plate driver" if labelled else "")
    mos(sheet, "ph", f"{name}P3", f"{name}B", f"{name}G", "VDDA", "VDDA", s["buffer_p"])
    mos(sheet, "n", f"{name}N4", plate, f"{name}B", "VSSA", "VSSA", s["plate_n"],
        note=f"{s['plate_n']} um ends the transfer by 20 ns at ss_cold, a 3 um plate took 24 ns, "
        "but 12 um puts 2.0 V between X1 and X2 at ff_hot" if labelled else "")
    mos(sheet, "ph", f"{name}P4", plate, f"{name}B", "VDDA", "VDDA", s["plate_p"],
        note=f"{s['plate_p']} um HVT, recharge has about 90 ns and the rail starts from cold within 500 ns, "
        "HVT against leakage in power-down" if labelled else "")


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
    # The falling plate leads the rising one, so a flying node can fall up to 0.5 V below VDEEP before the gate
    # of its pass switch comes up. Skewing the drivers the other way cured that but cost 8 % more pump current
    # at ff_hot and a transfer 5 ns longer at ss_cold.
    mos(sheet, "p", "M1", "X1", "X2", "VSSA", "VSSA", s["ground_w"],
        note="grounds X1 while X2 is low, 3 um still recharges within the cycle and loses less charge at the edge")
    mos(sheet, "p", "M2", "X2", "X1", "VSSA", "VSSA", s["ground_w"])
    mos(sheet, "n", "M3", "VDEEP", "X2", "X1", "VDEEP", s["switch_w"],
        note="passes X1 to VDEEP, about 1 V of gate drive at the end of the transfer, p-well on VDEEP, needs an "
        "isolated p-well in a deep n-well")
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
    thick(sheet, "p", "MI", "ZC", "PD", "VDDA", "VDDA", s["reference_w"], 4,
          note="reference current, about 5 uA at tt, off in power-down, thick oxide because ZC follows Z 0.1 V "
          "above VDDA after release, which put 2.0 V from gate to drain on a 1.8 V device at ff_hot")
    thick(sheet, "p", "MC", "Z", "VSSA", "ZC", "ZC", s["cascode_w"], s["cascode_l"],
          note="cascode, gate on VSSA, keeps ZC near 1 V while Z runs below VSSA, thick oxide because C4 "
          "lifts Z 0.1 V above VDDA at release and at power-down entry, n-well on its source")
    thick(sheet, "n", "MN", "VNEG", "Z", "VDEEP", "VDEEP", s["sink_w"], s["sink_l"],
          note=f"sinks the load into VDEEP, thick oxide because Z leads VDEEP by up to 3 V at power-down entry, "
          f"{s['sink_w']}/{s['sink_l']} so it turns on early from a cold start and its output resistance keeps "
          "the ripple of VDEEP off VNEG at the falling edge, isolated p-well in a deep n-well")
    mim(sheet, "C4", "Z", "VDEEP", 1, f"{farads(s['hold_w']) * 1e12:.0f} pF, dominant pole, holds the gate of MN "
        "on VDEEP through the transfers and lets VNEG recover from one before the falling edge, drawn as an array "
        "of kit cells", s["hold_w"], s["hold_w"])

    # power-down
    # Z is parked at VDDA, so MN ties VDEEP to VNEG and both return to VSSA through M6.
    mos(sheet, "n", "M5N", "PDB", "PD", "VSSA", "VSSA", 0.42, note="PD inverter")
    mos(sheet, "ph", "M5P", "PDB", "PD", "VDDA", "VDDA", 0.84)
    thick(sheet, "p", "M7", "ZC", "PDB", "VDDA", "VDDA", 0.42, 0.5,
          note="parks Z at VDDA through MC, thick oxide because ZC reaches VDDA while PDB is low at entry")
    thick(sheet, "n", "M6", "VSSA", "PD", "VNEG", "VNEG", s["park_w"], 0.5,
          note="returns VNEG and VDEEP to VSSA in power-down within about 100 ns, thick oxide because PD rises "
          "while VNEG is still 0.6 V below VSSA, isolated p-well in a deep n-well")

    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_negrail.sch"
    main(target, json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
