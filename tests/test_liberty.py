"""Characteriser, Liberty writer and Verilog view tests"""

import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from umdril import UmdrilError, cell, characterise, liberty, spice, verilog
from umdril.logic import Function

ROOT = Path(__file__).resolve().parents[1]
SLEWS, LOADS = list(characterise.SLEWS), list(characterise.LOADS)


def grid(value):
    return [[value + 0.01 * row + 0.001 * column for column in range(len(LOADS))] for row in range(len(SLEWS))]


def arc(related, edge, side, delay):
    return {"related": related, "output": "Y", "edge": edge, "side": side, "state": [],
            "delay": grid(delay), "transition": grid(0.05), "energy": grid(0.002)}


@pytest.fixture
def th22():
    return cell.load("th22_x1", ROOT / "cells")


@pytest.fixture
def result():
    """A made-up characterisation of th22_x1, with values of the right kind."""
    hidden = {"rise": [0.001] * len(SLEWS), "fall": [0.001] * len(SLEWS)}
    return {"cell": "th22_x1", "corner": "typ_1p20V_25C", "slews": SLEWS, "loads": LOADS,
            "arcs": [arc("A", "rise", {"B": 1}, 0.1), arc("A", "fall", {"B": 0}, 0.12),
                     arc("B", "rise", {"A": 1}, 0.11), arc("B", "fall", {"A": 0}, 0.13)],
            "pins": {"A": {"capacitance": 0.007, "hidden": hidden}, "B": {"capacitance": 0.007, "hidden": hidden}},
            "leakage": [{"levels": {"A": 0, "B": 0, "Y": 0}, "pw": 190.0}, {"levels": {"A": 1, "B": 1, "Y": 1}, "pw": 110.0}]}


def write(result, th22):
    corner = spice.corner("typ_1p20V_25C")
    return liberty.library_text("umdril_test", corner, [result], {"th22_x1": th22}, {"th22_x1": 25.4016}, "tests")


def test_library_reads_back(result, th22):
    print("writing a library and reading it back")
    text = write(result, th22)
    library = liberty.read(text)
    group = library.first("cell", "th22_x1")
    assert group.attributes["area"] == "25.4016"
    assert group.first("statetable") is not None
    assert len(group.first("pin", "Y").all("timing")) == 2
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(150.0)


@pytest.mark.parametrize("damage", ["none", "text", "nan", "short_row", "negative_delay", "no_leakage", "no_pin", "no_capacitance"])
def test_missing_or_garbled_measurement_fails(result, th22, damage):
    print(f"writing a library whose measurement is damaged: {damage}")
    broken = copy.deepcopy(result)
    if damage == "none":
        broken["arcs"][0]["delay"][2][3] = None
    elif damage == "text":
        broken["arcs"][1]["transition"][0][0] = "0.1ns"
    elif damage == "nan":
        broken["arcs"][2]["energy"][1][1] = float("nan")
    elif damage == "short_row":
        broken["arcs"][3]["delay"][4] = broken["arcs"][3]["delay"][4][:-1]
    elif damage == "negative_delay":
        broken["arcs"][0]["delay"][0][0] = -0.01
    elif damage == "no_leakage":
        broken["leakage"] = []
    elif damage == "no_pin":
        del broken["pins"]["B"]
    elif damage == "no_capacitance":
        broken["pins"]["A"]["capacitance"] = None
    with pytest.raises(UmdrilError):
        write(broken, th22)


def test_failed_step_writes_nothing(tmp_path, monkeypatch):
    print("running the liberty step on an empty build folder")
    (tmp_path / "lef").mkdir()
    done = subprocess.run([sys.executable, "-m", "umdril", "liberty", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no LEF" in done.stderr
    assert not (tmp_path / "lib").exists()


def test_slowest_side_state_in_either_order():
    print("taking the slowest of two side states, given in both orders")
    slow, fast = {"delay": [[0.3, 0.1]]}, {"delay": [[0.2, 0.4]]}
    assert liberty.slowest([slow, fast], "delay", "test") == [[0.3, 0.4]]
    assert liberty.slowest([fast, slow], "delay", "test") == [[0.3, 0.4]]


def test_side_states_get_conditions():
    print("writing a multiplexer-like arc with two side states")
    function = Function(["A", "B", "S"], {"Y": "A*!S+B*S"})
    result = {"cell": "mux", "arcs": [arc("A", "rise", {"B": 0, "S": 0}, 0.1), arc("A", "rise", {"B": 1, "S": 0}, 0.2)]}
    blocks = liberty.timing_groups(result | {"slews": SLEWS, "loads": LOADS}, function, "Y", "A")
    assert len(blocks) == 3
    assert 'when : "!B&!S";' in blocks[1] and 'when : "B&!S";' in blocks[2]
    unconditional = liberty.read("library (x) {\n" + blocks[0].replace("timing ()", "cell (c) { pin (Y) { timing ()") + "} }\n}")
    table = unconditional.first("cell").first("pin").first("timing").first("cell_rise")
    assert liberty.lookup(table, SLEWS[0], LOADS[0], "test") == pytest.approx(0.2)


def test_lookup_at_and_between_grid_points(result, th22):
    print("looking up a delay table at and between its grid points")
    table = liberty.read(write(result, th22)).first("cell").first("pin", "Y").all("timing")[0].first("cell_rise")
    assert liberty.lookup(table, SLEWS[1], LOADS[1], "test") == pytest.approx(0.111)
    assert liberty.lookup(table, SLEWS[1], (LOADS[1] + LOADS[2]) / 2, "test") == pytest.approx(0.1115)
    with pytest.raises(UmdrilError, match="outside"):
        liberty.lookup(table, 3.0, LOADS[1], "test")


@pytest.mark.parametrize("text", ["library (x) {", "library (x) { a : 1 }", "library (x) { a : 1; } }", "cell x { }"])
def test_garbled_liberty_fails(text):
    print(f"reading garbled Liberty {text!r}")
    with pytest.raises(UmdrilError):
        liberty.read(text)


def test_lef_area():
    assert liberty.lef_area("MACRO x\n  SIZE 6.72 BY 3.78 ;\nEND x\n", "test") == pytest.approx(25.4016)
    with pytest.raises(UmdrilError, match="SIZE"):
        liberty.lef_area("MACRO x\nEND x\n", "test")


def test_specify_comes_from_the_reference_point(result, th22):
    print("writing path delays from the table at 96.6 ps and 10 fF")
    delays = verilog.path_delays(liberty.read(write(result, th22)), "th22_x1", "test")
    assert delays[("A", "Y")] == pytest.approx((0.111, 0.131))
    model = (ROOT / "models/th22_x1.v").read_text()
    text = verilog.view(model, "th22_x1", delays, "models/th22_x1.v", "lib/test.lib")
    assert "(A => Y) = (0.111, 0.131);" in text and "(B => Y) = (0.121, 0.141);" in text
    assert text.index("endspecify") < text.index("endmodule")


def test_specify_refuses_odd_models(result, th22):
    delays = verilog.path_delays(liberty.read(write(result, th22)), "th22_x1", "test")
    with pytest.raises(UmdrilError, match="endmodule"):
        verilog.view("module a; endmodule\nmodule b;\nendmodule\nendmodule\n", "a", delays, "m.v", "l.lib")
    with pytest.raises(UmdrilError, match="specify"):
        verilog.view("module a;\nspecify\nendspecify\nendmodule\n", "a", delays, "m.v", "l.lib")
    with pytest.raises(UmdrilError, match="no cell"):
        verilog.path_delays(liberty.read(write(result, th22)), "nokit_cell", "test")


def made_up_values(text, settled_volts):
    """Plausible values for every measure and print of a deck: outputs at the levels given, positive times."""
    found = {}
    for name in re.findall(r"^meas tran (\S+)", text, re.M):
        found[name] = {"e": -1e-14, "q": 7e-15, "d": 1e-10, "s": 5e-11}.get(name[0], None)
    for name in re.findall(r"^print (\S+)", text, re.M):
        found[name] = -1e-10 if "_i_" in name else None
    for name in [key for key, value in found.items() if value is None]:
        found[name] = settled_volts(name)
    return found


def test_collect_checks_every_event_settled(th22):
    print("collecting made-up figures, then with one output left unsettled")
    corner = spice.corner("typ_1p20V_25C")
    control, circuits, plan, states = characterise.deck(th22, "unused.spice", corner)
    text = control + "".join(circuits.values())

    # Levels that each event and state should end at
    levels = {}
    for row, groups in plan.items():
        for group in groups:
            for column in range(len(LOADS)):
                tag = characterise.node(group.pin, row, column)
                for number, event in enumerate(group.events):
                    levels[characterise.node("v", tag, number, "y")] = event.outputs_after[0] * corner.vdd
    for number, (vector, state) in enumerate(states):
        levels[characterise.name_of(f"v({characterise.node('n', characterise.node('leak', number), 'y')})")] = state * corner.vdd
    found = made_up_values(text, lambda name: levels[name])
    result = characterise.collect(th22, corner, plan, states, found)
    assert {(arc["related"], arc["edge"]) for arc in result["arcs"]} == {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}

    wrong = dict(found)
    key = next(name for name in levels if name.startswith("v_a_3"))
    wrong[key] = corner.vdd / 2
    with pytest.raises(UmdrilError, match="should be"):
        characterise.collect(th22, corner, plan, states, wrong)

    missing = dict(found)
    del missing[next(name for name in found if name.startswith("d_"))]
    with pytest.raises(UmdrilError, match="no value"):
        characterise.collect(th22, corner, plan, states, missing)


def test_missing_netlist_fails(th22, tmp_path):
    with pytest.raises(UmdrilError, match="no extracted netlist"):
        characterise.measure(th22, tmp_path / "nokit.spice", spice.corner("typ_1p20V_25C"), tmp_path)
