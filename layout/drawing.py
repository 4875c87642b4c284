# Drawing helpers for the analog blocks

import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "m3pin": (30, 2),
    "m3text": (30, 25), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "vmim": (129, 0), "topvia1": (125, 0), "tm1": (126, 0), "boundary": (189, 0),
}

GRID = 0.005
TRACK = 0.3      # width of the M2 tracks and M3 lines, under the 0.39 um of a wide line
PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(cell, layer, x0, x1, y, width=TRACK):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width=TRACK):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via(cell, cut, below, above, x, y):
    box(cell, cut, x, y, 0.19, 0.19)
    box(cell, below, x, y, 0.29, 0.29)
    box(cell, above, x, y, 0.29, 0.29)


def via1(cell, x, y):
    via(cell, "v1", "m1", "m2", x, y)


def via2(cell, x, y):
    via(cell, "v2", "m2", "m3", x, y)


def via3(cell, x, y):
    via(cell, "v3", "m3", "m4", x, y)


def via4(cell, x, y):
    via(cell, "v4", "m4", "m5", x, y)


def plate_top(cell, x, y):
    """TopMetal1 tab from a MIM top plate down to an M5 island below the bottom plate, then on to M3.

    x is the tab centre and y the lower edge of the MIM. Returns the height of the M3 landing.
    """
    rect(cell, "tm1", x - 0.82, y + 0.5, x + 0.82, y - 1.98)
    rect(cell, "m5", x - 0.4, y - 0.9, x + 0.4, y - 2.5)
    box(cell, "topvia1", x, y - 1.35, 0.42, 0.42)
    via4(cell, x, y - 2.2)
    rect(cell, "m4", x - 0.145, y - 2.2, x + 0.145, y - 2.9)
    via3(cell, x, y - 2.75)
    return y - 2.75


def plate_bottom(cell, x, y, landing):
    """M5 bottom plate down to M3 at (x, landing). (x, y) must lie on the plate outside the MIM."""
    via4(cell, x, y)
    rect(cell, "m4", x - 0.145, y, x + 0.145, landing - 0.145)
    via3(cell, x, landing)
    return landing


def pin(cell, name, x, y, side):
    """M3 pin square on a block edge, with its label. y is the edge for top and bottom, x for left and right."""
    size = 0.5
    if side in ("top", "bottom"):
        x0, y0 = x - size / 2, y - size if side == "top" else y
    else:
        x0, y0 = x - size if side == "right" else x, y - size / 2
    rect(cell, "m3", x0, y0, x0 + size, y0 + size)
    rect(cell, "m3pin", x0, y0, x0 + size, y0 + size)
    layer, texttype = LAYER["m3text"]
    cell.add(gdstk.Label(name, (snap(x0 + size / 2), snap(y0 + size / 2)), layer=layer, texttype=texttype))


def drop(cell, x, tracks, y0=None, y1=None):
    """M3 line at x with a via onto each M2 track height; y0 and y1 stretch it to a pin or a landing."""
    low = min(tracks) - 0.145 if y0 is None else y0
    high = max(tracks) + 0.145 if y1 is None else y1
    vline(cell, "m3", x, low, high)
    for y in tracks:
        via2(cell, x, y)


class Kit:
    """Kit PCells drawn once by KLayout and read back as plain cells."""

    def __init__(self, name):
        self.name = name
        self.requests = {}
        self.cells = {}

    def device(self, pcell, **params):
        text = {key: f"{value:g}u" if key in ("w", "l") else str(value) for key, value in params.items()}
        name = pcell + "_" + "_".join(f"{key}{text[key]}" for key in sorted(text)).replace(".", "p")
        if name not in self.cells:
            self.requests[name] = [pcell, text]
            self.cells[name] = gdstk.Cell(name)
        return self.cells[name]

    def build(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        listing = BUILD / f"{self.name}_devices.json"
        library = BUILD / f"{self.name}_devices.gds"
        text = json.dumps(self.requests, indent=1, sort_keys=True)

        # draw the devices again only when the list has changed
        if not library.exists() or not listing.exists() or listing.read_text() != text:
            print(f"{self.name}: drawing {len(self.requests)} kit devices", flush=True)
            listing.write_text(text)
            environment = dict(os.environ)
            environment["KLAYOUT_PATH"] = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"devices={listing}",
                            "-rd", f"out={library}"], check=True, env=environment, stdout=subprocess.DEVNULL)

        # fill the cells that the drawing already refers to
        drawn = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
        for name, cell in self.cells.items():
            source = drawn[name]
            cell.add(*source.polygons)
            cell.add(*source.labels)
            for reference in source.references:
                cell.add(reference)
            self.check(name, cell)

    def check(self, name, cell):
        """Hold the finger geometry that the wiring assumes against what the PCell drew."""
        pcell, params = self.requests[name]
        if pcell not in ("nmos", "pmos"):
            return
        length = float(params["l"][:-1])
        fingers = int(params["ng"])
        gates = sorted({round(p.bounding_box()[0][0], 3) for p in cell.polygons
                        if (p.layer, p.datatype) == LAYER["poly"]})
        expected = [0.34 + k * (length + 0.38) for k in range(fingers)]
        if len(gates) != fingers or any(abs(a - b) > 1e-3 for a, b in zip(gates, expected)):
            raise RuntimeError(f"{name}: gates at {gates[:4]}, expected {expected[:4]}")


class Mos:
    """Fingers of one kit device, with gate nets and diffusion nets from left to right."""

    def __init__(self, kit, kind, length, width, gates, diffusions, x, y):
        if len(diffusions) != len(gates) + 1:
            raise ValueError("a device with n fingers has n + 1 diffusions")
        self.kind, self.length, self.width = kind, length, width
        self.gates, self.diffusions = list(gates), list(diffusions)
        self.x, self.y = x, y
        self.pitch = length + 0.38
        self.cell = kit.device(kind, w=round(width * len(gates), 4), l=length, ng=len(gates))

    @property
    def right(self):
        return self.x + len(self.gates) * self.pitch + 0.30

    def gate_x(self, k):
        return self.x + 0.34 + k * self.pitch + self.length / 2

    def diffusion_x(self, k):
        return self.x + k * self.pitch + 0.15


class Row:
    """Devices of one finger width side by side, with M2 tracks for the gates below and the diffusions above.

    With even set, every stub runs to the last track of its side, so that two nets on the same side see the
    same crossings. Nets given together as a tuple share one track, each on a piece that spans only its own
    contacts. reach stretches a net's track to one x or a tuple of them.
    """

    def __init__(self, cell, devices, gate_nets, diffusion_nets, extent=None, reach=None, even=True):
        self.cell = cell
        self.devices = devices
        self.even = even
        width = devices[0].width
        y = devices[0].y
        left = min(d.x for d in devices) - 0.2
        right = max(d.right for d in devices) + 0.2
        if extent:
            left, right = min(left, extent[0]), max(right, extent[1])
        self.left, self.right = left, right
        reach = reach or {}

        # assign track heights
        self.gate, self.diffusion, shared = {}, {}, {}
        for tracks, table, start, step in ((gate_nets, self.gate, y - 0.95, -PITCH),
                                           (diffusion_nets, self.diffusion, y + width + 0.65, PITCH)):
            for k, nets in enumerate(tracks):
                for net in nets if isinstance(nets, tuple) else (nets,):
                    table[net] = start + k * step
                    shared[(id(table), net)] = isinstance(nets, tuple)
        self.bottom = min(self.gate.values()) - TRACK / 2
        self.top = max(self.diffusion.values()) + TRACK / 2

        # place the devices and contact every finger
        points = {}
        for device in devices:
            cell.add(gdstk.Reference(device.cell, (device.x, device.y)))
            for k, net in enumerate(device.gates):
                self.contact_gate(device, k, net)
                points.setdefault((id(self.gate), net), []).append(device.gate_x(k))
            for k, net in enumerate(device.diffusions):
                self.contact_diffusion(device, k, net)
                points.setdefault((id(self.diffusion), net), []).append(device.diffusion_x(k))

        # draw the tracks
        def targets(net):
            value = reach.get(net, ())
            return list(value) if isinstance(value, tuple) else [value]

        pieces = []
        for table in (self.gate, self.diffusion):
            for net, track in table.items():
                if shared[(id(table), net)]:
                    xs = points[(id(table), net)] + targets(net)
                    x0, x1 = min(xs) - 0.35, max(xs) + 0.35
                else:
                    x0, x1 = left, right
                    for target in targets(net):
                        x0, x1 = min(x0, target - 0.2), max(x1, target + 0.2)
                for other, (height, a, b) in pieces:
                    if abs(height - track) < 0.01 and a < x1 + 0.3 and x0 < b + 0.3:
                        raise ValueError(f"tracks of {net} and {other} meet at y {track:.2f}")
                pieces.append((net, (track, x0, x1)))
                hline(cell, "m2", x0, x1, track)

    def contact_gate(self, device, k, net):
        x = device.gate_x(k)
        y = device.y
        pad = max(device.length, 0.30)
        rect(self.cell, "poly", x - device.length / 2, y - 0.1, x + device.length / 2, y - 0.62)
        rect(self.cell, "poly", x - pad / 2, y - 0.32, x + pad / 2, y - 0.62)
        box(self.cell, "cont", x, y - 0.47, 0.16, 0.16)
        end = self.bottom if self.even else self.gate[net] - 0.145
        rect(self.cell, "m1", x - 0.105, y - 0.34, x + 0.105, end)
        via1(self.cell, x, self.gate[net])

    def contact_diffusion(self, device, k, net):
        x = device.diffusion_x(k)
        top = device.y + device.width
        end = self.top if self.even else self.diffusion[net] + 0.145
        rect(self.cell, "m1", x - 0.08, top - 0.1, x + 0.08, end)
        via1(self.cell, x, self.diffusion[net])


def tap(cell, kit, kind, x0, x1, y):
    """Substrate (ptap1) or well (ntap1) stripe from (x0, y) to x1 with an M2 rail over it. Returns the rail height."""
    length = snap(x1 - x0)
    cell.add(gdstk.Reference(kit.device(kind, w=length, l=1.0), (x0, y)))
    hline(cell, "m2", x0 + 0.2, x1 - 0.2, y + 0.5)
    count = int((length - 0.6) / 0.6)
    for k in range(count + 1):
        via1(cell, x0 + 0.3 + k * (length - 0.6) / count, y + 0.5)
    return y + 0.5


def write(cell):
    """Write a block and its device cells to build/layout/CELL.gds and print its box and pins."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = BUILD / f"{cell.name}.gds"
    library.write_gds(str(path))
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    print(f"{cell.name}: {path.relative_to(ROOT)}, box ({low_x:.3f}, {low_y:.3f}) to ({high_x:.3f}, {high_y:.3f})")
    for label in sorted(cell.labels, key=lambda label: label.text):
        print(f"  pin {label.text:6s} at ({label.origin[0]:.3f}, {label.origin[1]:.3f})")
