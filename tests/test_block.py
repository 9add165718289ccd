"""Routed block figures and mux netlist"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "umdril_block.v"
DATABASE = ROOT / "build" / "block" / "6_final.odb"
ROUTE_LOG = ROOT / "build" / "block" / "logs" / "ihp-sg13g2" / "umdril_block" / "base" / "5_2_route.log"
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
COMPARED = ["Metal2", "Metal3", "Metal4"]
CUT_ABOVE = {"GatPoly": "Cont", "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
             "TopMetal1": "TopVia2"}
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", re.M)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make block` first")
    return path


def figures(database, netlist):
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", "-python", "block/figures.py", str(database), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    return done


def mux2(netlist, output):
    done = subprocess.run([sys.executable, "block/mux2.py", str(netlist), str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    return done


def section(text, heading):
    """The indented 'name value' lines under a heading line, as {name: value}."""
    lines = text.splitlines()
    assert heading in lines, f"no '{heading}' in the output"
    found = {}
    for line in lines[lines.index(heading) + 1:]:
        if not line.startswith("  "):
            break
        name, value = line.split()
        found[name] = float(value)
    return found


def router_totals(text):
    """Wire length by layer, total wire length and vias by cut layer that the detailed router printed last."""
    marker = "Complete detail routing."
    assert marker in text, f"no '{marker}' in {ROUTE_LOG}"
    final = text[text.rindex(marker):]
    lengths = {layer: float(value) for layer, value in re.findall(r"^Total wire length on LAYER (\w+) = (\d+) um\.$", final, re.M)}
    total = re.search(r"^Total wire length = (\d+) um\.$", final, re.M)
    summary = re.search(r"^Up-via summary \(total \d+\):\n\n-+\n(.*?)\n-+\n", final, re.M | re.S)
    assert lengths and total and summary, f"no final wire length or via summary in {ROUTE_LOG}"
    vias = {}
    for line in summary[1].splitlines():
        layer, count = line.split()
        if int(count):
            vias[CUT_ABOVE[layer]] = int(count)
    return lengths, float(total[1]), vias


def instances(text):
    return {name: (master, dict(re.findall(r"\.(\w+)\s*\(\s*([^)\s]+)\s*\)", pins)))
            for master, name, pins in INSTANCE.findall(text) if master != "module"}


@pytest.fixture(scope="module")
def routed():
    print(f"running figures.py on {DATABASE.relative_to(ROOT)}")
    return figures(built(DATABASE), NETLIST)


def test_figures_pass_and_print_every_layer(routed):
    assert routed.returncode == 0
    assert "error:" not in routed.stderr
    assert f"instances: all {len(instances(NETLIST.read_text()))} of" in routed.stdout
    lengths = section(routed.stdout, "signal wire length by layer (um):")
    print(f"layers printed: {', '.join(lengths)}")
    assert list(lengths) == ROUTING + ["total"]
    assert lengths["total"] == pytest.approx(sum(lengths[layer] for layer in ROUTING), abs=0.5)


def test_wire_length_matches_router_log(routed):
    print(f"reading the detailed router's totals from {ROUTE_LOG.name}")
    assert routed.returncode == 0
    logged, logged_total, logged_vias = router_totals(built(ROUTE_LOG).read_text())
    lengths = section(routed.stdout, "signal wire length by layer (um):")
    vias = section(routed.stdout, "signal vias by cut layer:")
    assert list(logged) == ROUTING

    # Compare within 1 um, because the router truncates each figure to a whole um
    assert logged_total > 100, "too little wire to tell a scale error"
    for layer in COMPARED:
        print(f"{layer}: figures {lengths[layer]:.1f} um, router {logged[layer]:.0f} um")
        assert abs(lengths[layer] - logged[layer]) <= 1.0
    print(f"total: figures {lengths['total']:.1f} um, router {logged_total:.0f} um")
    assert abs(lengths["total"] - logged_total) <= 1.0

    # Compare the via counts, which must agree exactly
    print(f"vias: figures {vias}, router {logged_vias}")
    assert vias == logged_vias


def extra_instance(text):
    return text.replace("endmodule", "    sg13g2_buf_1 spare_buffer (.A(in0), .X(spare));\n\nendmodule")


def removed_instance(text):
    return re.sub(r"^\s*th22_x1 join5 .*\n", "", text, flags=re.M)


def changed_master(text):
    return text.replace("sg13g2_buf_1 output_buffer", "sg13g2_buf_2 output_buffer")


@pytest.mark.parametrize("edit, label, name", [(extra_instance, "missing", "spare_buffer"), (removed_instance, "added", "join5"),
                                               (changed_master, "changed master", "output_buffer")], ids=["extra", "removed", "changed"])
def test_figures_fail_on_other_netlist(edit, label, name, tmp_path):
    print(f"giving figures.py a netlist with {label} instance {name}")
    built(DATABASE)
    original = NETLIST.read_text()
    netlist = tmp_path / "umdril_block.v"
    netlist.write_text(edit(original))
    assert netlist.read_text() != original
    done = figures(DATABASE, netlist)
    assert done.returncode == 1
    errors = [line for line in done.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1
    assert errors[0].startswith(f"error: {label}: {name} (")


def test_figures_fail_on_garbled_netlist(tmp_path):
    print("giving figures.py a netlist with no instances")
    built(DATABASE)
    netlist = tmp_path / "umdril_block.v"
    netlist.write_text(NETLIST.read_text().replace("(", "[").replace(")", "]"))
    done = figures(DATABASE, netlist)
    assert done.returncode != 0
    assert "no instances" in done.stderr


def test_figures_fail_on_missing_database(tmp_path):
    print("giving figures.py a database that is not there")
    done = figures(tmp_path / "6_final.odb", NETLIST)
    assert done.returncode != 0
    assert "no database" in done.stderr


def test_mux2_replaces_every_th22(tmp_path):
    print("writing the mux2_1 netlist")
    output = tmp_path / "umdril_block.v"
    done = mux2(NETLIST, output)
    assert done.returncode == 0
    text = output.read_text()
    assert "generated" in text.splitlines()[0].lower()

    # Check every mux against the C-element it replaces
    before, after = instances(NETLIST.read_text()), instances(text)
    masters = [master for master, _ in after.values()]
    print(f"{masters.count('sg13g2_mux2_1')} sg13g2_mux2_1 and {masters.count('th22_x1')} th22_x1 in {len(masters)} instances")
    assert masters.count("sg13g2_mux2_1") == 15
    assert "th22_x1" not in masters
    assert set(after) == set(before)
    for name, (master, pins) in after.items():
        if before[name][0] != "th22_x1":
            assert (master, pins) == before[name]
            continue
        original = before[name][1]
        assert master == "sg13g2_mux2_1"
        assert pins["A0"] == pins["S"]
        assert pins == {"A0": original["A"], "S": original["A"], "A1": original["B"], "X": original["Y"]}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(", .B(buffered3)", ""), "join1 connects ['A', 'Y']"),
    (lambda text: text.replace(".B(buffered3)", ".A(buffered3)"), "join1 connects ['A', 'A', 'Y']"),
    (lambda text: re.sub(r"^\s*th22_x1 .*\n", "", text, flags=re.M), "has no th22_x1"),
], ids=["lacking-pin", "repeated-pin", "no-th22"])
def test_mux2_fails_and_writes_nothing(edit, message, tmp_path):
    print(f"expecting mux2.py to stop with '{message}'")
    original = NETLIST.read_text()
    netlist, output = tmp_path / "umdril_block.v", tmp_path / "mux2" / "umdril_block.v"
    netlist.write_text(edit(original))
    assert netlist.read_text() != original
    output.parent.mkdir()
    done = mux2(netlist, output)
    assert done.returncode != 0
    assert message in done.stderr
    assert list(output.parent.iterdir()) == []
