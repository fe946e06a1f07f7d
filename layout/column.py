#!/usr/bin/env python3
"""Drawn column"""

import argparse
import struct
import zlib
from pathlib import Path

import gdstk

import colpair as pair
import periphery

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

M2, M3, M4 = (10, 0), (30, 0), (50, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
BOUNDARY = (189, 0)

# Left read line, widened leftwards from the pair's Metal3 to keep it off the driver's WBL spine
PAIR_RBL_X = 0.425
RBL_TRACK = (0.30, 0.525)
WRITE_JOIN = (0.79, 1.02)

# Supply spines: offset from the right-hand spine, step height in the driver, the driver's rail
# to join (measured down from the driver's top edge, since its lowest row grows with the clamp)
# and the sense amplifier's rail
SUPPLY_JOINS = [(periphery.PITCH, 2.44, 11.40, 10.2), (0, 3.04, 14.91, 18.22)]

PORTS = {
    "write_driver": ("D", "WEN", "NBLF", "LOWV", "VDD", "VSS"),
    "sense_amp": ("SAE", "Q"),
}

# Layers of the picture, bottom up, with their colours
PICTURE = [
    ((31, 0), (150, 150, 150), 0.25),
    ((1, 0), (40, 170, 40), 0.55),
    ((5, 0), (220, 40, 40), 0.6),
    ((8, 0), (40, 80, 230), 0.45),
    ((10, 0), (200, 140, 0), 0.45),
    ((30, 0), (150, 60, 200), 0.45),
    ((50, 0), (0, 170, 170), 0.5),
    ((67, 0), (230, 100, 160), 0.3),
    ((126, 0), (120, 90, 40), 0.3),
]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def mirror(track):
    return pair.WIDTH - track[1], pair.WIDTH - track[0]


def column():
    top_pair = pair.colpair()
    driver = periphery.write_driver()
    sense = periphery.sense_amp(periphery.size(driver)[0])
    cell = gdstk.Cell("column")

    # Stack the sense amplifier, the write driver and the pair
    driver_width, driver_height = periphery.size(driver)
    sense_width, sense_height = periphery.size(sense)
    driver_y = sense_height
    pair_y = driver_y + driver_height
    cell.add(gdstk.Reference(sense), gdstk.Reference(driver, (0, driver_y)), gdstk.Reference(top_pair, (0, pair_y)))

    # Run the read lines on Metal4 over the write driver to the sense amplifier's spines
    for x0, x1 in (RBL_TRACK, mirror(RBL_TRACK)):
        rect(cell, M4, x0, driver_y - 0.74, x1, pair_y + 0.6)
    for x in (PAIR_RBL_X, pair.WIDTH - PAIR_RBL_X):
        via(cell, VIA3, x, pair_y + 0.395)

    # Cover the write-line joints.
    # The driver's lines sit 0.03 um right of the pair's, which leaves a neck under the minimum width.
    for x0, x1 in (WRITE_JOIN, mirror(WRITE_JOIN)):
        rect(cell, M3, x0, pair_y - 0.3, x1, pair_y + 0.3)

    # Drop the pair's VDD line onto the driver's top rail.
    # The Metal2 pad is 0.56 um tall to meet the minimum area.
    x = pair.WIDTH / 2
    rail_y = pair_y - 0.3 - periphery.RAIL / 2
    rect(cell, M3, x - 0.1, rail_y - 0.145, x + 0.1, pair_y + 0.3)
    rect(cell, M2, x - 0.145, rail_y - 0.28, x + 0.145, rail_y + 0.28)
    via(cell, VIA2, x, rail_y)
    via(cell, VIA1, x, rail_y)

    # Strap the pair's right VSS line to the ballast plate's stack, above the driver and clear of the MIMs
    x = driver_width - 0.45
    rect(cell, M4, pair.WIDTH - 0.1, pair_y + 0.85, x + 0.1, pair_y + 1.15)
    rect(cell, M4, x - 0.1, pair_y - 0.4, x + 0.1, pair_y + 1.15)
    via(cell, VIA3, pair.WIDTH, pair_y + 1.0)

    # Join the supply spines of the driver and the sense amplifier.
    # Each spine steps right at its own height, because the two steps side by side would be too close.
    for offset, step, driver_rail, sense_rail in SUPPLY_JOINS:
        upper, lower = driver_width - 0.45 - offset, sense_width - 0.45 - offset
        rect(cell, M2, upper - 0.1, driver_y + step, upper + 0.1, driver_y + driver_height - driver_rail)
        rect(cell, M2, upper - 0.1, driver_y + step, lower + 0.1, driver_y + step + 0.38)
        rect(cell, M2, lower - 0.1, sense_rail, lower + 0.1, driver_y + step + 0.38)

    # Label the pair's lines
    for row in range(pair.ROWS):
        label(cell, M2, f"WL{row}", 0.2, pair_y - pair.LEG_BOTTOM + (row + 0.5) * pair.HEIGHT)
    for text, x in (("RSELB", 0.89), ("PREB", pair.WIDTH / 2), ("WSEL", pair.WIDTH - 0.89)):
        label(cell, M4, text, x, pair_y + 0.1)

    # Label the pair's bit lines halfway up the cells
    middle = pair_y - pair.LEG_BOTTOM + pair.ROWS / 2 * pair.HEIGHT
    for text, track in (("BL", pair.BL_TRACK), ("BLB", pair.BLB_TRACK)):
        label(cell, M3, text, sum(track) / 2, middle)

    # Label the bit lines at the joints
    for text, track in (("WBL", WRITE_JOIN), ("WBLB", mirror(WRITE_JOIN))):
        label(cell, M3, text, sum(track) / 2, pair_y)
    for text, track in (("RBL", RBL_TRACK), ("RBLB", mirror(RBL_TRACK))):
        label(cell, M4, text, sum(track) / 2, driver_y + 1.0)

    # Copy the periphery's edge ports
    for block, y in ((driver, driver_y), (sense, 0)):
        for text in block.labels:
            if text.text in PORTS[block.name]:
                label(cell, (text.layer, 0), text.text, text.origin[0], text.origin[1] + y)

    rect(cell, BOUNDARY, 0, 0, max(driver_width, sense_width), pair_y + periphery.size(top_pair)[1])
    return cell


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = GDS / f"{cell.name}.gds"
    library.write_gds(str(path))
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def picture(cell, path, width=240):
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = width / (x1 - x0)
    height = round((y1 - y0) * scale)
    pixels = [bytearray(b"\xff" * (3 * width)) for _ in range(height)]

    # Fill each layer's polygons row by row
    for (layer, datatype), colour, alpha in PICTURE:
        covered = [set() for _ in range(height)]
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            points = [((px - x0) * scale, (y1 - py) * scale) for px, py in polygon.points]
            top = max(0, int(min(py for _, py in points)))
            bottom = min(height - 1, int(max(py for _, py in points)))
            for row in range(top, bottom + 1):
                y = row + 0.5
                crossings = sorted(ax + (y - ay) * (bx - ax) / (by - ay)
                                   for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1])
                                   if (ay <= y) != (by <= y))
                for left, right in zip(crossings[::2], crossings[1::2]):
                    covered[row].update(range(max(0, round(left)), min(width, round(right))))

        # Blend the layer's colour over what is already drawn
        for row, columns in enumerate(covered):
            line = pixels[row]
            for column_index in columns:
                for channel in range(3):
                    index = 3 * column_index + channel
                    line[index] = round(line[index] * (1 - alpha) + colour[channel] * alpha)

    raw = b"".join(b"\x00" + bytes(line) for line in pixels)
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                     + chunk(b"IEND", b""))
    print(f"wrote {path} ({width} x {height} px)", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the column and its blocks under build/gds")
    parser.add_argument("--png", help="also write a picture of the column to this file")
    options = parser.parse_args()

    # Draw the blocks
    pair.main()
    periphery.main()

    # Assemble the column
    print("Drawing column", flush=True)
    cell = column()
    width, height = periphery.size(cell)
    (left, _), (right, _) = cell.bounding_box()
    print(f"  column: {width:.2f} x {height:.2f} um, {width * height:.1f} um2, drawn from x = {left:.3f} to {right:.3f} um")
    write(cell)

    if options.png:
        picture(cell, options.png)


if __name__ == "__main__":
    main()
