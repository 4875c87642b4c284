#!/usr/bin/env python3
# Datasheet curves
#
# Reads the run folders that `signoff run` leaves (the waveforms that the clkgen and settle decks write,
# the trim bench's log and the model's spectrum) and writes the datasheet's PNG curves into doc/.
# usage: plot_datasheet.py <signoff run folder, e.g. build/signoff/scgain> [output folder]

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TRIM_LINE = re.compile(r"gain error ([-+]?\d+\.\d+) % at ([\d.]+) V and (\d+) C")
CODE_LINE = re.compile(r"trimmed to code (\d+)")
STEP_LINE = re.compile(r"^step\s+=\s+([-+0-9.eE]+)\s*$", re.M)
CORNERS = ("tt", "ss_cold", "ff_hot")


def found(root, pattern, what):
    paths = sorted(Path(root).rglob(pattern))
    if not paths:
        sys.exit(f"plot_datasheet: no {what} ({pattern}) under {root}")
    return paths


def corner_of(path):
    for part in reversed(path.parts):
        for corner in CORNERS:
            if part.startswith(corner):
                return part
    return "?"


def table(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    return {name: data[:, k] for k, name in enumerate(names)}


def timing(root, out):
    path = next((p for p in found(root, "clkgen_wave.txt", "clock waveforms") if corner_of(p) == "tt"), None)
    if path is None:
        sys.exit("plot_datasheet: no clock waveforms at tt")
    wave = table(path)
    time = wave["time"] * 1e6
    lines = [("clk", "v(clk)"), ("en", "v(en)"), ("run", "v(run)"), ("p2", "v(p2)"), ("p1", "v(p1)"),
             ("p1e", "v(p1e)"), ("rdy", "v(rdy)")]

    # wake-up, then both clock edges of one running cycle
    windows = [(0, 7.6, "wake-up after en"), (6.362, 6.392, "clk rises: phase 2 ends"),
               (6.862, 6.892, "clk falls: phase 1 ends")]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), gridspec_kw={"width_ratios": [3, 1.5, 1.5]})
    for axis, (start, stop, title) in zip(axes, windows):
        keep = (time >= start) & (time <= stop)
        for k, (label, name) in enumerate(lines):
            level = wave[name][keep] / wave["v(en)"].max()
            axis.plot(time[keep], level * 0.8 - 1.2 * k, lw=1)
            axis.text(start, -1.2 * k + 0.3, label + " ", fontsize=8, ha="right", va="center")
        axis.set_yticks([])
        axis.set_xlabel("time (us)")
        axis.set_xlim(start, stop)
        axis.set_title(title, fontsize=9)
    axes[1].axvline(6.3715, color="grey", ls=":", lw=0.8)
    axes[1].text(6.3715, 0.95, " ADC samples", fontsize=7, va="bottom")
    figure.suptitle(f"Clock generator and sequencer, tt, schematic ({path.parent.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "timing.png", dpi=90)
    print(f"plot_datasheet: wrote {out / 'timing.png'} from {path}")


def settling(root, out):
    paths = [p for p in found(root, "settle_wave.txt", "settling waveforms") if corner_of(p).startswith("ss_cold")]
    if not paths:
        sys.exit("plot_datasheet: no settling waveforms at ss_cold")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for path in paths:
        wave = table(path)
        time, vd, clk = wave["time"], wave["vd"], wave["v(clk)"]
        half = clk.max() / 2
        rises = time[1:][(clk[:-1] < half) & (clk[1:] >= half)]
        if len(rises) < 9:
            sys.exit(f"plot_datasheet: {path} has {len(rises)} clock edges, 9 needed")
        start, sample = rises[7], rises[8]

        # reference: the same sample of the run with the last two cycles four times longer
        steps = STEP_LINE.findall((path.parent / "run.log").read_text(errors="replace"))
        if len(steps) != 2:
            sys.exit(f"plot_datasheet: {path.parent / 'run.log'} has {len(steps)} step readings, 2 needed")
        final = float(steps[1])
        keep = (time >= start) & (time <= sample)
        error = np.abs(vd[keep] - final) / 0.8 * 100
        axis.semilogy((time[keep] - start) * 1e9, np.maximum(error, 1e-5), lw=1, label=path.parent.name)
    axis.axhline(0.05, color="red", ls="--", lw=0.8, label="limit 0.05 %")
    axis.axvline(500, color="grey", ls=":", lw=0.8)
    axis.set_xlabel("time after the clk edge that starts phase 1 (ns)")
    axis.set_ylabel("error (% of 0.8 V)")
    axis.set_title("Settling of a 0.8 Vpp step against the settled sample, ss_cold, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=90)
    print(f"plot_datasheet: wrote {out / 'settling.png'} from {len(paths)} runs")


def trim_errors(root, out):
    runs = []
    for path in found(root, "command.log", "command bench logs"):
        text = path.read_text(errors="replace")
        code = CODE_LINE.search(text)
        points = TRIM_LINE.findall(text)
        if code and points:
            runs.append((path, int(code.group(1)), [(float(v), int(t), float(e)) for e, v, t in points]))
    if not runs:
        sys.exit(f"plot_datasheet: no trim bench log under {root}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for path, code, points in runs:
        for axis, vdd in zip(axes, (1.08, 1.32)):
            temps = [t for v, t, _ in points if v == vdd]
            errors = [e for v, t, e in points if v == vdd]
            axis.plot(temps, errors, marker="o", lw=1, label=f"{path.parent.name}, code {code}")
    for axis, vdd in zip(axes, (1.08, 1.32)):
        axis.axhline(0.15, color="red", ls="--", lw=0.8)
        axis.axhline(-0.15, color="red", ls="--", lw=0.8)
        axis.set_title(f"{vdd} V", fontsize=9)
        axis.set_xlabel("temperature (C)")
    axes[0].set_ylabel("gain error after trim (%)")
    axes[1].legend(fontsize=6)
    figure.suptitle("Trimmed at 1.2 V and 27 C, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gain_error.png", dpi=90)
    print(f"plot_datasheet: wrote {out / 'gain_error.png'} from {len(runs)} trim runs")


def spectrum(root, out):
    paths = [p for p in found(root, "sfdr_record.txt", "model records") if corner_of(p).startswith("tt")]
    if not paths:
        sys.exit("plot_datasheet: no model record at tt")
    record = np.loadtxt(paths[0])
    if record.ndim != 1 or len(record) < 256:
        sys.exit(f"plot_datasheet: {paths[0]} is not a record of samples")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
    frequency = np.arange(len(power)) * 1e6 / len(record) / 1e3
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(frequency, level, lw=0.8)
    axis.axhline(-66, color="red", ls="--", lw=0.8, label="SFDR limit 66 dB")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-200, 5)
    axis.set_xlim(0, 500)
    axis.set_title("Model output, 10 kHz at 0.8 Vpp differential, tt, coherent, no window", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)
    print(f"plot_datasheet: wrote {out / 'spectrum.png'} from {paths[0]}")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_datasheet.py <signoff run folder> [output folder]")
    root = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) == 3 else Path("doc")
    if not root.is_dir():
        sys.exit(f"plot_datasheet: {root} is not a folder")
    timing(root, out)
    settling(root, out)
    trim_errors(root, out)
    spectrum(root, out)


if __name__ == "__main__":
    main()
