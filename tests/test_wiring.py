"""Wiring rule of the cell template"""

from pathlib import Path

import pytest

from umdril import UmdrilError, cell, lef, layout, rules, template

ROOT = Path(__file__).resolve().parents[1]
A_PIN = (2800, 1360, 3100, 1520)  # holds one crossing, at x = 2.94 um, y = 1.44 um


@pytest.fixture(scope="module")
def table():
    return rules.load(ROOT / "rules/sg13g2.toml")


@pytest.fixture
def th22(table):
    description = cell.load("th22_x1", ROOT / "cells")
    fingers = cell.expand(description, cell.read_sizing(description, None), table)
    return description, fingers


def drawn_with(*shapes, pins=None):
    """A cell that holds the given shapes and an A pin with one router crossing."""
    pins = pins or {"A": [A_PIN], "VSS": [(0, -220, 5280, 220)]}
    body = [layout.Shape("Metal1", net, box) for net, boxes in pins.items() for box in boxes]
    return layout.Drawn("probe", 5280, body + list(shapes), pins, [], [])


def lef_of(drawn):
    description = cell.Cell(name="probe", ports=["A", "VSS"], devices=[], groups={}, fingers={}, split_nets=set(),
                            columns=[], wires={}, bars=[], start={}, source=Path("cells/probe.py"))
    return lef.text(drawn, description, set())


def metal2(x0, x1, y0=500, y1=1500):
    return layout.Shape("Metal2", "Z", (x0, y0, x1, y1))


def test_th22_keeps_the_wiring_rule(th22, table):
    print("drawing th22_x1 and checking its wiring and LEF")
    description, fingers = th22
    drawn = layout.draw(description, fingers, table)
    assert not [shape for shape in drawn.shapes if shape.layer in ("Metal2", "Via1")]
    layout.check_wiring(drawn, lef_of(drawn), table)
    assert drawn.width <= 12 * template.SITE


def test_horizontal_metal2_fails(table):
    print("checking Metal2 direction: a square passes, 5 nm wider fails")
    square = drawn_with(metal2(3260, 3460, 500, 700))
    layout.check_wiring(square, lef_of(square), table)
    wide = drawn_with(metal2(3255, 3465, 500, 700))
    with pytest.raises(UmdrilError, match="horizontally"):
        layout.check_wiring(wide, lef_of(wide), table)


def test_metal2_off_its_track_fails(table):
    print("checking Metal2 on the 0.48 um tracks")
    on_track = drawn_with(metal2(3260, 3460))
    layout.check_wiring(on_track, lef_of(on_track), table)
    off_track = drawn_with(metal2(3265, 3465))
    with pytest.raises(UmdrilError, match="off the kit"):
        layout.check_wiring(off_track, lef_of(off_track), table)


@pytest.mark.parametrize("side", ["right", "left"])
def test_metal2_over_a_pin_column_fails(table, side):
    print(f"checking Metal2 on the {side} of the access column of pin A")
    # Clearance is M2.b plus half of M2.a (310 nm) from the column at x = 2940 nm
    centre = 3360 if side == "right" else 2400
    edge = 2940 + 310 if side == "right" else 2940 - 310
    half = abs(centre - edge)
    at_limit = drawn_with(metal2(centre - half, centre + half))
    layout.check_wiring(at_limit, lef_of(at_limit), table)
    past = drawn_with(metal2(centre - half - 5, centre + half + 5))
    with pytest.raises(UmdrilError, match="access column of pin A"):
        layout.check_wiring(past, lef_of(past), table)


def test_via1_with_no_obstruction_fails(table):
    print("checking that every Via1 is an obstruction in the LEF")
    via = layout.Shape("Via1", "Z", (1825, 1825, 2015, 2015))
    drawn = drawn_with(via)
    text = lef_of(drawn)
    assert "LAYER Via1 ;" in text
    layout.check_wiring(drawn, text, table)
    exact = text.replace("RECT 1.825 1.825 2.015 2.015 ;", "RECT 1.825 1.825 2.015 2.015 ;")
    layout.check_wiring(drawn, exact, table)
    short = text.replace("RECT 1.825 1.825 2.015 2.015 ;", "RECT 1.825 1.825 2.01 2.015 ;")
    with pytest.raises(UmdrilError, match="Via1 of Z .* not an obstruction"):
        layout.check_wiring(drawn, short, table)
    missing = text.replace("    LAYER Via1 ;\n      RECT 1.825 1.825 2.015 2.015 ;\n", "")
    with pytest.raises(UmdrilError, match="not an obstruction"):
        layout.check_wiring(drawn, missing, table)


def test_metal2_pin_and_garbled_lef_fail(table):
    print("reading a LEF with a Metal2 pin, a garbled line and no pin")
    drawn = drawn_with()
    text = lef_of(drawn)
    layout.check_wiring(drawn, text, table)
    metal2_pin = text.replace("  END A", "      LAYER Metal2 ;\n        RECT 2.8 1.3 3.1 1.6 ;\n  END A", 1)
    with pytest.raises(UmdrilError, match="Metal1 only"):
        layout.check_wiring(drawn, metal2_pin, table)
    with pytest.raises(UmdrilError, match="can't be read"):
        layout.check_wiring(drawn, text.replace("RECT 2.8 1.36", "RECT 2.8 x", 1), table)
    with pytest.raises(UmdrilError, match="no PIN"):
        layout.check_wiring(drawn, "MACRO probe\nEND probe\n", table)


def test_pin_needs_two_crossings():
    print("counting router crossings on a pin")
    one = layout.Drawn("probe", 5280, [], {"A": [A_PIN]}, [], [])
    with pytest.raises(UmdrilError, match="covers 1 router track crossing; it needs 2"):
        layout.check_access(one, ["A"])
    two = layout.Drawn("probe", 5280, [], {"A": [(2800, 1360, 3400, 1520)]}, [], [])
    layout.check_access(two, ["A"])
    edge = layout.Drawn("probe", 5280, [], {"A": [(2800, 1360, 3360, 1520)]}, [], [])
    with pytest.raises(UmdrilError, match="covers 1"):
        layout.check_access(edge, ["A"])


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_nets_keep_metal1_space(order):
    print(f"checking Metal1 space between nets, {order}")
    a = layout.Shape("Metal1", "A", (0, 0, 160, 1000))
    near = layout.Shape("Metal1", "B", (335, 0, 495, 1000))
    apart = layout.Shape("Metal1", "B", (340, 0, 500, 1000))
    pair = lambda other: [a, other] if order == "A first" else [other, a]
    layout.check_apart("probe", pair(apart), "Metal1", 180)
    with pytest.raises(UmdrilError, match="within 0.18 um"):
        layout.check_apart("probe", pair(near), "Metal1", 180)
    with pytest.raises(UmdrilError, match="touches"):
        layout.check_apart("probe", pair(layout.Shape("Metal1", "B", (100, 0, 260, 1000))), "Metal1", 180)


def test_balanced_stacks(th22):
    print("checking that each input sits next to Z in one finger of each stack")
    _, fingers = th22
    for group in ("MN_S1", "MP_S1"):
        next_to_z = sorted(finger.gate for finger in fingers if finger.name.startswith(group) and "Z" in (finger.drain, finger.source))
        assert next_to_z == ["A", "B"]
    for group in ("MN_S0", "MP_S0"):
        next_to_supply = sorted(finger.gate for finger in fingers if finger.name.startswith(group))
        assert next_to_supply == ["A", "B"]


def rewired(description, net, paths):
    wires = dict(description.wires)
    wires[net] = paths
    description.wires = wires
    return description


@pytest.mark.parametrize("net, paths, message", [
    ("A", [["c3>.G1", "c5<.G1"], ("Metal2", ["c3>.T1", "c5<.T1"])], "Metal2 of A runs horizontally"),
    ("A", [["c3>.G1", "c5<.G1", "c5<.G2"]], "meets [AB] on G2 at c5"),
    ("A", [["c3>.G1", "c5<.P1"]], "share neither an item nor a track"),
    ("A", [["c3>.G1", "c12.G1"]], "names no column c12"),
    ("A", [["c3>.G1", "c5<.Q7"]], "names no track"),
    ("A", [["c3>.G1", "r4>.G1"]], "side on a region"),
    ("A", [["c3>.G1", "c3<.T1"]], "two sides"),
    ("A", [["c3>.G1"]], "at least two points"),
    ("A", [["c3.G1", "c4.G1"]], "A is not joined: c5 apart"),
    ("A", [], "A is not joined"),
    ("Z", [["c0>.G1", "c0>.T2", "r7.T2"]], "region r3 .* has no contact"),
    ("VSS", [["r1.T1", "r1.VDD"]], "ends on the VDD rail"),
])
def test_bad_wiring_fails_before_drawing(th22, table, net, paths, message):
    print(f"drawing th22_x1 with {net} wired as {paths}")
    description, fingers = th22
    with pytest.raises(UmdrilError, match=message):
        layout.draw(rewired(description, net, paths), fingers, table)


def test_vertical_metal2_is_drawn_on_track(th22, table):
    print("drawing th22_x1 with a vertical Metal2 run on Z")
    description, fingers = th22
    z = description.wires["Z"] + [("Metal2", ["r7.T2", "r7.G1"])]
    drawn = layout.draw(rewired(description, "Z", z), fingers, table)
    metal2 = [shape.box for shape in drawn.shapes if shape.layer == "Metal2"]
    vias = [shape.box for shape in drawn.shapes if shape.layer == "Via1"]
    assert len(metal2) == 1 and len(vias) == 2
    assert (metal2[0][0] + metal2[0][2]) % (2 * template.METAL2_PITCH) == 0
    text = lef_of(drawn)
    assert "LAYER Via1 ;" in text and "LAYER Metal2 ;" in text
    layout.check_wiring(drawn, text, table)


def test_metal2_on_a_pin_column_is_refused(th22, table):
    print("drawing th22_x1 with a Metal2 run on A's own access column")
    description, fingers = th22
    drawn = layout.draw(rewired(description, "A", [["c3>.G1", "c5<.G1"], ("Metal2", ["r4.G1", "r4.G2"])]), fingers, table)
    with pytest.raises(UmdrilError, match="access column of pin A"):
        layout.check_wiring(drawn, lef_of(drawn), table)


def test_metal2_alone_does_not_join(th22, table):
    print("running A through Metal2 to a point that leaves its last gate apart")
    description, fingers = th22
    with pytest.raises(UmdrilError, match="A is not joined"):
        layout.draw(rewired(description, "A", [["c3>.G1", "c4.G1"], ("Metal2", ["c4.G1", "c4.P3"])]), fingers, table)
