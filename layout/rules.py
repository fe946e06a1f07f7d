"""Latch-up and wide-metal spacing checks"""

import math
import sys
from bisect import bisect_left, bisect_right

import gdstk

GRID = 0.001
TOLERANCE = GRID / 2

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
LATCHUP_REACH = 20.0

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, line wider than, run longer than, minimum space (um)
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[("Mn.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[("Mn.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RULES = ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]


class CheckError(Exception):
    pass


def load(path, name=None):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if name:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise CheckError(f"{path} has no cell named {name}")
        return cells[0]

    tops = library.top_level()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has several top cells ({names}), name one")
    return tops[0]


def shapes(cell, key):
    layer, datatype = key
    return cell.get_polygons(layer=layer, datatype=datatype)


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def signed_area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])) / 2


def boundary(polygons):
    """Edges as (start, end, sign) segments per direction and line offset.

    Sign -1 marks a segment that runs against the direction. The outside of the
    shape lies toward lower offset for sign +1 and toward higher offset for -1.
    """
    # Collect edges with every polygon turned counterclockwise
    events = {}
    for polygon in polygons:
        points = [tuple(point) for point in polygon.points]
        if signed_area(points) < 0:
            points.reverse()
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            length = math.hypot(x1 - x0, y1 - y0)
            if length < TOLERANCE:
                continue
            ux, uy = (x1 - x0) / length, (y1 - y0) / length
            sign = 1
            if ux < -1e-12 or (abs(ux) <= 1e-12 and uy < 0):
                ux, uy, sign = -ux, -uy, -1
            direction = (round(ux, 9) + 0.0, round(uy, 9) + 0.0)
            offset = round(ux * y0 - uy * x0, 4)
            start, end = sorted((ux * x0 + uy * y0, ux * x1 + uy * y1))
            line = events.setdefault(direction, {}).setdefault(offset, [])
            line += [(round(start, 4), sign), (round(end, 4), -sign)]

    # Sum the segments along each line. The keyhole bridges that gdstk uses for holes
    # are drawn once in each direction, so they cancel, and collinear pieces join up.
    lines = {}
    for direction, offsets in events.items():
        for offset, line in offsets.items():
            line.sort()
            segments = []
            net = 0
            previous = None
            for position, step in line:
                if net and previous is not None and position > previous:
                    if segments and segments[-1][1] == previous and segments[-1][2] == net:
                        segments[-1][1] = position
                    else:
                        segments.append([previous, position, net])
                net += step
                previous = position
            if segments:
                lines.setdefault(direction, {})[offset] = segments
    return lines


def facing_pairs(metal, wide, space, run):
    """Metal edges facing a wide-line edge closer than space over more than run."""
    found = {}
    for direction, wide_lines in wide.items():
        metal_lines = metal.get(direction, {})
        offsets = sorted(metal_lines)
        ux, uy = direction

        # Look only at lines closer than the space
        for wide_offset, wide_segments in wide_lines.items():
            low = bisect_right(offsets, wide_offset - space + TOLERANCE)
            high = bisect_left(offsets, wide_offset + space - TOLERANCE)
            for metal_offset in offsets[low:high]:
                gap = metal_offset - wide_offset
                if abs(gap) < TOLERANCE:
                    continue
                for wide_start, wide_end, wide_sign in wide_segments:
                    if (gap < 0) != (wide_sign > 0):
                        continue
                    for metal_start, metal_end, metal_sign in metal_lines[metal_offset]:
                        if metal_sign != -wide_sign:
                            continue
                        start, end = max(wide_start, metal_start), min(wide_end, metal_end)
                        if end - start <= run + TOLERANCE:
                            continue
                        low_offset, high_offset = sorted((wide_offset, metal_offset))
                        key = (direction, low_offset, high_offset, start, end)
                        along = (start + end) / 2
                        across = (low_offset + high_offset) / 2
                        x = along * ux - across * uy
                        y = along * uy + across * ux
                        found[key] = (abs(gap), end - start, x, y)
    return list(found.values())


def check_wide_space(cell):
    violations = []
    for layer in dict.fromkeys(layer for _, layer, _, _, _ in WIDE_SPACE):
        metal = merge(shapes(cell, METALS[layer]))
        if not metal:
            continue
        metal_edges = boundary(metal)
        print(f"{layer}: {len(metal)} merged shapes")

        for rule, _, width, run, space in (entry for entry in WIDE_SPACE if entry[1] == layer):
            # Open by half the width. A line of exactly the width vanishes, so only wider ones remain.
            core = gdstk.offset(metal, -width / 2, join="miter", precision=GRID)
            wide = gdstk.offset(core, width / 2, join="miter", precision=GRID, use_union=True)
            pairs = facing_pairs(metal_edges, boundary(wide), space, run) if wide else []
            print(f"  {rule}: wide shapes {len(wide)}, close pairs {len(pairs)}")
            for gap, length, x, y in sorted(pairs, key=lambda pair: (pair[3], pair[2])):
                violations.append((
                    rule,
                    f"{rule} {layer} space {gap:.3f} um < {space:g} um over {length:.3f} um at ({x:.3f}, {y:.3f})",
                ))
    return violations


def check_latchup(cell):
    activ = shapes(cell, ACTIV)
    outside = shapes(cell, NWELL) + shapes(cell, PWELL_BLOCK)

    # Derive N+ active and the substrate tie in the PWell as the kit deck does
    nplus = gdstk.boolean(
        gdstk.boolean(activ, shapes(cell, PSD) + shapes(cell, NSD_BLOCK), "not", precision=GRID),
        outside, "not", precision=GRID)
    tie = gdstk.boolean(
        gdstk.boolean(activ, shapes(cell, PSD), "and", precision=GRID),
        outside, "not", precision=GRID)
    print(f"LU.b: {len(nplus)} N+ areas in the PWell, {len(tie)} substrate ties")

    # Grow the ties one grid step past the reach. The round join is a polygon whose
    # chords cut up to 0.6 nm inside the true circle.
    reach = gdstk.offset(tie, LATCHUP_REACH + GRID, join="round", tolerance=GRID,
                         precision=GRID, use_union=True)
    beyond = gdstk.boolean(nplus, reach, "not", precision=GRID)

    # Skip slivers left by rounding to the grid
    boxes = sorted(polygon.bounding_box() for polygon in beyond if polygon.area() >= GRID * GRID)
    violations = []
    for (x0, y0), (x1, y1) in boxes:
        violations.append((
            "LU.b",
            f"LU.b Activ N+ farther than {LATCHUP_REACH:g} um from a substrate tie "
            f"in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})",
        ))
    return violations


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 layout/rules.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    path = argv[0]
    name = argv[1] if len(argv) == 2 else None

    # Read the top cell
    print(f"reading {path}")
    try:
        cell = load(path, name)
        layers = [ACTIV, *METALS.values()]
        if not any(shapes(cell, key) for key in layers):
            raise CheckError(f"cell {cell.name} has no Activ or metal shapes to check")
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"top cell {cell.name}")

    violations = check_latchup(cell) + check_wide_space(cell)

    # Report each violation and a count per rule
    for _, text in violations:
        print(text)
    for rule in RULES:
        count = sum(1 for found, _ in violations if found == rule)
        print(f"{rule}: {count} violation{'' if count == 1 else 's'}")
    print("FAIL" if violations else "PASS")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
