#!/usr/bin/env python3
# Third harmonic, transistors against the model

import re
import sys

LIMIT_DB = 6.0


def figure(log, bench, name):
    """A figure from the summary line that signoff sim prints for a bench."""
    with open(log) as handle:
        for line in handle:
            if line.startswith(f"{bench} "):
                match = re.search(rf"\b{name}=([-+0-9.eE]+)", line)
                if match:
                    return float(match.group(1))
    raise SystemExit(f"{log}: no {name} of bench {bench}")


def main(sine_log, model_log):
    transistor = figure(sine_log, "sine", "hd3_db")
    behavioural = figure(model_log, "model_sfdr", "hd3_db")
    difference = behavioural - transistor
    print(f"HD3 at 10 kHz, 0.8 Vpp, tt: extracted {transistor:.1f} dBc, model {behavioural:.1f} dBc, "
          f"model minus extracted {difference:+.1f} dB (limit {LIMIT_DB:.0f} dB)")
    return 0 if abs(difference) <= LIMIT_DB else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: compare_hd3.py SINE_LOG MODEL_LOG")
    sys.exit(main(*sys.argv[1:]))
