"""Schematic writer for xschem

Places kit symbols on a grid and ties every pin to its net with a label, so a
cell can be described as a list of devices and still be opened, read and
netlisted in xschem like any drawn schematic.
"""

import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SYMBOL_DIRS = [PDK_ROOT / "sky130A/libs.tech/xschem", Path("/usr/local/share/xschem/xschem_library")]

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


def symbol_pins(symbol):
    """Pin name and centre of each pin box of a symbol."""
    for folder in SYMBOL_DIRS:
        path = folder / symbol
        if path.exists():
            break
    else:
        raise FileNotFoundError(f"symbol {symbol} not found under {', '.join(map(str, SYMBOL_DIRS))}")
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"symbol {symbol} has no pins")
    return pins


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


class Schematic:
    """One xschem schematic, filled row by row."""

    def __init__(self, title, columns=6, pitch=(480, 200)):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.columns, self.pitch = columns, pitch
        self.count = 0
        self.labels = 0
        self.text(title, -600, -300, size=0.6)

    def text(self, words, x, y, size=0.25):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {_number(x)} {_number(y)} 0 0 {size} {size} {{}}")

    def ports(self, names, direction):
        """Add port pins in a column at the left, in the order given."""
        for name in names:
            y = 40 * len([line for line in self.lines if "devices/ipin.sym" in line or "devices/opin.sym" in line
                          or "devices/iopin.sym" in line])
            self.lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -600 {y} 0 0 {{name=p_{name} lab={name}}}")

    def device(self, symbol, name, nets, params="", note=""):
        """Place a symbol with a label on every pin; nets maps pin names to nets."""
        pins = symbol_pins(symbol)
        missing = set(pins) - set(nets)
        extra = set(nets) - set(pins)
        if missing or extra:
            raise ValueError(f"{name}: pins {sorted(missing)} unconnected, {sorted(extra)} unknown on {symbol}")
        column, row = self.count % self.columns, self.count // self.columns
        x, y = column * self.pitch[0], row * self.pitch[1]
        self.count += 1
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {params}}}".replace(" }", "}"))
        for pin, (px, py) in pins.items():
            self.labels += 1
            flip = 1 if px > 0 else 0
            self.lines.append(f"C {{devices/lab_pin.sym}} {_number(x + px)} {_number(y + py)} 0 {flip} "
                              f"{{name=l{self.labels} lab={nets[pin]}}}")
        if note:
            self.text(note, x - 60, y + 45, size=0.18)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


# kit device helpers

def mos(sheet, kind, name, drain, gate, source, body, width, length=0.15, mult=1, fingers=1, note=""):
    model = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt",
             "ph": "pfet_01v8_hvt"}[kind]
    symbol = f"sky130_fd_pr/{model}.sym"
    params = (f"L={length} W={width} nf={fingers} mult={mult} model={model} spiceprefix=X "
              "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
              "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
              "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
    sheet.device(symbol, name, {"D": drain, "G": gate, "S": source, "B": body}, params, note)


def mim(sheet, name, top, bottom, units, note="", width=5, length=5):
    params = f"model=cap_mim_m3_1 W={width} L={length} MF={units} spiceprefix=X"
    sheet.device("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bottom}, params, note)


def wire_load(sheet, name, node, farads, note="wire-load estimate"):
    sheet.device("devices/capa.sym", name, {"p": node, "m": "VSSA"}, f"value={farads} m=1", note)


def stdcell(sheet, cell, name, nets, supply=("VDDD", "VSSD"), note=""):
    power, ground = supply
    params = f"VGND={ground} VNB={ground} VPB={power} VPWR={power} prefix=sky130_fd_sc_hd__"
    sheet.device(f"sky130_stdcells/{cell}.sym", f"x{name}", nets, params, note)
