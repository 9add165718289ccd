"""Cell function model tests"""

import pytest

from umdril import UmdrilError, cell
from umdril.logic import Expression, Function, StateTable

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
    assert function.path(((0, 1), 1)) == [(0, 0), (1, 0), (1, 1), (0, 1)]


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
