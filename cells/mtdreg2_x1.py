"""mtdreg2_x1 dual-rail register bit: two rails of mtdreg_x1, mirrored"""

from parts import rail

PORTS = ["D0", "D1", "KO", "NKO", "S0", "NSL", "Q0", "Q1", "VDD", "VSS"]

# NKO is the complement of KO: benches, tables and the logic check drive the two together
COMPLEMENTS = {"NKO": "KO"}

# One inner node for each rail
STATETABLE = rail.bit_statetables()
FUNCTION = rail.bit_function()

# Cycle bench: DATA0 asserts D0, DATA1 asserts D1
CYCLE = rail.cycle()

DEVICES = rail.devices("0") + rail.devices("1")
START = dict(rail.START)
FINGERS = dict(rail.FINGERS)
TEMPLATE = rail.TEMPLATE
CONSTRAINTS = rail.constraints("D0") + rail.constraints("D1") + rail.RELEASE

# Each finger of a stack has its own inner node, and every group keeps one order, since each holds
# a device of both rails
SPLIT_NETS = {"no0", "po0", "nw0", "pw0", "no1", "po1", "nw1", "pw1"}
KEEP_ORDER = set(rail.FINGERS)

# Rail 0 on the left is drawn as the mirror image of rail 1 on the right, about the VSS and VDD region r11
MIRROR = ("r11", {"D1": "D0", "Q1": "Q0", "X1": "X0", "no1": "no0", "po1": "po0", "nw1": "nw0", "pw1": "pw0"})

COLUMNS = [
    ("MN_Q_0", "MP_Q_0"),
    ("MN_NSL_0.1", "MP_NSL_0.1"),
    ("MN_X_0.1", "MP_X_0.1"),
    ("MN_S0_0.1", "MP_S0_0.1"),
    ("MN_S0_0.0", "MP_S0_0.0"),
    ("MN_X_0.0", "MP_X_0.0"),
    ("MN_NSL_0.0", "MP_NSL_0.0"),
    ("MN_D_0.1", "MP_D_0.1"),
    ("MN_KO_0.1", "MP_NKO_0.1"),
    ("MN_KO_0.0", "MP_NKO_0.0"),
    ("MN_D_0.0", "MP_D_0.0"),
    ("MN_D_1.0", "MP_D_1.0"),
    ("MN_KO_1.0", "MP_NKO_1.0"),
    ("MN_KO_1.1", "MP_NKO_1.1"),
    ("MN_D_1.1", "MP_D_1.1"),
    ("MN_NSL_1.0", "MP_NSL_1.0"),
    ("MN_X_1.0", "MP_X_1.0"),
    ("MN_S0_1.0", "MP_S0_1.0"),
    ("MN_S0_1.1", "MP_S0_1.1"),
    ("MN_X_1.1", "MP_X_1.1"),
    ("MN_NSL_1.1", "MP_NSL_1.1"),
    ("MN_Q_1", "MP_Q_1"),
]
WIRES = {
    "D0": [["r9.G1", "c8.G1"], ["c9.G2", "r9.G2"], ["r9.G1", "r9.G2"], ["c10.G2", "r10>.G2"], ["r10<.G2", "c9.G2"], ["c8.G1", "r8>.G1"], ["r8<.G1", "c7.G1"]],
    "D1": [["r13.G1", "c13.G1"], ["c12.G2", "r13.G2"], ["r13.G1", "r13.G2"], ["c11.G2", "r12<.G2"], ["r12>.G2", "c12.G2"], ["c13.G1", "r14<.G1"], ["r14>.G1", "c14.G1"]],
    rail.gate("MN_KO"): [["r11.G1", "c10.G1"], ["c10.G1", "r10>.G1"], ["r10<.G1", "c9.G1"], ["r11.G1", "c11.G1"], ["c11.G1", "r12<.G1"], ["r12>.G1", "c12.G1"]],
    rail.gate("MP_NKO"): [["r11.P1", "c8>.P1"], ["c8>.G2", "c8>.P1"], ["c8>.G2", "r8>.G2"], ["r11.P1", "c13<.P1"], ["c13<.G2", "c13<.P1"], ["c13<.G2", "r14<.G2"]],
    rail.gate("MN_NSL"): [["r7.G1", "c6.G1"], ["c2.G2", "c1.G2"], ["r11.P2", "c10.P2"], ["c7.P2", "c2.P2"], ["c10.P3", "c7.P3"], ["c10.P2", "c10.P3"], ["c7.P2", "c7.P3"], ["r7.G1", "r7.P2"], ["c2.G2", "c2.P2"], ["r15.G1", "c15.G1"], ["c19.G2", "c20.G2"], ["r11.P2", "c11.P2"], ["c14.P2", "c19.P2"], ["c11.P3", "c14.P3"], ["c11.P2", "c11.P3"], ["c14.P2", "c14.P3"], ["r15.G1", "r15.P2"], ["c19.G2", "c19.P2"]],
    "Q0": [["r5.T1", "c4.T1"], ["c4.T2", "r1.T2"], ["r1.G2", "c0.G2"], ["r6.P1", "r4.P1"], ["r2.P1", "r1.P1"], ["c4.T1", "c4.T2"], ["r4.T2", "r4.P1"], ["r1.T2", "r1.P1"]],
    "Q1": [["r17.T1", "c17.T1"], ["c17.T2", "r21.T2"], ["r21.G2", "c21.G2"], ["r16.P1", "r18.P1"], ["r20.P1", "r21.P1"], ["c17.T1", "c17.T2"], ["r18.T2", "r18.P1"], ["r21.T2", "r21.P1"]],
    rail.gate("MN_S0"): [["c10.T1", "c7.T1"], ["r11.T2", "c10.T2"], ["c7.T2", "r5.T2"], ["r5.G1", "c4.G1"], ["c10.T1", "c10.T2"], ["c7.T1", "c7.T2"], ["r5.T2", "r5.G1"], ["c11.T1", "c14.T1"], ["r11.T2", "c11.T2"], ["c14.T2", "r17.T2"], ["r17.G1", "c17.G1"], ["c11.T1", "c11.T2"], ["c14.T1", "c14.T2"], ["r17.T2", "r17.G1"]],
    "VDD": [["r1.P3", "r1.VDD"], ["r4.P3", "r4.VDD"], ["r7.P3", "r7.VDD"], ["r11.P3", "r11.VDD"], ["r15.P3", "r15.VDD"], ["r18.P3", "r18.VDD"], ["r21.P3", "r21.VDD"]],
    "VSS": [["r1.T1", "r1.VSS"], ["r4.T1", "r4.VSS"], ["r7.T1", "r7.VSS"], ["r11.T1", "r11.VSS"], ["r15.T1", "r15.VSS"], ["r18.T1", "r18.VSS"], ["r21.T1", "r21.VSS"]],
    "X0": [["r9.T2", "r8.T2"], ["r3.G1", "c1.G1"], ["c0.G1", "r0.G1"], ["r8.G2", "c7.G2"], ["c6.G2", "c4.G2"], ["c3.G2", "r3.G2"], ["r9.P2", "r8.P2"], ["r8.T2", "r8.P2"], ["r3.G1", "r3.G2"], ["r0.T2", "r0.P1"], ["c7.G2", "r7>.G2"], ["r7<.G2", "c6.G2"], ["c4.G2", "r4>.G2"], ["r4<.G2", "c3.G2"], ["c1.G1", "r1>.G1"], ["r1<.G1", "c0.G1"]],
    "X1": [["r13.T2", "r14.T2"], ["r19.G1", "c20.G1"], ["c21.G1", "r22.G1"], ["r14.G2", "c14.G2"], ["c15.G2", "c17.G2"], ["c18.G2", "r19.G2"], ["r13.P2", "r14.P2"], ["r14.T2", "r14.P2"], ["r19.G1", "r19.G2"], ["r22.T2", "r22.P1"], ["c14.G2", "r15<.G2"], ["r15>.G2", "c15.G2"], ["c17.G2", "r18<.G2"], ["r18>.G2", "c18.G2"], ["c20.G1", "r21<.G1"], ["r21>.G1", "c21.G1"]],
}
BARS = [("c12", "c13", "G1"), ("c12", "c13", "G2"), ("c17", "c18", "G1"), ("c3", "c4", "G1"), ("c8", "c9", "G1"), ("c8", "c9", "G2")]
JUMPERS = [("r1", "G1"), ("r10", "G1"), ("r10", "G2"), ("r12", "G1"), ("r12", "G2"), ("r14", "G1"), ("r15", "G2"), ("r18", "G2"), ("r21", "G1"), ("r4", "G2"), ("r7", "G2"), ("r8", "G1")]
