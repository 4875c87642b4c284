# OTA and CMFB layout

import sys

import gdstk

from drawing import Kit, Mos, Row, drop, hline, pin, plate_bottom, plate_top, rect, tap, via1, via3, vline, write


def paired(pattern, sides, source, dummy):
    """Gate and diffusion nets of finger pairs that share a drain, with a dummy finger at each end."""
    gates, diffusions = [dummy], [source, source]
    for unit in pattern:
        gate, drain = sides[unit]
        gates += [gate, gate]
        diffusions += [drain, source]
    gates.append(dummy)
    diffusions.append(source)
    return gates, diffusions


def ota(kit=None):
    """The OTA as one cell, mirrored about x = 44.5 with its bias column on the right.

    Pass a shared Kit when the cell goes into a larger layout, and build it once everything is drawn.
    """
    own = kit is None
    kit = kit or Kit("ota")
    cell = gdstk.Cell("ota")
    x = 44.5
    left = x - 44.0
    column = x + 47.0
    column_right = column + 6.9
    edge = column_right + 1.8
    lane = {net: column + 0.3 + 0.6 * k for k, net in enumerate(
        ["ncasx", "pbias", "pcasx", "nbias", "vss", "ncas", "vdd", "pcas", "nz", "nt", "pz"])}

    # place the bottom substrate tie
    y = 1.0
    rails = {"T0": tap(cell, kit, "ptap1", left, edge, y)}

    # Place the sinks as two mirrored actives, each with a dummy, five finger pairs and a single finger.
    # Eleven fingers a side rule out an exact common centroid, and this order leaves the nbias units of a side
    # 0.9 um off the axis and the cmfb units on it.
    y = y + 1.0 + 0.5 + 0.95 + 2 * 0.6 + 0.15
    half = [("vss", None), ("nbias", "p"), ("nbias", "p"), ("cmfb", "n"), ("nbias", "n"), ("cmfb", "p"),
            ("cmfb", "p"), ("nbias", "n"), ("cmfb", "n"), ("nbias", "n"), ("nbias", "n"), ("nbias", "n")]
    fold = {"p": "foldp", "n": "foldn", None: "vss"}

    def sink_half(swap):
        other = {"p": "n", "n": "p", None: None}
        sides = [other[side] if swap else side for _, side in half]
        diffusions = ["vss", "vss"]
        for k in range(1, len(half)):
            diffusions.append(fold[sides[k]] if k % 2 == 1 else "vss")
        return [gate for gate, _ in half], diffusions

    gates, diffusions = sink_half(False)
    width = len(gates) * 2.38 + 0.30
    sinks_left = Mos(kit, "nmos", 2.0, 2.0, gates, diffusions, x - 0.5 - width, y)
    gates, diffusions = sink_half(True)
    sinks_right = Mos(kit, "nmos", 2.0, 2.0, gates[::-1], diffusions[::-1], x + 0.5, y)
    sinks = Row(cell, [sinks_left, sinks_right], ["nbias", "cmfb", "vss"], ["foldp", "vss", "foldn"],
                reach={"nbias": lane["nbias"], "cmfb": x - 31.0})

    # place the nmos cascodes, two rows in common centroid
    y = sinks.top + 0.5
    rails["T1"] = tap(cell, kit, "ptap1", left, edge, y)
    cascode = {"A": ("foldp", "outp"), "B": ("foldn", "outn")}

    def cascode_row(order, tracks, y):
        devices, position = [], x - (2 * 20.58 + 40.86 + 2.0) / 2
        for name, fingers in zip(order, (6, 12, 6)):
            source, drain = cascode[name]
            diffusions = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
            devices.append(Mos(kit, "nmos", 3.0, 18.0, ["ncasx"] * fingers, diffusions, position, y))
            position = devices[-1].right + 1.0
        return Row(cell, devices, ["ncasx"], tracks, reach={"ncasx": lane["ncasx"]})

    # The two rows take their tracks in opposite order, so that each fold node has one track next to a tie rail.
    lower = cascode_row("BAB", ["foldp", "outp", "outn", "foldn"], y + 1.0 + 0.5 + 1.1)
    rails["T2"] = tap(cell, kit, "ptap1", left, edge, lower.top + 0.5)
    upper = cascode_row("ABA", ["foldn", "outn", "outp", "foldp"], lower.top + 0.5 + 1.0 + 0.5 + 1.1)
    rails["T3"] = tap(cell, kit, "ptap1", left, edge, upper.top + 0.5)

    # place the pmos cascodes, A B B A in 9-finger units
    well_bottom = upper.top + 0.5 + 1.0 + 1.0
    rails["W0"] = tap(cell, kit, "ntap1", left, edge, well_bottom + 0.3)
    y = well_bottom + 0.3 + 1.0 + 0.5 + 1.1
    devices, position = [], x - (2 * 10.47 + 20.64 + 2.0) / 2
    for name, fingers, flip in (("A", 9, False), ("B", 18, False), ("A", 9, True)):
        source, drain = {"A": ("srcp", "outp"), "B": ("srcn", "outn")}[name]
        diffusions = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        devices.append(Mos(kit, "pmos", 0.75, 15.0, ["pcasx"] * fingers, diffusions[::-1] if flip else diffusions,
                           position, y))
        position = devices[-1].right + 1.0
    pcascodes = Row(cell, devices, ["pcasx"], ["srcp", "outp", "outn", "srcn"], reach={"pcasx": lane["pcasx"]})

    # place the tail and the pmos sources interleaved in common centroid, unit pairs T A B T B T A T A B T
    rails["W1"] = tap(cell, kit, "ntap1", x - 30.0, x + 30.0, pcascodes.top + 0.5)
    y = pcascodes.top + 0.5 + 1.0 + 0.5 + 1.7
    gates, diffusions = paired("TABTBTATABT", {"T": ("pbias", "tail"), "A": ("pbias", "srcp"),
                                               "B": ("pbias", "srcn")}, "vdd", "vdd")
    width = len(gates) * 2.38 + 0.30
    sources = Row(cell, [Mos(kit, "pmos", 2.0, 8.0, gates, diffusions, x - width / 2, y)], ["pbias", "vdd"],
                  ["srcp", "vdd", "srcn", "tail"], reach={"pbias": lane["pbias"]})

    # place the input pair, unit pairs A B B A four times, with dummies tied to tail
    y = sources.top + 1.0 + 0.95 + 2 * 0.6 + 0.15
    gates, diffusions = paired("ABBA" * 4, {"A": ("xp", "foldp"), "B": ("xn", "foldn")}, "tail", "tail")
    width = len(gates) * 0.68 + 0.30
    pair = Row(cell, [Mos(kit, "pmos", 0.3, 8.0, gates, diffusions, x - width / 2, y)], ["xp", "tail", "xn"],
               ["foldp", "tail", "foldn"])
    rails["W2"] = tap(cell, kit, "ntap1", left, edge, pair.top + 0.5)
    well_top = pair.top + 0.5 + 1.0 + 0.3
    top = well_top + 0.5
    rect(cell, "nwell", left - 0.3, well_bottom, edge + 0.3, well_top)

    # tie the well beside the bias column to the rails above and below it
    tap_bottom, tap_top = rails["W0"] + 0.8, rails["W2"] - 0.8
    cell.add(gdstk.Reference(kit.device("ntap1", w=1.0, l=round(tap_top - tap_bottom, 3)), (edge - 1.0, tap_bottom)))
    vline(cell, "m2", edge - 0.5, rails["W0"], rails["W2"], width=0.38)
    for k in range(int((tap_top - tap_bottom - 0.6) / 0.6) + 1):
        via1(cell, edge - 0.5, tap_bottom + 0.3 + 0.6 * k)

    # place the cascode bias devices in the column, each over the full column width
    def single(kind, length, width, gate, diffusions, y):
        device = Mos(kit, kind, length, width, [gate], diffusions, column + (6.6 - (length + 0.68)) / 2, y)
        return Row(cell, [device], [gate], diffusions, extent=(column - 0.2, column_right - 0.2))

    bnc = single("nmos", 3.0, 9.0, "ncasx", ["ncasx", "nz"], upper.devices[0].y + 0.7)
    bnu = single("nmos", 1.0, 4.0, "ncasx", ["nt", "vss"], bnc.top + 0.5 + 1.1)
    bnt = single("nmos", 3.97, 0.75, "ncas", ["nz", "nt"], lower.devices[0].y + 0.7)
    bp = single("nmos", 2.0, 1.0, "nbias", ["pcasx", "vss"], bnt.top + 0.5 + 1.1)
    bpc = single("pmos", 0.75, 22.5, "pcasx", ["pcasx", "pz"], pcascodes.devices[0].y + 0.9)
    bpt = single("pmos", 3.2, 1.65, "pcas", ["pz", "vdd"], bpc.top + 0.5 + 1.1)
    bn = single("pmos", 2.0, 4.0, "pbias", ["ncasx", "vdd"], bpt.top + 0.5 + 1.1)
    if bn.top > rails["W2"] - 0.8:
        raise RuntimeError("ota: the bias column does not fit under the top well tie")

    # wire the column lanes
    drop(cell, lane["ncasx"], [lower.gate["ncasx"], upper.gate["ncasx"], bnc.gate["ncasx"], bnc.diffusion["ncasx"],
                               bnu.gate["ncasx"], bn.diffusion["ncasx"]])
    drop(cell, lane["pcasx"], [bp.diffusion["pcasx"], pcascodes.gate["pcasx"], bpc.gate["pcasx"],
                               bpc.diffusion["pcasx"]])
    drop(cell, lane["nz"], [bnc.diffusion["nz"], bnt.diffusion["nz"]])
    drop(cell, lane["nt"], [bnt.diffusion["nt"], bnu.diffusion["nt"]])
    drop(cell, lane["pz"], [bpc.diffusion["pz"], bpt.diffusion["pz"]])
    drop(cell, lane["vss"], [rails["T0"], rails["T1"], rails["T2"], rails["T3"], bnu.diffusion["vss"],
                             bp.diffusion["vss"]])
    drop(cell, lane["vdd"], [rails["W0"], rails["W2"], bpt.diffusion["vdd"], bn.diffusion["vdd"]])
    drop(cell, lane["pbias"], [sources.gate["pbias"], bn.gate["pbias"]], y0=0)
    drop(cell, lane["nbias"], [sinks.gate["nbias"], bp.gate["nbias"]], y0=0)
    drop(cell, lane["ncas"], [bnt.gate["ncas"]], y0=0)
    drop(cell, lane["pcas"], [bpt.gate["pcas"]], y0=0)
    for net in ("pbias", "nbias", "ncas", "pcas"):
        pin(cell, net, lane[net], 0, "bottom")

    # wire the supplies
    for side in (-1, 1):
        drop(cell, x + side * 24.0, [rails["T0"], sinks.diffusion["vss"], sinks.gate["vss"], rails["T1"],
                                     rails["T2"], rails["T3"]], y0=0 if side < 0 else None)
        drop(cell, x + side * 20.0, [rails["W0"], rails["W1"], sources.gate["vdd"], sources.diffusion["vdd"],
                                     rails["W2"]], y1=top if side > 0 else None)
    pin(cell, "vss", x - 24.0, 0, "bottom")
    pin(cell, "vdd", x + 20.0, top, "top")

    # wire the signal lanes, mirrored about the centre
    for side, p in ((-1, "p"), (1, "n")):
        drop(cell, x + side * 1.5, [pair.gate["x" + p]], y1=top)
        drop(cell, x + side * 8.0, [pair.diffusion["fold" + p], upper.diffusion["fold" + p],
                                    lower.diffusion["fold" + p], sinks.diffusion["fold" + p]])
        drop(cell, x + side * 14.0, [lower.diffusion["out" + p], upper.diffusion["out" + p],
                                     pcascodes.diffusion["out" + p]], y1=top)
        for offset in (11.0, 17.0):
            drop(cell, x + side * offset, [sources.diffusion["src" + p], pcascodes.diffusion["src" + p]])
        drop(cell, x + side * 4.5, [sources.diffusion["tail"], pair.gate["tail"], pair.diffusion["tail"]])
        pin(cell, "x" + p, x + side * 1.5, top, "top")
        pin(cell, "out" + p, x + side * 14.0, top, "top")
    drop(cell, x, [sources.diffusion["tail"], pair.gate["tail"], pair.diffusion["tail"]])
    drop(cell, x - 31.0, [sinks.gate["cmfb"]], y1=top)
    pin(cell, "cmfb", x - 31.0, top, "top")

    rect(cell, "boundary", 0, 0, edge + 0.6, top)
    if own:
        kit.build()
    return cell


def cmfb(kit=None):
    """The CMFB as one cell, mirrored about x = 32 with every pin on the bottom edge."""
    own = kit is None
    kit = kit or Kit("cmfb")
    cell = gdstk.Cell("cmfb")
    x = 32.0
    left, right = x - 31.6, x + 31.6
    lane = {net: x - 31.0 + 0.9 * k for k, net in enumerate(["p1", "p2", "p1b", "p2b", "enb"])}
    lane.update({"vdd": x + 30.1, "vss": x + 31.0})

    # Each output runs straight down from its sense caps to its pin, with the lanes beside it 1.6 um or more
    # away, which keeps the load on the output within 0.15 pF.
    out = x - 10.5
    lane.update({"outp": out, "tAp": out - 3.0, "tBp": out - 1.6, "vcm": out + 2.0,
                 "bAp": x - 1.53, "nbias": x - 1.02, "bBp": x - 0.51, "cmfb": x})
    for net in ("tAp", "tBp", "bAp", "bBp"):
        lane[net[:-1] + "n"] = 2 * x - lane[net]
    lane["outn"] = 2 * x - out

    # place the substrate tie and the power-down switches
    rail_vss = tap(cell, kit, "ptap1", left, right, 1.0)
    y = 2.0 + 0.5 + 1.1
    down = Row(cell, [Mos(kit, "nmos", 0.13, 0.5, ["enb"], ["outp", "vss"], out - 0.15, y),
                      Mos(kit, "nmos", 0.13, 0.5, ["enb"], ["nbias", "cmfb"], x - 0.66, y),
                      Mos(kit, "nmos", 0.13, 0.5, ["enb"], ["vss", "outn"], 2 * x - out - 0.66, y)],
               ["enb"], [("outp", "cmfb", "outn"), ("nbias",), "vss"],
               extent=(left, right), reach={"nbias": lane["nbias"]}, even=False)

    # place the transmission gates: a chain a side for the top plates with the output in its middle,
    # and one chain for all bottom plates
    def band(kind, y):
        one, two = {"nmos": ("p1", "p2"), "pmos": ("p1b", "p2b")}[kind]
        chains = [
            Mos(kit, kind, 0.13, 2.0, [one, two, one, two], ["vcm", "tAp", "outp", "tBp", "vcm"], out - 1.17, y),
            Mos(kit, kind, 0.13, 2.0, [two, one, two, one, one, two, one, two],
                ["cmfb", "bAp", "nbias", "bBp", "cmfb", "bBn", "nbias", "bAn", "cmfb"], x - 2.19, y),
            Mos(kit, kind, 0.13, 2.0, [two, one, two, one], ["vcm", "tBn", "outn", "tAn", "vcm"],
                2 * x - out - 1.17, y),
        ]
        return Row(cell, chains, [two, one],
                   [("outp", "cmfb", "outn"), ("tAp", "bAp", "bAn", "tAn"), ("tBp", "bBp", "bBn", "tBn"),
                    ("nbias",), "vcm"], extent=(left, right), reach={net: lane[net] for net in lane if net[0] == "t"},
                   even=False)

    nband = band("nmos", down.top + 0.5 + 0.95 + 0.6 + 0.15)
    well_bottom = nband.top + 0.5
    pband = band("pmos", well_bottom + 0.3 + 0.95 + 0.6 + 0.15)
    rail_vdd = tap(cell, kit, "ntap1", left, right, pband.top + 0.5)
    well_top = pband.top + 0.5 + 1.0 + 0.3
    rect(cell, "nwell", left - 0.3, well_bottom, right + 0.3, well_top)

    # place the sense caps in two 2 x 2 groups on one cmfb plate
    base = well_top + 0.5 + 5.25
    for column in (-12.5, -6.5, 2.5, 8.5):
        for row in (0.0, 6.0):
            cell.add(gdstk.Reference(kit.device("cmim", w=4.0, l=4.0), (x + column, base + row)))
    rect(cell, "m5", x - 13.1, base - 0.6, x + 13.1, base + 10.6)

    # join each group's top plates with bridges that keep 0.6 um from the MIM corners (MIM.e)
    for side in (-1, 1):
        rect(cell, "tm1", x + side * 4.0, base + 1.18, x + side * 11.0, base + 2.82)
        rect(cell, "tm1", x + side * 4.0, base + 7.18, x + side * 11.0, base + 8.82)
        for column in (4.5, 10.5):
            rect(cell, "tm1", x + side * (column - 0.82), base + 3.0, x + side * (column + 0.82), base + 7.0)
    landings = {"cmfb": plate_bottom(cell, x, base - 0.3, base - 2.75)}
    landings["outp"], landings["outn"] = plate_top(cell, out, base), plate_top(cell, 2 * x - out, base)

    # place the refresh caps outside the groups
    plate = {}
    for side, p in ((-1, "p"), (1, "n")):
        for name, centre in (("A", 22.5), ("B", 16.5)):
            cell.add(gdstk.Reference(kit.device("cmim", w=4.0, l=4.0), (x + side * centre - 2.0, base)))
            plate["t" + name + p] = x + side * centre
            plate["b" + name + p] = x + side * (centre - 2.3)
            landings["t" + name + p] = plate_top(cell, plate["t" + name + p], base)
            landings["b" + name + p] = plate_bottom(cell, plate["b" + name + p], base - 0.3, base - 2.75)

    # wire the refresh plates to the switches: M3 down from each plate, M4 across, M3 down to the bands
    channel = {"tA": base - 3.3, "bA": base - 3.9, "tB": base - 4.5, "bB": base - 5.1}
    for net, height in channel.items():
        for side in "pn":
            name = net + side
            vline(cell, "m3", plate[name], height - 0.145, landings[name] + 0.145)
            via3(cell, plate[name], height)
            hline(cell, "m4", plate[name], lane[name], height)
            via3(cell, lane[name], height)
            drop(cell, lane[name], [nband.diffusion[name], pband.diffusion[name]], y1=height + 0.145)

    # wire the outputs, the shared nets and the pins
    for name in ("outp", "outn"):
        drop(cell, lane[name], [down.diffusion[name], nband.diffusion[name], pband.diffusion[name]], y0=0,
             y1=landings[name] + 0.145)
    drop(cell, x, [down.diffusion["cmfb"], nband.diffusion["cmfb"], pband.diffusion["cmfb"]], y0=0,
         y1=landings["cmfb"] + 0.145)
    drop(cell, lane["nbias"], [down.diffusion["nbias"], nband.diffusion["nbias"], pband.diffusion["nbias"]], y0=0)
    drop(cell, lane["vcm"], [nband.diffusion["vcm"], pband.diffusion["vcm"]], y0=0)
    for net in ("p1", "p2"):
        drop(cell, lane[net], [nband.gate[net]], y0=0)
    for net in ("p1b", "p2b"):
        drop(cell, lane[net], [pband.gate[net]], y0=0)
    drop(cell, lane["enb"], [down.gate["enb"]], y0=0)
    drop(cell, lane["vdd"], [rail_vdd], y0=0)
    drop(cell, lane["vss"], [rail_vss, down.diffusion["vss"]], y0=0)
    for net in ("outp", "outn", "cmfb", "nbias", "vcm", "p1", "p2", "p1b", "p2b", "enb", "vdd", "vss"):
        pin(cell, net, lane[net], 0, "bottom")

    rect(cell, "boundary", 0, 0, 2 * x, base + 10.6 + 2.5)
    if own:
        kit.build()
    return cell


def main(names):
    kit = Kit("amp")
    builders = {"ota": ota, "cmfb": cmfb}
    cells = [builders[name](kit) for name in names or builders]
    kit.build()
    for cell in cells:
        write(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
