"""Register rail study"""

import argparse
import datetime
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import UmdrilError, liberty, spice
from .characterise import OPTIONS, RAMP, REFERENCE_SLEW
from .constraints import INDEX, RESPONSE, SHORT

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m umdril.rail_study"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
RETENTION_CORNERS = ("slow_1p08V_125C", "typ_1p20V_125C")

# Typical process at the slow corner's temperature, for retention only
HOT_TYPICAL = spice.Corner("typ_1p20V_125C", "tt", 1.2, 125)

LOADS_FF = (1, 2, 10, 30)
MAX_WORKERS = 3

# Release search: lead of KO's 50% point after the sleep's 50% point, ps
BRACKET_PS = (-400.0, 1200.0)
RESOLUTION_PS = 1.0

# Release runs: first edge at RELEASE_AT_NS. Q must show the captured value RESPONSE ns after the later edge, as in the
# characterisation's search, and still show it STAY_NS after that edge.
RELEASE_AT_NS = 0.7
STAY_NS = 3.0
RELEASE_MAX_STEP = "10p"

# Every transient runs TAIL_NS past its last measure, so that a measure at the end is inside the run
TAIL_NS = 0.05

# A level counts as shown when it lies within this share of VDD of its rail
SHOWN = 0.1

# Retention: KO falls, then D moves to the opposite spacer and the rail holds for HOLD_NS. The print step of
# the transient also sets its longest time step.
HOLD_KO_NS = 1.0
HOLD_D_NS = 2.0
HOLD_NS = 10000.0
HOLD_PRINT_STEP = "10n"
HOLD_LOAD_FF = 1

# Fight by transient: the sleep is asserted at FIGHT_EDGE_NS, the supply current averaged over FIGHT_WINDOW_NS
FIGHT_EDGE_NS = 0.5
FIGHT_WINDOW_NS = (1.5, 3.5)
FIGHT_MAX_STEP = "5p"

# Trip point sweep step, V
TRIP_STEP = 0.001

# Largest difference of the fight by transient from the operating point, as a share of the latter
FIGHT_AGREEMENT = 0.05

# Liberty: the release constraints of the rail and the transition at which the study runs, ns
RELEASES = {"set": ("S0", "KO", "non_seq_setup_falling", "fall_constraint"),
            "reset": ("NSL", "NKO", "non_seq_setup_rising", "rise_constraint")}
TRANSITION_NS = REFERENCE_SLEW

# The bench is also run at the constraint index point nearest TRANSITION_NS, where the Liberty holds a searched value
GRID_NS = min(INDEX, key=lambda point: abs(point - TRANSITION_NS))

SLEEPS = ("all-zero", "all-one")


@dataclass(frozen=True)
class Rail:
    data: str
    output: str
    inner: str


CELLS = {
    "mtdreg_x1": (Rail("D", "Q", "x"),),
    "mtdreg2_x1": (Rail("D0", "Q0", "x0"), Rail("D1", "Q1", "x1")),
}
CONTROLS = ("KO", "NKO", "S0", "NSL")

# Write paths: the sleep that holds Q against the captured value, and that value
PATHS = {"set": ("all-zero", 1), "reset": ("all-one", 0)}


def forced(sleep):
    """The level of Q under a sleep."""
    if sleep not in SLEEPS:
        raise UmdrilError(f"no sleep {sleep!r} (known: {', '.join(SLEEPS)})")
    return int(sleep == "all-one")


# Arithmetic

def margin_pct(path, inner, trip, vdd):
    """Static write margin in % of VDD: how far the settled X lies past the trip point toward the captured value."""
    if path == "set":
        return 100 * (trip - inner) / vdd
    if path == "reset":
        return 100 * (inner - trip) / vdd
    raise UmdrilError(f"no write path {path!r} (known: set, reset)")


def droop_pct(level, extreme, vdd):
    """How far a node held at level (0 or 1) has moved toward the other rail, in % of VDD."""
    if level not in (0, 1):
        raise UmdrilError(f"a held level is 0 or 1, not {level!r}")
    return 100 * (vdd - extreme if level else extreme) / vdd


def worst(rows, key, greatest=False):
    """The row with the least value of key, or the greatest."""
    if not rows:
        raise UmdrilError(f"no rows to pick the worst {key} from")
    values = [row[key] for row in rows]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise UmdrilError(f"{key}: a row has no finite value ({values})")
    return (max if greatest else min)(rows, key=lambda row: row[key])


def release_judged(stated_ps, least_ps):
    """(stores, lost when moved) for a stated release against the least lead that stores: the value must store, and
    must be lost when moved toward failure by 30% of its magnitude or 5 ps, whichever is more."""
    moved = stated_ps - max(0.3 * abs(stated_ps), 5.0)
    return least_ps <= stated_ps, moved < least_ps


def fight_agrees(operating_ua, transient_ua):
    """Whether the fight by transient lies within FIGHT_AGREEMENT of the operating point."""
    return abs(transient_ua - operating_ua) <= FIGHT_AGREEMENT * abs(operating_ua)


def shown(volts, level, vdd):
    return abs(volts - level * vdd) <= SHOWN * vdd


# Bisection

class Bisection:
    """Least passing point between a bottom that fails and a top that passes."""

    def __init__(self, low, high, resolution, name="bisection"):
        if not (low < high) or resolution <= 0:
            raise UmdrilError(f"{name}: bracket {low:g} to {high:g} at resolution {resolution:g} is empty")
        self.low, self.high, self.resolution, self.name = low, high, resolution, name
        self.checked = False

    @property
    def steps(self):
        return max(0, math.ceil(math.log2((self.high - self.low) / self.resolution)))

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def check_ends(self, low_passes, high_passes):
        if not high_passes:
            raise UmdrilError(f"{self.name}: fails at the top of its bracket, {self.high:g}")
        if low_passes:
            raise UmdrilError(f"{self.name}: passes at the bottom of its bracket, {self.low:g}")
        self.checked = True

    def record(self, point, passes):
        if not self.checked:
            raise UmdrilError(f"{self.name}: the ends of the bracket are not checked yet")
        if not (self.low < point < self.high):
            raise UmdrilError(f"{self.name}: {point:g} lies outside {self.low:g} to {self.high:g}")
        if passes:
            self.high = point
        else:
            self.low = point

    @property
    def edge(self):
        if not self.checked or self.high - self.low > self.resolution:
            raise UmdrilError(f"{self.name}: not done, {self.low:g} to {self.high:g}")
        return self.high


def bisect(passes, low, high, resolution, name="bisection"):
    """The least point at which passes(point) holds, to within resolution."""
    search = Bisection(low, high, resolution, name)
    search.check_ends(passes(low), passes(high))
    for _ in range(search.steps):
        point = search.middle
        search.record(point, passes(point))
    return search.edge


# Netlists

def subcircuit(path, cell):
    """(ports, body lines, net names in lower case) of the cell's subcircuit in an extracted netlist."""
    found = spice.subcircuits(path).get(cell.lower())
    if found is None:
        raise UmdrilError(f"{path}: no .subckt {cell}")
    nets = {word.lower() for line in found.body if not line.lstrip().startswith("*") for word in line.split()[1:] if "=" not in word}
    return found.ports, found.body, nets


def probe(path, cell):
    """The cell's subcircuit as CELL_probe, with the inner node of every rail added to its ports."""
    ports, body, nets = subcircuit(path, cell)
    wanted = {port.lower() for port in [rail.data for rail in CELLS[cell]] + [rail.output for rail in CELLS[cell]] + list(CONTROLS) + ["VDD", "VSS"]}
    missing = sorted(wanted - {port.lower() for port in ports})
    if missing:
        raise UmdrilError(f"{path}: .subckt {cell} has no port {', '.join(missing)}")
    inner = [rail.inner for rail in CELLS[cell]]
    absent = [name for name in inner if name.lower() not in nets]
    if absent:
        raise UmdrilError(f"{path}: {cell} has no inner net {', '.join(absent)}")
    lines = [f".subckt {cell}_probe {' '.join(ports + inner)}", *body, f".ends {cell}_probe"]
    return ports + inner, "\n".join(lines) + "\n"


class Deck:
    """An ngspice deck of cell instances, each with its own sources and supply."""

    def __init__(self, title, corner):
        self.corner, self.vdd = corner, corner.vdd
        self.lines = [f"* {title}", spice.header(corner).rstrip(), OPTIONS]
        self.included = {}

    def include(self, cell, netlist):
        if cell not in self.included:
            ports, text = probe(netlist, cell)
            self.included[cell] = ports
            self.lines.append(text.rstrip())
        return self.included[cell]

    def source(self, node, value):
        """A source on node: a level (0 or 1), or a list of (ns, level) points of straight ramps."""
        if isinstance(value, (int, float)):
            self.lines.append(f"v_{node} {node} 0 {value * self.vdd:.6g}")
            return
        points = " ".join(f"{at:.6f}n {level * self.vdd:.6g}" for at, level in value)
        self.lines.append(f"v_{node} {node} 0 pwl({points})")

    def instance(self, tag, cell, netlist, levels, load_ff, inner=None):
        """Instance tag of the cell with sources at levels ({pin: level or points}), load_ff on each output, and the
        inner nodes as tag_x... (or all on the node inner, for a sweep)."""
        ports = self.include(cell, netlist)
        outputs = [rail.output for rail in CELLS[cell]]
        inners = [rail.inner for rail in CELLS[cell]]
        nodes = []
        for port in ports:
            key = port.lower()
            if key == "vdd":
                nodes.append(f"{tag}_vdd")
            elif key == "vss":
                nodes.append("0")
            elif key in (name.lower() for name in inners):
                nodes.append(inner or f"{tag}_{key}")
            else:
                nodes.append(f"{tag}_{key}")
        self.lines.append(f"x{tag} {' '.join(nodes)} {cell}_probe")
        self.lines.append(f"vdd_{tag} {tag}_vdd 0 {self.vdd:.6g}")
        inputs = [port for port in ports if port.lower() not in {"vdd", "vss", *(name.lower() for name in outputs + inners)}]
        for port in inputs:
            if port not in levels:
                raise UmdrilError(f"instance {tag} of {cell}: no level for {port}")
            self.source(f"{tag}_{port.lower()}", levels[port])
        self.lines += [f"c_{tag}_{out.lower()} {tag}_{out.lower()} 0 {load_ff:g}f" for out in outputs]

    def text(self, control):
        return "\n".join(self.lines + [".control", "set noaskquit", *control, "quit", ".endc", ".end"]) + "\n"


def ramp(start_level, edges, transition=TRANSITION_NS):
    """PWL points from a level and (50% time in ns, new level) edges, straight ramps of the transition (20% to 80%, ns)."""
    length = transition * RAMP
    points, level = [(0.0, start_level)], start_level
    for middle, new in sorted(edges):
        if new == level:
            continue
        points += [(middle - length / 2, level), (middle + length / 2, new)]
        level = new
    return points


def control_levels(sleep, ko):
    return {"S0": int(sleep == "all-zero"), "NSL": int(sleep != "all-one"), "KO": ko, "NKO": 1 - ko}


def run_deck(text, folder):
    """One ngspice run in a fresh folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    return spice.run(text, folder, "run")


# Static margin and fight

def states(cell):
    """(tag, sleep, data levels) of the operating points: each sleep with every data pattern, KO = 1."""
    rails = len(CELLS[cell])
    patterns = [(1,), (0,)] if rails == 1 else [(1, 0), (0, 1), (1, 1), (0, 0)]
    found = []
    for sleep in SLEEPS:
        for data in patterns:
            data = tuple(1 - level for level in data) if sleep == "all-one" else data
            found.append((f"op{len(found)}", sleep, data))
    return found


def operating_points(cell, netlist, corner, folder):
    """Supply current, X and Q of every state at its operating point, and each rail's trip point from a DC sweep."""
    rails, vdd = CELLS[cell], corner.vdd
    deck = Deck(f"{cell} operating points and trip point at {corner.name}", corner)
    for tag, sleep, data in states(cell):
        levels = control_levels(sleep, 1) | {rail.data: level for rail, level in zip(rails, data)}
        deck.instance(tag, cell, netlist, levels, 1)
    deck.instance("trip", cell, netlist, control_levels("awake", 0) | {rail.data: 0 for rail in rails}, 1, inner="trip_x")
    deck.source("trip_x", 0)
    control, names = ["op"], []
    for tag, _, _ in states(cell):
        control.append(f"let i_{tag} = -i(vdd_{tag})")
        names.append(f"i_{tag}")
        for number, rail in enumerate(rails):
            control += [f"let x_{tag}_{number} = v({tag}_{rail.inner.lower()})", f"let q_{tag}_{number} = v({tag}_{rail.output.lower()})"]
            names += [f"x_{tag}_{number}", f"q_{tag}_{number}"]
    control += [f"print {name}" for name in names]
    control.append(f"dc v_trip_x 0 {vdd:.6g} {TRIP_STEP:g}")
    for number, rail in enumerate(rails):
        control.append(f"meas dc trip_{number} when v(trip_{rail.output.lower()})={vdd / 2:.6g}")
        names.append(f"trip_{number}")
    found = spice.values(run_deck(deck.text(control), folder), names)

    points = []
    for tag, sleep, data in states(cell):
        points.append({"sleep": sleep, "data": list(data), "current_ua": found[f"i_{tag}"] * 1e6,
                       "power_uw": found[f"i_{tag}"] * vdd * 1e6,
                       "inner_v": [found[f"x_{tag}_{number}"] for number in range(len(rails))],
                       "output_v": [found[f"q_{tag}_{number}"] for number in range(len(rails))],
                       "fighting": [level != forced(sleep) for level in data]})
    trips = [found[f"trip_{number}"] for number in range(len(rails))]
    return points, trips


def margins(cell, points, trips, vdd):
    """Static write margin of each rail's set and reset path, from the state in which that rail alone fights."""
    rails, found = CELLS[cell], []
    for number, rail in enumerate(rails):
        for path, (sleep, level) in PATHS.items():
            data = [level if other == number else 1 - level for other in range(len(rails))]
            point = next((each for each in points if each["sleep"] == sleep and each["data"] == data), None)
            if point is None:
                raise UmdrilError(f"{cell}: no operating point with {rail.data} fighting alone under the {sleep} sleep")
            inner = point["inner_v"][number]
            found.append({"rail": rail.output, "path": path, "sleep": sleep, "inner_v": inner, "trip_v": trips[number],
                          "output_v": point["output_v"][number], "margin_pct": margin_pct(path, inner, trips[number], vdd)})
    return found


def transient_fight(cell, netlist, corner, folder, cases):
    """Mean supply current (uA) of each (sleep, data levels) case over a window after the sleep is asserted, from
    a transient that starts awake with KO = 1."""
    rails = CELLS[cell]
    deck = Deck(f"{cell} fight by transient at {corner.name}", corner)
    for number, (sleep, data) in enumerate(cases):
        levels = control_levels("awake", 1) | {rail.data: level for rail, level in zip(rails, data)}
        pin = "S0" if sleep == "all-zero" else "NSL"
        levels[pin] = ramp(levels[pin], [(FIGHT_EDGE_NS, 1 - levels[pin])])
        deck.instance(f"t{number}", cell, netlist, levels, 1)
    start, end = FIGHT_WINDOW_NS
    control = [f"tran 1p {end + TAIL_NS:.6f}n 0 {FIGHT_MAX_STEP}"]
    control += [f"meas tran i_t{number} avg i(vdd_t{number}) from={start:g}n to={end:g}n" for number in range(len(cases))]
    found = spice.values(run_deck(deck.text(control), folder), [f"i_t{number}" for number in range(len(cases))])
    return [-found[f"i_t{number}"] * 1e6 for number in range(len(cases))]


# Release

@dataclass
class Lane:
    cell: str
    rail: int
    path: str
    load_ff: float
    transition: float = TRANSITION_NS
    search: Bisection = None

    @property
    def name(self):
        return f"{self.cell} {CELLS[self.cell][self.rail].output} {self.path} path at {self.load_ff:g} fF"


def lane_levels(lane, lead_ps):
    """Sources of one release run: the rail's sleep holds Q against the captured value, KO falls lead_ps after the release."""
    rails = CELLS[lane.cell]
    sleep, level = PATHS[lane.path]
    levels = control_levels(sleep, 1)
    pin = "S0" if lane.path == "set" else "NSL"
    levels[pin] = ramp(levels[pin], [(RELEASE_AT_NS, 1 - levels[pin])], lane.transition)
    falls = RELEASE_AT_NS + lead_ps / 1000
    levels["KO"] = ramp(1, [(falls, 0)], lane.transition)
    levels["NKO"] = ramp(0, [(falls, 1)], lane.transition)
    for number, rail in enumerate(rails):
        levels[rail.data] = level if number == lane.rail else 1 - level
    return levels, max(RELEASE_AT_NS, falls) + lane.transition * RAMP / 2


def release_step(lanes, leads, netlists, corner, folder):
    """Whether each lane stores its captured value at its lead, all in one run."""
    deck = Deck(f"release step at {corner.name}", corner)
    control, names = [], []
    for number, (lane, lead) in enumerate(zip(lanes, leads)):
        levels, later = lane_levels(lane, lead)
        tag = f"r{number}"
        deck.instance(tag, lane.cell, netlists[lane.cell], levels, lane.load_ff)
        output = CELLS[lane.cell][lane.rail].output.lower()
        control += [f"meas tran {tag}_reached find v({tag}_{output}) at={later + RESPONSE:.6f}n",
                    f"meas tran {tag}_stays find v({tag}_{output}) at={later + STAY_NS:.6f}n"]
        names += [f"{tag}_reached", f"{tag}_stays"]
    stop = max(lane_levels(lane, lead)[1] for lane, lead in zip(lanes, leads)) + STAY_NS
    control.insert(0, f"tran 1p {stop + TAIL_NS:.6f}n 0 {RELEASE_MAX_STEP}")
    found = spice.values(run_deck(deck.text(control), folder), names)
    return [shown(found[f"r{number}_reached"], PATHS[lane.path][1], corner.vdd) and shown(found[f"r{number}_stays"], PATHS[lane.path][1], corner.vdd)
            for number, lane in enumerate(lanes)]


def release_times(cell, netlist, corner, folder, loads=LOADS_FF, transition=TRANSITION_NS, bracket=BRACKET_PS,
                  resolution=RESOLUTION_PS, log=None):
    """Least lead (ps) of the release before KO falls at which each rail's captured value reaches Q and stays, for each
    path and load, by bisection with one run per step."""
    folder = Path(folder)
    lanes = [Lane(cell, number, path, load, transition) for number in range(len(CELLS[cell])) for path in PATHS for load in loads]
    for lane in lanes:
        lane.search = Bisection(*bracket, resolution, f"{lane.name} at {corner.name}")
    netlists = {cell: netlist}

    # Check both ends of every bracket in one run
    results = release_step(lanes + lanes, [bracket[0]] * len(lanes) + [bracket[1]] * len(lanes), netlists, corner, folder / "step00")
    for lane, low, high in zip(lanes, results[:len(lanes)], results[len(lanes):]):
        lane.search.check_ends(low, high)
    steps = lanes[0].search.steps
    for step in range(1, steps + 1):
        if log:
            log(f"{cell} at {corner.name}: release step {step} of {steps}")
        points = [lane.search.middle for lane in lanes]
        for lane, point, passes in zip(lanes, points, release_step(lanes, points, netlists, corner, folder / f"step{step:02d}")):
            lane.search.record(point, passes)
    return [{"rail": CELLS[cell][lane.rail].output, "path": lane.path, "load_ff": lane.load_ff, "transition_ps": transition * 1e3,
             "release_ps": lane.search.edge, "resolution_ps": lane.search.high - lane.search.low} for lane in lanes]


# Retention

def retention(netlists, corner, folder):
    """Droop of Q and X of every rail holding each level with KO = 0 and D at the opposite spacer, over HOLD_NS."""
    vdd = corner.vdd
    deck = Deck(f"retention at {corner.name}", corner)
    cases = []
    for cell, rails in CELLS.items():
        for number, rail in enumerate(rails):
            for held in (0, 1):
                # The other rail holds the complement, as in a DATA value
                start = {each.data: (held if other == number else 1 - held) for other, each in enumerate(rails)}
                levels = control_levels("awake", 1)
                levels["KO"] = ramp(1, [(HOLD_KO_NS, 0)])
                levels["NKO"] = ramp(0, [(HOLD_KO_NS, 1)])
                for each in rails:
                    levels[each.data] = ramp(start[each.data], [(HOLD_D_NS, 1 - held)])
                tag = f"h{len(cases)}"
                deck.instance(tag, cell, netlists[cell], levels, HOLD_LOAD_FF)
                cases.append((tag, cell, rail, held))
    begin = HOLD_D_NS - TRANSITION_NS * RAMP
    stop = HOLD_D_NS + HOLD_NS
    control, names = [f"tran {HOLD_PRINT_STEP} {stop + TAIL_NS:.6f}n"], []
    for tag, _, rail, _ in cases:
        for node, label in ((rail.output.lower(), "q"), (rail.inner.lower(), "x")):
            control += [f"meas tran {label}_{tag}_start find v({tag}_{node}) at={begin:g}n",
                        f"meas tran {label}_{tag}_end find v({tag}_{node}) at={stop:g}n",
                        f"meas tran {label}_{tag}_max max v({tag}_{node}) from={begin:g}n to={stop:g}n",
                        f"meas tran {label}_{tag}_min min v({tag}_{node}) from={begin:g}n to={stop:g}n"]
            names += [f"{label}_{tag}_{kind}" for kind in ("start", "end", "max", "min")]
    found = spice.values(run_deck(deck.text(control), folder), names)
    rows = []
    for tag, cell, rail, held in cases:
        if not shown(found[f"q_{tag}_start"], held, vdd):
            raise UmdrilError(f"{cell} {rail.output} at {corner.name}: Q is at {found[f'q_{tag}_start']:.3f} V before the hold, "
                              f"not {held}, so the rail was not written")
        row = {"cell": cell, "rail": rail.output, "held": held, "data": 1 - held}
        for label, level in (("q", held), ("x", 1 - held)):
            toward = found[f"{label}_{tag}_max"] if level == 0 else found[f"{label}_{tag}_min"]
            row[f"{label}_droop_pct"] = droop_pct(level, found[f"{label}_{tag}_end"], vdd)
            row[f"{label}_excursion_pct"] = droop_pct(level, toward, vdd)
        rows.append(row)
    return rows


# Liberty

def liberty_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such Liberty file")
    top = liberty.read(path.read_text(), str(path))
    group = top.first("cell", cell)
    if group is None:
        raise UmdrilError(f"{path}: no cell {cell}")
    return group


def condition(text, where):
    """{pin: level} of a Liberty when condition of literals joined by &."""
    found = {}
    for word in text.split("&"):
        word = word.strip()
        pin = word.lstrip("!")
        if not pin or not pin.replace("_", "").isalnum() or word.count("!") > 1:
            raise UmdrilError(f"{where}: can't read the condition {text!r}")
        found[pin] = int(not word.startswith("!"))
    return found


def leakage_of(group, levels, where):
    """The leakage_power (uW) whose when condition is exactly levels."""
    matches = []
    for entry in group.all("leakage_power"):
        when = entry.attributes.get("when")
        if when is not None and condition(when, where) == levels:
            matches.append(liberty.numbers([entry.attributes.get("value", "")], where)[0])
    if len(matches) != 1:
        wanted = "&".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))
        raise UmdrilError(f"{where}: {len(matches)} leakage_power groups for {wanted}, not 1")
    return matches[0] * 1e-6


def release_constraint(group, path, where):
    """A release constraint at the index point nearest TRANSITION_NS on both pins and interpolated at TRANSITION_NS, ps."""
    pin, related, kind, table_kind = RELEASES[path]
    found = None
    for timing in (group.first("pin", pin) or liberty.Group("pin", [])).all("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == kind:
            found = timing.first(table_kind)
    if found is None:
        raise UmdrilError(f"{where}: no {kind} {table_kind} on {pin} related to {related}")
    first = liberty.numbers(found.attributes.get("index_1", []), where)
    second = liberty.numbers(found.attributes.get("index_2", []), where)
    values = liberty.numbers(found.attributes.get("values", []), where)
    if not first or not second or len(values) != len(first) * len(second):
        raise UmdrilError(f"{where}: the {kind} table of {pin} is not {len(first)} by {len(second)}")
    row = min(range(len(first)), key=lambda at: abs(first[at] - TRANSITION_NS))
    column = min(range(len(second)), key=lambda at: abs(second[at] - TRANSITION_NS))
    nearest = values[row * len(second) + column]
    interpolated = liberty.lookup(found, TRANSITION_NS, TRANSITION_NS, where)
    return {"nearest_ps": nearest * 1e3, "nearest_at_ns": [first[row], second[column]], "interpolated_ps": interpolated * 1e3}


def characterised_ps(stated_ps):
    """The least storing lead that a stated release was derived from: the characterisation divides a positive lead by
    sqrt(1 - SHORT) and a negative one by sqrt(1 + SHORT)."""
    return stated_ps * math.sqrt(1 - SHORT if stated_ps > 0 else 1 + SHORT)


def max_capacitance_ff(group, cell, where):
    found = []
    for rail in CELLS[cell]:
        pin = group.first("pin", rail.output)
        if pin is None or "max_capacitance" not in pin.attributes:
            raise UmdrilError(f"{where}: {rail.output} has no max_capacitance")
        found.append(liberty.numbers([pin.attributes["max_capacitance"]], where)[0] * 1e3)
    return found


# The whole study

def hold_limit(path=spice.LIMITS):
    """The specification's largest droop of a held register output, %."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no specification")
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        if entry.get("name") == "hold_droop":
            if not isinstance(entry.get("max"), (int, float)):
                raise UmdrilError(f"{path}: hold_droop has no max")
            return float(entry["max"])
    raise UmdrilError(f"{path}: no spec row hold_droop")


def tree():
    """The tree that the study runs on, as a document names it."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise UmdrilError(f"git {' '.join(arguments)} failed: {done.stderr.strip()[:200]}")
        return done.stdout.strip()

    try:
        commit, changes = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    except (FileNotFoundError, UmdrilError):
        return {"commit": None, "text": "a tree outside git"}
    day = datetime.date.today().isoformat()
    if changes:
        return {"commit": commit, "text": f"the uncommitted tree of {day} based on commit {commit}"}
    return {"commit": commit, "text": f"commit {commit}"}


def digests(paths):
    """{file: first 12 hex digits of its SHA-256}, so that results name the netlists and Liberty they came from."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise UmdrilError(f"{path}: no such file")
        found[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    return found


def corner_of(name):
    return HOT_TYPICAL if name == HOT_TYPICAL.name else spice.corner(name)


def verdict(results, limit):
    """Every row that the figures miss, as text."""
    misses = []
    for row in results["margins"]:
        if row["margin_pct"] <= 0:
            misses.append(f"{row['cell']} {row['rail']} {row['path']} path at {row['corner']}: static margin {row['margin_pct']:.1f}%")
    for row in results["releases"]:
        if row["load_ff"] != LOADS_FF[-1]:
            continue
        stores, lost = release_judged(row["liberty"]["interpolated_ps"], row["release_ps"])
        if not stores:
            misses.append(f"{row['cell']} {row['rail']} {row['path']} release at {row['corner']}: the Liberty's "
                          f"{row['liberty']['interpolated_ps']:.1f} ps at {TRANSITION_NS * 1e3:g} ps is below the least lead that stores, "
                          f"{row['release_ps']:.1f} ps")
        elif not lost:
            misses.append(f"{row['cell']} {row['rail']} {row['path']} release at {row['corner']}: the value still stores with the "
                          f"Liberty's {row['liberty']['interpolated_ps']:.1f} ps moved toward failure")
    for row in results["retention"]:
        for key in ("q_droop_pct", "q_excursion_pct"):
            if row[key] > limit:
                misses.append(f"{row['cell']} {row['rail']} holding {row['held']} at {row['corner']}: {key} {row[key]:.2f}, "
                              f"past the {limit:g}% limit")
    return misses


def study(out, netlists, libraries, workers=MAX_WORKERS, log=print):
    """Run every part of the study under out and return its results."""
    if not 1 <= workers <= MAX_WORKERS:
        raise UmdrilError(f"at most {MAX_WORKERS} ngspice processes run at once, not {workers}")
    out = Path(out)
    for cell, path in netlists.items():
        subcircuit(path, cell)
    inputs = digests([*netlists.values(), *libraries.values()])
    limit = hold_limit()
    lib = {name: {cell: liberty_cell(libraries[name], cell) for cell in CELLS} for name in CORNERS}
    for name in CORNERS:
        for cell in CELLS:
            loads = max_capacitance_ff(lib[name][cell], cell, str(libraries[name]))
            if any(abs(load - LOADS_FF[-1]) > 1e-6 for load in loads):
                raise UmdrilError(f"{libraries[name]}: {cell} max_capacitance {loads} fF, where the study's heaviest load is {LOADS_FF[-1]} fF")

    # Jobs: each runs its ngspice processes one after another in folders of its own
    jobs = {}
    for name in CORNERS:
        for cell in CELLS:
            jobs[f"release {cell} {name}"] = (lambda cell=cell, name=name: release_times(
                cell, netlists[cell], spice.corner(name), out / name / cell / "release", log=log))
    for name in CORNERS:
        for cell in CELLS:
            jobs[f"operating points {cell} {name}"] = (lambda cell=cell, name=name: operating_points(
                cell, netlists[cell], spice.corner(name), out / name / cell / "operating_points"))
        for cell in CELLS:
            jobs[f"grid release {cell} {name}"] = (lambda cell=cell, name=name: release_times(
                cell, netlists[cell], spice.corner(name), out / name / cell / "grid_release", loads=LOADS_FF[-1:], transition=GRID_NS))
        jobs[f"fight transient mtdreg_x1 {name}"] = (lambda name=name: transient_fight(
            "mtdreg_x1", netlists["mtdreg_x1"], spice.corner(name), out / name / "mtdreg_x1" / "fight_transient",
            [("all-zero", (1,)), ("all-one", (0,))]))
    for name in RETENTION_CORNERS:
        jobs[f"retention {name}"] = (lambda name=name: retention(netlists, corner_of(name), out / "retention" / name))

    def timed(label, job):
        log(f"starting {label}")
        began = time.monotonic()
        value = job()
        seconds = time.monotonic() - began
        log(f"finished {label} in {seconds:.1f} s")
        return value, seconds

    began = time.monotonic()
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(timed, label, job): label for label, job in jobs.items()}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        failed = [future for future in done if future.exception() is not None]
        if failed:
            wait([future for future in pending if not future.cancelled()])
            error = failed[0].exception()
            raise UmdrilError(f"{futures[failed[0]]}: {error}") from error
    found = {label: future.result() for future, label in futures.items()}
    wall = time.monotonic() - began

    # The build may be remade while the study runs, which would mix two builds
    if digests(inputs) != inputs:
        raise UmdrilError("a netlist or Liberty file changed while the study ran")

    results = {"command": COMMAND, "tree": tree(), "inputs": inputs, "workers": workers, "wall_s": wall,
               "job_s": {label: seconds for label, (_, seconds) in found.items()},
               "transition_ps": TRANSITION_NS * 1e3, "hold_limit_pct": limit, "margins": [], "releases": [], "grid": [], "fight": [],
               "retention": []}
    for name in CORNERS:
        vdd = spice.corner(name).vdd
        for cell in CELLS:
            points, trips = found[f"operating points {cell} {name}"][0]
            for row in margins(cell, points, trips, vdd):
                results["margins"].append({"corner": name, "cell": cell, **row})
            where = f"{libraries[name]} {cell}"
            constraint = {path: release_constraint(lib[name][cell], path, where) for path in PATHS}
            for row in found[f"release {cell} {name}"][0]:
                results["releases"].append({"corner": name, "cell": cell, **row, "liberty": constraint[row["path"]]})
            for row in found[f"grid release {cell} {name}"][0]:
                if [round(value, 6) for value in constraint[row["path"]]["nearest_at_ns"]] != [GRID_NS, GRID_NS]:
                    raise UmdrilError(f"{where}: the index point nearest {TRANSITION_NS} ns is not {GRID_NS} ns on both pins")
                stated = constraint[row["path"]]["nearest_ps"]
                results["grid"].append({"corner": name, "cell": cell, **row, "liberty_ps": stated,
                                        "characterised_ps": characterised_ps(stated)})
            for point in points:
                levels = control_levels(point["sleep"], 1) | {rail.data: level for rail, level in zip(CELLS[cell], point["data"])}
                levels |= {rail.output: forced(point["sleep"]) for rail in CELLS[cell]}
                results["fight"].append({"corner": name, "cell": cell, **point, "liberty_uw": leakage_of(lib[name][cell], levels, where)})
        transient = found[f"fight transient mtdreg_x1 {name}"][0]
        for (sleep, data), current in zip([("all-zero", [1]), ("all-one", [0])], transient):
            row = next(each for each in results["fight"] if each["corner"] == name and each["cell"] == "mtdreg_x1"
                       and each["sleep"] == sleep and each["data"] == data)
            if not fight_agrees(row["current_ua"], current):
                raise UmdrilError(f"mtdreg_x1 at {name}, {sleep} sleep: the fight draws {row['current_ua']:.3f} uA at the operating "
                                  f"point and {current:.3f} uA by transient, more than {FIGHT_AGREEMENT:.0%} apart")
            row["transient_ua"] = current
    for name in RETENTION_CORNERS:
        results["retention"] += [{"corner": name, **row} for row in found[f"retention {name}"][0]]
    results["worst"] = worst_rows(results)
    results["misses"] = verdict(results, limit)
    return results


def worst_rows(results):
    """The worst row of each table at each corner."""
    def rows(table, name, test=None):
        return [row for row in results[table] if row["corner"] == name and (test is None or test(row))]

    found = []
    for name in CORNERS:
        heaviest = rows("releases", name, lambda row: row["load_ff"] == LOADS_FF[-1])
        alone = rows("fight", name, lambda row: sum(row["fighting"]) == 1)
        found += [{"corner": name, "figure": "least static margin", **worst(rows("margins", name), "margin_pct")},
                  {"corner": name, "figure": "longest release at 30 fF", **worst(heaviest, "release_ps", greatest=True)},
                  {"corner": name, "figure": "largest fight of one rail", **worst(alone, "power_uw", greatest=True)}]
    for name in RETENTION_CORNERS:
        held = rows("retention", name)
        found += [{"corner": name, "figure": f"largest {key.replace('_pct', '').replace('_', ' ')}", **worst(held, key, greatest=True)}
                  for key in ("q_droop_pct", "x_droop_pct", "q_excursion_pct", "x_excursion_pct")]
    return found


# Tables

def run_line(results, corners):
    return f"{results['command']} on {results['tree']['text']}, at {' and '.join(corners)}"


def tables(results):
    """The study's tables as markdown."""
    lines = [f"Run: {run_line(results, CORNERS)}; retention at {' and '.join(RETENTION_CORNERS)}.", ""]

    lines += ["Static write margin (KO = 1, the sleep holds Q opposite to D)", "",
              "| corner | cell | rail | path | sleep | X settled (V) | trip (V) | margin (% of VDD) |", "|---|---|---|---|---|---|---|---|"]
    for row in results["margins"]:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['rail']} | {row['path']} | {row['sleep']} | {row['inner_v']:.4f} | "
                     f"{row['trip_v']:.4f} | {row['margin_pct']:.1f} |")

    lines += ["", f"Release time (ps, least lead of the release before KO falls that stores, {TRANSITION_NS * 1e3:g} ps ramps) "
              "and the Liberty's release constraint at 30 fF", "",
              "| corner | cell | rail | path | " + " | ".join(f"{load:g} fF" for load in LOADS_FF) +
              " | Liberty, nearest point | Liberty, interpolated |", "|---|---|---|---|" + "---|" * (len(LOADS_FF) + 2)]
    keys = dict.fromkeys((row["corner"], row["cell"], row["rail"], row["path"]) for row in results["releases"])
    for key in keys:
        rows = {row["load_ff"]: row for row in results["releases"] if (row["corner"], row["cell"], row["rail"], row["path"]) == key}
        constraint = rows[LOADS_FF[-1]]["liberty"]
        at = "/".join(f"{value * 1e3:g}" for value in constraint["nearest_at_ns"])
        lines.append(f"| {' | '.join(key)} | " + " | ".join(f"{rows[load]['release_ps']:.1f}" for load in LOADS_FF) +
                     f" | {constraint['nearest_ps']:.1f} (at {at} ps) | {constraint['interpolated_ps']:.1f} |")

    lines += ["", f"Release at 30 fF and {GRID_NS * 1e3:g} ps ramps, the Liberty's index point, against the characterised value (ps)", "",
              "| corner | cell | rail | path | this bench | Liberty | Liberty's least storing lead | difference |", "|---|---|---|---|---|---|---|---|"]
    for row in results["grid"]:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['rail']} | {row['path']} | {row['release_ps']:.1f} | {row['liberty_ps']:.1f} | "
                     f"{row['characterised_ps']:.1f} | {row['release_ps'] - row['characterised_ps']:+.1f} |")

    lines += ["", "Fight: supply power at the operating point with KO = 1 (uW, fJ per ns)", "",
              "| corner | cell | sleep | D | rails fighting | power (uW) | Liberty leakage_power (uW) | transient (uW) |",
              "|---|---|---|---|---|---|---|---|"]
    vdd = {name: corner_of(name).vdd for name in CORNERS}
    for row in results["fight"]:
        transient = f"{row['transient_ua'] * vdd[row['corner']]:.3g}" if "transient_ua" in row else ""
        lines.append(f"| {row['corner']} | {row['cell']} | {row['sleep']} | {''.join(map(str, row['data']))} | {sum(row['fighting'])} | "
                     f"{row['power_uw']:.4g} | {row['liberty_uw']:.4g} | {transient} |")

    lines += ["", f"Retention over {HOLD_NS / 1000:g} us with KO = 0 and D at the opposite spacer: droop at the end and largest "
              "excursion from D's edge on (% of VDD)", "",
              "| corner | cell | rail | Q held | D | Q droop | X droop | Q excursion | X excursion |", "|---|---|---|---|---|---|---|---|---|"]
    for row in results["retention"]:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['rail']} | {row['held']} | {row['data']} | {row['q_droop_pct']:.2g} | "
                     f"{row['x_droop_pct']:.2g} | {row['q_excursion_pct']:.2g} | {row['x_excursion_pct']:.2g} |")

    lines += ["", "Worst of each table", "", "| corner | figure | cell | rail | value |", "|---|---|---|---|---|"]
    keys = {"least static margin": ("margin_pct", "%"), "longest release at 30 fF": ("release_ps", " ps"),
            "largest fight of one rail": ("power_uw", " uW")}
    for row in results["worst"]:
        key, unit = keys.get(row["figure"], (row["figure"].replace("largest ", "").replace(" ", "_") + "_pct", "%"))
        lines.append(f"| {row['corner']} | {row['figure']} | {row['cell']} | {row.get('rail', '')} | {row[key]:.3g}{unit} |")

    lines += [""] + (["Misses: none"] if not results["misses"] else ["Misses:", "", *(f"- {miss}" for miss in results["misses"])])
    lines += ["", f"Run times: {results['wall_s']:.0f} s in all with {results['workers']} processes at once", "",
              "| job | s |", "|---|---|", *(f"| {label} | {seconds:.1f} |" for label, seconds in results["job_s"].items())]
    return "\n".join(lines) + "\n"


def write_json(path, results):
    """Write under a temporary name, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(json.dumps(results, indent=1) + "\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Register rail study")
    parser.add_argument("--out", required=True, help="folder for the runs and results.json")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"), help="folder of the extracted netlists")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"), help="folder of the Liberty files")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help=f"ngspice processes at once, at most {MAX_WORKERS}")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    (out / "results.json").unlink(missing_ok=True)
    try:
        netlists = {cell: Path(arguments.netlists) / f"{cell}.spice" for cell in CELLS}
        libraries = {name: Path(arguments.lib) / f"umdril_{name}.lib" for name in CORNERS}
        results = study(out, netlists, libraries, arguments.jobs, log=lambda text: print(text, file=sys.stderr, flush=True))
        text = tables(results)
        write_json(out / "results.json", results)
    except UmdrilError as error:
        print(f"rail study: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
