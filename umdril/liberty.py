"""Liberty writer"""

import math
import re

from . import UmdrilError

TEMPLATE = "delay_template_7x8"
POWER_TEMPLATE = "power_template_7x8"
PASSIVE_TEMPLATE = "passive_power_template_7"
CONSTRAINT_TEMPLATE = "constraint_template_4x4"

# Timing types of the constraint groups that an input pin carries
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "non_seq_setup_rising", "non_seq_setup_falling")


def number(value, where):
    """A finite number, or an error naming the measurement."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UmdrilError(f"{where}: measurement missing or not a number ({value!r})")
    return float(value)


def row_text(values, where):
    return ", ".join(f"{number(value, where):.6g}" for value in values)


def table(values, slews, loads, where, positive=True):
    """A values() block of a slews-by-loads table."""
    if not isinstance(values, list) or len(values) != len(slews):
        raise UmdrilError(f"{where}: table has {len(values) if isinstance(values, list) else 'no'} rows, not {len(slews)}")
    lines = [f'index_1 ("{index(slews)}");', f'index_2 ("{index(loads)}");']
    rows = []
    for at, row in enumerate(values):
        if not isinstance(row, list) or len(row) != len(loads):
            raise UmdrilError(f"{where}: row {at} does not have {len(loads)} entries")
        if positive and any(number(value, where) <= 0 for value in row):
            raise UmdrilError(f"{where}: row {at} holds a value that is not positive")
        rows.append(f'"{row_text(row, where)}"')
    return "\n".join(lines) + "\nvalues ( \\\n" + ", \\\n".join(rows) + " \\\n);"


def index(values):
    return ", ".join(f"{value:g}" for value in values)


def indent(text, depth):
    return "\n".join(("  " * depth + line) if line else line for line in text.split("\n"))


def when_of(levels):
    """Liberty condition of a side state."""
    if not levels:
        return None
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


def slowest(entries, key, where):
    """Element by element, the largest value over side states."""
    first = entries[0][key]
    return [[max(number(entry[key][row][column], where) for entry in entries) for column in range(len(first[row]))]
            for row in range(len(first))]


def mean(entries, key, where):
    first = entries[0][key]
    return [[sum(number(entry[key][row][column], where) for entry in entries) / len(entries) for column in range(len(first[row]))]
            for row in range(len(first))]


def timing_type(result, function, related):
    """rising_edge or falling_edge for a pin that other pins are set up and held against and that moves outputs on one
    of its edges only, as a latch enable does; else combinational."""
    clocks = {entry["related"] for entry in result.get("constraints", []) if not entry["type"].startswith("non_seq")}
    edges = {arc.before[function.inputs.index(related)] == 0 for arc in function.arcs() if arc.related == related}
    if related in clocks and len(edges) == 1:
        return "rising_edge" if edges == {True} else "falling_edge"
    return "combinational"


def timing_groups(result, function, output, related, template=TEMPLATE):
    """Timing groups of one output and related pin: one with no condition, holding the slowest side state of each edge,
    and one for each side state where an edge has more than one."""
    where = f"{result['cell']} {related} to {output}"
    arcs = [arc for arc in result["arcs"] if (arc["related"], arc["output"]) == (related, output)]
    if not arcs:
        return []
    edges = {edge: [arc for arc in arcs if arc["edge"] == edge] for edge in ("rise", "fall")}
    sense = function.unateness(related, output)
    role = timing_type(result, function, related)
    groups = [(None, {edge: entries for edge, entries in edges.items() if entries})]
    if any(len(entries) > 1 for entries in edges.values()):
        sides = {}
        for arc in arcs:
            sides.setdefault(when_of(arc["side"]), {}).setdefault(arc["edge"], []).append(arc)
        groups += sorted(sides.items())
    blocks = []
    for when, chosen in groups:
        lines = [f'related_pin : "{related}";', f"timing_sense : {sense};", f"timing_type : {role};"]
        if when:
            lines += [f'when : "{when}";', f'sdf_cond : "{when}";']
        for edge, entries in chosen.items():
            for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
                values = slowest(entries, key, f"{where} {kind}")
                lines.append(f"{kind} ({template}) {{\n{indent(table(values, result['slews'], result['loads'], f'{where} {kind}'), 1)}\n}}")
        blocks.append("timing () {\n" + indent("\n".join(lines), 1) + "\n}")
    return blocks


def power_groups(result, output, related, template=POWER_TEMPLATE):
    where = f"{result['cell']} {related} to {output}"
    arcs = [arc for arc in result["arcs"] if (arc["related"], arc["output"]) == (related, output)]
    if not arcs:
        return []
    lines = [f'related_pin : "{related}";']
    for edge in ("rise", "fall"):
        entries = [arc for arc in arcs if arc["edge"] == edge]
        if entries:
            values = mean(entries, "energy", f"{where} {edge}_power")
            lines.append(f"{edge}_power ({template}) {{\n"
                         f"{indent(table(values, result['slews'], result['loads'], f'{where} {edge}_power', positive=False), 1)}\n}}")
    return ["internal_power () {\n" + indent("\n".join(lines), 1) + "\n}"]


def constraint_groups(result, pin, template=CONSTRAINT_TEMPLATE):
    """Timing groups of the constraints on one input pin: one for each timing type and related pin."""
    where = f"{result['cell']} {pin}"
    entries = [entry for entry in result.get("constraints", []) if entry.get("pin") == pin]
    blocks = []
    for kind, related in dict.fromkeys((entry.get("type"), entry.get("related")) for entry in entries):
        if kind not in CONSTRAINT_TYPES or not related:
            raise UmdrilError(f"{where}: constraint of type {kind!r} against {related!r}")
        lines = [f'related_pin : "{related}";', f"timing_type : {kind};"]
        for edge in ("rise", "fall"):
            chosen = [entry for entry in entries if (entry["type"], entry["related"], entry.get("edge")) == (kind, related, edge)]
            if len(chosen) > 1:
                raise UmdrilError(f"{where}: {kind} against {related} has two {edge}_constraint tables")
            for entry in chosen:
                if "index" not in entry or "values" not in entry:
                    raise UmdrilError(f"{where}: {kind} {edge}_constraint has no index or values")
                values = table(entry["values"], entry["index"], entry["index"], f"{where} {kind} {edge}_constraint", positive=False)
                lines.append(f"{edge}_constraint ({template}) {{\n{indent(values, 1)}\n}}")
        if len(lines) == 2:
            raise UmdrilError(f"{where}: {kind} against {related} has no rise or fall edge")
        blocks.append("timing () {\n" + indent("\n".join(lines), 1) + "\n}")
    return blocks


def cell_text(result, description, area, templates=None):
    """The cell group of one characterised cell, its tables on the named templates (delay, power, passive, constraint)."""
    name, function = description.name, description.function
    templates = templates or {"delay": TEMPLATE, "power": POWER_TEMPLATE, "passive": PASSIVE_TEMPLATE, "constraint": CONSTRAINT_TEMPLATE}
    where = f"{name} at {result.get('corner', '?')}"
    for key in ("slews", "loads", "arcs", "pins", "leakage"):
        if key not in result:
            raise UmdrilError(f"{where}: characterisation has no {key}")
    lines = [f"area : {number(area, where + ' area'):.4f};"]

    # Leakage per state
    leakage = [number(entry.get("pw"), f"{where} leakage") for entry in result["leakage"]]
    if not leakage or any(value <= 0 for value in leakage):
        raise UmdrilError(f"{where}: leakage missing or not positive")
    lines.append(f"cell_leakage_power : {sum(leakage) / len(leakage):.6g};")
    for entry, value in zip(result["leakage"], leakage):
        lines.append("leakage_power () {\n" + indent(f"value : {value:.6g};\nwhen : \"{when_of(entry['levels'])}\";", 1) + "\n}")

    lines += ["pg_pin (VDD) {\n  pg_type : primary_power;\n  voltage_name : VDD;\n}",
              "pg_pin (VSS) {\n  pg_type : primary_ground;\n  voltage_name : VSS;\n}"]
    if function.table:
        lines.append(function.table.liberty())

    # Inputs
    for pin in description.inputs:
        measured = result["pins"].get(pin)
        if not measured:
            raise UmdrilError(f"{where}: input {pin} was not measured")
        capacitance = number(measured.get("capacitance"), f"{where} {pin} capacitance")
        if capacitance <= 0:
            raise UmdrilError(f"{where}: {pin} capacitance {capacitance} is not positive")
        body = ["direction : input;", f"capacitance : {capacitance:.6g};",
                "related_power_pin : VDD;", "related_ground_pin : VSS;"]
        hidden = measured.get("hidden", {})
        powers = []
        for edge in ("rise", "fall"):
            values = hidden.get(edge)
            if values is None:
                continue
            if len(values) != len(result["slews"]):
                raise UmdrilError(f"{where}: {pin} {edge}_power has {len(values)} entries, not {len(result['slews'])}")
            powers.append(f"{edge}_power ({templates['passive']}) {{\n  index_1 (\"{index(result['slews'])}\");\n"
                          f"  values (\"{row_text(values, f'{where} {pin} {edge}_power')}\");\n}}")
        body += constraint_groups(result, pin, templates["constraint"])
        if powers:
            body.append("internal_power () {\n" + indent("\n".join(powers), 1) + "\n}")
        lines.append(f"pin ({pin}) {{\n" + indent("\n".join(body), 1) + "\n}")

    # Outputs
    for output, expression in function.outputs.items():
        body = ["direction : output;", f'function : "{expression.text}";', "related_power_pin : VDD;", "related_ground_pin : VSS;",
                f"max_capacitance : {max(result['loads']):g};", f"min_capacitance : {min(result['loads']):g};"]
        timed = False
        for related in description.inputs:
            blocks = timing_groups(result, function, output, related, templates["delay"])
            timed |= bool(blocks)
            body += blocks + power_groups(result, output, related, templates["power"])
        if not timed:
            raise UmdrilError(f"{where}: output {output} has no arc")
        lines.append(f"pin ({output}) {{\n" + indent("\n".join(body), 1) + "\n}")
    return f"cell ({name}) {{\n" + indent("\n".join(lines), 1) + "\n}"


def library_text(name, corner, results, descriptions, areas, generator):
    """A whole library of one corner."""
    if not results:
        raise UmdrilError(f"{name}: no characterised cell")
    slews = results[0]["slews"]
    for result in results:
        if result["slews"] != slews:
            raise UmdrilError(f"{result['cell']}: transition index differs from the library's")

    # Name one set of templates for each load index by its size
    indexes, names = {}, {}
    for result in results:
        loads = tuple(result["loads"])
        if loads not in indexes:
            size = f"{len(slews)}x{len(loads)}"
            taken = sum(1 for other in indexes if len(other) == len(loads))
            indexes[loads] = size + (f"_{taken + 1}" if taken else "")
        names[result["cell"]] = {"delay": f"delay_template_{indexes[loads]}", "power": f"power_template_{indexes[loads]}",
                                 "passive": PASSIVE_TEMPLATE, "constraint": CONSTRAINT_TEMPLATE}
    templates = []
    for loads, size in indexes.items():
        templates.append(f"""  lu_table_template (delay_template_{size}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index(slews)}");
    index_2 ("{index(loads)}");
  }}
  power_lut_template (power_template_{size}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index(slews)}");
    index_2 ("{index(loads)}");
  }}
""")
    templates.append(f"""  power_lut_template ({PASSIVE_TEMPLATE}) {{
    variable_1 : input_transition_time;
    index_1 ("{index(slews)}");
  }}
""")
    constrained = [entry for result in results for entry in result.get("constraints", [])]
    if constrained:
        first = constrained[0].get("index")
        if not first or any(entry.get("index") != first for entry in constrained):
            raise UmdrilError(f"{name}: constraint tables on more than one index")
        templates.append(f"""  lu_table_template ({CONSTRAINT_TEMPLATE}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{index(first)}");
    index_2 ("{index(first)}");
  }}
""")
    header = f"""/* {name}: generated by {generator}; do not edit */
library ({name}) {{
  comment : "Umdril cells, characterised in ngspice on extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : {max(slews):g};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {corner.temp:g};
  nom_voltage : {corner.vdd:g};
  voltage_map (VDD, {corner.vdd:g});
  voltage_map (VSS, 0);
  operating_conditions ({corner.name}) {{
    process : 1;
    temperature : {corner.temp:g};
    voltage : {corner.vdd:g};
  }}
  default_operating_conditions : {corner.name};
"""
    cells = [indent(cell_text(result, descriptions[result["cell"]], areas[result["cell"]], names[result["cell"]]), 1) for result in results]
    return header + "".join(templates) + "\n".join(cells) + "\n}\n"


SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


def lef_area(text, where):
    """Area in um2 from a LEF macro's SIZE."""
    found = SIZE.search(text)
    if not found:
        raise UmdrilError(f"{where}: no SIZE in the LEF")
    return float(found[1]) * float(found[2])


class Group:
    """A Liberty group: its kind, its names, its simple attributes and its child groups."""

    def __init__(self, kind, names):
        self.kind, self.names, self.attributes, self.groups = kind, names, {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.all(kind):
            if name is None or name in group.names:
                return group
        return None


LEXEME = re.compile(r'\s*(?:/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([^\s{}();:,"]+)|([{}();:,]))', re.S)


def read(text, where="Liberty"):
    """Parse a Liberty text into its top group. Anything it can't read raises."""
    tokens, position = [], 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise UmdrilError(f"{where}: can't read at {text[position:position + 40]!r}")
            break
        position = match.end()
        if match[1] is not None:
            tokens.append(match[1][1:-1])
        elif match[2] is not None:
            tokens.append(match[2])
        elif match[3] is not None:
            tokens.append(("punct", match[3]))
    at = 0

    def punct(expected):
        nonlocal at
        if at >= len(tokens) or tokens[at] != ("punct", expected):
            found = tokens[at] if at < len(tokens) else "the end"
            raise UmdrilError(f"{where}: expected {expected!r}, found {found!r}")
        at += 1

    def word():
        nonlocal at
        if at >= len(tokens) or isinstance(tokens[at], tuple):
            raise UmdrilError(f"{where}: expected a name or value at token {at}")
        at += 1
        return tokens[at - 1]

    def arguments():
        nonlocal at
        punct("(")
        values = []
        while tokens[at] != ("punct", ")"):
            if tokens[at] == ("punct", ","):
                at += 1
                continue
            values.append(word())
        punct(")")
        return values

    def body(group):
        nonlocal at
        while True:
            if at >= len(tokens):
                raise UmdrilError(f"{where}: group {group.kind} is not closed")
            if tokens[at] == ("punct", "}"):
                at += 1
                return group
            key = word()
            if tokens[at] == ("punct", ":"):
                at += 1
                group.attributes[key] = word()
                punct(";")
            elif tokens[at] == ("punct", "("):
                values = arguments()
                if at < len(tokens) and tokens[at] == ("punct", "{"):
                    at += 1
                    group.groups.append(body(Group(key, values)))
                else:
                    group.attributes[key] = values
                    if at < len(tokens) and tokens[at] == ("punct", ";"):
                        at += 1
            else:
                raise UmdrilError(f"{where}: {key} is followed by {tokens[at]!r}")

    kind = word()
    names = arguments()
    punct("{")
    top = body(Group(kind, names))
    if at != len(tokens):
        raise UmdrilError(f"{where}: text after the library group")
    return top


def numbers(values, where):
    """Floats from a Liberty list of quoted, comma-separated numbers."""
    found = []
    for value in values:
        for part in value.split(","):
            part = part.strip()
            try:
                found.append(float(part))
            except ValueError:
                raise UmdrilError(f"{where}: {part!r} is not a number") from None
    return found


def lookup(group, slew, load, where):
    """A delay table's value at one transition and load, by bilinear interpolation inside the index."""
    import numpy

    first, second = numbers(group.attributes.get("index_1", []), where), numbers(group.attributes.get("index_2", []), where)
    values = numbers(group.attributes.get("values", []), where)
    if not first or not second or len(values) != len(first) * len(second):
        raise UmdrilError(f"{where}: table needs index_1, index_2 and {len(first)} x {len(second)} values")
    if not (first[0] <= slew <= first[-1] and second[0] <= load <= second[-1]):
        raise UmdrilError(f"{where}: {slew} ns, {load} pF lies outside the table")
    grid = numpy.array(values).reshape(len(first), len(second))
    across = [numpy.interp(load, second, row) for row in grid]
    return float(numpy.interp(slew, first, across))
