"""th22_x1 C-element"""

PORTS = ["A", "B", "Y", "VDD", "VSS"]

# Function as a Liberty statetable: set on two ones, reset on two zeros, else hold
STATETABLE = ("A B", "IQ", ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"])
FUNCTION = {"Y": "IQ"}

# Cycle bench: the input that leads each DATA edge, then the one that makes it
CYCLE = {"data0": ["B", "A"], "data1": ["A", "B"]}

# Transistor list: name, kind, drain, gate, source, group
# Stacks are listed from Z to the supply. The keeper of Z is split into one series
# branch per input (Z, input, Y, supply), so that neither inner node needs a contact.
DEVICES = [
    ("MN_S1", "n", "Z", "B", "m", "set"),
    ("MN_S0", "n", "m", "A", "VSS", "set"),
    ("MP_S1", "p", "Z", "B", "mp", "reset"),
    ("MP_S0", "p", "mp", "A", "VDD", "reset"),
    ("MN_KA", "n", "Z", "A", "ha", "hold_n"),
    ("MN_KYA", "n", "ha", "Y", "VSS", "hold_n"),
    ("MN_KB", "n", "Z", "B", "hb", "hold_n"),
    ("MN_KYB", "n", "hb", "Y", "VSS", "hold_n"),
    ("MP_KA", "p", "Z", "A", "hpa", "hold_p"),
    ("MP_KYA", "p", "hpa", "Y", "VDD", "hold_p"),
    ("MP_KB", "p", "Z", "B", "hpb", "hold_p"),
    ("MP_KYB", "p", "hpb", "Y", "VDD", "hold_p"),
    ("MN_O", "n", "Y", "Z", "VSS", "out_n"),
    ("MP_O", "p", "Y", "Z", "VDD", "out_p"),
]

# Start sizing, (width, length) in um
# The set and reset stacks are two deep, so they take twice the kit's x1 widths.
# The keeper branches are the narrowest diffusion that takes a contact (Cnt.a plus
# two Cnt.c) with a doubled channel.
START = {
    "set": (1.48, 0.13),
    "reset": (2.24, 0.13),
    "hold_n": (0.30, 0.26),
    "hold_p": (0.30, 0.26),
    "out_n": (0.74, 0.13),
    "out_p": (1.12, 0.13),
}

# The stacks don't fit one finger in the row, so each is drawn as two fingers with
# its own inner node; the second finger takes A next to Z, the first B
FINGERS = {"set": 2, "reset": 2}
SPLIT_NETS = {"m", "mp"}

# Gate columns c0 to c8, NMOS over PMOS, left to right, between regions r0 to r9
# (gates Z, Y, A, A, B, A, B, B, Y)
COLUMNS = [
    ("MN_O", "MP_O"),
    ("MN_KYA", "MP_KYA"),
    ("MN_KA", "MP_KA"),
    ("MN_S1.1", "MP_S1.1"),
    ("MN_S0.1", "MP_S0.1"),
    ("MN_S0.0", "MP_S0.0"),
    ("MN_S1.0", "MP_S1.0"),
    ("MN_KB", "MP_KB"),
    ("MN_KYB", "MP_KYB"),
]

# Metal1 paths through region or column points on the template's tracks;
# c3> puts column c3's gate contact on its right-hand side
WIRES = {
    "Y": [["r0.T1", "r0.P3"], ["r0.G2", "c1<.G2"], ["r0.P2", "c8>.P2", "c8>.G2"]],
    "Z": [["c0>.G1", "c0>.T2", "r7.T2"], ["r3.T2", "r3.P1", "r7.P1"]],
    "A": [["c3>.G1", "c5<.G1"]],
    "B": [["c4>.G2", "c6>.G2"]],
    "VSS": [["r1.T1", "r1.VSS"], ["r5.T1", "r5.VSS"], ["r9.T2", "r9.VSS"]],
    "VDD": [["r1.P3", "r1.VDD"], ["r5.P3", "r5.VDD"], ["r9.P1", "r9.VDD"]],
}

# Poly joining neighbouring gates of one net in the gap, at a gate track's height
BARS = [("c2", "c3", "G1"), ("c6", "c7", "G2")]
