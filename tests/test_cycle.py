"""Cycle bench tests: numpy check, C V2, shifted window, gap sign, and failures"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import UmdrilError, cycle, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"
C_ELEMENT = ("A B", "IQ", ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"])
C_CYCLE = {"data0": ["B", "A"], "data1": ["A", "B"]}


def final_netlist():
    path = ROOT / "build" / "extracted" / "th22_x1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return path


def figures_of(text):
    """The figures that a bench run printed, each once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


@pytest.fixture(scope="module")
def th22_typical(tmp_path_factory):
    print("running the cycle bench on th22_x1 at the typical corner, 10 fF")
    result = cycle.run(cycle.from_cell("th22_x1", ROOT / "cells"), final_netlist(), tmp_path_factory.mktemp("th22"), corner=TYPICAL)
    cycle.report(result, sys.stdout)
    return result


def test_prints_every_figure_once(tmp_path):
    print("running the bench as signoff does, from the environment")
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(TYPICAL)))
    environment = {**os.environ, "SIGNOFF_NETLIST": str(final_netlist()), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(run),
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": TYPICAL, "SIGNOFF_SEED": ""}
    done = subprocess.run([sys.executable, "-m", "umdril.cycle", "th22_x1"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = figures_of(done.stdout)
    assert list(found) == list(cycle.FIGURES)
    assert (run / cycle.RAW).is_file()


def test_numpy_agrees_on_plain_inverter(tmp_path):
    print("running the kit's sg13g2_inv_1 from the kit's netlist")
    inverter = cycle.describe("sg13g2_inv_1", ["A"], {"Y": "!A"}, {"data0": ["A"], "data1": ["A"]})
    result = cycle.run(inverter, spice.pdk_root() / spice.STDCELL_SPICE, tmp_path, corner=TYPICAL)
    cycle.report(result, sys.stdout)
    print(f"numpy_pct {result.figures['numpy_pct']:.5f}")
    assert result.figures["rows_failed"] == 0
    assert result.figures["numpy_pct"] < 0.1


def test_load_energy_is_c_v_squared(th22_typical, tmp_path):
    # Each cycle moves Y once: it rises in the two cycles after the all-zero spacer, drawing C V2 from VDD
    # (half stored, half burnt), and falls in the two after the all-one spacer, drawing nothing from VDD.
    # So 100 fF more on Y adds 100 fF x VDD2 per pair of cycles, and half of that to the mean per cycle.
    vdd = spice.corner(TYPICAL).vdd
    expected = 100e-15 * vdd ** 2 / 2 * 1e15
    print(f"running th22_x1 with 100 fF more on Y; expecting {expected:.1f} fJ more per cycle")
    heavy = cycle.run(cycle.from_cell("th22_x1", ROOT / "cells"), final_netlist(), tmp_path, corner=TYPICAL, load_ff=110)
    cycle.report(heavy, sys.stdout)
    rise = heavy.figures["energy_fj"] - th22_typical.figures["energy_fj"]
    print(f"energy per cycle rose by {rise:.2f} fJ against {expected:.2f} fJ")
    assert heavy.figures["rows_failed"] == 0
    assert abs(rise - expected) < 0.1 * expected


# The fault fails mtdreg2_x1_numpy in signoff; th22_x1 shows that the same shift is caught on a gate
@pytest.mark.parametrize("name", ["mtdreg2_x1", "th22_x1"])
def test_shifted_window_is_caught(name, th22_typical, bit_typical, tmp_path):
    if name == "mtdreg2_x1":
        netlist, typical = ROOT / "build" / "extracted" / "mtdreg2_x1.spice", bit_typical
    else:
        netlist, typical = final_netlist(), th22_typical
    patch = ROOT / "tests" / "faults" / "shifted_window.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing, so the fault can't be planted")

    # Expected: the window loses the first DATA phase and takes in the quiet tail
    phases = {phase.label: energy for phase, energy in typical.phases}
    cycles = sum(1 for phase, _ in typical.phases if phase.kind.startswith("data"))
    inside = sum(energy for phase, energy in typical.phases if phase.cycle is not None)
    print(f"phases {phases}; window {typical.window_fj:.4f} fJ")
    assert inside == pytest.approx(typical.window_fj, rel=1e-4)
    expected = (phases["tail"] - phases["d1"]) / cycles
    print(f"expected change of energy_fj {expected:.3f} fJ")
    assert abs(expected) > 0.1 * typical.figures["energy_fj"]

    # Plant the fault in a copy of the project
    copy = tmp_path / "project"
    for folder in ("umdril", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "umdril.limits.toml", copy / "signoff")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    done = subprocess.run([sys.executable, "-m", "umdril.cycle", name, "--netlist", str(netlist), "--corner", TYPICAL,
                           "--folder", str(tmp_path / "run")], cwd=copy, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    shifted = figures_of(done.stdout)
    change = shifted["energy_fj"] - typical.figures["energy_fj"]
    print(f"energy_fj changed by {change:.3f} fJ; numpy_pct {shifted['numpy_pct']:.2f}")
    assert change == pytest.approx(expected, rel=1e-3, abs=1e-3)
    assert shifted["energy0_fj"] == pytest.approx(typical.figures["energy0_fj"], rel=1e-5)
    assert shifted["numpy_pct"] > 10


def test_gap_sign_follows_extra_load(tmp_path):
    # n1 sits between A (at VSS) and B (at z), so it is joined to z, and charged, when B leads: in DATA0.
    # n2 has the inputs the other way round, so it is charged when A leads: in DATA1.
    bench = cycle.describe("th22_fingers", ["A", "B"], {"Y": "IQ"}, C_CYCLE, C_ELEMENT)
    source = (CASES / "th22_fingers.spice").read_text()

    def loaded(inner):
        path = tmp_path / f"extra_{inner}.spice"
        path.write_text(source.replace(".ends th22_fingers", f"Cextra {inner} VSS 2f\n.ends th22_fingers"))
        print(f"running th22_fingers with 2 fF on {inner}")
        return cycle.run(bench, path, tmp_path / inner, corner=TYPICAL)

    with ThreadPoolExecutor(2) as workers:
        on_n1, on_n2 = workers.map(loaded, ("n1", "n2"))
    for inner, result in (("n1", on_n1), ("n2", on_n2)):
        figures = result.figures
        print(f"2 fF on {inner}: energy0 {figures['energy0_fj']:.3f} fJ, energy1 {figures['energy1_fj']:.3f} fJ, gap {figures['gap_pct']:.2f}%")
        assert figures["rows_failed"] == 0
        assert figures["gap_pct"] >= 100 * abs(figures["energy0_fj"] - figures["energy1_fj"]) / figures["energy_fj"]
    assert on_n1.figures["energy0_fj"] > on_n1.figures["energy1_fj"]
    assert on_n2.figures["energy1_fj"] > on_n2.figures["energy0_fj"]


def test_summary_picks_worst_in_both_orders():
    print("summarising made-up phase energies and delays")
    bench = cycle.describe("th22", ["A", "B"], {"Y": "IQ"}, C_CYCLE, C_ELEMENT)
    phases = cycle.plan(bench).phases
    labels = [phase.label for phase in phases]
    assert labels == ["lead-in", "d1", "s1", "d2", "s2", "d3", "s3", "d4", "s4", "tail"]
    kinds = {phase.label: (phase.kind, phase.after) for phase in phases}
    assert kinds["d1"] == ("data0", 0) and kinds["d3"] == ("data1", 0)
    assert kinds["d2"] == ("data1", 1) and kinds["d4"] == ("data0", 1)

    def summary(energies, delays):
        window = sum(energies[1:9])
        return cycle.summarise(phases, energies, window, window, delays, 0)

    # Equal cycles but a 4 fJ difference in the DATA phase after the all-zero spacer, either way round
    base = [0, 30, 10, 30, 10, 30, 10, 30, 10, 0]
    for d1, s1 in ((32, 8), (28, 12)):
        energies = list(base)
        energies[1], energies[2] = d1, s1
        figures = summary(energies, [100, 200])
        assert figures["energy0_fj"] == pytest.approx(figures["energy1_fj"])
        assert figures["gap_pct"] == pytest.approx(100 * 2 / 40)
    # A whole-cycle difference, either way round, beats a smaller phase difference
    for d4 in (34, 26):
        energies = list(base)
        energies[7] = d4
        figures = summary(energies, [200, 100])
        assert figures["energy_fj"] == pytest.approx(sum(energies[1:9]) / 4)
        assert figures["gap_pct"] == pytest.approx(100 * 4 / figures["energy_fj"])
    assert summary(base, [100, 200])["delay_ps"] == 200
    assert summary(base, [200, 100])["delay_ps"] == 200


def test_rows_judged_at_ten_percent_of_rail():
    print("judging rows just inside and just past 10% of the rail")
    bench = cycle.describe("th22", ["A", "B"], {"Y": "IQ"}, C_CYCLE, C_ELEMENT)
    run_plan = cycle.plan(bench)
    vdd = 1.2

    def levels(high, low):
        return {f"row_{index}_y": (high if interval.outputs[0] else low) for index, interval in enumerate(run_plan.intervals)}

    assert cycle.judge_rows(bench.function, run_plan, levels(0.9 * vdd + 1e-4, 0.1 * vdd - 1e-4), ["Y"], vdd)[0] == 0
    failed, why = cycle.judge_rows(bench.function, run_plan, levels(0.9 * vdd - 1e-4, 0.0), ["Y"], vdd)
    print(why)
    assert failed == sum(1 for *_, outputs in bench.function.rows() if outputs[0])
    failed, _ = cycle.judge_rows(bench.function, run_plan, levels(vdd, 0.1 * vdd + 1e-4), ["Y"], vdd)
    assert failed == sum(1 for *_, outputs in bench.function.rows() if not outputs[0])

    # Every row of the function is visited; a row never visited fails
    assert {(interval.vector, interval.state) for interval in run_plan.intervals} == {(vector, state) for vector, state, _ in bench.function.rows()}
    short = cycle.Plan(run_plan.phases, run_plan.edges, run_plan.intervals[:3])
    assert cycle.judge_rows(bench.function, short, levels(vdd, 0.0), ["Y"], vdd)[0] == len(bench.function.rows()) - 3


def test_kit_cell_delay_from_first_falling_input():
    print("planning sg13g2_and2_1 from its function")
    bench = cycle.describe("sg13g2_and2_1", ["A", "B"], {"X": "A*B"}, C_CYCLE)
    moves = [(edge.pin, edge.level) for edge in cycle.plan(bench).edges if edge.outputs_before != edge.outputs_after]
    # X rises with the last rising input and falls with the first falling one
    assert moves == [("A", 1), ("A", 0), ("B", 1), ("B", 0)]


def run_cli(*arguments, cwd=ROOT):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "umdril.cycle", *arguments], cwd=cwd, env=environment, capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    print("running with a netlist that is not there")
    done = run_cli("th22_x1", "--netlist", str(tmp_path / "none.spice"), "--corner", TYPICAL, "--folder", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode != 0 and "no such netlist" in done.stderr
    assert " = " not in done.stdout


def test_unknown_cell_fails(tmp_path):
    print("running a cell with no description")
    done = run_cli("th99_x1", "--netlist", str(final_netlist()), "--corner", TYPICAL, "--folder", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode != 0 and "no such cell description" in done.stderr
    assert " = " not in done.stdout


def test_garbled_inputs_fail(tmp_path):
    print("giving garbled netlists, cycles, corners and environments")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nR1 a b 1k\n")
    with pytest.raises(UmdrilError, match="no .subckt"):
        cycle.subcircuit(garbled, ["th22_x1"])
    wrong_ports = tmp_path / "wrong_ports.spice"
    wrong_ports.write_text(".subckt th22_x1 A C Y VDD VSS\n.ends\n")
    bench = cycle.from_cell("th22_x1", ROOT / "cells")
    with pytest.raises(UmdrilError, match="port C"):
        cycle.run(bench, wrong_ports, tmp_path / "ports", corner=TYPICAL)
    for broken in ({"data0": ["B", "A"]}, {"data0": ["B", "C"], "data1": ["A", "B"]}, {"data0": "BA", "data1": ["A", "B"]},
                   {"data0": ["B", "B"], "data1": ["A", "B"]}):
        with pytest.raises(UmdrilError, match="CYCLE"):
            cycle.describe("th22", ["A", "B"], {"Y": "IQ"}, broken, C_ELEMENT)
    with pytest.raises(UmdrilError, match="moves no output"):
        cycle.plan(cycle.describe("th22", ["A", "B"], {"Y": "IQ"}, {"data0": ["B"], "data1": ["A"]}, C_ELEMENT))
    with pytest.raises(UmdrilError, match="no corner"):
        cycle.run(bench, final_netlist(), tmp_path / "corner", corner="nominal")
    done = run_cli("th22_x1")
    print(done.stderr)
    assert done.returncode != 0 and "not under signoff" in done.stderr
    done = run_cli("th22_x1", "--netlist", str(final_netlist()))
    assert done.returncode != 0 and "together" in done.stderr


def test_garbled_raw_fails(th22_typical, tmp_path):
    print("reading a truncated raw file")
    raw = th22_typical.folder / cycle.RAW
    data = raw.read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[:-8])
    with pytest.raises(UmdrilError, match="bytes of data"):
        cycle.read_raw(truncated)
    headless = tmp_path / "headless.raw"
    headless.write_bytes(data[data.find(b"Binary:"):])
    with pytest.raises(UmdrilError, match="no variables"):
        cycle.read_raw(headless)


def test_failed_measure_fails(tmp_path):
    print("running a cell whose output never moves, so its delay measures find no edge")
    done = run_cli("stuck_output", "--function", "Y=A*B", "--cycle", "data0=B,A", "--cycle", "data1=A,B",
                   "--netlist", str(CASES / "stuck_output.spice"), "--corner", TYPICAL, "--folder", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode != 0
    assert re.search(r"measure delay_\d+_y failed", done.stderr)
    assert " = " not in done.stdout
    assert (tmp_path / "run" / "cycle.log").is_file()


def test_signoff_environment(monkeypatch):
    print("reading the variables that signoff sets for a command bench")
    given = {"SIGNOFF_NETLIST": "cell.spice", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.08",
             "SIGNOFF_SEED": "7", "SIGNOFF_CORNER": "slow_1p08V_125C"}
    for key, value in given.items():
        monkeypatch.setenv(key, value)
    found = spice.signoff_environment()
    assert (found.netlist, found.vdd, found.seed, found.corner) == ("cell.spice", 1.08, 7, "slow_1p08V_125C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08V")
    with pytest.raises(UmdrilError, match="not a number"):
        spice.signoff_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert spice.signoff_environment().corner == ""
    with pytest.raises(UmdrilError, match=r"\$SIGNOFF_CORNER"):
        spice.signoff_environment(("NETLIST", "CORNER"))


def test_subcircuit_reader(tmp_path):
    print("reading ports and bodies of made-up netlists")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.subckt one A B\n+ Y VDD VSS w=1\nR1 A Y 1k\n.ends\n.SUBCKT two A Y VDD VSS\nR1 A Y 1k\n.ENDS two\n")
    found = spice.subcircuits(netlist)
    assert found["one"].ports == ["A", "B", "Y", "VDD", "VSS"] and found["one"].body == ["R1 A Y 1k"]
    assert found["two"].ports == ["A", "Y", "VDD", "VSS"]
    assert cycle.subcircuit(netlist, ["nokit_cell", "two"]) == ("two", ["A", "Y", "VDD", "VSS"])
    for text, message in ((".subckt one A Y\nR1 A Y 1k\n", "no .ends"), (".subckt\n.ends\n", "no name")):
        netlist.write_text(text)
        with pytest.raises(UmdrilError, match=message):
            spice.subcircuits(netlist)
    with pytest.raises(UmdrilError, match="no such netlist"):
        spice.subcircuits(tmp_path / "none.spice")
