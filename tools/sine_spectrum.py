#!/usr/bin/env python3
# Spectrum of the sine record

import sys
from pathlib import Path
import os

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scgain import harmonics  # noqa: E402

FIRST_EDGE = 12
SAMPLES = 100
CYCLES = 1


def samples(path, vdd):
    """Differential output at each rising clk edge, as the ADC takes it."""
    table = np.loadtxt(path)
    time, output, clock = table[:, 0], table[:, 1], table[:, 3]
    rising = np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))
    edges = []
    for k in rising:
        share = (vdd / 2 - clock[k]) / (clock[k + 1] - clock[k])
        edges.append(output[k] + share * (output[k + 1] - output[k]))
    return np.array(edges)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the sine starts at edge 11, so edge 12 on holds whole samples of it
    record = samples(folder / "sine.txt", vdd)[FIRST_EDGE - 1:FIRST_EDGE - 1 + SAMPLES]
    if record.size != SAMPLES:
        print(f"sine record has {record.size} samples, not {SAMPLES}", file=sys.stderr)
        return 1
    figures = harmonics.spectrum(record, CYCLES)
    print(f"output {2 * figures['amplitude']:.4f} Vpp differential, extracted core")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"hd3_db = {figures['hd3_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
