"""Constraint search tests: races, bisection, judging of waveforms and failures"""

from pathlib import Path

import pytest

from umdril import UmdrilError, cell, constraints, spice
from umdril.constraints import Constraint, Lane

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = spice.corner("typ_1p20V_25C")
VDD = TYPICAL.vdd


@pytest.fixture(scope="module")
def rail():
    return cell.load("mtdreg_x1", ROOT / "cells")


@pytest.fixture(scope="module")
def bit():
    return cell.load("mtdreg2_x1", ROOT / "cells")


def levels(function, start):
    return dict(zip(function.inputs, start[0])), start[1]


def test_races_of_the_rail(rail):
    print("finding the race of each constraint of mtdreg_x1")
    function = rail.function
    found = {(each.type, each.edge): constraints.race(function, each) for each in constraints.listed(rail.constraints)}
    assert len(found) == 6

    setup = found["setup_falling", "rise"]
    assert levels(function, setup.start) == ({"D": 0, "KO": 1, "NKO": 0, "S0": 0, "NSL": 1}, (0,))
    assert (setup.first, setup.second, setup.shown) == ("D", "KO", ((0,), (1,), (1,)))

    hold = found["hold_falling", "fall"]
    assert (hold.first, hold.second, hold.shown) == ("KO", "D", ((1,), (1,), (1,)))

    # Each release races the captured value against KO falling, which moves NKO too
    release = found["non_seq_setup_falling", "fall"]
    assert levels(function, release.start) == ({"D": 1, "KO": 1, "NKO": 0, "S0": 1, "NSL": 1}, (1,))
    assert release.shown == ((0,), (1,), (1,))
    release = found["non_seq_setup_rising", "rise"]
    assert levels(function, release.start) == ({"D": 0, "KO": 1, "NKO": 0, "S0": 0, "NSL": 0}, (0,))
    assert (release.first, release.second, release.shown) == ("NSL", "KO", ((1,), (0,), (0,)))


def test_rails_share_an_instance(bit):
    print("packing the lanes of mtdreg2_x1")
    groups = constraints.lanes_of(bit.function, constraints.listed(rail_constraints(bit, "setup")))
    assert len(groups) == 2 * 16
    for start, lanes in groups:
        assert [lane.constraint.pin for lane in lanes] == ["D0", "D1"]
        assert len({(lane.row, lane.column) for lane in lanes}) == 1
    release = constraints.lanes_of(bit.function, constraints.listed(rail_constraints(bit, "non_seq")))
    assert all(len(lanes) == 1 and lanes[0].race.stake == (0, 1) for _, lanes in release)


def rail_constraints(description, kind):
    return [entry for entry in description.constraints if entry[0].startswith(kind)]


def test_searches_group_by_type_and_related_pin(bit):
    titles = [constraints.title(group) for group in constraints.searches(bit)]
    assert titles == ["setup_falling of D0 D1 on KO", "hold_falling of D0 D1 on KO",
                      "non_seq_setup_falling of S0 on KO", "non_seq_setup_rising of NSL on NKO"]


@pytest.mark.parametrize("entry", [("setup_falling", "D", "KO"), ("setup_sideways", "D", "KO", ("rise",)),
                                   ("recovery_falling", "D", "KO", ("rise",)), ("setup_falling", "D", "KO", ("up",)),
                                   ("setup_falling", "D", "KO", ())])
def test_garbled_constraint_entries_fail(entry):
    print(f"listing the constraint {entry}")
    with pytest.raises(UmdrilError):
        constraints.listed([entry])


def test_constraint_on_a_pin_that_never_races_fails(rail):
    with pytest.raises(UmdrilError, match="no reachable state"):
        constraints.race(rail.function, Constraint("setup_rising", "D", "KO", "rise"))
    with pytest.raises(UmdrilError, match="complement"):
        constraints.race(rail.function, Constraint("setup_falling", "NKO", "KO", "rise"))


# Bisection against a made-up cell

def boundary(lane):
    """Where the made-up cell starts to work, ns."""
    return 0.02 + 0.1 * lane.row - 0.03 * lane.column - (0.05 if lane.constraint.kind == "hold" else 0)


def made_up(description, runs, folder, vdd):
    """Judge each run as a cell that works from its lane's boundary on."""
    return [[(gap >= boundary(lane), {}, f"gap {gap:.4f}") for lane, gap in zip(run.lanes, run.gaps)] for run in runs]


def search(description, kinds, runner=made_up, tmp_path=None):
    group = constraints.listed(rail_constraints(description, kinds))
    return constraints.search(description, "unused.spice", TYPICAL, group, tmp_path, runner=runner)


def resolution(row, column):
    low, high = constraints.bracket(constraints.INDEX[row], constraints.INDEX[column])
    return (high - low) / 2 ** constraints.STEPS


@pytest.mark.parametrize("kinds", ["setup", "hold"])
def test_search_stops_just_past_the_boundary(rail, kinds, tmp_path):
    print(f"bisecting the {kinds} of a made-up cell")
    tables, load = search(rail, kinds, tmp_path=tmp_path)
    assert load == 0.001
    assert len(tables) == 2
    for constraint, values in tables.items():
        for row, column in [(0, 0), (3, 1), (1, 3)]:
            lane = Lane(constraint, None, row, column, 0, 0)
            found, limit = values[row][column], boundary(lane)
            # The stated value works, and a step less fails
            assert limit <= found < limit + resolution(row, column)
            assert found - resolution(row, column) < limit


def test_release_sits_midway(rail, tmp_path):
    print("bisecting the release of a made-up cell, at the register load")
    tables, load = search(rail, "non_seq", tmp_path=tmp_path)
    assert load == 0.03
    for constraint, values in tables.items():
        for column in (0, 3):
            limit, found = boundary(Lane(constraint, None, 0, column, 0, 0)), values[0][column]
            short = found * (1 - constraints.SHORT) if found > 0 else found * (1 + constraints.SHORT)
            # Stored at the stated lead, lost 30% short of it, with the boundary as far inside each in ratio
            assert short < limit <= found
            assert abs(found / limit) == pytest.approx(abs(limit / short), rel=0.05)
        assert boundary(Lane(constraint, None, 0, 3, 0, 0)) < 0 < boundary(Lane(constraint, None, 0, 0, 0, 0))


def test_search_refuses_a_cell_that_always_works(rail, tmp_path):
    def always(description, runs, folder, vdd):
        return [[(True, {}, "") for _ in run.lanes] for run in runs]

    with pytest.raises(UmdrilError, match="still works"):
        search(rail, "setup", always, tmp_path)


def test_search_refuses_a_cell_that_never_works(rail, tmp_path):
    def never(description, runs, folder, vdd):
        return [[(False, {}, "stuck") for _ in run.lanes] for run in runs]

    with pytest.raises(UmdrilError, match="top of its bracket"):
        search(rail, "hold", never, tmp_path)


def test_search_counts_its_steps(rail, tmp_path):
    calls = []

    def counted(description, runs, folder, vdd):
        calls.append(len(runs))
        return made_up(description, runs, folder, vdd)

    search(rail, "non_seq_setup_falling", counted, tmp_path)
    assert calls == [16] * (constraints.STEPS + 1)


# Judging waveforms

def lane_of(description, kind, edge="rise"):
    entry = next(entry for entry in constraints.listed(description.constraints) if entry.type.startswith(kind) and entry.edge == edge)
    return Lane(entry, constraints.race(description.function, entry), 0, 0, -1, 1)


def run_of(lane):
    return constraints.trial(lane.race.start, [lane], [0.2])


def ramp(times, start, end, begin, length):
    return [start + (end - start) * min(1.0, max(0.0, (time - begin) / length)) for time in times]


TIMES = [at * 0.01 for at in range(400)]


@pytest.mark.parametrize("push_out, works", [(0.099, True), (0.101, False)])
def test_setup_just_past_its_push_out(rail, push_out, works):
    print(f"judging a setup whose delay is {push_out * 100:.1f}% late")
    lane = lane_of(rail, "setup")
    run = run_of(lane)
    lane.reference = {0: 0.5}
    delay = 0.5 * (1 + push_out)
    begin = run.times["D"] + delay - 0.05
    judged = constraints.judge(run, TIMES, {"Q": ramp(TIMES, 0, VDD, begin, 0.1)}, ["Q"], VDD)
    assert judged[0][0] is works
    assert judged[0][1][0] == pytest.approx(delay, abs=1e-6)


@pytest.mark.parametrize("away, works", [(0.099, True), (0.101, False)])
def test_hold_just_past_its_glitch(rail, away, works):
    print(f"judging a hold whose output moves {away * 100:.1f}% of the swing")
    lane = lane_of(rail, "hold")
    run = run_of(lane)
    bump = [away * VDD if 1.0 <= time <= 1.2 else 0.0 for time in TIMES]
    assert constraints.judge(run, TIMES, {"Q": bump}, ["Q"], VDD)[0][0] is works


@pytest.mark.parametrize("away, works", [(0.099, True), (0.101, False)])
def test_release_just_past_its_level(rail, away, works):
    print(f"judging a release that ends {away * 100:.1f}% short of the rail")
    lane = lane_of(rail, "non_seq_setup_falling", "fall")
    run = run_of(lane)
    volts = ramp(TIMES, 0, VDD * (1 - away), 1.0, 0.2)
    assert constraints.judge(run, TIMES, {"Q": volts}, ["Q"], VDD)[0][0] is works


def test_setup_that_never_crosses_fails(rail):
    lane = lane_of(rail, "setup")
    lane.reference = {0: 0.5}
    judged = constraints.judge(run_of(lane), TIMES, {"Q": [VDD] * len(TIMES)}, ["Q"], VDD)
    assert judged[0][0] is False and "never crosses" in judged[0][2]


@pytest.mark.parametrize("text, message", [(None, "no waveform"), ("", "empty"), ("1e-9 0.1\n2e-9 zero\n", "can't read"),
                                           ("1e-9 0.1\n2e-9 nan\n", "numbers"), ("1e-9 0.1 0.2\n2e-9 0.1 0.2\n", "numbers"),
                                           ("1e-9 0.1\n", "empty")])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    print(f"reading a waveform that is {message}")
    path = tmp_path / "run0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(UmdrilError, match=message):
        constraints.read_waves(path, ["Q"])


def test_waveform_reads_back(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" 0.000000e+00  1.200000e+00\n 1.000000e-09  6.000000e-01\n 2.000000e-09  0.000000e+00\n")
    times, waves = constraints.read_waves(path, ["Q"])
    assert times == pytest.approx([0, 1, 2]) and waves["Q"] == pytest.approx([1.2, 0.6, 0])
    assert constraints.crossing(times, waves["Q"], 0.9, False) == pytest.approx(0.5)
    assert constraints.crossing(times, waves["Q"], 0.9, True) is None


def test_step_deck_drives_the_complement(rail):
    print("writing one step's deck, with NKO opposite KO")
    lane = lane_of(rail, "setup")
    run = run_of(lane)
    deck = constraints.control(rail, [run], VDD)
    alters = {line.split("[")[0].split("@")[1]: line.split("[ ")[1].rstrip(" ]").split() for line in deck.splitlines() if line.startswith("alter")}
    assert set(alters) == {"vn_d", "vn_ko", "vn_nko", "vn_s0", "vn_nsl"}
    assert alters["vn_ko"][1::2] == ["1.2", "1.2", "0"] and alters["vn_nko"][1::2] == ["0", "0", "1.2"]
    assert alters["vn_ko"][0::2] == alters["vn_nko"][0::2]
    assert "wrdata run0.txt v(n_q)" in deck


def test_runs_place_the_gap_between_fifty_percent_points(rail):
    lane = lane_of(rail, "hold")
    run = constraints.trial(lane.race.start, [lane], [-0.3])
    assert run.times["D"] - run.times["KO"] == pytest.approx(-0.3)
    first = min(time - slew * constraints.RAMP / 2 for time, _, slew in run.edges)
    assert first == pytest.approx(constraints.LEAD)
