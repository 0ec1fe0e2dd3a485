# ============================================================================
# picture.py   PNG view of a drawn cell
# ============================================================================

import struct
import zlib
from pathlib import Path

import numpy as np

# Layers from the bottom up, with colour and opacity
STYLE = [
    ((31, 0),  (190, 220, 190), 0.5),   # NWell
    ((1, 0),   (60, 160, 60),   0.8),   # Activ
    ((5, 0),   (200, 40, 40),   0.8),   # GatPoly
    ((128, 0), (230, 140, 60),  0.8),   # resistor body
    ((8, 0),   (60, 90, 220),   0.45),  # Metal1
    ((10, 0),  (200, 60, 200),  0.45),  # Metal2
    ((30, 0),  (40, 190, 200),  0.5),   # Metal3
    ((50, 0),  (120, 120, 120), 0.5),   # Metal4
    ((67, 0),  (230, 200, 60),  0.3),   # Metal5
    ((126, 0), (150, 110, 60),  0.25),  # TopMetal1
]
PIXELS_PER_UM = 10
MARGIN = 1.0


def fill(mask, points, x0, y0, height):
    """Even-odd scanline fill of one polygon into mask, rows counted from the top."""
    xs = (points[:, 0] - x0) * PIXELS_PER_UM
    ys = (points[:, 1] - y0) * PIXELS_PER_UM
    low, high = int(np.floor(ys.min())), int(np.ceil(ys.max()))
    nxt = np.roll(np.arange(len(xs)), -1)
    for row in range(max(low, 0), min(high, height)):
        centre = row + 0.5
        ya, yb = ys, ys[nxt]
        crossing = (ya <= centre) != (yb <= centre)
        if not crossing.any():
            continue
        xa, xb = xs[crossing], xs[nxt][crossing]
        at = xa + (centre - ya[crossing]) * (xb - xa) / (yb[crossing] - ya[crossing])
        at = np.sort(at)
        for start, stop in zip(at[0::2], at[1::2]):
            first, last = int(round(start)), int(round(stop))
            mask[height - 1 - row, max(first, 0):max(last, 0)] = True


def write(cell, path):
    (x0, y0), (x1, y1) = cell.bounding_box()
    x0, y0 = x0 - MARGIN, y0 - MARGIN
    width = int(np.ceil((x1 + MARGIN - x0) * PIXELS_PER_UM))
    height = int(np.ceil((y1 + MARGIN - y0) * PIXELS_PER_UM))
    image = np.full((height, width, 3), 255.0)

    for (layer, datatype), colour, opacity in STYLE:
        mask = np.zeros((height, width), dtype=bool)
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            fill(mask, polygon.points, x0, y0, height)
        image[mask] = image[mask] * (1 - opacity) + np.array(colour) * opacity

    pixels = image.round().astype(np.uint8)
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    png = b"\x89PNG\r\n\x1a\n"
    png += chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
    png += chunk(b"IDAT", zlib.compress(raw, 9))
    png += chunk(b"IEND", b"")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(png)
