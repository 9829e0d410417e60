#!/usr/bin/env python3
"""Draw xschem/krelog_preamp.sch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

# load resistor length per kohm, res_high_po_0p35 at 27 C
UM_PER_KOHM = 0.96


def resistor(sheet, name, top, kohm, note="", bottom="VSSA"):
    length = round(kohm * UM_PER_KOHM, 1)
    sheet.device("sky130_fd_pr/res_high_po_0p35.sym", name, {"P": top, "M": bottom, "B": "VSSA"},
                 f"L={length} model=res_high_po_0p35 spiceprefix=X mult=1", note)


def stage(sheet, name, tail, inputs, outputs, width, length, kohm, units, sink, model="pl", mult=1, notes=("", "", "")):
    """PMOS pair on its own tail, loaded by half-current sinks and resistors that set the level."""
    mos(sheet, "p", f"MT{name}", tail, "VBP", "top", "VDDA", 1, 1, units, note=notes[0])
    for side, (gate, drain) in enumerate(zip(inputs, outputs)):
        mos(sheet, model, f"M{name}{'AB'[side]}", drain, gate, tail, "VDDA", width, length, mult,
            note=notes[1] if side == 0 else "")
    for side, drain in enumerate(outputs):
        mos(sheet, "n", f"MK{name}{'AB'[side]}", drain, "nb", "VSSA", "VSSA", sink, 2,
            note="sink, half the branch current" if side == 0 else "")
        resistor(sheet, f"R{name}{'AB'[side]}", drain, kohm, note=notes[2] if side == 0 else "")


def storage(sheet, name, driven, floating, note=""):
    """Series capacitor, reset switch to ref and half-size dummy."""
    for side, (bottom, top) in enumerate(zip(driven, floating)):
        tag = f"{name}{'AB'[side]}"
        mim(sheet, f"C{tag}", top, bottom, 1, note if side == 0 else "", width=12, length=12)
        wire_load(sheet, f"CW{tag}", bottom, "15f", "wire-load estimate, bottom plate and route")
        mos(sheet, "n", f"MS{tag}", top, "OS", "ref", "VSSA", 0.84, 0.15,
            note="reset switch" if side == 0 else "")
        mos(sheet, "n", f"MD{tag}", top, "OS_B", top, "VSSA", 0.42, 0.15,
            note="half-size dummy" if side == 0 else "")


def release_timer(sheet):
    """eq high while a copy runs and for about 28 ns after its last switch opens."""
    mos(sheet, "ph", "MCP1", "copying", "CMA_B", "VDDA", "VDDA", 0.42, note="high Vt, its gate swings to VDD only")
    mos(sheet, "ph", "MCP2", "copying", "CMB_B", "VDDA", "VDDA", 0.42)
    mos(sheet, "n", "MCN1", "copying", "CMA_B", "cn", "VSSA", 0.42)
    mos(sheet, "n", "MCN2", "cn", "CMB_B", "VSSA", "VSSA", 0.42)
    mos(sheet, "n", "MIN", "idle", "copying", "VSSA", "VSSA", 0.42)
    mos(sheet, "p", "MIP", "idle", "copying", "VDDA", "VDDA", 1)

    # delay from the end of the copy
    # The ramp starts from VSSA in every trial, because the node is cleared while the copy runs.
    resistor(sheet, "RDLY", "idle", 203, "203 kOhm, 28 ns to mid-supply on 4 units", bottom="delay")
    mim(sheet, "CDLY", "delay", "VSSA", 4)
    mos(sheet, "n", "MCLR", "delay", "copying", "VSSA", "VSSA", 1, note="clears the ramp while copying")
    mos(sheet, "n", "MDN", "late_b", "delay", "VSSA", "VSSA", 0.42, 0.5, note="long channel, low crowbar on the ramp")
    mos(sheet, "p", "MDP", "late_b", "delay", "VDDA", "VDDA", 1, 0.5)
    mos(sheet, "n", "MLN", "late", "late_b", "VSSA", "VSSA", 0.42)
    mos(sheet, "p", "MLP", "late", "late_b", "VDDA", "VDDA", 1)

    # EQ low only once the copy has been over for the delay
    mos(sheet, "p", "MQP1", "eq", "idle", "VDDA", "VDDA", 1)
    mos(sheet, "p", "MQP2", "eq", "late", "VDDA", "VDDA", 1)
    mos(sheet, "n", "MQN1", "eq", "idle", "qn", "VSSA", 0.84)
    mos(sheet, "n", "MQN2", "qn", "late", "VSSA", "VSSA", 0.84)


def equalizers(sheet):
    """Stage outputs shorted while F is far from the candidate, so no stage saturates."""
    for name, plus, minus in (("1", "a1p", "a1n"), ("2", "a2p", "a2n"), ("3", "OUTP", "OUTN")):
        mos(sheet, "n", f"MEQ{name}", plus, "eq", minus, "VSSA", 1,
            note="0.6 kOhm, a few mV of the stage's current step" if name == "1" else "")


def main(path):
    sheet = Schematic("krelog preamp")
    sheet.ports(["INP", "INN"], "in")
    sheet.ports(["OUTP", "OUTN"], "out")
    sheet.ports(["OS", "OS_B", "CMA_B", "CMB_B", "PD", "VBP"], "in")
    sheet.ports(["VDDA", "VSSA"], "inout")

    # power-down switch, sink bias and reference
    mos(sheet, "p", "MPD", "top", "PD", "VDDA", "VDDA", 8, 0.15, note="wide so the tails lose only a few mV")
    mos(sheet, "p", "MBP", "nb", "VBP", "top", "VDDA", 1, 1, note="quarter unit of the bias, 3.2 uA at W=1")
    mos(sheet, "n", "MBN", "nb", "nb", "VSSA", "VSSA", 2, 2, note="sink mirror")
    mos(sheet, "p", "MRP", "ref", "VBP", "top", "VDDA", 1, 1, note="quarter unit")
    resistor(sheet, "RREF", "ref", 100, note="reset level of the stored nodes, 0.3 V, tracks the load drops")
    mim(sheet, "CREF", "ref", "VSSA", 1, "holds ref through the release of OS", width=10, length=10)

    # input stage
    stage(sheet, "1", "tail1", ("INP", "INN"), ("a1n", "a1p"), 20, 0.35, 55, 6, 3.6, mult=2,
          notes=("six quarter units, 19 uA", "low Vt keeps the tail alive at 0.8 V input, mult 2 for matching",
                 "0.25 V level so the pair stays saturated at 0 V input"))
    storage(sheet, "2", ("a1p", "a1n"), ("g2p", "g2n"), note="first stored offset")

    # second stage
    stage(sheet, "2", "tail2", ("g2p", "g2n"), ("a2n", "a2p"), 10, 0.5, 133, 2, 0.5,
          notes=("two quarter units, 6.4 uA", "input level set by ref, small gate keeps stage 1 fast", "0.3 V level"))
    storage(sheet, "3", ("a2p", "a2n"), ("g3p", "g3n"), note="second stored offset")

    # output stage, isolates the stored nodes from latch kickback
    stage(sheet, "3", "tail3", ("g3p", "g3n"), ("OUTN", "OUTP"), 10, 1, 180, 2, 0.5, model="p",
          notes=("two quarter units", "standard Vt matches better, its offset is divided by the first two gains", "0.4 V level, the latch input range"))
    wire_load(sheet, "CWP", "OUTP", "10f")
    wire_load(sheet, "CWN", "OUTN", "10f")

    # equalizers and their release after the copy
    equalizers(sheet)
    release_timer(sheet)

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_preamp.sch")
