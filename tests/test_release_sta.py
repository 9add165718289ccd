"""OpenSTA reads the register's release constraint: one order of sleep and ko passes, the reversed order fails"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "umdril_typ_1p20V_25C.lib"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", re.M)

# One event at t = 0 reaches the sleep pin directly and the ko pin through a kit delay gate, or the reverse
PAIRS = {"S0": "KO", "NSL": "NKO"}


def netlist(sleep, ko, late):
    """mtdreg_x1 and one sg13g2_dlygate4sd3_1 on the pin named late."""
    pins = {"D": "d", "KO": "ko", "NKO": "nko", "S0": "s0", "NSL": "nsl"}
    pins[late] = "late"
    connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
    return (f"module release_order (d, ko, nko, s0, nsl, q);\n  input d, ko, nko, s0, nsl;\n  output q;\n  wire late;\n"
            f"  sg13g2_dlygate4sd3_1 delay (.A({late.lower()}), .X(late));\n"
            f"  mtdreg_x1 rail ({connections}, .Q(q));\nendmodule\n")


def script(library, verilog, sleep, ko):
    """The ko pin is the clock of the check; the sleep pin is launched by the same edge."""
    return "\n".join([
        f"read_liberty {Path(os.environ['PDK_ROOT']) / KIT}",
        f"read_liberty {library}",
        f"read_verilog {verilog}",
        "link_design release_order",
        f"create_clock -name ko_edge -period 10 [get_ports {ko.lower()}]",
        "set_propagated_clock [all_clocks]",
        f"set_input_delay 0 -clock ko_edge [get_ports {sleep.lower()}]",
        "set_input_transition 0.0966 [all_inputs]",
        "set_load 0.03 [get_ports q]",
        f"report_checks -path_delay max -to [get_pins rail/{sleep}]",
        "exit",
    ]) + "\n"


def slack(library, folder, sleep, late):
    """Slack in ns of the release check with the delay gate on the pin named late."""
    if shutil.which("sta") is None:
        raise RuntimeError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    ko = PAIRS[sleep]
    (folder / "release_order.v").write_text(netlist(sleep, ko, late))
    (folder / "release.tcl").write_text(script(library, folder / "release_order.v", sleep, ko))
    done = subprocess.run(["sta", "-no_splash", "-exit", "release.tcl"], cwd=folder, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0 or "non-sequential setup" not in text:
        raise RuntimeError(f"OpenSTA reported no release check; see {folder / 'sta.log'}")
    found = SLACK.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"OpenSTA reported {len(found)} slacks; see {folder / 'sta.log'}")
    return float(found[0][0])


@pytest.mark.parametrize("sleep", sorted(PAIRS))
def test_release_order(sleep, tmp_path):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY}: no Liberty; run make liberty")
    ko = PAIRS[sleep]
    ahead = slack(LIBRARY, tmp_path / "ko_late", sleep, ko)
    behind = slack(LIBRARY, tmp_path / "sleep_late", sleep, sleep)
    print(f"{sleep} before {ko} by a delay gate: slack {ahead:.3f} ns; {ko} before {sleep}: slack {behind:.3f} ns")
    assert ahead > 0 > behind


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RuntimeError):
        slack(tmp_path / "none.lib", tmp_path / "run", "S0", "KO")
