"""th22_x1 C-element"""

PORTS = ["A", "B", "Y", "VDD", "VSS"]

# Function as a Liberty statetable: set on two ones, reset on two zeros, else hold
STATETABLE = ("A B", "IQ", ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"])
FUNCTION = {"Y": "IQ"}

# Cycle bench: the input that leads each DATA edge, then the one that makes it
CYCLE = {"data0": ["B", "A"], "data1": ["A", "B"]}

# Transistor list: name, kind, drain, gate, source, group
DEVICES = [
    ("MN_SA", "n", "m", "A", "VSS", "set"),
    ("MN_SB", "n", "Z", "B", "m", "set"),
    ("MP_RA", "p", "mp", "A", "VDD", "reset"),
    ("MP_RB", "p", "Z", "B", "mp", "reset"),
    ("MN_HY", "n", "Z", "Y", "h", "hold_n"),
    ("MN_HA", "n", "h", "A", "VSS", "hold_n"),
    ("MN_HB", "n", "h", "B", "VSS", "hold_n"),
    ("MP_HY", "p", "Z", "Y", "hp", "hold_p"),
    ("MP_HA", "p", "hp", "A", "VDD", "hold_p"),
    ("MP_HB", "p", "hp", "B", "VDD", "hold_p"),
    ("MN_O", "n", "Y", "Z", "VSS", "out_n"),
    ("MP_O", "p", "Y", "Z", "VDD", "out_p"),
]

# Start sizing, (width, length) in um
# The set and reset stacks are two deep, so they take twice the kit's x1 widths.
# The hold branches act as the keeper of Z: the narrowest diffusion that takes a
# contact (Cnt.a plus two Cnt.c) with a doubled channel.
START = {
    "set": (1.48, 0.13),
    "reset": (2.24, 0.13),
    "hold_n": (0.30, 0.26),
    "hold_p": (0.30, 0.26),
    "out_n": (0.74, 0.13),
    "out_p": (1.12, 0.13),
}

# The stacks don't fit one finger in the row, so each is drawn as two mirrored
# stacks, each with its own inner node
FINGERS = {"set": 2, "reset": 2}
SPLIT_NETS = {"m", "mp"}

# Gate columns, NMOS over PMOS, left to right; "|" breaks the diffusion
COLUMNS = [
    ("MN_SB.1", "MP_RB.1"),
    ("MN_SA.1", "MP_RA.1"),
    ("MN_SA.0", "MP_RA.0"),
    ("MN_SB.0", "MP_RB.0"),
    ("MN_HY", "MP_HY"),
    ("MN_HA", "MP_HA"),
    ("MN_HB", "MP_HB"),
    "|",
    ("MN_O", "MP_O"),
]

# Metal2 track of each net that joins several terminals, y in um
TRACKS = {
    "Z": 0.545,
    "h": 0.955,
    "A": 1.365,
    "B": 2.185,
    "hp": 2.595,
    "Y": 3.005,
}

# Terminal that carries each signal pin: (column or region, segment, index)
PINS = {
    "A": ("column", 0, 2),
    "B": ("column", 0, 3),
    "Y": ("region", 1, 1),
}
