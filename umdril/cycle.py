"""Cycle bench"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import UmdrilError, cell as cells, characterise, logic, spice

FIGURES = ("rows_failed", "delay_ps", "energy_fj", "energy0_fj", "energy1_fj", "gap_pct", "numpy_pct")
REGISTER_FIGURES = FIGURES + ("fight_fj_per_ns",)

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

# Times of a register's edges in each phase, ns. A DATA phase brings the data in while the sleep holds Q,
# releases the sleep and lets KO fall; a spacer phase takes the data to the next spacer, asserts its sleep
# and lets KO rise. The data reach the pins about 0.6 ns before the release, and the write path fights the
# keeper that long.
REGISTER_TIMES_NS = {"data": 0.1, "sleep": 0.7, "ko": 1.3}

# Fight window: from FIGHT_SETTLE_NS after the data cross 50% at the pin until the release leaves its rail.
# Floor window: the quiet stretch of a sleep with KO high, FLOOR_NS after the start of each spacer phase.
FIGHT_SETTLE_NS = 0.25
FIGHT_LEAST_NS = 0.1
FLOOR_NS = (1.7, 2.1)

# Share of the swing at which an input has left its rail: the outputs of each settled interval are read there
LEAVING = 0.05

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
    """What the bench needs of a cell: its name, logic and CYCLE. A bench of several instances of the cell
    (a pair of register rails) lists each instance's port map in instances."""
    name: str
    function: logic.Function
    cycle: dict
    instances: list = None

    @property
    def register(self):
        return "spacers" in self.cycle

    @property
    def fights(self):
        """Whether the cell's sleeps hold Q against its data, so that a sleep costs a fight."""
        return self.register and self.cycle.get("fight", True)

    @property
    def figures(self):
        return REGISTER_FIGURES if self.fights else FIGURES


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
    cycle = dict(description.cycle)
    pair = cycle.pop("pair", None)
    if pair is None:
        return checked(Bench(name, description.function, cycle))

    # A pair of instances takes the function of the pair, whose pins each instance maps to its own ports
    try:
        function = logic.Function(pair["inputs"], pair["outputs"], pair.get("statetable"), pair.get("complements"))
        instances = [dict(ports) for ports in pair["instances"]]
    except (KeyError, TypeError) as error:
        raise UmdrilError(f"{description.source}: CYCLE pair needs inputs, outputs and instances ({error})") from None
    except UmdrilError as error:
        raise UmdrilError(f"{description.source}: CYCLE pair: {error}") from None
    pins = set(function.inputs) | set(function.outputs)
    own = set(description.inputs) | set(description.outputs)
    for ports in instances:
        if not set(ports) <= own or not set(ports.values()) <= pins:
            raise UmdrilError(f"{description.source}: CYCLE pair maps {ports}, not ports of {name} to pins of the pair")
        unmapped = own - set(ports) - pins
        if unmapped:
            raise UmdrilError(f"{description.source}: CYCLE pair leaves {', '.join(sorted(unmapped))} of {name} unconnected")
    return checked(Bench(name, function, cycle, instances))


def checked(bench):
    """Refuse a CYCLE that does not name the inputs that lead each DATA edge, or for a register, the levels of
    each DATA, spacer and KO."""
    drivers = bench.cycle.get("drivers", {})
    if not isinstance(drivers, dict) or any(pin not in bench.inputs or not isinstance(cell, str) or not cell.startswith("sg13g2_buf_")
                                            for pin, cell in drivers.items()):
        raise UmdrilError(f"{bench.name}: CYCLE drivers must map inputs to kit buffers (sg13g2_buf_N), not {drivers!r}")
    if bench.register:
        return checked_register(bench)
    if set(bench.cycle) - {"drivers"} != {"data0", "data1"}:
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


def checked_register(bench):
    """Refuse a register CYCLE whose levels are not 0 or 1 on driven inputs, or whose rows name unknown pins."""
    cycle, inputs = bench.cycle, bench.function.driven
    expected = {"data0", "data1", "spacers", "awake", "ko", "rows"}
    if set(cycle) - {"drivers", "fight"} != expected:
        raise UmdrilError(f"{bench.name}: a register CYCLE must have exactly {', '.join(sorted(expected))}, not {sorted(cycle)}")

    def levels(where, value):
        if not isinstance(value, dict) or not value:
            raise UmdrilError(f"{bench.name}: CYCLE {where} must map inputs to levels, not {value!r}")
        for pin, level in value.items():
            if pin not in inputs:
                raise UmdrilError(f"{bench.name}: CYCLE {where} names {pin}, which is no driven input of {inputs}")
            if level not in (0, 1) or isinstance(level, bool):
                raise UmdrilError(f"{bench.name}: CYCLE {where} gives {pin} the level {level!r}, not 0 or 1")

    levels("data0", cycle["data0"])
    levels("data1", cycle["data1"])
    if set(cycle["data0"]) != set(cycle["data1"]) or cycle["data0"] == cycle["data1"]:
        raise UmdrilError(f"{bench.name}: CYCLE data0 and data1 must give different levels to the same inputs")
    if not isinstance(cycle["spacers"], dict) or set(cycle["spacers"]) != {0, 1}:
        raise UmdrilError(f"{bench.name}: CYCLE spacers must give the sleep levels of spacer 0 and spacer 1")
    for spacer, sleeps in cycle["spacers"].items():
        levels(f"spacers {spacer}", sleeps)
    levels("awake", cycle["awake"])
    sleeps = set(cycle["awake"])
    if any(set(each) != sleeps for each in cycle["spacers"].values()):
        raise UmdrilError(f"{bench.name}: CYCLE spacers and awake must level the same sleep inputs")
    if sleeps & set(cycle["data0"]) or cycle["ko"] in sleeps | set(cycle["data0"]) or cycle["ko"] not in inputs:
        raise UmdrilError(f"{bench.name}: CYCLE ko must be a driven input apart from the data and sleeps")
    # Rows come as (label, levels, outputs) or (label, levels, outputs, levels before)
    known = set(bench.function.inputs) | set(bench.function.nodes)
    rows = []
    for entry in cycle["rows"]:
        if not isinstance(entry, (tuple, list)) or len(entry) not in (3, 4) or not all(isinstance(part, dict) for part in entry[1:2] + tuple(entry[3:])):
            raise UmdrilError(f"{bench.name}: a CYCLE row must be (label, levels, outputs) or (label, levels, outputs, levels before), not {entry!r}")
        row = Row(entry[0], dict(entry[1]), tuple(entry[2]), dict(entry[3]) if len(entry) == 4 else None)
        unknown = (set(row.levels) | set(row.after or {})) - known
        if unknown or not row.outputs or not set(row.outputs) <= set(bench.outputs):
            raise UmdrilError(f"{bench.name}: row {row.label!r} names {', '.join(sorted(unknown)) or 'outputs ' + str(row.outputs)}, not pins and nodes of the function")
        rows.append(row)
    if not rows:
        raise UmdrilError(f"{bench.name}: a register CYCLE needs its datasheet rows")
    bench.cycle = {**cycle, "rows": rows}
    return bench


@dataclass(frozen=True)
class Row:
    """A datasheet row: the settled levels (inputs and inner nodes) that show it, the levels of the interval
    before it where the row is an edge (a value captured in one state and shown in the next), and the outputs
    that it judges."""
    label: str
    levels: dict
    outputs: tuple
    after: dict = None

    def shown_by(self, interval, before, function):
        def fits(wanted, interval):
            if interval is None:
                return False
            known = dict(zip(function.inputs, interval.vector)) | dict(zip(function.nodes, interval.state))
            return all(known.get(name) == level for name, level in wanted.items())

        return fits(self.levels, interval) and (self.after is None or fits(self.after, before))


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
    start: tuple = ()


def plan(bench):
    """Phases, input edges and settled intervals of the run, from the function and CYCLE."""
    function, inputs = bench.function, bench.inputs
    vector = register_start(bench) if bench.register else (0,) * len(inputs)
    state, shown = function.settle(vector)
    if state is None:
        raise UmdrilError(f"{bench.name}: the function has no state at the start inputs {vector}")
    result = Plan(phases=[Phase("lead-in", 0.0, PHASE_NS)], start=vector)
    interval_start, time = 0.0, PHASE_NS

    def move(levels, phase_start, phase_label, offsets=None):
        nonlocal vector, state, shown, interval_start
        if len(levels) > EDGES_PER_PHASE:
            raise UmdrilError(f"{bench.name}: {phase_label} needs {len(levels)} input edges, more than the {EDGES_PER_PHASE} a phase holds")
        if offsets is None:
            offsets = [EDGE_FIRST_NS + index * EDGE_STEP_NS for index in range(len(levels))]
        for offset, (pin, level) in zip(offsets, levels):
            at = phase_start + offset
            result.intervals.append(Interval(interval_start, at, vector, state, shown))
            moved = vector if vector[inputs.index(pin)] == level else function.flip(vector, pin)
            following, now = function.settle(moved, state)
            if following is None:
                raise UmdrilError(f"{bench.name}: {phase_label} takes the function to inputs {moved}, where it has no state")
            result.edges.append(Edge(at, pin, level, shown, now))
            vector, state, shown, interval_start = moved, following, now, at

    for number, (kind, spacer) in enumerate(CYCLES, start=1):
        label = f"cycle {number} {kind} after the {SPACERS[spacer]} spacer"
        expected = register_spacer(bench, spacer) if bench.register else (spacer,) * len(inputs)
        if vector != expected:
            raise UmdrilError(f"{bench.name}: {label} does not start in the {SPACERS[spacer]} spacer")
        before = shown
        if bench.register:
            edges, offsets = register_moves(bench, vector, bench.cycle[kind], bench.cycle["awake"], 0)
            move(edges, time, label, offsets)
        else:
            # DATA: the listed inputs leave the spacer in CYCLE order
            move([(pin, 1 - spacer) for pin in bench.cycle[kind]], time, label)
        if shown == before:
            raise UmdrilError(f"{bench.name}: {label} moves no output, so it is no DATA event")
        result.phases.append(Phase(f"d{number}", time, time + PHASE_NS, kind, spacer, number))
        time += PHASE_NS

        target = 1 - spacer
        if bench.register:
            data = {pin: target for pin in bench.cycle["data0"]}
            edges, offsets = register_moves(bench, vector, data, bench.cycle["spacers"][target], 1)
            move(edges, time, f"the spacer of cycle {number}", offsets)
        else:
            # Spacer: every input that differs goes to the other spacer, in input order
            move([(pin, target) for pin, level in zip(inputs, vector) if level != target], time, f"the spacer of cycle {number}")
        result.phases.append(Phase(f"s{number}", time, time + PHASE_NS, "spacer", spacer, number))
        time += PHASE_NS

    result.phases.append(Phase("tail", time, time + PHASE_NS))
    result.stop = time + PHASE_NS
    result.intervals.append(Interval(interval_start, result.stop, vector, state, shown))
    return result


def register_spacer(bench, spacer):
    """The inputs of a register in a spacer: data at the spacer's level, its sleep asserted and KO high."""
    levels = {pin: spacer for pin in bench.cycle["data0"]} | bench.cycle["spacers"][spacer] | {bench.cycle["ko"]: 1}
    return vector_of(bench, levels)


def register_start(bench):
    return register_spacer(bench, 0)


def vector_of(bench, levels):
    """An input vector from the levels of the driven inputs, each complement the inverse of its own pin."""
    function = bench.function
    missing = [pin for pin in function.driven if pin not in levels]
    if missing:
        raise UmdrilError(f"{bench.name}: no start level for {', '.join(missing)}")
    full = {pin: levels[pin] for pin in function.driven} | {pin: 1 - levels[master] for pin, master in function.complements.items()}
    return tuple(full[pin] for pin in function.inputs)


def register_moves(bench, vector, data, sleeps, ko):
    """(edges, times in the phase) of one register phase: the data, then the sleeps, then KO, one edge of each."""
    now = dict(zip(bench.inputs, vector))
    edges, offsets = [], []
    for group, wanted in (("data", data), ("sleep", sleeps), ("ko", {bench.cycle["ko"]: ko})):
        moving = [(pin, level) for pin, level in wanted.items() if now[pin] != level]
        if len(moving) != 1:
            raise UmdrilError(f"{bench.name}: a register phase must move one {group} input, not {moving or 'none'}")
        edges += moving
        offsets.append(REGISTER_TIMES_NS[group])
    return edges, offsets


def pin_moves(run_plan, function, pin):
    """(edge index, level) of each edge that moves pin: its own edges, or its master's inverted for a complement."""
    master = function.complements.get(pin)
    if master is None:
        return [(index, edge.level) for index, edge in enumerate(run_plan.edges) if edge.pin == pin]
    return [(index, 1 - edge.level) for index, edge in enumerate(run_plan.edges) if edge.pin == master]


def pwl(run_plan, function, pin, vdd_text):
    """The ideal source at one buffer's input: its start level until its edges, straight ramps."""
    level = run_plan.start[function.inputs.index(pin)] if run_plan.start else 0
    points = [f"0 {vdd_text if level else 0}"]
    for index, new in pin_moves(run_plan, function, pin):
        edge = run_plan.edges[index]
        points.append(f"{edge.time:.4f}n {vdd_text if level else 0}")
        points.append(f"{edge.time + SOURCE_RAMP_NS:.4f}n {vdd_text if new else 0}")
        level = new
    return "PWL(" + " ".join(points) + ")"


# Netlist

def subcircuit(netlist, names):
    """(name, ports) of the subcircuit in netlist to test: the first of names defined there, else the only one."""
    found = spice.subcircuits(netlist)
    if not found:
        raise UmdrilError(f"{netlist}: no .subckt in the netlist")
    for name in names:
        if name.lower() in found:
            return name.lower(), found[name.lower()].ports
    if len(found) == 1:
        name, only = next(iter(found.items()))
        return name, only.ports
    raise UmdrilError(f"{netlist}: none of {', '.join(names)} among its subcircuits {', '.join(sorted(found))}")


def connect(bench, ports, where):
    """The bench's node for each port of the cell, in port order."""
    return port_nodes(bench.inputs + bench.outputs, ports, where, node, f"{bench.name}'s function")


def port_nodes(pins, ports, where, node_of, owner):
    """The node of each port of a subcircuit, in port order: the bench's supplies, and node_of(pin) for each pin.
    A port that is neither, or a pin or supply with no port, fails."""
    known = {pin.lower(): pin for pin in pins}
    nodes, seen = [], set()
    for port in ports:
        key = port.lower()
        if key == "vdd":
            nodes.append("vdd_cell")
        elif key == "vss":
            nodes.append("0")
        elif key in known:
            nodes.append(node_of(known[key]))
        else:
            raise UmdrilError(f"{where}: port {port} is neither a supply nor a pin of {owner}")
        seen.add(key)
    missing = [pin for key, pin in known.items() if key not in seen] + [name for name in ("VDD", "VSS") if name.lower() not in seen]
    if missing:
        raise UmdrilError(f"{where}: the subcircuit has no port {', '.join(missing)}")
    return nodes


def node(pin):
    return f"pin_{pin.lower()}"


# Subcircuit of a bench of two instances
PAIR = "umdril_pair"


def pair_lines(bench, subckt, ports):
    """A subcircuit with the pair's pins that holds one instance of the cell for each port map of the bench."""
    pins = bench.inputs + bench.outputs
    lines = [f"* Pair of {bench.name}, one instance on each rail", f".subckt {PAIR} {' '.join(pins)} VDD VSS"]
    for number, mapping in enumerate(bench.instances):
        lookup = {port.lower(): pin for port, pin in mapping.items()}
        nodes = []
        for port in ports:
            if port.lower() in ("vdd", "vss"):
                nodes.append(port.upper())
            elif port.lower() in lookup:
                nodes.append(lookup[port.lower()])
            elif port.upper() in pins:
                nodes.append(port.upper())
            else:
                raise UmdrilError(f"{bench.name}: port {port} of {subckt} is neither mapped nor a pin of the pair")
        lines.append(f"Xrail{number} {' '.join(nodes)} {subckt}")
    return lines + [f".ends {PAIR}", ""]


def output_loads(bench, load_ff):
    """fF on each output: one value for all, or a value for each output."""
    if isinstance(load_ff, dict):
        if set(load_ff) != set(bench.outputs):
            raise UmdrilError(f"{bench.name}: loads are given for {sorted(load_ff)}, not for the outputs {bench.outputs}")
        loads = dict(load_ff)
    else:
        loads = {pin: load_ff for pin in bench.outputs}
    for pin, value in loads.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise UmdrilError(f"{bench.name}: load {value!r} on {pin} is no capacitance in fF")
    return loads


def power_measures(bench, run_plan, measures, vdd):
    """Control lines that measure the mean cell current in each fight and floor window of a register run. A fight
    runs from FIGHT_SETTLE_NS after the data cross 50% at the pin until the release leaves its rail; a floor is
    the quiet stretch FLOOR_NS of each spacer phase."""
    lines = []
    for index, phase in enumerate(run_plan.phases):
        if phase.kind.startswith("data"):
            data, release = [edge for edge in run_plan.edges if phase.start <= edge.time < phase.end][:2]
            leaving = LEAVING * vdd if release.level else (1 - LEAVING) * vdd
            way = {pin: "rise" if edge.level else "fall" for pin, edge in ((data.pin, data), (release.pin, release))}
            lines += [
                f"meas tran fight_from_{index} when v({node(data.pin)})={DELAY_SHARE * vdd:.6g} {way[data.pin]}=1 td={data.time:.4f}n",
                f"meas tran fight_to_{index} when v({node(release.pin)})={leaving:.6g} {way[release.pin]}=1 td={release.time:.4f}n",
                f"let fight_start = fight_from_{index} + {FIGHT_SETTLE_NS * 1e-9:.6e}",
                f"if fight_to_{index} - fight_start < {FIGHT_LEAST_NS * 1e-9:.6e}",
                f"echo error: the fight window of phase {phase.label} is shorter than {FIGHT_LEAST_NS} ns",
                "end",
                f"meas tran fight_{index} avg i(vcell) from=$&fight_start to=$&fight_to_{index}",
            ]
            measures.power.append((f"fight_{index}", "fight", phase.after))
        elif phase.kind == "spacer":
            start, end = (phase.start + offset for offset in FLOOR_NS)
            lines.append(f"meas tran floor_{index} avg i(vcell) from={start:.4f}n to={end:.4f}n")
            measures.power.append((f"floor_{index}", "floor", 1 - phase.after))
    return lines


def fight_power(measures, found, vdd):
    """{spacer: uW, which is fJ per ns} that each kind of sleep costs while the data disagree with it: the mean
    cell power before the releases less the mean over the quiet ends of the spacer phases in the same sleep."""
    power = {}
    for name, kind, spacer in measures.power:
        power.setdefault((kind, spacer), []).append(-vdd * found[name] * 1e6)
    fights = {}
    for spacer in (0, 1):
        if not power.get(("fight", spacer)) or not power.get(("floor", spacer)):
            raise UmdrilError(f"no fight or floor window in the {SPACERS[spacer]} sleep")
        fights[spacer] = float(numpy.mean(power["fight", spacer]) - numpy.mean(power["floor", spacer]))
    return fights


def path_word(path):
    text = str(Path(path).resolve())
    if any(character.isspace() for character in text):
        raise UmdrilError(f"{text}: a path with a space can't be included in an ngspice deck")
    return text


# Deck

@dataclass
class Measures:
    """Names of the measures of the main transient, with what each stands for."""
    slews: list = field(default_factory=list)       # (name, edge index, pin, level)
    delays: list = field(default_factory=list)      # (name, edge index, output)
    rows: list = field(default_factory=list)        # (name, interval index, output)
    trims: list = field(default_factory=list)       # (name, pin)
    calibrated: list = field(default_factory=list)  # (pin, rise edge index, fall edge index)
    power: list = field(default_factory=list)       # (name, "fight" or "floor", spacer): mean cell supply current

    def names(self):
        return (["vdd_deck"] + [name for name, *_ in self.slews + self.delays + self.rows + self.trims + self.power])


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
        "* Input drivers: the kit's buffers, scoped so that a kit cell under test keeps its own name",
    ]
    drivers = {pin: bench.cycle.get("drivers", {}).get(pin, KIT_BUFFER) for pin in inputs}
    for kind in sorted(set(drivers.values())):
        lines += [f".subckt umdril_{kind} X A VDD VSS", f".include {path_word(stdcell)}", f"Xbuffer X A VDD VSS {kind}", f".ends umdril_{kind}"]
    lines += [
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
            f"Vsrc_{pin.lower()} src_{pin.lower()} 0 {pwl(run_plan, bench.function, pin, '{vdd}')}",
            f"Xdrv_{pin.lower()} {node(pin)} src_{pin.lower()} vdd_drv 0 umdril_{drivers[pin]}",
            f"Ctrim_{pin.lower()} {node(pin)} 0 {{trim_{index}}}",
            f"Xtwin_{pin.lower()} twin_{pin.lower()} src_{pin.lower()} vdd_twin 0 umdril_{drivers[pin]}",
            f"Ctwin_{pin.lower()} twin_{pin.lower()} 0 {{trim_{index}}}",
        ]
    if bench.instances:
        lines += pair_lines(bench, subckt, ports)
        subckt, ports = PAIR, bench.inputs + bench.outputs + ["VDD", "VSS"]
    lines += ["* Cell under test", f"Xdut {' '.join(connect(bench, ports, netlist))} {subckt}"]
    loads = output_loads(bench, load_ff)
    lines += [f"Cload_{pin.lower()} {node(pin)} 0 {loads[pin]:g}f" for pin in outputs]

    # The edges that set each trim: each input's first rise and first fall
    for pin in inputs:
        moves = pin_moves(run_plan, bench.function, pin)
        try:
            rise = next(index for index, level in moves if level == 1)
            fall = next(index for index, level in moves if level == 0)
        except StopIteration:
            raise UmdrilError(f"{bench.name}: input {pin} does not both rise and fall in the run, so its trim can't be set") from None
        measures.calibrated.append((pin, rise, fall))
    calibration_stop = max(run_plan.edges[index].time for _, rise, fall in measures.calibrated for index in (rise, fall)) + PHASE_NS / 4

    def slew(name, pin, level, time):
        direction = "rise" if level else "fall"
        first, last = (low, high) if level else (high, low)
        return (f"meas tran {name} trig v({node(pin)}) val={first:.6g} {direction}=1 td={time:.4f}n "
                f"targ v({node(pin)}) val={last:.6g} {direction}=1 td={time:.4f}n")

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
                slew(f"cal_r{index}", pin, 1, run_plan.edges[rise].time),
                slew(f"cal_f{index}", pin, 0, run_plan.edges[fall].time),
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
        for pin in [edge.pin, *bench.function.follows(edge.pin)]:
            level = edge.level if pin == edge.pin else 1 - edge.level
            name = f"slew_{index}_{pin.lower()}"
            measures.slews.append((name, index, pin, level))
            control.append(slew(name, pin, level, edge.time))
        for out, old, new in zip(outputs, edge.outputs_before, edge.outputs_after):
            if old == new:
                continue
            name = f"delay_{index}_{out.lower()}"
            measures.delays.append((name, index, out))
            control.append(f"meas tran {name} trig v({node(edge.pin)}) val={half:.6g} {'rise' if edge.level else 'fall'}=1 td={edge.time:.4f}n "
                           f"targ v({node(out)}) val={half:.6g} {'rise' if new else 'fall'}=1 td={edge.time:.4f}n")
    # Each interval's outputs are read as the next input leaves its rail, or at the end of the run
    for index, interval in enumerate(run_plan.intervals):
        for out in outputs:
            name = f"row_{index}_{out.lower()}"
            measures.rows.append((name, index, out))
            if index < len(run_plan.edges):
                edge = run_plan.edges[index]
                level = LEAVING * vdd if edge.level else (1 - LEAVING) * vdd
                control.append(f"meas tran {name} find v({node(out)}) when v({node(edge.pin)})={level:.6g} "
                               f"{'rise' if edge.level else 'fall'}=1 td={edge.time:.4f}n")
            else:
                control.append(f"meas tran {name} find v({node(out)}) at={interval.end:.4f}n")

    # Energy: each phase, and the window of the four cycles
    for index, phase in enumerate(run_plan.phases):
        for supply in SUPPLIES_MEASURED:
            control.append(f"meas tran q_{index}_{supply} integ i(v{supply}) from={phase.start:.4f}n to={phase.end:.4f}n")
    # The window covers the four cycles, from the end of the lead-in to the start of the tail
    window = (run_plan.phases[1].start, run_plan.phases[-1].start)
    for supply in SUPPLIES_MEASURED:
        control.append(f"meas tran q_window_{supply} integ i(v{supply}) from={window[0]:.4f}n to={window[1]:.4f}n")

    # Register fight: the cell's current before each release, against the quiet end of each spacer phase
    if bench.fights:
        control += power_measures(bench, run_plan, measures, vdd)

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


def judge_rows(function, run_plan, found, outputs, vdd, rows=None):
    """(rows failed, details). With no datasheet rows, each row of the function fails that no settled interval
    showed within SETTLED of its rails. With rows (a register's), each fails that no interval shows, or whose
    intervals miss a rail on its outputs, and so does each other state in which an output misses its rail."""
    intervals = run_plan.intervals
    misses = {}
    for index, interval in enumerate(intervals):
        for out, expected in zip(outputs, interval.outputs):
            value = found[f"row_{index}_{out.lower()}"]
            good = value >= (1 - SETTLED) * vdd if expected else value <= SETTLED * vdd
            if not good:
                misses.setdefault(index, set()).add(out)

    failed = []
    if rows is None:
        shown = {(interval.vector, interval.state) for interval in intervals}
        wrong = {(intervals[index].vector, intervals[index].state) for index in misses}
        for vector_, state, _ in function.rows():
            key = (vector_, state)
            if key not in shown:
                failed.append(f"inputs {vector_} state {state}: never visited")
            elif key in wrong:
                failed.append(f"inputs {vector_} state {state}: an output missed its rail")
        return len(failed), failed

    judged = set()
    for row in rows:
        showing = [index for index, interval in enumerate(intervals)
                   if row.shown_by(interval, intervals[index - 1] if index else None, function)]
        judged.update((index, out) for index in showing for out in row.outputs)
        missed = sorted({out for index in showing for out in misses.get(index, set()) & set(row.outputs)})
        if not showing:
            failed.append(f"{row.label}: never visited")
        elif missed:
            failed.append(f"{row.label}: {', '.join(missed)} missed its rail")
    others = sorted({(intervals[index].vector, intervals[index].state) for index, outs in misses.items()
                     if any((index, out) not in judged for out in outs)})
    failed += [f"inputs {vector_} state {state}: an output missed its rail" for vector_, state in others]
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
    fights: dict = field(default_factory=dict)  # spacer: fight power in uW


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
    for name, index, pin, level in measures.slews:
        slews.setdefault(pin, []).append((level, found[name] * 1e12))
    for pin, rise, fall in measures.calibrated:
        mean = (found[f"slew_{rise}_{pin.lower()}"] + found[f"slew_{fall}_{pin.lower()}"]) / 2 * 1e12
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
    rows_failed, rows = judge_rows(bench.function, run_plan, found, bench.outputs, vdd, bench.cycle["rows"] if bench.register else None)
    figures = summarise(run_plan.phases, energies, window_fj, numpy_fj, [delay for *_, delay in delays], rows_failed)
    fights = {}
    if bench.fights:
        fights = fight_power(measures, found, vdd)
        figures["fight_fj_per_ns"] = max(fights.values())
    return Result(figures, list(zip(run_plan.phases, energies)), window_fj, numpy_fj, numpy_window, slews, trims, delays, rows, folder, fights)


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
    for spacer, power in result.fights.items():
        print(f"fight in the {SPACERS[spacer]} sleep: {power:.2f} uW above the quiet sleep", file=stream)
    for row in result.rows:
        print(f"row failed: {row}", file=stream)


def print_figures(figures, stream=sys.stdout, names=FIGURES):
    for name in names:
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
    from . import kit

    try:
        if arguments.function:
            bench = parse_function(arguments.function, arguments.inputs, arguments.cycle, arguments.cell)
        elif arguments.cycle or arguments.inputs:
            raise UmdrilError("--cycle and --inputs go with --function")
        elif not (Path(arguments.cells) / f"{arguments.cell}.py").is_file() and arguments.cell in kit.BENCHES:
            bench = kit.bench(arguments.cell)
        else:
            bench = from_cell(arguments.cell, arguments.cells)
        given = [arguments.netlist, arguments.corner, arguments.folder]
        if any(given):
            if not all(given):
                raise UmdrilError("outside signoff, give --netlist, --corner and --folder together")
            result = run(bench, arguments.netlist, arguments.folder, corner=arguments.corner)
        else:
            given = spice.signoff_environment()
            result = run(bench, given.netlist, given.folder, header=given.header, vdd=given.vdd, seed=given.seed)
        report(result, sys.stderr)
        print_figures(result.figures, names=bench.figures)
    except UmdrilError as error:
        print(f"cycle bench {arguments.cell}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
