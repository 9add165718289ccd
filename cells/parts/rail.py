"""The register rail: the one transistor list of mtdreg_x1 and of both rails of mtdreg2_x1"""

# Output stage: Q is 0 under S0, 1 under NSL = 0, else the inverse of X.
# Set path: D = 1 pulls X low while KO is 1. Reset path: D = 0 pulls X high while NKO is 0.
# Both write paths have their clock device next to X, so that a change of D while KO is 0
# moves only the inner node of the path. The keeper is a weak inverter from Q to X.
# Inner nodes: no and po of the output stage, nw and pw of the write paths.
# Devices: name, kind, drain, gate, source, group; stacks are listed from their output to the supply.
RAIL = [
    ("MN_S0", "n", "Q", "S0", "VSS", "sleep_n"),
    ("MN_X", "n", "Q", "X", "no", "out_n"),
    ("MN_NSL", "n", "no", "NSL", "VSS", "out_n"),
    ("MP_NSL", "p", "Q", "NSL", "VDD", "sleep_p"),
    ("MP_X", "p", "Q", "X", "po", "out_p"),
    ("MP_S0", "p", "po", "S0", "VDD", "out_p"),
    ("MN_KO", "n", "X", "KO", "nw", "write_n"),
    ("MN_D", "n", "nw", "D", "VSS", "write_n"),
    ("MP_NKO", "p", "X", "NKO", "pw", "write_p"),
    ("MP_D", "p", "pw", "D", "VDD", "write_p"),
    ("MN_Q", "n", "X", "Q", "VSS", "keep_n"),
    ("MP_Q", "p", "X", "Q", "VDD", "keep_p"),
]

# Nets that every rail of a cell shares
SHARED = {"S0", "NSL", "KO", "NKO", "VDD", "VSS"}

# Start sizing, (width, length) in um, by the rule of every start sizing: a stack of two takes twice the kit's
# x1 widths (0.74 um NMOS, 1.12 um PMOS), the sleep devices are sized like the stack that they
# serve, and the keeper is the narrowest diffusion that takes a contact with a longer channel.
START = {
    "sleep_n": (1.48, 0.13),
    "out_n": (1.48, 0.13),
    "sleep_p": (2.24, 0.13),
    "out_p": (2.24, 0.13),
    "write_n": (1.48, 0.13),
    "write_p": (2.24, 0.13),
    "keep_n": (0.30, 0.50),
    "keep_p": (0.30, 0.50),
}

# Characterisation template: the register load index
TEMPLATE = "register"

# The release: S0 falls, or NSL rises, ahead of KO falling and NKO rising, while the write paths still drive X
RELEASE = [("non_seq_setup_falling", "S0", "KO", ("fall",)), ("non_seq_setup_rising", "NSL", "NKO", ("rise",))]

# Every group but the keeper is wider than a finger of its row, so it is drawn as two fingers
FINGERS = {"sleep_n": 2, "out_n": 2, "sleep_p": 2, "out_p": 2, "write_n": 2, "write_p": 2}

# The rail's function as a Liberty statetable on the inner node IQ (the value that X holds, as Q
# shows it when awake). While KO is 1 the rail is a transparent latch from D, whatever the sleeps
# do to Q. While KO is 0 a sleep writes its spacer into the rail, so the stored value is lost.
# S0 = 1 with NSL = 0 is illegal and has no row.
STATETABLE_ROWS = [
    "H H L - : - : H",
    "H H H H : - : H",
    "L H L - : - : L",
    "L H H H : - : L",
    "- L H H : - : L",
    "- L L L : - : H",
    "- L L H : - : N",
]


def devices(rail=""):
    """The rail's transistor list, with its own nets and device names suffixed by rail ('0', '1' or '')."""
    def net(name):
        return name if name in SHARED else name + rail

    return [(name + (f"_{rail}" if rail else ""), kind, net(drain), net(gate), net(source), group)
            for name, kind, drain, gate, source, group in RAIL]


def statetable(data="D", node="IQ"):
    """The rail's statetable on one data input."""
    return (f"{data} KO S0 NSL", node, list(STATETABLE_ROWS))


def constraints(data="D"):
    """Setup and hold of one data input against KO falling, as Liberty timing types with the edges of the data input."""
    return [("setup_falling", data, "KO", ("rise", "fall")), ("hold_falling", data, "KO", ("rise", "fall"))]


def output(node="IQ"):
    """Q as a Liberty function of the sleeps and the inner node."""
    return f"!S0 & (!NSL | {node})"


def gate(device):
    """The gate net of one of the rail's devices, so that a cell's wires follow the transistor list."""
    for name, _, _, net, _, _ in RAIL:
        if name == device:
            return net
    raise KeyError(f"the rail has no device {device}")
