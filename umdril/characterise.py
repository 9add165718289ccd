"""NLDM characterisation in ngspice"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import UmdrilError, spice

# Reference point of the benches and the Verilog delays: the kit's index transition and the bench load, ns and pF
REFERENCE_SLEW = 0.0966
REFERENCE_LOAD = 0.01

# Kit's input transition index, ns
SLEWS = (0.0186, REFERENCE_SLEW, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Kit's load index with the reference load added, pF
LOADS = (0.001, REFERENCE_LOAD, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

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


@dataclass
class Event:
    """One input edge: quick edges lead up to a state, table edges are ramped at each instance's transition."""
    pin: str
    level: int
    start: float
    table: bool
    before: tuple
    after: tuple
    outputs_before: tuple = ()
    outputs_after: tuple = ()


@dataclass
class Group:
    """The instances of one related pin: one for each transition and load, all walking the same events."""
    pin: str
    events: list = field(default_factory=list)
    end: float = 0.0


def tour(function, pin, slew):
    """Events that make every edge of pin from every reachable state, each reached by quick edges."""
    targets = [(vector, state, level) for vector, state, level, _ in function.edges(pin)]
    index = function.inputs.index(pin)
    low = (0,) * len(function.inputs)
    now = (low, function.settle(low, 0)[0])
    group, time = Group(pin), 0.5
    while targets:
        _, target = min((len(function.path((vector, state), now)), (vector, state, level)) for vector, state, level in targets)
        targets.remove(target)
        vector, state, level = target

        # Walk there with quick edges
        for step in function.path((vector, state), now)[1:]:
            moved = next(at for at, (old, new) in enumerate(zip(now[0], step)) if old != new)
            following, shown = function.settle(step, now[1])
            group.events.append(Event(function.inputs[moved], step[moved], time, False, now[0] + (now[1],), step + (following,),
                                      function.settle(*now)[1], shown))
            now, time = (step, following), time + QUICK * RAMP + SETTLE

        # Make the edge at the table's transition
        moved = tuple(old ^ (at == index) for at, old in enumerate(vector))
        following, shown = function.settle(moved, state)
        group.events.append(Event(pin, level, time, True, vector + (state,), moved + (following,), function.settle(vector, state)[1], shown))
        now, time = (moved, following), time + slew * RAMP + SETTLE
    group.end = time
    return group


def ramp_points(events, pin, slew, vdd):
    """PWL points of one input over all events."""
    level, points = 0, [(0.0, 0.0)]
    for event in events:
        if event.pin != pin:
            continue
        length = (slew if event.table else QUICK) * RAMP
        points += [(event.start, level * vdd), (event.start + length, event.level * vdd)]
        level = event.level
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
    top = [f"* {description.name} characterisation at {corner.name}", spice.header(corner), f'.include "{Path(netlist).resolve()}"', OPTIONS, ""]
    circuits, plan, control = {}, {}, [f"* {description.name} at {corner.name}", ".control"]

    # One circuit for each input transition: every related pin and load
    for row, slew in enumerate(SLEWS):
        groups = plan[row] = [tour(function, pin, slew) for pin in inputs]
        lines, measures = list(top), []
        for group in groups:
            for column, load in enumerate(LOADS):
                tag = node(group.pin, row, column)
                lines += instance(description, tag, {pin: f"pwl({ramp_points(group.events, pin, slew, vdd)})" for pin in inputs}, vdd)
                lines += [f"c{node('load', tag, pin)} {node('n', tag, pin)} 0 {load:g}p" for pin in outputs]
                for number, event in enumerate(group.events):
                    if event.table:
                        measures += event_measures(tag, number, event, slew, outputs, vdd)
                    measures += settle_measures(tag, number, event, group, outputs)
        name = f"slew{row}.cir"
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
    control += ["source leakage.cir", "op", *(f"let {name_of(text)} = {text}" for text in prints),
                *(f"print {name_of(text)}" for text in prints), "quit", ".endc", ".end"]
    return "\n".join(control) + "\n", circuits, plan, states


def name_of(expression):
    return "op_" + re.sub(r"\W+", "_", expression).strip("_")


def event_measures(tag, number, event, slew, outputs, vdd):
    """Delay, output transition, supply energy and input charge of one table edge."""
    start = event.start
    middle = start + slew * RAMP / 2
    window = f"from={start:.6g}n to={event_end(event, slew):.6g}n"
    pin = event.pin
    lines = [f"meas tran {node('e', tag, number)} integ i(v{node('dd', tag)}) {window}",
             f"meas tran {node('q', tag, number)} integ i(v{node('in', tag, pin)}) {window}"]
    for output, old, new in zip(outputs, event.outputs_before, event.outputs_after):
        if old == new:
            continue
        sense = "rise" if new else "fall"
        out = f"v({node('n', tag, output)})"
        lines.append(f"meas tran {node('d', tag, number, output)} trig at={middle:.6g}n targ {out} val={vdd / 2:g} td={start:.6g}n {sense}=1")
        lines.append(f"meas tran {node('s', tag, number, output)} trig {out} val={vdd * (0.2 if new else 0.8):g} td={start:.6g}n {sense}=1 "
                     f"targ {out} val={vdd * (0.8 if new else 0.2):g} td={start:.6g}n {sense}=1")
    return lines


def event_end(event, slew):
    return event.start + (slew if event.table else QUICK) * RAMP + SETTLE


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


def collect(description, corner, plan, states, found):
    """Turn the printed values into tables, checking that every event ended where the function says."""
    function, vdd = description.function, corner.vdd
    inputs, outputs = description.inputs, description.outputs
    result = {"cell": description.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
              "slews": list(SLEWS), "loads": list(LOADS), "arcs": [], "pins": {}, "leakage": []}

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
    for at, pin in enumerate(inputs):
        charges, hidden = [], {0: [], 1: []}
        arcs = {}
        for row, slew in enumerate(SLEWS):
            group = plan[row][at]
            for column, load in enumerate(LOADS):
                tag = node(group.pin, row, column)
                for number, event in enumerate(group.events):
                    for output, level in zip(outputs, event.outputs_after):
                        volts = take(found, node("v", tag, number, output))
                        if abs(volts - level * vdd) > SETTLED * vdd:
                            raise UmdrilError(f"{description.name} at {corner.name}: {output} at {volts:.3g} V after {event.pin} "
                                              f"went to {event.level} from {event.before} (transition {slew} ns, load {load} pF); "
                                              f"it should be {level}")
                    if not event.table:
                        continue
                    window = (event_end(event, slew) - event.start) * 1e-9
                    idle = (standing(event, "before") + standing(event, "after")) / 2 * window
                    supplied = -take(found, node("e", tag, number)) * vdd - idle
                    charge = abs(take(found, node("q", tag, number)))
                    moved = [output for output, old, new in zip(outputs, event.outputs_before, event.outputs_after) if old != new]
                    if row == 1 and column == 0:
                        charges.append(charge / vdd)
                    if not moved:
                        if column == 0:
                            hidden[event.level].append((row, supplied))
                        continue
                    for output in moved:
                        new = event.outputs_after[outputs.index(output)]
                        side = {pin: level for pin, level in zip(inputs, event.before) if pin != group.pin}
                        key = (output, new, tuple(sorted(side.items())), event.before[len(inputs):])
                        entry = arcs.setdefault(key, {"delay": [[None] * len(LOADS) for _ in SLEWS],
                                                      "transition": [[None] * len(LOADS) for _ in SLEWS],
                                                      "energy": [[None] * len(LOADS) for _ in SLEWS]})
                        delay = take(found, node("d", tag, number, output))
                        transition = take(found, node("s", tag, number, output))
                        if delay <= 0 or transition <= 0:
                            raise UmdrilError(f"{description.name} at {corner.name}: {group.pin} to {output} gives delay {delay:.3g} s "
                                              f"and transition {transition:.3g} s at {slew} ns, {load} pF")
                        # Rising output: the supply also charges the load, which is switching energy, not internal
                        internal = supplied - (load * 1e-12 * vdd ** 2 if new else 0.0)
                        entry["delay"][row][column] = delay * 1e9
                        entry["transition"][row][column] = transition * 1e9
                        entry["energy"][row][column] = internal * 1e12
        if not charges:
            raise UmdrilError(f"{description.name}: no edge of {group.pin} was measured for its capacitance")
        power = {}
        for level, samples in hidden.items():
            rows = [[energy for row, energy in samples if row == at] for at in range(len(SLEWS))]
            power["rise" if level else "fall"] = [sum(values) / len(values) * 1e12 if values else None for values in rows]
        result["pins"][pin] = {"capacitance": sum(charges) / len(charges) * 1e12, "hidden": power}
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
    """Characterise each cell at each corner, one ngspice process each; returns (corner, cell, figures) for each."""
    jobs = []
    for corner_name in corner_names:
        corner = spice.corner(corner_name)
        for description in descriptions:
            jobs.append((description, Path(netlists) / f"{description.name}.spice", corner))

    def one(job):
        description, netlist, corner = job
        folder = Path(out) / "char" / corner.name / description.name
        print(f"liberty: characterising {description.name} at {corner.name}", flush=True)
        result = measure(description, netlist, corner, folder)
        print(f"liberty: {description.name} at {corner.name} done", flush=True)
        return corner.name, description.name, result

    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        results = list(pool.map(one, jobs))
    return results


def dump(result):
    return json.dumps(result, indent=1, sort_keys=True) + "\n"
