#!/usr/bin/env python3
# Run a testbench at the project corners

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import CORNERS, prepare_rundir, run_ngspice, write_header  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make_deck(bench, header, out_path):
    bench_dir = os.path.dirname(os.path.abspath(bench))
    with open(bench) as f:
        lines = f.read().splitlines()

    # resolve relative includes from the bench folder
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.I)
        if match and match.group(2).startswith("."):
            path = os.path.normpath(os.path.join(bench_dir, match.group(2)))
            line = f"{match.group(1)}{path}{match.group(3)}"
        body.append(line)

    # put the corner header right after the title line
    with open(out_path, "w") as f:
        f.write(lines[0] + "\n")
        f.write(f".include {header}\n")
        f.write("\n".join(body) + "\n")


def run_corner(bench, corner):
    name = os.path.splitext(os.path.basename(bench))[0]
    rundir = os.path.join(TOP, "build", "run", f"{name}_{corner}")
    prepare_rundir(rundir)
    header = os.path.join(rundir, f"corner_{corner}.inc")
    write_header(corner, header)
    deck = os.path.join(rundir, f"{name}.sp")
    make_deck(bench, header, deck)
    start = time.monotonic()
    text = run_ngspice(deck, rundir, os.path.join(rundir, f"{name}.log"))
    elapsed = time.monotonic() - start
    results = [line.strip() for line in text.splitlines()
               if re.match(r"^\s*[a-z_][\w]*\s*=\s*[-+0-9.eE]+\s*$", line)]
    errors = [line.strip() for line in text.splitlines() if re.search(r"error|failed", line, re.I)]
    return corner, elapsed, results, errors


def main():
    parser = argparse.ArgumentParser(description="Run an ngspice testbench at several corners")
    parser.add_argument("bench")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    args = parser.parse_args()

    jobs = max(1, min(args.jobs, 2))
    print(f"run_bench: {args.bench} at {', '.join(args.corners)}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, elapsed, results, errors in pool.map(lambda c: run_corner(args.bench, c), args.corners):
            print(f"== {corner} ({elapsed:.1f} s)", flush=True)
            for line in results:
                print(line)
            for line in errors[:5]:
                print(f"ngspice: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
