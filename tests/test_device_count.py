"""Device count of the register cells against signoff's LVS"""

from pathlib import Path

import pytest

from umdril import UmdrilError, cdl
from umdril.report import count_problems, lvs_devices, lvs_match

REPORT = Path("build/signoff/umdril/report.json")
CASES = Path(__file__).parent / "cases" / "lvs_items.txt"
REGISTERS = {"mtdreg_x1": 12, "mtdreg2_x1": 24}


def cases():
    found = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            text, devices, ports = (part.strip() for part in line.split("|"))
            found.append((text, devices, ports))
    return found


@pytest.mark.parametrize("text,devices,ports", cases())
def test_lvs_text_is_read(text, devices, ports):
    print(f"reading {text!r}")
    if devices == "garbled":
        with pytest.raises(UmdrilError, match="can't read"):
            lvs_match(text)
    else:
        assert lvs_match(text) == (int(devices), int(ports))


def test_only_the_stated_count_passes():
    print("comparing 11, 12 and 13 devices with 12")
    results = {devices: count_problems("mtdreg_x1", devices, devices, 12) for devices in (11, 12, 13)}
    assert results[12] == [] and results[11] and results[13]
    assert count_problems("mtdreg_x1", 12, 13, 12) and count_problems("mtdreg_x1", 13, 12, 12)


def test_missing_report_fails(tmp_path):
    with pytest.raises(UmdrilError, match="no signoff report"):
        lvs_devices(tmp_path / "report.json", "mtdreg_x1")


def test_report_without_the_cell_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"lvs": {"items": [{"name": "th22_x1", "status": "pass", "text": "18 devices and 5 ports match"}]}}}')
    with pytest.raises(UmdrilError, match="0 LVS items name mtdreg_x1"):
        lvs_devices(path, "mtdreg_x1")
    path.write_text("{not json")
    with pytest.raises(UmdrilError, match="no LVS items"):
        lvs_devices(path, "mtdreg_x1")


# The stack fingers of mtdreg2_x1 have their own inner nodes, so LVS matches 40 devices, not 24:
# a listed miss in signoff/pending
SPLIT_FINGERS = pytest.mark.xfail(strict=True, reason="mtdreg2_x1's fingers don't merge (test:device_count_mtdreg2_x1 in signoff/pending)")


@pytest.mark.after_signoff
@pytest.mark.parametrize("name", ["mtdreg_x1", pytest.param("mtdreg2_x1", marks=SPLIT_FINGERS)])
def test_register_device_count(name):
    print(f"comparing the LVS device count of {name} with its CDL and with {REGISTERS[name]}")
    devices, _ = lvs_devices(REPORT, name)
    netlist = Path("build/cdl") / f"{name}.cdl"
    assert netlist.is_file(), f"{netlist}: no CDL"
    problems = count_problems(name, devices, cdl.device_count(netlist.read_text()), REGISTERS[name])
    assert not problems, "; ".join(problems)
