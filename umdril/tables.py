"""Tables bench"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import UmdrilError, cell as cells, characterise, constraints, cycle, liberty, spice

FIGURES = ("t2_failed", "t4_failed", "spacer_hold_failed", "release_failed", "glitch_pct", "hold_droop_pct",
           "q_max_capacitance_ff", "constraint_failed")
COUNTS = ("t2_failed", "t4_failed", "spacer_hold_failed", "release_failed", "constraint_failed")

CELL = "mtdreg2_x1"
TYPICAL = "typ_1p20V_25C"
LIBRARIES = spice.ROOT / "build" / "lib"
CELLS = spice.ROOT / "cells"

# The register under test is instance 0, and three more on the same controls make the load of a 4-bit stage
INSTANCES = 4

CONTROL_BUFFER = "sg13g2_buf_4"
DATA_BUFFER = "sg13g2_buf_1"
CONTROLS = ("S0", "NSL", "KO", "NKO")
DATA = ("D0", "D1")
RAIL_OF = {"Q0": "D0", "Q1": "D1"}
START_LEVELS = {"D0": 0, "D1": 0, "KO": 0, "NKO": 1, "S0": 0, "NSL": 1}

# Cycle timing, ns. Each cycle asserts a sleep, raises KO a lag later, brings DATA one phase in, releases the
# sleep at two phases with KO falling a lag later, and moves D to the next spacer at three phases.
LEAD_IN_NS = 1.0
PHASE_NS = 1.5
LAG_NS = 0.3
SOURCE_RAMP_NS = cycle.SOURCE_RAMP_NS

# Solver: the characterisation's tight truncation error, with a step cap for the rows and the races. Retention needs no
# fine edges, and the tight error would triple its time.
OPTIONS = characterise.OPTIONS
HOLD_OPTIONS = ".option klu method=gear reltol=1e-3"
ROWS_STEP_NS = 0.02
RACE_STEP_NS = 0.05

# An output is judged only this long after the source edge that last moved it, so that a level or an
# excursion is never read on the output's own transition
SETTLE_NS = 1.0

# Level rule: within this share of the rail
SETTLED = 0.1

# Retention: a hold of 10 us after D moves to the opposite spacer, with a long time step
HOLD_NS = 10000.0
HOLD_STEP_NS = 20.0

# Release constraint: the value must store, and the lead moved toward failure by SHORT of the value's
# magnitude (at least SHORT_LEAST_PS) must lose it
SHORT = constraints.SHORT
SHORT_LEAST_PS = 5.0

# A race is judged as long after the release as the characterisation's search judged it. Its KO and NKO are timed from
# the drivers' delays in the rows run, then shifted by what the pins missed, for at most RACE_RUNS runs.
RACE_RESPONSE_NS = LAG_NS + constraints.RESPONSE
RACE_RUNS = 2
LEAD_TOLERANCE_PS = 0.5

# Each kind of release: the sleep that is released, the pin that follows it, and the Liberty constraint
RELEASES = {
    0: {"pin": "S0", "level": 0, "related": "KO", "type": "non_seq_setup_falling", "table": "fall_constraint"},
    1: {"pin": "NSL", "level": 1, "related": "NKO", "type": "non_seq_setup_rising", "table": "rise_constraint"},
}

TABLE2 = {(1, 1): "(s0, s1, nsl) = (1, 0, 1) all-zero spacer", (0, 0): "(s0, s1, nsl) = (0, 1, 0) all-one spacer",
          (0, 1): "(s0, s1, nsl) = (0, 0, 1) DATA"}
TABLE4 = {(1, 1, 1): "(ko, s0, s1) = (1, 1, 0) all-zero spacer", (1, 0, 0): "(ko, s0, s1) = (1, 0, 1) all-one spacer",
          (0, 0, 1): "(ko, s0, s1) = (0, 0, 0) valid DATA"}


# Stimulus

@dataclass
class Event:
    time: float              # ns, where the ideal source starts its ramp
    pin: str                 # a driven input, with NKO moving as KO does
    level: int
    moved: tuple = ()        # outputs that the function moves
    complement: float = None  # NKO's own start, where it is timed apart from KO


@dataclass
class Interval:
    start: float
    end: float
    levels: dict
    outputs: dict
    moved: dict              # time of the edge that last moved each output


@dataclass
class Cycle:
    number: int
    kind: str
    spacer: int
    rail: str                # the output whose captured value races the release
    captured: int
    release: int = None      # event indices
    follow: int = None
    spacer_move: int = None


@dataclass
class Plan:
    events: list = field(default_factory=list)
    intervals: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    stop: float = 0.0


class Walk:
    """Builds a plan edge by edge, with the levels that the cell's function gives."""

    def __init__(self, function):
        self.function, self.plan = function, Plan()
        self.levels = dict(START_LEVELS)
        self.state, shown = function.settle(self.vector())
        if self.state is None:
            raise UmdrilError(f"{CELL}: the function has no state at the start levels {START_LEVELS}")
        self.shown = dict(zip(function.outputs, shown))
        self.moved = {out: None for out in function.outputs}
        self.since = 0.0

    def vector(self):
        return tuple(self.levels[pin] for pin in self.function.inputs)

    def move(self, time, pin, level, complement=None):
        if time < self.since:
            raise UmdrilError(f"edge of {pin} at {time:.4f} ns does not follow the one at {self.since:.4f} ns")
        self.plan.intervals.append(Interval(self.since, time, dict(self.levels), dict(self.shown), dict(self.moved)))
        self.levels[pin] = level
        if pin == "KO":
            self.levels["NKO"] = 1 - level
        state, shown = self.function.settle(self.vector(), self.state)
        if state is None:
            raise UmdrilError(f"{CELL}: {pin} to {level} at {time:.4f} ns reaches inputs {self.levels}, which are not legal")
        shown = dict(zip(self.function.outputs, shown))
        moved = tuple(out for out in shown if shown[out] != self.shown[out])

        # The outputs are unknown until the first sleep forces them, so the first edge counts as moving them all
        first = not self.plan.events
        for out in self.function.outputs:
            if first or out in moved:
                self.moved[out] = time
        self.state, self.shown, self.since = state, shown, time
        self.plan.events.append(Event(time, pin, level, moved, complement))
        return len(self.plan.events) - 1

    def close(self, stop):
        self.plan.intervals.append(Interval(self.since, stop, dict(self.levels), dict(self.shown), dict(self.moved)))
        self.plan.stop = stop
        return self.plan


def data_rails(kind, spacer):
    """(rail that leaves the spacer for DATA, rail that moves to the next spacer) of a cycle."""
    one = "D0" if kind == "data0" else "D1"
    zero = "D1" if one == "D0" else "D0"
    return (one, zero) if spacer == 0 else (zero, one)


def build(function, passes=1, timing=None, hold=PHASE_NS, response=PHASE_NS):
    """The cycles of cycle.CYCLES, repeated passes times. timing(cycle, pass, release start) gives the source starts of
    KO and NKO at the release, for a race; else both follow the release by LAG_NS. D moves to the next spacer response
    after the release, and the next sleep follows hold later."""
    walk, time, number = Walk(function), LEAD_IN_NS, 0
    for each in range(passes):
        for kind, spacer in cycle.CYCLES:
            number += 1
            entered, left = data_rails(kind, spacer)
            entry = Cycle(number, kind, spacer, "Q" + entered[1], 1 - spacer)
            release = RELEASES[spacer]
            walk.move(time, release["pin"], 1 - release["level"])
            walk.move(time + LAG_NS, "KO", 1)
            walk.move(time + PHASE_NS, entered, 1 - spacer)

            # Release, and KO falling after it or, for a negative lead, ahead of it
            released = time + 2 * PHASE_NS
            ko, nko = (released + LAG_NS, None) if timing is None else timing(entry, each, released)
            earliest, latest = time + PHASE_NS + SETTLE_NS, released + response - SETTLE_NS
            starts = [ko] if nko is None else [ko, nko]
            if not (earliest < min(starts) and max(starts) < latest):
                raise UmdrilError(f"cycle {number}: KO at {ko:.4f} ns does not fit between {earliest:.4f} and {latest:.4f} ns")
            if ko < released:
                entry.follow = walk.move(ko, "KO", 0, complement=nko)
                entry.release = walk.move(released, release["pin"], release["level"])
            else:
                entry.release = walk.move(released, release["pin"], release["level"])
                entry.follow = walk.move(ko, "KO", 0, complement=nko)

            entry.spacer_move = walk.move(released + response, left, 1 - spacer)
            walk.plan.cycles.append(entry)
            time = released + response + hold
    return walk.close(time)


def after_release(entry):
    """Index of the interval that follows both the release and KO."""
    return max(entry.release, entry.follow) + 1


def pwl(plan, pin, vdd_text):
    """The ideal source of one input: straight ramps from each event's start."""
    level = START_LEVELS[pin]
    points = [f"0 {vdd_text if level else 0}"]
    for event in plan.events:
        if event.pin == pin or (pin == "NKO" and event.pin == "KO"):
            start = event.complement if pin == "NKO" and event.complement is not None else event.time
            new = 1 - event.level if pin == "NKO" else event.level
            points += [f"{start:.5f}n {vdd_text if level else 0}", f"{start + SOURCE_RAMP_NS:.5f}n {vdd_text if new else 0}"]
            level = new
    return "PWL(" + " ".join(points) + ")"


def source_times(plan, pin):
    """[(event index, source start, level)] of one input's edges."""
    found = []
    for index, event in enumerate(plan.events):
        if event.pin == pin:
            found.append((index, event.time, event.level))
        elif pin == "NKO" and event.pin == "KO":
            found.append((index, event.complement if event.complement is not None else event.time, 1 - event.level))
    return found


# Netlist and deck

def node(pin, instance=None):
    return pin.lower() if instance is None else f"{pin.lower()}_{instance}"


def runnable(netlist, folder):
    """The netlist as ngspice takes it: a schematic's M cards of the kit's devices become subcircuit calls."""
    path = Path(netlist)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    device = re.compile(r"^(M\S*)((?:\s+\S+){4}\s+sg13_(?:lv|hv)_[np]mos\b)", re.I | re.M)
    if not device.search(text):
        return path
    converted = Path(folder) / f"{path.stem}.ngspice"
    converted.write_text(device.sub(r"X\1\2", text))
    return converted


def connect(ports, instance, where):
    """Nodes of one instance, in the subcircuit's port order: the controls shared, D and Q its own."""
    return cycle.port_nodes(CONTROLS + DATA + tuple(RAIL_OF), ports, where,
                            lambda pin: node(pin) if pin in CONTROLS else node(pin, instance), CELL)


class Measures:
    """The .meas lines of a run, by name."""

    def __init__(self):
        self.lines, self.names = [], []

    def add(self, name, text):
        self.names.append(name)
        self.lines.append(f"meas tran {name} {text}")


def crossing(measures, name, pin, level, vdd, after, share=0.5):
    direction = "rise" if level else "fall"
    measures.add(name, f"when v({node(pin)})={share * vdd:.6g} {direction}=1 td={after:.5f}n")


def transition(measures, name, pin, level, vdd, after):
    direction = "rise" if level else "fall"
    first, last = (0.2, 0.8) if level else (0.8, 0.2)
    measures.add(name, f"trig v({node(pin)}) val={first * vdd:.6g} {direction}=1 td={after:.5f}n "
                       f"targ v({node(pin)}) val={last * vdd:.6g} {direction}=1 td={after:.5f}n")


@dataclass
class Circuit:
    """What every deck of one run shares: the register's netlist and ports, the corner's header and supply, and the loads."""
    netlist: Path
    subckt: str
    ports: list
    header: Path
    vdd: float
    loads: dict
    seed: int


def deck(title, plan, circuit, measures, max_step_ns, options=OPTIONS):
    stdcell = spice.pdk_root() / spice.STDCELL_SPICE
    if not stdcell.is_file():
        raise UmdrilError(f"{stdcell}: the kit's standard-cell netlist is missing")
    data_pins = [node(pin, instance) for instance in range(INSTANCES) for pin in DATA]
    sources = [f"src_{pin.lower()}" for pin in CONTROLS + DATA]
    lines = [
        f"* Umdril tables bench: {title}",
        f".option seed={circuit.seed}",
        options,
        f".include {cycle.path_word(circuit.header)}",
        f".include {cycle.path_word(circuit.netlist)}",
        "",
        "* Drivers: the kit's buffers, scoped so that a kit cell keeps its name",
        f".subckt umdril_drivers {' '.join(node(pin) for pin in CONTROLS)} {' '.join(data_pins)} {' '.join(sources)} VDD VSS",
        f".include {cycle.path_word(stdcell)}",
    ]
    lines += [f"Xdrive_{pin.lower()} {node(pin)} src_{pin.lower()} VDD VSS {CONTROL_BUFFER}" for pin in CONTROLS]
    lines += [f"Xdrive_{node(pin, instance)} {node(pin, instance)} src_{pin.lower()} VDD VSS {DATA_BUFFER}"
              for instance in range(INSTANCES) for pin in DATA]
    lines += [".ends umdril_drivers", "", "* Supplies and ideal sources", "Vcell vdd_cell 0 {vdd}", "Vdrv vdd_drv 0 {vdd}"]
    lines += [f"Vsrc_{pin.lower()} src_{pin.lower()} 0 {pwl(plan, pin, '{vdd}')}" for pin in CONTROLS + DATA]
    lines.append(f"Xdrivers {' '.join(node(pin) for pin in CONTROLS)} {' '.join(data_pins)} {' '.join(sources)} vdd_drv 0 umdril_drivers")
    lines.append("* Registers, instance 0 under test, with max_capacitance on every output")
    for instance in range(INSTANCES):
        lines.append(f"Xreg{instance} {' '.join(connect(circuit.ports, instance, circuit.netlist))} {circuit.subckt}")
        lines += [f"Cload_{node(out, instance)} {node(out, instance)} 0 {circuit.loads[out]:g}f" for out in RAIL_OF]
    step = f"{max_step_ns * 1000:g}p"
    # The transient runs a little past the plan, so that a measure at its end finds a point
    stop = plan.stop + ROWS_STEP_NS
    control = [".control", "set noaskquit", f"tran 1p {stop:.5f}n 0 {step}"]
    control.append("meas tran vdd_deck find v(vdd_cell) at=0.5n")
    control += measures.lines + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(text, folder, name, names, vdd):
    """Run one deck and return its measures. The deck's supply must be the corner's."""
    log = spice.run(text, folder, name)
    found = read_values(log, ["vdd_deck"] + names)
    if abs(found["vdd_deck"] - vdd) > 1e-6 * max(1.0, vdd):
        raise UmdrilError(f"{folder / name}.sp ran at {found['vdd_deck']:g} V where the corner states {vdd:g} V")
    return found


def read_values(log, names):
    """{name: value} of every measure asked for; a log with an error or without one of them fails."""
    problems = spice.errors(log)
    if problems:
        raise UmdrilError(f"the log reports {'; '.join(problems[:3])}")
    return spice.values(log, names)


# Measures of each run

def output_measures(plan, measures):
    """Levels at the end of every settled interval and extremes over every hold window of the output under test."""
    for index, interval in enumerate(plan.intervals):
        if settled(interval):
            for out in interval.outputs:
                measures.add(f"lv_{index}_{out.lower()}", f"find v({node(out, 0)}) at={interval.end:.5f}n")
        for out in interval.outputs:
            window = hold_window(interval, out)
            if window:
                measures.add(f"hi_{index}_{out.lower()}", f"max v({node(out, 0)}) from={window[0]:.5f}n to={window[1]:.5f}n")
                measures.add(f"lo_{index}_{out.lower()}", f"min v({node(out, 0)}) from={window[0]:.5f}n to={window[1]:.5f}n")


def settled(interval):
    """Whether every output has had SETTLE_NS since the edge that last moved it by the end of the interval."""
    return all(time is not None and interval.end - time >= SETTLE_NS for time in interval.moved.values())


def hold_window(interval, out):
    """The part of an interval over which out must hold, or None."""
    if interval.moved[out] is None:
        return None
    start = max(interval.start, interval.moved[out] + SETTLE_NS)
    return (start, interval.end) if start < interval.end else None


def edge_measures(plan, measures, vdd):
    """Transition and 50% crossing of every edge at the pins of the register under test."""
    for pin in CONTROLS + DATA:
        for index, start, level in source_times(plan, pin):
            name = pin.lower()
            pin_node = pin if pin in CONTROLS else f"{pin}_0"
            transition(measures, f"tr_{index}_{name}", pin_node, level, vdd, start)
            crossing(measures, f"at_{index}_{name}", pin_node, level, vdd, start)


# Judging

def off_rail(value, level, vdd):
    """How far a voltage lies from the rail of a logic level, either side, as a share of the rail."""
    return abs(value - level * vdd) / vdd


def excursion(found, name, level, vdd):
    """(share of the rail, voltage) of the farther extreme of a window from the rail of level."""
    extremes = [measure(found, f"hi_{name}"), measure(found, f"lo_{name}")]
    far = max(extremes, key=lambda value: off_rail(value, level, vdd))
    return off_rail(far, level, vdd), far


def measure(found, name):
    if name not in found:
        raise UmdrilError(f"no measure {name} in the run")
    value = found[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UmdrilError(f"measure {name} is {value!r}")
    return value


def judge_rows(plan, found, vdd):
    """(Table 2 rows failed, Table 4 rows failed, details): a row fails when an output of a settled interval that shows it
    lies more than SETTLED of the rail away from its level, or when no settled interval shows it."""
    table2 = {key: [] for key in TABLE2}
    table4 = {key: [] for key in TABLE4}
    for index, interval in enumerate(plan.intervals):
        if not settled(interval):
            continue
        levels = interval.levels
        values = {out: measure(found, f"lv_{index}_{out.lower()}") for out in interval.outputs}
        good = all(off_rail(values[out], interval.outputs[out], vdd) <= SETTLED for out in interval.outputs)
        shown = ", ".join(f"{out} {values[out]:.3f} V (expect {level})" for out, level in interval.outputs.items())
        entry = (good, f"{interval.start:.2f} to {interval.end:.2f} ns: {shown}")
        table2_key = (levels["S0"], levels["NSL"])
        if table2_key in table2:
            table2[table2_key].append(entry)
        table4_key = (levels["KO"], levels["S0"], levels["NSL"])
        if table4_key in table4:
            table4[table4_key].append(entry)
    details = []
    failed = []
    for name, rows, texts in (("Table 2", table2, TABLE2), ("Table 4", table4, TABLE4)):
        count = 0
        for key, entries in rows.items():
            bad = not entries or not all(good for good, _ in entries)
            count += bad
            details.append(f"{name} row {texts[key]}: {'FAIL' if bad else 'pass'}, {len(entries)} intervals" + ("" if entries else ", never shown"))
            details += [f"  {'pass' if good else 'FAIL'} {text}" for good, text in entries]
        failed.append(count)
    return failed[0], failed[1], details


def judge_spacer_hold(plan, found, vdd):
    """(rails failed, details): after a DATA with KO at 0, the D of the rail that holds 0 rises to the all-one spacer,
    and its Q must stay within SETTLED of VSS until the next sleep."""
    failed, details = 0, []
    for entry in plan.cycles:
        if entry.spacer != 0:
            continue
        index = entry.spacer_move + 1
        interval = plan.intervals[index]
        held = [out for out, level in interval.outputs.items() if level == 0 and interval.levels[RAIL_OF[out]] == 1]
        if len(held) != 1 or interval.levels["KO"] != 0 or (interval.levels["S0"], interval.levels["NSL"]) != (0, 1):
            raise UmdrilError(f"cycle {entry.number}: the interval after D moves to the all-one spacer holds no one output at 0 with KO at 0")
        out = held[0]
        share, peak = excursion(found, f"{index}_{out.lower()}", 0, vdd)
        bad = share > SETTLED
        failed += bad
        details.append(f"spacer hold, cycle {entry.number} {entry.kind}: {out} reaches {peak:.4f} V "
                       f"({100 * share:.2f}% of the rail) while {RAIL_OF[out]} rises: {'FAIL' if bad else 'pass'}")
    if not details:
        raise UmdrilError("the plan has no spacer-hold interval")
    return failed, details


def judge_release(plan, found, vdd):
    """(values failed, details): each racing captured value must show on Q at the end of the hold after KO falls."""
    failed, details = 0, []
    for entry in plan.cycles:
        index = after_release(entry)
        if not settled(plan.intervals[index]):
            raise UmdrilError(f"cycle {entry.number}: the interval after KO falls is too short to judge the release")
        value = measure(found, f"lv_{index}_{entry.rail.lower()}")
        bad = off_rail(value, entry.captured, vdd) > SETTLED
        failed += bad
        details.append(f"release, cycle {entry.number}: a {entry.captured} captured on {entry.rail} during the "
                       f"{cycle.SPACERS[entry.spacer]} sleep shows {value:.4f} V: {'FAIL' if bad else 'pass'}")
    return failed, details


def worst_excursion(plan, found, vdd):
    """(percent of the rail, where): the largest excursion of the output under test over every hold window."""
    worst = None
    for index, interval in enumerate(plan.intervals):
        for out, level in interval.outputs.items():
            if not hold_window(interval, out):
                continue
            share, extreme = excursion(found, f"{index}_{out.lower()}", level, vdd)
            if worst is None or share > worst[0]:
                worst = (share, f"{out} at {level} from {interval.start:.2f} to {interval.end:.2f} ns reaches {extreme:.4f} V")
    if worst is None:
        raise UmdrilError("the plan has no hold window")
    return 100 * worst[0], worst[1]


def droop_windows(plan):
    """[(interval index, output, level, window)] of every Q that holds against a D at the opposite level, from SETTLE_NS
    after D moves to the end of the hold."""
    found = []
    for entry in plan.cycles:
        index = entry.spacer_move + 1
        interval = plan.intervals[index]
        for out, level in interval.outputs.items():
            if interval.levels[RAIL_OF[out]] != level and interval.end - interval.start > SETTLE_NS:
                found.append((index, out, level, (interval.start + SETTLE_NS, interval.end)))
    if not found:
        raise UmdrilError("the plan has no hold against the opposite spacer")
    return found


def droop_measures(plan, measures):
    for index, out, level, (start, end) in droop_windows(plan):
        for name, kind in (("hi", "max"), ("lo", "min")):
            measures.add(f"{name}_droop_{index}_{out.lower()}", f"{kind} v({node(out, 0)}) from={start:.5f}n to={end:.5f}n")


def judge_droop(plan, found, vdd):
    """(percent of the rail, details): the largest excursion of a held Q whose D stands at the opposite level."""
    worst, details = None, []
    for index, out, level, (start, end) in droop_windows(plan):
        share, extreme = excursion(found, f"droop_{index}_{out.lower()}", level, vdd)
        details.append(f"droop from {start / 1000:.4f} to {end / 1000:.4f} us: {out} holds {level} with {RAIL_OF[out]} at {1 - level}, "
                       f"reaches {extreme:.5f} V ({100 * share:.4f}% of the rail)")
        worst = share if worst is None else max(worst, share)
    return 100 * worst, details


# Liberty

def library_path(corner, folder=LIBRARIES):
    return Path(folder) / f"umdril_{corner}.lib"


def read_library(path, needed="timing"):
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such Liberty file, so the tables bench has no {CELL} {needed}")
    top = liberty.read(path.read_text(errors="replace"), str(path))
    if top.attributes.get("time_unit") != "1ns" or [value.lower() for value in top.attributes.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise UmdrilError(f"{path}: the bench reads times in 1ns and capacitance in 1 pf, not {top.attributes.get('time_unit')} "
                          f"and {top.attributes.get('capacitive_load_unit')}")
    if top.first("cell", CELL) is None:
        raise UmdrilError(f"{path}: no cell {CELL}")
    return top


def max_capacitance(top, path):
    """{output: max_capacitance in fF} of the register's outputs."""
    found = {}
    for out in RAIL_OF:
        group = top.first("cell", CELL).first("pin", out)
        text = group.attributes.get("max_capacitance") if group else None
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise UmdrilError(f"{path}: {CELL} pin {out} states no max_capacitance") from None
        if not math.isfinite(value) or value <= 0:
            raise UmdrilError(f"{path}: {CELL} pin {out} max_capacitance is {text}")
        found[out] = value * 1000
    return found


def register_load(loads):
    """The q_max_capacitance_ff figure: the lesser max_capacitance of the two outputs."""
    if not loads:
        raise UmdrilError(f"no max_capacitance of {CELL}")
    return min(loads.values())


@dataclass
class Release:
    """One release constraint table, with the order of its indexes."""
    pin: str
    related: str
    group: object
    constrained_first: bool
    where: str

    def value(self, constrained_ns, related_ns):
        """The stated lead (ns) at the given pin transitions, by interpolation."""
        first, second = (constrained_ns, related_ns) if self.constrained_first else (related_ns, constrained_ns)
        return liberty.lookup(self.group, first, second, self.where)


def corner_tables(corner, libraries=LIBRARIES):
    """({spacer: Release}, {figure: reason}) of one corner. A corner with no Liberty file yet has no release
    constraint, so constraint_failed is left out with the reason, and signoff fails its row. A Liberty that is
    there but unreadable, or lacks the constraint, stops the run."""
    path = library_path(corner, libraries)
    if not path.is_file():
        return {}, {"constraint_failed": f"{path} is not there, so no release constraint is stated at {corner}"}
    top = read_library(path, f"release constraint at {corner}")
    return {spacer: release_table(top, path, spacer) for spacer in RELEASES}, {}


def release_table(top, path, spacer):
    """The release constraint of one kind of release from the register's Liberty."""
    release = RELEASES[spacer]
    where = f"{path}: {CELL} {release['type']} of {release['pin']} on {release['related']}"
    pin = top.first("cell", CELL).first("pin", release["pin"])
    timings = [group for group in (pin.all("timing") if pin else [])
               if group.attributes.get("timing_type") == release["type"] and group.attributes.get("related_pin") == release["related"]]
    if len(timings) != 1:
        raise UmdrilError(f"{where}: {'no' if not timings else 'more than one'} release constraint in the Liberty")
    group = timings[0].first(release["table"])
    if group is None:
        raise UmdrilError(f"{where}: no {release['table']} table")
    template = top.first("lu_table_template", group.names[0] if group.names else None)
    if template is None:
        raise UmdrilError(f"{where}: the table's template {group.names} is not in the library")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables == ("constrained_pin_transition", "related_pin_transition"):
        return Release(release["pin"], release["related"], group, True, where)
    if variables == ("related_pin_transition", "constrained_pin_transition"):
        return Release(release["pin"], release["related"], group, False, where)
    raise UmdrilError(f"{where}: template {group.names[0]} indexes {variables}, not the two pin transitions")


def moved_lead(value_ps):
    """The lead moved toward failure: by SHORT of the value's magnitude, or SHORT_LEAST_PS, whichever is more."""
    return value_ps - max(SHORT * abs(value_ps), SHORT_LEAST_PS)


# Runs

@dataclass
class Result:
    figures: dict
    details: list
    folder: Path
    unmeasured: dict = None     # figure: why it was not measured


def edges_of(plan, found, pin, index):
    """(pin 50% time, driver delay, transition), ns, of the edge of pin at event index."""
    for at, start, level in source_times(plan, pin):
        if at == index:
            name = pin.lower()
            crossed = measure(found, f"at_{index}_{name}") * 1e9
            return crossed, crossed - start - SOURCE_RAMP_NS / 2, measure(found, f"tr_{index}_{name}") * 1e9
    raise UmdrilError(f"event {index} does not move {pin}")


def transitions_text(plan, found):
    lines = []
    for pin in CONTROLS + DATA:
        for level, word in ((1, "rise"), (0, "fall")):
            values = [measure(found, f"tr_{index}_{pin.lower()}") * 1e12 for index, _, edge in source_times(plan, pin) if edge == level]
            delays = [edges_of(plan, found, pin, index)[1] * 1e3 for index, _, edge in source_times(plan, pin) if edge == level]
            if values:
                lines.append(f"pin {pin} {word}: transition {min(values):.1f} to {max(values):.1f} ps, "
                             f"driver delay {min(delays):.1f} to {max(delays):.1f} ps")
    return lines


def race(function, rows, found, stated, tables, circuit, folder, corner, note):
    """The races: a first pass at the stated leads, a second with the leads moved toward failure. KO and NKO are timed
    from the drivers' delays in the rows run, and shifted by what the last run missed at the pins."""
    count, targets, shifts = len(rows.cycles), {}, {}

    def timing(entry, each, release_start):
        source = rows.cycles[(entry.number - 1) % count]
        table = tables[entry.spacer]
        _, delay, _ = edges_of(rows, found, table.pin, source.release)
        _, ko_delay, _ = edges_of(rows, found, "KO", source.follow)
        _, nko_delay, _ = edges_of(rows, found, "NKO", source.follow)
        lead = stated[source.number] if each == 0 else moved_lead(stated[source.number])
        targets[entry.number] = (source, lead)
        follow = release_start + SOURCE_RAMP_NS / 2 + delay + lead / 1000 + shifts.get(entry.number, 0.0)
        return follow - SOURCE_RAMP_NS / 2 - ko_delay, follow - SOURCE_RAMP_NS / 2 - nko_delay

    for attempt in range(1, RACE_RUNS + 1):
        races = build(function, passes=2, timing=timing, response=RACE_RESPONSE_NS)
        measures = Measures()
        output_measures(races, measures)
        edge_measures(races, measures, circuit.vdd)
        where = folder / f"races{attempt}"
        raced = simulate(deck(f"{CELL} release races at {corner}, run {attempt}", races, circuit, measures, RACE_STEP_NS), where, "races",
                         measures.names, circuit.vdd)
        misses = {}
        for entry in races.cycles:
            achieved = achieved_lead(races, raced, tables, entry)
            misses[entry.number] = achieved - targets[entry.number][1]
        worst = max(misses, key=lambda number: abs(misses[number]))
        note([f"race run {attempt}: the leads at the pins miss their aim by up to {misses[worst]:+.2f} ps (cycle {worst})"])
        if abs(misses[worst]) <= LEAD_TOLERANCE_PS:
            return raced, races, targets
        for number, miss in misses.items():
            shifts[number] = shifts.get(number, 0.0) - miss / 1000
    raise UmdrilError(f"after {RACE_RUNS} race runs the lead of cycle {worst} misses its aim by {misses[worst]:+.2f} ps at the pins, "
                      f"more than {LEAD_TOLERANCE_PS:g} ps; see {where}")


def achieved_lead(plan, found, tables, entry):
    """Lead (ps) of the related pin's 50% crossing after the released pin's, at the pins."""
    table = tables[entry.spacer]
    released, _, _ = edges_of(plan, found, table.pin, entry.release)
    followed, _, _ = edges_of(plan, found, table.related, entry.follow)
    return (followed - released) * 1000


def judge_races(plan, found, targets, tables, vdd):
    """(races failed, details): a race fails when its captured value is lost at the stated lead, or still stores with the
    lead moved toward failure. Each race runs once in each of the plan's two passes."""
    count = len(plan.cycles) // 2
    verdicts, details = {}, []
    for entry in plan.cycles:
        source, lead = targets[entry.number]
        table = tables[entry.spacer]
        achieved = achieved_lead(plan, found, tables, entry)
        ko, _, _ = edges_of(plan, found, "KO", entry.follow)
        nko, _, _ = edges_of(plan, found, "NKO", entry.follow)
        value = measure(found, f"lv_{after_release(entry)}_{entry.rail.lower()}")
        stores = off_rail(value, entry.captured, vdd) <= SETTLED
        first = entry.number <= count
        good = stores if first else not stores
        verdicts.setdefault(source.number, []).append(good)
        details.append(f"race, cycle {source.number} {'at the stated lead' if first else 'moved toward failure'}: a {entry.captured} "
                       f"on {entry.rail}, {table.related} {achieved:+.2f} ps after {table.pin} (aimed {lead:+.2f} ps, NKO "
                       f"{1000 * (nko - ko):+.1f} ps after KO), {entry.rail} ends at {value:.4f} V, {'stores' if stores else 'lost'}: "
                       f"{'pass' if good else 'FAIL'}")
    if sorted(len(each) for each in verdicts.values()) != [2] * count:
        raise UmdrilError("every race must run once at the stated lead and once moved toward failure")
    return sum(not all(each) for each in verdicts.values()), details


def run(netlist, folder, corner, header=None, vdd=None, seed=1, libraries=LIBRARIES, limits=spice.LIMITS, cells_folder=CELLS,
        report=None):
    """Run the bench at one corner. Give header and vdd as signoff does, or neither for a header of the project's own.
    report, if given, takes each line of detail as soon as it is known."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        at = spice.corner(corner, limits)
        header = folder / "header.spice"
        header.write_text(spice.header(at))
        vdd = at.vdd
    if vdd is None:
        raise UmdrilError("a header needs its supply")
    if not Path(header).is_file():
        raise UmdrilError(f"{header}: no such header")
    function = cells.load(CELL, cells_folder).function
    details = []

    def note(lines):
        details.extend(lines)
        if report:
            for line in lines:
                report(line)

    # Liberty: the typical load, and the release constraints of this corner
    typical_path = library_path(TYPICAL, libraries)
    loads = max_capacitance(read_library(typical_path, "max_capacitance of Q at the typical corner"), typical_path)
    tables, unmeasured = corner_tables(corner, libraries)
    note([f"load on every Q: {', '.join(f'{out} {value:g} fF' for out, value in loads.items())} ({typical_path.name})"])
    note([f"not measured: {name} ({why})" for name, why in unmeasured.items()])

    # Netlist
    target = runnable(netlist, folder)
    subckt, ports = cycle.subcircuit(target, [Path(netlist).stem, CELL])
    circuit = Circuit(target, subckt, ports, Path(header), vdd, loads, seed)

    # Rows, releases, glitches, and the drivers' delays
    rows = build(function)
    measures = Measures()
    output_measures(rows, measures)
    edge_measures(rows, measures, vdd)
    found = simulate(deck(f"{CELL} rows at {corner}", rows, circuit, measures, ROWS_STEP_NS), folder / "rows", "rows", measures.names, vdd)
    note(transitions_text(rows, found))
    t2_failed, t4_failed, row_details = judge_rows(rows, found, vdd)
    hold_failed, hold_details = judge_spacer_hold(rows, found, vdd)
    release_failed, release_details = judge_release(rows, found, vdd)
    glitch_pct, glitch_where = worst_excursion(rows, found, vdd)
    note(row_details + hold_details + release_details + [f"largest hold excursion {glitch_pct:.3f}%: {glitch_where}"])

    # Release constraint at this corner's pin transitions
    stated = {}
    for entry in rows.cycles if tables else []:
        table = tables[entry.spacer]
        _, _, constrained = edges_of(rows, found, table.pin, entry.release)
        _, _, related = edges_of(rows, found, table.related, entry.follow)
        stated[entry.number] = table.value(constrained, related) * 1000
        note([f"release constraint, cycle {entry.number}: {table.pin} {constrained * 1000:.1f} ps against {table.related} "
              f"{related * 1000:.1f} ps gives {stated[entry.number]:.1f} ps"])
    if tables:
        raced, races, targets = race(function, rows, found, stated, tables, circuit, folder, corner, note)
        constraint_failed, verdict_details = judge_races(races, raced, targets, tables, vdd)
        note(verdict_details)

    # Retention over 10 us against the opposite spacer
    droop_plan = build(function, hold=HOLD_NS)
    measures = Measures()
    droop_measures(droop_plan, measures)
    held = simulate(deck(f"{CELL} retention at {corner}", droop_plan, circuit, measures, HOLD_STEP_NS, HOLD_OPTIONS), folder / "droop",
                    "droop", measures.names, vdd)
    droop_pct, droop_details = judge_droop(droop_plan, held, vdd)
    note(droop_details)

    figures = {
        "t2_failed": t2_failed,
        "t4_failed": t4_failed,
        "spacer_hold_failed": hold_failed,
        "release_failed": release_failed,
        "glitch_pct": glitch_pct,
        "hold_droop_pct": droop_pct,
        "q_max_capacitance_ff": register_load(loads),
    }
    if tables:
        figures["constraint_failed"] = constraint_failed
    return Result(figures, details, folder, unmeasured)


def print_figures(figures, stream=sys.stdout, unmeasured=None):
    """Print every figure, or for each one that is not there, the reason it was not measured."""
    unmeasured = unmeasured or {}
    for name in FIGURES:
        if name not in figures:
            if name not in unmeasured:
                raise UmdrilError(f"{name} was neither measured nor given a reason")
            continue
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UmdrilError(f"{name} is {value!r}")
    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {int(value):d}" if name in COUNTS else f"{name} = {value:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umdril.tables", description=f"Tables bench of {CELL}")
    parser.add_argument("--netlist", help=f"netlist of {CELL} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the specification (default $SIGNOFF_CORNER with $SIGNOFF_HEADER)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--libraries", default=str(LIBRARIES), help="folder of umdril_CORNER.lib")
    parser.add_argument("--limits", default=str(spice.LIMITS), help="specification that holds the corner, outside signoff")
    arguments = parser.parse_args(argv)

    def detail(line):
        print(line, file=sys.stderr, flush=True)

    try:
        given = [arguments.netlist, arguments.corner, arguments.folder]
        if any(given):
            if not all(given):
                raise UmdrilError("outside signoff, give --netlist, --corner and --folder together")
            result = run(arguments.netlist, arguments.folder, arguments.corner, libraries=arguments.libraries, limits=arguments.limits,
                         report=detail)
        else:
            given = spice.signoff_environment(("NETLIST", "HEADER", "DIR", "VDD", "CORNER"))
            result = run(given.netlist, given.folder, given.corner, header=given.header, vdd=given.vdd, seed=given.seed,
                         libraries=arguments.libraries, report=detail)
        print_figures(result.figures, unmeasured=result.unmeasured)
        for name, why in (result.unmeasured or {}).items():
            print(f"tables bench: {name} not measured, so signoff fails its row: {why}", file=sys.stderr)
    except UmdrilError as error:
        print(f"tables bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
