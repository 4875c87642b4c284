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
# Control lines of the core: a MOS whose gate is on one of them, or on a net that a device gated
# by a trim bit drives (the trim complements), is a switch; every other MOS of the core is the OTA's.
CONTROL = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p1i", "p1ib", "p2t", "p2tb", "park", "parkb",
           "enb", "trim3", "trim2", "trim1", "trim0"}
TRIM_BITS = {"trim3", "trim2", "trim1", "trim0"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BIAS_PATH = "xbias."
CORE_PATH = "xcore"
# Above 1 GHz the pair's induced gate noise keeps rising in the model, beyond the bandwidth of any
# node of the stage, so the integral stops there.
LOW, HIGH = "10k", "1g"


def subcircuits(text):
    """Ports and instance lines of each subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            name = None
        elif name and head[0] in "xmcr":
            cells[name][1].append(words)
    return cells


def flatten(cells, cell, path="", nets=None):
    """Primitive instances of cell as (path, model, nets, words), nets named at the top cell."""
    ports, lines = cells[cell]
    nets = nets or {port: port for port in ports}
    found = []
    for words in lines:
        name = words[0].lower()
        positional = [w for w in words[1:] if "=" not in w]
        model = positional[-1].lower()
        if name[0] == "c":
            model, terminals = "c", positional[:2]
        else:
            terminals = positional[:-1]
        here = [nets.get(n.lower(), f"{path}{n.lower()}") for n in terminals]
        inner = f"{path}{name}."
        if model in cells:
            mapping = dict(zip(cells[model][0], here))
            found += flatten(cells, model, inner, mapping)
        else:
            found.append((inner.rstrip("."), model, here, words))
    return found


def size(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            value = word.split("=", 1)[1].lower().rstrip("u")
            return float(value) * 1e-6
    raise spice.SimulationError(f"no {key} on {' '.join(words)}")


def cmim(words):
    width, length = size(words, "w"), size(words, "l")
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


def network_caps(schematic):
    """Nominal C1 to C4 of one side, from the nets of the capside cell in the schematic."""
    cells = subcircuits(Path(schematic).read_text())
    if "capside" not in cells:
        raise spice.SimulationError(f"{schematic} has no capside cell")
    groups = {"c1": {"x", "c1"}, "c2": {"x", "c2"}, "c3": {"c3x", "c3"}, "c4": {"c4x", "c4"}}
    caps = dict.fromkeys(groups, 0.0)
    for _, model, nets, words in flatten(cells, "capside"):
        for name, pair in groups.items():
            if model == "cap_cmim" and set(nets) == pair:
                caps[name] += cmim(words)
    if min(caps.values()) <= 0:
        raise spice.SimulationError(f"capacitor groups not found: {caps}")
    return caps


def device_groups(text):
    """Device paths of the OTA and of the switches, from the gate nets of the core's MOS."""
    cells = subcircuits(text)
    for cell in ("core", "bias"):
        if cell not in cells:
            raise spice.SimulationError(f"the netlist has no {cell} cell")
    devices = [d for d in flatten(cells, "core", f"{CORE_PATH}.") if d[1] in MOS_MODELS]
    if not devices:
        raise spice.SimulationError("the netlist has no MOS in the core")
    control = set(CONTROL)
    for _, _, (drain, gate, source, _), _ in devices:
        if gate in TRIM_BITS:
            control |= {drain, source}
    control -= {"vdd", "vss"}
    switches = tuple(f"{path}." for path, _, nets, _ in devices if nets[1] in control)
    ota = tuple(f"{path}." for path, _, nets, _ in devices if nets[1] not in control)
    return ota + (BIAS_PATH,), switches


def noise_deck(phase, output, raw, core_listed):
    body = spice.deck_body("benches/network.sp", {"ph1": phase}) + spice.deck_body("benches/stage_bias.sp")
    # the schematic core sits one level above the listed blocks; a drawn core is listed itself
    above = "" if core_listed else ".include spice/core.spice\n"
    return (above + body + f"""
* reference source for the noise analysis only; the output noise is what is used
Vnoiseref noiseref 0 dc 0 ac 1
Rnoiseref noiseref 0 1k noisy=0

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
                 if (name.partition(".")[2] + ".").startswith(groups)), np.zeros_like(frequency))
    summed = sum((d ** 2 for d in spectra.values()), np.zeros_like(frequency))
    if not np.allclose(summed, total ** 2, rtol=0.02, atol=0):
        raise spice.SimulationError("the device spectra do not add up to the total")
    if not power.any():
        raise spice.SimulationError(f"no device of {groups} in the noise run")
    return (math.sqrt(trapezoid(power, frequency)),
            math.sqrt(trapezoid(total ** 2, frequency)))


def run_noise(name, phase, output, core_listed):
    raw = f"{name}.raw"
    spice.run(name, noise_deck(phase, output, raw, core_listed), stdcells=False)
    return spice.read_raw(Path(spice.environment("SIGNOFF_DIR")) / raw)


def main():
    temp = float(spice.environment("SIGNOFF_TEMP")) + 273.15
    caps = network_caps(spice.ROOT / "spice/capnet.spice")
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    core_listed = "core" in subcircuits(netlist)
    if not core_listed:
        netlist += (spice.ROOT / "spice/core.spice").read_text()
    ota_devices, switch_devices = device_groups(netlist)
    c1, c2, c3, c4 = caps["c1"], caps["c2"], caps["c3"], caps["c4"]
    x_weight = (c1 + c2 + CX) / c1
    gain = c1 / c2

    # charge frozen on x when C3 and C4 leave, both sides
    frozen = math.sqrt(2 * BOLTZMANN * temp / (c1 + c2 + c3 + c4 + CX)) * x_weight

    # OTA noise held on x in phase 1, OTA and switches at the output at the end of phase 2
    phase1 = run_noise("noise_phase1", 1, "xp,xn", core_listed)
    phase2 = run_noise("noise_phase2", 0, "outp,outn", core_listed)
    ota_x, _ = integrated(phase1, ota_devices)
    ota_out, _ = integrated(phase2, ota_devices)
    switches_out, _ = integrated(phase2, switch_devices)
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
