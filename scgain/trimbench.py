"""Trim bench: trim a sample at 1.2 V and 27 C, then hold it over supply and temperature."""

import sys

from scgain import spice, trim

DECK = "benches/amplify.sp"
TRIM_POINT = (1.2, 27)
CHECK_POINTS = [(1.08, 0), (1.08, 85), (1.32, 0), (1.32, 85)]


def readings(figures):
    try:
        return [(figures["via"], figures["voa"]), (figures["vib"], figures["vob"])]
    except KeyError as missing:
        raise spice.SimulationError(f"the amplify deck did not print {missing}") from None


def measure(name, code, vdd, temp):
    body = spice.deck_body(DECK, {"code": code}, listed=spice.listed_cells())
    return readings(spice.run(name, body, vdd=vdd, temp=temp))


def main():
    vdd, temp = TRIM_POINT
    code = trim.trim_code(measure("trim_read", trim.MIDDLE_CODE, vdd, temp))
    print(f"trimmed to code {code} at {vdd} V and {temp} C", flush=True)

    errors = []
    for vdd, temp in CHECK_POINTS:
        error = trim.gain_error_pct(trim.gain(measure(f"check_{vdd}V_{temp}C", code, vdd, temp)))
        print(f"gain error {error:+.4f} % at {vdd} V and {temp} C", flush=True)
        errors.append(error)

    print(f"gain_error_pct = {trim.worst(errors):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
