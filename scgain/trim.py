"""Production trim of the scgain feedback capacitor."""

import math

NOMINAL_GAIN = 4.0
CODES = 16
MIDDLE_CODE = 8

# one trim unit through Cser, as a share of C2
# The wiring at t is that of the extracted core (make extraction, net tp): 9.35 fF to ground and
# the static lines (Ct), 0.70 fF to x beside Cser, and 3.86 fF to the group plates beside the units.
UNIT_FF = 5.04 + 3.86 / 15
SERIES_FF = 5.04 + 0.70
TRIM_WIRE_FF = 9.35
C2_FF = 5 * 125.7
SHARE = UNIT_FF * SERIES_FF / (SERIES_FF + 15 * UNIT_FF + TRIM_WIRE_FF) / C2_FF


class TrimError(ValueError):
    """A reading that cannot be trimmed from."""


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} is not finite: {value!r}")
    return number


def gain(readings):
    """Gain from two (input, output) differential readings, in either order."""
    if len(readings) != 2:
        raise TrimError(f"need exactly two readings, got {len(readings)}")
    (vin_a, vout_a), (vin_b, vout_b) = [
        (_number(vin, "input"), _number(vout, "output")) for vin, vout in readings
    ]
    if abs(vin_b - vin_a) < 1e-3:
        raise TrimError("the two input levels are less than 1 mV apart")
    measured = (vout_b - vout_a) / (vin_b - vin_a)
    if not 0.5 * NOMINAL_GAIN < measured < 1.5 * NOMINAL_GAIN:
        raise TrimError(f"gain {measured:.4f} is not that of a working stage")
    return measured


def code_gain_ratio(code, reference=MIDDLE_CODE):
    """Gain at one code over the gain at another, from the shares each adds to C2."""
    return (1 + (2 * reference - 15) * SHARE) / (1 + (2 * code - 15) * SHARE)


def predicted_error(measured, code, reference=MIDDLE_CODE):
    """Relative gain error at code, for a gain measured at the reference code."""
    return measured * code_gain_ratio(code, reference) / NOMINAL_GAIN - 1


def trim_code(readings, code=MIDDLE_CODE):
    """Code that brings the gain nearest NOMINAL_GAIN, from readings taken at code.

    A part whose best code still leaves more than half a step is refused, since the
    trim cannot bring it into its bin.
    """
    measured = gain(readings)
    best = min(range(CODES), key=lambda k: abs(predicted_error(measured, k, code)))
    residual = predicted_error(measured, best, code)
    if abs(residual) > SHARE:
        raise TrimError(f"gain {measured:.5f} at code {code} is out of the trim range: "
                        f"code {best} leaves {100 * residual:+.3f} %, more than half a step "
                        f"({100 * SHARE:.3f} %)")
    return best


def gain_error_pct(measured):
    return 100.0 * (measured / NOMINAL_GAIN - 1.0)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    values = [_number(e, "gain error") for e in errors]
    if not values:
        raise TrimError("no gain errors to judge")
    return max(values, key=abs)
