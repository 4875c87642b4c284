#!/usr/bin/env python3
# Gain against trim code, from the output of make codes

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(r"^amplify \S+ code=([0-9.]+): .*\bgain=([-+0-9.eE]+)")


def main(log, png):
    points = []
    with open(log) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                points.append((int(float(match.group(1))), float(match.group(2))))
    if len(points) < 2:
        sys.exit(f"plot_codes: fewer than two codes in {log}")
    points.sort()
    print(f"plot_codes: {len(points)} codes from {log}")

    # plot the error against the nominal gain of 4
    codes = [code for code, _ in points]
    errors = [100 * (gain / 4 - 1) for _, gain in points]
    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    axes.plot(codes, errors, "o-")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain error (%)")
    axes.set_title("Gain against trim code, tt, schematic", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_codes: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
