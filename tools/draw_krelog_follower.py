#!/usr/bin/env python3
"""Draw xschem/krelog_follower.sch"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

SIZES = dict(pair_w=10, pair_l=0.5, degen_l=2, tail_units=3, fold_units=4, fold_w=8, mirror_w=8, cascode_bias_w=1,
             cascode_bias_l=4, out_w=80, out_l=0.3, sink_units=20, clamp_w=1, replica_w=0.67, clamp=1, comp_w=16, null_l=18, hold_w=15,
             az_switch_w=1, bypass_w=4)


def resistor(sheet, name, plus, minus, length, note=""):
    sheet.device("sky130_fd_pr/res_high_po_0p69.sym", name, {"P": plus, "M": minus, "B": "VDDA"},
                 f"W=0.69 L={length} model=res_high_po_0p69 spiceprefix=X mult=1", note)


def tg(sheet, name, a, b, gate, gate_b, note="", width=0.42):
    mos(sheet, "n", f"{name}N", a, gate, b, "VSSA", width, note=note)
    mos(sheet, "p", f"{name}P", a, gate_b, b, "VDDA", width)


def main(path, sizes):
    s = dict(SIZES, **sizes)
    sheet = Schematic("krelog follower", columns=6)
    sheet.ports(["FIN"], "in")
    sheet.ports(["F"], "out")
    sheet.ports(["AZ", "AZ_B", "CMA_B", "CMB_B", "PD", "VBP", "VBN"], "in")
    sheet.ports(["VNEG", "VDDA", "VSSA"], "inout")

    # power-down gating of the bias lines
    mos(sheet, "n", "MD1", "VBPL", "PDB", "VBP", "VSSA", 0.42, note="passes VBP when running")
    mos(sheet, "p", "MD9", "VBPL", "PD", "VBP", "VDDA", 0.42)
    mos(sheet, "p", "MD2", "VBPL", "PDB", "VDDA", "VDDA", 0.42, note="parks the local VBP")
    mos(sheet, "n", "MD3", "VBNL", "PDB", "VBN", "VSSA", 0.42, note="passes VBN when running")
    mos(sheet, "p", "MD10", "VBNL", "PD", "VBN", "VDDA", 0.42)
    mos(sheet, "n", "MD4", "VBNL", "PD", "VSSA", "VSSA", 0.42, note="parks the local VBN")
    mos(sheet, "p", "MD5", "PDB", "PD", "VDDA", "VDDA", 0.42, 1)
    mos(sheet, "n", "MD6", "PDB", "PD", "VSSA", "VSSA", 0.42)
    mos(sheet, "p", "MD7", "A", "PDB", "VDDA", "VDDA", 0.42, note="turns the output device off")

    # input pair and tail
    mos(sheet, "n", "MB1", "VBPT", "VBNL", "VSSA", "VSSA", 2, 1, note="10 uA for the tail bias")
    mos(sheet, "p", "MB2", "VBPT", "VBPT", "VDDA", "VDDA", 16, 1, note="four times the unit W/L for a low tail Vdsat")
    mos(sheet, "p", "MD11", "VBPT", "PDB", "VDDA", "VDDA", 0.42, note="parks the tail bias")
    mos(sheet, "p", "M1", "TAIL", "VBPT", "VDDA", "VDDA", 16, 1, s["tail_units"],
        note=f"tail, {10 * s['tail_units']} uA, low Vdsat for the 0.8 V input")
    mos(sheet, "pl", "M2", "FL", "INM", "SL", "TAIL", s["pair_w"], s["pair_l"], note="LVT, body on the tail")
    mos(sheet, "pl", "M3", "FR", "FIN", "SR", "TAIL", s["pair_w"], s["pair_l"])
    resistor(sheet, "R1", "TAIL", "SL", s["degen_l"], "degeneration raises I/gm for slew, short for the tail headroom at 0.8 V")
    resistor(sheet, "R2", "TAIL", "SR", s["degen_l"])

    # auxiliary nulling pair
    mos(sheet, "p", "M4", "TAILA", "VBPT", "VDDA", "VDDA", 8, 1, note="auxiliary tail, 5 uA")
    mos(sheet, "pl", "M5", "FL", "AZ1", "TAILA", "TAILA", 2, 0.5, note="auxiliary pair")
    mos(sheet, "pl", "M6", "FR", "AZ2", "TAILA", "TAILA", 2, 0.5)
    mim(sheet, "C1", "AZ1", "VSSA", 1, "offset storage", s["hold_w"], s["hold_w"])
    mim(sheet, "C2", "AZ2", "VSSA", 1, "offset storage", s["hold_w"], s["hold_w"])

    # folded cascode
    mos(sheet, "p", "MB3", "VBNF", "VBPL", "VDDA", "VDDA", 4, 1, note="10 uA for the fold bias")
    mos(sheet, "n", "MB4", "VBNF", "VBNF", "VSSA", "VSSA", s["fold_w"], 1)
    mos(sheet, "n", "MD12", "VBNF", "PD", "VSSA", "VSSA", 0.42, note="parks the fold bias")
    fold = 10 * s["fold_units"]
    mos(sheet, "n", "M7", "FL", "VBNF", "VSSA", "VSSA", s["fold_w"], 1, s["fold_units"],
        note=f"fold sink, {fold} uA, above the whole tail so the cascodes never starve")
    mos(sheet, "n", "M8", "FR", "VBNF", "VSSA", "VSSA", s["fold_w"], 1, s["fold_units"])
    mos(sheet, "n", "M9", "ML", "VCN", "FL", "VSSA", 4, 0.5)
    mos(sheet, "n", "M10", "A", "VCN", "FR", "VSSA", 4, 0.5)
    mos(sheet, "p", "M11", "ML", "ML", "VDDA", "VDDA", s["mirror_w"], 1)
    mos(sheet, "p", "M12", "A", "ML", "VDDA", "VDDA", s["mirror_w"], 1)
    mos(sheet, "p", "M13", "VCN", "VBPL", "VDDA", "VDDA", 2, 1, note="cascode bias, 5 uA")
    mos(sheet, "n", "M14", "VCN", "VCN", "VSSA", "VSSA", s["cascode_bias_w"], s["cascode_bias_l"],
        note="weak diode, keeps the fold sinks saturated")

    # output stage
    mos(sheet, "p", "M15", "F", "A", "VDDA", "VDDA", s["out_w"], s["out_l"], note="output source")
    # Every current into VNEG is paid again, 1.46 times, by the pump, so the sink's reference is 2.5 uA
    # and the sink is 20 units of the diode's own size. One size for both keeps the ratio at every corner.
    mos(sheet, "n", "M16", "F", "NG", "VNEG", "VNEG", 0.5, 1, s["sink_units"],
        note="output sink, 50 uA at tt, the pump's load and so the active current; its Vdsat needs VNEG below -0.2 V; "
             "body on VNEG, so an isolated p-well in a deep n-well")
    mos(sheet, "p", "M17", "NG", "VBPL", "VDDA", "VDDA", 1, 1.35, note="sink reference, 2.5 uA at tt, parked by VBPL")
    mos(sheet, "n", "M18", "NG", "NG", "VNEG", "VNEG", 0.5, 1,
        note="one sink unit; p-well on VNEG, an isolated p-well in a deep n-well, with no park switch, "
             "because a gate at VSSA leaks onto the rail")
    if s["clamp"]:
        # clamp on the output gate
        mos(sheet, "p", "M19", "VCL", "VBPL", "VDDA", "VDDA", 2, 1, note="5 uA for the clamp level")
        mos(sheet, "n", "M20", "VCL", "VCL", "RR", "VSSA", s["clamp_w"], 0.15)
        mos(sheet, "p", "M21", "RR", "RR", "VDDA", "VDDA", s["replica_w"], s["out_l"],
            note="replica of M15 at 1/120 of its width")
        mos(sheet, "n", "M22", "RR", "VBNL", "VSSA", "VSSA", 2, 1, note="10 uA, so the replica carries 5 uA")
        mos(sheet, "n", "M23", "VDDA", "VCL", "A", "VSSA", s["clamp_w"], 0.15,
            note="holds A near the level of 120 times the replica current, so a forced output recovers fast")
    mim(sheet, "C3", "CZ", "F", 1, "Miller compensation, 0.51 pF: 60 degrees into the trial-2 load with the 50 uA sink",
        s["comp_w"], s["comp_w"])
    resistor(sheet, "R3", "A", "CZ", s["null_l"], "nulling resistor, 8.4 kohm: with the 20 um copy switch the "
             "copy loop had 58 degrees at ss_cold at 6.5 kohm, 63 at 8.4 kohm (follower_loop, one run)")
    # The zero serves only the heavy copy load. With the light load of the follow phase it sat below the
    # crossover and left a closed-loop pole near 23 MHz, so a candidate was still settling at the decision.
    # The bypass gate is the AND of the two copy gates, with a slow rise and a fast fall: it turns the
    # bypass off before a last copy switch conducts, and on some ns after it has stopped, so the kick
    # of the bypass on A cannot reach the target through a closing copy switch (at 8 mV the NMOS of the
    # copy switch conducts until late in its edge).
    mos(sheet, "ph", "MZP1", "ZN", "CMA_B", "VDDA", "VDDA", 0.84,
        note="NAND of the copy gates; high-Vt because the drivers hold its gates at VDD, which can lie 0.2 V below "
             "VDDA, and 0.84 um so that the bypass still opens within 0.3 ns at ss_cold")
    mos(sheet, "ph", "MZP2", "ZN", "CMB_B", "VDDA", "VDDA", 0.84)
    mos(sheet, "n", "MZN1", "ZN", "CMA_B", "ZM", "VSSA", 0.42)
    mos(sheet, "n", "MZN2", "ZM", "CMB_B", "VSSA", "VSSA", 0.42)
    mos(sheet, "p", "MZP3", "ZG", "ZN", "VDDA", "VDDA", 0.42, 2, note="weak pull-up: the bypass closes about 2 ns late (estimate)")
    mos(sheet, "n", "MZN3", "ZG", "ZN", "VSSA", "VSSA", 0.84, note="strong pull-down: the bypass opens at once")
    mos(sheet, "n", "MZ", "A", "ZG", "ZR", "VSSA", s["bypass_w"],
        note="puts RZ across R3 while no last copy switch is closed")
    resistor(sheet, "RZ", "ZR", "CZ", 5.9, "2.7 kohm, so that R3 || RZ stays at the 2.05 kohm of 6.5 || 3 kohm: a full "
             "short left the follow loop 46 degrees at 0.8 V, ss_cold (right-half-plane zero uncancelled), and "
             "2.5 kohm across 6.5 gave 60 degrees there")
    wire_load(sheet, "C4", "F", "40f", "wire-load estimate, with the bottom plate of C3")
    wire_load(sheet, "C5", "A", "10f")

    # auto-zero switches
    tg(sheet, "S1", "F", "INM", "AZ_B", "AZ", "feedback when following")
    tg(sheet, "S2", "FIN", "INM", "AZ", "AZ_B", "both inputs on FIN in auto-zero")
    tg(sheet, "S3", "F", "AZ1", "AZ", "AZ_B", "samples the output, 1 um: a minimum switch near 0.8 V at ss_cold put a pole in the "
       "auto-zero loop, and 2 um coupled F onto the stored output so that copies near 10 mV fell 0.25 mV short",
       s["az_switch_w"])
    tg(sheet, "S4", "FIN", "AZ2", "AZ", "AZ_B", "samples the input in auto-zero", s["az_switch_w"])

    sheet.write(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_follower.sch"
    main(target, json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
