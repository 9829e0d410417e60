#!/usr/bin/env python3
"""Draw xschem/krelog_cell.sch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, mim, mos, wire_load  # noqa: E402

# ratio array in 53 fF units, Cr_128 first
RATIO_UNITS = [494, 117, 42, 18, 8, 4, 2, 1]
THIRD_INDEX = 3          # Cr_8 is 8 units plus three in series
STORAGE_UNITS = 49       # Cs total is 54.0 units with the trim, the half-step element and parasitics
BOTTOM_PLATE_FF = 2.0    # estimate per unit, metal3 plate to substrate
TOP_PLATE_FF = 0.05      # estimate per unit, capm plate and its via stack


def tg(sheet, name, a, b, gate, gate_b, wn, wp, note="", nmos="n"):
    mos(sheet, nmos, f"{name}N", a, gate, b, "VSSA", wn, note=note)
    mos(sheet, "p", f"{name}P", a, gate_b, b, "VDDA", wp)


def main(path):
    sheet = Schematic("krelog recurrent cell", columns=8)
    bits = range(7, -1, -1)

    # ports
    sheet.ports(["VREF", "VS", "F", "FIN"], "inout")
    gates = ["L", "L_B", "RA", "RB", "CWA", "CWA_B", "CWB", "CWB_B",
             "CMA", "CMA_B", "CMB", "CMB_B", "FA", "FA_B", "FB", "FB_B", "FV", "FV_B", "HV", "HV_B", "HS"]
    gates += [f"TB{k}" for k in bits] + [f"TB{k}_B" for k in bits]
    gates += [f"TA{k}" for k in bits if k < 7] + [f"TA{k}_B" for k in bits if k < 7]
    gates += [f"BF{k}" for k in bits] + [f"BF{k}_B" for k in bits] + [f"BS{k}" for k in bits]
    sheet.ports(gates, "in")
    sheet.ports(["VDDA", "VSSA"], "inout")

    # storage capacitors
    for node in "AB":
        mim(sheet, f"CS{node}", node, "VSSA", STORAGE_UNITS, "Cs with half step and parasitics is 54.0 units")
        mim(sheet, f"CT{node}R", node, "VSSA", 1, "trim: 1.45 units, set by the trial ratios, the load dummies, "
            "the 20 um copy switch's junctions and the equalized comparator, centred between tt and ss_cold "
            "(conv16, one run a corner)", length=7.25)
        wire_load(sheet, f"CWIRE{node}", node, "30f", "wire-load estimate: node runs to 20 switches")
        wire_load(sheet, f"CT{node}", node, f"{STORAGE_UNITS * TOP_PLATE_FF:.2f}f", "top plate estimate")

    # half-step elements, two units in series
    mim(sheet, "CHA1", "A", "HMA", 1, "half unit: alpha^0.5 - 1 of Cs")
    mim(sheet, "CHA2", "HMA", "HBA", 1)
    mim(sheet, "CHB1", "B", "HMB", 1, "B carries the same element, grounded, to match A")
    mim(sheet, "CHB2", "HMB", "VSSA", 1)
    wire_load(sheet, "CPHA", "HBA", f"{BOTTOM_PLATE_FF}f", "bottom plate estimate")
    tg(sheet, "SHV", "HBA", "VREF", "HV", "HV_B", 1, 1, "zeroes the element while A loads")
    mos(sheet, "n", "SHS", "HBA", "HS", "VSSA", "VSSA", 1, note="half-step share")

    # ratio capacitors, top plate on the storage side
    for k, units in zip(bits, RATIO_UNITS):
        top, bottom = f"RT{k}", f"RB{k}"
        mim(sheet, f"CR{k}", top, bottom, units, f"Cr_{2 ** k}: (alpha^{2 ** k} - 1) Cs")
        total = units + (1 / 3 if k == THIRD_INDEX else 0)
        if k == THIRD_INDEX:
            mim(sheet, "CR3S1", top, "RM3A", 1, "third of a unit: three in series")
            mim(sheet, "CR3S2", "RM3A", "RM3B", 1)
            mim(sheet, "CR3S3", "RM3B", bottom, 1)
        wire_load(sheet, f"CPB{k}", bottom, f"{total * BOTTOM_PLATE_FF:.2f}f", "bottom plate estimate")
        wire_load(sheet, f"CPT{k}", top, f"{total * TOP_PLATE_FF + 5:.2f}f", "top plate and wire estimate")

        # top plate switches open and close only while their node is driven, so they can be wide
        wide = 4 if k >= 4 else 2
        # The top-plate switches stay at 4 um: at 12 um on Cr_64 their junctions on the top plate and the
        # storage nodes raised trial 2's candidate by 0.5 LSB at tt (inject, one run).
        tg(sheet, f"STB{k}", top, "B", f"TB{k}", f"TB{k}_B", wide, wide, "share current, node driven")
        if k < 7:
            tg(sheet, f"STA{k}", top, "A", f"TA{k}", f"TA{k}_B", wide, wide)
        else:
            tg(sheet, "STA7", "RT7", "A", "VSSA", "VDDA", wide, wide, "always off: matches B's junctions")

        # bottom plate on the follower or on VSSA
        # 16 um plate switches on Cr_64 and Cr_128 made the copy near 0.8 V at ss_cold worse (follower_loop:
        # -0.20 LSB against -0.05 LSB at 4 um), so they stay at 4 um.
        tg(sheet, f"SBF{k}", bottom, "F", f"BF{k}", f"BF{k}_B", wide, wide, "charges the plate parasitic")
        mos(sheet, "n", f"SBS{k}", bottom, f"BS{k}", "VSSA", "VSSA", wide, note="carries the share")

    # Cr_128 zeroed by shorting its plates while B loads
    # Every fF on the top plate moves the trial-1 ratio by about 0.016 LSB, so the shared drain strip of the
    # two fingers is on RT7 and the top-side dummy sits on B, where the storage trim covers it. A carries
    # the same device with its gate held high.
    mos(sheet, "nl", "SZ7", "RT7", "L", "RB7", "VSSA", 6, fingers=2,
        note="6 um LVT: plates within 0.03 mV by the end of the load at ss, -40 C")
    mos(sheet, "nl", "DZ7", "RB7", "L_B", "RB7", "VSSA", 3, note="half-size dummies")
    mos(sheet, "nl", "DZ7S", "B", "L_B", "B", "VSSA", 3)
    mos(sheet, "nl", "DZ7A", "A", "VDDA", "A", "VSSA", 3, note="always on: matches DZ7S")

    # load, reset and copy
    for node in "AB":
        mos(sheet, "n", f"SL{node}", node, "L", "VREF", "VSSA", 6, 0.18, fingers=2,
            note="6 um: B within 0.1 mV in 200 ns at ss, -40 C; 0.18 um leaks 9 times less than 0.15 um")
        mos(sheet, "n", f"DL{node}", node, "L_B", node, "VSSA", 3, 0.18, note="half-size dummy")
        mos(sheet, "n", f"SR{node}", node, f"R{node}", "VSSA", "VSSA", 8,
            note="8 um for the 3 ns reset after the input leaves, twice the 4 um that had 7 ns (estimate)")
        tg(sheet, f"SCW{node}", node, "F", f"CW{node}", f"CW{node}_B", 20, 20,
           "wide copy, 20 um: Cr_64 keeps the target's lag behind F near 0.8 V; at 10 um trial 2 was 1.8 LSB "
           "low at ss_cold, at 20 um 0.9 (inject, one run each)")
        mos(sheet, "n", f"DCW{node}N", node, f"CW{node}_B", node, "VSSA", 10, note="half-size dummies")
        mos(sheet, "p", f"DCW{node}P", node, f"CW{node}", node, "VDDA", 10)
        mos(sheet, "n", f"DFW{node}N", "F", f"CW{node}_B", "F", "VSSA", 10,
            note="dummies on F too: a kicked F rings back through the last switch")
        mos(sheet, "p", f"DFW{node}P", "F", f"CW{node}", "F", "VDDA", 10)
        tg(sheet, f"SCM{node}", node, "F", f"CM{node}", f"CM{node}_B", 3, 3,
           "last copy switch: drains the wide switch's charge in 6 ns")
        mos(sheet, "n", f"DCM{node}N", node, f"CM{node}_B", node, "VSSA", 1.4,
            note="just under half size: at 10 mV the switch sends 7 % of its half toward F")
        mos(sheet, "p", f"DCM{node}P", node, f"CM{node}", node, "VDDA", 1.5)

    # follower input selection
    tg(sheet, "SFA", "FIN", "A", "FA", "FA_B", 0.42, 0.42,
       "minimum: FIN shares its charge with the holder; LVT NMOS, because near 0.8 V at ss_cold the standard "
       "gate let the follower's own input charge lift FIN by 0.18 V", nmos="nl")
    tg(sheet, "SFB", "FIN", "B", "FB", "FB_B", 0.42, 0.42, nmos="nl")
    tg(sheet, "SFV", "FIN", "VS", "FV", "FV_B", 0.84, 0.84, "twice the minimum, so that a minimum dummy is half size")
    mos(sheet, "n", "DFVN", "VS", "FV_B", "VS", "VSSA", 0.42,
        note="half-size dummies: the opening must not move the sampled input after offset storage")
    mos(sheet, "p", "DFVP", "VS", "FV", "VS", "VDDA", 0.42)
    wire_load(sheet, "CWIREFIN", "FIN", "3f", "wire-load estimate: FIN kept short beside the follower")
    wire_load(sheet, "CWIREF", "F", "100f", "wire-load estimate: follower output bus")

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_cell.sch")
