"""The start sizing of th22_x1 reproduces every row at every corner and meets its delay cap"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import cycle, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "umdril.limits.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def locked_row(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        pytest.fail(f"{LIMITS}: {len(rows)} rows named {name}, not one")
    return rows[0]


def test_start_sizing_meets_rows_and_cap(tmp_path):
    netlist = ROOT / "build" / "extracted" / "th22_x1_start.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: `make extract` writes the start sizing's netlist")
    row = locked_row("th22_x1_delay")
    cap, capped = row["max"], row.get("corners", list(CORNERS))
    assert set(CORNERS) == {corner.name for corner in spice.corners(LIMITS)}
    bench = cycle.from_cell("th22_x1", ROOT / "cells")

    def bench_at(corner):
        print(f"running th22_x1's start sizing at {corner}")
        return corner, cycle.run(bench, netlist, tmp_path / corner, corner=corner)

    with ThreadPoolExecutor(len(CORNERS)) as workers:
        results = dict(workers.map(bench_at, CORNERS))
    for corner, result in results.items():
        print(f"{corner}: {result.figures}")
        cycle.report(result, sys.stdout)
    for corner, result in results.items():
        assert result.figures["rows_failed"] == 0, f"{corner}: {result.rows}"
        if corner in capped:
            assert result.figures["delay_ps"] <= cap, f"{corner}: {result.figures['delay_ps']:.1f} ps over the {cap} ps cap"
