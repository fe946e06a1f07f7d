#!/usr/bin/env python3
"""Column pair layout"""

import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4 = (8, 0), (10, 0), (30, 0), (50, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
BOUNDARY = (189, 0)
LABEL = {METAL1: 8, METAL2: 10, METAL3: 30, METAL4: 50}

WIDTH, HEIGHT = 2.89, 1.88
ROWS = 16
TIE_HEIGHT = 0.99

# Pull-up width; its active strip is centred between the pads above and below it, which are
# 0.3 um wide, so it may grow to 0.3 um without moving anything else
PU_WIDTH = 0.15
PU_CENTRE = 1.19

# Access device length; its gate keeps its top edge, by the storage-node contact, and grows
# towards the bit-line contact below
PG_LENGTH = 0.6
PG_TOP = 0.92

# Vertical Metal3 tracks. The ground rails and their vias straddle the side edges,
# so a neighbouring column must be placed mirrored, with its vias on the same spots.
VSS_LEFT, VSS_RIGHT = (-0.1, 0.1), (WIDTH - 0.1, WIDTH + 0.1)
BL_TRACK, BLB_TRACK = (0.38, 0.58), (WIDTH - 0.58, WIDTH - 0.38)
VDD_TRACK = (WIDTH / 2 - 0.1, WIDTH / 2 + 0.1)

# Left half of the bitcell
HALF = {
    ACTIV: [
        (0.12, -0.15, 0.42, 0.15),
        (0.27, 0.15, 0.42, 1.73),
        (0.12, 0.99, 0.42, 1.29),
        (0.12, 1.73, 0.42, 2.03),
        (1.04, 1.16, 1.34, 1.46),
        (PU_CENTRE - PU_WIDTH / 2, 1.46, PU_CENTRE + PU_WIDTH / 2, 1.73),
        (1.04, 1.73, 1.34, 2.03),
    ],
    GATPOLY: [
        (0.09, PG_TOP - PG_LENGTH, 0.79, PG_TOP),
        (0.09, 1.36, 0.97, 1.66),
        (0.97, 1.53, 1.55, 1.66),
        (1.55, 1.36, 1.85, 1.66),
    ],
    CONT: [
        (0.19, -0.08, 0.35, 0.08),
        (0.19, 1.06, 0.35, 1.22),
        (0.19, 1.80, 0.35, 1.96),
        (1.11, 1.23, 1.27, 1.39),
        (1.11, 1.80, 1.27, 1.96),
        (0.56, 0.69, 0.72, 0.85),
        (1.62, 1.43, 1.78, 1.59),
    ],
    METAL1: [
        (0.12, -0.16, 0.42, 0.16),
        (0.12, 1.72, 0.42, 2.04),
        (0.14, 1.06, 1.27, 1.22),
        (1.11, 0.24, 1.27, 1.44),
        (0.49, 0.565, 0.80, 0.875),
        (1.04, 1.72, 1.34, 2.04),
    ],
    VIA1: [
        (0.175, -0.095, 0.365, 0.095),
        (0.175, 1.785, 0.365, 1.975),
        (0.545, 0.675, 0.735, 0.865),
        (1.095, 1.785, 1.285, 1.975),
    ],
    METAL2: [
        (0.105, -0.15, 0.625, 0.15),
        (-0.145, 1.73, 0.415, 2.03),
        (1.045, 1.73, 1.59, 2.03),
    ],
    VIA2: [
        (0.385, -0.095, 0.575, 0.095),
        (-0.095, 1.785, 0.095, 1.975),
        (1.35, 1.785, 1.54, 1.975),
    ],
}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer], texttype=25))


def rail(cell, layer, track, y0, y1):
    rect(cell, layer, track[0], y0, track[1], y1)


def core():
    cell = gdstk.Cell("bitcell_core")

    # Draw the left half and its copy turned by 180 degrees
    for layer, boxes in HALF.items():
        for x0, y0, x1, y1 in boxes:
            rect(cell, layer, x0, y0, x1, y1)
            rect(cell, layer, WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0)

    # Add the well and implant of the pull-ups
    rect(cell, NWELL, 0.73, -0.46, WIDTH - 0.73, HEIGHT + 0.46)
    rect(cell, PSD, 0.80, -0.33, WIDTH - 0.80, HEIGHT + 0.33)

    # Draw the word line and the vertical rails
    rect(cell, METAL2, 0, 0.625, WIDTH, 1.255)
    for track in (VSS_LEFT, BL_TRACK, VDD_TRACK, BLB_TRACK, VSS_RIGHT):
        rail(cell, METAL3, track, -0.15, HEIGHT + 0.15)

    # Join the two ground rails
    rect(cell, METAL4, -0.145, 0.84, WIDTH + 0.145, 1.04)
    for track in (VSS_LEFT, VSS_RIGHT):
        rect(cell, VIA3, track[0] + 0.005, 0.845, track[1] - 0.005, 1.035)

    rect(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell


def ties():
    cell = gdstk.Cell("tie_row")

    # Tie the substrate under the nMOS columns
    for x0, x1 in ((0.12, 0.46), (WIDTH - 0.46, WIDTH - 0.12)):
        rect(cell, ACTIV, x0, -0.73, x1, -0.36)
        rect(cell, CONT, (x0 + x1) / 2 - 0.08, -0.59, (x0 + x1) / 2 + 0.08, -0.43)

    # Run the tie implant to the edge, where it merges with the mirrored neighbour
    rect(cell, PSD, 0, -TIE_HEIGHT, 0.49, -0.33)
    rect(cell, PSD, WIDTH - 0.49, -TIE_HEIGHT, WIDTH, -0.33)

    # Tie the well between them
    rect(cell, ACTIV, 0.97, -0.66, WIDTH - 0.97, -0.36)
    rect(cell, NWELL, 0.73, -0.90, WIDTH - 0.73, 0)
    for x in (1.18, WIDTH - 1.18):
        rect(cell, CONT, x - 0.08, -0.59, x + 0.08, -0.43)
    rect(cell, METAL1, 1.05, -0.62, WIDTH - 1.05, -0.40)
    rect(cell, METAL2, 1.05, -0.66, WIDTH - 1.05, -0.36)

    # Strap ground out to the edge rails
    rect(cell, METAL1, -0.145, -0.62, 0.42, -0.40)
    rect(cell, METAL1, WIDTH - 0.42, -0.62, WIDTH + 0.145, -0.40)
    rect(cell, METAL2, -0.145, -0.66, 0.42, -0.36)
    rect(cell, METAL2, WIDTH - 0.42, -0.66, WIDTH + 0.145, -0.36)

    # Stack vias onto the supply rails
    for track in (VSS_LEFT, VDD_TRACK, VSS_RIGHT):
        for via in (VIA1, VIA2):
            rect(cell, via, track[0] + 0.005, -0.605, track[1] - 0.005, -0.415)
        rail(cell, METAL3, track, -0.66, 0)
    return cell


# Left half of the precharge and mux leg
LEG = {
    ACTIV: [
        (0.275, -5.32, 1.085, -4.82),
        (0.275, -7.28, 1.085, -6.28),
    ],
    GATPOLY: [
        (0.615, -5.71, 0.745, -4.64),
        (0.615, -7.46, 0.745, -5.89),
        (0.615, -5.71, 1.445, -5.41),
        (0.615, -6.19, 1.445, -5.89),
        (1.125, -2.55, 1.255, -1.12),
        (1.125, -2.55, 1.445, -2.25),
    ],
    CONT: [
        (0.855, -1.58, 1.015, -1.42),
        (0.855, -1.98, 1.015, -1.82),
        (0.855, -2.90, 1.015, -2.74),
        (0.855, -3.75, 1.015, -3.59),
        (0.345, -5.15, 0.505, -4.99),
        (0.855, -5.15, 1.015, -4.99),
        (0.345, -6.61, 0.505, -6.45),
        (0.345, -7.11, 0.505, -6.95),
        (0.855, -6.61, 1.015, -6.45),
        (0.855, -7.11, 1.015, -6.95),
    ],
    METAL1: [
        (0.855, -7.16, 1.015, -1.37),
        (0.83, -1.645, 1.04, -1.355),
        (0.28, -5.23, 0.57, -4.91),
        (0.32, -7.18, 0.53, -6.40),
    ],
    VIA1: [
        (0.84, -1.595, 1.03, -1.405),
        (0.33, -5.165, 0.52, -4.975),
        (0.33, -7.125, 0.52, -6.935),
    ],
    METAL2: [
        (0.335, -1.645, 1.08, -1.355),
        (0.325, -5.43, 0.525, -4.71),
        (0.28, -7.13, 1.035, -6.93),
    ],
    VIA2: [
        (0.385, -1.595, 0.575, -1.405),
        (0.33, -5.165, 0.52, -4.975),
        (0.795, -7.125, 0.985, -6.935),
    ],
    METAL3: [
        (0.38, -1.645, 0.58, 0),
        (0.325, -7.70, 0.525, -4.925),
        (0.79, -7.70, 0.99, -6.885),
    ],
}

# Gate pick-ups and middle column of the leg
MIDDLE = {
    ACTIV: [
        (0.785, -2.10, WIDTH - 0.785, -1.30),
        (0.785, -3.02, WIDTH - 0.785, -2.62),
    ],
    GATPOLY: [
        (1.38, -3.20, 1.51, -2.25),
    ],
    CONT: [
        (1.365, -1.58, 1.525, -1.42),
        (1.365, -1.98, 1.525, -1.82),
        (1.365, -2.48, 1.525, -2.32),
        (1.365, -5.64, 1.525, -5.48),
        (1.365, -6.12, 1.525, -5.96),
    ],
    METAL1: [
        (1.34, -2.03, 1.55, -1.355),
        (1.28, -2.55, 1.61, -2.25),
        (1.28, -5.71, 1.61, -5.41),
        (1.28, -6.19, 1.61, -5.89),
    ],
    VIA1: [
        (1.35, -1.595, 1.54, -1.405),
        (1.35, -2.495, 1.54, -2.305),
        (1.35, -5.655, 1.54, -5.465),
        (1.35, -6.135, 1.54, -5.945),
    ],
    METAL2: [
        (1.345, -1.86, 1.545, -1.14),
        (0.74, -2.50, 1.59, -2.30),
        (0.74, -5.66, 1.59, -5.46),
        (1.30, -6.14, 2.15, -5.94),
    ],
    VIA2: [
        (1.35, -1.595, 1.54, -1.405),
        (0.795, -2.495, 0.985, -2.305),
        (0.795, -5.655, 0.985, -5.465),
        (1.905, -6.135, 2.095, -5.945),
    ],
    METAL3: [
        (0.79, -2.65, 1.135, -2.15),
        (0.79, -5.86, 1.135, -5.26),
        (1.755, -6.34, 2.10, -5.74),
    ],
    VIA3: [
        (0.795, -2.495, 0.985, -2.305),
        (0.795, -5.655, 0.985, -5.465),
        (1.905, -6.135, 2.095, -5.945),
    ],
    METAL4: [
        (0.745, -2.50, 1.545, -2.30),
        (1.345, -7.70, 1.545, -2.30),
        (0.79, -7.70, 0.99, -5.415),
        (1.90, -7.70, 2.10, -5.895),
    ],
}

# Cross-coupled keeper under the equaliser, its drains on the bit-line contacts in LEG.
# The two gate pads sit at different heights, so that each Metal1 strap can cross to the far line.
KEEPER = {
    ACTIV: [
        (0.785, -3.82, WIDTH - 0.785, -3.52),
    ],
    GATPOLY: [
        (1.125, -4.26, 1.255, -3.34),
        (1.125, -4.26, 1.425, -3.96),
        (1.635, -4.74, 1.765, -3.34),
        (1.465, -4.74, 1.765, -4.44),
    ],
    CONT: [
        (1.365, -3.75, 1.525, -3.59),
        (1.195, -4.19, 1.355, -4.03),
        (1.535, -4.67, 1.695, -4.51),
    ],
    METAL1: [
        (1.34, -3.80, 1.55, -3.32),
        (1.195, -4.24, WIDTH - 0.955, -3.98),
        (0.955, -4.72, 1.695, -4.46),
    ],
    VIA1: [
        (1.35, -3.565, 1.54, -3.375),
    ],
    METAL2: [
        (1.345, -3.81, 1.545, -3.07),
    ],
    VIA2: [
        (1.35, -3.565, 1.54, -3.375),
    ],
}
LEG_BOTTOM = -7.70


def leg():
    cell = gdstk.Cell("precharge_mux")

    # Draw the left half and its mirror image
    for layer, boxes in LEG.items():
        for x0, y0, x1, y1 in boxes:
            rect(cell, layer, x0, y0, x1, y1)
            rect(cell, layer, WIDTH - x1, y0, WIDTH - x0, y1)

    # Draw the middle and the keeper
    for table in (MIDDLE, KEEPER):
        for layer, boxes in table.items():
            for box in boxes:
                rect(cell, layer, *box)

    # Run the supply rails down to the bottom edge
    for track in (VSS_LEFT, VDD_TRACK, VSS_RIGHT):
        rail(cell, METAL3, track, LEG_BOTTOM, -0.66)

    # Add the well and implant of the pMOS rows
    rect(cell, NWELL, -0.035, -5.72, WIDTH + 0.035, -0.97)
    rect(cell, NWELL, 0.73, -1.0, WIDTH - 0.73, -0.85)
    rect(cell, PSD, 0, -5.64, WIDTH, -TIE_HEIGHT)
    return cell


def colpair(unit=None, tie_row=None):
    unit = unit or core()
    tie_row = tie_row or ties()
    cell = gdstk.Cell("colpair")
    base = -LEG_BOTTOM

    # Stack the cells in mirrored pairs between two tie rows
    for row in range(ROWS):
        if row % 2:
            cell.add(gdstk.Reference(unit, (0, base + (row + 1) * HEIGHT), x_reflection=True))
        else:
            cell.add(gdstk.Reference(unit, (0, base + row * HEIGHT)))
    top = base + ROWS * HEIGHT
    cell.add(gdstk.Reference(tie_row, (0, base)))
    cell.add(gdstk.Reference(tie_row, (0, top), x_reflection=True))
    cell.add(gdstk.Reference(leg(), (0, base)))

    # Label the word lines at the left edge and the bit lines at the top
    for row in range(ROWS):
        label(cell, METAL2, f"WL{row}", 0.2, base + (row + 0.5) * HEIGHT)
    label(cell, METAL3, "BL", sum(BL_TRACK) / 2, top)
    label(cell, METAL3, "BLB", sum(BLB_TRACK) / 2, top)

    # Label the rest at the bottom edge
    for text, layer, x in (
        ("VSS", METAL3, 0),
        ("RBL", METAL3, 0.425),
        ("WBL", METAL3, 0.89),
        ("VDD", METAL3, WIDTH / 2),
        ("WBLB", METAL3, WIDTH - 0.89),
        ("RBLB", METAL3, WIDTH - 0.425),
        ("RSELB", METAL4, 0.89),
        ("PREB", METAL4, WIDTH / 2),
        ("WSEL", METAL4, WIDTH - 0.89),
    ):
        label(cell, layer, text, x, 0.1)

    rect(cell, BOUNDARY, 0, 0, WIDTH, top + TIE_HEIGHT)
    return cell


def bitcell(unit, tie_row):
    cell = gdstk.Cell("bitcell")

    # Add one tie row, as at the ends of the array, so that the cell checks on its own
    cell.add(gdstk.Reference(unit), gdstk.Reference(tie_row))
    label(cell, METAL3, "BL", sum(BL_TRACK) / 2, HEIGHT / 2)
    label(cell, METAL3, "BLB", sum(BLB_TRACK) / 2, HEIGHT / 2)
    label(cell, METAL3, "VDD", sum(VDD_TRACK) / 2, HEIGHT / 2)
    label(cell, METAL3, "VSS", 0, HEIGHT / 2)
    label(cell, METAL2, "WL", 0.2, HEIGHT / 2)
    return cell


def write(cell, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = GDS / f"{name}.gds"
    library.write_gds(path)
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    GDS.mkdir(parents=True, exist_ok=True)

    # Draw the bitcell
    print(f"bitcell: {WIDTH} x {HEIGHT} um, {WIDTH * HEIGHT:.2f} um2")
    unit, tie_row = core(), ties()
    write(bitcell(unit, tie_row), "bitcell")

    # Draw the column pair
    pair = colpair(unit, tie_row)
    height = -LEG_BOTTOM + ROWS * HEIGHT + TIE_HEIGHT
    (left, _), (right, _) = pair.bounding_box()
    print(f"colpair: {WIDTH} x {height:.2f} um, drawn from x = {left:.3f} to {right:.3f} um")
    write(pair, "colpair")


if __name__ == "__main__":
    main()
