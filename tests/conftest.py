"""Runs shared by several test files"""

import sys
from pathlib import Path

import pytest

from umdril import cycle

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def bit_typical(tmp_path_factory):
    """mtdreg2_x1's cycle bench on its extracted netlist at the typical corner, 10 fF on each Q."""
    netlist = ROOT / "build" / "extracted" / "mtdreg2_x1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make extract` first")
    print("running mtdreg2_x1's cycle bench at the typical corner, 10 fF on each Q")
    result = cycle.run(cycle.from_cell("mtdreg2_x1", ROOT / "cells"), netlist, tmp_path_factory.mktemp("bit"), corner="typ_1p20V_25C")
    cycle.report(result, sys.stdout)
    return result
