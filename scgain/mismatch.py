# Mismatch summary

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class SummaryError(Exception):
    pass


def read_runs(folder, figure):
    """Figures of one bench by corner, as {corner: {sample: value}}, from its run folders.

    A sample whose runs printed no value (a stopped run) is returned apart, by corner.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"{folder}: no such folder")
    line = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.M)
    found, missing = defaultdict(dict), defaultdict(list)
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match or not run.is_dir():
            continue
        corner, sample = match.group(1), int(match.group(2))
        values = []
        for log in ("run.log", "command.log"):
            if (run / log).is_file():
                values += line.findall((run / log).read_text(errors="replace"))
        if not values:
            missing[corner].append(sample)
            continue
        try:
            found[corner][sample] = float(values[-1])
        except ValueError:
            raise SummaryError(f"{run}: '{values[-1]}' of {figure} is not a number") from None
    if not found:
        raise SummaryError(f"{folder}: no sample printed {figure}")
    return dict(found), dict(missing)


def summary(values):
    """Mean, sigma (n - 1), the worst by magnitude with its sample, and |mean| + 3 sigma."""
    if len(values) < 2:
        raise SummaryError("a summary needs at least two samples")
    samples = sorted(values)
    array = np.array([values[s] for s in samples], dtype=float)
    worst = samples[int(np.argmax(np.abs(array)))]
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    return {"count": len(array), "mean": mean, "sigma": sigma, "worst": values[worst],
            "worst_sample": worst, "three_sigma": abs(mean) + 3 * sigma}


def table(found, unit, missing=None):
    lines = [f"| Corner | Samples | Mean ({unit}) | Sigma ({unit}) | Worst ({unit}) | abs(mean) + 3 sigma ({unit}) |",
             "|---|---|---|---|---|---|"]
    per_sample = []
    for corner, values in sorted(found.items()):
        result = summary(values)
        lines.append(f"| {corner} | {result['count']} | {result['mean']:+.4f} | {result['sigma']:.4f} "
                     f"| {result['worst']:+.4f} (sample {result['worst_sample']}) | {result['three_sigma']:.4f} |")
        per_sample.append(f"{corner}: " + ", ".join(f"{s}: {v:+.4f}" for s, v in sorted(values.items())))
    for corner, samples in sorted((missing or {}).items()):
        per_sample.append(f"{corner}: no value from sample {', '.join(str(s) for s in samples)} (run stopped)")
    return "\n".join(lines) + "\n\nEach sample:\n\n" + "\n".join(f"- {line}" for line in per_sample) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python -m scgain.mismatch BENCH_FOLDER FIGURE UNIT")
    try:
        found, missing = read_runs(argv[1], argv[2])
        print(table(found, argv[3], missing))
    except SummaryError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main(sys.argv)
