# Corner headers and ngspice runner

import os
import re
import shutil
import subprocess

CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.2, "temp": 27},
    "ss_cold": {"lib": "mos_ss", "vdd": 1.08, "temp": 0},
    "ff_hot": {"lib": "mos_ff", "vdd": 1.32, "temp": 85},
}


def header(corner):
    c = CORNERS[corner]
    return (f".param vdd={c['vdd']}\n"
            f".temp {c['temp']}\n"
            f".lib cornerMOSlv.lib {c['lib']}\n")


def write_header(corner, path):
    with open(path, "w") as f:
        f.write(f"* {corner} corner header\n")
        f.write(header(corner))


def prepare_rundir(rundir):
    os.makedirs(rundir, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(rundir, ".spiceinit"))


def run_ngspice(deck_path, rundir, log_path):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    with open(log_path, "w") as log:
        subprocess.run(["ngspice", "-b", os.path.abspath(deck_path)], cwd=rundir,
                       stdout=log, stderr=subprocess.STDOUT, env=env, check=False)
    with open(log_path) as f:
        return f.read()


def parse_values(text):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values
