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


# The datasheet rows of one rail that a cycle bench must show on each rail: the rail's table, the all-one
# spacer row (D rises while Q holds 0 with KO low) and a value captured in each kind of sleep
def rows(data, node, output):
    """The rail's datasheet rows on one data input, inner node and output, for the cycle bench."""
    zero, one, awake = {"S0": 1, "NSL": 1}, {"S0": 0, "NSL": 0}, {"S0": 0, "NSL": 1}
    return [
        ("all-zero spacer, taking D", zero | {"KO": 1}, (output,)),
        ("all-one spacer, taking D", one | {"KO": 1}, (output,)),
        ("a 1 captured during an all-zero sleep, released", awake | {"KO": 1, data: 1}, (output,), zero | {"KO": 1, data: 1}),
        ("a 0 captured during an all-one sleep, released", awake | {"KO": 1, data: 0}, (output,), one | {"KO": 1, data: 0}),
        ("holding a 1", awake | {"KO": 0, node: 1, data: 1}, (output,)),
        ("holding a 0", awake | {"KO": 0, node: 0, data: 0}, (output,)),
        ("all-one spacer row, holding a 0 while D is 1", awake | {"KO": 0, node: 0, data: 1}, (output,)),
        ("holding a 1 while D is 0", awake | {"KO": 0, node: 1, data: 0}, (output,)),
        ("all-zero sleep with KO low", zero | {"KO": 0}, (output,)),
        ("all-one sleep with KO low", one | {"KO": 0}, (output,)),
    ]


# A dual-rail bit on two rails: its pins, function and statetables
BIT_INPUTS = ["D0", "D1", "KO", "NKO", "S0", "NSL"]
BIT_COMPLEMENTS = {"NKO": "KO"}


def bit_statetables():
    return [statetable("D0", "IQ0"), statetable("D1", "IQ1")]


def bit_function():
    return {"Q0": output("IQ0"), "Q1": output("IQ1")}


def cycle(pair=False):
    """The cycle bench of a bit: DATA0 asserts D0 and DATA1 D1, the sleeps make each spacer and KO closes the
    rails. With pair, two instances of a one-rail cell make the bit, D and Q of each mapped to a rail."""
    bench = {
        "data0": {"D0": 1, "D1": 0},
        "data1": {"D0": 0, "D1": 1},
        "spacers": {0: {"S0": 1, "NSL": 1}, 1: {"S0": 0, "NSL": 0}},
        "awake": {"S0": 0, "NSL": 1},
        "ko": "KO",
        "rows": rows("D0", "IQ0", "Q0") + rows("D1", "IQ1", "Q1"),
        # The sleeps load both rails' output stages, more than the kit's x1 buffer can drive at 96.6 ps in the slow corner
        "drivers": {"S0": "sg13g2_buf_2", "NSL": "sg13g2_buf_2"},
    }
    if pair:
        bench["pair"] = {"inputs": BIT_INPUTS, "outputs": bit_function(), "statetable": bit_statetables(),
                         "complements": BIT_COMPLEMENTS, "instances": [{"D": "D0", "Q": "Q0"}, {"D": "D1", "Q": "Q1"}]}
    return bench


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
