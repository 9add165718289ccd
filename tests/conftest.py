"""Shared test helpers"""

import shutil
import tempfile
from pathlib import Path

from umdril import cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load_case(name):
    """A cell description from tests/cases/, loaded beside the project's shared cell parts."""
    folder = Path(tempfile.mkdtemp(prefix="umdril_case_"))
    shutil.copytree(ROOT / "cells" / "parts", folder / "parts")
    shutil.copy(CASES / f"{name}.py", folder / f"{name}.py")
    try:
        return cell.load(name, folder)
    finally:
        shutil.rmtree(folder)
