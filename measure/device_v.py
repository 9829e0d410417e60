"""Terminal voltages of the devices in one instance"""

import argparse
import itertools
import os
import re
from pathlib import Path

import numpy as np

from codes import read_table

# Largest voltage across any two terminals, by kit model
RATINGS = {
    "sky130_fd_pr__nfet_01v8": 1.95, "sky130_fd_pr__nfet_01v8_lvt": 1.95,
    "sky130_fd_pr__pfet_01v8": 1.95, "sky130_fd_pr__pfet_01v8_lvt": 1.95, "sky130_fd_pr__pfet_01v8_hvt": 1.95,
    "sky130_fd_pr__nfet_g5v0d10v5": 5.5, "sky130_fd_pr__pfet_g5v0d10v5": 5.5,
}
THIN = 1.95

# Models that carry no MOS rating but are known, so that nothing else is skipped unread
PASSIVE = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2", "sky130_fd_pr__res_high_po_0p35",
           "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_high_po_0p69")

TERMINALS = ("d", "g", "s", "b")
PAIR_NAMES = {("d", "g"): "gate-drain", ("d", "s"): "drain-source", ("d", "b"): "drain-body",
              ("g", "s"): "gate-source", ("g", "b"): "gate-body", ("s", "b"): "source-body"}

GROUNDS = ("0", "gnd")

# Windows after each PD edge that are reported as release and entry
EDGE_WINDOW = 300e-9


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def nodes_of(line):
    """Name and the words before the first parameter of an element line, quoted expressions removed."""
    words = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "''", line).split()
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word.lower())
    return words[0], names


def instance_ports(path, instance):
    """Subcircuit name and the nets on the pins of an instance line in a deck."""
    for line in spice_lines(path):
        name, nets = nodes_of(line)
        if name.lower() == instance.lower():
            if len(nets) < 2:
                raise ValueError(f"{path}: instance {instance} has no nets")
            return nets[-1], nets[:-1]
    raise ValueError(f"{path}: no instance {instance}")


def subckt_devices(path, cell):
    """Pins of a subcircuit and (name, model, {terminal: net}) for each MOS device in it."""
    lines = spice_lines(path)
    start = [index for index, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(start) != 1:
        raise ValueError(f"{path}: {len(start)} definitions of {cell}, one expected")
    pins = nodes_of(lines[start[0]])[1][1:]
    devices = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        head = words[0].lower()
        if head.startswith(".ends"):
            return pins, devices
        if head.startswith("."):
            continue
        if head[0] in "cr":
            continue
        if head[0] != "x":
            raise ValueError(f"{path}: {words[0]} in {cell} is not a subcircuit device")
        nets = nodes_of(line)[1]
        model = nets.pop()
        if model in PASSIVE:
            continue
        if model not in RATINGS:
            raise ValueError(f"{path}: {words[0]} in {cell} uses {model}, which has no rating here")
        if len(nets) != 4:
            raise ValueError(f"{path}: {words[0]} has {len(nets)} terminals, four expected")
        devices.append((words[0], model, dict(zip(TERMINALS, nets))))
    raise ValueError(f"{path}: {cell} has no .ends")


def read_nodes(path):
    """Time and node voltages of a wrdata file written with one scale and a header."""
    names, data = read_table(path)
    if len(names) < 2:
        raise ValueError(f"{path}: no header of vector names")
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: simulation output holds values that are not numbers")
    return data[:, 0], {name.lower(): data[:, index] for index, name in enumerate(names) if index}


def node_waves(waves, instance, pins, ports):
    """A function from a net name inside the instance to its voltage over the run."""
    outside = dict(zip(pins, ports))

    def wave(net):
        if net in outside:
            net = outside[net]
            key = net
        else:
            key = f"{instance.lower()}.{net}"
        if net in GROUNDS:
            return 0.0
        if key not in waves:
            raise ValueError(f"net {net} ({key}) was not saved")
        return waves[key]

    return wave


def stress(devices, wave):
    """For each device: (largest |V| between two terminals, pair, index) and (largest forward bias, terminal, index)."""
    results = []
    for name, model, terminals in devices:
        voltages = {terminal: np.asarray(wave(net), dtype=float) for terminal, net in terminals.items()}
        length = max(np.size(value) for value in voltages.values())
        voltages = {terminal: np.broadcast_to(value, (length,)) for terminal, value in voltages.items()}
        worst = (-1.0, None, 0)
        for first, second in itertools.combinations(TERMINALS, 2):
            across = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(across))
            if across[index] > worst[0]:
                worst = (float(across[index]), PAIR_NAMES[(first, second)], index)

        # forward bias of the body junctions, p side minus n side
        sign = 1.0 if "nfet" in model else -1.0
        forward = (-np.inf, None, 0)
        for terminal in ("s", "d"):
            bias = sign * (voltages["b"] - voltages[terminal])
            index = int(np.argmax(bias))
            if bias[index] > forward[0]:
                forward = (float(bias[index]), "source" if terminal == "s" else "drain", index)
        results.append((name, model, worst, forward))
    return results


def moment(time, pd, index, high):
    """Part of the run at a sample: parked, release, running or entry."""
    above = pd > high / 2
    changes = np.flatnonzero(above[1:] != above[:-1]) + 1
    earlier = changes[changes <= index]
    if not len(earlier):
        return "parked" if above[0] else "running"
    since = time[index] - time[earlier[-1]]
    if above[earlier[-1]]:
        return "entry" if since < EDGE_WINDOW else "parked"
    return "release" if since < EDGE_WINDOW else "running"


def main(arguments=None):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description="largest terminal voltage of the devices in an instance")
    parser.add_argument("path", nargs="?", default=run / "nodes.txt", help="wrdata file of the node voltages")
    parser.add_argument("--netlist", default=run / "cells.spice", help="netlist holding the cell")
    parser.add_argument("--deck", default=run / "run.sp", help="deck holding the instance")
    parser.add_argument("--instance", required=True, help="instance name in the deck")
    parser.add_argument("--pd", default="pda", help="power-down net in the deck, for the moments")
    parser.add_argument("--high", type=float, default=float(os.environ.get("SIGNOFF_VDIG", 1.8)),
                        help="logic high level of PD in volts")
    options = parser.parse_args(arguments)

    # Read the netlist, the instance and the run
    try:
        cell, ports = instance_ports(options.deck, options.instance)
        pins, devices = subckt_devices(options.netlist, cell)
        if len(pins) != len(ports):
            raise ValueError(f"{options.instance} has {len(ports)} nets, {cell} {len(pins)} pins")
        if not devices:
            raise ValueError(f"{cell} holds no MOS device")
        time, waves = read_nodes(options.path)
        print(f"reading {options.path}: {len(time)} points, {len(devices)} devices of {cell}")
        if options.pd.lower() not in waves:
            raise ValueError(f"{options.pd} was not saved")
        results = stress(devices, node_waves(waves, options.instance, pins, ports))
    except ValueError as error:
        raise SystemExit(f"device_v: {error}")
    pd = waves[options.pd.lower()]

    # Report each device and the worst per rating
    worst = {THIN: (-1.0, None), "thick": (-1.0, None)}
    forward_worst = (-np.inf, None)
    for name, model, (volts, pair, index), (forward, terminal, forward_index) in results:
        rating = RATINGS[model]
        when = moment(time, pd, index, options.high)
        print(f"{name} {model}: {volts:.3f} V {pair} at {time[index] * 1e9:.1f} ns ({when}), rating {rating} V; "
              f"body to {terminal} {forward:+.3f} V forward at {time[forward_index] * 1e9:.1f} ns "
              f"({moment(time, pd, forward_index, options.high)})")
        group = THIN if rating == THIN else "thick"
        if volts > worst[group][0]:
            worst[group] = (volts, f"{name} {pair} at {time[index] * 1e9:.1f} ns ({when})")
        if forward > forward_worst[0]:
            forward_worst = (forward, f"{name} body to {terminal} at {time[forward_index] * 1e9:.1f} ns")
    if worst[THIN][1] is None:
        raise SystemExit("device_v: no 1.8 V device in the cell")
    print(f"worst 1.8 V device: {worst[THIN][1]}")
    print(f"device_v_max = {worst[THIN][0]:.4f}")
    if worst["thick"][1] is not None:
        print(f"worst thick-oxide device: {worst['thick'][1]}")
        print(f"thick_v_max = {worst['thick'][0]:.4f}")
    print(f"worst body junction: {forward_worst[1]}")
    print(f"junction_forward_max = {forward_worst[0]:.4f}")


if __name__ == "__main__":
    main()
