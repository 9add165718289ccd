"""The start sizing of the register rail reproduces every row of its table at both corners with 30 fF on Q"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import spice

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LOAD_FF = 30
STEP_NS = 2.0
EDGE_NS = 0.0966 / 0.6

# Steps of (D, KO, S0, NSL) and the Q that each must show; NKO is driven as the complement of KO
# and KO falls a whole step after a sleep is released.
STEPS = [
    ((0, 1, 1, 1), 0, "all-zero sleep, KO high"),
    ((1, 1, 1, 1), 0, "a 1 written during the all-zero sleep"),
    ((1, 1, 0, 1), 1, "released: Q shows the captured 1"),
    ((1, 0, 0, 1), 1, "KO falls: Q holds 1"),
    ((0, 0, 0, 1), 1, "D goes to the all-zero spacer: Q holds 1"),
    ((0, 0, 0, 0), 1, "all-one sleep with KO low"),
    ((0, 1, 0, 0), 1, "KO rises: a 0 written during the all-one sleep"),
    ((0, 1, 0, 1), 0, "released: Q shows the captured 0"),
    ((0, 0, 0, 1), 0, "KO falls: Q holds 0"),
    ((1, 0, 0, 1), 0, "all-one spacer row: D rises while Q holds 0"),
    ((1, 0, 1, 1), 0, "all-zero sleep with KO low: the stored value is lost"),
    ((1, 0, 0, 1), 0, "released with KO low: Q stays at the spacer"),
    ((0, 1, 1, 1), 0, "KO rises in an all-zero sleep: a 0 written"),
    ((0, 1, 0, 1), 0, "released: Q shows the captured 0"),
    ((0, 0, 0, 1), 0, "KO falls"),
    ((1, 0, 0, 0), 1, "all-one sleep with KO low: the stored value is lost"),
    ((1, 1, 0, 0), 1, "KO rises in the all-one sleep: a 1 written"),
    ((1, 1, 0, 1), 1, "released: Q shows the captured 1"),
    ((1, 0, 0, 1), 1, "KO falls: Q holds 1"),
    ((0, 0, 0, 1), 1, "D falls while Q holds 1"),
]


def deck(netlist, corner, subckt="mtdreg_x1_start"):
    """Sources, the rail with 30 fF on Q, and Q measured at the end of every step."""
    vdd = corner.vdd
    columns = {"D": 0, "KO": 1, "S0": 2, "NSL": 3}
    lines = [f"* mtdreg_x1 rows at {corner.name}", spice.header(corner), f'.include "{netlist}"']
    for pin, column in [*columns.items(), ("NKO", 1)]:
        points, level = [], None
        for number, (levels, _, _) in enumerate(STEPS):
            value = levels[column] if pin != "NKO" else 1 - levels[column]
            start = number * STEP_NS
            if level is None:
                points.append(f"0 {value * vdd:g}")
            elif value != level:
                points += [f"{start:g}n {level * vdd:g}", f"{start + EDGE_NS:.4g}n {value * vdd:g}"]
            level = value
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    lines += [f"vdd vdd 0 {vdd:g}", f"xrail d ko nko s0 nsl q vdd 0 {subckt}", f"cload q 0 {LOAD_FF}f",
              ".option klu method=gear reltol=1e-4", ".control", f"tran 5p {len(STEPS) * STEP_NS:g}n"]
    lines += [f"meas tran q{number} find v(q) at={(number + 1) * STEP_NS - 0.05:g}n" for number in range(len(STEPS))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows_failed(netlist, corner, folder):
    log = spice.run(deck(netlist, corner), folder, f"rows_{corner.name}")
    found = spice.values(log, [f"q{number}" for number in range(len(STEPS))])
    failed = []
    for number, (levels, expected, label) in enumerate(STEPS):
        volts = found[f"q{number}"]
        if abs(volts - expected * corner.vdd) > 0.1 * corner.vdd:
            failed.append(f"step {number} ({label}): Q at {volts:.3f} V, not {expected}")
    return failed


def test_steps_cover_the_rail_table():
    print("checking that the steps visit every row of the rail's table")
    kinds = {(levels[2], levels[3], levels[1]) for levels, _, _ in STEPS}
    assert {(1, 1, 1), (0, 0, 1), (0, 1, 0), (1, 1, 0), (0, 0, 0)} <= kinds
    assert not any(levels[2] and not levels[3] for levels, _, _ in STEPS), "S0 = 1 with NSL = 0 is illegal"


def test_start_sizing_rows_at_both_corners(tmp_path):
    netlist = ROOT / "build" / "extracted" / "mtdreg_x1_start.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: `make extract` writes the start sizing's netlist")

    def at(name):
        print(f"running the rail's rows at {name} with {LOAD_FF} fF on Q")
        return name, rows_failed(netlist, spice.corner(name), tmp_path / name)

    with ThreadPoolExecutor(len(CORNERS)) as workers:
        results = dict(workers.map(at, CORNERS))
    for name, failed in results.items():
        print(f"{name}: {len(failed)} rows failed", *failed, sep="\n  ")
    assert not any(results.values())


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception):
        rows_failed(tmp_path / "none.spice", spice.corner(CORNERS[0]), tmp_path)
