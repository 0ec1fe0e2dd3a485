#!/usr/bin/env python3
# ============================================================================
# amp.py   integrator amplifier (cdsadc_amp) layout
# ============================================================================

import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import picture  # noqa: E402
from kit import rect, via, snap, LAYER  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "cdsadc_amp"
PORTS = ["INP", "INN", "OUT", "VBN", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Floorplan rules
# ----------------------------------------------------------------------------
RAIL_GAP    = 0.25   # gate contact rail beyond the active edge
RAIL_WIDTH  = 0.30
RAIL_PITCH  = 0.60
BUS_GAP     = 0.35   # source bus beyond the active edge
BUS_WIDTH   = 0.40
TAP_GAP     = 1.10   # supply tap strip beyond the active edge
TAP_WIDTH   = 1.00
DEVICE_GAP  = 1.20
WELL_GAP    = 3.60   # NWell to NWell of another net, over nBuLay spacing (NBL.c)
TRACK_PITCH = 0.70
TRACK_WIDTH = 0.30
RISER_WIDTH = 0.30
RISER_SPACE = 0.55   # centre to centre, pads included
OVERHANG    = 0.30   # rails and lines beyond the device, room for risers
CHANNEL_GAP = 0.80

TOPVIA1 = (125, 0)
TOPVIA1_SIZE = 0.42
TOPMETAL1_PAD = 1.64

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Stripes list the source/drain nets left to right, gates the gate net of each
# finger. The outer net is the one tied along the row's tap side.
NMOS_ROW = [
    # XMB1 and XMIN, three 1u/8u fingers each
    dict(name="MB1",   l=8,   finger=1, outer="VSS",
         stripes=["VSS", "VBP", "VSS", "VBP"], gates=["VBN"] * 3),
    dict(name="MIN",   l=8,   finger=1, outer="VSS",
         stripes=["VSS", "GN", "VSS", "GN"], gates=["VBN"] * 3),
    # XMT, tail of four units
    dict(name="MT",    l=2,   finger=1, outer="VSS",
         stripes=["VSS", "TAIL", "VSS", "TAIL", "VSS"], gates=["VBN"] * 4),
    # XM1 (INP, GP) and XM2 (INN, D2) interdigitated ABBAABBA
    dict(name="PAIR",  l=3,   finger=6, outer="TAIL",
         stripes=["GP", "TAIL", "D2", "TAIL", "GP", "TAIL", "D2", "TAIL", "GP"],
         gates=["INP", "INN", "INN", "INP", "INP", "INN", "INN", "INP"]),
    # XMNW (VBW diode) beside XMSK (VBP2)
    dict(name="MNWSK", l=1,   finger=5, outer="VSS",
         stripes=["VSS", "VBW", "VSS", "VBP2", "VSS"], gates=["VBW"] * 4),
    dict(name="MFN",   l=0.5, finger=2, outer="GN",
         stripes=["GN", "GP"], gates=["VBN2"]),
    dict(name="MNS2",  l=0.5, finger=4, outer="NS1",
         stripes=["NS1", "VBN2"], gates=["VBN2"]),
    dict(name="MNS1",  l=4,   finger=4.5, outer="VSS",
         stripes=["VSS", "NS1"], gates=["NS1"]),
    dict(name="MNO",   l=4,   finger=9, outer="VSS",
         stripes=["VSS", "OUT", "VSS"], gates=["GN"] * 2),
]

PMOS_ROW = [
    # XMPB, XMPW and XMSC share the VBP gate line
    dict(name="MBIAS", l=4,   finger=4, outer="VDD",
         stripes=["VDD", "VBP", "VDD", "VBW", "VDD", "VBN2", "VDD"], gates=["VBP"] * 6),
    dict(name="MIP",   l=4,   finger=3.7, outer="VDD",
         stripes=["VDD", "GP", "VDD"], gates=["VBP"] * 2),
    # XM3 (D2 diode) and XM4 (GP) interdigitated ABBAABBA
    dict(name="MIRROR", l=2,  finger=6, outer="VDD",
         stripes=["D2", "VDD", "GP", "VDD", "D2", "VDD", "GP", "VDD", "D2"], gates=["D2"] * 8),
    dict(name="MPS1",  l=0.5, finger=6, outer="VDD",
         stripes=["VDD", "PS1", "VDD"], gates=["PS1"] * 2),
    dict(name="MPO",   l=0.5, finger=5, outer="VDD",
         stripes=["VDD", "OUT", "VDD", "OUT", "VDD"], gates=["GP"] * 4),
    # XMPS2 and XMFP, each in its own well tied to its source
    dict(name="MPS2",  l=0.5, finger=5, outer="PS1",
         stripes=["PS1", "VBP2", "PS1", "VBP2", "PS1"], gates=["VBP2"] * 4),
    dict(name="MFP",   l=0.5, finger=5, outer="GP",
         stripes=["GP", "GN", "GP"], gates=["VBP2"] * 2),
]

# Compensation, in the schematic's order: resistor OUT to Z, MIM top plate Z,
# bottom plate on the output stage gate.
COMPENSATION = [("ZP", "GP"), ("ZN", "GN")]
RESISTOR = dict(w="0.5u", l="40u", b="0")
RESISTOR_X = 41.0   # turned rppd origin, left head over the PMOS row's left end
CAPACITOR = dict(w="18u", l="18u")

# INN (the summing node) sits between quiet bias tracks, away from INP and
# from the second-stage nets.
TRACKS = ["INP", "VBN", "VBP", "INN", "VBW", "TAIL", "VBP2", "NS1", "VBN2",
          "GN", "GP", "D2", "PS1", "OUT", "ZP", "ZN"]


def microns(value):
    return f"{round(value, 3):g}u"


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
MIDDLE_PAD = (0.29, 0.55)   # 0.16 um2, over the 0.144 minimum area of Metal2 to Metal4


def stack(cell, x, y, bottom, top):
    """kit.via with the metals between bottom and top grown to their minimum area."""
    via(cell, x, y, bottom, top)
    width, height = MIDDLE_PAD
    for level in range(bottom + 1, top):
        rect(cell, kit.metal(level), x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ----------------------------------------------------------------------------
# Row frame
# ----------------------------------------------------------------------------
class Row:
    """Device row drawn in a local frame: active from y = 0 inward, taps at negative y.
    The PMOS row is the NMOS row mirrored, so its inward side faces down."""

    def __init__(self, cell, base, sign):
        self.cell = cell
        self.base = base
        self.sign = sign

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, self.y(y0), x1, self.y(y1))

    def place(self, pcell, x, y):
        return kit.Placed(self.cell, pcell, x, self.y(y), mirror=self.sign < 0)


class Device:
    def __init__(self, spec, kind):
        self.__dict__.update(spec)
        self.kind = kind
        self.ng = len(self.gates)
        self.own_well = kind == "pmos" and self.outer != "VDD"
        assert len(self.stripes) == self.ng + 1

    def build(self, pcells):
        self.pcell = pcells.pcell(self.kind, w=microns(self.finger * self.ng), l=microns(self.l), ng=str(self.ng))
        stripes, gates = set(), set()
        for polygon in self.pcell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if (polygon.layer, polygon.datatype) == LAYER["metal1"]:
                stripes.add((snap(x0), snap(x1)))
            elif (polygon.layer, polygon.datatype) == LAYER["gatpoly"]:
                gates.add((snap(x0), snap(x1)))
        self.stripe_x = sorted(stripes)
        self.gate_x = sorted(gates)
        assert len(self.stripe_x) == self.ng + 1 and len(self.gate_x) == self.ng, self.name
        (x0, _), (x1, _) = self.pcell.bounding_box()
        self.width = snap(x1 - x0)

    @property
    def gate_nets(self):
        return list(dict.fromkeys(self.gates))

    @property
    def inner_nets(self):
        return list(dict.fromkeys(net for net in self.stripes if net != self.outer))

    @property
    def reach(self):
        """Inward extent of the device beyond y = 0, up to its last gate rail."""
        return self.finger + RAIL_GAP + RAIL_WIDTH + RAIL_PITCH * (len(self.gate_nets) - 1)

    def draw(self, row, x, pins):
        row.place(self.pcell, x, 0)

        # gate rails, one per gate net
        for index, net in enumerate(self.gate_nets):
            centre = self.finger + RAIL_GAP + RAIL_WIDTH / 2 + index * RAIL_PITCH
            fingers = [span for span, gate in zip(self.gate_x, self.gates) if gate == net]
            for x0, x1 in fingers:
                middle = x + (x0 + x1) / 2
                row.rect(LAYER["gatpoly"], x + x0, self.finger, x + x1, centre + kit.CONT / 2 + kit.CONT_POLY_ENCLOSURE)
                rect(row.cell, LAYER["cont"], middle - kit.CONT / 2, row.y(centre) - kit.CONT / 2,
                     middle + kit.CONT / 2, row.y(centre) + kit.CONT / 2)
            left, right = x - OVERHANG, x + self.width + OVERHANG
            row.rect(LAYER["metal1"], left, centre - RAIL_WIDTH / 2, right, centre + RAIL_WIDTH / 2)
            pins.append(Pin(net, 1, left, right, row.y(centre)))

        # drain lines on Metal2 across the active
        inner = self.inner_nets
        for index, net in enumerate(inner):
            centre = snap(self.finger * (index + 1) / (len(inner) + 1))
            columns = [x + (x0 + x1) / 2 for (x0, x1), stripe in zip(self.stripe_x, self.stripes) if stripe == net]
            for column in columns:
                via(row.cell, column, row.y(centre), 1, 2)
            left, right = x - OVERHANG, x + self.width + OVERHANG
            row.rect(kit.metal(2), left, centre - TRACK_WIDTH / 2, right, centre + TRACK_WIDTH / 2)
            pins.append(Pin(net, 2, left, right, row.y(centre)))

        # source bus on the tap side
        outer = [(x + x0, x + x1) for (x0, x1), stripe in zip(self.stripe_x, self.stripes) if stripe == self.outer]
        for x0, x1 in outer:
            row.rect(LAYER["metal1"], x0, -BUS_GAP, x1, 0)
        left, right = x - OVERHANG, x + self.width + OVERHANG
        if self.outer in ("VSS", "VDD"):
            row.rect(LAYER["metal1"], left, -TAP_GAP, right, -BUS_GAP)
        elif self.own_well:
            row.rect(LAYER["metal1"], left, -TAP_GAP, right, -BUS_GAP)
            pins.append(Pin(self.outer, 1, left, right, row.y(-BUS_GAP - BUS_WIDTH / 2)))
        else:
            row.rect(LAYER["metal1"], left, -BUS_GAP - BUS_WIDTH, right, -BUS_GAP)
            pins.append(Pin(self.outer, 1, left, right, row.y(-BUS_GAP - BUS_WIDTH / 2)))


class Pin:
    """A net's wire in a device, from which a Metal3 riser drops to its channel track."""

    def __init__(self, net, level, x0, x1, y, fixed=False):
        self.net, self.level, self.x0, self.x1, self.y = net, level, x0, x1, y
        self.fixed = fixed


# ----------------------------------------------------------------------------
# Channel risers
# ----------------------------------------------------------------------------
class Channel:
    """Horizontal Metal2 tracks, one per net, reached by vertical Metal3 risers.
    A riser takes the first free column inside its pin."""

    def __init__(self, cell, nets, bottom):
        self.cell = cell
        self.track = {net: snap(bottom + TRACK_PITCH * index) for index, net in enumerate(nets)}
        self.top = snap(bottom + TRACK_PITCH * (len(nets) - 1))
        self.risers = []
        self.columns = {net: [] for net in nets}

    def free(self, x, y0, y1):
        for column, low, high in self.risers:
            if abs(column - x) < RISER_SPACE and y0 < high + RISER_SPACE and low < y1 + RISER_SPACE:
                return False
        return True

    def connect(self, pin):
        target = self.track[pin.net]
        y0, y1 = sorted((pin.y, target))
        if pin.fixed:
            candidates = [snap((pin.x0 + pin.x1) / 2)]
        else:
            steps = int(round((pin.x1 - pin.x0) / kit.GRID / 10))
            candidates = [snap(pin.x0 + index * kit.GRID * 10) for index in range(steps + 1)]
            middle = (pin.x0 + pin.x1) / 2
            candidates.sort(key=lambda column: abs(column - middle))
        for column in candidates:
            if self.free(column, y0, y1):
                break
        else:
            raise RuntimeError(f"no free riser column for {pin.net} between {pin.x0} and {pin.x1}")
        self.risers.append((column, y0, y1))
        self.columns[pin.net].append(column)
        if pin.level < 3:
            stack(self.cell, column, pin.y, pin.level, 3)
        via(self.cell, column, target, 2, 3)
        rect(self.cell, kit.metal(3), column - RISER_WIDTH / 2, y0 - RISER_WIDTH / 2,
             column + RISER_WIDTH / 2, y1 + RISER_WIDTH / 2)

    def draw_tracks(self):
        for net, columns in self.columns.items():
            if not columns:
                continue
            y = self.track[net]
            left = min(columns) - TRACK_WIDTH / 2
            right = max(max(columns) + TRACK_WIDTH / 2, left + 0.6)
            rect(self.cell, kit.metal(2), left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------
def tap_strip(row, pcells, kind, x0, x1):
    width = snap(x1 - x0)
    tap = pcells.pcell(kind, w=microns(width), l=microns(TAP_WIDTH))
    row.place(tap, x0, -TAP_GAP - TAP_WIDTH)
    row.rect(LAYER["metal1"], x0, -TAP_GAP - TAP_WIDTH, x1, -TAP_GAP)


def nwell(row, devices, x0, x1):
    reach = max(device.finger for device in devices)
    row.rect(LAYER["nwell"], x0 - 0.31, -TAP_GAP - TAP_WIDTH - 0.24, x1 + 0.31, reach + 0.31)


# ----------------------------------------------------------------------------
# Compensation parts
# ----------------------------------------------------------------------------
def topvia(cell, x, y):
    """TopMetal1 down to Metal3: TopVia1 on a Metal5 island, then Via4 and Via3."""
    kit.square(cell, TOPVIA1, x, y, TOPVIA1_SIZE)
    kit.square(cell, kit.metal(5), x, y, 0.90)
    kit.square(cell, kit.metal(6), x, y, TOPMETAL1_PAD)
    stack(cell, x, y, 3, 5)


def capacitor(cell, pcells, x, y, top_net, bottom_net, pins):
    """cap_cmim with its MIM corner at (x, y); both plates are brought out below it."""
    kit.Placed(cell, pcells.pcell("cmim", **CAPACITOR), x, y)
    island = y - 1.60
    top_x, bottom_x = x + 3.0, x + 15.0

    topvia(cell, top_x, island)
    rect(cell, kit.metal(6), top_x - TOPMETAL1_PAD / 2, island, top_x + TOPMETAL1_PAD / 2, y + 1.0)
    pins.append(Pin(top_net, 3, top_x, top_x, island, fixed=True))

    stack(cell, bottom_x, island, 3, 5)
    rect(cell, kit.metal(5), bottom_x - 0.45, island - 0.45, bottom_x + 0.45, y)
    pins.append(Pin(bottom_net, 3, bottom_x, bottom_x, island, fixed=True))


def resistor(cell, pcells, x, y, left_net, right_net, pins):
    """rppd laid along x with its body centre line at y, heads at x and x plus the length."""
    placed = kit.Placed(cell, pcells.pcell("rppd", **RESISTOR), x, y, rotation=90)
    heads = sorted(placed.boxes(LAYER["metal1"]))
    heads = [heads[0], heads[-1]]
    for (x0, y0, x1, y1), net in zip(heads, (left_net, right_net)):
        column, middle = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        pins.append(Pin(net, 1, column, column, middle, fixed=True))
    return placed


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def draw(library, pcells):
    """Draw cdsadc_amp into library, with PCells from a kit.Kit; returns the cell."""
    cell = gdstk.Cell(NAME)
    library.add(cell)

    nmos = [Device(spec, "nmos") for spec in NMOS_ROW]
    pmos = [Device(spec, "pmos") for spec in PMOS_ROW]
    for device in nmos + pmos:
        device.build(pcells)

    # NMOS row, tap side down
    pins = []
    bottom = Row(cell, 0.0, +1)
    x = 0.0
    for device in nmos:
        device.draw(bottom, x, pins)
        x = snap(x + device.width + DEVICE_GAP)
    nmos_right = x - DEVICE_GAP
    tap_strip(bottom, pcells, "ptap1", -0.5, nmos_right + 0.5)

    # channel and PMOS row, tap side up
    channel_bottom = snap(max(device.reach for device in nmos) + CHANNEL_GAP)
    channel = Channel(cell, TRACKS, channel_bottom)
    base = snap(channel.top + CHANNEL_GAP + max(device.reach for device in pmos))
    top = Row(cell, base, -1)

    x = 0.0
    main = [device for device in pmos if not device.own_well]
    for device in main:
        device.draw(top, x, pins)
        x = snap(x + device.width + DEVICE_GAP)
    main_right = x - DEVICE_GAP
    tap_strip(top, pcells, "ntap1", 0.0, main_right)
    nwell(top, main, 0.0, main_right)
    x = snap(main_right + WELL_GAP)
    for device in pmos:
        if device.own_well:
            device.draw(top, x, pins)
            tap_strip(top, pcells, "ntap1", x, x + device.width)
            nwell(top, [device], x, x + device.width)
            x = snap(x + device.width + WELL_GAP)
    pmos_right = x - WELL_GAP

    # compensation: resistors above the PMOS bias devices, MIMs to the right
    compensation = []
    resistor_y = base + TAP_GAP + TAP_WIDTH + 2.0
    for index, (zero, gate) in enumerate(COMPENSATION):
        resistor(cell, pcells, RESISTOR_X + 1.5 * index, resistor_y + 2.0 * index, "OUT", zero, compensation)
    capacitor_y = channel.top + 3.0
    x = snap(pmos_right + 3.0)
    for zero, gate in COMPENSATION:
        capacitor(cell, pcells, x, capacitor_y, zero, gate, compensation)
        x = snap(x + 18.0 + 3.0)

    # risers, fixed columns first
    pins.sort(key=lambda pin: pin.x1 - pin.x0)
    for pin in compensation + pins:
        channel.connect(pin)
    channel.draw_tracks()

    # ports
    rails = {"VDD": base + TAP_GAP + TAP_WIDTH / 2, "VSS": -TAP_GAP - TAP_WIDTH / 2}
    for net in PORTS:
        if net in rails:
            kit.label(cell, net, 1, 0.5, rails[net])
        else:
            kit.label(cell, net, 2, min(channel.columns[net]), channel.track[net])
    return cell


def main():
    # The kit's PCell library writes its preprocessed sources under fixed names
    # in the temporary folder, so two PCell runs at once can delete each
    # other's files. Each run here gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="cdsadc_pcell_") as scratch:
        os.environ["TMPDIR"] = scratch
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        pcells = kit.Kit(library, ROOT / "build" / "layout" / "pcells")
        cell = draw(library, pcells)
    kit.write(library, ROOT / "build" / "layout" / f"{NAME}.gds")
    picture.write(cell, ROOT / "doc" / "layout_amp.png")


if __name__ == "__main__":
    main()
