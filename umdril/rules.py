"""Design rule table loader"""

import json
import math
import os
import re
import tomllib
from collections.abc import Mapping
from pathlib import Path

from umdril import UmdrilError

KITS = ("ihp-sg13g2",)
DECKS = "libs.tech/klayout/tech/drc/rule_decks"
KIT_JSON = f"{DECKS}/sg13g2_tech_default.json"
KIT_DECK = f"{DECKS}/sg13g2_maximal.drc"
PRINTED = re.compile(r'output\("([^"]+)", "[^"\n]*= ?([0-9.]+)"\)')

# The kit lets Metal1 sit flush with a contact, so M1.c is zero; every other rule must be positive.
ZERO_ALLOWED = {"M1.c"}

# Area rules are in square micrometres: they sit on the grid squared, and nm() gives them in nm2.
AREAS = {"Act.d", "Gat.e", "M1.d", "M2.d"}


class Rules(Mapping):
    def __init__(self, values, path):
        self.values = values
        self.path = path
        self.grid = values["grid"]

    def __getitem__(self, name):
        if name not in self.values:
            raise UmdrilError(f"{self.path}: no rule {name!r} in the table")
        return self.values[name]

    def __iter__(self):
        return iter(self.values)

    def __len__(self):
        return len(self.values)

    def nm(self, name):
        scale = 1e6 if name in AREAS else 1e3
        return round(self[name] * scale)


def load(path="rules/sg13g2.toml", kit="ihp-sg13g2"):
    path = Path(path)
    if kit not in KITS:
        raise UmdrilError(f"{path}: unknown kit {kit!r}, known kits: {', '.join(KITS)}")

    # read the table
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise UmdrilError(f"{path}: rule table not found") from None
    except tomllib.TOMLDecodeError as error:
        raise UmdrilError(f"{path}: not valid TOML ({error})") from None

    # flatten the layer groups
    values = {}
    for key, entry in table.items():
        group = entry if isinstance(entry, dict) else {key: entry}
        for name, value in group.items():
            if name in values:
                raise UmdrilError(f"{path}: rule {name!r} appears twice")
            values[name] = check_value(path, name, value)
    if "grid" not in values:
        raise UmdrilError(f"{path}: no grid given")

    # check every value against the grid
    grid = values["grid"]
    for name, value in values.items():
        step = grid * grid if name in AREAS else grid
        if abs(value / step - round(value / step)) > 1e-6:
            raise UmdrilError(f"{path}: {name} = {value} is off the {grid} um grid")
    return Rules(values, path)


def check_value(path, name, value):
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if number and math.isfinite(value) and (value > 0 or (value == 0 and name in ZERO_ALLOWED)):
        return float(value)
    raise UmdrilError(f"{path}: {name} = {value!r} is not a positive number")


def kit_values(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise UmdrilError("PDK_ROOT is not set and no kit root was given")
    folder = Path(root) / KITS[0]
    if not folder.is_dir():
        raise UmdrilError(f"{folder}: kit folder not found")
    source = folder / KIT_JSON

    # read the kit's rule values
    try:
        rules = json.loads(source.read_text())["drc_rules"]
    except FileNotFoundError:
        raise UmdrilError(f"{source}: kit rule file not found") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise UmdrilError(f"{source}: no drc_rules table in the kit rule file") from None

    # spell names the way the DRC deck prints them
    values = {}
    for key, value in rules.items():
        name = key.replace("_", ".")
        if name.startswith("Mn."):
            for level in range(2, 6):
                values[f"M{level}{name[2:]}"] = value
        else:
            values[name] = value

    # Fill gaps from the values the maximal deck prints. The kit JSON has no Mn_c1, yet the deck
    # checks M2.c1 against a value written into the deck itself.
    deck = folder / KIT_DECK
    if deck.is_file():
        for name, value in PRINTED.findall(deck.read_text(encoding="utf-8")):
            values.setdefault(name, float(value))
    return values


def compare(rules, kit):
    differences = []
    for name, value in rules.items():
        if name not in kit:
            differences.append(f"{name}: not in the kit")
        elif not math.isclose(value, float(kit[name]), abs_tol=1e-9):
            differences.append(f"{name}: table {value}, kit {kit[name]}")
    return differences
