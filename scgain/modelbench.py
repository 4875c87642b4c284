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
OPENING = "benches/opening_step.sp"
OPENING_RECORD = "opening_step.txt"
OPENING_LEVELS = 9
# x is read this long before and after each falling p1e crossing; p1 follows p1e by 3.3 ns
OPENING_BEFORE = 3e-9
OPENING_AFTER = 2e-9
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


def read_opening_record(path):
    """Time, p1e, differential x and differential output of the opening deck, written by wrdata."""
    columns = ("time", "v(p1e)", "v(xp)-v(xn)", "v(outp)-v(outn)")
    try:
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise model.ModelError(f"{path}: {error}") from None
    if any(name not in names for name in columns) or table.shape[1] != len(names) or table.shape[0] < 10:
        raise model.ModelError(f"{path}: not a record of {', '.join(columns)}")
    if not np.all(np.isfinite(table)):
        raise model.ModelError(f"{path}: a value is not finite")
    return tuple(table[:, names.index(name)] for name in columns)


def opening_steps(time, p1e, x_diff, out_diff, before=OPENING_BEFORE, after=OPENING_AFTER):
    """Output level and step of x at every falling crossing of p1e through half its high level.

    The level is the output before the crossing, and the step is x after it less x before it.
    """
    time, p1e, x_diff, out_diff = (np.asarray(v, dtype=float) for v in (time, p1e, x_diff, out_diff))
    if not time.size == p1e.size == x_diff.size == out_diff.size or time.size < 2:
        raise model.ModelError("the opening record is garbled")
    if np.any(np.diff(time) <= 0):
        raise model.ModelError("the opening record's time does not rise")
    half = p1e.max() / 2
    falling = np.nonzero((p1e[:-1] >= half) & (p1e[1:] < half))[0]
    if falling.size == 0:
        raise model.ModelError("p1e never falls in the opening record")
    crossings = time[falling] + (half - p1e[falling]) / (p1e[falling + 1] - p1e[falling]) * (
        time[falling + 1] - time[falling])
    if crossings[0] - before < time[0] or crossings[-1] + after > time[-1]:
        raise model.ModelError("the opening record does not cover the reading window of every opening")
    levels = np.interp(crossings - before, time, out_diff)
    steps = np.interp(crossings + after, time, x_diff) - np.interp(crossings - before, time, x_diff)
    return levels, steps


def opening_step():
    """The step of x at the p1e opening against the phase-1 output, from the core alone at this corner."""
    listed = spice.listed_cells()
    figures = spice.run("model_opening", spice.deck_body(OPENING, listed=listed), stdcells=False)
    print(f"opening deck: p1e leads p1 by {model.figure(figures, 'lead_ns'):.2f} ns", flush=True)
    record = read_opening_record(Path(spice.environment("SIGNOFF_DIR")) / OPENING_RECORD)
    levels, steps = opening_steps(*record)
    expected = int(deck_param(OPENING, "warm")) + OPENING_LEVELS
    if levels.size != expected:
        raise model.ModelError(f"the opening deck gave {levels.size} openings, not {expected}")
    # the warm-up openings go
    levels, steps = levels[-OPENING_LEVELS:], steps[-OPENING_LEVELS:]
    for level, step in sorted(zip(levels, steps)):
        print(f"opening at output {level:+.4f} V: x step {1e6 * step:+.3f} uV")
    return model.OpeningStep(levels, steps)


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
    opening = opening_step()
    return model.Stage(network, ota, code=code, load=deck_param(FIXTURE, "cload"), temp_kelvin=temp,
                       opening=opening)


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
        "opening_step_linear_uv_per_v": stage.opening.coefficients[1] * 1e6,
        "opening_step_cubic_uv_per_v3": stage.opening.coefficients[3] * 1e6,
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
