#!/usr/bin/env python3
"""Worst terminal voltage across the MOS devices of one subcircuit instance, from a transient record."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import rawfile

# A device counts as off while neither end of its channel is inverted: for NMOS both VGS and VGD
# lie below this, for PMOS both VSG and VDG. It sits below the kit's lv thresholds at ff_hot
# (0.35 V NMOS, 0.33 V PMOS at 100 nA W/L), so a device near threshold is judged for gate-bulk too.
OFF_THRESHOLD = 0.3

POLARITY = {"sg13_lv_nmos": 1, "sg13_hv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_pmos": -1}
PASSIVES = {"cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3}
PAIRS = ("gate-source", "gate-drain", "drain-source", "gate-bulk while off")
GROUNDS = {"0", "gnd"}


class CheckError(Exception):
    """The netlist or the ports can't be judged, so no figure is printed."""


class Device:
    def __init__(self, name, drain, gate, source, bulk, polarity):
        self.name, self.polarity = name, polarity
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk


def subcircuit(text, cell):
    """Ports and MOS devices of one .subckt in a SPICE text. Passives are passed over, anything else fails."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"a continuation line with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body = None, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, body = [word.lower() for word in words[2:] if "=" not in word], []
        elif body is not None and words[0].lower().startswith(".ends"):
            break
        elif body is not None:
            body.append(line)
    if ports is None:
        raise CheckError(f"no subcircuit {cell} in the netlist")
    if body is None or not ports:
        raise CheckError(f"subcircuit {cell} has no ports")

    devices = []
    for line in body:
        words = [word.lower() for word in line.split()]
        first = words[0][0]
        if first == ".":
            if words[0] in (".subckt", ".ends"):
                raise CheckError(f"a nested subcircuit in {cell}: {line}")
            continue
        if first in "crl":
            if len(words) < 4:
                raise CheckError(f"a passive without two nodes and a value: {line}")
            continue
        if first not in "xm":
            raise CheckError(f"an element that is no MOS device, capacitor or resistor: {line}")
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise CheckError(f"a device without a model: {line}")
        model, nodes = nodes[-1], nodes[:-1]
        if model in PASSIVES:
            if len(nodes) != PASSIVES[model]:
                raise CheckError(f"{model} with {len(nodes)} nodes: {line}")
            continue
        if model not in POLARITY:
            raise CheckError(f"unknown device {model}: {line}")
        if len(nodes) != 4:
            raise CheckError(f"a MOS device needs drain, gate, source and bulk: {line}")
        devices.append(Device(words[0], *nodes, POLARITY[model]))
    if not devices:
        raise CheckError(f"subcircuit {cell} holds no MOS device")
    return ports, devices


def node_waves(waves, instance, ports, connections, window):
    """A function giving the voltage of an inner or port node of the instance over the window."""
    if len(connections) != len(ports):
        raise CheckError(f"{len(connections)} port connections for the {len(ports)} ports {' '.join(ports)}")
    outside = dict(zip(ports, (name.lower() for name in connections)))
    cache = {}

    def voltage(node):
        if node not in cache:
            name = outside.get(node, f"{instance}.{node}")
            if name in GROUNDS or node in GROUNDS:
                cache[node] = np.zeros(np.count_nonzero(window))
            else:
                cache[node] = rawfile.signal(waves, name)[window]
        return cache[node]

    return voltage


def stresses(device, voltage):
    """|VGS|, |VGD|, |VDS| and |VGB| while off, each over time."""
    drain, gate, source, bulk = (voltage(node) for node in (device.drain, device.gate, device.source, device.bulk))
    vgs, vgd = gate - source, gate - drain
    off = np.maximum(device.polarity * vgs, device.polarity * vgd) < OFF_THRESHOLD
    return np.abs(vgs), np.abs(vgd), np.abs(drain - source), np.where(off, np.abs(gate - bulk), 0.0)


def worst(waves, netlist, cell, instance, connections, start):
    """(value, device index, device, pair index, time) of the largest stress after start."""
    ports, devices = subcircuit(netlist, cell)
    time = waves["time"]
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise CheckError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the start at {start * 1e9:.3f} ns")
    voltage = node_waves(waves, instance.lower(), ports, connections, window)
    found = None
    for index, device in enumerate(devices):
        for pair, values in enumerate(stresses(device, voltage)):
            point = int(np.argmax(values))
            if found is None or values[point] > found[0]:
                found = (float(values[point]), index, device, pair, float(time[window][point]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--instance", required=True, help="the instance's path in the raw file, as xch0.xth")
    parser.add_argument("--ports", nargs="+", required=True,
                        help="the raw file's vector on each port of the subcircuit, in its port order (0 for ground)")
    parser.add_argument("--start", type=float, default=0.0, help="seconds from which the record is judged")
    parser.add_argument("--netlist", default="cells/jw_th.sp")
    parser.add_argument("--cell", default="jw_th")
    arguments = parser.parse_args(argv)

    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise CheckError(f"{path}: no such netlist")
        waves = rawfile.read(rawfile.run_file(arguments.raw))
        value, index, device, pair, instant = worst(waves, path.read_text(errors="replace"), arguments.cell,
                                                    arguments.instance, arguments.ports, arguments.start)
    except (rawfile.RawError, CheckError) as error:
        print(f"stress_check: {error}", file=sys.stderr)
        return 1
    print(f"stress_check: worst {value:.4f} V {PAIRS[pair]} on {device.name} at {instant * 1e9:.3f} ns", file=sys.stderr)
    print(f"vterm_v = {value:.4f}")
    print(f"vterm_device = {index}")
    print(f"vterm_pair = {pair}")
    print(f"vterm_ns = {instant * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
