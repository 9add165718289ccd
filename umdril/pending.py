"""Open items"""

import re
from pathlib import Path

from . import UmdrilError

SHORTEST_REASON = 3


def read(path):
    """Return {key: reason} for each row of the open-items list at path."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no list of open items")

    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        # split key from reason
        key, *rest = text.split(None, 1)
        reason = rest[0].strip(" \t|#") if rest else ""
        if len(reason.split()) < SHORTEST_REASON:
            raise UmdrilError(f"{path}:{number}: {key} needs a reason of {SHORTEST_REASON} words or more")
        if ":" not in key:
            raise UmdrilError(f"{path}:{number}: {key} is not of the form NAME:CHECK or NAME:CHECK:ITEM")
        if key in rows:
            raise UmdrilError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def matches(pattern, name):
    """Tell whether name fits pattern, where only * is special."""
    parts = (re.escape(part) for part in pattern.split("*"))
    return re.fullmatch(".*".join(parts), name) is not None


def covers(keys, name, check, item):
    """Tell whether any key stands for NAME:CHECK:ITEM."""
    for key in keys:
        key_name, key_check, key_item = (key.split(":", 2) + ["", ""])[:3]
        if not matches(key_name, name) or key_check != check:
            continue
        if matches(key_item or "*", item):
            return True
    return False
