#!/usr/bin/env python3
# sg13_lv sizing tables

import csv
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BLOCK = os.path.dirname(HERE)
OUT = os.path.join(BLOCK, "doc", "sizing")
RUN = os.path.join(BLOCK, "build", "sizing")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LENGTHS = [0.13, 0.5, 1.0, 2.0]
WIDTH = 4.0
VDS = 0.3
STEP = 0.025
OPVARS = ["ids", "gm", "gds", "cgg"]


def prepare():
    os.makedirs(OUT, exist_ok=True)
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(RUN, ".spiceinit"))


def ngspice(name, text):
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=RUN, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed on " + name)


def read_wrdata(path, count):
    # wrdata writes a scale column before every vector
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def sweep_device(kind):
    pmos = kind == "pmos"
    lines = [f"{kind} at vds {VDS}", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             "vsup sup 0 1.2", "vgs gs 0 0"]
    lines.append("egate g 0 sup gs 1" if pmos else "egate g 0 gs 0 1")
    names = []
    for index, length in enumerate(LENGTHS):
        if pmos:
            lines.append(f"vd{index} d{index} 0 {1.2 - VDS}")
            lines.append(f"xm{index} d{index} g sup sup sg13_lv_pmos w={WIDTH}u l={length}u ng=1")
        else:
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"xm{index} d{index} g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1")
        for var in OPVARS:
            names.append(f"@n.xm{index}.nsg13_lv_{kind}[{var}]")
    data = os.path.join(RUN, f"{kind}.dat")
    lines += [".control", "set num_threads=1", "set wr_singlescale=0",
              "save " + " ".join(names),
              f"dc vgs 0 1.2 {STEP}",
              f"wrdata {data} " + " ".join(names),
              ".endc", ".end", ""]
    ngspice(kind, "\n".join(lines))
    vgs, vectors = read_wrdata(data, len(names))
    tables = {}
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgg = [np.abs(v) for v in vectors[4 * index:4 * index + 4]]
        ids = np.maximum(ids, 1e-15)
        tables[length] = {
            "vgs": vgs,
            "id_per_w": ids / WIDTH,
            "gm_id": gm / ids,
            "gm_gds": gm / np.maximum(gds, 1e-15),
            "ft": gm / (2 * np.pi * np.maximum(cgg, 1e-20)),
        }
    return tables


def write_device_csv(kind, tables):
    for length, table in tables.items():
        path = os.path.join(OUT, f"{kind}_L{length:g}u.csv")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["vgs_V", "id_per_w_A_per_um", "gm_id_per_V", "gm_gds", "ft_Hz"])
            for row in zip(table["vgs"], table["id_per_w"], table["gm_id"],
                           table["gm_gds"], table["ft"]):
                writer.writerow([f"{row[0]:.3f}", f"{row[1]:.4e}", f"{row[2]:.2f}",
                                 f"{row[3]:.1f}", f"{row[4]:.3e}"])


def sweep_switches(corner, vdd, temp, label):
    lines = [f"switch on-resistance {label}", f".lib cornerMOSlv.lib {corner}", f".temp {temp}",
             f"vsup sup 0 {vdd}", "vsig s 0 0",
             "vdn dn s 1m", "xn dn sup s 0 sg13_lv_nmos w=1u l=0.13u ng=1",
             "vdp dp s 1m", "xp dp 0 s sup sg13_lv_pmos w=1u l=0.13u ng=1",
             "vdt dt s 1m", "xtn dt sup s 0 sg13_lv_nmos w=1u l=0.13u ng=1",
             "xtp dt 0 s sup sg13_lv_pmos w=1u l=0.13u ng=1"]
    data = os.path.join(RUN, f"switch_{label}.dat")
    lines += [".control", "set num_threads=1",
              f"dc vsig 0 {vdd - 0.001:.3f} {vdd / 40:.4f}",
              f"wrdata {data} i(vdn) i(vdp) i(vdt)",
              ".endc", ".end", ""]
    ngspice(f"switch_{label}", "\n".join(lines))
    vsig, currents = read_wrdata(data, 3)
    resistance = [1e-3 / np.maximum(np.abs(c), 1e-15) for c in currents]
    path = os.path.join(OUT, f"switch_ron_{label}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vsig_V", "ron_nmos_ohm_um", "ron_pmos_ohm_um", "ron_tgate_ohm_um"])
        for row in zip(vsig, *resistance):
            writer.writerow([f"{row[0]:.3f}"] + [f"{value:.4g}" for value in row[1:]])
    return vsig, resistance


def plot(device_tables, switch_tables):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib missing, plots skipped")
        return

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for kind, axis in zip(["nmos", "pmos"], axes):
        for length, table in device_tables[kind].items():
            axis.semilogx(table["id_per_w"], table["gm_id"], label=f"L {length:g} um")
        axis.set_xlim(1e-9, 1e-3)
        axis.set_ylim(0, 32)
        axis.set_xlabel("ID/W (A/um)")
        axis.set_ylabel("gm/ID (1/V)")
        axis.set_title(f"sg13_lv_{kind}, |VDS| {VDS} V, tt 27 C")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "gm_id.png"), dpi=90)
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for kind, axis in zip(["nmos", "pmos"], axes):
        for length, table in device_tables[kind].items():
            mask = table["id_per_w"] > 1e-10
            axis.semilogy(table["gm_id"][mask], table["gm_gds"][mask], label=f"gm/gds L {length:g} um")
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel("gm/gds")
        axis.set_title(f"sg13_lv_{kind} intrinsic gain")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "gain.png"), dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 4))
    for label, (vsig, resistance) in switch_tables.items():
        for name, values in zip(["nmos", "pmos", "tgate"], resistance):
            axis.semilogy(vsig, values, label=f"{name} {label}")
    axis.set_ylim(1e2, 1e6)
    axis.set_xlabel("signal (V)")
    axis.set_ylabel("Ron x W (ohm um)")
    axis.set_title("switch on-resistance, L 0.13 um")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "switch_ron.png"), dpi=90)
    plt.close(figure)


def summary(device_tables):
    for kind, tables in device_tables.items():
        for length, table in tables.items():
            for target in (10, 15, 20):
                index = int(np.argmin(np.abs(table["gm_id"] - target) + 1e3 * (table["vgs"] < 0.05)))
                print(f"  {kind} L {length:4g} um gm/ID {table['gm_id'][index]:5.1f}: "
                      f"VGS {table['vgs'][index]:.3f} V, ID/W {table['id_per_w'][index]:.3e} A/um, "
                      f"gm/gds {table['gm_gds'][index]:6.1f}, fT {table['ft'][index] / 1e9:6.2f} GHz")


def main():
    start = time.time()
    prepare()
    device_tables = {}
    for kind in ("nmos", "pmos"):
        print(f"sweeping sg13_lv_{kind}")
        device_tables[kind] = sweep_device(kind)
        write_device_csv(kind, device_tables[kind])
    switch_tables = {}
    for corner, vdd, temp, label in (("mos_ss", 1.08, 0, "ss_cold"), ("mos_tt", 1.2, 27, "tt")):
        print(f"sweeping switches at {label}")
        switch_tables[label] = sweep_switches(corner, vdd, temp, label)
    print("writing plots")
    plot(device_tables, switch_tables)
    summary(device_tables)
    for label, (vsig, resistance) in switch_tables.items():
        worst = np.max(resistance[2])
        print(f"  tgate {label}: worst Ron x W {worst:.0f} ohm um")
    print(f"done in {time.time() - start:.1f} s, tables in {OUT}")


if __name__ == "__main__":
    main()
