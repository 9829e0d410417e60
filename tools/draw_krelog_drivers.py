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


def pair(sheet, name, source, strength=1):
    """Gate pair for a transmission gate: NAME follows the source, NAME_B is its inverse."""
    stdcell(sheet, f"inv_{strength}", f"D{name}B", {"A": source, "Y": f"{name}_B"})
    stdcell(sheet, f"inv_{strength}", f"D{name}", {"A": f"{name}_B", "Y": name})


def single(sheet, name, source, strength=1):
    """Gate of an NMOS switch."""
    stdcell(sheet, f"inv_{strength}", f"D{name}B", {"A": source, "Y": f"{name}_n"})
    stdcell(sheet, f"inv_{strength}", f"D{name}", {"A": f"{name}_n", "Y": name})


BITS = list(range(7, -1, -1))
ENABLES = (["E_LOAD", "E_HV", "E_HS", "E_RA", "E_RB", "E_RF", "E_CWA", "E_CWB", "E_CMA", "E_CMB",
            "E_FA", "E_FB", "E_FV"] + [f"E_TB{k}" for k in BITS] + [f"E_TA{k}" for k in BITS if k < 7]
           + [f"E_BF{k}" for k in BITS] + [f"E_BS{k}" for k in BITS]
           + ["E_SAMP", "E_BOT", "E_AZ", "E_OS", "E_LATCH", "E_PUMPP", "E_PUMPN"])
TAPS = ["K1", "K2", "N2", "N5", "N6", "N7", "N8", "N9", "N13", "G3", "G5", "G7", "G8"]


def main(path):
    sheet = Schematic("krelog switch drivers", columns=8)

    # ports
    sheet.ports(["KGO", "NGO", "PD", "GO"] + ENABLES, "in")
    outputs = ["LA", "LA_B", "LB", "LB_B", "RA", "RB", "RF", "CWA", "CWA_B", "CWB", "CWB_B",
               "CMA", "CMA_B", "CMB", "CMB_B", "FA", "FA_B", "FB", "FB_B", "FV", "FV_B", "HV", "HV_B", "HS",
               "BV7", "BV7_B"]
    outputs += [f"TB{k}" for k in BITS] + [f"TB{k}_B" for k in BITS]
    outputs += [f"TA{k}" for k in BITS if k < 7] + [f"TA{k}_B" for k in BITS if k < 7]
    outputs += [f"BF{k}" for k in BITS] + [f"BF{k}_B" for k in BITS] + [f"BS{k}" for k in BITS]
    outputs += ["SAMP", "SAMP_B", "BOT", "BOT_B", "AZON", "AZON_B", "OSON", "OSON_B", "LATCH", "CLK_P", "CLK_N", "PDA"]
    sheet.ports(outputs + TAPS, "out")
    sheet.ports(["VDDD", "VSSD"], "inout")

    # delay taps after the load edges, the falling edges and the copy start
    tap(sheet, "TK1", "KGO", "K1", 1)
    tap(sheet, "TK2", "K1", "K2", 1)
    tap(sheet, "TN2", "NGO", "N2", 2)
    tap(sheet, "TN5", "N2", "N5", 3)
    tap(sheet, "TN6", "N5", "N6", 1)
    tap(sheet, "TN7", "N6", "N7", 1)
    tap(sheet, "TN8", "N7", "N8", 1)
    tap(sheet, "TN9", "N8", "N9", 1)
    tap(sheet, "TN13", "N9", "N13", 4)
    tap(sheet, "TG3", "GO", "G3", 3)
    tap(sheet, "TG5", "G3", "G5", 2)
    tap(sheet, "TG7", "G5", "G7", 2)
    tap(sheet, "TG8", "G7", "G8", 1)

    # gate pairs of the transmission gates
    for name, enable in (("LA", "E_LOAD"), ("LB", "E_LOAD"), ("HV", "E_HV"), ("BV7", "E_HV"),
                         ("FA", "E_FA"), ("FB", "E_FB"), ("FV", "E_FV"), ("CMA", "E_CMA"), ("CMB", "E_CMB"),
                         ("SAMP", "E_SAMP"), ("BOT", "E_BOT"), ("AZON", "E_AZ"), ("OSON", "E_OS")):
        pair(sheet, name, enable)
    pair(sheet, "CWA", "E_CWA", strength=4)
    pair(sheet, "CWB", "E_CWB", strength=4)
    for k in BITS:
        pair(sheet, f"TB{k}", f"E_TB{k}")
        if k < 7:
            pair(sheet, f"TA{k}", f"E_TA{k}")
        pair(sheet, f"BF{k}", f"E_BF{k}")

    # gates of the NMOS switches
    for name, enable in (("RA", "E_RA"), ("RB", "E_RB"), ("RF", "E_RF")):
        single(sheet, name, enable, strength=2)
    single(sheet, "HS", "E_HS")
    for k in BITS:
        single(sheet, f"BS{k}", f"E_BS{k}")

    # latch clock and pump phases
    stdcell(sheet, "buf_2", "BLATCH", {"A": "E_LATCH", "X": "LATCH"})
    stdcell(sheet, "buf_2", "BCLKP", {"A": "E_PUMPP", "X": "CLK_P"})
    stdcell(sheet, "buf_2", "BCLKN", {"A": "E_PUMPN", "X": "CLK_N"})
    stdcell(sheet, "buf_2", "BPDA", {"A": "PD", "X": "PDA"})

    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parents[1] / "xschem/krelog_drivers.sch")
