"""Open items and figure names"""

import re
import shlex
import tomllib
from pathlib import Path

import pytest

from umdril import UmdrilError
from umdril.pending import covers, read

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "umdril.limits.toml"
CONFIG = ROOT / "signoff" / "umdril.toml"
PENDING = ROOT / "signoff" / "pending"
NAME = "umdril"


def load_toml(path):
    # read one TOML file or say which is missing
    if not path.is_file():
        raise UmdrilError(f"{path}: no such file")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def spec_rows(path):
    """Return {row name: figure} of each [[spec]] of a limits file."""
    rows = {}
    for row in load_toml(path).get("spec", []):
        name, figure = row.get("name"), row.get("figure", "")
        if not name or "." not in figure:
            raise UmdrilError(f"{path}: the row {name or '?'} names no figure of the form BENCH.NAME")
        rows[name] = figure
    return rows


def printed_figures(text):
    """Names that a bench source prints: its figures list if it has one, else every word in it."""
    listed = re.search(r"^\s*figures\s*=\s*[\[(](.*?)[\])]", text, re.S | re.M | re.I)
    if listed:
        return set(re.findall(r"[\"']([A-Za-z_]\w*)[\"']", listed.group(1)))
    return set(re.findall(r"[A-Za-z_]\w*", text))


def bench_sources(entry, root):
    # find the files that a [[bench]] runs
    found = []
    for key in ("deck", "command", "post"):
        words = shlex.split(entry.get(key, ""))
        for before, word in zip([""] + words, words):
            path = root / (word.replace(".", "/") + ".py" if before == "-m" else word)
            if path.is_file():
                found.append(path)
    return found


def configured_benches(config, root):
    """Return {bench name: figures its sources print} for each [[bench]] of a configuration."""
    benches = {}
    for entry in load_toml(config).get("bench", []):
        sources = bench_sources(entry, root)
        if not sources:
            raise UmdrilError(f"{config}: found no source file for bench {entry.get('name')}")
        benches[entry["name"]] = set().union(*(printed_figures(path.read_text()) for path in sources))
    return benches


def unmeasured(rows, benches, keys):
    """Return one message for each row whose figure no bench prints and no open item covers.
    A row of a bench that is listed as not built yet (plan:bench:NAME) is covered by that item, since signoff
    takes no open item for a stretch row. A figure that a built bench does not print yet needs an open item of its
    own row, named in full."""
    problems = []
    for name, figure in rows.items():
        bench, _, value = figure.partition(".")
        if bench in benches:
            if value not in benches[bench] and f"{NAME}:spec:{name}" not in keys:
                problems.append(f"{name}: bench {bench} does not print {value}")
        elif not covers(keys, NAME, "spec", name) and f"plan:bench:{bench}" not in keys:
            problems.append(f"{name}: no [[bench]] {bench} and no open item {NAME}:spec:{name} or plan:bench:{bench}")
    return sorted(problems)


def write(tmp_path, name, text):
    # write one input file for a test case
    path = tmp_path / name
    path.write_text(text)
    return path


def test_locked_figures_are_benched_or_open():
    rows = spec_rows(LIMITS)
    benches = configured_benches(CONFIG, ROOT)
    keys = read(PENDING)
    print(f"{len(rows)} locked rows, {len(benches)} benches, {len(keys)} open items")

    problems = unmeasured(rows, benches, keys)
    for problem in problems:
        print(f"  {problem}")
    assert not problems


def test_open_items_have_reasons():
    keys = read(PENDING)
    for key, reason in keys.items():
        print(f"  {key}: {len(reason.split())} words")
        assert ":" in key
        assert len(reason.split()) >= 3


def test_wildcard_covers_rows():
    rows = {"th22_x1_rows": "th22_x1_cycle.rows_failed", "th22_x1_gap": "th22_x1_cycle.gap_pct"}
    keys = {"umdril:spec:th22_x1_*": "no cycle bench yet"}

    # check both orders of the rows
    for ordered in (rows, dict(reversed(rows.items()))):
        print(f"rows {list(ordered)}")
        assert unmeasured(ordered, {}, keys) == []


def test_uncovered_row_fails():
    rows = {"th22_x1_rows": "th22_x1_cycle.rows_failed", "table2": "tables.t2_failed"}
    keys = {"umdril:spec:th22_x1_*": "no cycle bench yet", "plan:spec:table2": "no tables bench yet"}

    # check both orders of rows and keys
    for ordered in (rows, dict(reversed(rows.items()))):
        for key_order in (keys, dict(reversed(keys.items()))):
            problems = unmeasured(ordered, {}, key_order)
            print(f"rows {list(ordered)}, keys {list(key_order)}: {problems}")
            assert len(problems) == 1
            assert problems[0].startswith("table2:")


def test_unbuilt_bench_covers_its_rows():
    rows = {"th22_x1_saved": "sizing.th22_x1_saved_pct", "table2": "tables.t2_failed"}
    keys = {"plan:bench:sizing": "no sizing bench yet"}

    # check both orders of the rows
    for ordered in (rows, dict(reversed(rows.items()))):
        problems = unmeasured(ordered, {}, keys)
        print(f"rows {list(ordered)}: {problems}")
        assert len(problems) == 1 and problems[0].startswith("table2:")
    assert len(unmeasured(rows, {}, {"plan:bench:sizings": "no sizing bench yet"})) == 2


def test_wildcard_matches_only_star():
    rows = {"th22_x1_rows": "th22_x1_cycle.rows_failed", "th22Xx1_rows": "th22Xx1_cycle.rows_failed"}
    keys = {"umdril:spec:th22.x1_*": "no cycle bench yet"}
    problems = unmeasured(rows, {}, keys)
    print(problems)
    assert len(problems) == 2


def test_bench_must_print_figure():
    rows = {"table2": "tables.t2_failed", "table3": "tables.t3_failed"}
    keys = {"umdril:spec:table*": "no tables bench yet"}

    # check both orders of the printed names
    for printed in ({"t2_failed"}, {"t3_failed"}):
        problems = unmeasured(rows, {"tables": printed}, keys)
        print(f"prints {printed}: {problems}")
        assert len(problems) == 1
        assert "does not print" in problems[0]
    assert unmeasured(rows, {"tables": {"t2_failed", "t3_failed"}}, {}) == []


def test_open_row_covers_a_figure_not_printed_yet():
    rows = {"table2": "tables.t2_failed", "table3": "tables.t3_failed"}

    # each row open in turn, so the other must be printed
    for open_row, other in (("table3", "t2_failed"), ("table2", "t3_failed")):
        keys = {f"umdril:spec:{open_row}": "this figure needs a cell not built yet"}
        assert unmeasured(rows, {"tables": {other}}, keys) == []
        problems = unmeasured(rows, {"tables": set()}, keys)
        print(f"open {open_row}: {problems}")
        assert len(problems) == 1 and "does not print" in problems[0]


def test_figures_list_in_bench_source(tmp_path):
    listed = write(tmp_path, "tables.py", 'FIGURES = ("t2_failed",\n    "t3_failed")\nprint("t4_failed = 0")\n')
    deck = write(tmp_path, "cycle.sp", "* cycle\n.meas tran energy_fj integ i(vdd)\n")
    print(printed_figures(listed.read_text()))
    assert printed_figures(listed.read_text()) == {"t2_failed", "t3_failed"}
    assert "energy_fj" in printed_figures(deck.read_text())


def test_configured_bench_sources(tmp_path):
    write(tmp_path, "tables.py", 'figures = ["t2_failed"]\n')
    config = write(tmp_path, "umdril.toml", '[[bench]]\nname = "tables"\ncommand = "python3 tables.py"\n')
    benches = configured_benches(config, tmp_path)
    print(benches)
    assert benches == {"tables": {"t2_failed"}}

    # reject a bench with no source
    config = write(tmp_path, "umdril.toml", '[[bench]]\nname = "cycle"\ncommand = "python3 -m umdril.none"\n')
    with pytest.raises(UmdrilError):
        configured_benches(config, tmp_path)


def test_garbled_open_item_fails(tmp_path):
    for text in ("umdril:spec:table2\n", "umdril:spec:table2  not built\n", "tables bench is missing\n"):
        path = write(tmp_path, "pending", "# open items\n" + text)
        with pytest.raises(UmdrilError) as caught:
            read(path)
        print(f"  rejected: {caught.value}")


def test_open_item_reason_is_read(tmp_path):
    path = write(tmp_path, "pending", "# open items\n\numdril:liberty\tno Liberty yet | \n")
    assert read(path) == {"umdril:liberty": "no Liberty yet"}


def test_missing_files_fail(tmp_path):
    with pytest.raises(UmdrilError):
        spec_rows(tmp_path / "umdril.limits.toml")
    with pytest.raises(UmdrilError):
        read(tmp_path / "pending")
    print("missing limits and open-item files are rejected")


def test_row_without_figure_fails(tmp_path):
    path = write(tmp_path, "umdril.limits.toml", '[[spec]]\nname = "table2"\nmax = 0\n')
    with pytest.raises(UmdrilError) as caught:
        spec_rows(path)
    print(f"  rejected: {caught.value}")
