"""Noise bench: input-referred sampled noise, estimated from .noise plus kT/C."""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from scgain import spice

BOLTZMANN = 1.380649e-23
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12
# pair input capacitance from the OTA bench, and the x wiring estimate
CX = 0.26e-12 + 0.02e-12
OTA_GROUPS = ("xota.", "xbias.")
SWITCH_GROUPS = ("xnet.", "xcmfb.")
# Above 1 GHz the pair's induced gate noise keeps rising in the model, beyond the bandwidth of any
# node of the stage, so the integral stops there.
LOW, HIGH = "10k", "1g"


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


def noise_deck(phase, output, raw):
    body = spice.deck_body("benches/network.sp", {"ph1": phase})
    return (".include spice/core.spice\n" + body + f"""
* reference source for the noise analysis only; the output noise is what is used
Vnoiseref noiseref 0 dc 0 ac 1
Rnoiseref noiseref 0 1k noisy=0

* every node a DC path, for the tie nodes that float while a phase is held
.options rshunt=1e12

.control
noise v({output}) vnoiseref dec 20 {LOW} {HIGH} 1
setplot noise1
set filetype=ascii
write {raw}
echo noise_written = 1
.endc
.end
""")


def device_spectra(vectors):
    """Output noise density of each device, without its components."""
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    return {n[len("onoise_"):]: vectors[n] for n in names
            if not any(n != other and n.startswith(other + "_") for other in names)}


def integrated(vectors, groups):
    """RMS noise of the devices whose path starts with one of groups, and the total."""
    frequency = vectors.get("frequency")
    total = vectors.get("onoise_spectrum")
    if frequency is None or total is None:
        raise spice.SimulationError("the noise run has no frequency or total spectrum")
    spectra = device_spectra(vectors)
    power = sum((d ** 2 for name, d in spectra.items()
                 if name.partition(".")[2].startswith(groups)), np.zeros_like(frequency))
    summed = sum((d ** 2 for d in spectra.values()), np.zeros_like(frequency))
    if not np.allclose(summed, total ** 2, rtol=0.02, atol=0):
        raise spice.SimulationError("the device spectra do not add up to the total")
    if not power.any():
        raise spice.SimulationError(f"no device of {groups} in the noise run")
    return (math.sqrt(trapezoid(power, frequency)),
            math.sqrt(trapezoid(total ** 2, frequency)))


def run_noise(name, phase, output):
    raw = f"{name}.raw"
    spice.run(name, noise_deck(phase, output, raw), stdcells=False)
    return spice.read_raw(Path(spice.environment("SIGNOFF_DIR")) / raw)


def main():
    temp = float(spice.environment("SIGNOFF_TEMP")) + 273.15
    caps = network_caps(spice.environment("SIGNOFF_NETLIST"))
    c1, c2, c3, c4 = caps["c1"], caps["c2"], caps["c3"], caps["c4"]
    x_weight = (c1 + c2 + CX) / c1
    gain = c1 / c2

    # charge frozen on x when C3 and C4 leave, both sides
    frozen = math.sqrt(2 * BOLTZMANN * temp / (c1 + c2 + c3 + c4 + CX)) * x_weight

    # OTA noise held on x in phase 1, OTA and switches at the output at the end of phase 2
    phase1 = run_noise("noise_phase1", 1, "xp,xn")
    phase2 = run_noise("noise_phase2", 0, "outp,outn")
    ota_x, _ = integrated(phase1, OTA_GROUPS)
    ota_out, _ = integrated(phase2, OTA_GROUPS)
    switches_out, _ = integrated(phase2, SWITCH_GROUPS)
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
