# Capacitor network layout
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

# via layer: (metal below, metal above, cut size, pad size)
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.38),
    "Via2": ("Metal2", "Metal3", 0.19, 0.38),
    "Via3": ("Metal3", "Metal4", 0.19, 0.38),
    "Via4": ("Metal4", "Metal5", 0.19, 0.38),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

# capacitor array
UNIT = 9.1                   # MIM side of the 125 fF unit
PLATE = 0.6                  # Metal5 bottom plate beyond the MIM
GAP_X = 5.0                  # Metal5 space between columns, also the spine channel
GAP_Y = 2.0                  # Metal5 space between rows
PITCH_X = UNIT + 2 * PLATE + GAP_X
PITCH_Y = UNIT + 2 * PLATE + GAP_Y
COLUMNS = 10                 # active units a row, in two halves of five
ROWS = 10
TRIM = 1.78                  # MIM side of the 5 fF trim unit
X_ARRAY = 10.0               # MIM of the left dummy column

# switch rows
N_BOTTOM = 1.7               # NMOS active bottom above the row origin
N_HEIGHT = 5.0
GAP_HEIGHT = 1.5
P_TOP = N_BOTTOM + N_HEIGHT + GAP_HEIGHT + 5.0
TAP_N = P_TOP + 0.7          # ntap active bottom
ROW_HEIGHT = TAP_N + 1.0 + 0.3
COLUMN = 0.6                 # Metal3 stub pitch inside a cell
TRACK = 0.6                  # Metal2 track pitch in a channel
PIN_TRACK = 0.9              # track pitch where tracks end in side pins
WIRE = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Layout:
    """The top cell and the drawing helpers."""

    def __init__(self, name, devices):
        self.cell = gdstk.Cell(name)
        self.devices = devices
        self.verticals = []   # Metal3 stubs as (x0, x1, y0, y1, net), for the overlap check
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            return
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, cx, cy, width, height=None):
        height = width if height is None else height
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(self.devices[device], (snap(x), snap(y))))

    def via(self, name, x, y):
        """One via with square pads on both metals."""
        lower, upper, cut, pad = VIAS[name]
        self.box(name, x, y, cut)
        for metal in (lower, upper):
            self.box(metal, x, y, pad)

    def stack(self, x, y, bottom, top):
        """Vias from metal bottom up to metal top at one point."""
        start, end = STACK.index(bottom), STACK.index(top)
        for index in range(start + 1, end, 2):
            self.via(STACK[index], x, y)

    def vertical(self, x, y0, y1, net):
        """A Metal3 stub, kept for the clash check."""
        y0, y1 = sorted((y0, y1))
        self.rect("Metal3", x - WIRE / 2, y0 - 0.19, x + WIRE / 2, y1 + 0.19)
        self.verticals.append((x - WIRE / 2, x + WIRE / 2, y0 - 0.19, y1 + 0.19, net))

    def horizontal(self, y, x0, x1):
        x0, x1 = sorted((x0, x1))
        self.rect("Metal2", x0 - 0.19, y - WIRE / 2, x1 + 0.19, y + WIRE / 2)

    def free(self, x, y0, y1):
        """Whether a Metal3 stub at x from y0 to y1 keeps clear of every other one."""
        y0, y1 = sorted((y0, y1))
        a = (x - WIRE / 2, x + WIRE / 2, y0 - 0.19, y1 + 0.19)
        return not any(b[0] < a[1] + 0.25 and a[0] < b[1] + 0.25
                       and b[2] < a[3] + 0.25 and a[2] < b[3] + 0.25 for b in self.verticals)

    def overlaps(self):
        """Metal3 verticals of different nets that touch."""
        found = []
        items = sorted(self.verticals)
        for i, a in enumerate(items):
            for b in items[i + 1:]:
                if b[0] >= a[1] + 0.21:
                    break
                if a[4] != b[4] and b[2] < a[3] + 0.21 and a[2] < b[3] + 0.21:
                    found.append((a, b))
        return found


# kit device cells
DEVICES = {
    "unit": ["cmim", {"w": "9.1u", "l": "9.1u"}],
    "trim": ["cmim", {"w": "1.78u", "l": "1.78u"}],
    "ptap": ["ptap1", {"w": "5u", "l": "1u"}],
    "ntap": ["ntap1", {"w": "5u", "l": "1u"}],
    "inv_n": ["nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}],
    "inv_p": ["pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}],
    "stp": ["nmos", {"w": "0.3u", "l": "2u", "ng": "1"}],
}
for microns in (40, 20, 10, 2, 1):
    fingers = max(1, microns // 5)
    for kind in ("nmos", "pmos"):
        DEVICES[f"tg{microns}_{kind[0]}"] = [kind, {"w": f"{microns}u", "l": "0.13u", "ng": str(fingers)}]
for name, microns in (("n4", "4u"), ("n2", "2u"), ("n05", "0.5u")):
    DEVICES[name] = ["nmos", {"w": microns, "l": "0.13u", "ng": "1"}]


def device_cells():
    """Device cells from the kit's PCells, drawn once into build/layout."""
    BUILD.mkdir(parents=True, exist_ok=True)
    listing = BUILD / "capnet_devices.json"
    cells = BUILD / "capnet_devices.gds"
    text = json.dumps(DEVICES, indent=1, sort_keys=True)
    if not (cells.exists() and listing.exists() and listing.read_text() == text):
        listing.write_text(text)
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"devices={listing}",
                        "-rd", f"out={cells}"], check=True, env=environment, stdout=subprocess.DEVNULL)
    # prefix the names so that they stay unique beside other blocks' devices in the core
    library = gdstk.read_gds(str(cells))
    devices = {}
    for cell in library.cells:
        devices[cell.name] = cell
        cell.name = f"capnet_{cell.name}"
    return devices


# switch cells
class Device:
    """One MOS device of a switch cell: PCell name, finger width, gate length, fingers."""

    def __init__(self, cell, width, length=0.13, fingers=1):
        self.cell, self.finger, self.length, self.fingers = cell, width / fingers, length, fingers
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3

    def strip(self, k):
        return 0.15 + k * self.pitch

    def gate(self, k):
        return 0.34 + k * self.pitch + self.length / 2


SLOT_A = N_BOTTOM + N_HEIGHT + 0.4
SLOT_B = N_BOTTOM + N_HEIGHT + 1.1
SLOT_C = P_TOP - 3.0


class Cell:
    """A switch cell in a row: NMOS at the bottom, PMOS at the top, terminals as Metal2 bars."""

    def __init__(self, name, nmos=None, pmos=None, strips_n=(), strips_p=(), gate_n=None, gate_p=None,
                 bars=None, extend=()):
        self.name, self.nmos, self.pmos = name, nmos, pmos
        self.strips_n, self.strips_p = strips_n, strips_p
        self.gate_n, self.gate_p = gate_n, gate_p
        self.bars = bars or {}          # net: bar height above the row origin
        self.extend = extend            # (device, strip, up to y) for strips run into the gap
        terminals = len(self.bars) + (gate_n is not None) + (gate_p is not None)
        device = max(d.width for d in (nmos, pmos) if d is not None)
        self.columns = max(terminals, int((device + 0.9) / COLUMN) + 1)
        self.width = self.columns * COLUMN
        self.mirrored = False

    def place(self, layout, x0, y0):
        """Draw the cell, mirrored left to right if so marked; return its terminals."""
        if not self.mirrored:
            return self.draw(layout, x0, y0)
        scratch = Layout("scratch", layout.devices)
        terminals = self.draw(scratch, 0, y0)
        for polygon in scratch.cell.polygons:
            layout.cell.add(polygon.mirror((self.width / 2, 0), (self.width / 2, 1)).translate(x0, 0))
        for reference in scratch.cell.references:
            ox, oy = reference.origin
            layout.cell.add(gdstk.Reference(reference.cell, (snap(x0 + self.width - ox), oy),
                                            rotation=math.pi, x_reflection=True))
        return [(net, snap(x0 + self.width - column), y) for net, column, y in terminals]

    def draw(self, layout, x0, y0):
        """Draw the cell; return its terminals as (net, column x, bar y)."""
        dx = x0 + snap((self.width - max(d.width for d in (self.nmos, self.pmos) if d)) / 2)
        y_n = y0 + N_BOTTOM
        y_p = y0 + P_TOP
        if self.nmos:
            layout.place(self.nmos.cell, dx, y_n)
        if self.pmos:
            layout.place(self.pmos.cell, dx, y_p - self.pmos.finger)

        # join N and P strips of one net through the gap
        if self.nmos and self.pmos:
            for k, (net_n, net_p) in enumerate(zip(self.strips_n, self.strips_p)):
                if net_n == net_p:
                    x = dx + self.nmos.strip(k)
                    layout.rect("Metal1", x - 0.08, y_n + self.nmos.finger, x + 0.08, y_p - self.pmos.finger)
        for device, k, top in self.extend:
            x = dx + device.strip(k)
            if device is self.nmos:
                layout.rect("Metal1", x - 0.08, y_n + device.finger - 0.1, x + 0.08, y0 + top + 0.2)
            else:
                layout.rect("Metal1", x - 0.08, y0 + top - 0.2, x + 0.08, y_p - device.finger + 0.1)

        # drop vias from each bar to the strips of its net
        columns = [x0 + COLUMN / 2 + i * COLUMN for i in range(self.columns)]
        terminals = []
        for net, height in self.bars.items():
            y = y0 + height
            done = set()
            for device, nets in ((self.nmos, self.strips_n), (self.pmos, self.strips_p)):
                if device is None:
                    continue
                bottom = y_n if device is self.nmos else y_p - device.finger
                top = bottom + device.finger
                for k, strip_net in enumerate(nets):
                    reach = self._reaches(device, k, bottom, top, y0)
                    x = dx + device.strip(k)
                    if strip_net == net and reach[0] <= y - 0.2 and y + 0.2 <= reach[1] and x not in done:
                        layout.via("Via1", x, y)
                        done.add(x)
            layout.rect("Metal2", x0 + 0.2, y - WIRE / 2, x0 + self.width - 0.2, y + WIRE / 2)
            terminals.append([net, None, y])

        # tie the fingers by a contacted poly bar
        for device, net, side in ((self.nmos, self.gate_n, -1), (self.pmos, self.gate_p, 1)):
            if device is None or net is None:
                continue
            edge = y_n if side < 0 else y_p
            gates = [dx + device.gate(k) for k in range(device.fingers)]
            poly = sorted((edge + side * 0.18, edge + side * 0.54))
            cont = sorted((edge + side * 0.28, edge + side * 0.44))
            metal = sorted((edge + side * 0.23, edge + side * 0.49))
            layout.rect("GatPoly", min(dx + 0.34, gates[0] - 0.15), poly[0],
                        max(gates[-1] + device.length / 2, gates[-1] + 0.15), poly[1])
            for x in gates:
                layout.rect("Cont", x - 0.08, cont[0], x + 0.08, cont[1])
            layout.rect("Metal1", gates[0] - 0.25, metal[0], gates[-1] + 0.25, metal[1])
            y = edge + side * 0.36
            layout.box("Via1", gates[0], y, 0.19)
            terminals.append([net, gates[0], y])

        # give each terminal a stub column and run the gate pads over to theirs
        order = sorted(range(len(terminals)), key=lambda i: terminals[i][2])
        for column, i in zip(columns, order):
            net, x_via, y = terminals[i]
            if x_via is not None:
                layout.rect("Metal2", min(x_via, column) - 0.15, y - 0.15, max(x_via, column) + 0.15, y + 0.15)
            terminals[i] = (net, column, y)
        return terminals

    def _reaches(self, device, k, bottom, top, y0):
        low, high = bottom, top
        for other, strip, limit in self.extend:
            if other is device and strip == k:
                low, high = min(low, y0 + limit - 0.2), max(high, y0 + limit + 0.2)
        if self.nmos and self.pmos and k < len(self.strips_n) and k < len(self.strips_p) \
                and self.strips_n[k] == self.strips_p[k]:
            low = min(low, y0 + N_BOTTOM)
            high = max(high, y0 + P_TOP)
        return low, high


def transmission_gate(name, microns, a, b, on, off):
    fingers = max(1, microns // 5)
    nets = [a if k % 2 == 0 else b for k in range(fingers + 1)]
    return Cell(name, Device(f"tg{microns}_n", microns, fingers=fingers),
                Device(f"tg{microns}_p", microns, fingers=fingers),
                nets, nets, on, off, {a: SLOT_A, b: SLOT_B})


def nmos_switch(name, device, microns, a, b, gate, length=0.13):
    nmos = Device(device, microns, length)
    return Cell(name, nmos, None, (a, b), (), gate, None, {a: SLOT_A, b: SLOT_B},
                extend=((nmos, 0, SLOT_A), (nmos, 1, SLOT_B)))


def inverter(name, bit, bitb):
    nmos, pmos = Device("inv_n", 0.3), Device("inv_p", 0.6)
    return Cell(name, nmos, pmos, ("vss", bitb), ("vdd", bitb), bit, bit,
                {"vss": SLOT_A, "vdd": SLOT_B, bitb: SLOT_C},
                extend=((nmos, 0, SLOT_A), (pmos, 0, SLOT_B)))


# unit assignment
# Each half-row of five units shares one top plate. The right half is the left half, listed here
# from the bottom row up, turned about the array centre with the sides exchanged. An x half-row
# holds its C2 unit in the middle, so C1 and C2 of a side share one centroid, and C3 and C4 of a
# side share the left or the right half. x half-rows are stacked in pairs where the centroids allow,
# because c3x, c4x and the dummies load x in phase 2.
LEFT_HALF = ["pC3", "pC3", "pX", "pX", "pC4", "nX", "nX", "pC3", "pC3", "pX"]
X_HALF_ROW = ["C1", "C1", "C2", "C1", "C1"]
CENTRE_SPINES = ["xp", "xn"]
# Spine offsets in the channel. A TopMetal1 drop can come no closer than 1.53 um to the far plate,
# since it must keep 1.64 um from the top plate on that side.
CENTRE_OFFSETS = [1.6, 3.4]
X_SPREAD = 1.5
OUTER_TOPS = [["c3xp", "c4xp"], ["c3xn", "c4xn"]]
OUTER_OFFSETS = [1.75, 3.15]
OUTER_SPINES = [["c1p", "c3p", "c1n", "c2n", "c4p", "c2p"], ["c2n", "c4n", "c2p", "c1p", "c3n", "c1n"]]


def other(side):
    return "n" if side == "p" else "p"


def half_row(row, half):
    """Side and group kind of a half-row."""
    if half == 0:
        kind = LEFT_HALF[row]
        return kind[0], kind[1:]
    kind = LEFT_HALF[ROWS - 1 - row]
    return other(kind[0]), kind[1:]


def assignment():
    """Group of every active unit as {(column, row): (side, group)}."""
    units = {}
    for row in range(ROWS):
        for half in (0, 1):
            side, kind = half_row(row, half)
            for j in range(5):
                group = X_HALF_ROW[j] if kind == "X" else kind
                units[(half * 5 + j, row)] = (side, group)
    return units


def centroids(units):
    """Centroid of each group in unit pitches, from the array centre."""
    sums = {}
    for (column, row), key in units.items():
        total = sums.setdefault(key, [0, 0, 0])
        total[0] += column - (COLUMNS - 1) / 2
        total[1] += row - (ROWS - 1) / 2
        total[2] += 1
    return {key: (sx / count, sy / count, count) for key, (sx, sy, count) in sums.items()}


def top_net(side, group):
    return {"C1": "x", "C2": "x", "C3": "c3x", "C4": "c4x"}[group] + side


def bottom_net(side, group):
    return group.lower() + side


class Channel:
    """Metal2 tracks of one routing channel, each drawn over the span of its connections."""

    def __init__(self, nets, y_first, step):
        self.y, self.points = {}, {}
        self.add(nets, y_first, step)

    def add(self, nets, y_first, step):
        """Add tracks from y_first up."""
        for i, net in enumerate(nets):
            self.y[net] = snap(y_first + i * step)
            self.points[net] = []

    def top(self):
        return max(self.y.values())

    def connect(self, layout, net, x, y_from):
        """Run a Metal3 stub from y_from to the track and put a Via2 at both ends."""
        y = self.y[net]
        layout.vertical(x, y_from, y, net)
        layout.via("Via2", x, y)
        self.points[net].append(x)

    def draw(self, layout):
        for net, xs in self.points.items():
            if xs:
                layout.horizontal(self.y[net], min(xs), max(xs))


def column_x(grid_column):
    return X_ARRAY + grid_column * PITCH_X


def row_y(grid_row, y0):
    return y0 + grid_row * PITCH_Y


def capacitor_array(layout, y0, bottom, top):
    """Unit array with its dummy ring; rows from y0, plate channels under and over it."""
    last = COLUMNS + 1
    spine_low, spine_high = {}, {}

    # place the dummy ring and tie both of its plates together
    ring = [(g, r) for g in range(last + 1) for r in range(ROWS + 2) if g in (0, last) or r in (0, ROWS + 1)]
    for g, r in ring:
        layout.place("unit", column_x(g), row_y(r, y0))
    for g, r in ring:
        x, y = column_x(g), row_y(r, y0)
        if (g + 1, r) in ring:
            layout.rect("Metal5", x + UNIT, y + 3.0, x + PITCH_X, y + 6.1)
            layout.rect("TopMetal1", x + UNIT - 1.0, y + 3.65, x + PITCH_X + 1.0, y + 5.45)
            layout.box("TopVia1", x + UNIT + PLATE + GAP_X / 2, y + 4.55, 0.42)
        if (g, r + 1) in ring:
            layout.rect("Metal5", x + 3.0, y + UNIT, x + 6.1, y + PITCH_Y)
            layout.rect("TopMetal1", x + 3.65, y + UNIT - 1.0, x + 5.45, y + PITCH_Y + 1.0)
            layout.box("TopVia1", x + 4.55, y + UNIT + PLATE + GAP_Y / 2, 0.42)

    # set the spines: x in the centre channel, C3 and C4 top plates and all bottom plates outside
    centre_edge = column_x(5) + UNIT + PLATE
    edges = [column_x(0) + UNIT + PLATE, column_x(last - 1) + UNIT + PLATE]
    tops = {net: centre_edge + offset for net, offset in zip(CENTRE_SPINES, CENTRE_OFFSETS)}
    bottoms = [{}, {}]
    for half, edge in enumerate(edges):
        offsets = OUTER_OFFSETS if half == 0 else [GAP_X - o for o in OUTER_OFFSETS]
        for net, offset in zip(OUTER_TOPS[half], offsets):
            tops[net] = edge + offset
        for i, net in enumerate(OUTER_SPINES[half]):
            offset = 0.7 + 0.7 * i
            bottoms[half][net] = edge + (offset if half == 0 else GAP_X - offset)

    for row in range(ROWS):
        y = row_y(row + 1, y0)
        for half in (0, 1):
            side, kind = half_row(row, half)
            columns = list(range(1, 6) if half == 0 else range(6, 11))
            for g in columns:
                layout.place("unit", column_x(g), y)

            # join the top plates by a TopMetal1 strip and run it to its channel, x to the
            # centre and C3 or C4 outward
            for g in columns[:-1]:
                layout.rect("TopMetal1", column_x(g) + UNIT - 1.0, y + 3.65, column_x(g + 1) + 1.0, y + 5.45)
            net = top_net(side, "C1" if kind == "X" else kind)
            x = tops[net]
            end, start = (columns[-1], columns[0]) if (half == 0) == (kind == "X") else (columns[0], columns[-1])
            if end == columns[-1]:
                layout.rect("TopMetal1", column_x(end) + UNIT - 1.0, y + 3.65, x + 0.63, y + 5.45)
            else:
                layout.rect("TopMetal1", x - 0.63, y + 3.65, column_x(end) + 1.0, y + 5.45)

            # give the far unit of an x half-row the TopMetal1 its neighbours have over the plate edge
            if kind == "X" and start == columns[0]:
                layout.rect("TopMetal1", column_x(start) - PLATE, y + 3.65, column_x(start) + 1.0, y + 5.45)
            elif kind == "X":
                layout.rect("TopMetal1", column_x(start) + UNIT - 1.0, y + 3.65,
                            column_x(start) + UNIT + PLATE, y + 5.45)
            drop = y + 4.55
            layout.box("TopVia1", x, drop, 0.42)
            layout.box("Metal5", x, drop, 0.62, 1.0)
            for dy in (-0.205, 0.205):
                layout.box("Via4", x, drop + dy, 0.19)
            spine_high[net] = max(spine_high.get(net, drop), drop)

            # take the bottom plates down to a Metal3 track per net and out to the outer channel; the
            # tracks keep to the plate edges, away from the TopMetal1 strips they pass under in the gaps
            spines = bottoms[half]
            tracks = {}
            for j, g in enumerate(columns):
                group = X_HALF_ROW[j] if kind == "X" else kind
                net = bottom_net(side, group)
                ty = y + (9.3 if group == "C2" else -0.2)
                tracks[net] = ty
                for dx in (-0.205, 0.205):
                    layout.box("Via4", column_x(g) + UNIT / 2 + dx, ty, 0.19)
                    layout.box("Via3", column_x(g) + UNIT / 2 + dx, ty, 0.19)
                layout.box("Metal4", column_x(g) + UNIT / 2, ty, 0.8, 0.4)
            for net, ty in tracks.items():
                sx = spines[net]
                inner = centre_edge - 0.3 if half == 0 else column_x(6) - PLATE + 0.3
                layout.rect("Metal3", sx - (0.3 if half == 0 else -0.3), ty - 0.25, inner, ty + 0.25)
                layout.via("Via2", sx, ty)
                key = (half, net)
                spine_low[key] = min(spine_low.get(key, ty), ty)
                spine_high[key] = max(spine_high.get(key, ty), ty)

    # run the bottom spines on Metal2 inside the array and on Metal3 outside it, input side up
    # and output side down
    below = y0 - PLATE - 0.6
    above = row_y(ROWS + 1, y0) + UNIT + PLATE + 0.4
    for half in (0, 1):
        for net, sx in bottoms[half].items():
            key = (half, net)
            if net[:2] in ("c1", "c3"):
                layout.rect("Metal2", sx - 0.15, spine_low[key] - 0.2, sx + 0.15, above + 0.2)
                layout.via("Via2", sx, above)
                top.connect(layout, net, sx, above)
            else:
                layout.rect("Metal2", sx - 0.15, below - 0.2, sx + 0.15, spine_high[key] + 0.2)
                layout.via("Via2", sx, below)
                bottom.connect(layout, net, sx, below)

    # run the top plate spines down to the lower plate channel; the outer ones step inward
    # first, clear of the bottom spines
    landed = {}
    for net, x in tops.items():
        y = bottom.y[net]
        high = spine_high[net] if net not in CENTRE_SPINES else row_y(ROWS, y0) + UNIT
        if net in CENTRE_SPINES:
            # move xp and xn apart once they leave the array, to cut their coupling
            step = y0 - PLATE - 1.2
            land = x + (-X_SPREAD if net == CENTRE_SPINES[0] else X_SPREAD)
            layout.rect("Metal4", x - 0.15, step - 0.15, x + 0.15, high + 0.5)
            layout.rect("Metal4", x, step - 0.15, land, step + 0.15)
            x, high = land, step - 0.35
        else:
            half = 0 if net[-1] == "p" else 1
            index = OUTER_TOPS[half].index(net)
            step = y0 - PLATE - 2.6 + 0.6 * index
            land = edges[0] + GAP_X + 1.0 + 0.8 * index if half == 0 else edges[1] - 1.0 - 0.8 * index
            layout.rect("Metal4", x - 0.15, step - 0.15, x + 0.15, high + 0.5)
            layout.rect("Metal4", x, step - 0.15, land, step + 0.15)
            x, high = land, step - 0.35
        layout.rect("Metal4", x - 0.15, y - 0.19, x + 0.15, high + 0.5)
        layout.via("Via3", x, y)
        layout.via("Via2", x, y)
        layout.verticals.append((x - 0.19, x + 0.19, y - 0.19, y + 0.19, net))
        bottom.points[net].append(x)
        landed[net] = x
    return landed


def free_position(layout, candidates, y0, y1, net):
    for x in candidates:
        if layout.free(x, y0, y1):
            return x
    raise RuntimeError(f"capnet: no free stub position for {net}")


# trim array: Cser next to the centre channel, then the groups of 8, 4, 2 and 1 units
TRIM_PITCH = 3.3
TRIM_FIRST = 7.5


def trim_row(layout, side, x_start, direction, y, channel, spine_x):
    """Trim units of one side in a row going outward from x_start; MIM bottom at y, tracks above."""
    def at(u, width=TRIM):
        return x_start + u if direction > 0 else x_start - u - width

    def span(u0, u1):
        return sorted((x_start + direction * u0, x_start + direction * u1))

    middle = y + TRIM / 2
    t, x = f"t{side}", f"x{side}"

    # place Cser with its top plate on x and its bottom plate on t
    layout.place("trim", at(1.46), y)
    x0, x1 = span(-0.32, 2.98)
    layout.rect("TopMetal1", x0, y + 0.07, x1, y + 1.71)
    pad = at(0.0, 0.62) + 0.31
    layout.box("Metal5", pad, middle, 0.62)
    layout.box("TopVia1", pad, middle, 0.42)
    layout.via("Via4", pad, middle)
    if abs(spine_x - pad) < 0.6:
        layout.rect("Metal4", pad, middle - 0.19, spine_x, middle + 0.19)
    else:
        layout.via("Via3", pad, middle)
        layout.rect("Metal3", pad, middle - 0.19, spine_x, middle + 0.19)
        layout.via("Via3", spine_x, middle)
    x0, x1 = span(0.86, 5.64)
    layout.rect("Metal5", x0, y - 0.6, x1, y + TRIM + 0.6)

    # join the 15 top plates to Cser's bottom plate
    tv = at(5.12, 0.42) + 0.21
    layout.box("TopVia1", tv, middle, 0.42)
    far = TRIM_FIRST + 14 * TRIM_PITCH + TRIM + (TRIM_PITCH - TRIM) / 2
    x0, x1 = span(4.70, far)
    layout.rect("TopMetal1", x0, y + 0.07, x1, y + 1.71)

    # drop t to its pin straight under the stub of the t switch
    stack = channel.points[t][0]
    if not min(span(1.1, 5.4)) <= stack <= max(span(1.1, 5.4)):
        raise RuntimeError(f"capnet: the stub of {t} misses the plate of Cser")
    layout.via("Via4", stack, y + TRIM + 0.2)
    layout.via("Via3", stack, y + TRIM + 0.2)
    layout.vertical(stack, 0.3, channel.y[t], t)
    pin(layout, t, stack, 0.3)

    # place the groups of 8, 4, 2 and 1 and join their bottom plates
    first = 0
    for bit, size in ((3, 8), (2, 4), (1, 2), (0, 1)):
        for k in range(first, first + size):
            layout.place("trim", at(TRIM_FIRST + k * TRIM_PITCH), y)
        x0, x1 = span(TRIM_FIRST + first * TRIM_PITCH - 0.6, TRIM_FIRST + (first + size - 1) * TRIM_PITCH + TRIM + 0.6)
        layout.rect("Metal5", x0, y - 0.6, x1, y + TRIM + 0.6)
        net = f"plate{side}{bit}"
        low = TRIM_FIRST + first * TRIM_PITCH - 0.3
        high = TRIM_FIRST + (first + size - 1) * TRIM_PITCH + TRIM + 0.3
        candidates = [at(high - 0.1 * i, 0) for i in range(int((high - low) / 0.1) + 1)]
        stub = free_position(layout, candidates, y + TRIM + 0.3, channel.y[net], net)
        layout.via("Via4", stub, y + TRIM + 0.3)
        layout.via("Via3", stub, y + TRIM + 0.3)
        channel.connect(layout, net, stub, y + TRIM + 0.3)
        first += size


# switch rows
def draw_row(layout, items, y0, below, above):
    """Place cells and pin lanes left to right; items are (x, Cell) or (x, net) for a lane."""
    x_low, x_high = min(x for x, _ in items), 0
    rails = {"vss": y0 + 0.5, "vdd": y0 + TAP_N + 0.5}
    for x, item in items:
        if isinstance(item, Cell):
            for net, column, y in item.place(layout, x, y0):
                if net in rails:
                    layout.vertical(column, y, rails[net], net)
                    layout.via("Via2", column, y)
                    layout.via("Via2", column, rails[net])
                else:
                    channel = above if net in above.y else below
                    layout.via("Via2", column, y)
                    channel.connect(layout, net, column, y)
            x_high = max(x_high, x + item.width)
        else:
            lane = x + COLUMN
            channel = above if item in above.y else below
            channel.connect(layout, item, lane, 0.3)
            pin(layout, item, lane, 0.3)
            x_high = max(x_high, x + 2 * COLUMN)
    return x_low, x_high


def drop(layout, net, x, y_top):
    """Metal4 from y_top down to a Metal3 pin on the bottom edge."""
    layout.rect("Metal4", x - 0.15, 2.4, x + 0.15, y_top)
    layout.via("Via3", x, 2.6)
    layout.vertical(x, 0.3, 2.6, net)
    pin(layout, net, x, 0.3)


def pin(layout, net, x, y):
    """A port: a Metal3 square with its label."""
    layout.box("Metal3", x, y, 0.6)
    layout.label("Metal3", net, x, y)
    layout.pins[net] = (x, y)


def row_rails(layout, x_low, x_high, y0):
    """Taps, supply rails, NWell and pSD along a row."""
    pieces = int((x_high - x_low) / 5.0 + 0.999)
    x_high = x_low + 5.0 * pieces
    for i in range(pieces):
        layout.place("ptap", x_low + 5.0 * i, y0)
        layout.place("ntap", x_low + 5.0 * i, y0 + TAP_N)
    for y in (y0 + 0.5, y0 + TAP_N + 0.5):
        layout.rect("Metal2", x_low, y - 0.2, x_high, y + 0.2)
        for i in range(pieces):
            for j in range(6):
                layout.box("Via1", x_low + 5.0 * i + 0.5 + 0.8 * j, y, 0.19)
    layout.rect("NWell", x_low - 0.5, y0 + P_TOP - N_HEIGHT - 0.31, x_high + 0.5, y0 + TAP_N + 1.24)
    layout.rect("pSD", x_low, y0 + P_TOP - N_HEIGHT - 0.3, x_high, y0 + P_TOP + 0.3)
    return x_high


def side_cells(side):
    """The output-side switches of one side, from the outer end towards the centre."""
    s, o = side, other(side)
    out = f"out{s}"
    cells = [
        transmission_gate("XS4V", 10, f"c4{s}", "vcm", "p2", "p2b"),
        transmission_gate("XS4O", 20, f"c4{s}", out, "p1", "p1b"),
        transmission_gate("XS2P", 2, f"c2{s}", "vcm", "park", "parkb"),
        transmission_gate("XS2V", 20, f"c2{s}", "vcm", "p1", "p1b"),
        transmission_gate("XS2O", 20, f"c2{s}", out, "p2t", "p2tb"),
        out,
    ] + (["vcm"] if side == "p" else [])
    for bit in (3, 2, 1, 0):
        cells.append(transmission_gate(f"XT{bit}O", 1, f"plate{s}{bit}", f"c2{s}", f"trim{bit}", f"trim{bit}b"))
        cells.append(transmission_gate(f"XT{bit}X", 1, f"plate{s}{bit}", f"c2{o}", f"trim{bit}b", f"trim{bit}"))
    cells += [
        nmos_switch("XS4W", "n2", 2, f"c4x{s}", "vcmi", "p2"),
        nmos_switch("XS3V", "n4", 4, f"c3x{s}", "vcmi", "p2"),
        nmos_switch("XS4X", "n2", 2, f"c4x{s}", f"x{s}", "p1e"),
        nmos_switch("XS3X", "n4", 4, f"c3x{s}", f"x{s}", "p1e"),
        nmos_switch("XSXP", "n05", 0.5, f"x{s}", "vcmi", "park"),
        nmos_switch("XSTP", "stp", 0.3, f"t{s}", "vcmi", "enb", length=2.0),
    ]
    for cell in cells:
        if isinstance(cell, Cell):
            cell.mirrored = side == "n"
    return cells


def width(item):
    return item.width if isinstance(item, Cell) else 2 * COLUMN


def lay_out(items, x_end, direction):
    """Positions of items placed one after another from x_end going left (-1) or right (+1)."""
    placed = []
    x = x_end
    for item in items:
        w = width(item)
        left = x - w if direction < 0 else x
        placed.append((snap(left), item))
        x = left if direction < 0 else x + w
    return placed


# block assembly
PORTS = ("vdd vss inp inn xp xn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b p1i p1ib p2t p2tb park parkb enb "
         "trim3 trim2 trim1 trim0 tp tn").split()
SHARED = ["p1", "p1b", "p2", "p2b", "p2t", "p2tb"]
BOTTOM_CONTROL = SHARED + ["p1e", "park", "parkb", "enb"] + [f"trim{k}" for k in range(4)] \
    + [f"trim{k}b" for k in range(4)]
TRIM_TRACKS = [f"plate{s}{k}" for s in "pn" for k in range(4)] + ["tp", "tn"]
BOTTOM_PLATE = ["outp", "outn", "vcm", "vcmi", "c2p", "c2n", "c4p", "c4n", "xp", "xn", "c3xp", "c3xn", "c4xp", "c4xn"]
TOP_PLATE = ["c1p", "c1n", "c3p", "c3n"]
TOP_CONTROL = ["p2", "p2b", "p1i", "p1ib", "p1", "p1b", "p2t", "p2tb", "inn", "inp"]
LEFT_PINS = ["p1e", "park", "parkb", "enb", "trim0", "trim1", "trim2", "trim3", "p1i", "p1ib", "inn"]
RIGHT_PINS = ["inp", "vcmi"]


def build(devices=None):
    devices = devices or device_cells()
    layout = Layout("capnet", devices)

    # stack the trim rows, channels, rows and the array from the bottom up; the trim rows sit at the
    # edge so that t reaches its pin in a few um
    y_trim = 3.2
    bottom_control = Channel(TRIM_TRACKS, y_trim + TRIM + 1.2, TRACK)
    bottom_control.add(BOTTOM_CONTROL, bottom_control.top() + PIN_TRACK, PIN_TRACK)
    y_row1 = bottom_control.top() + 0.9
    bottom_plate = Channel(BOTTOM_PLATE, y_row1 + ROW_HEIGHT + 0.8, TRACK)
    y_array = bottom_plate.top() + 6.0
    array_top = y_array + (ROWS + 1) * PITCH_Y + UNIT + PLATE
    top_plate = Channel(TOP_PLATE, array_top + 1.0, TRACK)
    y_row2 = top_plate.y[TOP_PLATE[-1]] + 0.9
    top_control = Channel(TOP_CONTROL, y_row2 + ROW_HEIGHT + 0.8, PIN_TRACK)
    y_top = top_control.y[TOP_CONTROL[-1]] + 0.9

    # draw the array
    centre = capacitor_array(layout, y_array, bottom_plate, top_plate)
    channel_left = column_x(5) + UNIT + PLATE

    # fill the output-side row outward from the centre channel, then the trim rows above it
    items = lay_out(list(reversed(side_cells("p"))), channel_left - 0.4, -1)
    right = lay_out(list(reversed(side_cells("n"))), channel_left + GAP_X + 0.4, 1)
    items += right
    x_buffers = max(x + width(item) for x, item in right)
    items += lay_out([inverter(f"XB{k}", f"trim{k}", f"trim{k}b") for k in range(4)], x_buffers, 1)
    x_low, x_high = draw_row(layout, items, y_row1, bottom_control, bottom_plate)
    x_low = min(x for x, item in items if isinstance(item, Cell))
    row_rails(layout, x_low, x_high, y_row1)
    trim_row(layout, "p", channel_left + 0.2, -1, y_trim, bottom_control, centre["xp"])
    trim_row(layout, "n", channel_left + GAP_X - 0.2, 1, y_trim, bottom_control, centre["xn"])

    # run x on down as Metal4 to its pin, past the row
    for net in ("xp", "xn"):
        drop(layout, net, centre[net], bottom_plate.y[net])

    # fill the input-side row
    top_cells = [
        transmission_gate("XS1IP", 40, "inn", "c1p", "p2", "p2b"),
        transmission_gate("XS3IP", 40, "inn", "c3p", "p1i", "p1ib"),
        transmission_gate("XS1T", 20, "c1p", "c1n", "p1", "p1b"),
        transmission_gate("XS3T", 20, "c3p", "c3n", "p2t", "p2tb"),
        transmission_gate("XS3IN", 40, "inp", "c3n", "p1i", "p1ib"),
        transmission_gate("XS1IN", 40, "inp", "c1n", "p2", "p2b"),
    ]
    for cell in top_cells[3:]:
        cell.mirrored = True
    start = channel_left + GAP_X / 2 - sum(c.width for c in top_cells) / 2
    items = lay_out(top_cells, start, 1)
    x2_low, x2_high = draw_row(layout, items, y_row2, top_plate, top_control)
    row_rails(layout, x2_low, x2_high, y_row2)

    # join the supply rails of both rows and the dummy ring on the right
    plate_edge = column_x(COLUMNS + 1) + UNIT + PLATE
    x_vss, x_vdd = plate_edge + 1.5, plate_edge + 2.5
    x_right = x_vdd + 2.5
    for y0, end in ((y_row1, x_high), (y_row2, x2_high)):
        layout.rect("Metal2", end - 1.0, y0 + 0.3, x_vss + 0.2, y0 + 0.7)
        layout.via("Via2", x_vss, y0 + 0.5)
        layout.rect("Metal2", end - 1.0, y0 + TAP_N + 0.3, x_vdd + 0.2, y0 + TAP_N + 0.7)
        layout.via("Via2", x_vdd, y0 + TAP_N + 0.5)
    tie = row_y(1, y_array) + 4.5
    layout.rect("Metal5", plate_edge - 1.0, tie - 1.0, plate_edge + 0.5, tie + 1.0)
    layout.stack(plate_edge + 0.1, tie, "Metal3", "Metal5")
    layout.rect("Metal3", plate_edge - 0.1, tie - 0.19, x_vss + 0.15, tie + 0.19)
    layout.vertical(x_vss, 0.3, y_row2 + 0.5, "vss")
    layout.vertical(x_vdd, 0.3, y_row2 + TAP_N + 0.5, "vdd")
    pin(layout, "vss", x_vss, 0.3)
    pin(layout, "vdd", x_vdd, 0.3)

    # run the phase lines used by both rows up the left side
    for i, net in enumerate(SHARED):
        x = 2.0 + 0.9 * i
        bottom_control.connect(layout, net, x, y_top - 0.3)
        top_control.connect(layout, net, x, y_top - 0.3)
        pin(layout, net, x, y_top - 0.3)

    # put the remaining pins on the side edges
    for net in LEFT_PINS + RIGHT_PINS:
        x = 0.3 if net in LEFT_PINS else x_right - 0.3
        channel = next(c for c in (bottom_control, bottom_plate, top_control) if net in c.y)
        y = channel.y[net]
        layout.via("Via2", x, y)
        channel.points[net].append(x)
        pin(layout, net, x, y)

    # keep p1eb as a port, though nothing in the network uses it
    pin(layout, "p1eb", 0.3, y_row1 + ROW_HEIGHT / 2)

    for channel in (bottom_control, bottom_plate, top_plate, top_control):
        channel.draw(layout)
    return layout



def capnet_cell():
    """The block's top cell, for the core assembly."""
    return build().cell


def edge_findings(layout):
    """Metal4 and above within 2 um of the block edge, and pins off the edge."""
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    findings = []
    upper = {LAYERS[name] for name in ("Metal4", "Metal5", "MIM", "TopVia1", "TopMetal1", "Via4")}
    for polygon in layout.cell.get_polygons(depth=None):
        if (polygon.layer, polygon.datatype) in upper:
            (a, b), (c, d) = polygon.bounding_box()
            if a < x0 + 2 or b < y0 + 2 or c > x1 - 2 or d > y1 - 2:
                findings.append(f"layer {polygon.layer} at ({a:.2f}, {b:.2f}) within 2 um of the edge")
    for net, (x, y) in layout.pins.items():
        if min(x - x0, x1 - x, y - y0, y1 - y) > 0.31:
            findings.append(f"pin {net} at ({x:.2f}, {y:.2f}) is not on the edge")
    return findings


def main():
    layout = build()
    print(f"capnet: {len(layout.cell.references)} device references")
    for (side, group), (cx, cy, count) in sorted(centroids(assignment()).items()):
        print(f"capnet: {group}{side}, {count} units, centroid ({cx * PITCH_X:+.2f}, {cy * PITCH_Y:+.2f}) um"
              " from the array centre")
    problems = [f"Metal3 of {a[4]} and {b[4]} touch near ({a[0]:.2f}, {max(a[2], b[2]):.2f})"
                for a, b in layout.overlaps()] + edge_findings(layout)
    for problem in problems:
        print(f"capnet: {problem}")

    library = gdstk.Library("capnet")
    library.add(layout.cell, *layout.cell.dependencies(True))
    path = BUILD / "capnet.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"capnet: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um from ({x0:.2f}, {y0:.2f})")
    for net, (x, y) in sorted(layout.pins.items(), key=lambda item: PORTS.index(item[0])):
        print(f"capnet: pin {net:6s} Metal3 at ({x:7.2f}, {y:7.2f})")
    missing = [net for net in PORTS if net not in layout.pins]
    if missing:
        print(f"capnet: no pin for {' '.join(missing)}")
    return 1 if problems or missing else 0


if __name__ == "__main__":
    sys.exit(main())
