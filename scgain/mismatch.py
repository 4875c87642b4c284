# Mismatch summary

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

WHERE = re.compile(r"^(\S+)(?: .*)? sample (\d+)$")


class SummaryError(Exception):
    pass


def read_samples(path, row):
    """Figures of one row by corner, as {corner: {sample: value}}, from a values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    found = defaultdict(dict)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SummaryError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"].strip())
            if not match:
                raise SummaryError(f"{path}: no corner and sample in '{line['where']}'")
            try:
                value = float(line["value"])
            except ValueError:
                raise SummaryError(f"{path}: '{line['value']}' of {row} is not a number") from None
            corner, sample = match.group(1), int(match.group(2))
            # several values of one sample (supply and temperature): keep the worst
            old = found[corner].get(sample)
            found[corner][sample] = value if old is None or abs(value) > abs(old) else old
    if not found:
        raise SummaryError(f"{path}: no mismatch sample of {row}")
    return dict(found)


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


def table(path, row, unit):
    lines = [f"| Corner | Samples | Mean ({unit}) | Sigma ({unit}) | Worst ({unit}) | abs(mean) + 3 sigma ({unit}) |",
             "|---|---|---|---|---|---|"]
    per_sample = []
    for corner, values in sorted(read_samples(path, row).items()):
        result = summary(values)
        lines.append(f"| {corner} | {result['count']} | {result['mean']:+.4f} | {result['sigma']:.4f} "
                     f"| {result['worst']:+.4f} (sample {result['worst_sample']}) | {result['three_sigma']:.4f} |")
        per_sample.append(f"{corner}: " + ", ".join(f"{s}: {v:+.4f}" for s, v in sorted(values.items())))
    return "\n".join(lines) + "\n\nEach sample:\n\n" + "\n".join(f"- {line}" for line in per_sample) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python -m scgain.mismatch VALUES.csv ROW UNIT")
    try:
        print(table(argv[1], argv[2], argv[3]))
    except SummaryError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main(sys.argv)
