"""Model bench: the behavioural model against the transistors at the same trim code."""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from scgain import model, spice, trim
from scgain.noisebench import subcircuits

CODE = 8
OTA_DC = "benches/ota_dc.sp"
OTA_AC = "benches/ota_ac.sp"
AMPLIFY = "benches/amplify.sp"
FIXTURE = "benches/fixture.sp"
TRANSFER = "ota_transfer.txt"
SCHEMATIC_CORE = ["spice/core.spice", "spice/ota.spice", "spice/cmfb.spice", "spice/capnet.spice"]


def deck_param(path, name):
    """A .param value written in a project deck."""
    for line in (spice.ROOT / path).read_text().splitlines():
        match = re.match(rf"^\s*\.param\s+.*\b{name}\s*=\s*(\S+)", line, re.I)
        if match:
            return model.spice_number(match.group(1))
    raise model.ModelError(f"{path} has no parameter {name}")


def bench_loads(text, input_capacitance):
    """Load of the OTA in the phase networks of the AC bench: its load plus the feedback capacitor
    in series with the rest of the feedback node, where the replica's input sits."""
    load = re.search(r"^\s*Cl\s+out\s+0\s+(\S+)", text, re.M | re.I)
    if not load:
        raise model.ModelError(f"{OTA_AC} has no load in its phase network")
    loads = []
    for phase in ("A", "B"):
        match = re.search(rf"^\s*X{phase}NETP\s.*\bcfb=(\S+)\s+cgnd=(\S+)", text, re.M | re.I)
        if not match:
            raise model.ModelError(f"{OTA_AC} has no phase network X{phase}NETP")
        feedback, ground = model.spice_number(match.group(1)), model.spice_number(match.group(2))
        loads.append(model.spice_number(load.group(1)) + feedback
                     - feedback ** 2 / (feedback + ground + input_capacitance))
    return tuple(loads)


def read_transfer(path):
    """Differential input and output of the OTA's DC sweep, written by wrdata."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise model.ModelError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise model.ModelError(f"{path}: not a DC sweep")
    # the sweep source sets xp and the bench mirrors it on xn, so the input is twice the sweep
    return 2 * table[:, 0], table[:, 1]


def cmim_values(sizes):
    """Capacitance of each cap_cmim size at this corner, from its AC current at 1 MHz."""
    lines, names = [], []
    for k, (width, length) in enumerate(sizes):
        lines += [f"Vcmim{k} cmim{k} 0 dc 0 ac 1",
                  f"Xcmim{k} cmim{k} 0 cap_cmim w={width * 1e6:.4g}u l={length * 1e6:.4g}u"]
        names.append(f"cmim{k}_ff")
    lets = "\n".join(f"let cmim{k}_ff = 1e15*abs(imag(i(vcmim{k})))/(2*pi*1e6)" for k in range(len(sizes)))
    body = "\n".join(lines) + f"""
.control
ac lin 1 1meg 1meg
{lets}
print {' '.join(names)}
.endc
.end
"""
    figures = spice.run("model_cmim", body, stdcells=False)
    values = {}
    for k, (width, length) in enumerate(sizes):
        values[model.cmim_key(width, length)] = model.figure(figures, names[k]) * 1e-15
    return values


def core_netlist():
    text = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    if "core" not in subcircuits(text):
        text += "\n".join((spice.ROOT / path).read_text() for path in SCHEMATIC_CORE)
    return text


def ota_figures():
    """The OTA's figures at this corner, from its two block decks."""
    listed = spice.listed_cells()
    dc = spice.run("model_ota_dc", spice.deck_body(OTA_DC, listed=listed), stdcells=False)
    transfer = read_transfer(Path(spice.environment("SIGNOFF_DIR")) / TRANSFER)
    ac = spice.run("model_ota_ac", spice.deck_body(OTA_AC, listed=listed), stdcells=False)
    input_capacitance = model.figure(ac, "cin_ff") * 1e-15
    return model.Ota(
        a0_db=model.figure(dc, "a0_db"),
        slew_current=model.figure(dc, "slew_current_ua") * 1e-6,
        margins_deg=(model.figure(ac, "p1_pm_deg"), model.figure(ac, "p2_pm_deg")),
        crossovers_hz=(model.figure(ac, "p1_fc_mhz") * 1e6, model.figure(ac, "p2_fc_mhz") * 1e6),
        betas=(model.figure(ac, "p1_beta"), model.figure(ac, "p2_beta")),
        loads=bench_loads((spice.ROOT / OTA_AC).read_text(), input_capacitance),
        input_capacitance=input_capacitance,
        noise_density=model.figure(ac, "ota_noise_nv") * 1e-9,
        transfer=transfer,
    )


def build_stage(code=CODE):
    """The model at this corner: OTA from its decks, network from the netlist, bench load."""
    temp = float(spice.environment("SIGNOFF_TEMP")) + 273.15
    text = core_netlist()
    values = cmim_values(model.cmim_sizes(text))
    network = model.network_from_netlist(text, values)
    ota = ota_figures()
    return model.Stage(network, ota, code=code, load=deck_param(FIXTURE, "cload"), temp_kelvin=temp)


def transistor_gain(code):
    body = spice.deck_body(AMPLIFY, {"code": code}, listed=spice.listed_cells())
    figures = spice.run("model_amplify", body)
    try:
        readings = [(figures["via"], figures["voa"]), (figures["vib"], figures["vob"])]
    except KeyError as missing:
        raise spice.SimulationError(f"the amplify deck did not print {missing}") from None
    return trim.gain(readings)


def main():
    started = time.monotonic()
    stage = build_stage()
    print(f"model built in {time.monotonic() - started:.0f} s", flush=True)

    low, high = deck_param(AMPLIFY, "vida"), deck_param(AMPLIFY, "vidb")
    measured = transistor_gain(CODE)
    transistor_error = trim.gain_error_pct(measured)
    print(f"transistor gain {measured:.5f} at code {CODE}", flush=True)

    gain = stage.gain(low, high)
    model_error = 100 * (gain / model.NOMINAL_GAIN - 1)
    caps = stage.capacitors()
    residual = model.compensated_error(stage.ota.a0, caps["beta1_held"], caps["beta2"], caps["mismatch"])
    noise = stage.noise()
    settling = stage.settling_error_pct()

    figures = {
        "gain_error_diff_pp": model_error - transistor_error,
        "gain_error_pct": model_error,
        "transistor_gain_error_pct": transistor_error,
        "gain": gain,
        "a0_db": stage.ota.a0_db,
        "beta1": stage.loops[1]["beta"],
        "beta1_held": caps["beta1_held"],
        "beta2": stage.loops[2]["beta"],
        "c1_ff": caps["c1"] * 1e15,
        "c2_ff": caps["c2"] * 1e15,
        "c3_ff": caps["c3"] * 1e15,
        "c4_ff": caps["c4"] * 1e15,
        "ratio_mismatch_pct": 100 * caps["mismatch"],
        "finite_gain_residual_pct": 100 * residual,
        "phase1_crossover_mhz": stage.loops[1]["crossover"] / 1e6,
        "phase2_crossover_mhz": stage.loops[2]["crossover"] / 1e6,
        "slew_rate_v_per_us": stage.loops[2]["slew_rate"] * 1e-6,
        "settling_error_pct": settling,
        "noise_uvrms": noise["total"] * 1e6,
        "noise_frozen_uvrms": noise["frozen"] * 1e6,
        "noise_ota_phase1_uvrms": noise["ota_phase1"] * 1e6,
        "noise_ota_phase2_uvrms": noise["ota_phase2"] * 1e6,
    }
    print("noise is an estimate: kT/C frozen on x and the OTA in each phase, switches in phase 2 left out")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    print(f"model bench took {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError, trim.TrimError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
