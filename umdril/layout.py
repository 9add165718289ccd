"""Cell layout generator"""

import dataclasses
from collections import defaultdict

import klayout.db as db

from . import UmdrilError, template
from .cell import SUPPLIES

T = template


@dataclasses.dataclass
class Shape:
    layer: str
    net: str
    box: tuple  # x0, y0, x1, y1 in nm

    def moved(self, dx):
        x0, y0, x1, y1 = self.box
        return Shape(self.layer, self.net, (x0 + dx, y0, x1 + dx, y1))


@dataclasses.dataclass
class Drawn:
    """A cell's geometry, with a net on every conducting shape."""
    name: str
    width: int
    shapes: list
    pins: dict  # port -> list of pin boxes on Metal1
    columns: list  # x of each gate column's left edge
    series_gaps: list  # poly spaces inside series stacks


def spacing_rules(rules):
    """(layer, layer) -> (space in nm, checked within one net)."""
    return {
        ("GatPoly", "GatPoly"): (rules.nm("Gat.b"), True),
        ("Cont.act", "GatPoly"): (rules.nm("Cnt.f"), True),
        ("Cont.act", "Cont.act"): (rules.nm("Cnt.b"), True),
        ("Cont.act", "Cont.poly"): (rules.nm("Cnt.b"), True),
        ("Cont.poly", "Cont.poly"): (rules.nm("Cnt.b"), True),
        ("Cont.poly", "Activ"): (rules.nm("Cnt.e"), True),
        ("Metal1", "Metal1"): (rules.nm("M1.b"), True),
        ("Via1", "Via1"): (rules.nm("V1.b"), True),
        ("Activ", "Activ"): (rules.nm("Act.b"), False),
        ("GatPoly", "Activ"): (rules.nm("Gat.d"), False),
    }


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
                space, within_net = rule
                if not within_net and other.net.split(":")[0] == shape.net.split(":")[0]:
                    continue
                gap_y = max(other.box[1] - shape.box[3], shape.box[1] - other.box[3])
                if gap_y >= space:
                    continue
                offset = max(offset, other.box[2] + space - shape.box[0])
        return offset

    def place(self, shapes, floor=None, align=None):
        offset = self.least_offset(shapes, floor)

        # Move a pin onto a router track crossing
        if align is not None:
            low, high = align
            while (offset + high) // T.ROUTER_M2_PITCH_X * T.ROUTER_M2_PITCH_X < offset + low:
                offset += 5
        placed = [shape.moved(offset) for shape in shapes]
        self.placed.extend(placed)
        return offset, placed


def snap_up(value, grid=5):
    return -(-value // grid) * grid


def draw(cell, fingers, rules):
    """Turn a cell's transistor list and symbolic placement into net-tagged shapes."""
    template.check_rows(rules)
    by_name = {finger.device: finger for finger in fingers}
    grid = rules.nm("grid")

    # Rule table values used below
    cont, cont_act, cont_poly = rules.nm("Cnt.a"), rules.nm("Cnt.c"), rules.nm("Cnt.d")
    cont_space, m1_end = rules.nm("Cnt.b"), rules.nm("M1.c1")
    via, via_side, via_end = rules.nm("V1.a"), rules.nm("V1.c"), rules.nm("V1.c1")
    m2_width, m2_end, m2_side = rules.nm("M2.a"), rules.nm("M2.c1"), rules.nm("M2.c")
    endcap, poly_space = rules.nm("Gat.c"), rules.nm("Gat.b")
    m1_space = rules.nm("M1.b")
    pad_half = cont // 2 + cont_poly
    via_pad_x = via // 2 + via_side
    via_pad_y = via // 2 + via_end
    m2_half = max(m2_width // 2, via // 2 + m2_side)

    # Split the column list into segments of shared diffusion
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
    used = [name for segment in segments for pair in segment for name in pair]
    if sorted(used) != sorted(by_name):
        raise UmdrilError(f"{cell.name}: COLUMNS must place every drawn transistor once, got {sorted(set(by_name) ^ set(used))} wrong")

    # Name the diffusion regions of each row
    def region_nets(names):
        devices = [by_name[name] for name in names]
        if len(devices) == 1:
            return [devices[0].source, devices[0].drain]
        first, second = devices[0], devices[1]
        shared = {first.source, first.drain} & {second.source, second.drain}
        if not shared:
            raise UmdrilError(f"{cell.name}: {first.name} and {second.name} share no diffusion")
        right = sorted(shared)[0]
        nets = [first.drain if right == first.source else first.source, right]
        for device in devices[1:]:
            if nets[-1] not in (device.source, device.drain):
                raise UmdrilError(f"{cell.name}: {device.name} doesn't touch {nets[-1]} on its left")
            nets.append(device.drain if nets[-1] == device.source else device.source)
        return nets

    layout_regions = []
    for segment in segments:
        for position, pair in enumerate(segment):
            n_device, p_device = by_name[pair[0]], by_name[pair[1]]
            if n_device.kind != "n" or p_device.kind != "p" or n_device.gate != p_device.gate:
                raise UmdrilError(f"{cell.name}: column {pair} needs an NMOS and a PMOS on one gate net")
        layout_regions.append((region_nets([pair[0] for pair in segment]), region_nets([pair[1] for pair in segment])))

    # Count where each net is reached, to decide which regions take contacts
    reach = defaultdict(int)
    for n_nets, p_nets in layout_regions:
        for net in set(n_nets) | set(p_nets):
            reach[net] += sum(net == other for other in n_nets) + sum(net == other for other in p_nets)
    for finger in fingers:
        reach[finger.gate] += 2
    external = set(cell.ports)

    def contacted(net):
        return net in external or reach[net] > 1

    # Contact stacks in a region of the given height
    def contact_rows(kind, height):
        rows, pitch = [], cont + cont_space
        if kind == "n":
            top = T.NMOS_TOP - cont_act
            while top - cont >= T.NMOS_TOP - height + cont_act:
                rows.append((top - cont, top))
                top -= pitch
        else:
            bottom = T.PMOS_BOTTOM + cont_act
            while bottom + cont <= T.PMOS_BOTTOM + height - cont_act:
                rows.append((bottom, bottom + cont))
                bottom += pitch
        if not rows:
            raise UmdrilError(f"{cell.name}: a diffusion region of {height / 1000:g} um takes no contact")
        return rows

    # Lane of Metal1 from a terminal to its track, rail or pin extension
    lanes = []  # dicts: net, x (centre), y0, y1, item, pin

    def lane_span(net, low, high, kind):
        if net == SUPPLIES.get(kind):
            return (0, high) if kind == "n" else (low, T.HEIGHT)
        return (low, high)

    compactor = Compactor(rules)
    column_x, series_gaps = [], []
    segment_activ = []

    for segment_index, (segment, (n_nets, p_nets)) in enumerate(zip(segments, layout_regions)):
        n_fingers = [by_name[pair[0]] for pair in segment]
        p_fingers = [by_name[pair[1]] for pair in segment]
        tag = f"segment{segment_index}"
        xs, region_x = [], []

        for region in range(len(segment) + 1):
            # Region shapes: contacts and their lanes, centred on x = 0
            left = region - 1 if region > 0 else None
            right = region if region < len(segment) else None
            shapes, region_lanes = [], []
            for kind, nets, row_fingers in (("n", n_nets, n_fingers), ("p", p_nets, p_fingers)):
                net = nets[region]
                if not contacted(net):
                    continue
                height = min(row_fingers[index].width for index in (left, right) if index is not None)
                rows = contact_rows(kind, height)
                for y0, y1 in rows:
                    shapes.append(Shape("Cont.act", net, (-cont // 2, y0, cont // 2, y1)))
                low, high = rows[0][0] if kind == "p" else rows[-1][0], rows[-1][1] if kind == "p" else rows[0][1]
                region_lanes.append({"net": net, "kind": kind, "y0": low - m1_end, "y1": high + m1_end})
            n_lane = next((lane for lane in region_lanes if lane["kind"] == "n"), None)
            p_lane = next((lane for lane in region_lanes if lane["kind"] == "p"), None)
            if n_lane and p_lane and n_lane["net"] == p_lane["net"] and n_lane["net"] not in SUPPLIES.values():
                n_lane["y1"] = p_lane["y1"]
                region_lanes = [n_lane]
            end = region in (0, len(segment))
            if end:
                height_n = n_fingers[0 if region == 0 else -1].width
                height_p = p_fingers[0 if region == 0 else -1].width
                reach_x = (-cont // 2 - cont_act, cont // 2 + cont_act)
                shapes.append(Shape("Activ", tag, (reach_x[0], T.NMOS_TOP - height_n, reach_x[1], T.NMOS_TOP)))
                shapes.append(Shape("Activ", tag, (reach_x[0], T.PMOS_BOTTOM, reach_x[1], T.PMOS_BOTTOM + height_p)))
            for lane in region_lanes:
                lane["y0"], lane["y1"] = lane_span(lane["net"], lane["y0"], lane["y1"], lane["kind"])
                lane["source"] = ("region", segment_index, region)
            if shapes:
                floor = xs[-1] + n_fingers[left].length if left is not None else None
                # Extend lanes to their tracks before placing, so spacing sees their full height
                region_lanes = [finish_lane(lane, cell, via_pad_y) for lane in region_lanes]
                region_lanes = [pin_extension(lane, cell) if cell.pins.get(lane["net"]) == lane["source"] else lane for lane in region_lanes]
                lane_shapes = [Shape("Metal1", lane["net"], (-cont // 2, lane["y0"], cont // 2, lane["y1"])) for lane in region_lanes]
                via_shapes = via_pads(region_lanes, cell, via_pad_x, via_pad_y, via)
                pin_lane = next((lane for lane in region_lanes if cell.pins.get(lane["net"]) == lane["source"]), None)
                align = (-cont // 2, cont // 2) if pin_lane else None
                offset, _ = compactor.place(shapes + lane_shapes + via_shapes, floor, align)
                for lane in region_lanes:
                    lanes.append(dict(lane, x=offset, pin=lane is pin_lane))
                region_x.append(offset)
            else:
                region_x.append(None)

            if right is None:
                break

            # Gate column: poly, gate pad, contact and lane
            n_finger, p_finger = n_fingers[right], p_fingers[right]
            if n_finger.length != p_finger.length:
                raise UmdrilError(f"{cell.name}: column {segment[right]} has two gate lengths")
            length = n_finger.length
            bottom = T.NMOS_TOP - n_finger.width - endcap
            top = T.PMOS_BOTTOM + p_finger.width + endcap
            if bottom < T.TAP_HALF + rules.nm("Gat.d") or top > T.HEIGHT - T.TAP_HALF - rules.nm("Gat.d"):
                raise UmdrilError(f"{cell.name}: gate {segment[right]} doesn't fit between the taps")
            uncontacted_left = right > 0 and not contacted(n_nets[right]) and not contacted(p_nets[right])
            uncontacted_right = not contacted(n_nets[right + 1]) and not contacted(p_nets[right + 1]) and right + 1 < len(segment)
            if uncontacted_left and uncontacted_right:
                raise UmdrilError(f"{cell.name}: gate {segment[right]} has no room for its contact")
            if uncontacted_right:
                pad_x = length - pad_half
            elif uncontacted_left:
                pad_x = pad_half
            else:
                pad_x = length // 2
            pad_x = pad_x // grid * grid
            net = n_finger.gate
            shapes = [Shape("GatPoly", f"{tag}:{right}", (0, bottom, length, top)),
                      Shape("GatPoly", f"{tag}:{right}", (pad_x - pad_half, T.GATE_CONTACT_Y - pad_half, pad_x + pad_half, T.GATE_CONTACT_Y + pad_half)),
                      Shape("Cont.poly", net, (pad_x - cont // 2, T.GATE_CONTACT_Y - cont // 2, pad_x + cont // 2, T.GATE_CONTACT_Y + cont // 2))]
            lane = {"net": net, "kind": "gate", "y0": T.GATE_CONTACT_Y - cont // 2 - m1_end, "y1": T.GATE_CONTACT_Y + cont // 2 + m1_end,
                    "source": ("column", segment_index, right)}
            lane = finish_lane(lane, cell, via_pad_y)
            is_pin = cell.pins.get(net) == ("column", segment_index, right)
            if is_pin:
                lane = pin_extension(lane, cell)
            shapes.append(Shape("Metal1", net, (pad_x - cont // 2, lane["y0"], pad_x + cont // 2, lane["y1"])))
            shapes.extend(Shape(s.layer, s.net, (s.box[0] + pad_x, s.box[1], s.box[2] + pad_x, s.box[3])) for s in via_pads([lane], cell, via_pad_x, via_pad_y, via))
            floor = None
            if region_x[-1] is None and xs:
                floor = xs[-1] + n_fingers[left].length + poly_space
            offset, _ = compactor.place(shapes, floor, (pad_x - cont // 2, pad_x + cont // 2) if is_pin else None)
            if xs and region_x[-1] is None:
                series_gaps.append(offset - xs[-1] - n_fingers[left].length)
            xs.append(offset)
            lanes.append(dict(lane, x=offset + pad_x, pin=is_pin))
        column_x.append(xs)
        segment_activ.append((xs, region_x, n_fingers, p_fingers))

    # Width: the farthest shape plus its half space, in whole sites
    margins = edge_margins(rules)
    reach_right = max(shape.box[2] + margins.get(shape.layer, 0) for shape in compactor.placed)
    width = -(-reach_right // T.SITE) * T.SITE
    template.check_width(width)

    shapes = [shape for shape in compactor.placed if shape.layer in ("GatPoly", "Cont.act", "Cont.poly", "Metal1", "Via1")]
    shapes = [Shape("Cont" if shape.layer.startswith("Cont") else shape.layer, shape.net, shape.box) for shape in shapes]

    # Diffusion of each segment
    gate_d = rules.nm("Gat.d")
    for xs, region_x, n_fingers, p_fingers in segment_activ:
        for kind, row_fingers in (("n", n_fingers), ("p", p_fingers)):
            def rows(height):
                return (T.NMOS_TOP - height, T.NMOS_TOP) if kind == "n" else (T.PMOS_BOTTOM, T.PMOS_BOTTOM + height)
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
            if region_x[0] is None or region_x[-1] is None:
                raise UmdrilError("a diffusion segment must end in contacted regions")
            left_end = region_x[0] - cont // 2 - cont_act
            right_end = region_x[-1] + cont // 2 + cont_act
            first, last = row_fingers[0], row_fingers[-1]
            shapes.append(Shape("Activ", "", (left_end, rows(first.width)[0], xs[0], rows(first.width)[1])))
            shapes.append(Shape("Activ", "", (xs[-1] + last.length, rows(last.width)[0], right_end, rows(last.width)[1])))

    # Metal2 tracks joining each net's vias
    by_net = defaultdict(list)
    for lane in lanes:
        if lane.get("via_y") is not None:
            by_net[lane["net"]].append(lane["x"])
    for net, xs in by_net.items():
        if len(xs) < 2:
            raise UmdrilError(f"{cell.name}: the track of {net} reaches one terminal only")
        y = cell.tracks[net]
        shapes.append(Shape("Metal2", net, (min(xs) - via // 2 - m2_end, y - m2_half, max(xs) + via // 2 + m2_end, y + m2_half)))
    check_tracks(cell, by_net, lanes, m2_half, rules)
    check_edges(cell.name, shapes, width, margins["Metal2"], "Metal2")

    # Rails, taps, wells and implants
    shapes += rails_and_wells(width, rules)

    # Pins
    pins = defaultdict(list)
    for lane in lanes:
        if lane["pin"]:
            pins[lane["net"]].append((lane["x"] - cont // 2, lane["y0"], lane["x"] + cont // 2, lane["y1"]))
    pins["VSS"].append((0, -T.RAIL_HALF, width, T.RAIL_HALF))
    pins["VDD"].append((0, T.HEIGHT - T.RAIL_HALF, width, T.HEIGHT + T.RAIL_HALF))
    missing = [port for port in cell.ports if port not in pins]
    if missing:
        raise UmdrilError(f"{cell.name}: no pin drawn for {', '.join(missing)}")
    return Drawn(cell.name, width, shapes, dict(pins), column_x, series_gaps)


def finish_lane(lane, cell, via_pad_y):
    """Stretch a lane over its net's track, where the net has one."""
    lane = dict(lane)
    lane["via_y"] = None
    if lane["net"] in SUPPLIES.values():
        return lane
    y = cell.tracks.get(lane["net"])
    if y is None:
        return lane
    lane["via_y"] = y
    lane["y0"] = min(lane["y0"], y - via_pad_y)
    lane["y1"] = max(lane["y1"], y + via_pad_y)
    return lane


def pin_extension(lane, cell):
    """Stretch a pin lane until it covers two router Metal1 tracks."""
    lane = dict(lane)
    pitch = T.ROUTER_M1_PITCH_Y
    while len(range(-(-lane["y0"] // pitch), lane["y1"] // pitch + 1)) < 2:
        centre = (lane["y0"] + lane["y1"]) // 2
        if lane.get("via_y") is not None and lane["via_y"] < centre:
            lane["y0"] -= 5
        else:
            lane["y1"] += 5
    return lane


def via_pads(lanes, cell, half_x, half_y, via):
    shapes = []
    for lane in lanes:
        if lane.get("via_y") is None:
            continue
        y = lane["via_y"]
        shapes.append(Shape("Metal1", lane["net"], (-half_x, y - half_y, half_x, y + half_y)))
        shapes.append(Shape("Via1", lane["net"], (-via // 2, y - via // 2, via // 2, y + via // 2)))
    return shapes


def check_tracks(cell, by_net, lanes, m2_half, rules):
    """Tracks must keep Metal2 spacing, and every net with two lanes must have a track."""
    count = defaultdict(int)
    for lane in lanes:
        count[lane["net"]] += 1
    for net, number in count.items():
        if number > 1 and net not in SUPPLIES.values() and net not in cell.tracks:
            raise UmdrilError(f"{cell.name}: net {net} has {number} terminals and no Metal2 track")
    used = sorted((cell.tracks[net], net) for net in by_net)
    for (low, low_net), (high, high_net) in zip(used, used[1:]):
        if high - low - 2 * m2_half < rules.nm("M2.b"):
            raise UmdrilError(f"{cell.name}: tracks {low_net} and {high_net} are closer than M2.b")
    for lane in lanes:
        if lane["net"] in SUPPLIES.values():
            continue
        if lane["y0"] < T.RAIL_HALF + rules.nm("M1.b") or lane["y1"] > T.HEIGHT - T.RAIL_HALF - rules.nm("M1.b"):
            raise UmdrilError(f"{cell.name}: a lane of {lane['net']} comes too close to a rail (M1.b)")


def check_edges(name, shapes, width, margin, layer):
    """Shapes added after compaction must still keep half of their space from both cell edges."""
    for shape in shapes:
        if shape.layer == layer and (shape.box[0] < margin or shape.box[2] > width - margin):
            raise UmdrilError(f"{name}: {layer} of {shape.net} comes within {margin / 1000:g} um of the cell edge")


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
        for box in boxes:
            top.shapes(index["Metal1.pin"]).insert(db.Box(*box))
        x0, y0, x1, y1 = boxes[0]
        top.shapes(index["Metal1.text"]).insert(db.Text(port, db.Trans(db.Vector((x0 + x1) // 2, (y0 + y1) // 2))))
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"):
        region = db.Region(top.shapes(index[name]))
        top.shapes(index[name]).clear()
        top.shapes(index[name]).insert(region.merged())
    if path is not None:
        layout.write(str(path))
    return layout
