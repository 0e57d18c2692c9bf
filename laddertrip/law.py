# ==============================================================================
# law.py  ladder division under the charge-sheet law
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laddertrip.linearity import CODES, LSB, SweepError, linearity

BITS        = 6
SUBCIRCUIT  = "lt_ladder"
MODEL       = "sky130_fd_pr__nfet_01v8"
GROUND      = "vss"
LEGS        = [f"xl{bit}" for bit in range(BITS)]
SERIES      = [f"xs{node}{half}" for node in range(1, BITS) for half in "ab"]
TERMINATION = "xt"


class LawError(ValueError):
    """A ladder netlist that cannot be solved."""


@dataclass(frozen=True)
class Device:
    name:        str
    drain:       str
    gate:        str
    source:      str
    conductance: float   # W/L, or the equivalent W/L of a unit subcircuit


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _size(name, words, key):
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith(key + "=")]
    if len(values) != 1:
        raise LawError(f"{name}: expected one {key}=, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise LawError(f"{name}: {key}={values[0]} is not a number in um") from None
    if not (np.isfinite(value) and value > 0):
        raise LawError(f"{name}: {key}={values[0]} is not a positive size")
    return value


def _subcircuits(path):
    """Ports and element lines of every .subckt in the file, by lower-case name."""
    found = {}
    current = None
    for line in _lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise LawError(f"{path}: cannot read {line}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            if current is None:
                raise LawError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None:
            current[1].append(words)
    if current is not None:
        raise LawError(f"{path}: .subckt without .ends")
    return found


def _transistor(path, words):
    """(drain, gate, source, W/L) of one nfet_01v8 instance line."""
    name = words[0].lower()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4].lower() != MODEL:
        raise LawError(f"{path}: cannot read {name}: {' '.join(words)}")
    if any(word.lower().startswith("m=") for word in words):
        raise LawError(f"{path}: {name} has an m= multiplier")
    drain, gate, source = (node.lower() for node in nodes[:3])
    return drain, gate, source, _size(name, words, "w") / _size(name, words, "l")


def _unit_conductance(path, name, subcircuits):
    """Equivalent W/L between ports 1 (drain) and 3 (source) of a unit subcircuit.

    Every device must be an nfet_01v8, or a unit of them, on the unit's gate
    port, so that the unit is itself a network of W/L conductances in F.
    """
    ports, elements = subcircuits[name]
    if len(ports) != 4:
        raise LawError(f"{path}: unit {name} must have the ports drain, gate, source, bulk")
    drain, gate, source, _ = ports
    devices = []
    for words in elements:
        if not words[0].lower().startswith("x"):
            raise LawError(f"{path}: unit {name} holds {words[0]}, not only transistors")
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if len(nodes) == 5 and nodes[4] in subcircuits and nodes[4] != name:
            d, g, s = nodes[:3]
            conductance = _unit_conductance(path, nodes[4], subcircuits)
        else:
            d, g, s, conductance = _transistor(path, words)
        if g != gate:
            raise LawError(f"{path}: {name}.{words[0]} has its gate on {g}, not on {gate}")
        devices.append((d, s, conductance))
    if not devices:
        raise LawError(f"{path}: unit {name} holds no transistors")

    # F = 1 at the source port, 0 at the drain port
    inner = sorted({node for d, s, _ in devices for node in (d, s)} - {drain, source})
    index = {node: i for i, node in enumerate(inner)}
    fixed = {source: 1.0, drain: 0.0}
    matrix = np.zeros((len(inner), len(inner)))
    vector = np.zeros(len(inner))
    for d, s, g in devices:
        for node, other in ((d, s), (s, d)):
            if node not in index:
                continue
            matrix[index[node], index[node]] += g
            if other in index:
                matrix[index[node], index[other]] -= g
            else:
                vector[index[node]] += g * fixed[other]
    try:
        levels = np.linalg.solve(matrix, vector) if inner else np.zeros(0)
    except np.linalg.LinAlgError:
        raise LawError(f"{path}: unit {name} has a floating inner node") from None

    def level(node):
        return levels[index[node]] if node in index else fixed[node]

    conductance = sum(g * (level(s) - level(d)) * (1 if s == source else -1)
                      for d, s, g in devices if source in (d, s))
    if not (np.isfinite(conductance) and conductance > 0):
        raise LawError(f"{path}: unit {name} carries no current from source to drain")
    return float(conductance)


def read_ladder(path):
    """Legs, series elements and termination of lt_ladder, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"{path}: missing file")
    subcircuits = _subcircuits(path)
    if SUBCIRCUIT not in subcircuits:
        raise LawError(f"{path}: no .subckt {SUBCIRCUIT}")

    found = {}
    for words in subcircuits[SUBCIRCUIT][1]:
        name = words[0].lower()
        if name not in LEGS + SERIES + [TERMINATION]:
            continue
        if name in found:
            raise LawError(f"{path}: {name} appears twice")
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] == MODEL:
            found[name] = Device(name, *_transistor(path, words))
            continue
        if len(nodes) != 5 or nodes[4] not in subcircuits or nodes[4] == SUBCIRCUIT:
            raise LawError(f"{path}: cannot read {name}: {' '.join(words)}")
        if len(nodes) != len(words) - 1:
            raise LawError(f"{path}: {name} passes parameters to {nodes[4]}, which the law cannot follow")
        found[name] = Device(name, nodes[0], nodes[1], nodes[2],
                             _unit_conductance(path, nodes[4], subcircuits))

    missing = [name for name in LEGS + SERIES + [TERMINATION] if name not in found]
    if missing:
        raise LawError(f"{path}: missing {', '.join(missing)}")
    gates = {device.gate for device in found.values()}
    if len(gates) != 1:
        raise LawError(f"{path}: the ladder's gates are not common ({', '.join(sorted(gates))})")
    return found


# ------------------------------------------------------------------------------
# Network in F-space
# ------------------------------------------------------------------------------
# With a common gate each device carries (W/L)(F(VS) - F(VD)), so the ladder is
# a linear network of W/L conductances in F. VSS sits at F = 1 and a saturated
# drain at F = 0. Every node that is some device's source, other than VSS, is
# an inner node; every other drain is saturated.

def leg_currents(devices):
    """Currents of legs 0 to 5 and of the termination, as parts of their total."""
    legs, termination = leg_levels(devices)
    total = legs.sum() + termination
    return legs / total, termination / total


def leg_levels(devices):
    """Currents of legs 0 to 5 and of the termination, in W/L times F(VSS)."""
    inner = sorted({device.source for device in devices.values()} - {GROUND})
    index = {node: i for i, node in enumerate(inner)}

    def level(node):
        return 1.0 if node == GROUND else 0.0

    matrix = np.zeros((len(inner), len(inner)))
    vector = np.zeros(len(inner))
    for device in devices.values():
        g = device.conductance
        for node, sign in ((device.source, 1.0), (device.drain, -1.0)):
            if node not in index:
                continue
            row = index[node]
            # current into the node through its source, out through its drain
            for other, weight in ((device.source, 1.0), (device.drain, -1.0)):
                if other in index:
                    matrix[row, index[other]] += sign * weight * g
                else:
                    vector[row] -= sign * weight * g * level(other)
    try:
        levels = np.linalg.solve(matrix, vector) if inner else np.zeros(0)
    except np.linalg.LinAlgError:
        raise LawError("the ladder network is singular") from None

    def at(node):
        return levels[index[node]] if node in index else level(node)

    def current(device):
        if device.drain in index:
            raise LawError(f"{device.name}: drain {device.drain} is an inner node, not a rail")
        return device.conductance * at(device.source)

    legs = np.array([current(devices[name]) for name in LEGS])
    termination = current(devices[TERMINATION])
    total = legs.sum() + termination
    if not (np.all(np.isfinite(legs)) and total > 0):
        raise LawError("the ladder network gives no current")
    for bit in range(BITS):
        if not legs[bit] > 0:
            raise LawError(f"leg {bit} carries no current")
    return legs, termination


def thresholds(legs, lsb=LSB):
    """Threshold of every code (V) with the leg parts steered to I_o1."""
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (BITS,):
        raise LawError(f"expected {BITS} leg currents, got shape {legs.shape}")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return CODES * lsb * (bits @ legs)


def solve(path):
    """Leg parts, termination part and endpoint-fit linearity of a netlist."""
    legs, termination = leg_currents(read_ladder(path))
    try:
        result = linearity(thresholds(legs))
    except SweepError as error:
        raise LawError(str(error)) from None
    return legs, termination, result


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of lt_ladder's sizes under the charge-sheet law")
    parser.add_argument("netlist", help="file holding .subckt lt_ladder")
    arguments = parser.parse_args(argv)
    try:
        legs, termination, result = solve(arguments.netlist)
    except LawError as error:
        print(f"law: error: {error}", file=sys.stderr)
        return 1

    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"inl_min_lsb = {result.inl_min:.4f}")

    parts = ", ".join(f"leg {bit} {CODES * part:.4f}" for bit, part in enumerate(legs))
    print(f"parts of 64: {parts}, termination {CODES * termination:.4f}", file=sys.stderr)
    print(f"DNL max at code {result.dnl_max_code}, min at code {result.dnl_min_code}; "
          f"INL max at code {result.inl_max_code}, min at code {result.inl_min_code}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
