"""Setup, hold and release constraints by bisection"""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from . import UmdrilError, spice
from .characterise import OPTIONS, RAMP, template_of

# Kit's constraint index, as sg13g2_dlhq_1 has it: constrained and related transition, ns
INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# Bisection steps after the first run at the top of each bracket
STEPS = 12

# Ramps start after LEAD; each run lasts RESPONSE after the last ramp ends; ns
LEAD = 0.1
RESPONSE = 1.5

# Longest time step of a run
MAX_STEP = "50p"

# A setup holds where the output takes its value no more than PUSH_OUT later than with the related edge far behind
PUSH_OUT = 0.1

# A hold holds where an output that must stand moves by no more than GLITCH of the swing
GLITCH = 0.1

# The tables bench checks a release as signoff checks a setup: the captured value must reach Q at the stated lead and
# be lost with the lead moved toward failure by SHORT of its magnitude (at least 5 ps). The stated release puts the
# least lead that stores midway, in ratio, between the two, about 20% inside each.
SHORT = 0.3

# Largest share of the swing by which an output may end away from its level
ENDED = 0.1

# What decides each Liberty timing type
CRITERIA = {"setup": "push-out", "hold": "glitch", "non_seq_setup": "stored"}


@dataclass(frozen=True)
class Constraint:
    """One constraint table: a Liberty timing type, the constrained pin and its edge, and the related pin."""
    type: str
    pin: str
    related: str
    edge: str

    @property
    def kind(self):
        return self.type.rsplit("_", 1)[0]

    @property
    def related_level(self):
        """The level that the related pin goes to."""
        return int(self.type.endswith("_rising"))

    @property
    def level(self):
        return int(self.edge == "rise")

    @property
    def criterion(self):
        return CRITERIA[self.kind]

    @property
    def leads(self):
        """Whether the constrained pin moves first in the due order."""
        return self.kind != "hold"


def listed(entries, where="CONSTRAINTS"):
    """Constraint tables from a cell's CONSTRAINTS: (timing type, pin, related pin, edges of the pin)."""
    found = []
    for entry in entries:
        if len(entry) != 4 or not isinstance(entry[3], (tuple, list)) or not set(entry[3]) <= {"rise", "fall"} or not entry[3]:
            raise UmdrilError(f"{where}: {entry!r} is not (timing type, pin, related pin, edges)")
        kind, _, edge = entry[0].rpartition("_")
        if kind not in CRITERIA or edge not in ("rising", "falling"):
            raise UmdrilError(f"{where}: {entry[0]!r} is not one of {', '.join(f'{kind}_rising or _falling' for kind in CRITERIA)}")
        found += [Constraint(entry[0], entry[1], entry[2], each) for each in entry[3]]
    return found


@dataclass(frozen=True)
class Race:
    """The settled state where the order of the pin's edge and the related edge decides an output, with the outputs
    that the due order shows at the start, between the edges and after them."""
    start: tuple
    pin: str
    related: str
    leads: bool
    shown: tuple
    stake: tuple

    @property
    def first(self):
        return self.pin if self.leads else self.related

    @property
    def second(self):
        return self.related if self.leads else self.pin


def mover(function, pin):
    """The input whose flip moves pin: pin itself, or the pin that a complement follows."""
    return function.complements.get(pin, pin)


def walk(function, start, movers):
    """Outputs shown at the start and after each flip, or None where a step is not legal."""
    (vector, state), shown = start, [function.settle(*start)[1]]
    for pin in movers:
        vector = function.flip(vector, pin)
        state, now = function.settle(vector, state)
        if state is None:
            return None
        shown.append(now)
    return shown


def race(function, constraint):
    """The race of a constraint: of the reachable states where the pin and the related pin stand before their edges,
    the one where their order decides the most outputs."""
    for pin in (constraint.pin, constraint.related):
        if pin not in function.inputs:
            raise UmdrilError(f"constraint {constraint.type} of {constraint.pin} on {constraint.related}: {pin} is no input")
    if constraint.pin in function.complements:
        raise UmdrilError(f"constraint on {constraint.pin}: a complement never moves alone")
    related = mover(function, constraint.related)
    order = (constraint.pin, related) if constraint.leads else (related, constraint.pin)
    pin_at, related_at = function.inputs.index(constraint.pin), function.inputs.index(constraint.related)
    best = None
    for start in function.states():
        vector = start[0]
        if vector[pin_at] == constraint.level or vector[related_at] == constraint.related_level:
            continue
        due, other = walk(function, start, order), walk(function, start, order[::-1])
        if due is None or other is None:
            continue
        stake = tuple(at for at, (one, two) in enumerate(zip(due[-1], other[-1])) if one != two)
        if stake and (best is None or len(stake) > len(best.stake)):
            best = Race(start, constraint.pin, related, constraint.leads, tuple(due), stake)
    if best is None:
        raise UmdrilError(f"constraint {constraint.type} of {constraint.pin} {constraint.edge} on {constraint.related}: "
                          "no reachable state where the order of the two edges matters")
    return best


def shared(function, races):
    """A state from which races with one related edge and pins of their own can run in one instance: every pin stands
    before its edge, and each race alone decides its own outputs, whatever the others do. None if there is none."""
    related, pins = races[0].related, [each.pin for each in races]
    stakes = [at for each in races for at in each.stake]
    if len(set(pins)) != len(pins) or len(set(stakes)) != len(stakes) or any(each.related != related for each in races):
        return None
    wanted = {pin: dict(zip(function.inputs, each.start[0]))[pin] for pin, each in zip(pins, races)}
    wanted[related] = dict(zip(function.inputs, races[0].start[0]))[related]
    for start in function.states():
        levels = dict(zip(function.inputs, start[0]))
        if any(levels[pin] != level for pin, level in wanted.items()):
            continue
        fine = True
        for ahead in itertools.product((True, False), repeat=len(races)):
            movers = [pin for pin, first in zip(pins, ahead) if first] + [related] + [pin for pin, first in zip(pins, ahead) if not first]
            shown = walk(function, start, movers)
            if shown is None:
                fine = False
                break
            for each, first in zip(races, ahead):
                due = first == each.leads
                fine &= all((shown[-1][at] == each.shown[-1][at]) == due for at in each.stake)
        if fine:
            return start
    return None


@dataclass
class Lane:
    """One bisection: a constraint at one constrained and related transition."""
    constraint: Constraint
    race: Race
    row: int
    column: int
    low: float
    high: float
    failed_low: bool = False
    worked_high: bool = False
    reference: dict = None

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def value(self):
        """The stated constraint, ns, once the bisection is done."""
        if not self.failed_low:
            raise UmdrilError(f"{self.name}: still works at {self.low * 1000:.1f} ps, the bottom of its bracket")
        if not self.worked_high:
            raise UmdrilError(f"{self.name}: never works, even at {self.high * 1000:.1f} ps")
        if self.constraint.criterion == "stored":
            return self.high / math.sqrt(1 - SHORT if self.high > 0 else 1 + SHORT)
        return self.high

    @property
    def name(self):
        return (f"{self.constraint.type} of {self.constraint.pin} {self.constraint.edge} on {self.constraint.related} "
                f"at {INDEX[self.row]} ns and {INDEX[self.column]} ns")


def bracket(constrained, related):
    """Gaps (ns) at which the two edges surely come in the wrong order and in the due order, each with time to respond."""
    half = (constrained + related) * RAMP / 2
    return -half - RESPONSE, half + RESPONSE


def lanes_of(function, constraints):
    """Every lane of the constraints, grouped so that each group runs in one instance."""
    races = {constraint: race(function, constraint) for constraint in constraints}
    groups, left = [], list(constraints)
    while left:
        constraint = left.pop(0)
        partners = [other for other in left if (other.type, other.related, other.edge) == (constraint.type, constraint.related, constraint.edge)
                    and other.pin != constraint.pin]
        together = [constraint]
        for other in partners:
            start = shared(function, [races[each] for each in together + [other]])
            if start is not None:
                together.append(other)
                left.remove(other)
        start = races[constraint].start if len(together) == 1 else shared(function, [races[each] for each in together])
        groups.append((start, together))
    found = []
    for start, together in groups:
        for row, column in itertools.product(range(len(INDEX)), repeat=2):
            low, high = bracket(INDEX[row], INDEX[column])
            found.append((start, [Lane(each, races[each], row, column, low, high) for each in together]))
    return found


@dataclass
class Trial:
    """One run of one instance: input edges at their 50% times, ns."""
    start: tuple
    edges: list
    end: float
    lanes: list
    gaps: list
    times: dict


def trial(start, lanes, gaps):
    """The edges of lanes run together at their gaps, the related edge shared."""
    related = lanes[0].race.related
    times = {related: 0.0}
    slews = {related: INDEX[lanes[0].column]}
    for lane, gap in zip(lanes, gaps):
        times[lane.constraint.pin] = -gap if lane.constraint.leads else gap
        slews[lane.constraint.pin] = INDEX[lane.row]
    begin = min(times[pin] - slews[pin] * RAMP / 2 for pin in times)
    shift = LEAD - begin
    edges = sorted((times[pin] + shift, pin, slews[pin]) for pin in times)
    end = max(time + slew * RAMP / 2 for time, _, slew in edges) + RESPONSE
    return Trial(start, edges, end, lanes, list(gaps), {pin: time + shift for pin, time in times.items()})


def sources(function, run, vdd):
    """{input: PWL points} of a trial, complements with their pins."""
    levels = dict(zip(function.inputs, run.start[0]))
    points = {}
    for pin in function.inputs:
        master = mover(function, pin)
        level, found = levels[pin], [(0.0, levels[pin] * vdd)]
        for time, moved, slew in run.edges:
            if moved == master:
                length = slew * RAMP
                found += [(time - length / 2, level * vdd), (time + length / 2, (1 - level) * vdd)]
                level = 1 - level
        points[pin] = found
    return points


def pwl(points):
    """Points (ns, V) as alter takes them, in seconds."""
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points)


def node(pin):
    return f"n_{pin.lower()}"


def circuit(description, netlist, corner, load):
    """One instance with a source on each input and a load on each output."""
    lines = [f"* {description.name} constraints at {corner.name}", spice.header(corner), f'.include "{Path(netlist).resolve()}"', OPTIONS,
             f"vdd n_vdd 0 {corner.vdd:g}"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0n 0)" for pin in description.inputs]
    ports = {pin: node(pin) for pin in description.inputs + description.outputs} | {"VDD": "n_vdd", "VSS": "0"}
    lines.append(f"xcell {' '.join(ports[port] for port in description.ports)} {description.name}")
    lines += [f"c{node(pin)} {node(pin)} 0 {load:g}p" for pin in description.outputs]
    return "\n".join(lines + [".end"]) + "\n"


def control(description, runs, vdd):
    """The control deck of one step: each run alters the sources, then writes its outputs."""
    lines = [f"* {description.name} constraint step", ".control", "set wr_singlescale", "source race.cir"]
    probes = " ".join(f"v({node(pin)})" for pin in description.outputs)
    for number, run in enumerate(runs):
        for pin, points in sources(description.function, run, vdd).items():
            lines.append(f"alter @v{node(pin)}[pwl] = [ {pwl(points)} ]")
        lines += [f"tran 1p {run.end:.6g}n 0 {MAX_STEP}", f"wrdata run{number}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, outputs):
    """(times in ns, {output: volts}) from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: ngspice wrote no waveform")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise UmdrilError(f"{path}: can't read {line.strip()[:60]!r}") from None
        if len(values) != 1 + len(outputs) or not all(math.isfinite(value) for value in values):
            raise UmdrilError(f"{path}: a row holds {len(values)} values, not {1 + len(outputs)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise UmdrilError(f"{path}: the waveform is empty")
    times = [row[0] * 1e9 for row in rows]
    return times, {pin: [row[1 + at] for row in rows] for at, pin in enumerate(outputs)}


def crossing(times, volts, level, rising):
    """The last time (ns) that volts crosses level in its direction, or None."""
    found = None
    for at in range(1, len(times)):
        before, after = volts[at - 1] - level, volts[at] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found = times[at - 1] + (times[at] - times[at - 1]) * before / (before - after)
    return found


def judge(run, times, waves, outputs, vdd):
    """For each lane of the run: (whether it works, {output: delay, ns} for a setup, what decided)."""
    found = []
    for lane in run.lanes:
        shown, works, delays, notes = lane.race.shown, True, {}, []
        for at in lane.race.stake:
            volts, due = waves[outputs[at]], shown[-1][at]
            if abs(volts[-1] - due * vdd) > ENDED * vdd:
                works = False
                notes.append(f"{outputs[at]} ends at {volts[-1]:.3g} V")
                continue
            if lane.constraint.criterion == "push-out" and shown[0][at] != due:
                moved_by = lane.race.first if shown[1][at] == due else lane.race.second
                when = crossing(times, volts, vdd / 2, bool(due))
                if when is None:
                    works = False
                    notes.append(f"{outputs[at]} never crosses half the swing")
                    continue
                delays[at] = when - run.times[moved_by]
                notes.append(f"{outputs[at]} {delays[at] * 1000:.1f} ps after {moved_by}")
                if lane.reference is not None and delays[at] > (1 + PUSH_OUT) * lane.reference[at]:
                    works = False
            if lane.constraint.criterion == "glitch" and shown[0][at] == shown[1][at] == due:
                away = max(abs(volt - due * vdd) for volt in volts) / vdd
                notes.append(f"{outputs[at]} moves {away * 100:.1f}% of the swing")
                works &= away <= GLITCH
        found.append((works, delays, "; ".join(notes)))
    return found


def search(description, netlist, corner, constraints, folder, steps=STEPS, runner=None):
    """Bisect every lane of the constraints at once, one ngspice run per step. Returns {constraint: values[row][column]},
    rows of the constrained transition and columns of the related one, ns."""
    function, vdd = description.function, corner.vdd
    template = template_of(description)
    kinds = {constraint.criterion == "stored" for constraint in constraints}
    if len(kinds) != 1:
        raise UmdrilError("a search takes releases, or setups and holds, not both")
    load = template.loads[-1] if kinds == {True} else template.loads[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "race.cir").write_text(circuit(description, netlist, corner, load))
    groups = lanes_of(function, constraints)
    runner = runner or run_step

    # Run the top of each bracket first: it must work, and it gives the setup's reference delay
    for step in range(steps + 1):
        runs = [trial(start, lanes, [lane.high if step == 0 else lane.middle for lane in lanes]) for start, lanes in groups]
        results = runner(description, runs, folder / f"step{step}", vdd)
        for run, verdicts in zip(runs, results):
            for lane, gap, (works, delays, notes) in zip(run.lanes, run.gaps, verdicts):
                if step == 0:
                    if not works:
                        raise UmdrilError(f"{description.name} at {corner.name}: {lane.name}: fails at the top of its bracket, "
                                          f"{gap * 1000:.1f} ps ({notes})")
                    lane.worked_high, lane.reference = True, delays
                elif works:
                    lane.high, lane.worked_high = gap, True
                else:
                    lane.low, lane.failed_low = gap, True

    tables = {}
    for _, lanes in groups:
        for lane in lanes:
            try:
                value = lane.value()
            except UmdrilError as error:
                raise UmdrilError(f"{description.name} at {corner.name}: {error}") from None
            tables.setdefault(lane.constraint, [[None] * len(INDEX) for _ in INDEX])[lane.row][lane.column] = value
    return tables, load


def run_step(description, runs, folder, vdd):
    """Run one step in ngspice and judge each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "race.cir").write_text((folder.parent / "race.cir").read_text())
    spice.run(control(description, runs, vdd), folder, "step")
    found = []
    for number, run in enumerate(runs):
        times, waves = read_waves(folder / f"run{number}.txt", description.outputs)
        found.append(judge(run, times, waves, description.outputs, vdd))
    return found


def searches(description):
    """The constraint tables of a cell in groups that each run as one search: one for each timing type and related pin."""
    groups = {}
    for constraint in listed(description.constraints, f"{description.name} CONSTRAINTS"):
        groups.setdefault((constraint.type, constraint.related), []).append(constraint)
    return list(groups.values())


def title(group):
    pins = " ".join(dict.fromkeys(constraint.pin for constraint in group))
    return f"{group[0].type} of {pins} on {group[0].related}"


def folder_name(group):
    return "_".join([group[0].type, *dict.fromkeys(constraint.pin.lower() for constraint in group)])


def entries(description, netlist, corner, group, folder):
    """The searched tables of a group as characterisation entries, values in ns."""
    if not Path(netlist).is_file():
        raise UmdrilError(f"{netlist}: no extracted netlist of {description.name}")
    tables, load = search(description, netlist, corner, group, folder)
    return [{"type": constraint.type, "pin": constraint.pin, "related": constraint.related, "edge": constraint.edge,
             "load": load, "index": list(INDEX), "values": values} for constraint, values in tables.items()]
