#!/usr/bin/env python3
"""Draw xschem/krelog_drivers.sch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos  # noqa: E402

# delay line taps: name, delay from GO in ns, and the stage's resistor in um of res_high_po_0p35
# with two capacitor units, set from tt runs of the delay_line bench; every second tap is inverted
TAPS = [("D3", 3, 28.0), ("D5_B", 5, 17.0), ("D6", 6, 7.0), ("D7_B", 7, 7.5), ("D8", 8, 7.0),
        ("D9_B", 9, 8.5)]

BITS = list(range(7, -1, -1))


def inverter(sheet, name, source, out, strength=1, note=""):
    """Inverter with the widths of the kit's inv_1 per unit of strength, one device a side."""
    mos(sheet, "n", f"{name}N", out, source, "VSSD", "VSSD", round(0.65 * strength, 2), fingers=strength, note=note)
    mos(sheet, "ph", f"{name}P", out, source, "VDDD", "VDDD", round(1.0 * strength, 2), fingers=strength)


def tap_inverter(sheet, name, source, out, note="threshold near mid-supply, so both edges match"):
    """Inverter of the delay line, strong enough that the poly resistor sets the stage delay."""
    mos(sheet, "n", f"{name}N", out, source, "VSSD", "VSSD", 1.0, note=note)
    mos(sheet, "p", f"{name}P", out, source, "VDDD", "VDDD", 2.5)


def pair(sheet, name, enable, strength=1, note=""):
    """Gate pair of a transmission gate: NAME_B drives the PMOS gates, NAME the NMOS gates."""
    inverter(sheet, f"D{name}B", enable, f"{name}_B", strength, note)
    inverter(sheet, f"D{name}", f"{name}_B", name, strength)


def main(path):
    sheet = Schematic("krelog switch drivers", columns=8)

    # ports
    pairs = (["LOAD", "HV", "CWA", "CWB", "CMA", "CMB", "FA", "FB", "FV"] + [f"TB{k}" for k in BITS]
             + [f"TA{k}" for k in BITS if k < 7] + [f"BF{k}" for k in BITS] + ["SAMP", "BOT", "AZ", "OS"])
    singles = ["HS", "RA", "RB"] + [f"BS{k}" for k in BITS]
    sheet.ports(["GO", "PD"] + [f"E_{name}" for name in pairs] + [f"E_{name}_B" for name in singles]
                + ["E_LATCH_B"], "in")
    outputs = ["L", "L_B", "HV", "HV_B", "CWA", "CWA_B", "CWB", "CWB_B", "CMA", "CMA_B", "CMB", "CMB_B",
               "FA", "FA_B", "FB", "FB_B", "FV", "FV_B"]
    for group in ("TB", "TA", "BF"):
        names = [f"{group}{k}" for k in BITS if group != "TA" or k < 7]
        outputs += names + [f"{name}_B" for name in names]
    outputs += ["SAMP", "SAMP_B", "BOT", "BOT_B", "AZON", "AZON_B", "OSON", "OSON_B"]
    outputs += singles + ["LATCH", "PDA"]
    sheet.ports(outputs + [tap for tap, *_ in TAPS], "out")
    sheet.ports(["VDDD", "VSSD"], "inout")

    # delay line: each tap's inverter drives the next resistor, so one inverter a tap
    tap_inverter(sheet, "DLIN", "GO", "GO_B", "drives the first stage")
    source, before = "GO_B", 0
    for tap, delay, length in TAPS:
        sheet.device("sky130_fd_pr/res_high_po_0p35.sym", f"R{tap}", {"P": source, "M": f"{tap}_r", "B": "VSSD"},
                     f"L={length} model=res_high_po_0p35 spiceprefix=X mult=1", f"{delay - before} ns stage")
        mim(sheet, f"C{tap}", f"{tap}_r", "VSSD", 2)
        tap_inverter(sheet, f"I{tap}", f"{tap}_r", tap)
        source, before = tap, delay

    # gate pairs of the transmission gates
    # The load pair drives both load switches, the Cr_128 short and their dummies.
    pair(sheet, "L", "E_LOAD", 4, "A, B and Cr_128 load together")
    pair(sheet, "HV", "E_HV", 1, "half-step element only")
    pair(sheet, "CWA", "E_CWA", 8, "20 um copy switch and its dummies, twice the drive of the 10 um pair before")
    pair(sheet, "CWB", "E_CWB", 8)
    for name in ["CMA", "CMB", "FA", "FB", "FV"]:
        pair(sheet, name, f"E_{name}")
    for k in BITS:
        pair(sheet, f"TB{k}", f"E_TB{k}")
        if k < 7:
            pair(sheet, f"TA{k}", f"E_TA{k}")
        pair(sheet, f"BF{k}", f"E_BF{k}")
    for name, enable in (("SAMP", "E_SAMP"), ("BOT", "E_BOT"), ("AZON", "E_AZ"), ("OSON", "E_OS")):
        pair(sheet, name, enable)

    # gates of the NMOS switches, from enables that are low when closed
    inverter(sheet, "DRA", "E_RA_B", "RA", 4, "8 um target reset switches")
    inverter(sheet, "DRB", "E_RB_B", "RB", 4)
    for name in ["HS"] + [f"BS{k}" for k in BITS]:
        inverter(sheet, f"D{name}", f"E_{name}_B", name)

    # latch clock and power-down to the analog blocks
    inverter(sheet, "DLATCH", "E_LATCH_B", "LATCH", 2, "StrongARM clock")
    inverter(sheet, "DPDB", "PD", "PD_B")
    inverter(sheet, "DPDA", "PD_B", "PDA")

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_drivers.sch")
