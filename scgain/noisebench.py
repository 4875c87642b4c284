"""Noise bench: input-referred sampled noise, estimated from .noise plus kT/C."""

import math
import re
import sys
from pathlib import Path

from scgain import spice

BOLTZMANN = 1.380649e-23
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12
# pair input capacitance from the OTA bench, and the x wiring estimate
CX = 0.65e-12 + 0.02e-12
OTA_GROUPS = ("xota.", "xbias.")
LOW, HIGH = "10k", "10g"


def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, cells[words[1].lower()] = words[1].lower(), []
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            cells[name].append(words)
    return cells


def size(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            value = word.split("=", 1)[1].lower().rstrip("u")
            return float(value) * 1e-6
    raise spice.SimulationError(f"no {key} on {' '.join(words)}")


def capacitance(cells, cell, prefix=""):
    """Nominal capacitance of the instances of cell whose names start with prefix."""
    total = 0.0
    for words in cells.get(cell, []):
        if not words[0].lower().startswith(prefix.lower()):
            continue
        model = [w for w in words[1:] if "=" not in w][-1].lower()
        if model == "cap_cmim":
            width, length = size(words, "w"), size(words, "l")
            total += CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
        elif model in cells:
            total += capacitance(cells, model)
    return total


def network_caps(netlist):
    cells = subcircuits(Path(netlist).read_text())
    if "capside" not in cells:
        raise spice.SimulationError("the netlist has no capside cell")
    caps = {name: capacitance(cells, "capside", prefix) for name, prefix in
            (("c1", "XC1"), ("c2", "XC2"), ("c3", "XC3"), ("c4", "XC4"))}
    if min(caps.values()) <= 0:
        raise spice.SimulationError(f"capacitor groups not found: {caps}")
    return caps


def noise_deck(phase, output):
    body = spice.deck_body("benches/network.sp", {"ph1": phase})
    return (".include spice/core.spice\n" + body + f"""
.control
noise v({output}) vinp dec 20 {LOW} {HIGH} 1
setplot noise2
print all
.endc
.end
""")


def contributions(figures):
    """Integrated output noise of the OTA and bias, and of everything else in the stage."""
    prefix = "onoise_total_"
    names = [name for name in figures if name.startswith(prefix)]
    # each device prints its total, then its components under the total's name and a suffix
    totals = [name for name in names
              if not any(name != other and name.startswith(other + "_") for other in names)]
    ota = other = 0.0
    for name in totals:
        kind, _, device = name[len(prefix):].partition(".")
        if not device or device.startswith(("rinp", "rinn")):
            continue
        if device.startswith(OTA_GROUPS):
            ota += figures[name] ** 2
        else:
            other += figures[name] ** 2
    if "onoise_total" not in figures or ota == 0.0:
        raise spice.SimulationError("the noise run gave no device contributions")
    return math.sqrt(ota), math.sqrt(other)


def main():
    temp = float(spice.environment("SIGNOFF_TEMP")) + 273.15
    caps = network_caps(spice.environment("SIGNOFF_NETLIST"))
    c1, c2, c3, c4 = caps["c1"], caps["c2"], caps["c3"], caps["c4"]
    x_weight = (c1 + c2 + CX) / c1
    gain = c1 / c2

    # charge frozen on x when C3 and C4 leave, both sides
    frozen = math.sqrt(2 * BOLTZMANN * temp / (c1 + c2 + c3 + c4 + CX)) * x_weight

    # OTA noise held on x in phase 1, and at the output at the end of phase 2
    ota_x, _ = contributions(spice.run("noise_phase1", noise_deck(1, "xp,xn"), stdcells=False))
    ota_out, switches_out = contributions(spice.run("noise_phase2", noise_deck(0, "outp,outn"),
                                                    stdcells=False))
    terms = {
        "charge frozen on x": frozen,
        "OTA at x, phase 1": ota_x * x_weight,
        "OTA at the output, phase 2": ota_out / gain,
        "switches in phase 2": switches_out / gain,
    }
    for name, value in terms.items():
        print(f"{name}: {value * 1e6:.1f} uVrms input-referred", flush=True)
    total = math.sqrt(sum(v ** 2 for v in terms.values()))
    print("estimate from .noise and kT/C; ngspice has no periodic noise analysis")
    print(f"input_noise_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
