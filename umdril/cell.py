"""Cell descriptions and sizings"""

import dataclasses
import importlib.util
import math
import sys
import tomllib
from pathlib import Path

from . import UmdrilError, logic, template

KINDS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
SUPPLIES = {"n": "VSS", "p": "VDD"}


@dataclasses.dataclass(frozen=True)
class Finger:
    """One drawn transistor: a device, or one finger of it."""
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int


class Pins:
    """Input and output pins of anything with a logic.Function."""

    @property
    def inputs(self):
        return list(self.function.inputs)

    @property
    def outputs(self):
        return list(self.function.outputs)


@dataclasses.dataclass
class Cell(Pins):
    name: str
    ports: list
    devices: list
    groups: dict
    fingers: dict
    split_nets: set
    columns: list
    wires: dict
    bars: list
    start: dict
    source: Path
    function: logic.Function = None
    cycle: dict = None
    complements: dict = dataclasses.field(default_factory=dict)
    keep_order: set = dataclasses.field(default_factory=set)
    jumpers: list = dataclasses.field(default_factory=list)
    mirror: tuple = None
    template: str = None
    constraints: list = dataclasses.field(default_factory=list)


def load(name, cells_folder="cells"):
    """Read cells/NAME.py, the cell's transistor list and placement."""
    path = Path(cells_folder) / f"{name}.py"
    if not path.is_file():
        raise UmdrilError(f"{path}: no such cell description")
    spec = importlib.util.spec_from_file_location(f"umdril_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)

    # A description may import the parts that several cells share from cells/parts/, always afresh
    # from its own folder
    sys.path.insert(0, str(Path(cells_folder).resolve()))
    for loaded in [key for key in sys.modules if key == "parts" or key.startswith("parts.")]:
        del sys.modules[loaded]
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise UmdrilError(f"{path}: can't be read ({error})") from error
    finally:
        sys.path.remove(str(Path(cells_folder).resolve()))
    missing = [key for key in ("PORTS", "DEVICES", "START", "COLUMNS", "WIRES") if not hasattr(module, key)]
    if missing:
        raise UmdrilError(f"{path}: missing {', '.join(missing)}")

    # Check the transistor list
    devices = []
    for entry in module.DEVICES:
        if len(entry) != 6 or entry[1] not in KINDS:
            raise UmdrilError(f"{path}: bad device entry {entry!r}")
        devices.append(dict(zip(("name", "kind", "drain", "gate", "source", "group"), entry)))
    groups = {device["group"] for device in devices}
    if set(module.START) != groups:
        raise UmdrilError(f"{path}: START must size exactly the groups {sorted(groups)}")

    return Cell(name=name, ports=list(module.PORTS), devices=devices, groups=dict(module.START),
                fingers=dict(getattr(module, "FINGERS", {})), split_nets=set(getattr(module, "SPLIT_NETS", ())),
                columns=list(module.COLUMNS), wires=dict(module.WIRES), bars=list(getattr(module, "BARS", [])),
                jumpers=list(getattr(module, "JUMPERS", [])), mirror=getattr(module, "MIRROR", None),
                start=dict(module.START), source=path,
                function=function_of(module, path), cycle=dict(getattr(module, "CYCLE", {})),
                complements=dict(getattr(module, "COMPLEMENTS", {})), keep_order=set(getattr(module, "KEEP_ORDER", ())),
                template=getattr(module, "TEMPLATE", None), constraints=list(getattr(module, "CONSTRAINTS", [])))


def function_of(module, path):
    """The cell's logic from FUNCTION and, for a cell that holds state, STATETABLE."""
    if not hasattr(module, "FUNCTION"):
        raise UmdrilError(f"{path}: missing FUNCTION")
    outputs = dict(module.FUNCTION)
    inputs = [port for port in module.PORTS if port not in ("VDD", "VSS") and port not in outputs]
    try:
        return logic.Function(inputs, outputs, getattr(module, "STATETABLE", None), getattr(module, "COMPLEMENTS", None))
    except UmdrilError as error:
        raise UmdrilError(f"{path}: {error}") from None


def to_nm(microns, where):
    if isinstance(microns, bool) or not isinstance(microns, (int, float)) or not math.isfinite(microns):
        raise UmdrilError(f"{where}: {microns!r} is not a length in um")
    return round(microns * 1000)


def read_sizing(cell, path):
    """Group sizes (width, length) in um from sizing/CELL.toml, or the start sizing when path is None."""
    if path is None:
        return {group: tuple(size) for group, size in cell.start.items()}
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such sizing file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UmdrilError(f"{path}: not valid TOML ({error})") from error
    groups = data.get("groups")
    if not isinstance(groups, dict) or set(groups) != set(cell.groups):
        raise UmdrilError(f"{path}: [groups] must size exactly {sorted(cell.groups)}")
    sizing = {}
    for group, entry in groups.items():
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise UmdrilError(f"{path}: group {group} needs w and l in um")
        sizing[group] = (entry["w"], entry["l"])
    return sizing


def stack_gates(cell, group, kind):
    """Gates of a fingered series stack from its output to its supply, or None for a group that is no stack
    or that keeps its order in every finger (KEEP_ORDER)."""
    stack = [device for device in cell.devices if device["group"] == group and device["kind"] == kind]
    if cell.fingers.get(group, 1) < 2 or len(stack) < 2 or group in cell.keep_order:
        return None
    for upper, lower in zip(stack, stack[1:]):
        shared = {upper["drain"], upper["source"]} & {lower["drain"], lower["source"]} & cell.split_nets
        if not shared:
            raise UmdrilError(f"{cell.name}: list the devices of stack {group} in series order, output first ({upper['name']} and {lower['name']} share no inner node)")
    return [device["gate"] for device in stack]


def expand(cell, sizing, rules):
    """The drawn transistors of a sizing, with every width checked against the rule table and the rows.

    Odd fingers of a series stack take its gates in reverse order, so that every input sits next to
    the output in one finger and next to the supply in another.
    """
    fingers = []
    stacks = {(group, kind): stack_gates(cell, group, kind) for group in cell.groups for kind in KINDS}
    for device in cell.devices:
        width, length = (to_nm(value, f"{cell.name} group {device['group']}") for value in sizing[device["group"]])
        count = cell.fingers.get(device["group"], 1)
        finger_width = width // count
        if finger_width * count != width or finger_width % rules.nm("grid"):
            raise UmdrilError(f"{cell.name}: width {width / 1000:g} um of {device['name']} doesn't split into {count} fingers on the grid")

        # Refuse sizes the rows or the rules can't hold
        least = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")
        most = template.NMOS_TOP - template.NMOS_FLOOR if device["kind"] == "n" else template.PMOS_CEILING - template.PMOS_BOTTOM
        if finger_width < least:
            raise UmdrilError(f"{cell.name}: {device['name']} finger width {finger_width / 1000:g} um is below {least / 1000:g} um (Cnt.a and Cnt.c)")
        if finger_width > most:
            raise UmdrilError(f"{cell.name}: {device['name']} finger width {finger_width / 1000:g} um is over the row's {most / 1000:g} um")
        if length < rules.nm("Gat.a"):
            raise UmdrilError(f"{cell.name}: {device['name']} length {length / 1000:g} um is below Gat.a")

        gates = stacks[device["group"], device["kind"]]
        for index in range(count):
            suffix = f"_f{index}" if count > 1 else ""
            net = {terminal: device[terminal] + (f"_f{index}" if device[terminal] in cell.split_nets else "")
                   for terminal in ("drain", "gate", "source")}
            if gates and index % 2:
                stack = [other["name"] for other in cell.devices if other["group"] == device["group"] and other["kind"] == device["kind"]]
                net["gate"] = gates[::-1][stack.index(device["name"])]
            fingers.append(Finger(device["name"] + suffix, f"{device['name']}.{index}" if count > 1 else device["name"],
                                  device["kind"], net["drain"], net["gate"], net["source"], finger_width, length))
    return fingers
