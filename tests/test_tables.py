"""Tables bench of mtdreg2_x1"""

import io
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import UmdrilError, cell, spice, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RELEASE_LIB = CASES / "tables_release.lib"
SCHEMATIC = ROOT / "build" / "cdl" / "mtdreg2_x1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "mtdreg2_x1.spice"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def function():
    return cell.load("mtdreg2_x1", ROOT / "cells").function


def ideal(plan, vdd=VDD):
    """The output measures of a plan as a register that meets every row would give them."""
    measures = tables.Measures()
    tables.output_measures(plan, measures)
    found = {}
    for name in measures.names:
        _, index, out = name.split("_")
        found[name] = plan.intervals[int(index)].outputs[out.upper()] * vdd
    return found


def settled_index(plan, levels):
    # find the first settled interval with these input levels
    for index, interval in enumerate(plan.intervals):
        if tables.settled(interval) and all(interval.levels[pin] == level for pin, level in levels.items()):
            return index
    raise AssertionError(f"no settled interval with {levels}")


# Judging made-up levels

def test_ideal_levels_meet_every_row(function):
    plan = tables.build(function)
    found = ideal(plan)
    t2, t4, details = tables.judge_rows(plan, found, VDD)
    print("\n".join(line for line in details if not line.startswith("  ")))
    assert (t2, t4) == (0, 0)
    assert tables.judge_spacer_hold(plan, found, VDD)[0] == 0
    assert tables.judge_release(plan, found, VDD)[0] == 0
    assert tables.worst_excursion(plan, found, VDD)[0] == 0


def test_row_level_just_inside_and_past(function):
    plan = tables.build(function)

    # a DATA interval with KO low: Table 2 DATA row and Table 4 valid DATA row
    index = settled_index(plan, {"S0": 0, "NSL": 1, "KO": 0})
    interval = plan.intervals[index]
    for out, level in interval.outputs.items():
        for share, failed in ((0.099, 0), (0.101, 1)):
            found = ideal(plan)
            found[f"lv_{index}_{out.lower()}"] = abs(level - share) * VDD
            t2, t4, _ = tables.judge_rows(plan, found, VDD)
            print(f"{out} at {level}, {share * 100:.1f}% off: Table 2 {t2}, Table 4 {t4} failed")
            assert (t2, t4) == (failed, failed)

    # an all-one sleep with KO high fails its rows of both tables, on either side of the rail
    index = settled_index(plan, {"S0": 0, "NSL": 0, "KO": 1})
    for value in (VDD * 0.899, VDD * 1.101):
        found = ideal(plan)
        found[f"lv_{index}_q1"] = value
        assert tables.judge_rows(plan, found, VDD)[:2] == (1, 1)


def test_spacer_hold_just_inside_and_past(function):
    plan = tables.build(function)
    checked = 0
    for entry in plan.cycles:
        if entry.spacer != 0:
            continue
        index = entry.spacer_move + 1
        out = next(out for out, level in plan.intervals[index].outputs.items() if level == 0)
        for name, value, failed in (("hi", 0.099, 0), ("hi", 0.101, 1), ("lo", -0.101, 1)):
            found = ideal(plan)
            found[f"{name}_{index}_{out.lower()}"] = value * VDD
            count, details = tables.judge_spacer_hold(plan, found, VDD)
            print(f"{name} at {value * 100:+.1f}%: {count} failed")
            assert count == failed
            checked += 1
    assert checked == 6


def test_release_just_inside_and_past(function):
    plan = tables.build(function)
    for entry in plan.cycles:
        index = tables.after_release(entry)
        for share, failed in ((0.099, 0), (0.101, 1)):
            found = ideal(plan)
            found[f"lv_{index}_{entry.rail.lower()}"] = abs(entry.captured - share) * VDD
            count, details = tables.judge_release(plan, found, VDD)
            print(f"{details[entry.number - 1]} ({share * 100:.1f}% off)")
            assert count == failed


def test_worst_excursion_in_both_orders(function):
    plan = tables.build(function)
    windows = [(index, out, level) for index, interval in enumerate(plan.intervals) for out, level in interval.outputs.items()
               if tables.hold_window(interval, out)]
    first, second = windows[3], windows[-2]
    for small, large in ((first, second), (second, first)):
        found = ideal(plan)
        for (index, out, level), share in ((small, 0.03), (large, 0.05)):
            name = "hi" if level == 0 else "lo"
            found[f"{name}_{index}_{out.lower()}"] = abs(level - share) * VDD
        pct, where = tables.worst_excursion(plan, found, VDD)
        print(f"{pct:.2f}%: {where}")
        assert pct == pytest.approx(5)
        assert where.startswith(f"{large[1]} at {large[2]} from {plan.intervals[large[0]].start:.2f}")


def test_droop_in_both_orders(function):
    plan = tables.build(function, hold=tables.HOLD_NS)
    windows = tables.droop_windows(plan)
    assert len(windows) == 4
    measures = tables.Measures()
    tables.droop_measures(plan, measures)
    for small, large in ((windows[0], windows[2]), (windows[2], windows[0])):
        found = {}
        for index, out, level, _ in windows:
            found[f"hi_droop_{index}_{out.lower()}"] = found[f"lo_droop_{index}_{out.lower()}"] = level * VDD
        for (index, out, level, _), share in ((small, 0.001), (large, 0.004)):
            found[f"{'hi' if level == 0 else 'lo'}_droop_{index}_{out.lower()}"] = abs(level - share) * VDD
        assert set(found) == set(measures.names)
        pct, details = tables.judge_droop(plan, found, VDD)
        print(f"{pct:.3f}%")
        assert pct == pytest.approx(0.4)


def test_missing_measure_fails(function):
    plan = tables.build(function)
    found = ideal(plan)
    name = next(name for name in found if name.startswith("lv_"))
    del found[name]
    with pytest.raises(UmdrilError) as caught:
        tables.judge_rows(plan, found, VDD)
    print(caught.value)
    found = ideal(plan)
    found[name] = math.nan
    with pytest.raises(UmdrilError):
        tables.judge_rows(plan, found, VDD)


def test_garbled_log_fails():
    logs = ["lv_2_q0 = 1.2\nlv_2_q1 = garbage\n",
            "lv_2_q0 = 1.2\nlv_2_q1 = 0.0\nError: no such vector q1_0\n",
            "meas tran lv_2_q1 find v(q1_0) at=3n failed!\nlv_2_q0 = 1.2\n"]
    for text in logs:
        with pytest.raises(UmdrilError) as caught:
            tables.read_values(text, ["lv_2_q0", "lv_2_q1"])
        print(f"rejected: {caught.value}")
    assert tables.read_values("lv_2_q0 = 1.2\nlv_2_q1 = 0\n", ["lv_2_q0", "lv_2_q1"]) == {"lv_2_q0": 1.2, "lv_2_q1": 0.0}


# Release races on made-up levels

def race_plan(function):
    """Both passes of the races, KO 0.05 ns after each release, with every edge 0.1 ns after its source starts."""
    plan = tables.build(function, passes=2, timing=lambda entry, each, start: (start + 0.05, start + 0.05),
                        response=tables.RACE_RESPONSE_NS)
    found = ideal(plan)
    measures = tables.Measures()
    tables.edge_measures(plan, measures, VDD)
    for name in measures.names:
        kind, index, pin = name.split("_")
        start = next(at for number, at, _ in tables.source_times(plan, pin.upper()) if number == int(index))
        found[name] = (start + 0.1) * 1e-9 if kind == "at" else 50e-12
    targets = {entry.number: (plan.cycles[(entry.number - 1) % 4], 50.0) for entry in plan.cycles}
    return plan, found, targets


def test_races_count_once_each(function):
    plan, found, targets = race_plan(function)
    top = tables.read_library(RELEASE_LIB)
    releases = {spacer: tables.release_table(top, RELEASE_LIB, spacer) for spacer in tables.RELEASES}

    # the moved pass must lose each value: a stored value there is a failed race
    for entry in plan.cycles[4:]:
        found[f"lv_{tables.after_release(entry)}_{entry.rail.lower()}"] = (1 - entry.captured) * VDD
    count, details = tables.judge_races(plan, found, targets, releases, VDD)
    print("\n".join(details))
    assert count == 0

    # a race lost at the stated lead and kept when moved counts once; another race adds one
    first, moved, other = plan.cycles[0], plan.cycles[4], plan.cycles[5]
    found[f"lv_{tables.after_release(first)}_{first.rail.lower()}"] = (1 - first.captured) * VDD
    assert tables.judge_races(plan, found, targets, releases, VDD)[0] == 1
    found[f"lv_{tables.after_release(moved)}_{moved.rail.lower()}"] = moved.captured * VDD
    assert tables.judge_races(plan, found, targets, releases, VDD)[0] == 1
    found[f"lv_{tables.after_release(other)}_{other.rail.lower()}"] = other.captured * VDD
    assert tables.judge_races(plan, found, targets, releases, VDD)[0] == 2


def test_moved_lead():
    cases = {100.0: 70.0, -75.0: -97.5, 10.0: 5.0, -4.0: -9.0, 0.0: -5.0}
    for value, moved in cases.items():
        print(f"{value:+.1f} ps moves to {tables.moved_lead(value):+.2f} ps")
        assert tables.moved_lead(value) == pytest.approx(moved)


# Liberty

def test_release_lookup_follows_the_template(tmp_path):
    top = tables.read_library(RELEASE_LIB)
    assert tables.release_table(top, RELEASE_LIB, 0).value(0.06, 0.01) == pytest.approx(-0.035)
    assert tables.release_table(top, RELEASE_LIB, 1).value(0.01, 0.06) == pytest.approx(0.11)

    # the same values with the index variables swapped are read across the other way
    text = RELEASE_LIB.read_text().replace("variable_1 : constrained_pin_transition", "variable_x : related")
    text = text.replace("variable_2 : related_pin_transition", "variable_2 : constrained_pin_transition")
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace("variable_x : related", "variable_1 : related_pin_transition"))
    swapped = tables.release_table(tables.read_library(path), path, 0)
    print(f"swapped index: {swapped.value(0.06, 0.01):.4f} ns")
    assert swapped.value(0.06, 0.01) == pytest.approx(-0.05)


def test_liberty_without_release_fails(tmp_path):
    text = RELEASE_LIB.read_text()
    cases = {
        "no_timing.lib": re.sub(r"timing \(\) \{.*?\n      \}\n", "", text, flags=re.S),
        "no_table.lib": text.replace("rise_constraint", "fall_constraint"),
        "wrong_related.lib": text.replace('related_pin : "KO"', 'related_pin : "NKO"'),
        "no_template.lib": text.replace("lu_table_template (constraint_template_2x2)", "lu_table_template (other_2x2)"),
    }
    for name, changed in cases.items():
        assert changed != text
        path = tmp_path / name
        path.write_text(changed)
        top = tables.read_library(path)
        with pytest.raises(UmdrilError) as caught:
            for spacer in tables.RELEASES:
                tables.release_table(top, path, spacer)
        print(f"{name}: {caught.value}")
        assert "mtdreg2_x1" in str(caught.value)


def test_register_load_in_both_orders(tmp_path):
    text = RELEASE_LIB.read_text()
    for lesser in ("Q0", "Q1"):
        changed = text.replace(f"pin ({lesser}) {{\n      direction : output;\n      max_capacitance : 0.03;",
                               f"pin ({lesser}) {{\n      direction : output;\n      max_capacitance : 0.02;")
        path = tmp_path / f"{lesser}.lib"
        path.write_text(changed)
        loads = tables.max_capacitance(tables.read_library(path), path)
        print(loads)
        assert loads[lesser] == pytest.approx(20) and tables.register_load(loads) == pytest.approx(20)
    path = tmp_path / "no_max.lib"
    path.write_text(text.replace("      max_capacitance : 0.03;\n", "", 1))
    with pytest.raises(UmdrilError):
        tables.max_capacitance(tables.read_library(path), path)


# Failing inputs of a whole run, each before any simulation

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UmdrilError) as caught:
        tables.run(tmp_path / "none.spice", tmp_path / "run", CORNERS[0])
    print(caught.value)
    assert "none.spice" in str(caught.value)


def test_missing_liberty(tmp_path):
    # A corner with no Liberty file yet leaves constraint_failed out, with the file named
    tables_found, unmeasured = tables.corner_tables("nokit_corner", tables.LIBRARIES)
    print(unmeasured)
    assert tables_found == {} and "umdril_nokit_corner.lib" in unmeasured["constraint_failed"]

    # The typical Liberty, which states the load, must be there
    with pytest.raises(UmdrilError) as caught:
        tables.run(EXTRACTED, tmp_path / "folder", CORNERS[0], libraries=tmp_path / "none")
    print(caught.value)
    assert "umdril_typ_1p20V_25C.lib" in str(caught.value)


def test_unmeasured_figure_is_left_out_only_with_a_reason():
    figures = {name: 0 for name in tables.FIGURES if name != "constraint_failed"}
    stream = io.StringIO()
    tables.print_figures(figures, stream, {"constraint_failed": "no Liberty at nokit_corner"})
    printed = [line.split(" = ")[0] for line in stream.getvalue().splitlines()]
    print(printed)
    assert printed == [name for name in tables.FIGURES if name != "constraint_failed"]
    with pytest.raises(UmdrilError, match="neither measured nor given a reason"):
        tables.print_figures(figures, io.StringIO())


def test_liberty_without_release_stops_the_run(tmp_path):
    libraries = tmp_path / "lib"
    libraries.mkdir()
    text = re.sub(r"timing \(\) \{.*?\n      \}\n", "", RELEASE_LIB.read_text(), flags=re.S)
    (libraries / "umdril_typ_1p20V_25C.lib").write_text(text)
    with pytest.raises(UmdrilError) as caught:
        tables.run(EXTRACTED, tmp_path / "run", CORNERS[0], libraries=libraries)
    print(caught.value)
    assert "no release constraint" in str(caught.value)


def test_command_outside_signoff_needs_its_arguments(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for arguments in ([], ["--corner", CORNERS[0]]):
        done = subprocess.run([sys.executable, "-m", "umdril.tables", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
        print(done.stderr.strip())
        assert done.returncode != 0 and done.stdout == ""


def test_schematic_devices_become_subcircuit_calls(tmp_path):
    converted = tables.runnable(SCHEMATIC, tmp_path)
    text = converted.read_text()
    assert converted != SCHEMATIC
    assert not re.search(r"(?m)^M", text) and len(re.findall(r"(?m)^XM\S+ .* sg13_lv_[np]mos ", text)) == 40
    assert tables.runnable(EXTRACTED, tmp_path) == EXTRACTED


def test_figures_refuse_a_value_that_is_no_number():
    figures = {name: 0 for name in tables.FIGURES}
    figures["glitch_pct"] = math.nan
    with pytest.raises(UmdrilError):
        tables.print_figures(figures)


# Whole runs, the two corners side by side

def read_figures(text):
    """{figure: value} of a run's standard output, which must hold each figure once and nothing else."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    assert list(found) == list(tables.FIGURES)
    assert all(math.isfinite(value) for value in found.values())
    return found


def bench(command, environment):
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    return done, time.monotonic() - started


def side_by_side(jobs):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {label: pool.submit(bench, command, environment) for label, command, environment in jobs}
        return {label: future.result() for label, future in futures.items()}


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    # The first corner runs from the command line, the second as signoff runs it, from its variables. signoff's
    # spec check runs the bench on the extracted netlist at every corner.
    folder = tmp_path_factory.mktemp("tables_schematic")
    print(f"\nrunning the tables bench on {SCHEMATIC.relative_to(ROOT)} at {', '.join(CORNERS)}")
    first, second = CORNERS
    jobs = [(first, [sys.executable, "-m", "umdril.tables", "--netlist", str(SCHEMATIC), "--corner", first, "--folder", str(folder / first)],
             dict(os.environ))]
    at = spice.corner(second)
    (folder / second).mkdir()
    header = folder / second / "header.spice"
    header.write_text(spice.header(at))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(SCHEMATIC), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder / second),
                       SIGNOFF_CORNER=second, SIGNOFF_VDD=f"{at.vdd:g}", SIGNOFF_TEMP=f"{at.temp:g}", SIGNOFF_SEED="1")
    jobs.append((second, [sys.executable, "-m", "umdril.tables"], environment))
    return side_by_side(jobs)


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_reproduces_every_row(schematic_runs, corner):
    done, seconds = schematic_runs[corner]
    print(f"{corner}: {seconds:.1f} s, exit {done.returncode}")
    print(done.stderr[-3000:])
    assert done.returncode == 0
    figures = read_figures(done.stdout)
    print("\n".join(f"{name} = {value:g}" for name, value in figures.items()))
    assert all(figures[name] == 0 for name in ("t2_failed", "t4_failed", "spacer_hold_failed", "release_failed"))
    assert figures["glitch_pct"] < 10 and figures["hold_droop_pct"] < 10
    print(f"constraint_failed on the schematic at {corner}: {figures['constraint_failed']:g}")
