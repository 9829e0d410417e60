#!/usr/bin/env python3
"""Window bench levels from the cell netlist"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = f".lib {PDK_ROOT / 'sky130A/libs.tech/ngspice/sky130.lib.spice'} tt"
UREF = 0.8
ALPHA = 1.0182
HIGH = 1.8
SENSED = 0.1

# charge ramp of every switch state: FIN and F from 0 V to the top
# The target's own voltage is read against the charge, so the drop across the input switch does not enter.
RAMP_US = 20.0
RAMP_TOP = 0.9
STEP_NS = 10.0

# first candidates of the window: holder, target, weights kept before, weight
CANDIDATES = {
    "trial1": ("A", "B", (), 128),
    "trial2_top": ("A", "B", (), 64),
    "trial2_kept": ("B", "A", (128,), 64),
    "trial3_top": ("A", "B", (), 32),
}

# conversion order: a window level as (candidate, step above it) or a level in volts
SEQUENCE = [
    ("trial3_top", 0.005),
    ("volts", 0.8),
    ("trial1", 0.005),
    ("trial3_top", 0.02),
    ("trial1", 0.02),
    ("trial3_top", 0.05),
    ("trial1", 0.05),
    ("code", 191),
    ("trial2_top", 0.005),
    ("code", 191),
    ("trial2_top", 0.02),
    ("trial2_top", 0.05),
    ("code", 63),
    ("trial2_kept", 0.005),
    ("code", 63),
    ("trial2_kept", 0.02),
    ("trial2_kept", 0.05),
]

# input timing of the deck, as in conv16
FIRST_NS = 1600.0
PERIOD_NS = 1200.0
EDGE_NS = 5.0
LAST_NS = 2100.0


def cell_ports(path):
    """Ports of krelog_cell in the netlist."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no cell netlist (run make netlists)")
    text = re.sub(r"\n\+", " ", path.read_text())
    heads = re.findall(r"^\.subckt\s+krelog_cell\s+(.*)$", text, re.M | re.I)
    if len(heads) != 1 or not re.search(r"^\.ends", text, re.M | re.I):
        raise ValueError(f"{path}: {len(heads)} definitions of krelog_cell")
    ports = [port for port in heads[0].split() if "=" not in port]
    needed = {"VREF", "VS", "F", "FIN", "HV", "HS", "FA", "FB"}
    needed |= {f"{name}{number}" for name in ("TB", "BF", "BS") for number in range(8)}
    needed |= {f"TA{number}" for number in range(7)}
    missing = sorted(needed - set(ports))
    if missing:
        raise ValueError(f"{path}: krelog_cell has no port {', '.join(missing)}")
    return ports


def gates(ports, closed, grounded):
    """Port voltages with the closed switches on, every other switch off and the named bottoms grounded."""
    levels = {}
    for port in ports:
        if port == "VDDA":
            levels[port] = HIGH
        elif port in ("VSSA", "VREF", "VS", "F", "FIN"):
            continue
        elif port.endswith("_B"):
            levels[port] = 0.0 if port[:-2] in closed else HIGH
        else:
            levels[port] = HIGH if port in closed or port in grounded else 0.0
    return levels


def bit(weight):
    return int(round(math.log2(weight)))


def states():
    """Switch states around each share: (name, target, closed, grounded bottoms, VREF follows the ramp)."""
    others = {f"BS{number}" for number in range(8)}
    found = {
        "half_load": ("A", {"FA", "HV"}, others, True),
        "half_share": ("A", {"FA", "HS"}, others, False),
    }
    for _, target, _, weight in CANDIDATES.values():
        number = bit(weight)
        top = f"T{target}{number}"
        select = f"F{target}"
        found[f"copy_{target}{number}"] = (target, {select, top, "HS", f"BF{number}"},
                                           others - {f"BS{number}"}, False)
        found[f"share_{target}{number}"] = (target, {select, top, "HS"}, others, False)
    return found


def charge_deck(netlist, ports, models):
    """One deck with a cell for every switch state, each ramping its own FIN and F."""
    ramp = f"PWL(0 0 {RAMP_US}u {RAMP_TOP})"
    lines = ["krelog cell charge of each switch state, written by tools/window_levels.py", models,
             f".include {Path(netlist).resolve()}", ".options rshunt=1e12 method=trap", "Vvssa vssa 0 0",
             f"Vs vs 0 {SENSED}", f"Vref vref 0 {UREF}", f"Vramp ramp 0 {ramp}"]
    probes = []
    for name, (target, closed, grounded, vref_ramps) in states().items():
        nodes = {"VSSA": "vssa", "VS": "vs", "VREF": "ramp" if vref_ramps else "vref", "F": "ramp"}
        nodes["FIN"] = f"{name}_fin"
        lines.append(f"Vfin_{name} {name}_fin 0 {ramp}")
        for port, volts in gates(ports, closed, grounded).items():
            nodes[port] = f"{name}_{port.lower()}"
            lines.append(f"V{name}_{port.lower()} {nodes[port]} 0 {volts}")
        lines.append(f"X{name} " + " ".join(nodes[port] for port in ports) + " krelog_cell")
        probes += [f"v(x{name}.{target.lower()})", f"i(vfin_{name})"]
    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {RAMP_US}u 0 {STEP_NS}n",
              f"wrdata charge.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_curves(folder, deck):
    """(volts, coulombs) of each state's target group, by the trapezoid over its FIN current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge.sp"
    path.write_text(deck)
    output = folder / "charge.txt"
    output.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
    with open(folder / "charge.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed on {path} (see charge.log)")

    # refuse a netlist that ngspice read only in part
    dropped = [line for line in (folder / "charge.log").read_text().splitlines()
               if re.search(r"\berror\b|ignored|not a valid", line, re.I)]
    if dropped:
        raise RuntimeError(f"ngspice did not read all of the netlist: {dropped[0]}")
    names = list(states())
    data = np.loadtxt(output, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 4 * len(names):
        raise ValueError(f"{output}: unreadable charge ramps")
    curves = {}
    for index, name in enumerate(names):
        time, volts, current = data[:, 4 * index], data[:, 4 * index + 1], data[:, 4 * index + 3]
        charge = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
        keep = volts > 0.002
        if np.any(np.diff(volts[keep]) <= 0) or np.any(np.diff(charge[keep]) <= 0):
            raise ValueError(f"{name}: charge or voltage of the target does not rise with the ramp")
        curves[name] = (volts[keep], charge[keep])
    return curves


def shared(before, after, value):
    """Voltage of a floating group after a switch change, from its charge before the change."""
    volts, charge = before
    if not volts[0] <= value <= volts[-1]:
        raise ValueError(f"{value:.4f} V is outside the charge ramp")
    held = np.interp(value, volts, charge)
    volts, charge = after
    if not charge[0] <= held <= charge[-1]:
        raise ValueError(f"charge {held:.3e} C is outside the charge ramp")
    return float(np.interp(held, charge, volts))


def candidates(netlist, folder, models=MODELS):
    """First candidate of every window trial, in volts, from the charge of each switch state."""
    ports = cell_ports(netlist)
    print(f"running the charge ramps of {len(states())} switch states in {folder}")
    curves = charge_curves(folder, charge_deck(netlist, ports, models))

    # half step, then the kept trials and the window trial
    start = shared(curves["half_load"], curves["half_share"], UREF)
    found = {}
    for label, (holder, target, kept, weight) in CANDIDATES.items():
        value, node = start, "A"
        for earlier in kept:
            node = "B" if node == "A" else "A"
            value = shared(curves[f"copy_{node}{bit(earlier)}"], curves[f"share_{node}{bit(earlier)}"], value)
        if node != holder:
            raise ValueError(f"{label}: the kept trials leave the value on {node}, not on {holder}")
        found[label] = shared(curves[f"copy_{target}{bit(weight)}"], curves[f"share_{target}{bit(weight)}"], value)
    return start, found


def law_n(level):
    return 256 + math.log(level / UREF) / math.log(ALPHA)


def levels(found):
    """(label, volts) of every conversion in the order of SEQUENCE."""
    result = []
    for label, value in SEQUENCE:
        if label == "volts":
            result.append((f"{value * 1e3:g} mV", value))
        elif label == "code":
            result.append((f"code {value}", UREF * ALPHA ** (value - 256)))
        else:
            result.append((f"{label} +{value * 100:g} %", found[label] * (1 + value)))
    return result


def source_lines(found):
    """Input source of the deck with each level held for one conversion, and the stop time in ns."""
    values = [volts for _, volts in levels(found)]
    changes = [FIRST_NS + PERIOD_NS * number for number in range(len(values) - 1)]
    points = [f"0 {values[0]:.7g}"]
    for change, before, after in zip(changes, values, values[1:]):
        points += [f"{change:.1f}n {before:.7g}", f"{change + EDGE_NS:.1f}n {after:.7g}"]
    lines = [f"* {number:2d}  {label:20s} {volts * 1e3:9.4f} mV  N {law_n(volts):8.3f}"
             for number, (label, volts) in enumerate(levels(found), 1)]
    lines.append("Vin vin_src 0")
    for first in range(0, len(points), 6):
        chunk = " ".join(points[first:first + 6])
        lines.append(f"+ {'PWL(' if first == 0 else ''}{chunk}{')' if first + 6 >= len(points) else ''}")
    return lines, changes[-1] + LAST_NS


def write_deck(deck, found):
    """Replace the deck's input source and its stop time."""
    deck = Path(deck)
    if not deck.exists():
        raise FileNotFoundError(f"{deck}: no deck")
    lines = deck.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Vin vin_src")]
    stops = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(starts) != 1 or len(stops) != 1:
        raise ValueError(f"{deck}: expected one Vin vin_src line and one tran line")
    begin, end = starts[0], starts[0] + 1
    while begin > 0 and re.match(r"\* +\d+ ", lines[begin - 1]):
        begin -= 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    source, stop_ns = source_lines(found)
    lines[stops[0]] = f"tran {lines[stops[0]].split()[1]} {stop_ns / 1000:g}u"
    lines[begin:end] = source
    deck.write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="window bench levels from the cell's charge")
    parser.add_argument("--netlist", default=ROOT / "build/netlist/krelog_cell.spice")
    parser.add_argument("--work", default=ROOT / "build/window_levels", help="folder of the charge ramps")
    parser.add_argument("--models", default=MODELS, help="model line of the charge decks")
    parser.add_argument("--deck", help="rewrite this deck's input source")
    options = parser.parse_args(arguments)

    # Compute the candidates
    print(f"reading {options.netlist}")
    start, found = candidates(options.netlist, options.work, options.models)
    print(f"after the half step {start * 1e3:9.4f} mV  N {law_n(start):8.3f}")
    for label, volts in found.items():
        print(f"candidate {label:12s} {volts * 1e3:9.4f} mV  N {law_n(volts):8.3f}")

    # List the levels
    for label, volts in levels(found):
        print(f"level {label:20s} {volts * 1e3:9.4f} mV  N {law_n(volts):8.3f}")

    if options.deck:
        write_deck(options.deck, found)
        print(f"wrote the input source of {options.deck}")
    return start, found


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"window_levels: {error}")
