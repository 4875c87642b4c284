# scgain core layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import amp  # noqa: E402
import capnet  # noqa: E402
import drawing  # noqa: E402
from drawing import hline, rect, vline, via3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# channel between the OTA and CMFB tops and the capnet bottom
CHANNEL = 10.0
TRACK_PITCH = 1.0
GAP = 4.0

# channel tracks, bottom up: the x pair shares one track so that both sides see the same wiring
TRACKS = {"cmfb": 2.0, "outn": 3.0, "outp": 4.0, "vcm": 5.0, "xp": 7.0, "xn": 7.0}

PORTS = ("vdd vss inp inn outp outn otap otan xp xn cmfb vcm vcmi nbias pbias ncas pcas p1 p1b p1e p1eb "
         "p2 p2b p1i p1ib p2t p2tb park parkb enb trim3 trim2 trim1 trim0").split()

# ports drawn in more than one piece, which the level above joins
JOINED = ["vdd", "vss", "nbias", "p1", "p1b", "p2", "p2b", "enb"]

TEXT = drawing.LAYER["m3text"]


def pins(cell):
    """Pin centres of a block, from its Metal3 labels."""
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == TEXT:
            found[label.text] = tuple(label.origin)
    return found


def strip_labels(cell):
    """Drop a block's own labels, so that only the core's names reach the extraction."""
    cell.remove(*cell.labels)


def place(top, cell, origin, mirror=False):
    """Place a block; a mirrored block is flipped about its top edge, so its bottom pins face up."""
    block_pins = pins(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    strip_labels(cell)
    if mirror:
        # reflect about y = 0, then lift so the old bottom edge lies at origin y
        reference = gdstk.Reference(cell, (origin[0], origin[1] + y0), x_reflection=True)
        moved = {name: (origin[0] + x, origin[1] - (y - y0)) for name, (x, y) in block_pins.items()}
    else:
        reference = gdstk.Reference(cell, origin)
        moved = {name: (origin[0] + x, origin[1] + y) for name, (x, y) in block_pins.items()}
    top.add(reference)
    return moved


def label(top, name, point):
    top.add(gdstk.Label(name, (drawing.snap(point[0]), drawing.snap(point[1])), layer=TEXT[0], texttype=TEXT[1]))


def riser(top, x, y_low, y_high):
    """Metal4 from a via onto Metal3 at y_low to one at y_high."""
    vline(top, "m4", x, y_low, y_high)
    via3(top, x, y_low)
    via3(top, x, y_high)


def route(top, net, start, end):
    """Two pins joined through the net's channel track, each by a Metal4 riser."""
    track = TRACKS[net]
    for x, y in (start, end):
        riser(top, x, min(y, track), max(y, track))
    hline(top, "m3", min(start[0], end[0]) - 0.145, max(start[0], end[0]) + 0.145, track)


def build():
    kit = drawing.Kit("amp")
    ota = amp.ota(kit)
    cmfb = amp.cmfb(kit)
    kit.build()
    network = capnet.capnet_cell()
    top = gdstk.Cell("core")

    # capnet above the channel
    ota_pins = pins(ota)
    net_pins = pins(network)
    (_, _), (ota_width, ota_height) = ota.bounding_box()
    (_, _), (cmfb_width, cmfb_height) = cmfb.bounding_box()

    # OTA under the capnet's x pins, centred on them so both x routes jog alike
    x_centre_net = (net_pins["xp"][0] + net_pins["xn"][0]) / 2
    x_centre_ota = (ota_pins["xp"][0] + ota_pins["xn"][0]) / 2
    ota_x = drawing.snap(x_centre_net - x_centre_ota)
    at_ota = place(top, ota, (ota_x, -ota_height))

    # CMFB left of the OTA, flipped so its pins face the channel
    cmfb_x = drawing.snap(ota_x - GAP - cmfb_width)
    at_cmfb = place(top, cmfb, (cmfb_x, 0.0), mirror=True)
    at_net = place(top, network, (0.0, CHANNEL))

    # channel routes
    route(top, "xp", at_ota["xp"], at_net["xp"])
    route(top, "xn", at_ota["xn"], at_net["xn"])
    route(top, "outp", at_cmfb["outp"], at_net["outp"])
    route(top, "outn", at_cmfb["outn"], at_net["outn"])
    route(top, "vcm", at_cmfb["vcm"], at_net["vcm"])
    route(top, "cmfb", at_cmfb["cmfb"], at_ota["cmfb"])

    # core ports on the block pins; the OTA's outputs are ports of their own
    # t is a probe node of the network only
    for name, point in at_net.items():
        if name not in ("tp", "tn"):
            label(top, name, point)
    for name in ("vdd", "vss", "nbias", "pbias", "ncas", "pcas", "cmfb"):
        label(top, name, at_ota[name])
    label(top, "otap", at_ota["outp"])
    label(top, "otan", at_ota["outn"])
    for name in ("vdd", "vss", "nbias", "p1", "p1b", "p2", "p2b", "enb"):
        label(top, name, at_cmfb[name])
    return top


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    top = build()
    named = {label.text for label in top.labels}
    missing = [port for port in PORTS if port not in named]
    if missing:
        print(f"core: no label for {' '.join(missing)}")
        return 1
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = BUILD / "core.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: wrote {path.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
