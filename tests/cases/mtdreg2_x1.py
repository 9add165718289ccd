"""mtdreg2_x1 dual-rail register bit, without a placement

A test input for the function, the characteriser and the Liberty writer until the cell is drawn.
It is the description that cells/mtdreg2_x1.py will hold, less COLUMNS and WIRES.
"""

from parts import rail

PORTS = ["D0", "D1", "KO", "NKO", "S0", "NSL", "Q0", "Q1", "VDD", "VSS"]

# NKO is the complement of KO
COMPLEMENTS = {"NKO": "KO"}

# One inner node for each rail
STATETABLE = [rail.statetable("D0", "IQ0"), rail.statetable("D1", "IQ1")]
FUNCTION = {"Q0": rail.output("IQ0"), "Q1": rail.output("IQ1")}

DEVICES = rail.devices("0") + rail.devices("1")
START = dict(rail.START)
FINGERS = dict(rail.FINGERS)
TEMPLATE = rail.TEMPLATE
CONSTRAINTS = rail.constraints("D0") + rail.constraints("D1") + rail.RELEASE

# Each group holds a device of both rails, and the fingers of a device share its nets
KEEP_ORDER = set(rail.FINGERS)

COLUMNS = []
WIRES = {}
