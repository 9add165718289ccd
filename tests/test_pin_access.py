"""Pin access check"""

import os
from pathlib import Path

import pytest

from umdril import UmdrilError, pin_access

CASES = Path(__file__).parent / "cases"
FLOW = os.environ.get("FLOW_HOME", "")
TRACKS = Path(FLOW) / pin_access.TRACKS
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / pin_access.KIT_LEF
THREADS = len(os.sched_getaffinity(0))
M2_PITCH = 420


def offsets(placed, failed, orientation):
    """Column offsets in nm past a Metal2 track at which a placement of one orientation failed."""
    return sorted({x % M2_PITCH for instance, x, _, placed_orientation in placed if placed_orientation == orientation and instance in failed})


def run(lef, tmp_path, rows=2):
    return pin_access.check_cell(lef, tmp_path / "run", TRACKS, KIT_LEF, THREADS, rows)


def test_stacked_ko_pins_fail_where_the_router_found_no_pattern(tmp_path):
    print("placing the stacked-KO abstract of mtdreg_x1 at 7 offsets in an N and an FS row")
    name, placed, failed = run(CASES / "mtdreg_x1_stacked_ko.lef", tmp_path)
    print(f"{name}: {len(failed)} of {len(placed)} placements have no access pattern")
    for orientation in ("N", "FS"):
        bad = offsets(placed, failed, orientation)
        print(f"  {orientation}: failing offsets {bad} nm")
        assert {180, 360} <= set(bad)
    assert len(failed) < len(placed)


def test_th22_x1_passes_everywhere(tmp_path):
    print("placing th22_x1 at 7 offsets in an N and an FS row")
    name, placed, failed = run(CASES / "th22_x1_access.lef", tmp_path)
    assert len(placed) == 28 and not failed


def test_positions_cover_every_offset_and_orientation():
    tracks = pin_access.read_tracks(TRACKS)
    placed, die, period = pin_access.placements(8160, tracks)
    print(f"{len(placed)} placements in a {die[0] / 1000:g} by {die[1] / 1000:g} um die")
    assert period == 3360 and len(placed) == 7 * 8 * 2
    for orientation in ("N", "FN", "FS", "S"):
        assert sorted(x % M2_PITCH for _, x, _, placed_orientation in placed if placed_orientation == orientation) == \
            sorted([offset for offset in range(0, M2_PITCH, 60)] * 4)
    boxes = sorted((x, x + 8160) for _, x, y, _ in placed if y == 0)
    assert all(right + 4800 <= left for (_, right), (left, _) in zip(boxes, boxes[1:]))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(UmdrilError, match="no such LEF"):
        run(tmp_path / "absent.lef", tmp_path)


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("SIZE 5.28 BY 3.78 ;", ""), "no SIZE"),
    (lambda text: text.replace("SIZE 5.28 BY", "SIZE 5.3 BY"), "not whole sites"),
    (lambda text: text[:len(text) // 2], "no END"),
    (lambda text: text.replace("USE SIGNAL ;", "USE ;"), "has no USE"),
])
def test_garbled_lef_fails(tmp_path, change, message):
    text = change((CASES / "th22_x1_access.lef").read_text())
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    print(f"reading a garbled abstract: expecting {message!r}")
    with pytest.raises(UmdrilError, match=message):
        pin_access.read_macro(path)


def test_garbled_tracks_fail(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42\n")
    with pytest.raises(UmdrilError, match="can't read"):
        pin_access.read_tracks(path)
    with pytest.raises(UmdrilError, match="no router track script"):
        pin_access.read_tracks(tmp_path / "absent.tcl")


# Logs: a passing run, then each way a run can fail to give an answer
PLACED = [("u_0_N_0", 0, 0, "N"), ("u_1_FS_0", 0, 3780, "FS")]
HEAD = ["[INFO ODB-0131]     Created 2 components and 10 component-terminals.", "[INFO DRT-0149] Reading tech and libs.",
        "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1", "",
        "Units:                1000", "[INFO DRT-0081]   Complete 2 unique inst patterns."]
PASSED = HEAD + ["#scanned instances     = 2", "#stdCellPinNoAp        = 0", pin_access.DONE]
FAILED = HEAD + ["[WARNING DRT-0087] No valid pattern for unique instance u_1_FS_0, master is th22_x1.",
                 "[ERROR DRT-0085] Valid access pattern combination not found for ", "u_1_FS_0", pin_access.STOPPED + "DRT-0085"]


def test_log_of_a_pass_and_of_a_failure():
    assert pin_access.read_log("\n".join(PASSED), PLACED) == set()
    assert pin_access.read_log("\n".join(FAILED), PLACED) == {"u_1_FS_0"}

    # One DRT-0085 may list several instances
    listed = FAILED[:-2] + ["u_0_N_0", "u_1_FS_0", FAILED[-1]]
    assert pin_access.read_log("\n".join(listed), PLACED) == {"u_0_N_0", "u_1_FS_0"}


@pytest.mark.parametrize("lines,message", [
    (PASSED[:-1], "did not finish"),
    (PASSED[:-3] + PASSED[-1:], "0 instances scanned|None instances scanned"),
    ([line.replace("Complete 2", "Complete 1") for line in PASSED], "1 unique instance patterns"),
    ([line.replace("Created 2", "Created 3") for line in PASSED], "3 components read"),
    (PASSED[:2] + ["Segmentation fault"] + PASSED[2:], "can't read"),
    (PASSED[:-1] + ["[WARNING DRT-0418] some other trouble", pin_access.DONE], "unexpected warning"),
    ([line.replace("= 0", "= 3") for line in PASSED], "no access point"),
    (FAILED[:-2] + ["u_9_N_9", FAILED[-1]], "names no placed instance"),
    (FAILED[:-1] + [pin_access.STOPPED + "DRT-0073 no access point"], "stopped"),
    (HEAD + [pin_access.STOPPED + "DRT-0085"], "stopped"),
])
def test_unreadable_or_unfinished_log_fails(lines, message):
    print(f"reading a log that must fail: {message!r}")
    with pytest.raises(UmdrilError, match=message):
        pin_access.read_log("\n".join(lines), PLACED)


def test_command_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert pin_access.main([str(CASES / "th22_x1_access.lef"), "--out", str(tmp_path)]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()
