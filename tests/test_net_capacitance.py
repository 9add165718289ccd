"""Wiring capacitance of the rail nets"""

import json
from pathlib import Path

import pytest

from umdril import UmdrilError, net_capacitance

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "net_capacitance_pair.spice"
REPORT = ROOT / "build" / "signoff" / "umdril" / "report.json"


def values(rows):
    return {role: [round(value, 6) for _, value in rails] for role, rails in rows}


def test_each_rail_sums_its_own_capacitors():
    print("summing the made-up capacitors of both rails")
    rails, rows, total = net_capacitance.table(CASE, "pair")
    found = values(rows)
    assert rails == ["0", "1"] and round(total, 6) == 8.9

    # x0: 1.0 fF to VSS and 0.5 fF to Q0; Q0: 0.5 fF to x0 and 3 fF to VDD
    assert found["X"] == [1.5, 2.5] and found["Q"] == [3.5, 1.2]
    assert found["D"] == [0.25, 0.25] and found["no"] == [0.1, 0.1] and found["pw"] == [0.0, 0.0]


def test_rails_printed_side_by_side(capsys):
    assert net_capacitance.main([str(CASE), "pair"]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "| X | 1.500 | 2.500 | +66.7% |" in text and "| Q | 3.500 | 1.200 | -65.7% |" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UmdrilError, match="no such netlist"):
        net_capacitance.table(tmp_path / "absent.spice", "pair")
    with pytest.raises(UmdrilError, match="no .subckt"):
        net_capacitance.table(CASE, "absent")


@pytest.mark.parametrize("old,new,message", [
    ("2.5e-15", "2.5x", "can't read the capacitance"),
    ("C5 Q1 VSS 1.2f", "C5 Q1 1.2f", "can't read"),
    ("XN12 x1 Q1 VSS VSS", "XN12 x1 x1 VSS VSS", "rail 1: found 0 nets for X"),
])
def test_garbled_or_incomplete_netlist_fails(tmp_path, old, new, message):
    print(f"replacing {old!r} by {new!r}: expecting {message!r}")
    path = tmp_path / "changed.spice"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(UmdrilError, match=message):
        net_capacitance.table(path, "pair")


@pytest.mark.after_signoff
@pytest.mark.parametrize("name", ["mtdreg_x1", "mtdreg2_x1"])
def test_total_matches_signoffs_wiring_figure(name):
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing: run signoff first")
    figure = json.loads(REPORT.read_text())["figures"].get(f"{name}.wiring_fF")
    assert figure is not None, f"signoff's report has no {name}.wiring_fF"
    _, _, total = net_capacitance.table(ROOT / "build" / "extracted" / f"{name}.spice", name)
    print(f"{name}: {total:.3f} fF summed here, {figure:.3f} fF in signoff's report")
    assert total == pytest.approx(figure, rel=1e-3)
