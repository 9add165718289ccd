"""Rail study tests"""

import math
import os
import stat
from pathlib import Path

import pytest

from umdril import UmdrilError, rail_study, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = spice.corner("typ_1p20V_25C")


# Bisection

@pytest.mark.parametrize("edge", [123.4, -57.3, 0.2])
def test_bisection_finds_the_edge(edge):
    print(f"bisecting a made-up release whose edge is {edge} ps")
    calls = []

    def passes(lead):
        calls.append(lead)
        return lead >= edge

    found = rail_study.bisect(passes, -400.0, 1200.0, 1.0)
    assert edge <= found <= edge + 1.0
    assert len(calls) == 2 + math.ceil(math.log2(1600))


def test_bisection_refuses_a_top_that_fails():
    print("bisecting a release that never stores")
    with pytest.raises(UmdrilError, match="top of its bracket"):
        rail_study.bisect(lambda lead: False, -400.0, 1200.0, 1.0)


def test_bisection_refuses_a_bottom_that_passes():
    print("bisecting a release that always stores")
    with pytest.raises(UmdrilError, match="bottom of its bracket"):
        rail_study.bisect(lambda lead: True, -400.0, 1200.0, 1.0)


def test_bisection_refuses_an_unchecked_or_outside_point():
    search = rail_study.Bisection(0.0, 10.0, 1.0)
    with pytest.raises(UmdrilError):
        search.record(5.0, True)
    search.check_ends(False, True)
    with pytest.raises(UmdrilError):
        search.record(11.0, True)
    with pytest.raises(UmdrilError, match="not done"):
        search.edge


# Margin, droop and release arithmetic

@pytest.mark.parametrize("path,inner,positive", [("set", 0.5999, True), ("set", 0.6001, False),
                                                 ("reset", 0.6001, True), ("reset", 0.5999, False)])
def test_margin_sign(path, inner, positive):
    margin = rail_study.margin_pct(path, inner, 0.6, 1.2)
    print(f"{path} path, X at {inner} V against a 0.6 V trip point: {margin:.4f}%")
    assert (margin > 0) == positive
    assert abs(abs(margin) - 0.0083) < 0.0001


def test_margin_of_an_unknown_path_fails():
    with pytest.raises(UmdrilError):
        rail_study.margin_pct("sideways", 0.5, 0.6, 1.2)


def retention_row(droop, excursion=0.0):
    return {"corner": "slow_1p08V_125C", "cell": "mtdreg_x1", "rail": "Q", "held": 0, "data": 1,
            "q_droop_pct": droop, "x_droop_pct": 0.0, "q_excursion_pct": excursion, "x_excursion_pct": 0.0}


@pytest.mark.parametrize("extreme,passes", [(0.107, True), (0.109, False)])
def test_droop_just_inside_and_past_the_limit(extreme, passes):
    droop = rail_study.droop_pct(0, extreme, 1.08)
    print(f"Q held at 0 rose to {extreme} V at 1.08 V: {droop:.3f}% against 10%")
    assert droop == pytest.approx(100 * extreme / 1.08)
    assert droop == pytest.approx(rail_study.droop_pct(1, 1.08 - extreme, 1.08))
    misses = rail_study.verdict({"margins": [], "releases": [], "retention": [retention_row(droop)]}, 10.0)
    assert (not misses) == passes


def test_an_excursion_past_the_limit_is_a_miss():
    misses = rail_study.verdict({"margins": [], "releases": [], "retention": [retention_row(0.1, 10.01)]}, 10.0)
    assert len(misses) == 1 and "q_excursion_pct" in misses[0]


@pytest.mark.parametrize("margin,passes", [(0.01, True), (-0.01, False)])
def test_a_negative_margin_is_a_miss(margin, passes):
    row = {"corner": "typ_1p20V_25C", "cell": "mtdreg_x1", "rail": "Q", "path": "set", "margin_pct": margin}
    assert (not rail_study.verdict({"margins": [row], "releases": [], "retention": []}, 10.0)) == passes


@pytest.mark.parametrize("stated,least,stores,lost", [
    (100.0, 100.1, False, True), (100.0, 99.9, True, True), (100.0, 70.1, True, True), (100.0, 69.9, True, False),
    (-20.0, -25.9, True, True), (-20.0, -26.1, True, False), (2.0, -2.9, True, True), (2.0, -3.1, True, False)])
def test_release_judged_just_inside_and_past(stated, least, stores, lost):
    print(f"a stated release of {stated} ps against a least storing lead of {least} ps")
    assert rail_study.release_judged(stated, least) == (stores, lost)


def release_row(stated, least):
    return {"corner": "typ_1p20V_25C", "cell": "mtdreg_x1", "rail": "Q", "path": "set", "load_ff": 30, "release_ps": least,
            "liberty": {"interpolated_ps": stated}}


def test_a_release_below_the_least_lead_is_a_miss():
    misses = rail_study.verdict({"margins": [], "releases": [release_row(-15.9, 7.0), release_row(114.1, 103.9)], "retention": []}, 10.0)
    assert len(misses) == 1 and "below the least lead" in misses[0]


def test_the_characterised_lead_undoes_the_stated_margin():
    assert rail_study.characterised_ps(100.0) == pytest.approx(100.0 * math.sqrt(0.7))
    assert rail_study.characterised_ps(-100.0) == pytest.approx(-100.0 * math.sqrt(1.3))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [{"name": "a", "margin_pct": 40.0, "droop": 0.2}, {"name": "b", "margin_pct": 39.0, "droop": 0.3}][::order]
    print(f"picking the worst of {[row['name'] for row in rows]}")
    assert rail_study.worst(rows, "margin_pct")["name"] == "b"
    assert rail_study.worst(rows, "droop", greatest=True)["name"] == "b"


def test_worst_of_nothing_or_of_a_gap_fails():
    with pytest.raises(UmdrilError):
        rail_study.worst([], "margin_pct")
    with pytest.raises(UmdrilError):
        rail_study.worst([{"margin_pct": float("nan")}, {"margin_pct": 1.0}], "margin_pct")


@pytest.mark.parametrize("transient,agrees", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_fight_agreement_just_inside_and_past(transient, agrees):
    assert rail_study.fight_agrees(100.0, transient) == agrees


# Inputs

def test_a_missing_netlist_fails(tmp_path):
    print("running the operating points on a netlist that is not there")
    with pytest.raises(UmdrilError, match="no such netlist"):
        rail_study.operating_points("mtdreg_x1", tmp_path / "mtdreg_x1.spice", TYPICAL, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_a_netlist_without_the_inner_node_fails():
    with pytest.raises(UmdrilError, match="no inner net x"):
        rail_study.probe(CASES / "rail_study_no_inner.spice", "mtdreg_x1")


def test_the_command_fails_without_netlists_and_writes_no_results(tmp_path):
    out = tmp_path / "study"
    out.mkdir()
    (out / "results.json").write_text("{}\n")
    assert rail_study.main(["--out", str(out), "--netlists", str(tmp_path / "none")]) == 1
    assert not (out / "results.json").exists()


def test_more_than_three_processes_are_refused(tmp_path):
    with pytest.raises(UmdrilError, match="at most 3"):
        rail_study.study(tmp_path, {}, {}, workers=4)


@pytest.mark.parametrize("case,message", [("rail_study_short_log.txt", "no value for q_op1_0"),
                                          ("rail_study_failed_log.txt", "measure r0_reached failed")])
def test_a_garbled_ngspice_log_fails(tmp_path, monkeypatch, case, message):
    print(f"running the operating points with an ngspice that prints {case}")
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{CASES / case}'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    # The case netlist with its inner node named as the study expects
    netlist = tmp_path / "mtdreg_x1.spice"
    netlist.write_text((CASES / "rail_study_no_inner.spice").read_text().replace(" xi ", " x "))
    with pytest.raises(UmdrilError, match=message):
        rail_study.operating_points("mtdreg_x1", netlist, TYPICAL, tmp_path / "run")


# Liberty

@pytest.fixture(scope="module")
def case_cell():
    return rail_study.liberty_cell(CASES / "rail_study_cell.lib", "mtdreg_x1")


def test_leakage_of_a_state(case_cell):
    levels = {"D": 1, "KO": 1, "NKO": 0, "NSL": 1, "Q": 0, "S0": 1}
    assert rail_study.leakage_of(case_cell, levels, "case") == pytest.approx(100e-6)


@pytest.mark.parametrize("levels", [{"D": 0, "KO": 1, "NKO": 0, "NSL": 0, "Q": 1, "S0": 0},
                                    {"D": 1, "KO": 1, "NKO": 0, "NSL": 0, "Q": 1, "S0": 0}])
def test_leakage_of_a_state_listed_twice_or_never_fails(case_cell, levels):
    with pytest.raises(UmdrilError, match="leakage_power groups"):
        rail_study.leakage_of(case_cell, levels, "case")


def test_a_garbled_condition_fails():
    with pytest.raises(UmdrilError):
        rail_study.condition("D&&KO", "case")


def test_release_constraint_at_the_nearest_point_and_interpolated(case_cell):
    found = rail_study.release_constraint(case_cell, "set", "case")
    share = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    print(f"case release: {found}")
    assert found["nearest_ps"] == pytest.approx(10.0)
    assert found["nearest_at_ns"] == [0.0186, 0.0186]
    assert found["interpolated_ps"] == pytest.approx(10.0 + 10.0 * share + 20.0 * share)


def test_a_missing_release_table_fails(case_cell):
    with pytest.raises(UmdrilError, match="non_seq_setup_rising"):
        rail_study.release_constraint(case_cell, "reset", "case")


# A real run

def test_fight_at_the_operating_point_matches_a_transient(tmp_path):
    netlist = ROOT / "build" / "extracted" / "mtdreg_x1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: `make extract` writes it")
    print("operating points of mtdreg_x1 at the typical corner")
    points, trips = rail_study.operating_points("mtdreg_x1", netlist, TYPICAL, tmp_path / "points")
    cases = [("all-zero", (1,)), ("all-one", (0,))]
    print("the same fights by transient")
    currents = rail_study.transient_fight("mtdreg_x1", netlist, TYPICAL, tmp_path / "transient", cases)
    for (sleep, data), current in zip(cases, currents):
        point = next(each for each in points if each["sleep"] == sleep and each["data"] == list(data))
        print(f"{sleep} sleep, D = {data[0]}: {point['current_ua']:.3f} uA at the operating point, {current:.3f} uA by transient")
        assert point["fighting"] == [True]
        assert rail_study.fight_agrees(point["current_ua"], current)
        assert abs(current - point["current_ua"]) <= 0.05 * point["current_ua"]
    assert 0 < trips[0] < TYPICAL.vdd


# The Liberty's release at the reference transition, with Q at its max_capacitance. The S0 release stores
# too little between the 18.6 ps and 516 ps index points (doc/mtdreg.md), a listed miss in signoff/pending.
S0_BETWEEN_POINTS = pytest.mark.xfail(strict=True, reason="listed miss test:release_s0_between_index_points")


@pytest.mark.parametrize("cell,path,corner", [
    pytest.param("mtdreg_x1", "set", "typ_1p20V_25C", marks=S0_BETWEEN_POINTS),
    pytest.param("mtdreg_x1", "set", "slow_1p08V_125C", marks=S0_BETWEEN_POINTS),
    pytest.param("mtdreg2_x1", "set", "typ_1p20V_25C", marks=S0_BETWEEN_POINTS),
    pytest.param("mtdreg2_x1", "set", "slow_1p08V_125C", marks=S0_BETWEEN_POINTS),
    ("mtdreg_x1", "reset", "typ_1p20V_25C"),
    ("mtdreg2_x1", "reset", "slow_1p08V_125C"),
])
def test_release_stores_at_the_interpolated_liberty_value(cell, path, corner, tmp_path):
    at = spice.corner(corner)
    library = ROOT / "build" / "lib" / f"umdril_{corner}.lib"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    for needed in (library, netlist):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: run `make` first")
    where = f"{library.name} {cell}"
    group = rail_study.liberty_cell(library, cell)
    stated = rail_study.release_constraint(group, path, where)["interpolated_ps"]
    load = min(rail_study.max_capacitance_ff(group, cell, where))
    lanes = [rail_study.Lane(cell, rail, path, load) for rail in range(len(rail_study.CELLS[cell]))]
    print(f"{cell} {path} path at {corner}: KO {stated:.1f} ps behind the release at 96.6 ps, {load:g} fF on Q")
    stored = rail_study.release_step(lanes, [stated] * len(lanes), {cell: netlist}, at, tmp_path)
    print(f"stored on each rail: {stored}")
    assert all(stored)
