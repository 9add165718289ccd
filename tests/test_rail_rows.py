"""The start sizing of the register cells reproduces every row of the rail's table at every corner with 30 fF on Q"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import cell, spice

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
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


def pair_steps():
    """The steps on mtdreg2_x1: D0 takes D, D1 its complement, and each Q follows the cell's function."""
    function = cell.load("mtdreg2_x1", ROOT / "cells").function
    vector_of = lambda levels: tuple({"D0": levels[0], "D1": 1 - levels[0], "KO": levels[1], "NKO": 1 - levels[1],
                                      "S0": levels[2], "NSL": levels[3]}[pin] for pin in function.inputs)
    state, found = None, []
    for levels, _, label in STEPS:
        state, shown = function.settle(vector_of(levels), state)
        found.append((levels, shown, label))
    return found


def deck(netlist, corner, subckt="mtdreg_x1_start", pair=False):
    """Sources, the rail (or the pair, with D1 the complement of D) with 30 fF on each Q, and each Q at the end of every step."""
    vdd = corner.vdd
    columns = {"D": 0, "KO": 1, "S0": 2, "NSL": 3}
    lines = [f"* {subckt} rows at {corner.name}", spice.header(corner), f'.include "{netlist}"']
    sources = [*columns.items(), ("NKO", 1)] + ([("D1", 0)] if pair else [])
    for pin, column in sources:
        points, level = [], None
        for number, (levels, _, _) in enumerate(STEPS):
            value = 1 - levels[column] if pin in ("NKO", "D1") else levels[column]
            start = number * STEP_NS
            if level is None:
                points.append(f"0 {value * vdd:g}")
            elif value != level:
                points += [f"{start:g}n {level * vdd:g}", f"{start + EDGE_NS:.4g}n {value * vdd:g}"]
            level = value
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    outputs = ["q0", "q1"] if pair else ["q"]
    pins = "d d1 ko nko s0 nsl q0 q1" if pair else "d ko nko s0 nsl q"
    lines += [f"vdd vdd 0 {vdd:g}", f"xrail {pins} vdd 0 {subckt}", *(f"c{out} {out} 0 {LOAD_FF}f" for out in outputs),
              ".option klu method=gear reltol=1e-4", ".control", f"tran 5p {len(STEPS) * STEP_NS:g}n"]
    lines += [f"meas tran {out}_{number} find v({out}) at={(number + 1) * STEP_NS - 0.05:g}n"
              for number in range(len(STEPS)) for out in outputs]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows_failed(netlist, corner, folder, subckt="mtdreg_x1_start", pair=False):
    log = spice.run(deck(netlist, corner, subckt, pair), folder, f"rows_{corner.name}")
    outputs = ["q0", "q1"] if pair else ["q"]
    found = spice.values(log, [f"{out}_{number}" for number in range(len(STEPS)) for out in outputs])
    expected = [shown for _, shown, _ in pair_steps()] if pair else [(level,) for _, level, _ in STEPS]
    failed = []
    for number, (_, _, label) in enumerate(STEPS):
        for out, level in zip(outputs, expected[number]):
            volts = found[f"{out}_{number}"]
            if abs(volts - level * corner.vdd) > 0.1 * corner.vdd:
                failed.append(f"step {number} ({label}): {out.upper()} at {volts:.3f} V, not {level}")
    return failed


def test_steps_cover_the_rail_table():
    print("checking that the steps visit every row of the rail's table")
    kinds = {(levels[2], levels[3], levels[1]) for levels, _, _ in STEPS}
    assert {(1, 1, 1), (0, 0, 1), (0, 1, 0), (1, 1, 0), (0, 0, 0)} <= kinds
    assert not any(levels[2] and not levels[3] for levels, _, _ in STEPS), "S0 = 1 with NSL = 0 is illegal"


def test_pair_steps_follow_the_table():
    print("checking the pair's expected levels against the rail's")
    for (levels, expected, label), (_, shown, _) in zip(STEPS, pair_steps()):
        assert shown[0] == expected, label


@pytest.mark.parametrize("name,pair", [("mtdreg_x1", False), ("mtdreg2_x1", True)])
def test_start_sizing_rows_at_every_corner(tmp_path, name, pair):
    netlist = ROOT / "build" / "extracted" / f"{name}_start.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: `make extract` writes the start sizing's netlist")

    def at(corner_name):
        print(f"running {name}'s rows at {corner_name} with {LOAD_FF} fF on Q")
        return corner_name, rows_failed(netlist, spice.corner(corner_name), tmp_path / corner_name, f"{name}_start", pair)

    with ThreadPoolExecutor(len(CORNERS)) as workers:
        results = dict(workers.map(at, CORNERS))
    for corner_name, failed in results.items():
        print(f"{corner_name}: {len(failed)} rows failed", *failed, sep="\n  ")
    assert not any(results.values())


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception):
        rows_failed(tmp_path / "none.spice", spice.corner(CORNERS[0]), tmp_path)
