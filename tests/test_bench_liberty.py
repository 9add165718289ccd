"""Cycle bench delays against the Liberty tables"""

import sys
from pathlib import Path

import pytest

from umdril import cycle, liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
TOLERANCE = 0.10


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract liberty` first")
    return path


@pytest.fixture(scope="module")
def bench_and_library(tmp_path_factory):
    print("running the cycle bench on th22_x1 at the typical corner")
    netlist = built(ROOT / "build/extracted/th22_x1.spice")
    library = liberty.read(built(ROOT / f"build/lib/umdril_{TYPICAL}.lib").read_text())
    result = cycle.run(cycle.from_cell("th22_x1", ROOT / "cells"), netlist, tmp_path_factory.mktemp("delay"), corner=TYPICAL)
    cycle.report(result, sys.stdout)
    return result, library


def table_for(library, related, output, rising):
    """The unconditional cell_rise or cell_fall table of one arc of th22_x1."""
    pin = library.first("cell", "th22_x1").first("pin", output)
    for timing in pin.all("timing"):
        if timing.attributes.get("related_pin") == related and "when" not in timing.attributes:
            return timing.first("cell_rise" if rising else "cell_fall")
    pytest.fail(f"no timing group from {related} to {output}")


def transitions(result, pin, level):
    return [ps for edge, ps in result.slews[pin] if edge == level]


def test_bench_delay_at_its_own_input_transition(bench_and_library):
    """Each bench delay lies within 10% of the table read at the transition that the bench's driver gave that edge."""
    result, library = bench_and_library
    for pin, level, output, measured in result.delays:
        slews = transitions(result, pin, level)
        stated = 1000 * liberty.lookup(table_for(library, pin, output, level == 1), sum(slews) / len(slews) / 1000, 0.01, "th22_x1")
        other = 1000 * liberty.lookup(table_for(library, pin, output, level == 0), sum(slews) / len(slews) / 1000, 0.01, "th22_x1")
        print(f"{pin} {'rise' if level else 'fall'} to {output}: bench {measured:.1f} ps, table {stated:.1f} ps, other edge {other:.1f} ps")
        assert abs(measured - stated) <= TOLERANCE * stated


def test_bench_delay_at_the_reference_point(bench_and_library):
    """Each bench delay lies within 10% of the table at the reference point, 96.6 ps and 10 fF."""
    result, library = bench_and_library
    misses = []
    for pin, level, output, measured in result.delays:
        stated = 1000 * liberty.lookup(table_for(library, pin, output, level == 1), verilog.REFERENCE_SLEW, verilog.REFERENCE_LOAD, "th22_x1")
        print(f"{pin} {'rise' if level else 'fall'} to {output}: bench {measured:.1f} ps, table at the reference {stated:.1f} ps")
        if abs(measured - stated) > TOLERANCE * stated:
            misses.append(f"{pin} {'rise' if level else 'fall'}: {measured:.1f} ps against {stated:.1f} ps")
    assert not misses, "; ".join(misses)
