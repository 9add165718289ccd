"""Pin access of every row cell at every placement"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import UmdrilError, template

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"
SIGNAL_LAYERS = ("Metal2", "Metal5")

# Rows alternate N and FS; the placer may also mirror a cell about its vertical axis
ORIENTATIONS = {"N": ("N", "FN"), "FS": ("FS", "S")}

MAKE_TRACKS = re.compile(r"^make_tracks\s+(\w+)\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)\s+-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)\s*$")
MESSAGE = re.compile(r"^\[(INFO|WARNING|ERROR) ([A-Z]+-\d{4})\]\s*(.*)$")
NO_PATTERN = re.compile(r"^No valid pattern for unique instance (\S+), master is (\S+)\.$")
UNIQUE = re.compile(r"^Complete (\d+) unique inst patterns\.$")
COMPONENTS = re.compile(r"^Created (\d+) components and \d+ component-terminals\.$")
# Lines that DRT-0149, DRT-0150 and DRT-0167 print under themselves
DETAIL = re.compile(r"^\s*(Layer \S+|default via: \S+|[A-Z][A-Za-z ]*:\s+\S.*)$")
DETAILED = {"DRT-0149", "DRT-0150", "DRT-0167"}
STATISTIC = re.compile(r"^#(\w+(?: +\w+)?)\s*=\s*(\d+)$")

# The router skips the tech LEF's LEF58 enclosure rules of the cut layers; the kit's DRC of the routed block checks them
KNOWN_WARNINGS = {"DRT-0349": re.compile(r"^LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer \w+$")}
DONE = "pin access: done"
STOPPED = "pin access: stopped: "


def nm(text, where):
    try:
        value = float(text)
    except ValueError:
        raise UmdrilError(f"{where}: {text!r} is not a length in um") from None
    return round(value * 1000)


def read_macro(path):
    """Name, width in nm and signal pins of the one MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such LEF")
    text = path.read_text(errors="replace")
    names = re.findall(r"^\s*MACRO\s+(\S+)\s*$", text, re.M)
    if len(names) != 1:
        raise UmdrilError(f"{path}: expected one MACRO, found {len(names)}")
    name = names[0]
    if not re.search(rf"^\s*END\s+{re.escape(name)}\s*$", text, re.M):
        raise UmdrilError(f"{path}: MACRO {name} has no END {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise UmdrilError(f"{path}: MACRO {name} has no SIZE")
    width, height = nm(size.group(1), path), nm(size.group(2), path)
    if width <= 0 or width % template.SITE or height != template.HEIGHT:
        raise UmdrilError(f"{path}: {name} is {width / 1000:g} by {height / 1000:g} um, not whole sites of the "
                          f"{template.SITE / 1000:g} by {template.HEIGHT / 1000:g} um row")
    pins = []
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        if not use:
            raise UmdrilError(f"{path}: pin {pin} of {name} has no USE")
        if not re.search(r"^\s*RECT\s", body, re.M):
            raise UmdrilError(f"{path}: pin {pin} of {name} has no shape")
        if use.group(1) == "SIGNAL":
            pins.append(pin)
    if not pins:
        raise UmdrilError(f"{path}: {name} has no signal pin")
    return name, width, pins


def read_tracks(path):
    """{layer: (x offset, x pitch, y offset, y pitch)} in nm from the platform's make_tracks script."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no router track script")
    tracks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = MAKE_TRACKS.match(line.strip())
        if not found:
            raise UmdrilError(f"{path}:{number}: can't read {line.strip()!r}")
        tracks[found.group(1)] = tuple(nm(value, f"{path}:{number}") for value in found.groups()[1:])
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        if layer not in tracks:
            raise UmdrilError(f"{path}: no tracks for {layer}")
    return tracks


def placements(width, tracks, rows=None):
    """(instance, x, y, orientation) for every column offset of the site against the Metal2 tracks and every
    row offset against the horizontal tracks (or the first rows only), in each orientation that a row allows."""
    x_offset, m2_pitch = tracks["Metal2"][0], tracks["Metal2"][1]
    x_period = math.lcm(template.SITE, m2_pitch)
    y_period = math.lcm(template.HEIGHT, *(tracks[layer][3] for layer in ("Metal1", "Metal3")))

    # Keep instances whole periods apart, so that each sees its offset and nothing else
    period = math.lcm(x_period, tracks["Metal3"][1], tracks["Metal4"][1])
    stride = -(-(width + 10 * template.SITE + x_period) // period) * period
    found = []
    for row in range(rows or y_period // template.HEIGHT):
        for side, orientation in enumerate(ORIENTATIONS["N" if row % 2 == 0 else "FS"]):
            for column in range(x_period // template.SITE):
                x = x_offset + stride * (1 + column + side * (1 + x_period // template.SITE)) + column * template.SITE
                found.append((f"u_{row}_{orientation}_{column}", x, row * template.HEIGHT, orientation))
    die = (stride * (3 + 2 * (x_period // template.SITE)), (rows or y_period // template.HEIGHT) * template.HEIGHT)
    return found, die, x_period


def def_text(name, pins, placed, die):
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;"]
    for row in range(die[1] // template.HEIGHT):
        lines.append(f"ROW row_{row} CoreSite 0 {row * template.HEIGHT} {'N' if row % 2 == 0 else 'FS'} "
                     f"DO {die[0] // template.SITE} BY 1 STEP {template.SITE} 0 ;")
    lines.append(f"COMPONENTS {len(placed)} ;")
    lines += [f"- {instance} {name} + PLACED ( {x} {y} ) {orientation} ;" for instance, x, y, orientation in placed]
    lines.append("END COMPONENTS")
    lines.append(f"NETS {len(placed) * len(pins)} ;")
    lines += [f"- {instance}_{pin} ( {instance} {pin} ) + USE SIGNAL ;" for instance, *_ in placed for pin in pins]
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def script_text(kit_lef, cell_lef, def_path, tracks_path, threads=1):
    return "\n".join([
        f"read_lef {kit_lef / 'sg13g2_tech.lef'}",
        f"read_lef {kit_lef / 'sg13g2_stdcell.lef'}",
        f"read_lef {cell_lef}",
        f"read_def {def_path}",
        f"set_thread_count {threads}",
        f"source {tracks_path}",
        f"set_routing_layers -signal {SIGNAL_LAYERS[0]}-{SIGNAL_LAYERS[1]}",
        "if {[catch {pin_access -verbose 1} message]} {",
        f'    puts "{STOPPED}$message"',
        "} else {",
        f'    puts "{DONE}"',
        "}",
        "",
    ])


def read_log(text, placed):
    """Failing instances of a pin access run; anything the run did not finish or that can't be read is an error."""
    names = {instance for instance, *_ in placed}
    failed, unique, components, finished, stopped, statistics = set(), None, None, False, None, {}
    lines = text.splitlines()
    index, detail = 0, False
    while index < len(lines):
        line = lines[index].rstrip()
        index += 1
        if not line.strip():
            continue
        if detail and DETAIL.match(line):
            continue
        under_detail, detail = detail, False
        counted = STATISTIC.match(line)
        if counted:
            statistics[" ".join(counted.group(1).split())] = int(counted.group(2))
            detail = under_detail
            continue
        if line == DONE:
            finished = True
            continue
        if line.startswith(STOPPED):
            stopped = line[len(STOPPED):]
            continue
        found = MESSAGE.match(line)
        if not found:
            raise UmdrilError(f"pin access log: can't read {line!r}")
        level, code, message = found.groups()
        detail = code in DETAILED or (under_detail and code in KNOWN_WARNINGS)
        if code in KNOWN_WARNINGS and level == "WARNING":
            if not KNOWN_WARNINGS[code].match(message):
                raise UmdrilError(f"pin access log: can't read {line!r}")
        elif code == "DRT-0087":
            pattern = NO_PATTERN.match(message)
            if not pattern or pattern.group(1) not in names:
                raise UmdrilError(f"pin access log: can't read {line!r}")
            failed.add(pattern.group(1))
        elif code == "DRT-0085":
            listed = []
            while index < len(lines) and lines[index].strip() in names:
                listed.append(lines[index].strip())
                index += 1
            if not listed:
                following = lines[index].strip() if index < len(lines) else ""
                raise UmdrilError(f"pin access log: DRT-0085 names no placed instance ({following!r})")
            failed.update(listed)
        elif level != "INFO":
            raise UmdrilError(f"pin access log: unexpected {level.lower()} {code}: {message}")
        elif code == "DRT-0081":
            counted = UNIQUE.match(message)
            if not counted:
                raise UmdrilError(f"pin access log: can't read {line!r}")
            unique = int(counted.group(1))
        elif code == "ODB-0131":
            counted = COMPONENTS.match(message)
            if not counted:
                raise UmdrilError(f"pin access log: can't read {line!r}")
            components = int(counted.group(1))

    # The run must place every instance, treat each as its own pattern and end
    if components != len(placed):
        raise UmdrilError(f"pin access log: {components} components read, {len(placed)} placed")
    if unique != len(placed):
        raise UmdrilError(f"pin access log: {unique} unique instance patterns for {len(placed)} placements, "
                          "so some placements were not judged on their own")
    if stopped is None and statistics.get("scanned instances") != len(placed):
        raise UmdrilError(f"pin access log: {statistics.get('scanned instances')} instances scanned, {len(placed)} placed")
    if statistics.get("stdCellPinNoAp", 0):
        raise UmdrilError(f"pin access log: {statistics['stdCellPinNoAp']} pins have no access point at all")
    if stopped is not None and not (failed and "DRT-0085" in stopped):
        raise UmdrilError(f"pin access stopped: {stopped}")
    if stopped is None and not finished:
        raise UmdrilError("pin access log: the run did not finish")
    if stopped is None and failed:
        raise UmdrilError("pin access log: instances failed but the run did not stop")
    return failed


def check_cell(lef_path, run_folder, tracks_path, kit_lef, threads=1, rows=None):
    """Place a cell at every offset and return (name, placements, failing instances)."""
    name, width, pins = read_macro(lef_path)
    tracks = read_tracks(tracks_path)
    placed, die, _ = placements(width, tracks, rows)
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    def_path = run_folder / f"{name}.def"
    def_path.write_text(def_text(name, pins, placed, die))
    script = run_folder / "pin_access.tcl"
    script.write_text(script_text(Path(kit_lef), Path(lef_path).resolve(), def_path.resolve(), Path(tracks_path).resolve(), threads))
    if shutil.which("openroad") is None:
        raise UmdrilError("openroad is not on PATH")
    run = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(script.resolve())], cwd=run_folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_folder / "openroad.log").write_text(run.stdout)
    if run.returncode:
        raise UmdrilError(f"{name}: openroad exited {run.returncode} (see {run_folder / 'openroad.log'})")
    return name, placed, read_log(run.stdout, placed)


def summary(name, placed, failed, tracks):
    """Lines of a table: each orientation's column offsets, and the rows that failed at each."""
    m2_offset, m2_pitch = tracks["Metal2"][0], tracks["Metal2"][1]
    lines = []
    for orientation in ("N", "FN", "FS", "S"):
        by_offset = {}
        for instance, x, _, placed_orientation in placed:
            if placed_orientation == orientation:
                counts = by_offset.setdefault((x - m2_offset) % m2_pitch, [0, 0])
                counts[0] += 1
                counts[1] += instance in failed
        text = "  ".join(f"{offset / 1000:.2f}:{'pass' if bad == 0 else f'FAIL {bad}/{total}'}"
                         for offset, (total, bad) in sorted(by_offset.items()))
        lines.append(f"{name:12} {orientation:3} {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umdril.pin_access",
                                     description="Run OpenROAD's pin access on each cell, placed alone at every offset of the site "
                                                 "against the router's tracks, in every orientation.")
    parser.add_argument("lefs", nargs="+", help="one LEF abstract of a row cell each")
    parser.add_argument("--out", default="build/pin_access", help="run folders and the report")
    parser.add_argument("--threads", type=int, default=len(os.sched_getaffinity(0)), help="router threads (default: every core)")
    arguments = parser.parse_args(argv)

    try:
        flow = os.environ.get("FLOW_HOME")
        if not flow:
            raise UmdrilError("FLOW_HOME is not set, so the router's tracks can't be read")
        root = os.environ.get("PDK_ROOT")
        if not root or not (Path(root) / KIT_LEF).is_dir():
            raise UmdrilError(f"PDK_ROOT ({root or 'unset'}) has no {KIT_LEF}")
        tracks_path = Path(flow) / TRACKS
        tracks = read_tracks(tracks_path)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        report = out / "report.txt"
        report.unlink(missing_ok=True)

        # Run one cell at a time in its own folder, on every thread
        lefs = [Path(path) for path in arguments.lefs]
        for path in lefs:
            read_macro(path)
        results = []
        for path in lefs:
            print(f"pin access: placing {path.stem} at every offset")
            results.append(check_cell(path, out / path.stem, tracks_path, Path(root) / KIT_LEF, max(1, arguments.threads)))
    except UmdrilError as error:
        print(f"pin access: error: {error}", file=sys.stderr)
        return 1

    # Report every cell, offset and orientation
    rows = len({y for _, _, y, _ in results[0][1]})
    lines = [f"Pin access at every column offset (um past a Metal2 track) and orientation, each over {rows // 2} rows"]
    failures = 0
    for name, placed, failed in results:
        lines += summary(name, placed, failed, tracks)
        failures += len(failed)
        print(f"pin access: {name}: {len(placed) - len(failed)} of {len(placed)} placements pass")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    report.write_text(text)
    if failures:
        print(f"pin access: error: {failures} placements have no valid access pattern", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
