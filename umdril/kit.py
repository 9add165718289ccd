"""Kit cells driven by the library's benches"""

from . import UmdrilError, cycle, logic

def latch_rows(data, node, output):
    """The latch's datasheet rows on one rail, for the cycle bench."""
    return [
        ("transparent, passing a 1", {"KO": 1, data: 1}, (output,)),
        ("transparent, passing a 0", {"KO": 1, data: 0}, (output,)),
        ("holding a 1 while D is 0", {"KO": 0, node: 1, data: 0}, (output,)),
        ("holding a 0 while D is 1", {"KO": 0, node: 0, data: 1}, (output,)),
    ]


# The kit's latch as a dual-rail bit: one sg13g2_dlhq_1 on each rail, GATE on KO. It has no sleep, so it
# passes D to Q while KO is 1 and holds while KO is 0, and S0, NSL and NKO drive nothing.
def latch_pair():
    """Two sg13g2_dlhq_1 on the register benches' pins, as the bit that the register cells replace."""
    inputs = ["D0", "D1", "KO", "NKO", "S0", "NSL"]
    tables = [(f"D{rail} KO", f"IQ{rail}", ["H H : - : H", "L H : - : L", "- L : - : N"]) for rail in (0, 1)]
    function = logic.Function(inputs, {"Q0": "IQ0", "Q1": "IQ1"}, tables, {"NKO": "KO"})
    register = {
        "data0": {"D0": 1, "D1": 0},
        "data1": {"D0": 0, "D1": 1},
        "spacers": {0: {"S0": 1, "NSL": 1}, 1: {"S0": 0, "NSL": 0}},
        "awake": {"S0": 0, "NSL": 1},
        "ko": "KO",
        "rows": latch_rows("D0", "IQ0", "Q0") + latch_rows("D1", "IQ1", "Q1"),
        "fight": False,
    }
    instances = [{"D": "D0", "GATE": "KO", "Q": "Q0"}, {"D": "D1", "GATE": "KO", "Q": "Q1"}]
    return cycle.checked(cycle.Bench("sg13g2_dlhq_1", function, register, instances))


BENCHES = {"sg13g2_dlhq_1": latch_pair}


def bench(name):
    if name not in BENCHES:
        raise UmdrilError(f"{name}: no bench description of that kit cell (known: {', '.join(sorted(BENCHES))})")
    return BENCHES[name]()
