"""Cell function model tests"""

import itertools
from pathlib import Path

import pytest

from umdril import UmdrilError, cell
from umdril.logic import Expression, Function, StateTable

ROOT = Path(__file__).resolve().parents[1]
C_ELEMENT = ("A B", "IQ", ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"])


def test_expressions():
    print("evaluating Liberty expressions")
    cases = {"A*B": [0, 0, 0, 1], "A+B": [0, 1, 1, 1], "A^B": [0, 1, 1, 0], "!A": [1, 1, 0, 0],
             "A'": [1, 1, 0, 0], "A B": [0, 0, 0, 1], "!(A&B)": [1, 1, 1, 0], "(A|B)&!B": [0, 0, 1, 0]}
    for text, expected in cases.items():
        expression = Expression(text)
        assert [expression({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == expected, text


@pytest.mark.parametrize("text", ["", "A*", "(A+B", "A+B)", "A % B", "A + + B"])
def test_garbled_expression_fails(text):
    print(f"reading the garbled function {text!r}")
    with pytest.raises(UmdrilError):
        Expression(text)


def test_expression_needs_every_level():
    with pytest.raises(UmdrilError, match="no level for B"):
        Expression("A*B")({"A": 1})


def test_c_element_states_and_arcs():
    print("walking the C-element's states")
    function = Function(["A", "B"], {"Y": "IQ"}, C_ELEMENT)
    assert len(function.states()) == 6
    assert len(function.rows()) == 6
    arcs = {(arc.related, arc.edge, arc.before) for arc in function.arcs()}
    assert arcs == {("A", 1, (0, 1, 0)), ("B", 1, (1, 0, 0)), ("A", 0, (1, 0, 1)), ("B", 0, (0, 1, 1))}
    assert function.unateness("A", "Y") == "positive_unate"
    assert function.path(((0, 1), (1,))) == [(0, 0), (1, 0), (1, 1), (0, 1)]


def test_unateness_of_each_kind():
    print("reading senses from the arcs")
    assert Function(["A", "B"], {"Y": "!(A*B)"}).unateness("A", "Y") == "negative_unate"
    assert Function(["A", "B"], {"Y": "A^B"}).unateness("A", "Y") == "non_unate"


@pytest.mark.parametrize("rows", [["H H : H"], ["H H X : - : H"], ["H H : - : Q"], ["H : - : H"]])
def test_garbled_statetable_fails(rows):
    print(f"reading the garbled statetable {rows}")
    with pytest.raises(UmdrilError):
        StateTable("A B", "IQ", rows)


def test_function_must_name_inputs():
    with pytest.raises(UmdrilError, match="no input"):
        Function(["A"], {"Y": "A*C"})


def test_th22_description_has_its_function():
    description = cell.load("th22_x1")
    assert description.inputs == ["A", "B"] and description.outputs == ["Y"]
    assert description.function.stateful


# Register rail

@pytest.fixture(scope="module")
def rail():
    return cell.load("mtdreg_x1", ROOT / "cells").function


@pytest.fixture(scope="module")
def bit():
    return cell.load("mtdreg2_x1", ROOT / "cells").function


def legal(function, vector):
    levels = dict(zip(function.inputs, vector))
    return levels["NKO"] != levels["KO"] and not (levels["S0"] and not levels["NSL"])


def test_rail_visits_only_legal_vectors(rail, bit):
    print("walking both registers and checking every vector they visit")
    for function in (rail, bit):
        states = function.states()
        assert states and all(legal(function, vector) for vector, _ in states)
        for vector, _ in states:
            assert all(legal(function, step) for step in function.path((vector, function.settle(vector, _)[0])))
        for arc in function.arcs():
            assert legal(function, arc.before[:len(function.inputs)]) and legal(function, arc.after[:len(function.inputs)])
        assert all(legal(function, vector) for vector, _, _ in function.rows())
    assert len(rail.states()) == 14


def test_every_legal_vector_is_reached(rail):
    print("reaching every legal input vector of the rail")
    reached = {vector for vector, _ in rail.states()}
    every = {vector for vector in itertools.product((0, 1), repeat=len(rail.inputs)) if legal(rail, vector)}
    assert reached == every


def test_complement_moves_with_its_pin(rail):
    print("flipping KO, and refusing to flip NKO alone")
    assert rail.edges("NKO") == []
    assert all(arc.related != "NKO" for arc in rail.arcs())
    start = rail.start()
    assert dict(zip(rail.inputs, start[0])) == {"D": 0, "KO": 0, "NKO": 1, "S0": 0, "NSL": 0}
    moved = rail.flip(start[0], "KO")
    assert dict(zip(rail.inputs, moved))["NKO"] == 0
    assert rail.settle((0, 1, 1, 0, 1)) == (None, None)


def rail_row(function, levels, state):
    vector = tuple(levels[pin] for pin in function.inputs)
    return function.settle(vector, (state,))


@pytest.mark.parametrize("data", [0, 1])
def test_rail_rows(rail, data):
    print(f"checking the rail's rows with D = {data}")
    awake, ko = {"S0": 0, "NSL": 1}, {"KO": 1, "NKO": 0}
    assert rail_row(rail, {"D": data, **ko, "S0": 1, "NSL": 1}, 1 - data) == ((data,), (0,))
    assert rail_row(rail, {"D": data, **ko, "S0": 0, "NSL": 0}, 1 - data) == ((data,), (1,))
    assert rail_row(rail, {"D": data, **ko, **awake}, 1 - data) == ((data,), (data,))
    assert rail_row(rail, {"D": 1 - data, "KO": 0, "NKO": 1, **awake}, data) == ((data,), (data,))


@pytest.mark.parametrize("stored", [0, 1])
def test_ko_low_sleep_rows_lose_the_value(rail, stored):
    print(f"asserting each sleep with KO low over a stored {stored}")
    held = {"D": 1 - stored, "KO": 0, "NKO": 1}
    assert rail_row(rail, {**held, "S0": 1, "NSL": 1}, stored) == ((0,), (0,))
    assert rail_row(rail, {**held, "S0": 0, "NSL": 0}, stored) == ((1,), (1,))

    # Released with KO still low, the rail shows the spacer that it took
    function = rail
    vector = tuple({**held, "S0": 1, "NSL": 1}[pin] for pin in function.inputs)
    state, _ = function.settle(vector, (stored,))
    released = function.flip(vector, "S0")
    assert function.settle(released, state) == ((0,), (0,))
    arcs = {(arc.related, arc.edge, arc.before[function.inputs.index("KO")]) for arc in function.arcs()}
    assert {("S0", 0, 0), ("NSL", 1, 0)} <= arcs


def test_rail_arcs_and_senses(rail):
    print("reading the rail's arcs")
    arcs = {(arc.related, arc.edge) for arc in rail.arcs()}
    assert arcs == {("D", 0), ("D", 1), ("KO", 0), ("KO", 1), ("S0", 0), ("S0", 1), ("NSL", 0), ("NSL", 1)}
    assert all(arc.before[rail.inputs.index("KO")] == 0 for arc in rail.arcs() if arc.related == "KO")
    assert [rail.unateness(pin, "Q") for pin in ("D", "KO", "S0", "NSL")] == ["positive_unate", "non_unate", "negative_unate", "negative_unate"]


def test_two_rails_merge_into_one_statetable(bit, rail):
    print("merging the two rails' statetables")
    assert bit.nodes == ["IQ0", "IQ1"]
    assert bit.table.inputs == ["D0", "D1", "KO", "S0", "NSL"]
    assert len(bit.table.rows) == 11
    assert 'statetable ("D0 D1 KO S0 NSL", "IQ0 IQ1")' in bit.table.liberty()

    # Each rail of the bit is the single rail, whatever the other rail does
    for vector, state in bit.states():
        levels = dict(zip(bit.inputs, vector))
        for at, data in enumerate(("D0", "D1")):
            single = tuple({**levels, "D": levels[data]}[pin] for pin in rail.inputs)
            following, shown = bit.settle(vector, state)
            assert rail.settle(single, (state[at],)) == ((following[at],), (shown[at],))


def test_support_of_each_rail(bit):
    assert "D1" not in bit.support("Q0") and "IQ1" not in bit.support("Q0")
    assert {"D0", "KO", "S0", "NSL", "IQ0"} <= bit.support("Q0")


def test_needed_edges(bit):
    print("counting the edges that characterisation walks")
    th22 = Function(["A", "B"], {"Y": "IQ"}, C_ELEMENT)
    assert th22.needed_edges("A") == th22.edges("A")
    assert len(bit.needed_edges("D0")) == 14 < len(bit.edges("D0"))
    moving = bit.needed_edges("S0", True)
    assert all(edge[3] for edge in moving)
    made = {(output, edge[2]) for edge in moving for output, old, new in
            zip(bit.outputs, bit.settle(*edge[:2])[1], bit.settle(bit.flip(edge[0], "S0"), edge[1])[1]) if old != new}
    assert made == {("Q0", 0), ("Q0", 1), ("Q1", 0), ("Q1", 1)}


@pytest.mark.parametrize("complements", [{"B": "C"}, {"A": "A"}, {"B": "A", "A": "B"}])
def test_garbled_complements_fail(complements):
    print(f"declaring complements {complements}")
    with pytest.raises(UmdrilError, match="complement"):
        Function(["A", "B"], {"Y": "A"}, complements=complements)


def test_merge_needs_nodes_of_their_own():
    with pytest.raises(UmdrilError, match="share"):
        Function(["A", "B"], {"Y": "IQ"}, [C_ELEMENT, C_ELEMENT])


def test_merge_keeps_rows_that_agree():
    print("merging two tables that share input B")
    first = StateTable("A B", "P", ["H - : - : H", "L - : - : L"])
    second = StateTable("B C", "R", ["H - : - : H", "L H : - : N"])
    merged = StateTable.merged([first, second], ["A", "B", "C"])
    assert merged.inputs == ["A", "B", "C"] and merged.nodes == ["P", "R"]
    assert [" ".join(" ".join(part) for part in row) for row in merged.rows] == ["H H - - - H H", "H L H - - H N", "L H - - - L H", "L L H - - L N"]
    assert merged.next({"A": 1, "B": 0, "C": 0}, (0, 1)) is None
