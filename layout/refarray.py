# ============================================================================
# refarray.py   cdsadc_refarray layout, units common-centroid
# ============================================================================

import math
from dataclasses import dataclass

import gdstk

import kit

NAME = "cdsadc_refarray"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Nine columns share one pitch from the sinks up to the PMOS row. The units
# sit in columns 2 3 5 6 around the reference in column 4, so their centroid
# is the reference's, and columns 0 1 7 8 hold dummies.
PITCH = 4.4
UNIT_COLUMNS = {0: 2, 1: 3, 2: 5, 3: 6}
REF_COLUMN = 4
DUMMY_COLUMNS = (0, 1, 7, 8)
LEFT_TAP = -1.8
RIGHT_TAP = 9 * PITCH - 0.2

TRACK_PITCH = 0.52
CHANNEL_MARGIN = 0.35
ROW_MARGIN = 0.6
MIN_TRACK = 0.6
VIA_PITCH = 0.5
PSD_SPACE = 0.31

# Tracks of each channel from the bottom up. A tuple shares one height
# between nets whose spans never overlap.
CHANNELS = [
    ["VSS", "casbot", "swbot", "IBIAS"],
    ["pbias", "VCAS", "vhigh", "VBN", "VSS"],
    [("cas0", "cas1", "refcas", "cas2", "cas3"), "VCAS", "VSS"],
    [("steer0", "steer1", "steer2", "steer3"), "SUM", "DUMP", "IBIAS", "VSS"],
    [("gsum0", "gsum1", "gsum2", "gsum3"), ("gdump0", "gdump1", "gdump2", "gdump3"), "VSS"],
    [("PULSEB0", "PULSEB1", "PULSEB2", "PULSEB3"), ("gsum0", "gsum1", "gsum2", "gsum3"),
     ("gdump0", "gdump1", "gdump2", "gdump3"), ("PULSE0", "PULSE1", "PULSE2", "PULSE3")],
    ["VDD", "vhigh", "pbias", "VCAS"],
]

# M3 risers join a net's tracks in several channels
RISERS = {
    "IBIAS": -2.6,
    "VCAS":  -3.2,
    "pbias": -3.8,
    "VSS":   9 * PITCH + 1.8,
    "vhigh": 9 * PITCH + 2.4,
}

# Port labels: the channel whose track carries each one
PORTS = {
    "IBIAS": 3, "PULSE0": 5, "PULSE1": 5, "PULSE2": 5, "PULSE3": 5,
    "PULSEB0": 5, "PULSEB1": 5, "PULSEB2": 5, "PULSEB3": 5,
    "SUM": 3, "DUMP": 3, "VBN": 1, "VDD": 6, "VSS": 1,
}

# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------
NMOS_SINK = ("nmos", {"w": "1u", "l": "2u", "ng": "1"})
NMOS_CASCODE = ("nmos", {"w": "1u", "l": "1u", "ng": "1"})
NMOS_SWITCH = ("nmos", {"w": "1u", "l": "0.3u", "ng": "1"})
NMOS_PULLDOWN = ("nmos", {"w": "0.15u", "l": "1u", "ng": "1"})
NMOS_REPLICA = ("nmos", {"w": "4u", "l": "0.3u", "ng": "1"})
NMOS_BOTTOM = ("nmos", {"w": "2u", "l": "2u", "ng": "1"})
PMOS_MIRROR = ("pmos", {"w": "2u", "l": "2u", "ng": "1"})
PMOS_FEED = ("pmos", {"w": "4u", "l": "2u", "ng": "1"})
PMOS_PULLUP = ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"})
RPPD = ("rppd", {"w": "0.5u", "l": "2u", "b": "0"})
RHIGH = ("rhigh", {"w": "0.5u", "l": "26u", "b": "0"})
CMIM = ("cmim", {"w": "20u", "l": "20u"})


@dataclass
class Item:
    """One PCell in a row. Terminals map to (net, direction), where the
    direction says which channel the stub runs to (up, down or both)."""
    name: str
    pcell: tuple
    x: float
    terminals: dict
    jog: float = 0.0
    rotation: int = 0
    cell: object = None
    placed: object = None


def mos(name, pcell, x, left, right, gate, jog=0.0):
    return Item(name, pcell, x, {"left": left, "right": right, "gate": gate}, jog)


def column(index, offset):
    return index * PITCH + offset


def rows():
    """Rows from the bottom up, each a list of Items."""
    row0 = [Item("XRCAS", RHIGH, 27.0, {"first": ("VSS", "up"), "second": ("casbot", "up")}, rotation=90)]

    row1 = [Item("TAP1L", PTAP, LEFT_TAP, {"tap": ("VSS", "down")})]
    for copy in range(4):
        row1.append(mos(f"XMSWBOT.{copy}", NMOS_BOTTOM, 0.5 + 3.1 * copy,
                        ("VSS", "down"), ("swbot", "down"), ("swbot", "down")))
    row1 += [
        Item("XRGATE", RPPD, 13.2, {"first": ("IBIAS", "down"), "second": ("VBN", "up")}),
        mos("XMBIAS", NMOS_SINK, 14.6, ("VSS", "down"), ("pbias", "up"), ("VBN", "up")),
        mos("XMCASREP", NMOS_CASCODE, 17.8, ("casbot", "down"), ("VCAS", "up"), ("VCAS", "up")),
        mos("XMSWREP.0", NMOS_REPLICA, 20.0, ("swbot", "down"), ("vhigh", "up"), ("vhigh", "up"), jog=-0.35),
        mos("XMSWREP.1", NMOS_REPLICA, 22.6, ("swbot", "down"), ("vhigh", "up"), ("vhigh", "up"), jog=-0.35),
        Item("TAP1R", PTAP, RIGHT_TAP, {"tap": ("VSS", "down")}),
    ]

    # sinks and dummies
    row2 = [Item("TAP2L", PTAP, LEFT_TAP, {"tap": ("VSS", "down")})]
    for number, index in enumerate(DUMMY_COLUMNS):
        row2.append(mos(f"XMDUMMY{number}", NMOS_SINK, column(index, 0.86),
                        ("VSS", "down"), ("VSS", "down"), ("VSS", "down")))
    for unit, index in UNIT_COLUMNS.items():
        row2.append(mos(f"XMUNIT{unit}", NMOS_SINK, column(index, 0.86),
                        ("VSS", "down"), (f"cas{unit}", "up"), ("VBN", "down")))
    row2.append(mos("XMREF", NMOS_SINK, column(REF_COLUMN, 0.86), ("VSS", "down"), ("refcas", "up"), ("VBN", "down")))
    row2.append(Item("TAP2R", PTAP, RIGHT_TAP, {"tap": ("VSS", "down")}))

    # cascodes, with dummies over the sink dummies
    row3 = [Item("TAP3L", PTAP, LEFT_TAP, {"tap": ("VSS", "down")})]
    for number, index in enumerate(DUMMY_COLUMNS):
        row3.append(mos(f"XMCASDUMMY{number}", NMOS_CASCODE, column(index, 1.36),
                        ("VSS", "down"), ("VSS", "down"), ("VSS", "down")))
    for unit, index in UNIT_COLUMNS.items():
        row3.append(mos(f"XMCAS{unit}", NMOS_CASCODE, column(index, 1.36),
                        (f"cas{unit}", "down"), (f"steer{unit}", "up"), ("VCAS", "down")))
    row3.append(mos("XMREFC", NMOS_CASCODE, column(REF_COLUMN, 1.36), ("refcas", "down"), ("IBIAS", "up"), ("VCAS", "down")))
    row3.append(Item("TAP3R", PTAP, RIGHT_TAP, {"tap": ("VSS", "down")}))

    # steering pairs over their units
    row4 = [Item("TAP4L", PTAP, LEFT_TAP, {"tap": ("VSS", "down")})]
    for unit, index in UNIT_COLUMNS.items():
        row4.append(mos(f"XMSUM{unit}", NMOS_SWITCH, column(index, 1.0),
                        ("SUM", "down"), (f"steer{unit}", "down"), (f"gsum{unit}", "up")))
        row4.append(mos(f"XMDUMP{unit}", NMOS_SWITCH, column(index, 2.6),
                        (f"steer{unit}", "down"), ("DUMP", "down"), (f"gdump{unit}", "up")))
    # The edge taps stand 40.2 um apart. This tap on the axis, in the free
    # middle column, keeps every N+ active within 18.1 um of a substrate tie
    # (LU.b: at most 20 um).
    row4.append(Item("TAP4M", PTAP, column(REF_COLUMN, 1.7), {"tap": ("VSS", "down")}))
    row4.append(Item("TAP4R", PTAP, RIGHT_TAP, {"tap": ("VSS", "down")}))

    # last drivers, pull-downs
    row5 = [Item("TAP5L", PTAP, LEFT_TAP, {"tap": ("VSS", "down")})]
    for unit, index in UNIT_COLUMNS.items():
        row5.append(mos(f"XMDSN{unit}", NMOS_PULLDOWN, column(index, 0.2),
                        ("VSS", "down"), (f"gsum{unit}", "both"), (f"PULSEB{unit}", "up")))
        row5.append(mos(f"XMDDN{unit}", NMOS_PULLDOWN, column(index, 2.3),
                        (f"gdump{unit}", "both"), ("VSS", "down"), (f"PULSE{unit}", "up")))
    row5.append(Item("TAP5R", PTAP, RIGHT_TAP, {"tap": ("VSS", "down")}))

    # last drivers, pull-ups, and the PMOS bias
    # The pull-up gate contacts are moved sideways onto the pull-down gate
    # line, because a 0.13 um gate leaves no room for a pad beside its drain.
    row6 = [Item("TAP6L", NTAP, LEFT_TAP, {"tap": ("VDD", "up")})]
    for unit, index in UNIT_COLUMNS.items():
        row6.append(mos(f"XMDSP{unit}", PMOS_PULLUP, column(index, 1.13),
                        ("vhigh", "up"), (f"gsum{unit}", "down"), (f"PULSEB{unit}", "down"), jog=-0.465))
        row6.append(mos(f"XMDDP{unit}", PMOS_PULLUP, column(index, 2.30),
                        (f"gdump{unit}", "down"), ("vhigh", "up"), (f"PULSE{unit}", "down"), jog=0.465))
    for copy, x in enumerate((0.5, 3.6, 30.2, 33.3)):
        row6.append(mos(f"XMPHIGH.{copy}", PMOS_FEED, x, ("VDD", "up"), ("vhigh", "up"), ("pbias", "up")))
    row6 += [
        mos("XMPDIODE", PMOS_MIRROR, 6.7, ("VDD", "up"), ("pbias", "up"), ("pbias", "up")),
        mos("XMPCAS", PMOS_MIRROR, 17.0, ("VDD", "up"), ("VCAS", "up"), ("pbias", "up")),
        Item("TAP6M", NTAP, 20.6, {"tap": ("VDD", "up")}),
        Item("TAP6R", NTAP, RIGHT_TAP, {"tap": ("VDD", "up")}),
    ]
    return [row0, row1, row2, row3, row4, row5, row6]


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def unique(boxes):
    return sorted(set(boxes))


def terminals_of(item):
    """{terminal: box} of a placed PCell's Metal1 pieces and of its gate poly."""
    strips = unique(item.placed.boxes(kit.LAYER["metal1"]))
    if item.pcell[0] in ("nmos", "pmos"):
        poly = unique(item.placed.boxes(kit.LAYER["gatpoly"]))
        if len(strips) != 2 or len(poly) != 1:
            raise RuntimeError(f"{item.name}: expected two strips and one gate")
        return {"left": strips[0], "right": strips[1], "gate": poly[0]}
    if item.pcell[0] in ("ptap1", "ntap1"):
        x0 = min(box[0] for box in strips)
        y0 = min(box[1] for box in strips)
        x1 = max(box[2] for box in strips)
        y1 = max(box[3] for box in strips)
        return {"tap": (x0, y0, x1, y1)}
    if len(strips) != 2:
        raise RuntimeError(f"{item.name}: expected two terminal pads")
    return {"first": strips[0], "second": strips[1]}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def draw(library, pdk):
    top = gdstk.Cell(NAME)
    library.add(top)
    layout = rows()

    # PCells
    for row in layout:
        for item in row:
            item.cell = pdk.pcell(item.pcell[0], **item.pcell[1])

    def extent(item):
        probe = gdstk.Reference(item.cell, (0, 0), rotation=math.radians(item.rotation))
        (_, y0), (_, y1) = probe.bounding_box()
        return y0, y1

    # Stack rows and channels from the bottom up. Gate pads reach 0.37 um past
    # a PCell's poly, so each row keeps ROW_MARGIN beyond its PCells.
    bases, channel_y = [], []
    y = 0.0
    for index, row in enumerate(layout):
        below = min(extent(item)[0] for item in row) - ROW_MARGIN
        above = max(extent(item)[1] for item in row) + ROW_MARGIN
        base = kit.snap(y - below)
        bases.append(base)
        if index < len(CHANNELS):
            first = kit.snap(base + above + CHANNEL_MARGIN)
            channel_y.append([kit.snap(first + TRACK_PITCH * number) for number in range(len(CHANNELS[index]))])
            y = channel_y[-1][-1] + CHANNEL_MARGIN

    def track(channel, net):
        for height, entry in zip(channel_y[channel], CHANNELS[channel]):
            if net == entry or (isinstance(entry, tuple) and net in entry):
                return height
        raise RuntimeError(f"net {net} has no track in channel {channel}")

    # Place the PCells
    for row, base in zip(layout, bases):
        for item in row:
            item.placed = kit.Placed(top, item.cell, item.x, base, rotation=item.rotation)

    # Stubs from every terminal to its channel's track
    reach = {}   # (channel, net) -> x of every via on the track

    def stub(net, x, start, channel):
        end = track(channel, net)
        kit.wire(top, 1, [(x, start), (x, end)])
        reach.setdefault((channel, net), []).append(x)

    for index, row in enumerate(layout):
        for item in row:
            found = terminals_of(item)
            for terminal, box in found.items():
                connection = item.terminals.get(terminal)
                if connection is None:
                    continue
                net, direction = connection
                x0, y0, x1, y1 = box
                if terminal == "gate":
                    draw_gate(top, item, box, net, direction, index, stub)
                    continue
                centre = kit.snap((x0 + x1) / 2)
                if direction in ("up", "both"):
                    stub(net, centre, y1, index)
                if direction in ("down", "both"):
                    stub(net, centre, y0, index - 1)

    # Vias onto the tracks. Stubs of one net closer than a via pitch share
    # one via and a Metal1 bar, since two vias there would break V1.b.
    for (channel, net), xs in reach.items():
        height = track(channel, net)
        groups = []
        for x in sorted(xs):
            if groups and x - groups[-1][-1] < VIA_PITCH:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            low, high = group[0], group[-1]
            if high > low:
                kit.rect(top, kit.metal(1), low - 0.145, height - 0.145, high + 0.145, height + 0.145)
            kit.via(top, kit.snap((low + high) / 2), height, 1, 2)

    # Tracks on Metal2, risers on Metal3
    for channel, entries in enumerate(CHANNELS):
        for entry in entries:
            nets = entry if isinstance(entry, tuple) else (entry,)
            for net in nets:
                xs = list(reach.get((channel, net), []))
                if net in RISERS:
                    xs.append(RISERS[net])
                    reach.setdefault((channel, net), [])
                if not xs:
                    raise RuntimeError(f"channel {channel} has a track for {net} with nothing on it")
                low, high = min(xs), max(xs)
                if high - low < MIN_TRACK:
                    middle = (low + high) / 2
                    low, high = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
                height = track(channel, net)
                kit.wire(top, 2, [(low, height), (high, height)])

    spans = {}
    for net, x in RISERS.items():
        heights = [track(channel, net) for channel, entries in enumerate(CHANNELS)
                   if any(net == entry or (isinstance(entry, tuple) and net in entry) for entry in entries)]
        if len(heights) < 2 and net not in ("VSS", "vhigh"):
            raise RuntimeError(f"riser {net} joins a single channel")
        for height in heights:
            kit.via(top, x, height, 2, 3)
        spans[net] = (min(heights), max(heights))

    # vhigh decoupling capacitor, and the risers
    cap_low, cap_high = draw_capacitor(pdk, top, channel_y)
    for net, x in RISERS.items():
        low, high = spans[net]
        if net == "VSS":
            low = min(low, cap_low)
        if net == "vhigh":
            high = max(high, cap_high)
        kit.wire(top, 3, [(x, low), (x, high)])

    # Well under the PMOS row, and one pSD band so that the PCells' own
    # implants leave no gaps under pSD.b
    pmos_boxes = [item.placed.bbox for item in layout[6]]
    kit.rect(top, kit.LAYER["nwell"],
             min(box[0] for box in pmos_boxes) - 0.3, bases[6] - 0.9,
             max(box[2] for box in pmos_boxes) + 0.3, max(box[3] for box in pmos_boxes) + 0.3)
    implants = [box for item in layout[6] if item.pcell[0] == "pmos" for box in item.placed.boxes(kit.LAYER["psd"])]
    for first, second in zip(sorted(implants), sorted(implants)[1:]):
        if 0 < second[0] - first[2] < PSD_SPACE:
            kit.rect(top, kit.LAYER["psd"], first[2] - 0.01, max(first[1], second[1]),
                     second[0] + 0.01, min(first[3], second[3]))

    # Port labels at the left end of their tracks
    for net, channel in PORTS.items():
        xs = reach[(channel, net)] + ([RISERS[net]] if net in RISERS else [])
        kit.label(top, net, 2, min(xs), track(channel, net))

    return top


def draw_gate(top, item, poly, net, direction, row, stub):
    """Poly neck, contact and Metal1 pad beyond the gate end, then the stub."""
    x0, y0, x1, y1 = poly
    gate_x = kit.snap((x0 + x1) / 2 + item.jog)
    half = kit.GATE_PAD / 2
    if direction == "up":
        pad_y = kit.snap(y1 + kit.GATE_PAD_OFFSET)
        kit.rect(top, kit.LAYER["gatpoly"], x0, y1 - 0.01, x1, pad_y)
    else:
        pad_y = kit.snap(y0 - kit.GATE_PAD_OFFSET)
        kit.rect(top, kit.LAYER["gatpoly"], x0, pad_y, x1, y0 + 0.01)
    if item.jog:
        kit.rect(top, kit.LAYER["gatpoly"], min(x0, gate_x - half), pad_y - half, max(x1, gate_x + half), pad_y + half)
    kit.gate_contact(top, gate_x, pad_y)
    if direction == "up":
        stub(net, gate_x, pad_y, row)
    else:
        stub(net, gate_x, pad_y, row - 1)


def draw_capacitor(pdk, top, channel_y):
    """XCHIGH right of the array, top plate (vhigh) on TopMetal1, bottom plate (VSS) on Metal5."""
    cell = pdk.pcell(CMIM[0], **CMIM[1])
    vss_x, vhigh_x = RISERS["VSS"], RISERS["vhigh"]
    origin_x = vhigh_x + 2.5
    origin_y = kit.snap(channel_y[1][0])
    kit.Placed(top, cell, origin_x, origin_y)

    # bottom plate: Metal5 strap from the plate's edge to the VSS riser
    vss_y = kit.snap(origin_y + 1.0)
    kit.via(top, vss_x, vss_y, 3, 5)
    kit.wire(top, 5, [(vss_x, vss_y), (origin_x, vss_y)], 0.5)

    # top plate: TopMetal1 out to a Metal5 island, then down onto the vhigh riser
    vhigh_y = kit.snap(origin_y + 10.0)
    topvia_x = kit.snap(origin_x - 0.6 - 0.8 - 0.31)
    kit.rect(top, kit.metal(5), vhigh_x - 0.145, vhigh_y - 0.31, topvia_x + 0.31, vhigh_y + 0.31)
    kit.via(top, vhigh_x, vhigh_y, 3, 5)
    kit.square(top, kit.LAYER["topvia1"], topvia_x, vhigh_y, 0.42)
    kit.rect(top, kit.LAYER["topmetal1"], topvia_x - 0.42 - 0.21, vhigh_y - 0.9, origin_x + 1.5, vhigh_y + 0.9)
    return vss_y, vhigh_y
