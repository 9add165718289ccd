# Routed block figures

import argparse
import collections
import os
import re
import sys

import odb

FILL = re.compile(r"sg13g2_fill_\d+$")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}


def written_instances(path):
    """Instance names and masters of a structural Verilog netlist."""
    text = re.sub(r"//.*", "", open(path).read())
    found = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.M)
    return {name: master for master, name in found if master not in KEYWORDS}


def wiring(block, units):
    """Centre-line length of every signal net's routed segments in um, and its via count, by layer."""
    decoder = odb.dbWireDecoder
    lengths, vias = collections.Counter(), collections.Counter()
    for net in block.getNets():
        wire = net.getWire()
        if net.isSpecial() or wire is None:
            continue
        reader = decoder()
        reader.begin(wire)
        previous = None
        while (step := reader.next()) != decoder.END_DECODE:
            if step in (decoder.PATH, decoder.JUNCTION, decoder.SHORT, decoder.VWIRE):
                previous = None
            elif step in (decoder.POINT, decoder.POINT_EXT):
                point = reader.getPoint() if step == decoder.POINT else reader.getPoint_ext()
                if previous is not None:
                    run = abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                    lengths[reader.getLayer().getName()] += run / units
                previous = point
            elif step in (decoder.TECH_VIA, decoder.VIA):
                via = reader.getTechVia() if step == decoder.TECH_VIA else reader.getVia()
                vias[via.getBottomLayer().getUpperLayer().getName()] += 1
    return lengths, vias


def main():
    parser = argparse.ArgumentParser(description="Print the figures of a routed block and check its instances.")
    parser.add_argument("odb", help="the routed database")
    parser.add_argument("--netlist", help="the netlist that was placed; every other instance must be a fill cell")
    args = parser.parse_args()

    # Read the database
    # Check the file first, because read_db aborts OpenROAD on a missing one.
    if not os.path.isfile(args.odb):
        sys.exit(f"error: no database {args.odb}")
    database = odb.dbDatabase.create()
    odb.read_db(database, args.odb)
    block = database.getChip().getBlock()
    units = database.getTech().getDbUnitsPerMicron()
    print(f"block {block.getName()}")

    # Count cells by master
    placed = {inst.getName(): inst.getMaster() for inst in block.getInsts()}
    masters = collections.Counter(master.getName() for master in placed.values())
    print("cells by master:")
    for name, count in sorted(masters.items()):
        print(f"  {name:20} {count:5d}")
    print(f"  {'total':20} {len(placed):5d}")

    # Measure areas and utilisation
    die, core = block.getDieArea(), block.getCoreArea()
    logic = sum(master.getWidth() * master.getHeight() for master in placed.values() if not FILL.match(master.getName()))
    fill = sum(master.getWidth() * master.getHeight() for master in placed.values() if FILL.match(master.getName()))
    square = units * units
    print(f"die: {die.dx() / units:.2f} x {die.dy() / units:.2f} um, {die.dx() * die.dy() / square:.1f} um2")
    print(f"core: {core.dx() / units:.2f} x {core.dy() / units:.2f} um, {core.dx() * core.dy() / square:.1f} um2")
    print(f"cell area without fill: {logic / square:.1f} um2, utilisation {100 * logic / (core.dx() * core.dy()):.1f}%")
    print(f"fill area: {fill / square:.1f} um2, rows filled to {100 * (logic + fill) / (core.dx() * core.dy()):.1f}%")

    # Sum the signal wiring by layer
    lengths, vias = wiring(block, units)
    layers = list(database.getTech().getLayers())
    print("signal wire length by layer (um):")
    for layer in layers:
        if layer.getType() == "ROUTING":
            print(f"  {layer.getName():10} {lengths[layer.getName()]:9.1f}")
    print(f"  {'total':10} {sum(lengths.values()):9.1f}")
    print("signal vias by cut layer:")
    for layer in layers:
        if layer.getType() == "CUT" and vias[layer.getName()]:
            print(f"  {layer.getName():10} {vias[layer.getName()]:5d}")

    # Check the instances against the netlist
    if args.netlist:
        written = written_instances(args.netlist)
        if not written:
            sys.exit(f"error: no instances in {args.netlist}")
        kept = {name: master.getName() for name, master in placed.items() if not FILL.match(master.getName())}
        added = sorted(set(kept) - set(written))
        lost = sorted(set(written) - set(kept))
        swapped = sorted(name for name in set(kept) & set(written) if kept[name] != written[name])
        for label, names in (("added", added), ("missing", lost), ("changed master", swapped)):
            for name in names:
                print(f"error: {label}: {name} ({kept.get(name)} against {written.get(name)} in {args.netlist})", file=sys.stderr)
        if added or lost or swapped:
            sys.exit(1)
        print(f"instances: all {len(written)} of {args.netlist} as written, plus {len(placed) - len(kept)} fill cells")


main()
