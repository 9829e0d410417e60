#!/usr/bin/env python3
"""Draw xschem/krelog_drivers.sch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import Schematic, stdcell  # noqa: E402

# resistor length per ns of tap delay with two capacitor units, from a tt and ff run of one tap
UM_PER_NS = 8.5


def tap(sheet, name, source, out, delay_ns):
    """RC delay tap: inverter, poly resistor, MIM load, inverter back."""
    stdcell(sheet, "inv_1", f"{name}I", {"A": source, "Y": f"{name}_d"})
    length = round(delay_ns * UM_PER_NS, 1)
    sheet.device("sky130_fd_pr/res_high_po_0p35.sym", f"{name}R", {"P": f"{name}_d", "M": f"{name}_r", "B": "VSSD"},
                 f"L={length} model=res_high_po_0p35 spiceprefix=X mult=1", f"{delay_ns} ns tap")
    sheet.device("sky130_fd_pr/cap_mim_m3_1.sym", f"{name}C", {"c0": f"{name}_r", "c1": "VSSD"},
                 "model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X")
    stdcell(sheet, "inv_1", f"{name}O", {"A": f"{name}_r", "Y": out})


def pair(sheet, name, source, strength=2):
    """Gate pair for a transmission gate: NAME follows the source, NAME_B is its inverse."""
    stdcell(sheet, f"inv_{strength}", f"D{name}B", {"A": source, "Y": f"{name}_B"})
    stdcell(sheet, f"inv_{strength}", f"D{name}", {"A": f"{name}_B", "Y": name})


def single(sheet, name, source, strength=2):
    """Gate of an NMOS switch."""
    stdcell(sheet, f"inv_{strength}", f"D{name}B", {"A": source, "Y": f"{name}_n"})
    stdcell(sheet, f"inv_{strength}", f"D{name}", {"A": f"{name}_n", "Y": name})


def main(path):
    sheet = Schematic("krelog switch drivers", columns=8)
    bits = list(range(7, -1, -1))

    # ports
    phases = ["CLK", "PD", "P_SMP", "P_LOAD", "P_AZ", "P_OS", "P_FINV", "P_FINA", "P_FINB", "P_COPYA", "P_COPYB",
              "P_RSTA", "P_RSTB", "P_RSTFH", "P_RSTFL", "P_LEN"]
    phases += [f"P_BF{k}" for k in bits] + [f"P_BS{k}" for k in bits]
    phases += [f"P_ATA{k}" for k in bits if k < 7] + [f"P_ATB{k}" for k in bits]
    sheet.ports(phases, "in")
    outputs = ["LA", "LA_B", "LB", "LB_B", "RA", "RB", "RF", "CWA", "CWA_B", "CWB", "CWB_B",
               "CMA", "CMA_B", "CMB", "CMB_B", "FA", "FA_B", "FB", "FB_B", "FV", "FV_B", "HV", "HV_B", "HS",
               "BV7", "BV7_B"]
    outputs += [f"TB{k}" for k in bits] + [f"TB{k}_B" for k in bits]
    outputs += [f"TA{k}" for k in bits if k < 7] + [f"TA{k}_B" for k in bits if k < 7]
    outputs += [f"BF{k}" for k in bits] + [f"BF{k}_B" for k in bits] + [f"BS{k}" for k in bits]
    outputs += ["SAMP", "SAMP_B", "BOT", "BOT_B", "AZON", "AZON_B", "OSON", "OSON_B", "LATCH", "CLK_P", "CLK_N", "PDA"]
    sheet.ports(outputs, "out")
    sheet.ports(["VDDD", "VSSD"], "inout")

    # clock taps
    stdcell(sheet, "inv_2", "ICLKB", {"A": "CLK", "Y": "CLKB"})
    tap(sheet, "TK1", "CLK", "K1", 1)
    tap(sheet, "TN2", "CLKB", "N2", 2)
    tap(sheet, "TN3", "N2", "N3", 1)
    tap(sheet, "TN4", "N3", "N4", 1)
    tap(sheet, "TN5", "N4", "N5", 1)
    tap(sheet, "TN9", "N5", "N9", 4)
    stdcell(sheet, "inv_1", "IN4B", {"A": "N4", "Y": "N4B"})

    # latch clock, pump phases and power-down
    stdcell(sheet, "and2_1", "GLATCH", {"A": "CLK", "B": "P_LEN", "X": "LATCHI"})
    stdcell(sheet, "buf_2", "BLATCH", {"A": "LATCHI", "X": "LATCH"})
    stdcell(sheet, "inv_1", "IPDN", {"A": "PD", "Y": "PDN"})
    stdcell(sheet, "and3_1", "GCLKP", {"A": "CLK", "B": "K1", "C": "PDN", "X": "CLK_P"}, note="pump phases, 1 ns apart")
    stdcell(sheet, "nor3_1", "GCLKN", {"A": "CLK", "B": "K1", "C": "PD", "Y": "CLK_N"})
    stdcell(sheet, "buf_2", "BPDA", {"A": "PD", "X": "PDA"})

    # sampler: bottom plate opens, input 2 ns later, bottom plate closes at 5 ns
    tap(sheet, "TS2", "P_SMP", "S2", 2)
    tap(sheet, "TS5", "S2", "S5", 3)
    stdcell(sheet, "or2_1", "GSAMP", {"A": "P_SMP", "B": "S2", "X": "SAMPI"})
    stdcell(sheet, "inv_1", "ISMPN", {"A": "P_SMP", "Y": "SMPN"})
    stdcell(sheet, "nand2_1", "GBOT", {"A": "SMPN", "B": "S5", "Y": "BOTI"})
    pair(sheet, "SAMP", "SAMPI")
    pair(sheet, "BOT", "BOTI", strength=1)
    pair(sheet, "AZON", "P_AZ")
    pair(sheet, "OSON", "P_OS")

    # load and half step: load closes first and opens first
    tap(sheet, "TL1", "P_LOAD", "L1", 1)
    tap(sheet, "TL2", "L1", "L2", 1)
    stdcell(sheet, "and2_1", "GHV", {"A": "L1", "B": "L2", "X": "HVI"})
    stdcell(sheet, "nor2_1", "GHS", {"A": "L1", "B": "L2", "Y": "HSI"})
    pair(sheet, "LA", "P_LOAD")
    pair(sheet, "LB", "P_LOAD")
    pair(sheet, "HV", "HVI")
    pair(sheet, "BV7", "HVI")
    single(sheet, "HS", "HSI")

    # reset window and copy start, timed from the resolved decision
    tap(sheet, "TG7", "P_RSTFH", "G7", 7)
    tap(sheet, "TG8", "G7", "G8", 1)
    for node in "AB":
        stdcell(sheet, "and2b_1", f"GR{node}", {"A_N": "G7", "B": f"P_RST{node}", "X": f"R{node}I"})
        single(sheet, f"R{node}", f"R{node}I", strength=4)
        stdcell(sheet, "and3_1", f"GCW{node}", {"A": f"P_COPY{node}", "B": "G8", "C": "CLK", "X": f"CW{node}I"},
                note="wide copy opens at the falling edge")
        pair(sheet, f"CW{node}", f"CW{node}I", strength=4)
        stdcell(sheet, "and3b_1", f"GCM{node}", {"A_N": "N2", "B": f"P_COPY{node}", "C": "G8", "X": f"CM{node}I"},
                note="minimum copy opens 2 ns later")
        pair(sheet, f"CM{node}", f"CM{node}I")
    stdcell(sheet, "and2b_1", "GRFH", {"A_N": "G7", "B": "P_RSTFH", "X": "RFH"})
    stdcell(sheet, "and3b_1", "GRFL", {"A_N": "N9", "B": "P_RSTFL", "C": "N4", "X": "RFL"},
            note="output reset from 4 to 9 ns after the falling edge")
    stdcell(sheet, "or2_1", "GRF", {"A": "RFH", "B": "RFL", "X": "RFI"})
    single(sheet, "RF", "RFI", strength=4)

    # ratio capacitor bottom plates: on F from the copy start to 3 ns after the falling edge, on VSSA from 4 ns
    for k in bits:
        stdcell(sheet, "and3b_1", f"GBF{k}", {"A_N": "N3", "B": f"P_BF{k}", "C": "G8", "X": f"BF{k}I"})
        pair(sheet, f"BF{k}", f"BF{k}I")
        stdcell(sheet, "inv_1", f"IBF{k}", {"A": f"P_BF{k}", "Y": f"BFN{k}"})
        stdcell(sheet, "o21a_1", f"GBS{k}", {"A1": f"BFN{k}", "A2": "N4", "B1": f"P_BS{k}", "X": f"BS{k}I"})
        single(sheet, f"BS{k}", f"BS{k}I")

    # top plates: attach and detach 2 ns late, inside the reset or load of their node
    for k in bits:
        sides = "AB" if k < 7 else "B"
        for side in sides:
            tap(sheet, f"TT{side}{k}", f"P_AT{side}{k}", f"AT{side}{k}D", 2)
            pair(sheet, f"T{side}{k}", f"AT{side}{k}D")

    # follower input: opens 3 ns and closes 5 ns after its phase, so it moves after the minimum copy switch
    for name, phase in (("FA", "P_FINA"), ("FB", "P_FINB"), ("FV", "P_FINV")):
        tap(sheet, f"T{name}3", phase, f"{name}D3", 3)
        tap(sheet, f"T{name}5", f"{name}D3", f"{name}D5", 2)
        stdcell(sheet, "and2_1", f"G{name}", {"A": f"{name}D3", "B": f"{name}D5", "X": f"{name}I"})
        pair(sheet, name, f"{name}I")

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_drivers.sch")
