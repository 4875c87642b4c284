"""ngspice runs for the command benches, built from the sign-off header and netlist."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that did not give its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def header(vdd=None, temp=None):
    """The sign-off header, with the supply and temperature replaced where asked."""
    lines = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    out = []
    seen = {"vdd": False, "temp": False}
    for line in lines:
        if vdd is not None and re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            line, seen["vdd"] = f".param vdd={vdd}", True
        elif temp is not None and re.match(r"^\s*\.temp\b", line, re.I):
            line, seen["temp"] = f".temp {temp}", True
        out.append(line)
    for key, wanted in (("vdd", vdd), ("temp", temp)):
        if wanted is not None and not seen[key]:
            raise SimulationError(f"the sign-off header has no {key} line to replace")
    return "\n".join(out) + "\n"


def write_init(folder):
    pdk = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi {pdk / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


INCLUDE_CELL = re.compile(r"^\s*\.include\s+spice/(\w+)\.spice\s*$", re.I)


def listed_cells():
    """Subcircuits that signoff supplies in its netlist."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))


def deck_body(path, replace=None, listed=()):
    """A project deck without its title, with parameter lines replaced.

    A deck's own include of a block that signoff supplies (a drawn block's extraction) is left
    out, as signoff leaves it out of a plain deck.
    """
    lines = [line for line in (ROOT / path).read_text().splitlines()[1:]
             if not (INCLUDE_CELL.match(line) and INCLUDE_CELL.match(line).group(1) in listed)]
    for name, value in (replace or {}).items():
        pattern = re.compile(rf"^(\s*\.param\s+.*\b{name}\s*=\s*)([^\s]+)(.*)$")
        for i, line in enumerate(lines):
            match = pattern.match(line)
            if match:
                lines[i] = f"{match.group(1)}{value}{match.group(3)}"
                break
        else:
            raise SimulationError(f"{path} has no parameter {name}")
    return "\n".join(lines) + "\n"


class StoppedError(SimulationError):
    """ngspice gave up on a time step."""


def run(name, body, vdd=None, temp=None, stdcells=True):
    """Run one deck once in the bench folder and return its measured figures."""
    folder = Path(environment("SIGNOFF_DIR"))
    write_init(folder)
    parts = [f"* {name}", header(vdd, temp), f".include {environment('SIGNOFF_NETLIST')}"]
    if stdcells and "sg13g2_stdcell" not in parts[1]:
        parts.append(f".include {Path(environment('PDK_ROOT')) / STDCELLS}")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts + [body]))
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1800)
    return parse(log.read_text(errors="replace"), result.returncode, log)


def parse(text, returncode=0, where="ngspice"):
    """Measured figures of an ngspice log; a failed measure or an error is fatal."""
    if "timestep too small" in text.lower():
        raise StoppedError(f"{where}: ngspice stopped, timestep too small")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")
    for line in text.splitlines():
        low = line.lower()
        if "failed" in low and ("meas" in low or "measure" in low):
            raise SimulationError(f"{where}: {line.strip()}")
        if low.startswith("error") or "fatal" in low:
            raise SimulationError(f"{where}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if not figures:
        raise SimulationError(f"{where}: no figures in the output")
    return figures


def read_raw(path):
    """Vectors of an ASCII ngspice rawfile, by name; the first is the scale."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII rawfile") from None
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, table[:, k])
    return vectors
