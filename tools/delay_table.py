#!/usr/bin/env python3
# Inverter delay table

import csv
import os
import re
import shutil
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.dirname(HERE)
OUT = os.path.join(TOP, "doc", "sizing")
RUN = os.path.join(TOP, "build", "delay_table")

DRIVER_WN = [0.3, 0.6, 1.0, 1.5, 2.0]
DRIVER_LOAD_FF = [10, 30, 60, 150, 300, 450]
PMOS_RATIO = 3.0
PMOS_L = 0.3
DELAY_LP = [0.5, 1.0, 2.0, 4.0]
DELAY_LOAD_FF = [2, 5, 10]
LEAD_LN = [2.0, 4.0, 8.0]
LEAD_CAP_UM = [0.0, 1.0, 1.5]
PERIOD_NS = 40.0

# sweep corners, with the sweep's own model lines
CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.2, "temp": 27},
    "ss_cold": {"lib": "mos_ss", "vdd": 1.08, "temp": 0},
    "ff_hot": {"lib": "mos_ff", "vdd": 1.32, "temp": 85},
}


def header(corner):
    values = CORNERS[corner]
    return (f".param vdd={values['vdd']}\n"
            f".temp {values['temp']}\n"
            f".lib cornerMOSlv.lib {values['lib']}\n")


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


def driver_deck(corner):
    lines = [f"inverter delay table {corner}", header(corner),
             "vsup vdd 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} 2n 0.5n 0.5n {PERIOD_NS / 2 - 0.5}n {PERIOD_NS}n)"]
    cells = []
    for i, wn in enumerate(DRIVER_WN):
        for j, load in enumerate(DRIVER_LOAD_FF):
            name = f"d{i}_{j}"
            wp = round(PMOS_RATIO * wn, 3)
            lines += [f"xn{name} o{name} in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1",
                      f"xp{name} o{name} in vdd vdd sg13_lv_pmos w={wp}u l={PMOS_L}u ng=1",
                      f"c{name} o{name} 0 {load}f"]
            cells.append(("driver", name, wn, wp, PMOS_L, load, 0.0))
    for i, lp in enumerate(DELAY_LP):
        for j, load in enumerate(DELAY_LOAD_FF):
            name = f"s{i}_{j}"
            lines += [f"xn{name} o{name} in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
                      f"xp{name} o{name} in vdd vdd sg13_lv_pmos w=0.15u l={lp}u ng=1",
                      f"c{name} o{name} 0 {load}f"]
            cells.append(("delay", name, 0.3, 0.15, lp, load, 0.0))

    # long NMOS pull-down with a PMOS gate load, as in the lead cell
    for i, ln in enumerate(LEAD_LN):
        for j, cap in enumerate(LEAD_CAP_UM):
            name = f"l{i}_{j}"
            lines += [f"xn{name} o{name} in m{name} 0 sg13_lv_nmos w=0.15u l={ln}u ng=1",
                      f"xs{name} m{name} in 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1",
                      f"xp{name} o{name} in vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1",
                      f"xq{name} oq{name} o{name} vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1",
                      f"xr{name} oq{name} o{name} 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1"]
            if cap:
                lines.append(f"xc{name} vdd o{name} vdd vdd sg13_lv_pmos w={cap}u l={cap}u ng=1")
            cells.append(("lead", name, 0.15, 0.3, ln, 0, cap))
    lines += [".control", "set num_threads=1", f"tran 5p {PERIOD_NS + 4}n"]
    half = PERIOD_NS / 2
    for _, name, *_ in cells:
        node = f"o{name}"
        lines += [
            f"meas tran tf_{name} when v({node})=0.5*vdd fall=1",
            f"meas tran tr_{name} when v({node})=0.5*vdd rise=1",
            f"meas tran a90_{name} when v({node})=0.9*vdd fall=1",
            f"meas tran a10_{name} when v({node})=0.1*vdd fall=1",
            f"meas tran b10_{name} when v({node})=0.1*vdd rise=1",
            f"meas tran b90_{name} when v({node})=0.9*vdd rise=1",
            f"let tphl_{name} = tf_{name} - 2.25n",
            f"let tplh_{name} = tr_{name} - {2.25 + half}n",
            f"let fall_{name} = a10_{name} - a90_{name}",
            f"let rise_{name} = b90_{name} - b10_{name}",
            f"print tphl_{name} tplh_{name} fall_{name} rise_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cells


def leakage_deck(corner):
    lines = [f"inverter leakage {corner}", header(corner), "vsup vdd 0 {vdd}"]
    for i, wn in enumerate(DRIVER_WN):
        wp = round(PMOS_RATIO * wn, 3)
        for state, level in (("lo", "0"), ("hi", "{vdd}")):
            lines += [f"vs{i}{state} s{i}{state} 0 {{vdd}}",
                      f"xn{i}{state} o{i}{state} i{i}{state} 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1",
                      f"xp{i}{state} o{i}{state} i{i}{state} s{i}{state} s{i}{state} sg13_lv_pmos w={wp}u l={PMOS_L}u ng=1",
                      f"vi{i}{state} i{i}{state} 0 {level}"]
    lines += [".control", "set num_threads=1", "op"]
    for i in range(len(DRIVER_WN)):
        lines.append(f"let leak_{i} = -0.5*(i(vs{i}lo) + i(vs{i}hi))")
        lines.append(f"print leak_{i}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plot_png(rows, path_png):
    width, height = 560, 360
    left, right, top, bottom = 60, 150, 30, 50
    x_max = max(DRIVER_LOAD_FF)
    colors = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd"]
    series = []
    for corner, dotted in (("tt", False), ("ss_cold", True)):
        for wn in DRIVER_WN:
            pts = sorted((r["load_ff"], 0.5 * (r["tphl_ns"] + r["tplh_ns"])) for r in rows
                         if r["kind"] == "driver" and r["corner"] == corner and r["wn_um"] == wn)
            series.append((wn, dotted, pts))
    y_max = float(np.ceil(max(y for _, _, pts in series for _, y in pts)))

    def sx(x):
        return left + (width - left - right) * x / x_max

    def sy(y):
        return height - bottom - (height - top - bottom) * y / y_max

    # draw with ImageMagick primitives, its SVG reader drops paths
    draw = ["-fill", "none", "-stroke", "black", "-strokewidth", "1",
            "-draw", f"line {sx(0)},{sy(0)} {sx(x_max)},{sy(0)}",
            "-draw", f"line {sx(0)},{sy(0)} {sx(0)},{sy(y_max)}"]
    for wn, dotted, pts in series:
        color = colors[DRIVER_WN.index(wn)]
        coords = " ".join(f"{sx(x):.1f},{sy(y):.1f}" for x, y in pts)
        draw += ["-fill", "none", "-stroke", color, "-strokewidth", "1" if dotted else "2",
                 "-draw", f"polyline {coords}"]
        if dotted:
            draw += ["-fill", color]
            for x, y in pts:
                draw += ["-draw", f"circle {sx(x):.1f},{sy(y):.1f} {sx(x) + 2.5:.1f},{sy(y):.1f}"]
    draw += ["-stroke", "none", "-fill", "black", "-pointsize", "11"]
    for x in range(0, x_max + 1, 100):
        draw += ["-draw", f"text {sx(x) - 8:.0f},{sy(0) + 16:.0f} '{x}'"]
    for y in np.linspace(0, y_max, 5):
        draw += ["-draw", f"text {left - 34},{sy(y) + 4:.0f} '{y:.1f}'"]
    draw += ["-pointsize", "12",
             "-draw", f"text {sx(x_max / 2) - 30:.0f},{height - 12} 'load (fF)'",
             "-draw", f"text 6,{top - 12} 'inverter delay (ns), PMOS 3x Wn at L 0.3u'"]
    for n, wn in enumerate(DRIVER_WN):
        y = top + 20 + 18 * n
        draw += ["-stroke", colors[n], "-strokewidth", "2",
                 "-draw", f"line {width - right + 15},{y} {width - right + 40},{y}",
                 "-stroke", "none", "-fill", "black", "-pointsize", "11",
                 "-draw", f"text {width - right + 45},{y + 4} 'Wn {wn} um'"]
    y = top + 20 + 18 * len(DRIVER_WN) + 10
    draw += ["-draw", f"text {width - right + 15},{y} 'thick line tt'",
             "-draw", f"text {width - right + 15},{y + 16} 'dots ss_cold'"]
    command = ["convert", "-size", f"{width}x{height}", "xc:white", "-font", "DejaVu-Sans"] + draw + [path_png]
    return subprocess.run(command, check=False).returncode == 0


def main():
    os.makedirs(OUT, exist_ok=True)
    prepare_rundir(RUN)
    rows = []

    # sweep delay and edges per corner
    for corner in CORNERS:
        print(f"delay table: running {corner}", flush=True)
        deck, cells = driver_deck(corner)
        deck_path = os.path.join(RUN, f"inv_{corner}.sp")
        with open(deck_path, "w") as f:
            f.write(deck)
        values = parse_values(run_ngspice(deck_path, RUN, deck_path[:-3] + ".log"))
        for kind, name, wn, wp, lp, load, cap in cells:
            try:
                row = {"corner": corner, "kind": kind, "wn_um": wn, "wp_um": wp, "l_um": lp,
                       "load_ff": load, "cap_um": cap,
                       "tphl_ns": values[f"tphl_{name}"] * 1e9,
                       "tplh_ns": values[f"tplh_{name}"] * 1e9,
                       "fall_ns": values[f"fall_{name}"] * 1e9,
                       "rise_ns": values[f"rise_{name}"] * 1e9}
            except KeyError:
                print(f"delay table: no result for {name} at {corner}", flush=True)
                continue
            rows.append(row)

    # add driver leakage at ff_hot
    print("delay table: running ff_hot leakage", flush=True)
    deck_path = os.path.join(RUN, "leak_ff_hot.sp")
    with open(deck_path, "w") as f:
        f.write(leakage_deck("ff_hot"))
    values = parse_values(run_ngspice(deck_path, RUN, deck_path[:-3] + ".log"))
    leak = {wn: values.get(f"leak_{i}", float("nan")) * 1e9 for i, wn in enumerate(DRIVER_WN)}
    for row in rows:
        row["leak_ff_hot_na"] = leak[row["wn_um"]] if row["kind"] == "driver" else ""

    # write table and plot
    fields = ["corner", "kind", "wn_um", "wp_um", "l_um", "load_ff", "cap_um", "tphl_ns", "tplh_ns",
              "fall_ns", "rise_ns", "leak_ff_hot_na"]
    csv_path = os.path.join(OUT, "delay_table.csv")
    with open(csv_path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{row[k]:.4g}" if isinstance(row[k], float) else row[k]) for k in fields})
    print(f"delay table: wrote {csv_path} ({len(rows)} rows)", flush=True)

    png_path = os.path.join(OUT, "delay_table.png")
    if plot_png(rows, png_path):
        print(f"delay table: wrote {png_path}", flush=True)
    else:
        print("delay table: ImageMagick convert failed, no PNG written", flush=True)
    return 0 if rows else 1


if __name__ == "__main__":
    sys.exit(main())
