"""Characteriser, Liberty writer and Verilog view tests"""

import copy
import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umdril import UmdrilError, cell, characterise, constraints, liberty, spice, verilog
from umdril.logic import Function

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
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
        levels[characterise.name_of(f"v({characterise.node('n', characterise.node('leak', number), 'y')})")] = state[0] * corner.vdd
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


# Registers

REGISTER_LOADS = list(characterise.REGISTER_LOADS)


def register_result(description, corner="typ_1p20V_25C"):
    """A made-up characterisation of a register, with an arc for each of its function's edges and every constraint."""
    function = description.function
    arcs = {}
    for found in function.arcs():
        side = found.side(function.inputs, function.complements)
        side = {pin: level for pin, level in side.items() if pin in function.support(found.output)}
        key = (found.related, found.output, found.edge, tuple(sorted(side.items())))
        delay = [[0.1 + 0.01 * row + 0.5 * load for load in REGISTER_LOADS] for row in range(len(SLEWS))]
        arcs[key] = {"related": found.related, "output": found.output, "edge": "rise" if found.edge else "fall", "side": side,
                     "state": list(found.before[len(function.inputs):]), "delay": delay,
                     "transition": [[0.05 + load for load in REGISTER_LOADS] for _ in SLEWS], "energy": [[0.002] * len(REGISTER_LOADS) for _ in SLEWS]}
    hidden = {"rise": [0.001] * len(SLEWS), "fall": [0.001] * len(SLEWS)}
    pins = {pin: {"capacitance": 0.002, "hidden": {} if pin in function.complements else hidden} for pin in function.inputs}
    entries = [{"type": each.type, "pin": each.pin, "related": each.related, "edge": each.edge, "load": 0.001,
                "index": list(constraints.INDEX), "values": [[(0.05 + 0.1 * row - 0.02 * column) * (-1 if each.kind == "hold" else 1)
                                                              for column in range(4)] for row in range(4)]}
               for each in constraints.listed(description.constraints)]
    leakage = [{"levels": dict(zip(function.inputs, vector)) | dict(zip(function.outputs, function.settle(vector, state)[1])), "pw": 100.0}
               for vector, state in function.states()]
    return {"cell": description.name, "corner": corner, "slews": SLEWS, "loads": REGISTER_LOADS, "arcs": list(arcs.values()),
            "pins": pins, "leakage": leakage, "constraints": entries}


@pytest.fixture(scope="module")
def registers():
    return {"mtdreg_x1": cell.load("mtdreg_x1", ROOT / "cells"), "mtdreg2_x1": cell.load("mtdreg2_x1", ROOT / "cells")}


def register_library(registers, th22, result):
    descriptions = registers | {"th22_x1": th22}
    results = [register_result(registers["mtdreg2_x1"]), register_result(registers["mtdreg_x1"]), result]
    areas = {"mtdreg2_x1": 50.8, "mtdreg_x1": 25.4, "th22_x1": 19.9584}
    return liberty.library_text("umdril_test", spice.corner("typ_1p20V_25C"), results, descriptions, areas, "tests")


def timing_of(pin, related, kind=None):
    return [group for group in pin.all("timing") if group.attributes.get("related_pin") == related
            and (kind is None or group.attributes.get("timing_type") == kind)]


def test_register_library_reads_back(registers, th22, result):
    print("writing the registers beside th22_x1 and reading them back")
    library = liberty.read(register_library(registers, th22, result))
    templates = {group.names[0]: group for group in library.groups if group.kind.endswith("template")}
    assert {"delay_template_7x4", "delay_template_7x8", "power_template_7x4", "constraint_template_4x4"} <= set(templates)
    assert templates["constraint_template_4x4"].attributes["variable_1"] == "constrained_pin_transition"
    assert liberty.numbers(templates["delay_template_7x4"].attributes["index_2"], "test") == REGISTER_LOADS

    bit = library.first("cell", "mtdreg2_x1")
    table = bit.first("statetable")
    assert table.names == ["D0 D1 KO S0 NSL", "IQ0 IQ1"]
    assert len(table.attributes["table"].split(",")) == 11
    q0 = bit.first("pin", "Q0")
    assert q0.attributes["max_capacitance"] == "0.03"
    assert q0.attributes["function"] == "!S0 & (!NSL | IQ0)"
    (ko,) = timing_of(q0, "KO")
    assert ko.attributes["timing_type"] == "rising_edge" and ko.attributes["timing_sense"] == "non_unate"
    assert {kind.kind for kind in ko.groups} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert timing_of(q0, "D0")[0].attributes["timing_type"] == "combinational"
    assert not timing_of(q0, "D1") and not timing_of(q0, "NKO")
    assert all(group.attributes["timing_type"] == "combinational" for related in ("S0", "NSL") for group in timing_of(q0, related))


def test_constraint_group_reads_back(registers, th22, result):
    print("reading back the constraint groups of mtdreg_x1")
    rail = liberty.read(register_library(registers, th22, result)).first("cell", "mtdreg_x1")
    made = register_result(registers["mtdreg_x1"])["constraints"]
    data = rail.first("pin", "D")
    for kind in ("setup_falling", "hold_falling"):
        (group,) = timing_of(data, "KO", kind)
        for edge in ("rise", "fall"):
            table = group.first(f"{edge}_constraint", "constraint_template_4x4")
            expected = next(entry for entry in made if (entry["type"], entry["edge"]) == (kind, edge))["values"]
            assert liberty.numbers(table.attributes["values"], "test") == pytest.approx([value for row in expected for value in row])
            assert liberty.numbers(table.attributes["index_1"], "test") == list(constraints.INDEX)
    (release,) = timing_of(rail.first("pin", "S0"), "KO", "non_seq_setup_falling")
    assert release.first("fall_constraint") and not release.first("rise_constraint")
    (release,) = timing_of(rail.first("pin", "NSL"), "NKO", "non_seq_setup_rising")
    assert release.first("rise_constraint") and not release.first("fall_constraint")
    assert not rail.first("pin", "NKO").all("timing") and not rail.first("pin", "NKO").all("internal_power")


def test_register_library_passes_sta_and_yosys(registers, th22, result, tmp_path):
    print("reading the library with OpenSTA and Yosys")
    path = tmp_path / "umdril_test.lib"
    path.write_text(register_library(registers, th22, result))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells: [llength [get_lib_cells umdril_test/*]]\"\n")
    for command in (["sta", "-no_splash", "-exit", str(script)], ["yosys", "-p", f"read_liberty -lib {path}"]):
        if not shutil.which(command[0]):
            pytest.fail(f"{command[0]} is not on PATH")
        done = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
        output = done.stdout + done.stderr
        print(output[-500:])
        assert done.returncode == 0, output
        assert not re.search(r"warning|error", output, re.I), output
    assert "cells: 3" in subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True).stdout


@pytest.mark.parametrize("damage", ["no_values", "short_row", "text", "unknown_type", "twice"])
def test_garbled_constraint_fails(registers, th22, result, damage):
    print(f"writing a register whose constraint is damaged: {damage}")
    broken = register_result(registers["mtdreg_x1"])
    entry = broken["constraints"][0]
    if damage == "no_values":
        del entry["values"]
    elif damage == "short_row":
        entry["values"][2] = entry["values"][2][:3]
    elif damage == "text":
        entry["values"][1][1] = "fast"
    elif damage == "unknown_type":
        entry["type"] = "setup_sideways"
    elif damage == "twice":
        broken["constraints"].append(dict(entry))
    with pytest.raises(UmdrilError):
        liberty.cell_text(broken, registers["mtdreg_x1"], 25.4)


def test_register_specify_block(registers, th22, result):
    print("writing the register's Verilog timing from its Liberty")
    library = liberty.read(register_library(registers, th22, result))
    delays = verilog.path_delays(library, "mtdreg_x1", "test")
    assert set(delays) == {("D", "Q"), ("KO", "Q"), ("S0", "Q"), ("NSL", "Q")}
    checks = verilog.timing_checks(library, "mtdreg_x1", "test")
    assert set(checks) == {("D", "posedge", "KO", "negedge"), ("D", "negedge", "KO", "negedge")}
    setup, hold = checks["D", "posedge", "KO", "negedge"]
    made = {(entry["type"], entry["edge"]): entry["values"] for entry in register_result(registers["mtdreg_x1"])["constraints"]}
    for value, kind in ((setup, "setup_falling"), (hold, "hold_falling")):
        table = [number for row in made[kind, "rise"] for number in row]
        assert min(table) <= value <= max(table)
    text = verilog.view((ROOT / "models/mtdreg_x1.v").read_text(), "mtdreg_x1", delays, "models/mtdreg_x1.v", "lib/test.lib", checks)
    assert f"$setuphold(negedge KO, posedge D, {setup:.3f}, {hold:.3f});" in text
    assert "(KO => Q) = (" in text


# th22_x1 as first characterised

def normalised_deck(description, corner):
    control, circuits, _, _ = characterise.deck(description, ROOT / "NETLIST", corner)
    texts = [(f"th22_x1_{corner.name}.sp", control)] + sorted(circuits.items())
    digest = hashlib.sha256()
    for name, text in texts:
        text = text.replace(str((ROOT / "NETLIST").resolve()), "NETLIST").replace(str(spice.pdk_root()), "PDK_ROOT")
        digest.update(f"{name}\n{text}".encode())
    return digest.hexdigest()


def test_th22_decks_unchanged(th22):
    print("comparing the decks of th22_x1 with those of its committed Liberty")
    expected = json.loads((CASES / "th22_x1_decks.json").read_text())
    for corner in spice.liberty_corners():
        assert normalised_deck(th22, corner) == expected[corner.name], corner.name


def test_th22_liberty_unchanged(th22):
    print("turning th22_x1's ngspice values into Liberty again")
    corner = spice.corner("typ_1p20V_25C")
    _, _, plan, states = characterise.deck(th22, "unused.spice", corner)
    found = json.loads((CASES / "th22_x1_typ_1p20V_25C.values.json").read_text())
    result = characterise.collect(th22, corner, plan, states, found)
    expected = (CASES / "th22_x1_typ_1p20V_25C.lib").read_text()
    text = liberty.library_text("umdril_typ_1p20V_25C", corner, [result], {"th22_x1": th22}, {"th22_x1": 19.9584}, "python3 -m umdril liberty")
    assert text == expected


def test_register_deck_drives_the_complement(registers):
    print("writing the register's deck and checking that NKO follows KO")
    rail = registers["mtdreg_x1"]
    corner = spice.corner("typ_1p20V_25C")
    control, circuits, plan, states = characterise.deck(rail, "unused.spice", corner)
    assert {group.pin for groups in plan.values() for group in groups} == {"D", "KO", "S0", "NSL"}
    text = "".join(circuits.values())
    for tag in re.findall(r"^vin_(\S+)_ko \S+ 0 pwl", text, re.M):
        ko = re.search(rf"^vin_{tag}_ko \S+ 0 pwl\((.*)\)$", text, re.M)[1].split()
        nko = re.search(rf"^vin_{tag}_nko \S+ 0 pwl\((.*)\)$", text, re.M)[1].split()
        assert ko[0::2] == nko[0::2]
        assert all(float(a) + float(b) == pytest.approx(corner.vdd) for a, b in zip(ko[1::2], nko[1::2]))

    # Every load of a table runs in one circuit, and only the lightest walks the edges that move no output
    for groups in plan.values():
        for group in groups:
            loads = [load for _, load in group.columns]
            assert loads == list(characterise.REGISTER_LOADS) if any(event.table and event.outputs_before != event.outputs_after
                                                                      for event in group.events) else loads == [0.001]
            assert len({group.circuit for group in groups}) == len(groups)


def test_register_collect(registers):
    print("collecting made-up figures of mtdreg_x1")
    rail = registers["mtdreg_x1"]
    corner = spice.corner("typ_1p20V_25C")
    control, circuits, plan, states = characterise.deck(rail, "unused.spice", corner)
    levels = {}
    for row, groups in plan.items():
        for group in groups:
            for column, _ in group.columns:
                tag = characterise.node(group.tag, row, column)
                for number, event in enumerate(group.events):
                    levels[characterise.node("v", tag, number, "q")] = event.outputs_after[0] * corner.vdd
    for number, (vector, state) in enumerate(states):
        levels[characterise.name_of(f"v({characterise.node('n', characterise.node('leak', number), 'q')})")] = rail.function.settle(vector, state)[1][0] * corner.vdd
    text = control + "".join(circuits.values())
    result = characterise.collect(rail, corner, plan, states, made_up_values(text, lambda name: levels[name]))
    assert result["loads"] == list(characterise.REGISTER_LOADS)
    assert result["pins"]["NKO"]["capacitance"] > 0 and result["pins"]["NKO"]["hidden"] == {}
    assert all(arc["related"] != "NKO" and "NKO" not in arc["side"] for arc in result["arcs"])
    assert {(arc["related"], arc["edge"]) for arc in result["arcs"]} == {(pin, edge) for pin in ("D", "KO", "S0", "NSL") for edge in ("rise", "fall")}
    assert all(value is not None for arc in result["arcs"] for row in arc["delay"] for value in row)


def test_sta_times_the_release_against_ko(registers, th22, result, tmp_path):
    print("timing the release of one mtdreg_x1 in OpenSTA")
    library = tmp_path / "umdril_test.lib"
    library.write_text(register_library(registers, th22, result))
    (tmp_path / "stage.v").write_text("module stage (d, ko, nko, s0, nsl, q);\n  input d, ko, nko, s0, nsl;\n  output q;\n"
                                      "  mtdreg_x1 r (.D(d), .KO(ko), .NKO(nko), .S0(s0), .NSL(nsl), .Q(q));\nendmodule\n")
    script = tmp_path / "release.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'stage.v'}\nlink_design stage\n"
                      "create_clock -name ko -period 10 -waveform {0 5} [get_ports ko]\n"
                      "create_clock -name nko -period 10 -waveform {5 10} [get_ports nko]\n"
                      "set_input_delay 1 -clock ko [get_ports {s0 nsl d}]\n"
                      "report_checks -to r/S0 -format full\nreport_checks -to r/NSL -format full\n")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    reports = done.stdout.split("Startpoint:")[1:]
    assert len(reports) == 2, done.stdout + done.stderr
    assert "v r/S0 (mtdreg_x1)" in reports[0] and "v r/KO (mtdreg_x1)" in reports[0]
    assert "^ r/NSL (mtdreg_x1)" in reports[1] and "^ r/NKO (mtdreg_x1)" in reports[1]
    assert all("library non-sequential setup time" in report for report in reports)


def test_liberty_corners_follow_the_configuration(tmp_path):
    print("reading the corners that have a lib, from made-up configurations")
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 1.2\ntemp = 25\n\n'
                              for name, process in (("typ", "tt"), ("slow", "ss"), ("fast", "ff"))))
    config = tmp_path / "config.toml"

    # Each order of the configuration gives the specification's order
    for order in (("slow", "typ"), ("typ", "slow")):
        config.write_text("".join(f'[[corner]]\nname = "{name}"\nlib = ["{name}.lib"]\n\n' for name in order) + '[[corner]]\nname = "fast"\n')
        assert [corner.name for corner in spice.liberty_corners(config, limits)] == ["typ", "slow"]

    for text, message in (('[[corner]]\nname = "nokit_corner"\nlib = ["x.lib"]\n', "does not name"),
                          ('[[corner]]\nname = "fast"\n', "no \\[\\[corner\\]\\] with a lib"),
                          ("[[corner]\n", "not valid TOML")):
        config.write_text(text)
        with pytest.raises(UmdrilError, match=message):
            spice.liberty_corners(config, limits)
    with pytest.raises(UmdrilError, match="no sign-off configuration"):
        spice.liberty_corners(tmp_path / "none.toml", limits)
