#!/usr/bin/env python3
"""Draw xschem/krelog_negrail.sch"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos  # noqa: E402

SIZES = dict(fly_w=54, switch_w=4, reservoir_w=90)


def nor(sheet, name, clock, out, note=""):
    mos(sheet, "p", f"{name}P1", f"{name}M", clock, "VDDA", "VDDA", 4, note=note)
    mos(sheet, "p", f"{name}P2", out, "PD", f"{name}M", "VDDA", 4)
    mos(sheet, "n", f"{name}N1", out, clock, "VSSA", "VSSA", 2)
    mos(sheet, "n", f"{name}N2", out, "PD", "VSSA", "VSSA", 0.42)


def main(path, sizes):
    s = dict(SIZES, **sizes)
    sheet = Schematic("krelog negative rail", columns=6)
    sheet.ports(["CLK_P", "CLK_N", "PD"], "in")
    sheet.ports(["VNEG", "VDDA", "VSSA"], "inout")

    # plate drivers
    nor(sheet, "U1", "CLK_P", "D1", "drives the flying cap, stops low in power-down")
    nor(sheet, "U2", "CLK_N", "D2")

    # flying capacitors
    mim(sheet, "C1", "D1", "X1", 1, "flying cap, about 5.8 pF", s["fly_w"], s["fly_w"])
    mim(sheet, "C2", "D2", "X2", 1, "flying cap", s["fly_w"], s["fly_w"])

    # cross-coupled switches
    mos(sheet, "p", "M1", "X1", "X2", "VSSA", "VSSA", s["switch_w"], note="grounds X1 while X2 is low")
    mos(sheet, "p", "M2", "X2", "X1", "VSSA", "VSSA", s["switch_w"])
    mos(sheet, "n", "M3", "VNEG", "X2", "X1", "VNEG", s["switch_w"],
        note="passes X1 to VNEG while X1 is low, off while X2 is low, p-well on VNEG")
    mos(sheet, "n", "M4", "VNEG", "X1", "X2", "VNEG", s["switch_w"])

    # clamp, park and reservoir
    mos(sheet, "nl", "M5", "VSSA", "VSSA", "VNEG", "VNEG", 4, 0.5, note="clamp, holds VNEG near -0.35 V at light load")
    mos(sheet, "n", "M6", "VSSA", "PD", "VNEG", "VNEG", 1, note="returns VNEG to VSSA in power-down")
    mim(sheet, "C3", "VSSA", "VNEG", 1, "reservoir, 16 pF, sets the ripple", s["reservoir_w"], s["reservoir_w"])

    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_negrail.sch"
    main(target, json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
