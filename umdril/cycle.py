"""Cycle bench"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import UmdrilError, cell as cells, characterise, logic, spice

FIGURES = ("rows_failed", "delay_ps", "energy_fj", "energy0_fj", "energy1_fj", "gap_pct", "numpy_pct")

# Reference point of every bench
PHASE_NS = 2.0
LOAD_FF = round(characterise.REFERENCE_LOAD * 1e3, 3)
TRANSITION_PS = round(characterise.REFERENCE_SLEW * 1e3, 3)
MAX_STEP_PS = 5.0
DELAY_SHARE = 0.5
SETTLED = 0.1

# Input edges sit inside a phase: the first at EDGE_FIRST_NS, then one every EDGE_STEP_NS, leaving quiet time
# at both ends of the phase
EDGE_FIRST_NS = 0.3
EDGE_STEP_NS = 0.4
EDGES_PER_PHASE = 4

# Ramp of the ideal sources at the buffers' inputs, 0 to 100%: the kit's reference transition as a straight ramp
SOURCE_RAMP_NS = TRANSITION_PS / 600.0

# The four cycles: which DATA, after which spacer. Spacers alternate, so the spacer after each DATA is the
# other kind, and the tail stays in the spacer after the last cycle.
CYCLES = (("data0", 0), ("data1", 1), ("data1", 0), ("data0", 1))
SPACERS = {0: "all-zero", 1: "all-one"}

# Trim capacitor calibration: a fixed number of transients with a secant search, starting from TRIM_START_FF
# with a prior slope of TRIM_SLOPE (ps of transition per fF), the slope kept within TRIM_SLOPES. One capacitor
# can set one figure per pin: the mean of the 20% to 80% transitions of the pin's first rise and first fall.
# sg13g2_buf_1 pulls up more weakly than it pulls down, so the rise comes out about 14% slower than the fall.
TRIM_STEPS = 4
TRIM_START_FF = 15.0
TRIM_SLOPE = 3.5
TRIM_SLOPES = (1.0, 10.0)
TRIM_TOLERANCE_PS = 0.5

KIT_BUFFER = "sg13g2_buf_1"

# Supplies whose charge is integrated: the cell's VDD, the drivers of its inputs, and the twin drivers with no cell
SUPPLIES_MEASURED = ("cell", "drv", "twin")

# Waveform file written in the run folder for the numpy check
RAW = "cycle.raw"


@dataclass
class Bench(cells.Pins):
    """What the bench needs of a cell: its name, logic and CYCLE."""
    name: str
    function: logic.Function
    cycle: dict


def describe(name, inputs, outputs, cycle, statetable=None):
    """A bench description of a cell that has no cells/ description, such as a kit cell.

    outputs maps each output pin to a Liberty function of the inputs, cycle is as CYCLE in cells/CELL.py."""
    try:
        function = logic.Function(inputs, outputs, statetable)
    except UmdrilError as error:
        raise UmdrilError(f"{name}: {error}") from None
    return checked(Bench(name, function, dict(cycle)))


def from_cell(name, cells_folder="cells"):
    """The bench description of a cell of the library, from cells/NAME.py."""
    description = cells.load(name, cells_folder)
    if not description.cycle:
        raise UmdrilError(f"{description.source}: no CYCLE, so the cycle bench can't drive {name}")
    return checked(Bench(name, description.function, description.cycle))


def checked(bench):
    """Refuse a CYCLE that does not name the inputs that lead each DATA edge."""
    if set(bench.cycle) != {"data0", "data1"}:
        raise UmdrilError(f"{bench.name}: CYCLE must have exactly data0 and data1, not {sorted(bench.cycle)}")
    for kind, order in bench.cycle.items():
        if isinstance(order, str) or not order or not all(isinstance(pin, str) for pin in order):
            raise UmdrilError(f"{bench.name}: CYCLE {kind} must be a list of input pins, not {order!r}")
        unknown = [pin for pin in order if pin not in bench.inputs]
        if unknown:
            raise UmdrilError(f"{bench.name}: CYCLE {kind} names {', '.join(unknown)}, which is no input of {bench.inputs}")
        if len(set(order)) != len(order):
            raise UmdrilError(f"{bench.name}: CYCLE {kind} names an input twice: {order}")
    return bench


# Stimulus

@dataclass
class Phase:
    label: str
    start: float
    end: float
    kind: str = ""          # "data0", "data1", "spacer" or "" for lead-in and tail
    after: int = None       # for DATA phases, the spacer before; for spacer phases, the spacer before the DATA
    cycle: int = None


@dataclass
class Edge:
    """One input edge: the ideal source starts its ramp at time (ns)."""
    time: float
    pin: str
    level: int
    outputs_before: tuple
    outputs_after: tuple


@dataclass
class Interval:
    """A settled interval: inputs held from start to end (ns), with the row it should show."""
    start: float
    end: float
    vector: tuple
    state: int
    outputs: tuple


@dataclass
class Plan:
    phases: list
    edges: list = field(default_factory=list)
    intervals: list = field(default_factory=list)
    stop: float = 0.0


def plan(bench):
    """Phases, input edges and settled intervals of the run, from the function and CYCLE."""
    function, inputs = bench.function, bench.inputs
    vector = (0,) * len(inputs)
    state, shown = function.settle(vector)
    if state is None:
        raise UmdrilError(f"{bench.name}: the function has no state with every input low")
    result = Plan(phases=[Phase("lead-in", 0.0, PHASE_NS)])
    interval_start, time = 0.0, PHASE_NS

    def move(levels, phase_start, phase_label):
        nonlocal vector, state, shown, interval_start
        if len(levels) > EDGES_PER_PHASE:
            raise UmdrilError(f"{bench.name}: {phase_label} needs {len(levels)} input edges, more than the {EDGES_PER_PHASE} a phase holds")
        for index, (pin, level) in enumerate(levels):
            at = phase_start + EDGE_FIRST_NS + index * EDGE_STEP_NS
            result.intervals.append(Interval(interval_start, at, vector, state, shown))
            moved = tuple(level if name == pin else old for name, old in zip(inputs, vector))
            following, now = function.settle(moved, state)
            if following is None:
                raise UmdrilError(f"{bench.name}: {phase_label} takes the function to inputs {moved}, where it has no state")
            result.edges.append(Edge(at, pin, level, shown, now))
            vector, state, shown, interval_start = moved, following, now, at

    for number, (kind, spacer) in enumerate(CYCLES, start=1):
        # DATA: the listed inputs leave the spacer in CYCLE order
        label = f"cycle {number} {kind} after the {SPACERS[spacer]} spacer"
        if vector != (spacer,) * len(inputs):
            raise UmdrilError(f"{bench.name}: {label} does not start in the {SPACERS[spacer]} spacer")
        before = shown
        move([(pin, 1 - spacer) for pin in bench.cycle[kind]], time, label)
        if shown == before:
            raise UmdrilError(f"{bench.name}: {label} moves no output, so it is no DATA event")
        result.phases.append(Phase(f"d{number}", time, time + PHASE_NS, kind, spacer, number))
        time += PHASE_NS

        # Spacer: every input that differs goes to the other spacer, in input order
        target = 1 - spacer
        move([(pin, target) for pin, level in zip(inputs, vector) if level != target], time, f"the spacer of cycle {number}")
        result.phases.append(Phase(f"s{number}", time, time + PHASE_NS, "spacer", spacer, number))
        time += PHASE_NS

    result.phases.append(Phase("tail", time, time + PHASE_NS))
    result.stop = time + PHASE_NS
    result.intervals.append(Interval(interval_start, result.stop, vector, state, shown))
    return result


def pwl(edges, pin, vdd_text):
    """The ideal source at one buffer's input: low until its edges, straight ramps."""
    points, level = ["0 0"], 0
    for edge in edges:
        if edge.pin != pin:
            continue
        points.append(f"{edge.time:.4f}n {vdd_text if level else 0}")
        points.append(f"{edge.time + SOURCE_RAMP_NS:.4f}n {vdd_text if edge.level else 0}")
        level = edge.level
    return "PWL(" + " ".join(points) + ")"


# Netlist

def subcircuit(netlist, names):
    """(name, ports) of the subcircuit in netlist to test: the first of names defined there, else the only one."""
    path = Path(netlist)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such netlist")
    found, current = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and current is not None:
            found[current].extend(line[1:].split())
            continue
        current = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise UmdrilError(f"{path}: a .subckt line with no name")
            current = words[1].lower()
            found[current] = words[2:]
    if not found:
        raise UmdrilError(f"{path}: no .subckt in the netlist")
    for name in names:
        if name.lower() in found:
            return name.lower(), [port for port in found[name.lower()] if "=" not in port]
    if len(found) == 1:
        name, ports = next(iter(found.items()))
        return name, [port for port in ports if "=" not in port]
    raise UmdrilError(f"{path}: none of {', '.join(names)} among its subcircuits {', '.join(sorted(found))}")


def connect(bench, ports, where):
    """The bench's node for each port of the cell, in port order."""
    pins = {pin.lower(): pin for pin in bench.inputs + bench.outputs}
    nodes, seen = [], set()
    for port in ports:
        key = port.lower()
        if key == "vdd":
            nodes.append("vdd_cell")
        elif key == "vss":
            nodes.append("0")
        elif key in pins:
            nodes.append(node(pins[key]))
        else:
            raise UmdrilError(f"{where}: port {port} is neither a supply nor a pin of {bench.name}'s function")
        seen.add(key)
    missing = [pin for key, pin in pins.items() if key not in seen] + [name for name in ("VDD", "VSS") if name.lower() not in seen]
    if missing:
        raise UmdrilError(f"{where}: the subcircuit has no port {', '.join(missing)}")
    return nodes


def node(pin):
    return f"pin_{pin.lower()}"


def path_word(path):
    text = str(Path(path).resolve())
    if any(character.isspace() for character in text):
        raise UmdrilError(f"{text}: a path with a space can't be included in an ngspice deck")
    return text


# Deck

@dataclass
class Measures:
    """Names of the measures of the main transient, with what each stands for."""
    slews: list = field(default_factory=list)       # (name, edge index)
    delays: list = field(default_factory=list)      # (name, edge index, output)
    rows: list = field(default_factory=list)        # (name, interval index, output)
    trims: list = field(default_factory=list)       # (name, pin)
    calibrated: list = field(default_factory=list)  # (pin, rise edge index, fall edge index)

    def names(self):
        return (["vdd_deck"] + [name for name, *_ in self.slews + self.delays + self.rows + self.trims])


def deck(bench, run_plan, netlist, subckt, ports, header, vdd, seed=1, load_ff=LOAD_FF):
    """The ngspice deck of one run, and the names of its measures."""
    inputs, outputs = bench.inputs, bench.outputs
    stdcell = spice.pdk_root() / spice.STDCELL_SPICE
    if not stdcell.is_file():
        raise UmdrilError(f"{stdcell}: the kit's standard-cell netlist is missing")
    measures = Measures()
    low, high, half = 0.2 * vdd, 0.8 * vdd, DELAY_SHARE * vdd
    lines = [
        f"* Umdril cycle bench: {bench.name} ({subckt})",
        f".option seed={seed}",
        f".include {path_word(header)}",
        f".include {path_word(netlist)}",
        "",
        "* Input driver: the kit's buffer, scoped so that a kit cell under test keeps its own name",
        ".subckt umdril_driver X A VDD VSS",
        f".include {path_word(stdcell)}",
        f"Xbuffer X A VDD VSS {KIT_BUFFER}",
        ".ends umdril_driver",
        "",
        "* Supplies: the cell, the drivers of its inputs, and the twin drivers with no cell",
        ".param " + " ".join(f"trim_{index}={TRIM_START_FF:g}f" for index in range(len(inputs))),
        "Vcell vdd_cell 0 {vdd}",
        "Vdrv vdd_drv 0 {vdd}",
        "Vtwin vdd_twin 0 {vdd}",
    ]
    for index, pin in enumerate(inputs):
        lines += [
            f"* Input {pin}",
            f"Vsrc_{pin.lower()} src_{pin.lower()} 0 {pwl(run_plan.edges, pin, '{vdd}')}",
            f"Xdrv_{pin.lower()} {node(pin)} src_{pin.lower()} vdd_drv 0 umdril_driver",
            f"Ctrim_{pin.lower()} {node(pin)} 0 {{trim_{index}}}",
            f"Xtwin_{pin.lower()} twin_{pin.lower()} src_{pin.lower()} vdd_twin 0 umdril_driver",
            f"Ctwin_{pin.lower()} twin_{pin.lower()} 0 {{trim_{index}}}",
        ]
    lines += ["* Cell under test", f"Xdut {' '.join(connect(bench, ports, netlist))} {subckt}"]
    lines += [f"Cload_{pin.lower()} {node(pin)} 0 {load_ff:g}f" for pin in outputs]

    # The edges that set each trim: each input's first rise and first fall
    for pin in inputs:
        rise = next(index for index, edge in enumerate(run_plan.edges) if edge.pin == pin and edge.level == 1)
        fall = next(index for index, edge in enumerate(run_plan.edges) if edge.pin == pin and edge.level == 0)
        measures.calibrated.append((pin, rise, fall))
    calibration_stop = max(run_plan.edges[index].time for _, rise, fall in measures.calibrated for index in (rise, fall)) + PHASE_NS / 4

    def slew(name, edge):
        direction = "rise" if edge.level else "fall"
        first, last = (low, high) if edge.level else (high, low)
        return (f"meas tran {name} trig v({node(edge.pin)}) val={first:.6g} {direction}=1 td={edge.time:.4f}n "
                f"targ v({node(edge.pin)}) val={last:.6g} {direction}=1 td={edge.time:.4f}n")

    step = f"{MAX_STEP_PS:g}p"
    target = TRANSITION_PS * 1e-12
    control = [".control", "set noaskquit"]
    for index, _ in enumerate(inputs):
        control.append(f"set c{index} = {TRIM_START_FF * 1e-15:.6e}")

    # Trim calibration: TRIM_STEPS transients up to the last calibrated edge, each followed by a secant step
    for number in range(TRIM_STEPS):
        control.append(f"* trim step {number + 1} of {TRIM_STEPS}")
        control += [f"alterparam trim_{index} = $c{index}" for index, _ in enumerate(inputs)]
        control += ["reset", f"tran {step} {calibration_stop:.4f}n 0 {step}"]
        for index, (pin, rise, fall) in enumerate(measures.calibrated):
            control += [
                slew(f"cal_r{index}", run_plan.edges[rise]),
                slew(f"cal_f{index}", run_plan.edges[fall]),
                f"let s = (cal_r{index} + cal_f{index}) / 2",
                f"let c = $c{index}",
            ]
            if number == 0:
                control.append(f"let k = {TRIM_SLOPE * 1e3:.6e}")
            else:
                control += [
                    f"let dc = c - $p{index}",
                    "if abs(dc) < 1e-19",
                    "let dc = 1e-19",
                    "end",
                    f"let k = (s - $q{index}) / dc",
                ]
            control += [
                f"if k < {TRIM_SLOPES[0] * 1e3:.6e}", f"let k = {TRIM_SLOPES[0] * 1e3:.6e}", "end",
                f"if k > {TRIM_SLOPES[1] * 1e3:.6e}", f"let k = {TRIM_SLOPES[1] * 1e3:.6e}", "end",
                f"let next = c + ({target:.6e} - s) / k",
                "if next < 0", "let next = 0", "end",
                f"set p{index} = $&c",
                f"set q{index} = $&s",
                f"set c{index} = $&next",
                f"echo umdril trim {pin} step {number + 1}: $&c F gives $&s s, next $&next F",
            ]

    # Main transient at the calibrated trims
    control.append("* main transient")
    control += [f"alterparam trim_{index} = $c{index}" for index, _ in enumerate(inputs)]
    control += ["reset", f"tran {step} {run_plan.stop + MAX_STEP_PS * 1e-3:.4f}n 0 {step}"]
    for index, pin in enumerate(inputs):
        name = f"trim_{pin.lower()}_f"
        measures.trims.append((name, pin))
        control += [f"let {name} = $c{index}", f"print {name}"]
    control.append("meas tran vdd_deck find v(vdd_cell) at=0.5n")
    for index, edge in enumerate(run_plan.edges):
        name = f"slew_{index}"
        measures.slews.append((name, index))
        control.append(slew(name, edge))
        for out, old, new in zip(outputs, edge.outputs_before, edge.outputs_after):
            if old == new:
                continue
            name = f"delay_{index}_{out.lower()}"
            measures.delays.append((name, index, out))
            control.append(f"meas tran {name} trig v({node(edge.pin)}) val={half:.6g} {'rise' if edge.level else 'fall'}=1 td={edge.time:.4f}n "
                           f"targ v({node(out)}) val={half:.6g} {'rise' if new else 'fall'}=1 td={edge.time:.4f}n")
    for index, interval in enumerate(run_plan.intervals):
        for out in outputs:
            name = f"row_{index}_{out.lower()}"
            measures.rows.append((name, index, out))
            control.append(f"meas tran {name} find v({node(out)}) at={interval.end:.4f}n")

    # Energy: each phase, and the window of the four cycles
    for index, phase in enumerate(run_plan.phases):
        for supply in SUPPLIES_MEASURED:
            control.append(f"meas tran q_{index}_{supply} integ i(v{supply}) from={phase.start:.4f}n to={phase.end:.4f}n")
    # The window covers the four cycles, from the end of the lead-in to the start of the tail
    window = (run_plan.phases[1].start, run_plan.phases[-1].start)
    for supply in SUPPLIES_MEASURED:
        control.append(f"meas tran q_window_{supply} integ i(v{supply}) from={window[0]:.4f}n to={window[1]:.4f}n")

    saved = " ".join([f"v({node(pin)})" for pin in inputs + outputs] + [f"i(v{supply})" for supply in SUPPLIES_MEASURED])
    control += [f"write {RAW} {saved}", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n", measures



# Reading the results

def read_raw(path):
    """{vector name in lower case: numpy array} of an ngspice binary raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: ngspice wrote no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise UmdrilError(f"{path}: no binary section in the raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names, flags = [], ""
    for position, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Flags":
            flags = value.strip()
        elif key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            for entry in header[position + 1:position + 1 + (count or 0)]:
                words = entry.split()
                if len(words) < 3:
                    raise UmdrilError(f"{path}: unreadable variable line {entry!r}")
                names.append(words[1].lower())
            break
    if count is None or points is None or len(names) != count:
        raise UmdrilError(f"{path}: the raw file's header lists no variables or points")
    if "complex" in flags:
        raise UmdrilError(f"{path}: a complex plot, not a transient")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise UmdrilError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(raw, *names):
    for name in names:
        if name.lower() in raw:
            return raw[name.lower()]
    raise UmdrilError(f"the raw file has no vector {names[0]} (it has {', '.join(sorted(raw))})")


def crossings(time, values, level):
    """Times at which values cross level, by linear interpolation."""
    above = values >= level
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def integrate(time, values, start, end):
    """Trapezoidal integral of values over [start, end], with the ends interpolated."""
    if not (time[0] <= start < end <= time[-1]):
        raise UmdrilError(f"window {start:.4g} s to {end:.4g} s is not inside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.sum((points[1:] - points[:-1]) * (samples[1:] + samples[:-1]) / 2))


def numpy_energy(raw, inputs, vdd):
    """Energy (fJ) from the saved supply currents over a window found from the stimulus in the waveform:
    from halfway through the quiet time before the first input crossing to halfway through the quiet time
    after the last one. Returns (energy, (start, end))."""
    time = vector(raw, "time")
    edges = numpy.concatenate([crossings(time, vector(raw, f"v({node(pin)})", node(pin)), DELAY_SHARE * vdd) for pin in inputs])
    if edges.size == 0:
        raise UmdrilError("the saved waveform shows no input crossing, so no window can be found")
    start, end = (time[0] + edges.min()) / 2, (edges.max() + time[-1]) / 2
    current = sum(sign * vector(raw, f"i(v{supply})", f"v{supply}#branch") for sign, supply in ((1, "cell"), (1, "drv"), (-1, "twin")))
    return -vdd * integrate(time, current, start, end) * 1e15, (start, end)


def judge_rows(function, run_plan, found, outputs, vdd):
    """(rows failed, details): each row of the function that no settled interval showed within SETTLED of its rails."""
    shown, wrong = set(), set()
    for index, interval in enumerate(run_plan.intervals):
        key = (interval.vector, interval.state)
        for out, expected in zip(outputs, interval.outputs):
            value = found[f"row_{index}_{out.lower()}"]
            good = value >= (1 - SETTLED) * vdd if expected else value <= SETTLED * vdd
            if not good:
                wrong.add(key)
        shown.add(key)
    failed = []
    for vector_, state, _ in function.rows():
        key = (vector_, state)
        if key not in shown:
            failed.append(f"inputs {vector_} state {state}: never visited")
        elif key in wrong:
            failed.append(f"inputs {vector_} state {state}: an output missed its rail")
    return len(failed), failed


def summarise(phases, energies, window_energy, numpy_fj, delays, rows_failed):
    """The printed figures from the phase energies (fJ, one per phase, in plan order), the window energy (fJ) and
    the delays (ps)."""
    if not delays:
        raise UmdrilError("no input edge moved an output, so there is no delay")
    cycles = {}
    for phase, energy in zip(phases, energies):
        if phase.cycle is not None:
            cycles.setdefault(phase.cycle, {})[phase.kind if phase.kind == "spacer" else "data"] = energy
    kinds = {phase.cycle: (phase.kind, phase.after) for phase in phases if phase.kind.startswith("data")}
    count = len(kinds)
    if count == 0 or window_energy <= 0:
        raise UmdrilError(f"no cycle energy to judge (window energy {window_energy:g} fJ)")
    energy = window_energy / count
    mean = {kind: numpy.mean([cycles[number]["data"] + cycles[number]["spacer"] for number, (each, _) in kinds.items() if each == kind])
            for kind in ("data0", "data1")}
    differences = [abs(mean["data0"] - mean["data1"])]
    for spacer in sorted({after for _, after in kinds.values()}):
        pair = {kind: number for number, (kind, after) in kinds.items() if after == spacer}
        if set(pair) != {"data0", "data1"}:
            raise UmdrilError(f"no DATA0 and DATA1 pair after the {SPACERS[spacer]} spacer")
        for part in ("data", "spacer"):
            differences.append(abs(cycles[pair["data0"]][part] - cycles[pair["data1"]][part]))
    return {
        "rows_failed": rows_failed,
        "delay_ps": max(delays),
        "energy_fj": energy,
        "energy0_fj": float(mean["data0"]),
        "energy1_fj": float(mean["data1"]),
        "gap_pct": 100 * max(differences) / energy,
        "numpy_pct": 100 * abs(window_energy - numpy_fj) / window_energy,
    }


@dataclass
class Result:
    figures: dict
    phases: list            # (Phase, energy in fJ)
    window_fj: float
    numpy_fj: float
    numpy_window: tuple
    slews: dict             # pin: [(edge level, ps)]
    trims: dict             # pin: fF
    delays: list            # (pin, level, output, ps)
    rows: list              # failed row descriptions
    folder: Path


def run(bench, netlist, folder, corner=None, header=None, vdd=None, seed=1, load_ff=LOAD_FF):
    """Run the bench once in folder. Give corner (a name of the specification) for a header of the project's own,
    or header (a file) and vdd as signoff gives them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner is not None:
        at = spice.corner(corner)
        header = folder / "header.spice"
        header.write_text(spice.header(at))
        vdd = at.vdd
    if header is None or vdd is None:
        raise UmdrilError("the bench needs a corner, or a header file and a supply")
    if not Path(header).is_file():
        raise UmdrilError(f"{header}: no such header")
    run_plan = plan(bench)
    subckt, ports = subcircuit(netlist, [Path(netlist).stem, bench.name])
    text, measures = deck(bench, run_plan, netlist, subckt, ports, header, vdd, seed, load_ff)
    (folder / RAW).unlink(missing_ok=True)
    log = spice.run(text, folder, "cycle")
    names = measures.names() + [f"q_{index}_{supply}" for index in range(len(run_plan.phases)) for supply in SUPPLIES_MEASURED]
    names += [f"q_window_{supply}" for supply in SUPPLIES_MEASURED]
    found = spice.values(log, names)

    # The deck's supply must be the corner's
    if abs(found["vdd_deck"] - vdd) > 1e-6 * max(1.0, vdd):
        raise UmdrilError(f"the deck ran at {found['vdd_deck']:g} V where the corner states {vdd:g} V")

    # Input transitions: the calibrated edges must give the reference on average at each pin
    slews = {}
    for name, index in measures.slews:
        edge = run_plan.edges[index]
        slews.setdefault(edge.pin, []).append((edge.level, found[name] * 1e12))
    for pin, rise, fall in measures.calibrated:
        mean = (found[f"slew_{rise}"] + found[f"slew_{fall}"]) / 2 * 1e12
        if abs(mean - TRANSITION_PS) > TRIM_TOLERANCE_PS:
            raise UmdrilError(f"input {pin}: the trim search ended at a {mean:.1f} ps transition, not {TRANSITION_PS} ps "
                              f"(trim {found[f'trim_{pin.lower()}_f'] * 1e15:.2f} fF); see {folder / 'cycle.log'}")
    trims = {pin: found[name] * 1e15 for name, pin in measures.trims}

    # Energies (fJ): the cell's supply and its drivers, less the twin drivers
    def energy(prefix):
        return -vdd * (found[f"{prefix}_cell"] + found[f"{prefix}_drv"] - found[f"{prefix}_twin"]) * 1e15

    energies = [energy(f"q_{index}") for index in range(len(run_plan.phases))]
    window_fj = energy("q_window")
    numpy_fj, numpy_window = numpy_energy(read_raw(folder / RAW), bench.inputs, vdd)

    delays = []
    for name, index, out in measures.delays:
        edge = run_plan.edges[index]
        delays.append((edge.pin, edge.level, out, found[name] * 1e12))
    rows_failed, rows = judge_rows(bench.function, run_plan, found, bench.outputs, vdd)
    figures = summarise(run_plan.phases, energies, window_fj, numpy_fj, [delay for *_, delay in delays], rows_failed)
    return Result(figures, list(zip(run_plan.phases, energies)), window_fj, numpy_fj, numpy_window, slews, trims, delays, rows, folder)


def report(result, stream):
    """Details for the reader, with no 'name = number' line, so that no one takes them for figures."""
    print(f"trim capacitors: {', '.join(f'{pin} {value:.2f} fF' for pin, value in result.trims.items())}", file=stream)
    for pin, edges in result.slews.items():
        rises = [ps for level, ps in edges if level]
        falls = [ps for level, ps in edges if not level]
        print(f"input {pin} transition: rise {min(rises):.1f} to {max(rises):.1f} ps, fall {min(falls):.1f} to {max(falls):.1f} ps", file=stream)
    for pin, level, out, ps in result.delays:
        print(f"delay {pin} {'rise' if level else 'fall'} to {out}: {ps:.1f} ps", file=stream)
    for phase, energy in result.phases:
        print(f"phase {phase.label} ({phase.start:g} to {phase.end:g} ns, {phase.kind or 'quiet'}): {energy:.4f} fJ", file=stream)
    print(f"window energy {result.window_fj:.4f} fJ by .meas, {result.numpy_fj:.4f} fJ by numpy over "
          f"{result.numpy_window[0] * 1e9:.3f} to {result.numpy_window[1] * 1e9:.3f} ns", file=stream)
    for row in result.rows:
        print(f"row failed: {row}", file=stream)


def print_figures(figures, stream=sys.stdout):
    for name in FIGURES:
        value = figures[name]
        if not math.isfinite(value):
            raise UmdrilError(f"{name} is {value}")
        print(f"{name} = {value:d}" if name == "rows_failed" else f"{name} = {value:.6g}", file=stream)


def parse_function(texts, inputs, cycle_texts, name):
    """A bench description from --function OUT=EXPR, --inputs and --cycle dataN=PIN,PIN."""
    outputs = {}
    for text in texts:
        pin, equals, expression = text.partition("=")
        if not equals or not pin.strip() or not expression.strip():
            raise UmdrilError(f"--function {text!r}: write OUTPUT=EXPRESSION, such as X=A*B")
        outputs[pin.strip()] = expression.strip()
    if inputs is None:
        names = set()
        for expression in outputs.values():
            names.update(logic.Expression(expression).names)
        inputs = sorted(names)
    else:
        inputs = inputs.replace(",", " ").split()
    cycle = {}
    for text in cycle_texts or []:
        kind, equals, pins = text.partition("=")
        if not equals:
            raise UmdrilError(f"--cycle {text!r}: write data0=B,A")
        cycle[kind.strip()] = [pin for pin in pins.replace(",", " ").split()]
    return describe(name, inputs, outputs, cycle)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umdril.cycle", description="Cycle bench of one cell")
    parser.add_argument("cell", help="cell name: cells/CELL.py, or a kit cell with --function and --cycle")
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the specification (default $SIGNOFF_CORNER with $SIGNOFF_HEADER)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cells", default="cells", help="folder of cell descriptions")
    parser.add_argument("--function", action="append", help="OUTPUT=EXPRESSION for a cell with no description, repeated for each output")
    parser.add_argument("--inputs", help="input pins in order, for --function (default: the names in the functions, sorted)")
    parser.add_argument("--cycle", action="append", help="data0=PIN,PIN and data1=PIN,PIN, for --function")
    arguments = parser.parse_args(argv)
    try:
        if arguments.function:
            bench = parse_function(arguments.function, arguments.inputs, arguments.cycle, arguments.cell)
        elif arguments.cycle or arguments.inputs:
            raise UmdrilError("--cycle and --inputs go with --function")
        else:
            bench = from_cell(arguments.cell, arguments.cells)
        given = [arguments.netlist, arguments.corner, arguments.folder]
        if any(given):
            if not all(given):
                raise UmdrilError("outside signoff, give --netlist, --corner and --folder together")
            result = run(bench, arguments.netlist, arguments.folder, corner=arguments.corner)
        else:
            environment = {key: os.environ.get(f"SIGNOFF_{key}", "") for key in ("NETLIST", "HEADER", "DIR", "VDD", "SEED", "CORNER")}
            missing = [f"$SIGNOFF_{key}" for key in ("NETLIST", "HEADER", "DIR", "VDD") if not environment[key]]
            if missing:
                raise UmdrilError(f"not under signoff ({', '.join(missing)} unset): give --netlist, --corner and --folder")
            try:
                vdd = float(environment["VDD"])
            except ValueError:
                raise UmdrilError(f"$SIGNOFF_VDD is {environment['VDD']!r}, not a number") from None
            seed = int(environment["SEED"]) if environment["SEED"].strip().isdigit() else 1
            result = run(bench, environment["NETLIST"], environment["DIR"], header=environment["HEADER"], vdd=vdd, seed=seed)
        report(result, sys.stderr)
        print_figures(result.figures)
    except UmdrilError as error:
        print(f"cycle bench {arguments.cell}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
