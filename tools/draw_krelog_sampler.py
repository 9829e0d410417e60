#!/usr/bin/env python3
"""Draw xschem/krelog_sampler.sch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

# edge-shaping resistor, about 1 kohm per um of res_high_po_0p35
EDGE_UM = 15


def edge(sheet, name, source, gate, note=""):
    """RC low-pass that slows a gate edge, about 1.7 ns with the 0.1 pF unit."""
    sheet.device("sky130_fd_pr/res_high_po_0p35.sym", f"RE{name}", {"P": source, "M": gate, "B": "VSSA"},
                 f"L={EDGE_UM} model=res_high_po_0p35 spiceprefix=X mult=1", note)
    mim(sheet, f"CE{name}", gate, "VSSA", 1, width=7, length=7)


def main(path):
    sheet = Schematic("krelog sampler")
    sheet.ports(["VIN"], "in")
    sheet.ports(["VS"], "inout")
    sheet.ports(["SAMP", "SAMP_B", "BOT", "BOT_B"], "in")
    sheet.ports(["VDDA", "VSSA"], "inout")

    # input switch with shaped gates
    mos(sheet, "n", "MSN", "VS", "si", "VIN", "VSSA", 2, note="input switch, settles 2 pF well inside 300 ns")
    mos(sheet, "p", "MSP", "VS", "sbi", "VIN", "VDDA", 2,
        note="its overlap cancels that of MSN once MSN is off, because both gate edges are mirror images")
    edge(sheet, "S", "SAMP", "si", "slow fall, channel charge returns to VIN")
    edge(sheet, "SB", "SAMP_B", "sbi", "same RC as SAMP")

    # hold capacitor
    mim(sheet, "CS", "VS", "plate", 4, "2 pF", width=15.65, length=15.65)
    wire_load(sheet, "CPB", "plate", "40f", "wire-load estimate, bottom plate to substrate")
    wire_load(sheet, "CPT", "VS", "10f", "wire-load estimate, top plate route")

    # bottom-plate switch and its overlap dummy
    mos(sheet, "n", "MB", "plate", "bi", "VSSA", "VSSA", 2, note="bottom-plate switch")
    mos(sheet, "p", "MBD", "plate", "bbi", "plate", "VDDA", 1.8,
        note="PMOS dummy never conducts, its overlap cancels that of MB, trimmed at tt")
    edge(sheet, "B", "bd", "bi", "slow fall")
    edge(sheet, "BB", "bbd", "bbi", "mirror edge for the dummy")

    # re-close gate, bd = not(BOT_B or (SAMP_B and si))
    # The driver raises BOT 5 ns after the sampling instant, before the shaped SAMP edge has ended,
    # so the bottom plate is held open until si is below the NMOS threshold.
    mos(sheet, "n", "MGB", "bd", "BOT_B", "VSSA", "VSSA", 0.42)
    mos(sheet, "n", "MGA", "bd", "SAMP_B", "ga", "VSSA", 0.42)
    mos(sheet, "n", "MGS", "ga", "si", "VSSA", "VSSA", 0.84, note="same threshold as MSN")
    mos(sheet, "p", "MGPB", "bd", "BOT_B", "gp", "VDDA", 0.84)
    mos(sheet, "p", "MGPA", "gp", "SAMP_B", "VDDA", "VDDA", 0.84)
    mos(sheet, "p", "MGPS", "gp", "si", "VDDA", "VDDA", 0.42, 2, note="weak, so bd flips only near the NMOS threshold")
    mos(sheet, "n", "MIN", "bbd", "bd", "VSSA", "VSSA", 0.42)
    mos(sheet, "p", "MIP", "bbd", "bd", "VDDA", "VDDA", 0.84)

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_sampler.sch")
