"""Register cycle benches: protocol, datasheet rows, phase energy, fight and failures"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umdril import UmdrilError, cycle, kit, spice

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
VDD = 1.2


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    return path


def perfect_levels(run_plan, bench, vdd=VDD):
    """Row measures at the rails that the plan expects."""
    return {f"row_{index}_{out.lower()}": (vdd if level else 0.0)
            for index, interval in enumerate(run_plan.intervals) for out, level in zip(bench.outputs, interval.outputs)}


@pytest.fixture(scope="module")
def bit():
    return cycle.from_cell("mtdreg2_x1", ROOT / "cells")


def test_phases_follow_the_register_protocol(bit):
    print("planning mtdreg2_x1's four cycles")
    run_plan = cycle.plan(bit)
    assert run_plan.start == cycle.vector_of(bit, {"D0": 0, "D1": 0, "KO": 1, "S0": 1, "NSL": 1})
    for phase in run_plan.phases:
        edges = [edge for edge in run_plan.edges if phase.start <= edge.time < phase.end]
        if phase.kind == "":
            assert not edges, phase.label
            continue
        pins = [edge.pin for edge in edges]
        offsets = [round(edge.time - phase.start, 6) for edge in edges]
        print(f"{phase.label}: {', '.join(f'{edge.pin}={edge.level}' for edge in edges)}")
        assert offsets == [cycle.REGISTER_TIMES_NS[group] for group in ("data", "sleep", "ko")]
        assert pins[0] in ("D0", "D1") and pins[2] == "KO"
        # DATA releases the sleep of the spacer before it and lets KO fall; a spacer asserts the other sleep
        if phase.kind.startswith("data"):
            assert (pins[1], edges[1].level) == (("S0", 0) if phase.after == 0 else ("NSL", 1))
            assert edges[2].level == 0
        else:
            assert (pins[1], edges[1].level) == (("NSL", 0) if phase.after == 0 else ("S0", 1))
            assert edges[2].level == 1
    # Outputs move only on the sleeps
    movers = {edge.pin for edge in run_plan.edges if edge.outputs_before != edge.outputs_after}
    assert movers == {"S0", "NSL"}


def test_every_datasheet_row_is_visited_on_each_rail(bit):
    run_plan = cycle.plan(bit)
    rows = bit.cycle["rows"]
    labels = {row.label for row in rows}
    print(f"{len(rows)} rows, {len(labels)} kinds on each rail")
    assert len(rows) == 2 * len(labels)
    assert "all-one spacer row, holding a 0 while D is 1" in labels
    assert cycle.judge_rows(bit.function, run_plan, perfect_levels(run_plan, bit), bit.outputs, VDD, rows) == (0, [])

    # Cut the run short: the rows that only later intervals show are never visited
    short = cycle.Plan(run_plan.phases, run_plan.edges, run_plan.intervals[:7], run_plan.stop, run_plan.start)
    failed, why = cycle.judge_rows(bit.function, short, perfect_levels(run_plan, bit), bit.outputs, VDD, rows)
    print(why)
    assert failed > 0 and all("never visited" in line for line in why)


def test_rows_judged_at_ten_percent_of_rail(bit):
    run_plan = cycle.plan(bit)
    rows = bit.cycle["rows"]

    # The interval that shows a 1 captured during an all-zero sleep on rail 0
    captured = next(row for row in rows if row.label.startswith("a 1 captured") and row.outputs == ("Q0",))
    index = next(index for index, interval in enumerate(run_plan.intervals)
                 if captured.shown_by(interval, run_plan.intervals[index - 1] if index else None, bit.function))
    for volts, failed in ((0.9 * VDD + 1e-4, 0), (0.9 * VDD - 1e-4, 1)):
        levels = perfect_levels(run_plan, bit)
        levels[f"row_{index}_q0"] = volts
        count, why = cycle.judge_rows(bit.function, run_plan, levels, bit.outputs, VDD, rows)
        print(f"Q0 at {volts:.4f} V: {why}")
        assert count == failed
        if failed:
            assert why == [f"{captured.label}: Q0 missed its rail"]

    # A held 0 just past 10% on either rail
    for out in ("q0", "q1"):
        levels = perfect_levels(run_plan, bit)
        held = [index for index, interval in enumerate(run_plan.intervals) if interval.outputs[int(out[1])] == 0]
        levels[f"row_{held[-1]}_{out}"] = 0.1 * VDD + 1e-4
        assert cycle.judge_rows(bit.function, run_plan, levels, bit.outputs, VDD, rows)[0] >= 1


def test_garbled_register_cycles_fail(bit):
    print("describing register cycles with bad levels, pins and rows")
    good = dict(bit.cycle)
    good["rows"] = [(row.label, row.levels, row.outputs) for row in bit.cycle["rows"]]
    broken = [
        {"data0": {"D0": 2, "D1": 0}},
        {"data1": {"D0": 1, "D1": 0}},
        {"data0": {"D7": 1, "D1": 0}},
        {"spacers": {0: {"S0": 1, "NSL": 1}}},
        {"awake": {"S0": 0}},
        {"ko": "D0"},
        {"rows": []},
        {"rows": [("bad", {"XQ": 1}, ("Q0",))]},
        {"rows": [("bad", {"KO": 1}, ("Y",))]},
        {"drivers": {"S0": "sg13g2_inv_1"}},
        {"extra": 1},
    ]
    for change in broken:
        with pytest.raises(UmdrilError) as caught:
            cycle.checked(cycle.Bench("mtdreg2_x1", bit.function, good | change))
        print(f"  {change}: {caught.value}")


def test_pair_maps_each_rail(tmp_path):
    pair = cycle.from_cell("mtdreg_x1", ROOT / "cells")
    ports = ["D", "KO", "NKO", "S0", "NSL", "Q", "VDD", "VSS"]
    lines = cycle.pair_lines(pair, "mtdreg_x1", ports)
    print("\n".join(lines))
    assert "Xrail0 D0 KO NKO S0 NSL Q0 VDD VSS mtdreg_x1" in lines
    assert "Xrail1 D1 KO NKO S0 NSL Q1 VDD VSS mtdreg_x1" in lines
    with pytest.raises(UmdrilError, match="port CLK"):
        cycle.pair_lines(pair, "mtdreg_x1", ports + ["CLK"])


def test_output_loads():
    bench = cycle.from_cell("mtdreg2_x1", ROOT / "cells")
    assert cycle.output_loads(bench, 10) == {"Q0": 10, "Q1": 10}
    assert cycle.output_loads(bench, {"Q0": 10, "Q1": 20}) == {"Q0": 10, "Q1": 20}
    for bad in ({"Q0": 10}, {"Q0": 10, "Q1": -1}, {"Q0": 10, "Q1": float("nan")}, "10"):
        with pytest.raises(UmdrilError):
            cycle.output_loads(bench, bad)


def test_fight_takes_the_larger_sleep_in_both_orders():
    measures = cycle.Measures(power=[("f1", "fight", 0), ("l1", "floor", 0), ("f2", "fight", 1), ("l2", "floor", 1)])
    for zero, one in ((-30e-6, -80e-6), (-80e-6, -30e-6)):
        found = {"f1": zero, "l1": -1e-6, "f2": one, "l2": -1e-6}
        fights = cycle.fight_power(measures, found, VDD)
        print(f"fights {fights}")
        assert max(fights.values()) == pytest.approx(VDD * 79, rel=1e-9)
    with pytest.raises(UmdrilError, match="no fight or floor"):
        cycle.fight_power(cycle.Measures(power=[("f1", "fight", 0), ("l1", "floor", 0)]), {"f1": 0, "l1": 0}, VDD)


def test_bench_prints_register_figures_once(tmp_path):
    print("running mtdreg_x1's pair bench as signoff does, from the environment")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(TYPICAL)))
    run = tmp_path / "run"
    run.mkdir()
    environment = {**os.environ, "SIGNOFF_NETLIST": str(extracted("mtdreg_x1")), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": TYPICAL, "SIGNOFF_SEED": "1"}
    done = subprocess.run([sys.executable, "-m", "umdril.cycle", "mtdreg_x1"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert names == list(cycle.REGISTER_FIGURES)
    assert "row failed" not in done.stderr


def test_phase_gap_sees_unequal_rails(bit, bit_typical, tmp_path):
    # Each rail rises once per cycle whichever DATA it carries, so 10 fF more on one Q leaves the cycle energy
    # of DATA0 and DATA1 equal. The DATA phase after the all-zero spacer raises Q0 in DATA0 and Q1 in DATA1,
    # so that phase moves by 10 fF x VDD2 = 14.4 fJ against the run with equal loads, and the gap reports it.
    expected = 10e-15 * VDD ** 2 * 1e15
    equal = {phase.label: energy for phase, energy in bit_typical.phases}
    own = equal["d1"] - equal["d3"]
    print(f"equal loads: d1 {equal['d1']:.2f} fJ, d3 {equal['d3']:.2f} fJ")

    def loaded(loads):
        print(f"running mtdreg2_x1 with {loads}")
        return cycle.run(bit, extracted("mtdreg2_x1"), tmp_path / f"{loads['Q0']}_{loads['Q1']}", corner=TYPICAL, load_ff=loads)

    with ThreadPoolExecutor(2) as workers:
        heavy_one, heavy_zero = workers.map(loaded, ({"Q0": 10, "Q1": 20}, {"Q0": 20, "Q1": 10}))
    for result, heavier in ((heavy_one, "data1"), (heavy_zero, "data0")):
        figures = result.figures
        phases = {phase.label: energy for phase, energy in result.phases}
        step = phases["d3"] - phases["d1"] + own if heavier == "data1" else phases["d1"] - phases["d3"] - own
        print(f"heavier {heavier}: d1 {phases['d1']:.2f} fJ, d3 {phases['d3']:.2f} fJ, energy0 {figures['energy0_fj']:.2f}, "
              f"energy1 {figures['energy1_fj']:.2f}, gap {figures['gap_pct']:.2f}%")
        assert figures["rows_failed"] == 0
        assert abs(figures["energy0_fj"] - figures["energy1_fj"]) < 0.15 * expected
        assert step == pytest.approx(expected, rel=0.1)
        assert figures["gap_pct"] >= 100 * abs(phases["d1"] - phases["d3"]) / figures["energy_fj"] - 1e-9
        assert figures["gap_pct"] > 100 * 0.9 * (expected - abs(own)) / figures["energy_fj"]


def test_fight_agrees_with_operating_point(bit, bit_typical, tmp_path):
    # Second simulation: the DC current of mtdreg2_x1 with KO high in each sleep, with D0 against the sleep
    # and with it agreeing, as 0.30 um keepers hold Q against the write path
    corner = spice.corner(TYPICAL)
    states = {
        (0, "fight"): {"d0": 1, "s0": 1, "nsl": 1}, (0, "floor"): {"d0": 0, "s0": 1, "nsl": 1},
        (1, "fight"): {"d0": 0, "s0": 0, "nsl": 0}, (1, "floor"): {"d0": 1, "s0": 0, "nsl": 0},
    }
    lines = [f"* mtdreg2_x1 fight by operating point", spice.header(corner), f".include {extracted('mtdreg2_x1')}", "vdd vdd 0 {vdd}"]
    for number, ((_, _), levels) in enumerate(states.items()):
        levels = levels | {"d1": 0 if levels["s0"] else 1, "ko": 1, "nko": 0}
        lines += [f"v{number}_{pin} n{number}_{pin} 0 {level * corner.vdd:g}" for pin, level in levels.items()]
        lines += [f"vs{number} vdd s{number} 0",
                  f"x{number} n{number}_d0 n{number}_d1 n{number}_ko n{number}_nko n{number}_s0 n{number}_nsl q0_{number} q1_{number} s{number} 0 mtdreg2_x1"]
    lines += [".control", "op"] + [f"print i(vs{number})" for number in range(len(states))] + [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "fight_op")
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("i(vs"):
            found[int(words[0][4:-1])] = float(words[1])
    assert len(found) == len(states), log[-2000:]
    power = {key: corner.vdd * found[number] * 1e6 for number, key in enumerate(states)}
    for spacer in (0, 1):
        dc = power[spacer, "fight"] - power[spacer, "floor"]
        bench = bit_typical.fights[spacer]
        print(f"{cycle.SPACERS[spacer]} sleep: operating point {dc:.2f} uW, bench {bench:.2f} uW")
        assert bench == pytest.approx(dc, rel=0.05)


def test_latch_pair_runs_as_a_register_bench(tmp_path):
    print("planning two sg13g2_dlhq_1 on the register stimulus")
    pair = kit.bench("sg13g2_dlhq_1")
    run_plan = cycle.plan(pair)
    assert cycle.judge_rows(pair.function, run_plan, perfect_levels(run_plan, pair), pair.outputs, VDD, pair.cycle["rows"]) == (0, [])
    assert "fight_fj_per_ns" not in pair.figures
    with pytest.raises(UmdrilError, match="no bench description"):
        kit.bench("nokit_latch")
