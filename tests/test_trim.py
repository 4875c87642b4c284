import math

import pytest

from scgain import trim


def readings_for(gain, vin=(-0.09, 0.09), offset=0.012):
    return [(v, offset + gain * v) for v in vin]


def test_gain_known_answer():
    assert trim.gain(readings_for(4.01)) == pytest.approx(4.01, abs=1e-9)


def test_gain_both_orders():
    forward = readings_for(3.98, vin=(-0.05, 0.09))
    assert trim.gain(forward) == pytest.approx(3.98)
    assert trim.gain(forward[::-1]) == pytest.approx(3.98)


def test_gain_sign_is_kept():
    with pytest.raises(trim.TrimError):
        trim.gain(readings_for(-4.0))


def test_code_for_nominal_stage_is_middle():
    nominal_at_8 = trim.NOMINAL_GAIN * trim.code_gain_ratio(8, 7.5)
    assert trim.trim_code(readings_for(nominal_at_8)) in (7, 8)


def test_known_code():
    # a stage that reads 0.3% low at code 8 needs three steps down
    target = 5
    measured = trim.NOMINAL_GAIN / trim.code_gain_ratio(target, 8)
    assert trim.trim_code(readings_for(measured)) == target
    assert trim.trim_code(readings_for(measured)[::-1]) == target


def test_high_gain_moves_code_up():
    measured = trim.NOMINAL_GAIN / trim.code_gain_ratio(12, 8)
    assert trim.trim_code(readings_for(measured)) == 12


def at_end(code, halfsteps):
    """Gain at the middle code of a part that code leaves halfsteps half-steps off."""
    return trim.NOMINAL_GAIN * (1 + halfsteps * trim.SHARE) / trim.code_gain_ratio(code, 8)


def test_just_inside_each_end_is_trimmed():
    assert trim.trim_code(readings_for(at_end(15, 0.9))) == 15
    assert trim.trim_code(readings_for(at_end(0, -0.9))) == 0


def test_just_outside_each_end_is_refused():
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(readings_for(at_end(15, 1.1)))
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(readings_for(at_end(0, -1.1)))


def test_missing_c2_unit_is_refused():
    # C2 of four units instead of five reads 25 % high
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        trim.trim_code(readings_for(trim.NOMINAL_GAIN * 5 / 4))


def test_step_is_a_tenth_of_a_percent():
    step = trim.code_gain_ratio(7, 8) - 1
    assert step == pytest.approx(0.001, rel=0.05)


def test_worst_picks_magnitude_in_both_orders():
    assert trim.worst([0.02, -0.11, 0.07]) == -0.11
    assert trim.worst([0.07, -0.11, 0.02][::-1]) == -0.11
    assert trim.worst([0.12, -0.05]) == 0.12
    assert trim.worst([-0.05, 0.12]) == 0.12


def test_gain_error_sign():
    assert trim.gain_error_pct(4.004) == pytest.approx(0.1)
    assert trim.gain_error_pct(3.996) == pytest.approx(-0.1)


@pytest.mark.parametrize("readings", [
    [(-0.09, "garbled"), (0.09, 0.36)],
    [(-0.09, math.nan), (0.09, 0.36)],
    [(0.09, -0.36)],
    [(0.09, 0.36), (0.09, 0.36)],
    [(-0.09, None), (0.09, 0.36)],
])
def test_garbled_readings_fail(readings):
    with pytest.raises(trim.TrimError):
        trim.trim_code(readings)


def test_worst_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.worst([])
