# Column periphery layout
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
BOUNDARY = (189, 0)

PITCH = 0.42
RAIL = 0.44
ROW_GAP = 0.22
FIRST_TRACK = RAIL + 0.35
SUPPLIES = ("VDD", "VSS")

# Bit-line ports under the Metal3 lines of the column pair
RBL_X, WBL_X, WBLB_X, RBLB_X = 0.51, 0.92, 1.97, 2.38

WRITE_DRIVER_ROWS = [
    ("p", "XCM1 XCM2"),
    ("p", "XDBP XWBP XGLP1 XGLP2 XGRP1 XGRP2 XCKP"),
    ("n", "XDBN XWBN XGLN1 XGLN2 XGRN1 XGRN2 XCKN"),
    ("p", "XFWP XP1P XP2P1 XP2P2"),
    ("n", "XCLAMP XPDL XPDR XFWN XP1N XP2N1 XP2N2"),
]

# A row's optional third item fixes its Metal3 tracks from the top. In the input row SN and SP
# each span the whole row, since each latch nMOS at one end takes its gate from the other side,
# so they sit one each side of the shared DN and DP track, and an empty track keeps each from
# the read lines and from TAIL.
SENSE_AMP_ROWS = [
    ("n", "~XCNA ~XINA1 ~XINA2 | XINB2 XINB1 XCNB", "RBL RBLB / - / SN / DN DP / SP / - / TAIL"),
    ("n", "~XISBN ~XISN ~XTAIL1 | XTAIL2 XIRN XIRBN"),
    ("p", "~XRDN ~XRSN ~XCPA | XCPB XRSP XRDP"),
    ("p", "~XISBP ~XISP | XIRP XIRBP XQP"),
    ("p", "XSPA XSPB XRPA XRPB XKP"),
    ("n", "XSNA XSNB XRNA XRNB XKN XQN"),
]

# The first three rows are drawn as mirror images about the TAIL spine, and the two halves' spines
# mirror about it, so that each side of the latch sees the same wires and neighbours
SENSE_AMP_SPINES = ("SETB", "SET", "SN", "DN", "TAIL", "DP", "SP", "RESET", "RESETB")

PCELL_SCRIPT = r"""
import os, sys
python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib
kind, name, out = sys.argv[1:4]
params = dict(item.split("=", 1) for item in sys.argv[4:])
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
variant = layout.create_cell(kind, "SG13_dev", params)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
"""

_pcells = {}


def rect(shapes, layer, x0, y0, x1, y1):
    shapes.append(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                  layer=layer[0], datatype=layer[1]))


def square(shapes, layer, x, y, size):
    rect(shapes, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    return [shape.bounding_box() for shape in cell.polygons if (shape.layer, shape.datatype) == layer]


def extent(cell, layer):
    found = boxes(cell, layer)
    return (min(box[0][0] for box in found), min(box[0][1] for box in found),
            max(box[1][0] for box in found), max(box[1][1] for box in found))


def pcell(kind, **params):
    name = re.sub(r"[^A-Za-z0-9_]", "p", kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()))
    if name in _pcells:
        return _pcells[name]

    # Draw each PCell once, in its own KLayout process
    path = BUILD / "pcells" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        print(f"  drawing PCell {name}", flush=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, "-c", PCELL_SCRIPT, kind, name, str(path), *arguments], check=True)
    _pcells[name] = gdstk.read_gds(str(path)).cells[0]
    return _pcells[name]


def read_netlist(name):
    """Instances of spice/NAME.sp as {instance: (model, nodes, w, l)}."""
    devices = {}
    for line in (ROOT / "spice" / f"{name}.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        sizes = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nodes[-1], nodes[:-1], sizes["w"].rstrip("u"), sizes["l"].rstrip("u"))
    return devices


class Row:
    """Single MOS devices under one supply rail, with y measured from the rail's top edge.

    A name written ~NAME is drawn as the mirror image: drain strip on the left, source strip on
    the right and the gate contact left of the device. A "|" marks the row's mirror line, the
    middle of the gap after the device before it. x0 is the first device's active left edge.
    """

    def __init__(self, kind, names, devices, x0=0.6, track_order=None):
        self.kind = kind
        self.track_order = track_order
        self.shapes, self.references, self.pins = [], [], []
        self.active_top = -RAIL - 0.36
        self.active_bottom = self.bottom = 0.0
        self.active_left = x0
        self.mirror = None
        self.tracks = {}
        x, previous_flipped = x0, True
        for name in names:
            if name == "|":
                self.mirror = x - 0.285
                continue
            flipped = name.startswith("~")
            name = name.lstrip("~")
            model, (drain, gate, source, _), w, l = devices[name]

            # A mirrored device after a plain one would put both gate contacts in one gap
            if flipped and not previous_flipped:
                x += 0.6
            previous_flipped = flipped

            # Place the device with its active top on the row line
            device = pcell("pmos" if "pmos" in model else "nmos", w=f"{w}u", l=f"{l}u", ng="1")
            ax0, ay0, ax1, ay1 = extent(device, ACTIV)
            dx, dy = x - ax0, self.active_top - ay1
            self.references.append(gdstk.Reference(device, (dx, dy)))
            bottom, width = dy + ay0, ax1 - ax0
            self.active_bottom = min(self.active_bottom, bottom)

            # Run supply strips up to the rail and give the others a via pad
            strips = sorted(boxes(device, M1), key=lambda box: box[0][0])
            if flipped:
                strips.reverse()
            for net, ((sx0, sy0), (sx1, sy1)) in ((source, strips[0]), (drain, strips[-1])):
                sx0, sx1, sy0, sy1 = sx0 + dx, sx1 + dx, sy0 + dy, sy1 + dy
                centre = (sx0 + sx1) / 2
                if net in SUPPLIES:
                    rect(self.shapes, M1, sx0, sy1 - 0.01, sx1, -RAIL + 0.01)
                else:
                    rect(self.shapes, M1, centre - 0.105, sy0, centre + 0.105, sy0 + 0.45)
                    self.pins.append((net, centre, sy0 + 0.145))

            # Take the gate out below the device to a contact beside the drain.
            # The contact sits one pitch from the drain via so that three stubs fit the device.
            (gx0, _), (gx1, _) = boxes(device, GATPOLY)[0]
            gx0, gx1 = gx0 + dx, gx1 + dx
            pad, pad_y = (x - 0.27 if flipped else x + width + 0.27), bottom - 0.335
            rect(self.shapes, GATPOLY, gx0, bottom - 0.2, gx1, bottom + 0.01)
            if flipped:
                rect(self.shapes, GATPOLY, pad - 0.15, pad_y - 0.15, gx1, pad_y + 0.15)
            else:
                rect(self.shapes, GATPOLY, gx0, pad_y - 0.15, pad + 0.15, pad_y + 0.15)
            square(self.shapes, CONT, pad, pad_y, 0.16)
            square(self.shapes, M1, pad, pad_y, 0.31)
            self.pins.append((gate, pad, pad_y))

            self.bottom = min(self.bottom, pad_y - 0.155)
            x += width + 0.57
        self.right = x
        self.nets = {pin[0] for pin in self.pins}

    def assign_tracks(self, spines, edge_nets, partners=None):
        """Pack one Metal3 track for each net, from the left; nets in edge_nets start at the left edge.

        A net whose mirror partner (in partners) already has a track takes the same one where it
        is free, so that both see the same neighbours.
        """
        partners = partners or {}
        if self.track_order:
            if edge_nets:
                raise SystemExit(f"a row with a track order takes no left port, but {edge_nets} start in it")
            return self.place_tracks(spines)
        spans = [(*self.span(net, spines, net in edge_nets), net) for net in self.nets]
        ends = []
        for left, right, net in sorted(spans):
            index = next((index for index, end in enumerate(ends) if left >= end + 0.22), len(ends))
            partner = self.tracks.get(partners.get(net), (None,))[0]
            if partner is not None and left >= ends[partner] + 0.22:
                index = partner
            if index == len(ends):
                ends.append(0)
            ends[index] = right
            self.tracks[net] = (index, left, right)
        self.bottom = min(self.bottom, -FIRST_TRACK - PITCH * (len(ends) - 1) - 0.1)

    def span(self, net, spines, from_edge=False):
        """Left and right end of a net's track: its pins and its spine, at least 0.75 um long."""
        xs = [x for name, x, _ in self.pins if name == net] + ([spines[net]] if net in spines else [])
        left = 0 if from_edge else min(xs) - 0.145
        return left, max(max(xs) + 0.145, left + 0.75)

    def place_tracks(self, spines):
        """Put the nets on the tracks that track_order names, groups separated by "/" from the top; "-" leaves a track empty."""
        groups = [[net for net in group.split() if net != "-"] for group in self.track_order.split("/")]
        placed = {net: index for index, group in enumerate(groups) for net in group}
        if set(placed) != self.nets:
            raise SystemExit(f"track order {self.track_order!r} does not name the row's nets {sorted(self.nets)}")
        for net in self.nets:
            self.tracks[net] = (placed[net], *self.span(net, spines))
        for group in groups:
            spans = sorted(self.tracks[net][1:] for net in group)
            if any(later[0] < earlier[1] + 0.22 for earlier, later in zip(spans, spans[1:])):
                raise SystemExit(f"nets {group} overlap on one track")
        self.bottom = min(self.bottom, -FIRST_TRACK - PITCH * (len(groups) - 1) - 0.1)

    def track_y(self, net):
        return -FIRST_TRACK - PITCH * self.tracks[net][0]

    def draw(self, cell, top, width, spines, points, well_below=False):
        shapes = []
        supply = "VDD" if self.kind == "p" else "VSS"

        # Draw the rail over its tie strip
        rect(shapes, M1, 0, -RAIL, width, 0)
        rect(shapes, ACTIV, 0.3, -0.40, width - 0.3, -0.04)
        for index in range(int((width - 0.9) / 0.5) + 1):
            square(shapes, CONT, 0.45 + 0.5 * index, -0.22, 0.16)
        points.setdefault(supply, []).append(top - RAIL / 2)
        points.setdefault("rails", []).append((supply, top - RAIL / 2))

        # Add the well and implants.
        # Two pMOS rows share one well, because the gap between them is under the NWell space.
        if self.kind == "p":
            well_bottom = self.bottom - ROW_GAP if well_below else self.active_bottom - 0.31
            rect(shapes, NWELL, 0, well_bottom, width, 0.2)
            rect(shapes, PSD, self.active_left - 0.18, self.active_bottom - 0.3, self.right - 0.39, self.active_top + 0.3)
        else:
            rect(shapes, PSD, 0.27, -0.43, width - 0.27, -0.01)

        # Drop a Metal2 stub from each pin to its track
        for net, x, y in self.pins:
            track = self.track_y(net)
            square(shapes, VIA1, x, y, 0.19)
            square(shapes, VIA2, x, track, 0.19)
            low, high = min(y, track) - 0.145, max(y, track) + 0.145
            rect(shapes, M2, x - 0.1, low, x + 0.1, max(high, low + 0.75))

        # Draw the tracks and their vias to the spines
        for net, (_, left, right) in self.tracks.items():
            track = self.track_y(net)
            rect(shapes, M3, left, track - 0.1, right, track + 0.1)
            if net in spines:
                square(shapes, VIA2 if net in SUPPLIES else VIA3, spines[net], track, 0.19)
                points.setdefault(net, []).append(top + track)

        for shape in shapes:
            cell.add(shape.translate(0, top))
        for shape in self.shapes:
            cell.add(shape.copy().translate(0, top))
        for reference in self.references:
            cell.add(gdstk.Reference(reference.cell, (reference.origin[0], reference.origin[1] + top)))


def cap_field(devices, width):
    """Corners and sizes (x, y) of the three cap_cmim: the ballast at the top right, C2 and C1 side by side under it."""
    (c1, h1), (c2, h2), (cb, hb) = (cap_size(devices, name) for name in ("XC1", "XC2", "XCB"))
    right, top = width - 0.1, 0.2
    left = right - max(cb + 1.2, c1 + c2 + 3.0)
    tier_top = top - hb - 1.2 - 0.4
    ballast = (right - cb - 0.6, top - hb - 0.6)
    second = (left + 0.6, tier_top - 0.6 - h2)
    first = (right - 0.6 - c1, tier_top - 0.6 - h1)
    return {"XCB": (ballast, (cb, hb)), "XC1": (first, (c1, h1)), "XC2": (second, (c2, h2))}


def cap_size(devices, name):
    """Width (x) and length (y) of a cap_cmim, in um."""
    return float(devices[name][2]), float(devices[name][3])


def draw_caps(cell, devices, field, spines, points):
    shapes = []
    for name, ((x, y), (w, h)) in field.items():
        cell.add(gdstk.Reference(pcell("cmim", w=f"{w}u", l=f"{h}u"), (x, y)))
    (_, ballast_y), (_, ballast) = field["XCB"]
    (x1, y1), (c1, h1) = field["XC1"]
    (x2, y2), (c2, h2) = field["XC2"]

    # Join the top plates and take them down to Metal4 below C2.
    # Cover each MIM with TopMetal1, because a small cap's own plate is under the TopMetal1 width.
    neg = devices["XC1"][1][0]
    rect(shapes, TM1, x2, max(y1 + h1, y2 + h2) - 1.0, x1 + c1, ballast_y + 1.0)
    rect(shapes, TM1, x1, y1, x1 + c1, y1 + h1)
    rect(shapes, TM1, x2, y2, x2 + c2, y2 + h2)
    island_x, island_y = spines[neg], y2 - 1.2
    rect(shapes, TM1, island_x - 0.82, island_y - 0.82, island_x + 0.82, y2 + 1.0)
    square(shapes, TOPVIA1, island_x, island_y, 0.42)
    square(shapes, M5, island_x, island_y, 0.62)
    square(shapes, VIA4, island_x, island_y, 0.19)
    points[neg].append(island_y)

    # Meet the bottom plates of C1 and C2 from their spines
    for name, y in (("XC1", y1), ("XC2", y2)):
        plate = devices[name][1][1]
        square(shapes, VIA4, spines[plate], y - 0.3, 0.19)
        points[plate].append(y - 0.3)

    # Stack the ballast plate down to the VSS spine
    x, y = spines["VSS"], ballast_y + ballast + 0.3
    for layer in (VIA2, VIA3, VIA4):
        square(shapes, layer, x, y, 0.19)
    for layer in (M3, M4):
        rect(shapes, layer, x - 0.1, y - 0.37, x + 0.1, y + 0.37)
    points["VSS"].append(y)

    for shape in shapes:
        cell.add(shape)
    return min(island_y - 0.82, y1 - 0.6)


def draw_block(name, devices, rows, top_ports, left_ports, keep_clear=(), caps=False, order=(), centre=None,
               mirror_ports=(), min_width=0.0):
    """Rows from the top down with Metal4 spines over them and the supply spines on Metal2 at the right.

    top_ports gives the x of each port on the top edge. Spines keep one pitch away from those
    places and from the places in keep_clear. The nets in order take the first free slots from
    the left, in that order; the others then go near their pins. With a centre net, the nets
    in order sit on consecutive slots around that net's spine instead, and every row with a
    mirror line is moved so that the line falls on it. For each pair (A, B) in mirror_ports,
    port B crosses the top on Metal5 to the mirror image of port A's place, where its spine runs.
    """
    cell = gdstk.Cell(name)
    rows_spec = [(spec[0], spec[1], spec[2] if len(spec) > 2 else None) for spec in rows]
    rows = [Row(kind, names.split(), devices, track_order=order_) for kind, names, order_ in rows_spec]
    jogs, partners = {}, {}
    if centre:
        # The mirror line goes as far left as every mirrored row allows, off the slot grid if need be
        fixed = [*top_ports.values(), *keep_clear]
        middle = round(max(row.mirror - row.active_left + 0.6 for row in rows if row.mirror is not None), 3)
        places = [middle + PITCH * (at - order.index(centre)) for at in range(len(order))]
        if not all(abs(x - other) > PITCH - 0.001 for x in places for other in fixed):
            raise SystemExit(f"{name}: the spines around {centre} at x {middle:.2f} come too close to a port")
        rows = [Row(row.kind, names.split(), devices, 0.6 + middle - row.mirror, order_) if row.mirror is not None else row
                for row, (_, names, order_) in zip(rows, rows_spec)]
        jogs = {second: round(2 * middle - top_ports[first], 3) for first, second in mirror_ports}
        pairs = [*mirror_ports, *zip(order[:order.index(centre)], reversed(order[order.index(centre) + 1:]))]
        partners = {**dict(pairs), **{second: first for first, second in pairs}}

    # Size the cell and set the fixed spines
    width = max(max(row.right for row in rows) + 0.15 + PITCH + 0.45, min_width)
    if caps:
        (c1, _), (c2, _), (cb, _) = (cap_size(devices, name) for name in ("XC1", "XC2", "XCB"))
        width = max(width, cb + 1.9, c1 + c2 + 3.7)
    spines = {"VSS": width - 0.45, "VDD": width - 0.45 - PITCH, **top_ports, **jogs}
    fixed = [*top_ports.values(), *jogs.values(), *keep_clear]
    slots = [0.45 + PITCH * index for index in range(int((spines["VDD"] - 0.66) / PITCH))]
    slots = [x for x in slots if all(abs(x - other) > PITCH - 0.001 for other in fixed)]
    field = cap_field(devices, width) if caps else {}

    # Give every net that leaves its row a spine near its pins, the capacitor nets first
    rows_of, xs = {}, {}
    for index, row in enumerate(rows):
        for net, x, _ in row.pins:
            rows_of.setdefault(net, set()).add(index)
            xs.setdefault(net, []).append(x)
    ranges = {}
    if caps:
        for cap in ("XC1", "XC2"):
            (x, _), (size, _) = field[cap]
            ranges[devices[cap][1][1]] = (x - 0.4, x + size + 0.4)
        # Keep the TopMetal1 drop under C2 1.64 um clear of the C1 plate
        (x, _), (size, _) = field["XC2"]
        ranges[devices["XC2"][1][0]] = (x + 0.1, x + size - 0.7)
    if centre:
        for at, net in enumerate(order):
            spines[net] = round(middle + PITCH * (at - order.index(centre)), 3)
        slots = [x for x in slots if all(abs(x - spines[net]) > PITCH - 0.001 for net in order)]
        if spines[order[-1]] > spines["VDD"] - PITCH + 0.001:
            raise SystemExit(f"{name}: the spines around {centre} reach the supply spines")
    else:
        for net, x in zip(order, [x for x in slots if x not in spines.values()]):
            spines[net] = x
    wanted = [net for net in rows_of if net not in spines and (len(rows_of[net]) > 1 or net in ranges)]
    wanted.sort(key=lambda net: (net not in ranges, ranges[net][1] - ranges[net][0] if net in ranges else 0,
                                 sum(xs[net]) / len(xs[net])))
    for net in wanted:
        low, high = ranges.get(net, (0, width))
        free = [x for x in slots if low <= x <= high and x not in spines.values()]
        if not free:
            raise SystemExit(f"{name}: no free Metal4 slot for {net} between x {low:.2f} and {high:.2f}")
        spines[net] = min(free, key=lambda x: abs(x - sum(xs[net]) / len(xs[net])))

    # Route and draw the rows, each left port on a track of the first row that uses it
    points, rails, labels = {}, [], []
    top = 0.0
    for row, below in zip(rows, rows[1:] + [None]):
        edge_nets = [net for net in left_ports if net in row.nets and not any(net == label[0] for label in labels)]
        row.assign_tracks(spines, edge_nets, partners if row.mirror is not None else None)
        for net in edge_nets:
            y = top + row.track_y(net)
            labels.append((net, M3, 0, y - 0.1, 0.4, y + 0.1))
        row.draw(cell, top, width, spines, points, below is not None and below.kind == row.kind == "p")
        rails.append(("VDD" if row.kind == "p" else "VSS", top))
        top += row.bottom - ROW_GAP
    bottom = top + ROW_GAP
    if caps:
        bottom = min(bottom, draw_caps(cell, devices, field, spines, points))
    edge_top, edge_bottom = 0.3, bottom - 0.1

    # Join the rails to the supply spines
    shapes = []
    for net, y in points.pop("rails"):
        square(shapes, VIA1, spines[net], y, 0.19)

    # Step the top ports up to Metal3 above the first row's tracks
    for net, x in top_ports.items():
        square(shapes, VIA3, x, -0.3, 0.19)
        rect(shapes, M3, x - 0.1, -0.445, x + 0.1, edge_top)
        labels.append((net, M3, x - 0.1, edge_top - 0.4, x + 0.1, edge_top))
        points[net].append(-0.3)

        # A mirrored port steps up to Metal5 over its via and crosses to its spine
        if net in jogs:
            rect(shapes, M4, x - 0.1, -0.445, x + 0.1, edge_top)
            square(shapes, VIA4, x, -0.3, 0.19)
            square(shapes, VIA4, jogs[net], -0.3, 0.19)
            rect(shapes, M5, min(x, jogs[net]) - 0.145, -0.4, max(x, jogs[net]) + 0.145, -0.2)

    # Draw the spines
    for net, x in spines.items():
        ys = points[net]
        rect(shapes, M2 if net in SUPPLIES else M4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

    # Label the ports, the supplies on their first rails
    for net in SUPPLIES:
        y = next(y for supply, y in rails if supply == net)
        labels.append((net, M1, 0.1, y - RAIL + 0.02, 1.0, y - 0.02))
    for net, layer, x0, y0, x1, y1 in labels:
        rect(shapes, (layer[0], 2), x0, y0, x1, y1)
        shapes.append(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=25))
    rect(shapes, BOUNDARY, 0, edge_bottom, width, edge_top)
    for shape in shapes:
        cell.add(shape)

    # Move the origin to the lower left corner
    for polygon in cell.polygons:
        polygon.translate(0, -edge_bottom)
    for reference in cell.references:
        reference.origin = (reference.origin[0], reference.origin[1] - edge_bottom)
    for text in cell.labels:
        text.origin = (text.origin[0], text.origin[1] - edge_bottom)
    return cell


def write_driver():
    devices = read_netlist("write_driver")
    # The read lines pass over the driver on Metal4, so no spine runs beside them
    clear = [x + step for x in (RBL_X, RBLB_X) for step in (-PITCH, 0, PITCH)]
    return draw_block("write_driver", devices, WRITE_DRIVER_ROWS, {"WBL": WBL_X, "WBLB": WBLB_X},
                      ["D", "WEN", "NBLF", "LOWV"], keep_clear=clear, caps=True)


def sense_amp(min_width=0.0):
    # Draw it at least as wide as the write driver above, so that the supply spines run straight
    devices = read_netlist("sense_amp")
    return draw_block("sense_amp", devices, SENSE_AMP_ROWS, {"RBL": RBL_X, "RBLB": RBLB_X}, ["SAE", "Q"],
                      keep_clear=(WBL_X, WBLB_X), order=SENSE_AMP_SPINES, centre="TAIL",
                      mirror_ports=[("RBL", "RBLB")], min_width=min_width)


def size(cell):
    """Width and height of a cell's boundary."""
    (x0, y0), (x1, y1) = next(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == BOUNDARY)
    return x1 - x0, y1 - y0


def main():
    (BUILD / "gds").mkdir(parents=True, exist_ok=True)
    print("Drawing write_driver", flush=True)
    driver = write_driver()
    print("Drawing sense_amp", flush=True)
    sense = sense_amp(size(driver)[0])
    for cell in (driver, sense):
        # Write the cell with its PCells
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        path = BUILD / "gds" / f"{cell.name}.gds"
        library.write_gds(str(path))

        # Report the outline and the ports
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"  {cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
        for text in cell.labels:
            print(f"  {text.text:6s} layer {text.layer:3d}  x {text.origin[0]:6.3f}  y {text.origin[1]:6.3f}")
        print(f"  wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
