"""Cell functions: Liberty expressions and statetables"""

import itertools
import re
from dataclasses import dataclass
from functools import cached_property

from . import UmdrilError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class Expression:
    """A Liberty function (! ' * & + | ^, juxtaposition as AND) over named signals."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise UmdrilError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.names = sorted(self._names(self.tree))

    @staticmethod
    def _tokens(text):
        tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other.strip():
                if other not in "!'*&+|^()":
                    raise UmdrilError(f"function {text!r}: unknown operator {other!r}")
                tokens.append(("operator", other))
        if not tokens:
            raise UmdrilError(f"function {text!r} is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise UmdrilError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("operator", "+"), ("operator", "|")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("operator", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("operator", "*"), ("operator", "&")):
                self._take()
            elif not (kind in ("name", "constant") or (kind, value) in (("operator", "!"), ("operator", "("))):
                return node
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("operator", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("operator", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._or()
            if self._take() != ("operator", ")"):
                raise UmdrilError(f"function {self.text!r}: unbalanced parentheses")
            return node
        raise UmdrilError(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, levels):
        return self._evaluate(self.tree, levels)

    def _evaluate(self, node, levels):
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise UmdrilError(f"function {self.text!r}: no level for {node[1]}")
            return int(bool(levels[node[1]]))
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], levels)
        left, right = self._evaluate(node[1], levels), self._evaluate(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


class StateTable:
    """A Liberty statetable: each row is 'inputs : nodes now : nodes next'."""

    def __init__(self, inputs, nodes, rows):
        self.inputs = inputs.split()
        self.nodes = nodes.split()
        if not self.nodes or len(set(self.nodes)) != len(self.nodes):
            raise UmdrilError(f"statetable {nodes!r}: internal nodes must be distinct names")
        if len(set(self.inputs)) != len(self.inputs) or set(self.inputs) & set(self.nodes):
            raise UmdrilError(f"statetable ({inputs!r}, {nodes!r}): an input is listed twice or as a node")
        width = len(self.nodes)
        self.rows = []
        for row in rows:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != width or len(parts[2]) != width:
                raise UmdrilError(f"statetable row {row!r} does not fit inputs {inputs!r} and nodes {nodes!r}")
            if any(value not in ("H", "L", "-") for value in parts[0] + parts[1]) or any(value not in ("H", "L", "N") for value in parts[2]):
                raise UmdrilError(f"statetable row {row!r}: inputs and nodes take H L -, the next states H L N")
            self.rows.append((tuple(parts[0]), tuple(parts[1]), tuple(parts[2])))

    @property
    def node(self):
        return " ".join(self.nodes)

    @classmethod
    def merged(cls, tables, order):
        """One statetable for several, each with its own nodes: a row for every set of their rows that agree on the
        inputs they share. Inputs follow order."""
        if len(tables) == 1:
            return tables[0]
        nodes = [node for table in tables for node in table.nodes]
        if len(set(nodes)) != len(nodes):
            raise UmdrilError(f"statetables share an internal node ({' '.join(nodes)})")
        inputs = [pin for pin in order if any(pin in table.inputs for table in tables)]
        rows = [((), (), ())]
        for table in tables:
            joined = []
            for levels, now, following in rows:
                known = dict(zip(inputs, levels)) if levels else {}
                for row_levels, row_now, row_following in table.rows:
                    combined = dict(known)
                    for pin, value in zip(table.inputs, row_levels):
                        old = combined.get(pin, "-")
                        if "-" not in (old, value) and old != value:
                            break
                        combined[pin] = value if old == "-" else old
                    else:
                        joined.append((tuple(combined.get(pin, "-") for pin in inputs), now + row_now, following + row_following))
            rows = joined
        text = [f"{' '.join(levels)} : {' '.join(now)} : {' '.join(following)}" for levels, now, following in rows]
        return cls(" ".join(inputs), " ".join(nodes), text)

    def next(self, levels, state):
        """The next values of the nodes, or None where no row matches."""
        for inputs, now, following in self.rows:
            if all(value == "-" or (value == "H") == bool(levels[name]) for name, value in zip(self.inputs, inputs)):
                if all(value == "-" or (value == "H") == bool(level) for value, level in zip(now, state)):
                    return tuple(level if value == "N" else int(value == "H") for value, level in zip(following, state))
        return None

    def liberty(self):
        table = ", ".join(f"{' '.join(inputs)} : {' '.join(now)} : {' '.join(following)}" for inputs, now, following in self.rows)
        return f'statetable ("{" ".join(self.inputs)}", "{self.node}") {{\n  table : "{table}";\n}}'


@dataclass(frozen=True)
class Arc:
    """One output edge made by one input edge, from a settled state."""
    related: str
    output: str
    edge: int
    before: tuple
    after: tuple

    def side(self, inputs, complements=()):
        """Levels of the other inputs, leaving out complements, which follow their own pins."""
        return {pin: level for pin, level in zip(inputs, self.before[:len(inputs)]) if pin != self.related and pin not in complements}


class Function:
    """The logic of a cell: outputs as expressions of inputs and, for a stateful cell, internal nodes.

    complements maps an input to the input whose complement it always holds. The two switch in one event, so a
    complement is never flipped alone and no vector that breaks the pair is ever visited. A statetable is given as
    (inputs, nodes, rows), or as a list of them with nodes of their own, which are merged into one.
    """

    def __init__(self, inputs, outputs, statetable=None, complements=None):
        self.inputs = list(inputs)
        self.complements = dict(complements or {})
        for pin, follows in self.complements.items():
            if pin not in self.inputs or follows not in self.inputs or pin == follows:
                raise UmdrilError(f"complement {pin} of {follows}: both must be distinct inputs")
            if follows in self.complements:
                raise UmdrilError(f"complement {pin} follows {follows}, which is itself a complement")
        self.outputs = {pin: Expression(text) for pin, text in outputs.items()}
        tables = [] if not statetable else [statetable] if isinstance(statetable, tuple) else list(statetable)
        self.table = StateTable.merged([StateTable(*table) for table in tables], self.inputs) if tables else None
        nodes = self.table.nodes if self.table else []
        known = set(self.inputs) | set(nodes)
        for pin, expression in self.outputs.items():
            unknown = set(expression.names) - known
            if unknown:
                raise UmdrilError(f"output {pin}: function names {', '.join(sorted(unknown))}, which is no input")
        if self.table and set(self.table.inputs) - set(self.inputs):
            raise UmdrilError(f"statetable reads {self.table.inputs}, not all of them inputs")

    @property
    def stateful(self):
        return self.table is not None

    @property
    def nodes(self):
        return list(self.table.nodes) if self.table else []

    @property
    def driven(self):
        """The inputs that switch on their own: every input but the complements."""
        return [pin for pin in self.inputs if pin not in self.complements]

    def follows(self, pin):
        """The complements that switch with pin."""
        return [other for other, master in self.complements.items() if master == pin]

    def flip(self, vector, pin):
        """vector with pin and its complements switched."""
        moved = {pin, *self.follows(pin)}
        return tuple(level ^ (name in moved) for name, level in zip(self.inputs, vector))

    def legal(self, vector):
        """Whether every complement holds the complement of its pin."""
        levels = dict(zip(self.inputs, vector))
        return all(levels[pin] != levels[follows] for pin, follows in self.complements.items())

    def low(self):
        """The start vector: every driven input low, each complement high."""
        return tuple(int(pin in self.complements) for pin in self.inputs)

    def settle(self, vector, state=None):
        """(next state, output levels) for input levels vector (a tuple in input order) from state (a tuple of node
        levels, all low by default), or (None, None) where the inputs are not legal."""
        if not self.legal(vector):
            return None, None
        levels = dict(zip(self.inputs, vector))
        state = tuple(state) if state is not None else (0,) * len(self.nodes)
        if self.table:
            state = self.table.next(levels, state)
            if state is None:
                return None, None
            levels |= dict(zip(self.table.nodes, state))
        return state, tuple(expression(levels) for expression in self.outputs.values())

    def start(self):
        """The settled (inputs, state) that every walk begins from."""
        low = self.low()
        state, _ = self.settle(low)
        if state is None:
            raise UmdrilError("the function has no state with every driven input low")
        return low, state

    def _routes(self, start=None):
        """{settled (inputs, state): shortest list of input vectors to it} over every state reachable from start
        (default: the start state)."""
        start = start or self.start()
        routes, queue = {start: [start[0]]}, [start]
        while queue:
            vector, state = queue.pop(0)
            for pin in self.driven:
                moved = self.flip(vector, pin)
                following, _ = self.settle(moved, state)
                if following is not None and (moved, following) not in routes:
                    routes[moved, following] = routes[vector, state] + [moved]
                    queue.append((moved, following))
        return routes

    def states(self):
        """Every settled (inputs, state) that can be reached from the start state."""
        return sorted(self._routes())

    def path(self, goal, start=None):
        """The shortest list of input vectors from start (default: the start state) to the settled (inputs, state) goal."""
        routes = self._routes(start)
        if goal not in routes:
            raise UmdrilError(f"state {goal} can't be reached from {start or 'the start state'}")
        return routes[goal]

    def edges(self, pin):
        """Every edge of one input from each reachable settled state: (inputs, state, edge, whether an output moves).
        A complement has none of its own."""
        if pin in self.complements:
            return []
        index = self.inputs.index(pin)
        found = []
        for vector, state in self.states():
            _, shown = self.settle(vector, state)
            moved = self.flip(vector, pin)
            following, now = self.settle(moved, state)
            if following is not None:
                found.append((vector, state, moved[index], now != shown))
        return found

    @cached_property
    def reads(self):
        """{node: the inputs and nodes whose level can change its next value}, over every legal vector and state."""
        found = {node: set() for node in self.nodes}
        if not self.table:
            return found
        for levels in itertools.product((0, 1), repeat=len(self.driven)):
            vector = self.low()
            for pin, level in zip(self.driven, levels):
                if level:
                    vector = self.flip(vector, pin)
            for state in itertools.product((0, 1), repeat=len(self.nodes)):
                following, _ = self.settle(vector, state)
                if following is None:
                    continue
                changes = [(pin, self.settle(self.flip(vector, pin), state)[0]) for pin in self.driven]
                changes += [(node, self.settle(vector, tuple(level ^ (at == index) for at, level in enumerate(state)))[0])
                            for index, node in enumerate(self.nodes)]
                for name, other in changes:
                    if other is None:
                        continue
                    for node, old, new in zip(self.nodes, following, other):
                        if old != new:
                            found[node] |= {name, *self.follows(name)}
        return found

    def support(self, output):
        """The inputs and nodes that can move output, directly or through the nodes."""
        names = set(self.outputs[output].names)
        while True:
            more = names | {name for node in names & set(self.nodes) for name in self.reads[node]}
            if more == names:
                return names
            names = more

    def needed_edges(self, pin, moves=None):
        """The edges of pin (as edges() gives them) that a characterisation walks: those that move an output (moves True),
        those that don't (False), or both (None). States that differ only in inputs and nodes that can't move any output
        that pin reaches need only one of their edges."""
        edges = [edge for edge in self.edges(pin) if moves is None or edge[3] == moves]
        reached = [output for output in self.outputs if pin in self.support(output)]

        def views(edge):
            vector, state, level, _ = edge
            levels = dict(zip(self.inputs, vector)) | dict(zip(self.nodes, state))
            _, shown = self.settle(vector, state)
            _, now = self.settle(self.flip(vector, pin), state)
            return {(output, level, shown[at] != now[at], tuple(sorted((name, levels[name]) for name in self.support(output))))
                    for at, output in enumerate(self.outputs) if output in reached and (shown[at] != now[at] or not moves)}

        wanted = {edge: views(edge) for edge in edges}
        uncovered, chosen = set().union(*wanted.values()), []
        while uncovered:
            best = max(wanted, key=lambda edge: len(wanted[edge] & uncovered))
            chosen.append(best)
            uncovered -= wanted[best]
        return sorted(chosen)

    def arcs(self):
        """Every single-input edge that moves an output, from each reachable state."""
        found = []
        for vector, state in self.states():
            _, shown = self.settle(vector, state)
            for pin in self.driven:
                moved = self.flip(vector, pin)
                following, now = self.settle(moved, state)
                if following is None:
                    continue
                for output, old, new in zip(self.outputs, shown, now):
                    if old != new:
                        found.append(Arc(pin, output, new, vector + state, moved + following))
        return found

    def rows(self):
        """Truth-table rows: (inputs, state before, outputs after) for each reachable settled state."""
        found = []
        for vector, state in self.states():
            found.append((vector, state, self.settle(vector, state)[1]))
        return found

    def unateness(self, related, output):
        """positive_unate, negative_unate or non_unate, from the arcs."""
        edges = {(arc.before[self.inputs.index(related)] == 0) == bool(arc.edge)
                 for arc in self.arcs() if (arc.related, arc.output) == (related, output)}
        if edges == {True}:
            return "positive_unate"
        if edges == {False}:
            return "negative_unate"
        return "non_unate"
