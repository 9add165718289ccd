"""Cell layout generator"""

import dataclasses
import re
from collections import defaultdict

import klayout.db as db

from . import UmdrilError, template
from .cell import SUPPLIES

T = template
POINT = re.compile(r"^([rc])(\d+)([<>]?)\.(\w+)$")
PAD_HALF = 150  # gate pad: contact plus Cnt.d on every side


@dataclasses.dataclass
class Shape:
    layer: str
    net: str
    box: tuple  # x0, y0, x1, y1 in nm
    owner: str = ""  # diffusion segment, for rules that don't apply inside one

    def moved(self, dx):
        x0, y0, x1, y1 = self.box
        return Shape(self.layer, self.net, (x0 + dx, y0, x1 + dx, y1), self.owner)


@dataclasses.dataclass
class Drawn:
    """A cell's geometry, with a net on every conducting shape."""
    name: str
    width: int
    shapes: list
    pins: dict  # port -> Metal1 boxes
    columns: list  # x of each gate column's left edge
    series_gaps: list  # poly spaces inside series stacks


def spacing_rules(rules):
    """(layer, layer) -> (space in nm, checked within one segment)."""
    contact_space = rules.nm("Cnt.b")
    rules_table = {
        ("GatPoly", "GatPoly"): (rules.nm("Gat.b"), True),
        ("Cont.act", "GatPoly"): (rules.nm("Cnt.f"), True),
        ("Cont.keep", "GatPoly"): (rules.nm("Cnt.f"), True),
        ("Cont.poly", "Activ"): (rules.nm("Cnt.e"), True),
        ("Metal1", "Metal1"): (rules.nm("M1.b"), True),
        ("Metal2", "Metal2"): (rules.nm("M2.b"), True),
        ("Via1", "Via1"): (rules.nm("V1.b"), True),
        ("Activ", "Activ"): (rules.nm("Act.b"), False),
        ("GatPoly", "Activ"): (rules.nm("Gat.d"), False),
    }
    for first in ("Cont.act", "Cont.poly"):
        for second in ("Cont.act", "Cont.poly"):
            rules_table[first, second] = (contact_space, True)
    return rules_table


def edge_margins(rules):
    """Half of each layer's space, so that abutted cells keep the full space."""
    half = lambda rule: -(-rules.nm(rule) // 2)
    # pSD stops a fixed overhang past the cell edge, so PMOS diffusion keeps pSD.c inside it
    activ = max(half("Act.b"), rules.nm("pSD.c") - T.IMPLANT_OVERHANG)
    return {"Activ": activ, "GatPoly": half("Gat.b"), "Metal1": half("M1.b"), "Metal2": half("M2.b"),
            "Via1": half("V1.b"), "Cont.act": half("Cnt.b"), "Cont.poly": half("Cnt.b")}


class Compactor:
    """Places items left to right, each as far left as the spacing rules allow."""

    def __init__(self, rules):
        self.rules = spacing_rules(rules)
        self.margins = edge_margins(rules)
        self.placed = []

    def least_offset(self, shapes, floor=None):
        offset = floor if floor is not None else -10**9
        for shape in shapes:
            if shape.layer in self.margins:
                offset = max(offset, self.margins[shape.layer] - shape.box[0])
            for other in self.placed:
                rule = self.rules.get((other.layer, shape.layer)) or self.rules.get((shape.layer, other.layer))
                if not rule:
                    continue
                space, inside_segment = rule
                if not inside_segment and shape.owner and other.owner == shape.owner:
                    continue
                gap_y = max(other.box[1] - shape.box[3], shape.box[1] - other.box[3])
                if gap_y >= space:
                    continue
                offset = max(offset, other.box[2] + space - shape.box[0])
        return offset

    def place(self, shapes, floor=None, align=None):
        offset = self.least_offset(shapes, floor)

        # Move the item until a multiple of the pitch lies strictly inside (low, high)
        if align is not None:
            low, high, pitch = align
            while (offset + high - 1) // pitch * pitch <= offset + low:
                offset += 5
        placed = [shape.moved(offset) for shape in shapes]
        self.placed.extend(placed)
        return offset


def split_segments(cell):
    segments, current = [], []
    for entry in cell.columns:
        if entry == "|":
            segments.append(current)
            current = []
        else:
            current.append(entry)
    segments.append(current)
    if any(not segment for segment in segments):
        raise UmdrilError(f"{cell.name}: empty diffusion segment in COLUMNS")
    return segments


def region_nets(cell, devices):
    """Nets of the diffusion regions along one row of a segment: the one way of turning each device
    that chains them all, trying both ways of the first."""
    if len(devices) == 1:
        return [devices[0].source, devices[0].drain]
    first = devices[0]
    for left in (first.source, first.drain):
        nets = [left, first.drain if left == first.source else first.source]
        for device in devices[1:]:
            if nets[-1] not in (device.source, device.drain):
                break
            nets.append(device.drain if nets[-1] == device.source else device.source)
        else:
            return nets
    raise UmdrilError(f"{cell.name}: the devices {', '.join(device.name for device in devices)} don't chain in one diffusion")


def items_of(cell, fingers):
    """Regions and gate columns in drawing order, each with its nets and neighbours."""
    by_name = {finger.device: finger for finger in fingers}
    segments = split_segments(cell)
    used = [name for segment in segments for pair in segment for name in pair]
    if sorted(used) != sorted(by_name):
        raise UmdrilError(f"{cell.name}: COLUMNS must place every drawn transistor once, got {sorted(set(by_name) ^ set(used))} wrong")

    regions, columns, order = [], [], []
    for segment_index, segment in enumerate(segments):
        n_row = [by_name[pair[0]] for pair in segment]
        p_row = [by_name[pair[1]] for pair in segment]
        for n_finger, p_finger in zip(n_row, p_row):
            if n_finger.kind != "n" or p_finger.kind != "p":
                raise UmdrilError(f"{cell.name}: column {n_finger.device}, {p_finger.device} needs an NMOS over a PMOS")
            if n_finger.length != p_finger.length:
                raise UmdrilError(f"{cell.name}: column {n_finger.device}, {p_finger.device} has two gate lengths")
        n_nets, p_nets = region_nets(cell, n_row), region_nets(cell, p_row)
        for position in range(len(segment) + 1):
            left = position - 1 if position > 0 else None
            right = position if position < len(segment) else None
            region = {"index": len(regions), "segment": segment_index, "position": position,
                      "n": n_nets[position], "p": p_nets[position],
                      "n_heights": [n_row[i].width for i in (left, right) if i is not None],
                      "p_heights": [p_row[i].width for i in (left, right) if i is not None],
                      "end": left is None or right is None}
            regions.append(region)
            order.append(("r", region["index"]))
            if right is not None:
                column = {"index": len(columns), "segment": segment_index, "position": right,
                          "n": n_row[right], "p": p_row[right], "length": n_row[right].length,
                          "halves": gate_halves(n_row[right].gate, p_row[right].gate)}
                columns.append(column)
                order.append(("c", column["index"]))
    return segments, regions, columns, with_jumpers(cell, regions, order)


def jumper_places(cell, regions):
    """{region index: gate tracks} of the description's poly jumpers."""
    places = defaultdict(set)
    for entry in cell.jumpers:
        found = re.fullmatch(r"r(\d+)", str(entry[0])) if isinstance(entry, tuple) and len(entry) == 2 else None
        if not found or entry[1] not in T.GATE_TRACKS or int(found.group(1)) >= len(regions):
            raise UmdrilError(f"{cell.name}: a jumper is written (region, gate track), as ('r5', 'G2'), got {entry!r}")
        places[int(found.group(1))].add(entry[1])
    return places


def with_jumpers(cell, regions, order):
    """The drawing order with the two ends of each jumper, r5< and r5>, on either side of its region."""
    places = jumper_places(cell, regions)
    extended = []
    for item in order:
        if item[0] == "r" and item[1] in places:
            extended += [("r<", item[1]), item, ("r>", item[1])]
        else:
            extended.append(item)
    return extended


def gate_halves(n_gate, p_gate):
    """{half: (net, gate tracks its contact may take)}: one poly for a column on one net, else a split column
    whose NMOS gate takes its contact on G1 and whose PMOS gate takes it on G2."""
    if n_gate == p_gate:
        return {"both": (n_gate, T.GATE_TRACKS)}
    return {"n": (n_gate, ("G1",)), "p": (p_gate, ("G2",))}


def half_on(column, track):
    """The half of a column whose poly reaches a gate track."""
    for half, (_, tracks) in column["halves"].items():
        if track in tracks:
            return half
    return None


def name_of(item):
    kind = item[0]
    return f"{kind[0]}{item[1]}{kind[1:]}"


def parse_wires(cell, regions, columns, order):
    """Check the description's wiring and turn it into points, vertical and horizontal runs, before any drawing."""
    sequence = {item: index for index, item in enumerate(order)}
    track_order = sorted(T.TRACKS, key=T.TRACKS.get)
    sides, metal, points_at, vertical, horizontal, metal2 = {}, {}, {}, [], [], []

    def parse(text, net):
        match = POINT.match(str(text))
        if not match:
            raise UmdrilError(f"{cell.name}: wire point {text!r} of {net} is not written like r3.T2 or c4>.G1")
        kind, index, side, track = match.group(1), int(match.group(2)), match.group(3), match.group(4)
        if index >= (len(regions) if kind == "r" else len(columns)):
            raise UmdrilError(f"{cell.name}: wire point {text} of {net} names no {'region' if kind == 'r' else 'column'} {kind}{index}")
        if side and kind == "r":
            if (kind + side, index) not in sequence:
                raise UmdrilError(f"{cell.name}: wire point {text} of {net} puts a side on a region with no jumper; "
                                  "only a column's gate contact and a jumper's ends have one")
            return (kind + side, index), track
        if kind == "c" and side:
            known = sides.setdefault(index, side)
            if known != side:
                raise UmdrilError(f"{cell.name}: column c{index} is given two sides ({known} and {side})")
        if track in T.RAILS:
            if net != track:
                raise UmdrilError(f"{cell.name}: wire point {text} of {net} ends on the {track} rail")
        elif track not in T.TRACKS:
            raise UmdrilError(f"{cell.name}: wire point {text} of {net} names no track ({', '.join(track_order)} or a rail)")
        return (kind, index), track

    def span(first, second):
        """Tracks from one to the other, in order of height, with a rail as an end."""
        ys = [T.RAILS.get(track, T.TRACKS.get(track)) for track in (first, second)]
        low, high = min(ys), max(ys)
        return [track for track in track_order if low <= T.TRACKS[track] <= high], (low, high)

    def occupy(item, track, net, what):
        other = metal.setdefault((item, track), net)
        if other != net:
            raise UmdrilError(f"{cell.name}: {what} of {net} meets {other} on {track} at {name_of(item)}")

    for net, paths in cell.wires.items():
        if not isinstance(paths, list):
            raise UmdrilError(f"{cell.name}: WIRES of {net} must be a list of paths")
        for path in paths:
            layer = "Metal1"
            if isinstance(path, tuple) and len(path) == 2 and path[0] in ("Metal1", "Metal2"):
                layer, path = path
            if not isinstance(path, list) or len(path) < 2:
                raise UmdrilError(f"{cell.name}: a path of {net} needs at least two points, got {path!r}")
            points = [parse(text, net) for text in path]
            for (item_a, track_a), (item_b, track_b), text_a, text_b in zip(points, points[1:], path, path[1:]):
                if item_a == item_b and track_a != track_b:
                    tracks, ys = span(track_a, track_b)
                    if layer == "Metal2":
                        if track_a in T.RAILS or track_b in T.RAILS:
                            raise UmdrilError(f"{cell.name}: Metal2 of {net} can't reach a rail")
                        metal2.append((net, item_a, ys))
                        for track in (track_a, track_b):
                            occupy(item_a, track, net, f"the via at {name_of(item_a)}.{track}")
                        continue
                    vertical.append((net, item_a, ys))
                    for track in tracks:
                        occupy(item_a, track, net, f"the run from {text_a} to {text_b}")
                elif track_a == track_b and item_a != item_b:
                    if layer == "Metal2":
                        raise UmdrilError(f"{cell.name}: Metal2 of {net} runs horizontally from {text_a} to {text_b}; "
                                          "Metal2 may only run vertically, on the kit's Metal2 tracks")
                    if track_a in T.RAILS:
                        raise UmdrilError(f"{cell.name}: {net} runs along the {track_a} rail from {text_a} to {text_b}")
                    low, high = sorted((sequence[item_a], sequence[item_b]))
                    horizontal.append((net, track_a, order[low], order[high], order[low:high + 1]))
                    for item in order[low:high + 1]:
                        occupy(item, track_a, net, f"the run from {text_a} to {text_b}")
                else:
                    raise UmdrilError(f"{cell.name}: {net} goes from {text_a} to {text_b}, which share neither an item nor a track")
            if layer == "Metal1":
                for item, track in points:
                    if track in T.TRACKS:
                        occupy(item, track, net, f"the point {name_of(item)}.{track}")
                        points_at[item, track] = net
    return {"sides": sides, "metal": metal, "points": points_at, "vertical": vertical, "horizontal": horizontal, "metal2": metal2}


def contact_tracks(kind, heights, tracks, rules):
    """Tracks of a row that a region's contacts fit on, and which of them sit beside a narrower gate."""
    tall, short = max(heights), min(heights)
    enclosure, half = rules.nm("Cnt.c"), rules.nm("Cnt.a") // 2
    fits, steps = [], set()
    for track in tracks:
        y = T.TRACKS[track]
        # Distance of the contact's far edge from the gap edge of the row
        depth = (T.NMOS_TOP - (y - half)) if kind == "n" else ((y + half) - T.PMOS_BOTTOM)
        near = (T.NMOS_TOP - (y + half)) if kind == "n" else ((y - half) - T.PMOS_BOTTOM)
        if near < enclosure or depth > tall - enclosure:
            continue
        fits.append(track)
        if depth > short - enclosure:
            steps.add(track)
    return fits, steps


def plan_contacts(cell, regions, columns, wiring, fingers, rules):
    """Contacts of every region and gate column, and a check that every net is joined."""
    reach = defaultdict(int)
    for region in regions:
        reach[region["n"]] += 1
        reach[region["p"]] += 1
    for finger in fingers:
        reach[finger.gate] += 2

    def needs_contact(net):
        return net in cell.ports or reach[net] > 1

    metal = wiring["metal"]
    region_contacts = {}
    for region in regions:
        item = ("r", region["index"])
        found = []
        for kind, tracks in (("n", T.N_TRACKS), ("p", T.P_TRACKS)):
            net = region[kind]
            fits, steps = contact_tracks(kind, region[f"{kind}_heights"], tracks, rules)
            mine = [track for track in fits if metal.get((item, track)) == net]
            found += [(kind, track, track in steps) for track in mine]
            if needs_contact(net) and not mine:
                raise UmdrilError(f"{cell.name}: region r{region['index']} ({net}, {'NMOS' if kind == 'n' else 'PMOS'} row) has no contact; "
                                  f"put {net} on one of {', '.join(fits) or 'no track: the region is too short'} there")
        region_contacts[region["index"]] = found

    gate_contacts = {}
    for column in columns:
        item = ("c", column["index"])
        found = []
        for half, (net, tracks) in column["halves"].items():
            found += [(half, track) for track in tracks if metal.get((item, track)) == net]
        gate_contacts[column["index"]] = found

    # Join everything through metal, contacts, bars and rails
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    track_order = sorted(T.TRACKS, key=T.TRACKS.get)
    for net, item, (low, high) in wiring["vertical"]:
        cells = [("m", item, track) for track in track_order if low <= T.TRACKS[track] <= high]
        for first, second in zip(cells, cells[1:]):
            join(first, second)
        for rail, y in T.RAILS.items():
            if y in (low, high):
                join(cells[0] if y == low else cells[-1], ("rail", rail))
    for net, track, _, _, items in wiring["horizontal"]:
        for first, second in zip(items, items[1:]):
            join(("m", first, track), ("m", second, track))
    heights = {y: track for track, y in T.TRACKS.items()}
    for net, item, (low, high) in wiring["metal2"]:
        join(("m", item, heights[low]), ("m", item, heights[high]))
    for region in regions:
        for kind, track, _ in region_contacts[region["index"]]:
            join(("region", region["index"], kind), ("m", ("r", region["index"]), track))
    for column in columns:
        for half, track in gate_contacts[column["index"]]:
            join(("column", column["index"], half), ("m", ("c", column["index"]), track))

    # A jumper's poly joins the metal at its two ends
    jumpers = {}
    for index, tracks in jumper_places(cell, regions).items():
        for track in sorted(tracks):
            left, right = metal.get((("r<", index), track)), metal.get((("r>", index), track))
            if left is None or left != right:
                raise UmdrilError(f"{cell.name}: the jumper at r{index}.{track} needs one net's metal at both ends, "
                                  f"r{index}<.{track} and r{index}>.{track}")
            join(("m", ("r<", index), track), ("m", ("r>", index), track))
            jumpers[index, track] = left

    bars = []
    for bar in cell.bars:
        if not (isinstance(bar, tuple) and len(bar) == 3):
            raise UmdrilError(f"{cell.name}: a bar is written (first column, second column, gate track), got {bar!r}")
        first, second, track = bar
        match_a, match_b = re.fullmatch(r"c(\d+)", str(first)), re.fullmatch(r"c(\d+)", str(second))
        if not (match_a and match_b) or track not in T.GATE_TRACKS:
            raise UmdrilError(f"{cell.name}: bar {bar!r} must join two columns on a gate track ({', '.join(T.GATE_TRACKS)})")
        a, b = int(match_a.group(1)), int(match_b.group(1))
        if b != a + 1 or b >= len(columns) or columns[a]["segment"] != columns[b]["segment"]:
            raise UmdrilError(f"{cell.name}: bar {first} to {second} must join neighbouring columns of one segment")
        half_a, half_b = half_on(columns[a], track), half_on(columns[b], track)
        net_a, net_b = columns[a]["halves"][half_a][0], columns[b]["halves"][half_b][0]
        if net_a != net_b:
            raise UmdrilError(f"{cell.name}: bar {first} to {second} on {track} joins {net_a} to {net_b}")
        join(("column", a, half_a), ("column", b, half_b))
        bars.append((a, b, track, net_a))

    # Every terminal of a net in one piece
    terminals = defaultdict(list)
    for region in regions:
        for kind in ("n", "p"):
            if needs_contact(region[kind]):
                terminals[region[kind]].append((("region", region["index"], kind), f"r{region['index']}"))
    for column in columns:
        for half, (net, _) in column["halves"].items():
            terminals[net].append((("column", column["index"], half), f"c{column['index']}"))
    for net in SUPPLIES.values():
        if net in terminals:
            terminals[net].append((("rail", net), f"the {net} rail"))
    for (item, track), net in sorted(metal.items()):
        if net in terminals:
            terminals[net].append((("m", item, track), f"its metal at {name_of(item)}.{track}"))
    for net, nodes in terminals.items():
        groups = defaultdict(list)
        for node, label in nodes:
            groups[find(node)].append(label)
        if len(groups) > 1:
            parts = sorted((sorted(set(labels)) for labels in groups.values()), key=len)
            raise UmdrilError(f"{cell.name}: {net} is not joined: {', '.join(parts[0])} apart from {', '.join(parts[-1])}")
    for port in cell.ports:
        if port not in terminals:
            raise UmdrilError(f"{cell.name}: port {port} reaches no device")
    return region_contacts, gate_contacts, bars, jumpers


def draw(cell, fingers, rules):
    """Turn a cell's transistor list, placement and wiring into net-tagged shapes."""
    template.check_rows(rules)
    segments, regions, columns, order = items_of(cell, fingers)
    wiring = parse_wires(cell, regions, columns, order)
    region_contacts, gate_contacts, bars, jumpers = plan_contacts(cell, regions, columns, wiring, fingers, rules)

    cont, cont_act, m1_end = rules.nm("Cnt.a"), rules.nm("Cnt.c"), rules.nm("M1.c1")
    endcap, poly_space = rules.nm("Gat.c"), rules.nm("Gat.b")
    via, via_side, via_end = rules.nm("V1.a"), rules.nm("V1.c"), rules.nm("V1.c1")
    m2_width, m2_side, m2_end = rules.nm("M2.a"), rules.nm("M2.c"), rules.nm("M2.c1")
    half, pad_half = cont // 2, cont // 2 + m1_end

    # A jumper's ends stand M1.b off a run through the middle of its region
    jump = half + rules.nm("M1.b") + pad_half
    m2_half = max(m2_width // 2, via // 2 + m2_side)

    # Metal of one item: pads on tracks, runs between them, and any Metal2 with its vias
    def item_metal(item, x):
        shapes = []
        for (other, track), net in wiring["points"].items():
            if other == item:
                y = T.TRACKS[track]
                shapes.append(Shape("Metal1", net, (x - half, y - half, x + half, y + half)))
        for net, other, (low, high) in wiring["vertical"]:
            if other == item:
                bottom = low if low in T.RAILS.values() else low - half
                top = high if high in T.RAILS.values() else high + half
                shapes.append(Shape("Metal1", net, (x - half, bottom, x + half, top)))
        for net, other, (low, high) in wiring["metal2"]:
            if other == item:
                shapes.append(Shape("Metal2", net, (x - m2_half, low - via // 2 - m2_end, x + m2_half, high + via // 2 + m2_end)))
                for y in (low, high):
                    shapes.append(Shape("Via1", net, (x - via // 2, y - via // 2, x + via // 2, y + via // 2)))
                    shapes.append(Shape("Metal1", net, (x - via // 2 - via_end, y - via // 2 - via_side, x + via // 2 + via_end, y + via // 2 + via_side)))
        return shapes

    # Centre Metal2 on a kit track
    def alignment(item, x):
        if any(other == item for _, other, _ in wiring["metal2"]):
            return (x - 1, x + 1, T.METAL2_PITCH)
        return None

    compactor = Compactor(rules)
    region_x, column_x, pad_x, series_gaps = {}, {}, {}, []
    placed_by_item = {}
    previous_gate = None  # (x, length) of the last column placed in the segment
    segment_now = None

    for kind, index in order:
        if kind in ("r<", "r>"):
            continue
        if kind == "r":
            region = regions[index]
            if region["segment"] != segment_now:
                segment_now, previous_gate = region["segment"], None
            owner = f"segment{region['segment']}"
            shapes = []
            for row, track, step in region_contacts[index]:
                y = T.TRACKS[track]
                shapes.append(Shape("Cont.act", region[row], (-half, y - half, half, y + half)))

                # A contact below a narrower neighbour's diffusion keeps Cnt.c inside the step, which stands Gat.d off that gate
                if step:
                    heights = region[f"{row}_heights"]
                    extra = rules.nm("Cnt.c") + rules.nm("Gat.d") - rules.nm("Cnt.f")
                    left, right = (extra, 0) if heights[0] < heights[-1] else (0, extra)
                    shapes.append(Shape("Cont.keep", region[row], (-half - left, y - half, half + right, y + half)))
                shapes.append(Shape("Metal1", region[row], (-pad_half, y - half, pad_half, y + half)))
            shapes += item_metal(("r", index), 0)

            # Poly jumpers under the region's own run, with a contact at each end
            ends = [track for (at, track) in jumpers if at == index]
            for track in ends:
                net, y = jumpers[index, track], T.TRACKS[track]
                shapes.append(Shape("GatPoly", net, (-jump - PAD_HALF, y - PAD_HALF, jump + PAD_HALF, y + PAD_HALF)))
                for x in (-jump, jump):
                    shapes.append(Shape("Cont.poly", net, (x - half, y - half, x + half, y + half)))
                    shapes.append(Shape("Metal1", net, (x - pad_half, y - half, x + pad_half, y + half)))
            if ends:
                shapes += item_metal(("r<", index), -jump) + item_metal(("r>", index), jump)
            if region["end"]:
                reach = (-half - cont_act, half + cont_act)
                shapes.append(Shape("Activ", "", (reach[0], T.NMOS_TOP - max(region["n_heights"]), reach[1], T.NMOS_TOP), owner))
                shapes.append(Shape("Activ", "", (reach[0], T.PMOS_BOTTOM, reach[1], T.PMOS_BOTTOM + max(region["p_heights"])), owner))
            if not shapes:
                region_x[index] = None
                continue
            floor = previous_gate[0] + previous_gate[1] if previous_gate else None
            count = len(compactor.placed)
            region_x[index] = compactor.place(shapes, floor, alignment(("r", index), 0))
            placed_by_item[kind, index] = compactor.placed[count:]
            continue

        # Gate column: poly, pads, contacts and metal
        column = columns[index]
        owner = f"segment{column['segment']}"
        length, n_finger, p_finger = column["length"], column["n"], column["p"]
        bottom = T.NMOS_TOP - n_finger.width - endcap
        top = T.PMOS_BOTTOM + p_finger.width + endcap
        if bottom < T.TAP_HALF + rules.nm("Gat.d") or top > T.HEIGHT - T.TAP_HALF - rules.nm("Gat.d"):
            raise UmdrilError(f"{cell.name}: gate c{index} doesn't fit between the taps")
        side = wiring["sides"].get(index, "")
        centre = {">": PAD_HALF, "<": length - PAD_HALF}.get(side, length // 2) if length < 2 * PAD_HALF else length // 2
        centre = centre // 5 * 5
        halves = column["halves"]
        if "both" in halves:
            shapes = [Shape("GatPoly", halves["both"][0], (0, bottom, length, top), owner)]
        else:
            # A split column: the poly is cut between the gate tracks, which keeps Gat.b between the two pads
            shapes = [Shape("GatPoly", halves["n"][0], (0, bottom, length, T.TRACKS["G1"] + PAD_HALF), owner),
                      Shape("GatPoly", halves["p"][0], (0, T.TRACKS["G2"] - PAD_HALF, length, top), owner)]
        for part, track in gate_contacts[index]:
            net = halves[part][0]
            y = T.TRACKS[track]
            shapes.append(Shape("GatPoly", net, (centre - PAD_HALF, y - PAD_HALF, centre + PAD_HALF, y + PAD_HALF), owner))
            shapes.append(Shape("Cont.poly", net, (centre - half, y - half, centre + half, y + half)))
            shapes.append(Shape("Metal1", net, (centre - pad_half, y - half, centre + pad_half, y + half)))
        shapes += item_metal(("c", index), centre)
        floor = None
        before = regions[column_region_left(regions, column)]
        if previous_gate and region_x.get(before["index"]) is None:
            floor = previous_gate[0] + previous_gate[1] + poly_space
        count = len(compactor.placed)
        offset = compactor.place(shapes, floor, alignment(("c", index), centre))
        placed_by_item["c", index] = compactor.placed[count:]
        if previous_gate and region_x.get(before["index"]) is None:
            series_gaps.append(offset - previous_gate[0] - previous_gate[1])
        column_x[index] = offset
        pad_x[index] = offset + centre
        previous_gate = (offset, length)

    # Width: the farthest shape plus its half space, in whole sites
    margins = edge_margins(rules)
    if cell.mirror:
        width = mirror_left_half(cell, order, columns, placed_by_item, compactor, region_x, column_x, pad_x, margins)
    else:
        reach_right = max(shape.box[2] + margins.get(shape.layer, 0) for shape in compactor.placed)
        width = -(-reach_right // T.SITE) * T.SITE
    template.check_width(width)

    shapes = [shape for shape in compactor.placed if shape.layer not in ("Activ", "Cont.keep")]

    # Horizontal runs between items
    def metal_x(item):
        if item[0] in ("r<", "r>"):
            return region_x[item[1]] + (jump if item[0] == "r>" else -jump)
        return region_x[item[1]] if item[0] == "r" else pad_x[item[1]]

    for net, track, first, second, _ in wiring["horizontal"]:
        for item in (first, second):
            if item[0] == "r" and region_x[item[1]] is None:
                raise UmdrilError(f"{cell.name}: {net} ends at r{item[1]}, which holds nothing to place")
        y = T.TRACKS[track]
        shapes.append(Shape("Metal1", net, (metal_x(first) - half, y - half, metal_x(second) + half, y + half)))

    # Poly bars between neighbouring gates
    for first, second, track, net in bars:
        y = T.TRACKS[track]
        shapes.append(Shape("GatPoly", net, (column_x[first], y - PAD_HALF, column_x[second] + columns[second]["length"], y + PAD_HALF)))

    # Diffusion of each segment
    shapes += diffusion(cell, segments, regions, columns, region_x, column_x, rules)
    shapes = [Shape("Cont" if shape.layer.startswith("Cont") else shape.layer, shape.net, shape.box) for shape in shapes]

    # Rails, taps, wells and implants
    shapes += rails_and_wells(width, rules)
    check_edges(cell.name, shapes, width, margins)
    check_apart(cell.name, shapes, "Metal1", rules.nm("M1.b"))
    check_apart(cell.name, shapes, "GatPoly", poly_space)

    # Pins: all Metal1 of each port
    pins = defaultdict(list)
    for shape in shapes:
        if shape.layer == "Metal1" and shape.net in cell.ports:
            pins[shape.net].append(shape.box)
    missing = [port for port in cell.ports if port not in pins]
    if missing:
        raise UmdrilError(f"{cell.name}: no pin drawn for {', '.join(missing)}")
    drawn = Drawn(cell.name, width, shapes, dict(pins), [column_x[index] for index in range(len(columns))], series_gaps)
    check_access(drawn, [port for port in cell.ports if port not in SUPPLIES.values()])
    return drawn


def mirror_left_half(cell, order, columns, placed_by_item, compactor, region_x, column_x, pad_x, margins):
    """Replace everything left of the centre region by the mirror image of what lies right of it, with the
    nets of one half renamed to the other's, and centre the cell in whole sites. Returns the width."""
    centre, renames = cell.mirror
    found = re.fullmatch(r"r(\d+)", str(centre))
    if not found or ("r", int(found.group(1))) not in order:
        raise UmdrilError(f"{cell.name}: MIRROR must name the centre region, as ('r11', renames), got {centre!r}")
    middle = order.index(("r", int(found.group(1))))
    left, right = order[:middle], order[middle + 1:]
    swapped = {"r": "r", "c": "c", "r<": "r>", "r>": "r<"}
    pairs = list(zip(reversed(left), right))
    if len(left) != len(right) or any(swapped[kind] != other[0] for (kind, _), other in zip(right, reversed(left))):
        raise UmdrilError(f"{cell.name}: the items left of {centre} are no mirror image of those right of it")

    def renamed(net):
        base, finger = (net.split("_f", 1) + [None])[:2]
        base = renames.get(base, base)
        return base if finger is None else f"{base}_f{finger}"

    axis = 2 * region_x[order[middle][1]]
    mirrored = []
    for (left_item, right_item) in pairs:
        for shape in placed_by_item.get(right_item, []):
            x0, y0, x1, y1 = shape.box
            mirrored.append(Shape(shape.layer, renamed(shape.net), (axis - x1, y0, axis - x0, y1), shape.owner))
        kind, index = right_item
        if kind == "r":
            region_x[left_item[1]] = None if region_x[index] is None else axis - region_x[index]
        elif kind == "c":
            column_x[left_item[1]] = axis - column_x[index] - columns[index]["length"]
            pad_x[left_item[1]] = axis - pad_x[index]
    lefts = {item for item, _ in pairs}
    kept = [shape for item, shapes in placed_by_item.items() if item not in lefts for shape in shapes]
    compactor.placed = kept + mirrored

    # Move the whole so that the left edge keeps its margins, then centre the axis in whole sites
    shift = max(margins.get(shape.layer, 0) - shape.box[0] for shape in compactor.placed)
    width = -(-(axis + 2 * shift) // T.SITE) * T.SITE
    move = (width - axis) // 2
    compactor.placed = [shape.moved(move) for shape in compactor.placed]
    for table in (region_x, column_x, pad_x):
        for key, value in table.items():
            if value is not None:
                table[key] = value + move
    return width


def column_region_left(regions, column):
    """Index of the region on a column's left."""
    for region in regions:
        if region["segment"] == column["segment"] and region["position"] == column["position"]:
            return region["index"]
    raise UmdrilError(f"column c{column['index']} has no region on its left")


def diffusion(cell, segments, regions, columns, region_x, column_x, rules):
    """Activ under every gate and between them, stepped where neighbouring widths differ."""
    gate_d, cont, cont_act = rules.nm("Gat.d"), rules.nm("Cnt.a"), rules.nm("Cnt.c")
    shapes = []
    for segment_index in range(len(segments)):
        row_columns = [column for column in columns if column["segment"] == segment_index]
        row_regions = [region for region in regions if region["segment"] == segment_index]
        xs = [column_x[column["index"]] for column in row_columns]
        if region_x[row_regions[0]["index"]] is None or region_x[row_regions[-1]["index"]] is None:
            raise UmdrilError(f"{cell.name}: a diffusion segment must end in contacted regions")
        for kind in ("n", "p"):
            def rows(height):
                return (T.NMOS_TOP - height, T.NMOS_TOP) if kind == "n" else (T.PMOS_BOTTOM, T.PMOS_BOTTOM + height)
            row_fingers = [column[kind] for column in row_columns]
            for index, (x, finger) in enumerate(zip(xs, row_fingers)):
                shapes.append(Shape("Activ", "", (x, *rows(finger.width)[:1], x + finger.length, rows(finger.width)[1])))
                if index + 1 < len(xs):
                    start, stop = x + finger.length, xs[index + 1]
                    after = row_fingers[index + 1]
                    low = min(finger.width, after.width)
                    shapes.append(Shape("Activ", "", (start, rows(low)[0], stop, rows(low)[1])))
                    if finger.width > after.width:
                        shapes.append(Shape("Activ", "", (start, rows(finger.width)[0], stop - gate_d, rows(finger.width)[1])))
                    elif after.width > finger.width:
                        shapes.append(Shape("Activ", "", (start + gate_d, rows(after.width)[0], stop, rows(after.width)[1])))
            left_end = region_x[row_regions[0]["index"]] - cont // 2 - cont_act
            right_end = region_x[row_regions[-1]["index"]] + cont // 2 + cont_act
            first, last = row_fingers[0], row_fingers[-1]
            shapes.append(Shape("Activ", "", (left_end, rows(first.width)[0], xs[0], rows(first.width)[1])))
            shapes.append(Shape("Activ", "", (xs[-1] + last.length, rows(last.width)[0], right_end, rows(last.width)[1])))
    return shapes


def check_edges(name, shapes, width, margins):
    """Shapes drawn after compaction must still keep half of their space from both cell edges."""
    for shape in shapes:
        margin = margins.get(shape.layer)
        if margin is None or shape.layer in ("Activ",) or shape.net in SUPPLIES.values() and shape.box[2] - shape.box[0] == width:
            continue
        if shape.box[0] < margin or shape.box[2] > width - margin:
            raise UmdrilError(f"{name}: {shape.layer} of {shape.net} comes within {margin / 1000:g} um of the cell edge")


def check_apart(name, shapes, layer, space):
    """Shapes of different nets on one layer must keep the layer's space."""
    by_net = defaultdict(db.Region)
    for shape in shapes:
        if shape.layer == layer and shape.net:
            by_net[shape.net].insert(db.Box(*shape.box))
    nets = sorted(by_net)
    for position, first in enumerate(nets):
        for second in nets[position + 1:]:
            touching = by_net[first] & by_net[second]
            if not touching.is_empty():
                box = touching.bbox()
                raise UmdrilError(f"{name}: {layer} of {first} touches {second} near ({box.left / 1000:g}, {box.bottom / 1000:g}) um")
            close = by_net[first].separation_check(by_net[second], space)
            if not close.is_empty():
                edge = next(iter(close.each())).first
                raise UmdrilError(f"{name}: {layer} of {first} comes within {space / 1000:g} um of {second} near "
                                  f"({edge.p1.x / 1000:g}, {edge.p1.y / 1000:g}) um")


def crossings(boxes):
    """Router track crossings (Metal2 column, Metal1 row) that lie inside a pin's Metal1."""
    found = set()
    for x0, y0, x1, y1 in boxes:
        for x in range(-(-x0 // T.ROUTER_M2_PITCH_X) * T.ROUTER_M2_PITCH_X, x1 + 1, T.ROUTER_M2_PITCH_X):
            for y in range(-(-y0 // T.ROUTER_M1_PITCH_Y) * T.ROUTER_M1_PITCH_Y, y1 + 1, T.ROUTER_M1_PITCH_Y):
                if x0 < x < x1 and y0 < y < y1:
                    found.add((x, y))
    return found


def check_access(drawn, ports):
    """Every signal pin must hold two router track crossings."""
    for port in ports:
        count = len(crossings(drawn.pins.get(port, [])))
        if count < 2:
            raise UmdrilError(f"{drawn.name}: pin {port} covers {count} router track crossing{'s' * (count != 1)}; it needs 2")


def check_wiring(drawn, lef_text, rules):
    """The template's wiring rule: Metal2 vertical on its tracks and clear of pin access columns,
    pins in Metal1 only, and every Via1 and Metal2 shape an obstruction in the LEF."""
    name = drawn.name
    m2_width, m2_space = rules.nm("M2.a"), rules.nm("M2.b")

    # Metal2 runs vertically on the kit's tracks
    metal2 = [shape for shape in drawn.shapes if shape.layer == "Metal2"]
    for shape in metal2:
        x0, y0, x1, y1 = shape.box
        if x1 - x0 > y1 - y0:
            raise UmdrilError(f"{name}: Metal2 of {shape.net} at ({x0 / 1000:g}, {y0 / 1000:g}) um runs horizontally")
        if (x0 + x1) % (2 * T.METAL2_PITCH):
            raise UmdrilError(f"{name}: Metal2 of {shape.net} is centred at x = {(x0 + x1) / 2000:g} um, "
                              f"off the kit's {T.METAL2_PITCH / 1000:g} um Metal2 tracks")

    # Metal2 leaves room for a router wire on every pin's access column
    clearance = m2_space + m2_width // 2
    for port, boxes in drawn.pins.items():
        if port in SUPPLIES.values():
            continue
        for x, _ in sorted(crossings(boxes)):
            for shape in metal2:
                if shape.box[0] - clearance < x < shape.box[2] + clearance:
                    raise UmdrilError(f"{name}: Metal2 of {shape.net} covers the access column of pin {port} at x = {x / 1000:g} um")

    # Pins are Metal1 only; Via1 and Metal2 are obstructions
    pins, obstructions = read_lef_layers(lef_text, name)
    for port, layers in pins.items():
        other = sorted(set(layers) - {"Metal1"})
        if other:
            raise UmdrilError(f"{name}: pin {port} has {', '.join(other)} in the LEF; pins are Metal1 only")
    for shape in drawn.shapes:
        if shape.layer in ("Via1", "Metal2"):
            covered = db.Region([db.Box(*box) for box in obstructions.get(shape.layer, [])])
            if not (db.Region(db.Box(*shape.box)) - covered).is_empty():
                raise UmdrilError(f"{name}: {shape.layer} of {shape.net} at ({shape.box[0] / 1000:g}, {shape.box[1] / 1000:g}) um "
                                  "is not an obstruction in the LEF")


def read_lef_layers(text, name):
    """Layers of each PIN and the OBS rectangles by layer, in nm, from a LEF macro."""
    pins, obstructions = defaultdict(list), defaultdict(list)
    section, layer = None, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PIN":
            section, layer = ("pin", words[1]), None
        elif words[0] == "OBS":
            section, layer = ("obs",), None
        elif words[0] == "END" and section and len(words) == 1 and section == ("obs",):
            section = None
        elif words[0] == "END" and section and len(words) == 2 and section[0] == "pin" and words[1] == section[1]:
            section = None
        elif words[0] == "LAYER" and section:
            if len(words) != 3 or words[2] != ";":
                raise UmdrilError(f"{name}: LEF line {number} can't be read: {raw.strip()}")
            layer = words[1]
            if section[0] == "pin":
                pins[section[1]].append(layer)
        elif words[0] == "RECT" and section:
            if layer is None or len(words) != 6 or words[5] != ";":
                raise UmdrilError(f"{name}: LEF line {number} can't be read: {raw.strip()}")
            try:
                box = tuple(round(float(value) * 1000) for value in words[1:5])
            except ValueError:
                raise UmdrilError(f"{name}: LEF line {number} can't be read: {raw.strip()}") from None
            if section == ("obs",):
                obstructions[layer].append(box)
    if not pins:
        raise UmdrilError(f"{name}: the LEF has no PIN")
    return dict(pins), dict(obstructions)


def rails_and_wells(width, rules):
    shapes = [
        Shape("Metal1", "VSS", (0, -T.RAIL_HALF, width, T.RAIL_HALF)),
        Shape("Metal1", "VDD", (0, T.HEIGHT - T.RAIL_HALF, width, T.HEIGHT + T.RAIL_HALF)),
        Shape("Activ", "VSS", (0, -T.TAP_HALF, width, T.TAP_HALF)),
        Shape("Activ", "VDD", (0, T.HEIGHT - T.TAP_HALF, width, T.HEIGHT + T.TAP_HALF)),
        Shape("pSD", "", (-T.IMPLANT_OVERHANG, -T.PSD_TAP_HALF, width + T.IMPLANT_OVERHANG, T.PSD_TAP_HALF)),
        Shape("pSD", "", (-T.IMPLANT_OVERHANG, T.PSD_BOTTOM, width + T.IMPLANT_OVERHANG, T.PSD_TOP)),
        Shape("NWell", "VDD", (-T.NWELL_OVERHANG, T.NWELL_BOTTOM, width + T.NWELL_OVERHANG, T.NWELL_TOP)),
        Shape("prBoundary", "", (0, 0, width, T.HEIGHT)),
    ]
    cont = rules.nm("Cnt.a")
    for x in range(T.TAP_CONTACT_OFFSET, width, T.TAP_CONTACT_PITCH):
        shapes.append(Shape("Cont", "VSS", (x - cont // 2, -cont // 2, x + cont // 2, cont // 2)))
        shapes.append(Shape("Cont", "VDD", (x - cont // 2, T.HEIGHT - cont // 2, x + cont // 2, T.HEIGHT + cont // 2)))
    return shapes


def to_gds(drawn, path=None):
    """A klayout Layout of the drawn cell, written to path when given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawn.name)
    index = {name: layout.layer(*spec) for name, spec in T.LAYERS.items()}
    for shape in drawn.shapes:
        top.shapes(index[shape.layer]).insert(db.Box(*shape.box))
    for port, boxes in drawn.pins.items():
        region = db.Region([db.Box(*box) for box in boxes]).merged()
        top.shapes(index["Metal1.pin"]).insert(region)
        x0, y0, x1, y1 = max(boxes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        top.shapes(index["Metal1.text"]).insert(db.Text(port, db.Trans(db.Vector((x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5))))
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"):
        region = db.Region(top.shapes(index[name]))
        top.shapes(index[name]).clear()
        top.shapes(index[name]).insert(region.merged())
    if path is not None:
        layout.write(str(path))
    return layout
