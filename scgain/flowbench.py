"""Flow bench: the sequencer through the ORFS flow, slack and routing."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/seq/run.sh"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def single(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines where one was expected")
    return found[0]


def timing(text, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    name = single(text, r"^corner (\S+)\s*$", "corner line")
    if name != corner:
        raise FlowError(f"report of corner {name} where {corner} was expected")
    unit = single(text, r"^\s*time (\S+)\s*$", f"{corner} time unit")
    if unit != "1ns":
        raise FlowError(f"{corner} report in {unit}, not 1ns")

    # check_setup prints its findings as warnings
    problems = re.findall(r"^(?:Warning: There|Error|\[ERROR).*$", text, flags=re.MULTILINE)
    if problems:
        raise FlowError(f"{corner}: {problems[0]}")

    setup = single(text, r"^worst slack max (\S+)\s*$", f"{corner} setup slack")
    hold = single(text, r"^worst slack min (\S+)\s*$", f"{corner} hold slack")
    return number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack")


def worst(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(s for s, _ in slacks.values()), min(h for _, h in slacks.values())


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its report, which must agree."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, flags=re.MULTILINE)
    if not counts:
        raise FlowError("the router log has no violation count (DRT-0199)")
    last = counts[-1]
    if not re.fullmatch(r"\d+", last):
        raise FlowError(f"router violation count '{last}' is not a count")
    from_log = int(last)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the router log does not show detailed routing complete (DRT-0198)")

    # An empty report means a clean route; any other text must list violations.
    from_report = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if report.strip() and not from_report:
        raise FlowError("the router report lists no violation but is not empty")
    if from_report != from_log:
        raise FlowError(f"router log counts {from_log} violations, its report {from_report}")
    return from_log


def collect(folder):
    folder = Path(folder)
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = timing(read(folder / f"timing_{corner}.rpt"), corner)
        print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns",
              flush=True)
    setup, hold = worst(slacks)
    violations = route_violations(read(folder / "route.log"), read(folder / "route_drc.rpt"))
    return setup, hold, violations


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("name a work folder, or run under signoff with SIGNOFF_DIR set")

    # run the flow
    start = time.monotonic()
    print(f"flow bench: sh {SCRIPT.relative_to(ROOT)} {folder}", flush=True)
    result = subprocess.run(["sh", str(SCRIPT), folder])
    if result.returncode:
        raise FlowError(f"{SCRIPT.relative_to(ROOT)} exited with {result.returncode}")
    print(f"flow bench: flow and timing took {time.monotonic() - start:.0f} s", flush=True)

    # report the figures
    setup, hold, violations = collect(folder)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
