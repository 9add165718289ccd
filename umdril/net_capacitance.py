"""Wiring capacitance of a register's rail nets"""

import argparse
import re
import sys
from collections import defaultdict

from . import UmdrilError, cell, spice

# Inner nodes by the gates of the two devices that meet there: (kind, gate) pairs, rail nets marked by {}
ROLES = {
    "no": (("n", "X{}"), ("n", "NSL")),
    "po": (("p", "X{}"), ("p", "S0")),
    "nw": (("n", "KO"), ("n", "D{}")),
    "pw": (("p", "NKO"), ("p", "D{}")),
}
KINDS = {model: kind for kind, model in cell.KINDS.items()}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, where):
    found = VALUE.match(text)
    if not found:
        raise UmdrilError(f"{where}: can't read the capacitance {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def read(path, name):
    """Ports, devices (kind, drain, gate, source), the wiring capacitance of every net and that of the whole cell in farads."""
    found = spice.subcircuits(path).get(name.lower())
    if found is None:
        raise UmdrilError(f"{path}: no .subckt {name}")
    devices, capacitance, total = [], defaultdict(float), 0.0
    for number, line in enumerate(found.body, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}: {name} line {number}"
        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in KINDS:
            devices.append((KINDS[words[5]], words[1], words[2], words[3]))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise UmdrilError(f"{where}: can't read {line.strip()!r}")
            value = farads(words[3], where)
            total += value
            for net in words[1:3]:
                capacitance[net] += value
        elif words[0][0] not in "Rr":
            raise UmdrilError(f"{where}: can't read {line.strip()!r}")
    if not devices:
        raise UmdrilError(f"{path}: {name} has no devices")
    return found.ports, devices, capacitance, total


def rail_nets(devices, ports, rail):
    """{role: [nets]} of one rail ('0', '1' or '' for a one-rail cell)."""
    data, output = f"D{rail}", f"Q{rail}"
    for port in (data, output):
        if port not in ports:
            raise UmdrilError(f"the cell has no port {port}")

    # The keeper's NMOS is the one NMOS gated by Q, and its other terminal is X
    keepers = {net for kind, drain, gate, source in devices if kind == "n" and gate == output
               for net in (drain, source) if net not in ("VSS", output)}
    if len(keepers) != 1:
        raise UmdrilError(f"rail {rail or 'of the cell'}: found {len(keepers)} nets for X from the keeper on {output}")
    node = keepers.pop()
    named = {"D": [data], "Q": [output], "X": [node]}

    # Each inner node lies between two devices of known gates
    for role, ((kind_a, gate_a), (kind_b, gate_b)) in ROLES.items():
        gates = {"X{}": node, "D{}": data}
        gate_a, gate_b = gates.get(gate_a, gate_a), gates.get(gate_b, gate_b)
        touching = defaultdict(set)
        for kind, drain, gate, source in devices:
            for net in (drain, source):
                touching[net].add((kind, gate))
        nets = sorted(net for net, seen in touching.items()
                      if net not in ports and (kind_a, gate_a) in seen and (kind_b, gate_b) in seen)
        if not nets:
            raise UmdrilError(f"rail {rail or 'of the cell'}: no inner node {role} between {gate_a} and {gate_b}")
        named[role] = nets
    return named


def table(path, name):
    """Rails, rows (role, nets and femtofarads of each rail) and the cell's total in femtofarads, of a register
    cell's extracted netlist."""
    ports, devices, capacitance, total = read(path, name)
    rails = ["0", "1"] if "D0" in ports else [""]
    per_rail = [rail_nets(devices, ports, rail) for rail in rails]
    rows = []
    for role in ["D", "Q", "X", *ROLES]:
        rows.append((role, [(nets[role], sum(capacitance[net] for net in nets[role]) * 1e15) for nets in per_rail]))
    return rails, rows, total * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umdril.net_capacitance",
                                     description="Print the wiring capacitance of each rail's nets of an extracted register cell.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        rails, rows, total = table(arguments.netlist, arguments.cell)
    except UmdrilError as error:
        print(f"net capacitance: error: {error}", file=sys.stderr)
        return 1

    # Print rails side by side, with their difference
    heads = [f"rail {rail}" if rail else "rail" for rail in rails]
    print(f"{arguments.cell}: wiring capacitance in fF, every capacitor on the net summed (coupling counted on both nets)")
    print("| net | " + " | ".join(heads) + (" | rail 1 against rail 0 |" if len(rails) == 2 else " |"))
    print("|---" * (len(rails) + 1 + (len(rails) == 2)) + "|")
    for role, values in rows:
        cells = [f"{value:.3f}" + (f" ({len(nets)} nets)" if len(nets) > 1 else "") for nets, value in values]
        if len(values) == 2:
            first, second = values[0][1], values[1][1]
            cells.append(f"{100 * (second - first) / first:+.1f}%" if first else "n/a")
        print(f"| {role} | " + " | ".join(cells) + " |")
    print(f"every capacitor of the cell, each counted once: {total:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
