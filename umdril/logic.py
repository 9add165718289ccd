"""Cell functions: Liberty expressions and statetables"""

import re
from dataclasses import dataclass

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
    """A Liberty statetable with one internal node: each row is 'inputs : node : next'."""

    def __init__(self, inputs, node, rows):
        self.inputs = inputs.split()
        self.node = node
        if len(node.split()) != 1:
            raise UmdrilError(f"statetable {node!r}: only one internal node is supported")
        self.rows = []
        for row in rows:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise UmdrilError(f"statetable row {row!r} does not fit inputs {inputs!r} and node {node!r}")
            if any(value not in "HL-" for value in parts[0] + parts[1]) or parts[2][0] not in ("H", "L", "N"):
                raise UmdrilError(f"statetable row {row!r}: inputs and node take H L -, the next state H L N")
            self.rows.append((parts[0], parts[1][0], parts[2][0]))

    def next(self, levels, state):
        """The next value of the node, or None where no row matches."""
        for inputs, now, following in self.rows:
            if all(value == "-" or (value == "H") == bool(levels[name]) for name, value in zip(self.inputs, inputs)):
                if now == "-" or (now == "H") == bool(state):
                    return state if following == "N" else int(following == "H")
        return None

    def liberty(self):
        table = ", ".join(f"{' '.join(inputs)} : {now} : {following}" for inputs, now, following in self.rows)
        return f'statetable ("{" ".join(self.inputs)}", "{self.node}") {{\n  table : "{table}";\n}}'


@dataclass(frozen=True)
class Arc:
    """One output edge made by one input edge, from a settled state."""
    related: str
    output: str
    edge: int
    before: tuple
    after: tuple

    def side(self, inputs):
        """Levels of the other inputs."""
        return {pin: level for pin, level in zip(inputs, self.before[:len(inputs)]) if pin != self.related}


class Function:
    """The logic of a cell: outputs as expressions of inputs and, for a stateful cell, one internal node."""

    def __init__(self, inputs, outputs, statetable=None):
        self.inputs = list(inputs)
        self.outputs = {pin: Expression(text) for pin, text in outputs.items()}
        self.table = StateTable(*statetable) if statetable else None
        known = set(self.inputs) | ({self.table.node} if self.table else set())
        for pin, expression in self.outputs.items():
            unknown = set(expression.names) - known
            if unknown:
                raise UmdrilError(f"output {pin}: function names {', '.join(sorted(unknown))}, which is no input")
        if self.table and set(self.table.inputs) - set(self.inputs):
            raise UmdrilError(f"statetable reads {self.table.inputs}, not all of them inputs")

    @property
    def stateful(self):
        return self.table is not None

    def settle(self, vector, state=0):
        """(next state, output levels) for input levels vector (a tuple in input order)."""
        levels = dict(zip(self.inputs, vector))
        if self.table:
            state = self.table.next(levels, state)
            if state is None:
                return None, None
            levels[self.table.node] = state
        return state, tuple(expression(levels) for expression in self.outputs.values())

    def _routes(self, start=None):
        """{settled (inputs, state): shortest list of input vectors to it} over every state reachable from start
        (default: all inputs low)."""
        if start is None:
            low = (0,) * len(self.inputs)
            state, _ = self.settle(low, 0)
            if state is None:
                raise UmdrilError("the function has no state with every input low")
            start = (low, state)
        routes, queue = {start: [start[0]]}, [start]
        while queue:
            vector, state = queue.pop(0)
            for index in range(len(self.inputs)):
                moved = tuple(level ^ (at == index) for at, level in enumerate(vector))
                following, _ = self.settle(moved, state)
                if following is not None and (moved, following) not in routes:
                    routes[moved, following] = routes[vector, state] + [moved]
                    queue.append((moved, following))
        return routes

    def states(self):
        """Every settled (inputs, state) that can be reached from all inputs low."""
        return sorted(self._routes())

    def path(self, goal, start=None):
        """The shortest list of input vectors from start (default: all inputs low) to the settled (inputs, state) goal."""
        routes = self._routes(start)
        if goal not in routes:
            raise UmdrilError(f"state {goal} can't be reached from {start or 'all inputs low'}")
        return routes[goal]

    def edges(self, pin):
        """Every edge of one input from each reachable settled state: (inputs, state, edge, whether an output moves)."""
        index = self.inputs.index(pin)
        found = []
        for vector, state in self.states():
            _, shown = self.settle(vector, state)
            moved = tuple(level ^ (at == index) for at, level in enumerate(vector))
            following, now = self.settle(moved, state)
            if following is not None:
                found.append((vector, state, moved[index], now != shown))
        return found

    def arcs(self):
        """Every single-input edge that moves an output, from each reachable state."""
        found = []
        for vector, state in self.states():
            _, shown = self.settle(vector, state)
            for index, pin in enumerate(self.inputs):
                moved = tuple(level ^ (at == index) for at, level in enumerate(vector))
                following, now = self.settle(moved, state)
                if following is None:
                    continue
                for output, old, new in zip(self.outputs, shown, now):
                    if old != new:
                        found.append(Arc(pin, output, new, vector + (state,), moved + (following,)))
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

