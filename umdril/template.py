"""Cell template"""

from . import UmdrilError

# GDS layers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Row and site, in nm
HEIGHT = 3780
SITE = 480
RAIL_HALF = 220

# Substrate and well taps, contacted on every site
TAP_HALF = 150
TAP_CONTACT_PITCH = 480
TAP_CONTACT_OFFSET = 240
PSD_TAP_HALF = 180
IMPLANT_OVERHANG = 70

# Wells and implants
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600

# Device rows: NMOS hangs from the gap edge, PMOS stands on it
NMOS_TOP = 1220
PMOS_BOTTOM = 2140
NMOS_FLOOR = 360
PMOS_CEILING = 3420

# Metal1 tracks, centre y: two over the NMOS row, two gate tracks in the gap, three over the PMOS row
TRACKS = {"T1": 730, "T2": 1070, "G1": 1440, "G2": 1920, "P1": 2290, "P2": 2630, "P3": 2970}
N_TRACKS = ("T1", "T2")
GATE_TRACKS = ("G1", "G2")
P_TRACKS = ("P1", "P2", "P3")
RAILS = {"VSS": 0, "VDD": HEIGHT}

# Kit Metal2 tracks, for the Metal2 that a cell can't avoid
METAL2_PITCH = 480

# Router tracks (the flow platform's), of which each pin must cover two crossings
ROUTER_M1_PITCH_Y = 480
ROUTER_M2_PITCH_X = 420


def check_width(width_nm):
    """A cell's width must be a whole number of sites."""
    if width_nm <= 0 or width_nm % SITE:
        raise UmdrilError(f"cell width {width_nm / 1000:g} um is not a positive multiple of the {SITE / 1000:g} um site")
    return width_nm


def check_rows(rules):
    """The fixed template heights must keep the rule table's spacings."""
    problems = []
    if NMOS_FLOOR < TAP_HALF + rules.nm("Act.b"):
        problems.append("NMOS floor is too close to the substrate tap (Act.b)")
    if PMOS_CEILING > HEIGHT - TAP_HALF - rules.nm("Act.b"):
        problems.append("PMOS ceiling is too close to the well tap (Act.b)")
    if NWELL_BOTTOM - NMOS_TOP < rules.nm("NW.d"):
        problems.append("NWell is too close to the NMOS row (NW.d)")
    if PMOS_BOTTOM - NWELL_BOTTOM < rules.nm("NW.c"):
        problems.append("NWell encloses the PMOS row by too little (NW.c)")
    if PMOS_BOTTOM - PSD_BOTTOM < rules.nm("pSD.i"):
        problems.append("pSD encloses the PMOS gates by too little (pSD.i)")
    if PSD_BOTTOM - NMOS_TOP < rules.nm("pSD.d"):
        problems.append("pSD is too close to the NMOS row (pSD.d)")
    if HEIGHT - TAP_HALF - PSD_TOP < rules.nm("pSD.d1"):
        problems.append("pSD is too close to the well tap (pSD.d1)")
    if NWELL_TOP - (HEIGHT + TAP_HALF) < rules.nm("NW.e"):
        problems.append("NWell encloses the well tap by too little (NW.e)")
    if PSD_TAP_HALF - TAP_HALF < rules.nm("pSD.c1"):
        problems.append("pSD encloses the substrate tap by too little (pSD.c1)")

    # Tracks: contacts keep their spacing, gate contacts keep Cnt.e from both rows
    cont, half = rules.nm("Cnt.a"), rules.nm("Cnt.a") // 2
    ys = sorted(TRACKS.values())
    if any(high - low < cont + rules.nm("Cnt.b") for low, high in zip(ys, ys[1:])):
        problems.append("two Metal1 tracks are closer than a contact and Cnt.b")
    for name in GATE_TRACKS:
        if TRACKS[name] - half - NMOS_TOP < rules.nm("Cnt.e") or PMOS_BOTTOM - TRACKS[name] - half < rules.nm("Cnt.e"):
            problems.append(f"gate track {name} is too close to a device row (Cnt.e)")
        if TRACKS[name] - half - rules.nm("Cnt.d") - NMOS_TOP < rules.nm("Gat.d") or PMOS_BOTTOM - TRACKS[name] - half - rules.nm("Cnt.d") < rules.nm("Gat.d"):
            problems.append(f"gate pad on {name} is too close to a device row (Gat.d)")
    low_pad = TRACKS["T1"] - half - rules.nm("M1.c1")
    if low_pad - RAIL_HALF < rules.nm("M1.b") or HEIGHT - RAIL_HALF - (TRACKS["P3"] + half + rules.nm("M1.c1")) < rules.nm("M1.b"):
        problems.append("an outer track is too close to a rail (M1.b)")
    if problems:
        raise UmdrilError("template breaks the rule table: " + "; ".join(problems))
