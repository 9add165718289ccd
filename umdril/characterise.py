"""NLDM characterisation in ngspice"""

import json
import math
import os
import re
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import UmdrilError, spice

# Reference point of the benches and the Verilog delays: the kit's index transition and the bench load, ns and pF
REFERENCE_SLEW = 0.0966
REFERENCE_LOAD = 0.01

# Kit's input transition index, ns
SLEWS = (0.0186, REFERENCE_SLEW, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Kit's load index with the reference load added, pF
LOADS = (0.001, REFERENCE_LOAD, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Register outputs: up to the register load of 0.03 pF, the max_capacitance of Q
REGISTER_LOADS = (0.001, 0.002, REFERENCE_LOAD, 0.03)

# Straight ramp: the stated transition is 20% to 80% of the swing
RAMP = 1 / 0.6

# Edges that only lead to a state, ns
QUICK = 0.05

# Time after the last ramp of an event for the heaviest load to settle, ns
SETTLE = 5.0

# Solver settings: a tight truncation error, so fast edges get fine time steps
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Largest share of the swing by which a settled output may miss its rail
SETTLED = 0.05


@dataclass(frozen=True)
class Template:
    """How a cell is characterised: its output load index (pF), the time left after each event (ns), and whether it
    runs lean. A lean cell walks the edges that move an output at every load, and those that move none at the lightest
    load only, each in a circuit of its own for each related pin and transition."""
    loads: tuple
    settle: float
    lean: bool


# A register has many states, so it runs lean. th22_x1 keeps the full walk at every load in one circuit for each
# transition, so that its tables stay as they were first characterised.
TEMPLATES = {
    "gate": Template(LOADS, SETTLE, False),
    "register": Template(REGISTER_LOADS, 2.0, True),
}


def template_of(description):
    name = description.template or "gate"
    if name not in TEMPLATES:
        raise UmdrilError(f"{description.name}: no characterisation template {name!r} (known: {', '.join(TEMPLATES)})")
    return TEMPLATES[name]


@dataclass
class Event:
    """One input edge, with the complements that switch with it: quick edges lead up to a state, table edges are ramped
    at each instance's transition."""
    pin: str
    level: int
    start: float
    table: bool
    before: tuple
    after: tuple
    outputs_before: tuple = ()
    outputs_after: tuple = ()
    moved: tuple = ()


@dataclass
class Group:
    """Instances of one related pin at one transition, one for each load column, all walking the same events in one circuit."""
    pin: str
    events: list = field(default_factory=list)
    end: float = 0.0
    settle: float = SETTLE
    columns: tuple = ()
    circuit: str = ""
    label: str = ""

    @property
    def tag(self):
        return self.label or self.pin


def tour(function, pin, slew, settle=SETTLE, moves=None):
    """Events that make each needed edge of pin (only those that move an output, or only those that don't, if moves is
    given), each reached by quick edges."""
    targets = [(vector, state, level) for vector, state, level, _ in function.needed_edges(pin, moves)]
    now = function.start()
    group, time = Group(pin, settle=settle), 0.5
    while targets:
        _, target = min((len(function.path((vector, state), now)), (vector, state, level)) for vector, state, level in targets)
        targets.remove(target)
        vector, state, level = target

        # Walk there with quick edges
        for step in function.path((vector, state), now)[1:]:
            mover = next(name for name, old, new in zip(function.inputs, now[0], step) if old != new and name in function.driven)
            following, shown = function.settle(step, now[1])
            group.events.append(Event(mover, step[function.inputs.index(mover)], time, False, now[0] + now[1], step + following,
                                      function.settle(*now)[1], shown, (mover, *function.follows(mover))))
            now, time = (step, following), time + QUICK * RAMP + settle

        # Make the edge at the table's transition
        moved = function.flip(vector, pin)
        following, shown = function.settle(moved, state)
        group.events.append(Event(pin, level, time, True, vector + state, moved + following, function.settle(vector, state)[1], shown,
                                  (pin, *function.follows(pin))))
        now, time = (moved, following), time + slew * RAMP + settle
    group.end = time
    return group


def ramp_points(events, pin, slew, vdd, start=0):
    """PWL points of one input over all events, from its level at the start."""
    level, points = start, [(0.0, start * vdd)]
    for event in events:
        if pin not in event.moved:
            continue
        length = (slew if event.table else QUICK) * RAMP
        points += [(event.start, level * vdd), (event.start + length, (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)


def node(*parts):
    return "_".join(str(part) for part in parts).lower()


def instance(description, tag, levels_or_points, vdd):
    """Sources, supply and instance lines of one copy of the cell."""
    lines = []
    for pin in description.inputs:
        lines.append(f"v{node('in', tag, pin)} {node('n', tag, pin)} 0 {levels_or_points[pin]}")
    lines.append(f"v{node('dd', tag)} {node('vdd', tag)} 0 {vdd:g}")
    ports = {**{pin: node("n", tag, pin) for pin in description.inputs + description.outputs}, "VDD": node("vdd", tag), "VSS": "0"}
    lines.append(f"x{tag} {' '.join(ports[port] for port in description.ports)} {description.name}")
    return lines


def deck(description, netlist, corner):
    """The control deck of one cell at one corner, the circuits it runs (one for each transition, one for leakage),
    and the groups of events that each transition's circuit walks."""
    function, vdd = description.function, corner.vdd
    inputs, outputs = description.inputs, description.outputs
    template = template_of(description)
    columns = tuple(enumerate(template.loads))
    start = dict(zip(inputs, function.start()[0]))
    top = [f"* {description.name} characterisation at {corner.name}", spice.header(corner), f'.include "{Path(netlist).resolve()}"', OPTIONS, ""]
    circuits, plan, control = {}, {}, [f"* {description.name} at {corner.name}", ".control"]

    # Plan the groups: every related pin and load in one circuit for each transition, or lean
    for row, slew in enumerate(SLEWS):
        plan[row] = []
        for pin in function.driven:
            if not template.lean:
                plan[row].append(replace(tour(function, pin, slew, template.settle), columns=columns, circuit=f"slew{row}.cir"))
                continue
            for moves, chosen, suffix in ((True, columns, ""), (False, columns[:1], "_still")):
                group = tour(function, pin, slew, template.settle, moves)
                if group.events:
                    plan[row].append(replace(group, columns=chosen, circuit=f"slew{row}_{pin.lower()}{suffix}.cir", label=pin + suffix))

    # Write each circuit and its measures
    for row, slew in enumerate(SLEWS):
        for name in dict.fromkeys(group.circuit for group in plan[row]):
            groups = [group for group in plan[row] if group.circuit == name]
            lines, measures = list(top), []
            for group in groups:
                for column, load in group.columns:
                    tag = node(group.tag, row, column)
                    lines += instance(description, tag, {pin: f"pwl({ramp_points(group.events, pin, slew, vdd, start[pin])})" for pin in inputs}, vdd)
                    lines += [f"c{node('load', tag, pin)} {node('n', tag, pin)} 0 {load:g}p" for pin in outputs]
                    for number, event in enumerate(group.events):
                        if event.table:
                            measures += event_measures(tag, number, event, slew, outputs, vdd, group.settle)
                        measures += settle_measures(tag, number, event, group, outputs)
            circuits[name] = "\n".join(lines + [".end"]) + "\n"
            end = max(group.end for group in groups)
            control += [f"source {name}", f"tran 10p {end:.6g}n 0 50p", *measures, "destroy all", "remcirc"]

    # One circuit for leakage: a copy of the cell in each reachable state
    states = function.states()
    lines, prints = list(top), []
    for number, (vector, state) in enumerate(states):
        tag = node("leak", number)
        shown = function.settle(vector, state)[1]
        lines += instance(description, tag, {pin: f"{level * vdd:g}" for pin, level in zip(inputs, vector)}, vdd)
        for pin, level in zip(outputs, shown):
            lines.append(f".nodeset v({node('n', tag, pin)})={level * vdd:g}")
            prints.append(f"v({node('n', tag, pin)})")
        prints.append(f"i(v{node('dd', tag)})")
    circuits["leakage.cir"] = "\n".join(lines + [".end"]) + "\n"
    names = re.findall(r"^meas tran (\S+)", "\n".join(control), re.M)
    if len(names) != len(set(names)):
        raise UmdrilError(f"{description.name}: the deck measures some value twice")
    control += ["source leakage.cir", "op", *(f"let {name_of(text)} = {text}" for text in prints),
                *(f"print {name_of(text)}" for text in prints), "quit", ".endc", ".end"]
    return "\n".join(control) + "\n", circuits, plan, states


def name_of(expression):
    return "op_" + re.sub(r"\W+", "_", expression).strip("_")


def event_measures(tag, number, event, slew, outputs, vdd, settle=SETTLE):
    """Delay, output transition, supply energy and input charge of one table edge."""
    start = event.start
    middle = start + slew * RAMP / 2
    window = f"from={start:.6g}n to={event_end(event, slew, settle):.6g}n"
    pin = event.pin
    lines = [f"meas tran {node('e', tag, number)} integ i(v{node('dd', tag)}) {window}",
             f"meas tran {node('q', tag, number)} integ i(v{node('in', tag, pin)}) {window}"]
    lines += [f"meas tran {node('q', tag, number, other)} integ i(v{node('in', tag, other)}) {window}" for other in event.moved if other != pin]
    for output, old, new in zip(outputs, event.outputs_before, event.outputs_after):
        if old == new:
            continue
        sense = "rise" if new else "fall"
        out = f"v({node('n', tag, output)})"
        lines.append(f"meas tran {node('d', tag, number, output)} trig at={middle:.6g}n targ {out} val={vdd / 2:g} td={start:.6g}n {sense}=1")
        lines.append(f"meas tran {node('s', tag, number, output)} trig {out} val={vdd * (0.2 if new else 0.8):g} td={start:.6g}n {sense}=1 "
                     f"targ {out} val={vdd * (0.8 if new else 0.2):g} td={start:.6g}n {sense}=1")
    return lines


def event_end(event, slew, settle=SETTLE):
    return event.start + (slew if event.table else QUICK) * RAMP + settle


def settle_measures(tag, number, event, group, outputs):
    """Each output's level just before the next event, to prove that it settled."""
    later = [other.start for other in group.events if other.start > event.start]
    at = (min(later) if later else group.end) - 0.01
    return [f"meas tran {node('v', tag, number, output)} find v({node('n', tag, output)}) at={at:.6g}n" for output in outputs]


def measure(description, netlist, corner, folder):
    """Run one cell at one corner and return its figures in Liberty units (ns, pF, pJ, pW)."""
    if not Path(netlist).is_file():
        raise UmdrilError(f"{netlist}: no extracted netlist of {description.name}")
    text, circuits, plan, states = deck(description, netlist, corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, circuit in circuits.items():
        (folder / name).write_text(circuit)
    log = spice.run(text, folder, f"{description.name}_{corner.name}")
    return collect(description, corner, plan, states, spice.values(log))


def take(found, name):
    if name not in found:
        raise UmdrilError(f"ngspice printed no value for {name}")
    value = found[name]
    if not math.isfinite(value):
        raise UmdrilError(f"ngspice printed {name} = {value}")
    return value


def instances(plan, pin):
    """(row, transition, group, column, load) of every instance that walks the edges of pin."""
    for row, slew in enumerate(SLEWS):
        for group in plan[row]:
            if group.pin == pin:
                for column, load in group.columns:
                    yield row, slew, group, column, load


def collect(description, corner, plan, states, found):
    """Turn the printed values into tables, checking that every event ended where the function says."""
    function, vdd = description.function, corner.vdd
    inputs, outputs = description.inputs, description.outputs
    loads = template_of(description).loads
    result = {"cell": description.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
              "slews": list(SLEWS), "loads": list(loads), "arcs": [], "pins": {}, "leakage": []}

    # Leakage from the operating point
    for number, (vector, state) in enumerate(states):
        tag = node("leak", number)
        shown = function.settle(vector, state)[1]
        for output, level in zip(outputs, shown):
            volts = take(found, name_of(f"v({node('n', tag, output)})"))
            if abs(volts - level * vdd) > SETTLED * vdd:
                raise UmdrilError(f"{description.name} at {corner.name}: in state {vector}, {output} settles at {volts:.3g} V, not {level}")
        current = take(found, name_of(f"i(v{node('dd', tag)})"))
        levels = dict(zip(inputs, vector)) | dict(zip(outputs, shown))
        result["leakage"].append({"levels": levels, "pw": -current * vdd * 1e12})

    leakage = {tuple(entry["levels"][pin] for pin in inputs + outputs): entry["pw"] for entry in result["leakage"]}

    def standing(event, which):
        levels = (event.before if which == "before" else event.after)[:len(inputs)]
        shown = event.outputs_before if which == "before" else event.outputs_after
        return leakage[tuple(levels) + tuple(shown)] * 1e-12

    # Timing, power and charge of each event
    for pin in function.driven:
        charges, hidden = {name: [] for name in (pin, *function.follows(pin))}, {0: [], 1: []}
        arcs = {}
        for row, slew, group, column, load in instances(plan, pin):
            tag = node(group.tag, row, column)
            for number, event in enumerate(group.events):
                for output, level in zip(outputs, event.outputs_after):
                    volts = take(found, node("v", tag, number, output))
                    if abs(volts - level * vdd) > SETTLED * vdd:
                        raise UmdrilError(f"{description.name} at {corner.name}: {output} at {volts:.3g} V after {event.pin} "
                                          f"went to {event.level} from {event.before} (transition {slew} ns, load {load} pF); "
                                          f"it should be {level}")
                if not event.table:
                    continue
                window = (event_end(event, slew, group.settle) - event.start) * 1e-9
                idle = (standing(event, "before") + standing(event, "after")) / 2 * window
                supplied = -take(found, node("e", tag, number)) * vdd - idle
                moved = [output for output, old, new in zip(outputs, event.outputs_before, event.outputs_after) if old != new]
                if row == 1 and column == 0:
                    charges[pin].append(abs(take(found, node("q", tag, number))) / vdd)
                    for other in charges.keys() - {pin}:
                        charges[other].append(abs(take(found, node("q", tag, number, other))) / vdd)
                if not moved:
                    if column == 0:
                        hidden[event.level].append((row, supplied))
                    continue
                for output in moved:
                    new = event.outputs_after[outputs.index(output)]
                    side = {name: level for name, level in zip(inputs, event.before)
                            if name != group.pin and name not in function.complements and name in function.support(output)}
                    key = (output, new, tuple(sorted(side.items())), event.before[len(inputs):])
                    entry = arcs.setdefault(key, {"delay": [[None] * len(loads) for _ in SLEWS],
                                                  "transition": [[None] * len(loads) for _ in SLEWS],
                                                  "energy": [[None] * len(loads) for _ in SLEWS]})
                    delay = take(found, node("d", tag, number, output))
                    transition = take(found, node("s", tag, number, output))
                    if delay <= 0 or transition <= 0:
                        raise UmdrilError(f"{description.name} at {corner.name}: {group.pin} to {output} gives delay {delay:.3g} s "
                                          f"and transition {transition:.3g} s at {slew} ns, {load} pF")
                    # The supply also charges each rising output's load, which is switching energy, not internal,
                    # and the rest is shared among the outputs that the edge moves
                    rising = sum(1 for other in moved if event.outputs_after[outputs.index(other)])
                    internal = (supplied - rising * load * 1e-12 * vdd ** 2) / len(moved)
                    entry["delay"][row][column] = delay * 1e9
                    entry["transition"][row][column] = transition * 1e9
                    entry["energy"][row][column] = internal * 1e12
        if not charges[pin]:
            raise UmdrilError(f"{description.name}: no edge of {group.pin} was measured for its capacitance")
        power = {}
        for level, samples in hidden.items():
            rows = [[energy for row, energy in samples if row == at] for at in range(len(SLEWS))]
            power["rise" if level else "fall"] = [sum(values) / len(values) * 1e12 if values else None for values in rows]
        result["pins"][pin] = {"capacitance": sum(charges[pin]) / len(charges[pin]) * 1e12, "hidden": power}
        for other in function.follows(pin):
            result["pins"][other] = {"capacitance": sum(charges[other]) / len(charges[other]) * 1e12, "hidden": {}}
        for (output, new, side, state), entry in arcs.items():
            result["arcs"].append({"related": pin, "output": output, "edge": "rise" if new else "fall",
                                   "side": dict(side), "state": list(state), **entry})
    return result


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run(descriptions, netlists, corner_names, out):
    """Characterise each cell at each corner: its tables in one ngspice process, and each search of its constraints in a
    job of its own, all on as many workers as there are cores. Returns (corner, cell, figures) for each."""
    # Import here, since constraints imports this module
    from . import constraints

    # Queue the tables first, since they are the longest jobs
    tables, searches = [], []
    for corner_name in corner_names:
        corner = spice.corner(corner_name)
        for description in descriptions:
            netlist = Path(netlists) / f"{description.name}.spice"
            tables.append((description, netlist, corner, None))
            searches += [(description, netlist, corner, group) for group in constraints.searches(description)]
    jobs = tables + searches

    def one(job):
        description, netlist, corner, group = job
        folder = Path(out) / "char" / corner.name / description.name
        what = "tables" if group is None else constraints.title(group)
        print(f"liberty: characterising {description.name} {what} at {corner.name}", flush=True)
        started = time.monotonic()
        if group is None:
            found = measure(description, netlist, corner, folder)
        else:
            found = constraints.entries(description, netlist, corner, group, folder / constraints.folder_name(group))
        seconds = time.monotonic() - started
        print(f"liberty: {description.name} {what} at {corner.name} done in {seconds:.0f} s", flush=True)
        return corner.name, description.name, what, found, seconds

    # Stop at the first failure rather than run every job left
    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = next((future for future in finished if future.exception()), None)
        if failed:
            for future in futures:
                future.cancel()
            raise failed.exception()
        done = [future.result() for future in futures]

    # Gather each cell's tables, constraints and run times
    results = []
    for corner_name in corner_names:
        for description in descriptions:
            mine = [entry for entry in done if entry[:2] == (corner_name, description.name)]
            result = next(found for _, _, what, found, _ in mine if what == "tables")
            result["constraints"] = [each for _, _, what, found, _ in mine if what != "tables" for each in found]
            result["seconds"] = {what: round(seconds, 1) for _, _, what, _, seconds in mine}
            results.append((corner_name, description.name, result))
    return results


def dump(result):
    return json.dumps(result, indent=1, sort_keys=True) + "\n"
