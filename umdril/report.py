"""Figures read back from signoff's report"""

import json
import re
from pathlib import Path

from . import UmdrilError

LVS_TEXT = re.compile(r"^(\d+) devices and (\d+) ports match$")


def lvs_match(text, where="LVS item"):
    """(devices, ports) from an LVS item's text, "N devices and M ports match"."""
    found = LVS_TEXT.match(str(text).strip())
    if not found:
        raise UmdrilError(f"{where}: can't read {text!r} as 'N devices and M ports match'")
    return int(found[1]), int(found[2])


def lvs_devices(report, cell):
    """(devices, ports) that signoff's LVS matched for one cell, from report.json."""
    path = Path(report)
    if not path.is_file():
        raise UmdrilError(f"{path}: no signoff report; run signoff run signoff/umdril.toml first")
    try:
        data = json.loads(path.read_text())
        items = data["checks"]["lvs"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise UmdrilError(f"{path}: no LVS items in the report ({error})") from None
    chosen = [item for item in items if isinstance(item, dict) and item.get("name") == cell]
    if len(chosen) != 1:
        raise UmdrilError(f"{path}: {len(chosen)} LVS items name {cell}, not 1")
    if chosen[0].get("status") != "pass":
        raise UmdrilError(f"{path}: LVS of {cell} is {chosen[0].get('status')}: {chosen[0].get('text')}")
    return lvs_match(chosen[0].get("text"), f"{path} LVS item {cell}")


def count_problems(cell, lvs_devices, cdl_devices, expected):
    """What is wrong with a cell's device count: LVS against its CDL and against the count that the cell must have."""
    problems = []
    if lvs_devices != cdl_devices:
        problems.append(f"{cell}: LVS matched {lvs_devices} devices, its CDL holds {cdl_devices}")
    if lvs_devices != expected:
        problems.append(f"{cell}: LVS matched {lvs_devices} devices, not {expected}")
    return problems
