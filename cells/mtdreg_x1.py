"""mtdreg_x1 register rail with ko gating"""

from parts import rail

PORTS = ["D", "KO", "NKO", "S0", "NSL", "Q", "VDD", "VSS"]

# NKO is the complement of KO: benches, tables and the logic check drive the two together
COMPLEMENTS = {"NKO": "KO"}

STATETABLE = rail.statetable()
FUNCTION = {"Q": rail.output()}

# Cycle bench: a pair of rails, one instance on each, driven as a dual-rail bit
CYCLE = rail.cycle(pair=True)

DEVICES = rail.devices()
START = dict(rail.START)
FINGERS = dict(rail.FINGERS)
TEMPLATE = rail.TEMPLATE
CONSTRAINTS = rail.constraints() + rail.RELEASE
# The two fingers of each stack share its inner node, so they are parallel devices that LVS merges,
# and they keep one order: the write paths keep KO and NKO next to X
KEEP_ORDER = {"out_n", "out_p", "write_n", "write_p"}

# Gate columns c0 to c10, NMOS over PMOS (gates S0 S0 NSL X X NSL D D Q KO/NKO KO/NKO)
# NMOS regions: VSS Q VSS no Q no VSS nw VSS X nw X
# PMOS regions: VDD po VDD Q po Q VDD pw VDD X pw X
COLUMNS = [
    ("MN_S0.0", "MP_S0.0"),
    ("MN_S0.1", "MP_S0.1"),
    ("MN_NSL.0", "MP_NSL.0"),
    ("MN_X.0", "MP_X.0"),
    ("MN_X.1", "MP_X.1"),
    ("MN_NSL.1", "MP_NSL.1"),
    ("MN_D.0", "MP_D.0"),
    ("MN_D.1", "MP_D.1"),
    ("MN_Q", "MP_Q"),
    ("MN_KO.0", "MP_NKO.0"),
    ("MN_KO.1", "MP_NKO.1"),
]

# Metal1 paths on the template's tracks. The sleep and KO/NKO wires take their nets from the rail's devices
# in columns c0, c2, c9 and c10, so the drawing follows the transistor list.
# NKO runs on over r11, so that its pin is longer than KO's. Over the same span the two pins often left the
# router one Metal2 column for both, and OpenROAD found no access pattern at 64 of 112 placements. To free r11
# on the gate tracks, X joins r9 and r11 on T2 and P1 only and nw passes r9 on T1.
WIRES = {
    rail.gate("MN_S0"): [["c0.G1", "c1.G1"]],
    rail.gate("MN_NSL"): [["c2.G1", "r4.G1", "r4.G2", "c5.G2"]],
    "D": [["c6.G2", "c7.G2"]],
    rail.gate("MN_KO"): [["c9.G1", "c10.G1"]],
    rail.gate("MP_NKO"): [["c9.G2", "r11.G2"]],
    "Q": [["r1.T1", "c1.T1", "c1.T2", "c2.T2", "c2.T1", "r4.T1"], ["r2.T2", "r2.G2", "c2.G2", "c2.P1", "c8.P1", "c8.G2"]],
    "X": [["c4.G1", "r9.G1", "r9.P1", "r11.P1"], ["r11.T2", "r9.T2", "r9.G1"]],
    "no": [["r3.T2", "r5.T2"]],
    "nw": [["r7.T2", "c8.T2", "c8.T1", "r10.T1"]],
    "po": [["r1.P1", "r2.P1", "r2.P2", "r4.P2"]],
    "pw": [["r7.P3", "c7.P3", "c7.P2", "r10.P2"]],
    "VSS": [["r0.T1", "r0.VSS"], ["r2.T1", "r2.VSS"], ["r6.T1", "r6.VSS"], ["r8.T1", "r8.VSS"]],
    "VDD": [["r0.P3", "r0.VDD"], ["r2.P3", "r2.VDD"], ["r6.P3", "r6.VDD"], ["r8.P3", "r8.VDD"]],
}

# Poly joining neighbouring gates of one net; the split KO/NKO columns take one bar on each gate track
BARS = [("c0", "c1", "G1"), ("c3", "c4", "G1"), ("c6", "c7", "G2"), ("c9", "c10", "G1"), ("c9", "c10", "G2")]
