import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import hd3_levels  # noqa: E402

LEVELS = 0.1 * np.sin(2 * np.pi * np.array([-25, -15, -10, -5, 0, 5, 10, 15, 25]) / 100)


def test_cubic_known_answer():
    # 4x - 0.1x^3 at 0.1 V: the third harmonic is 0.1 V^3/4 against 4 V - (3/4) 0.1 V^3
    outputs = 4 * LEVELS - 0.1 * LEVELS ** 3
    expected = 20 * math.log10((0.1e-3 / 4) / (0.4 - 0.75 * 0.1e-3))
    assert hd3_levels.third_harmonic_db(LEVELS, outputs) == pytest.approx(expected, abs=0.01)
    assert hd3_levels.third_harmonic_db(LEVELS, outputs, amplitude=0.05) == pytest.approx(expected - 12.04, abs=0.02)


def test_level_order_does_not_matter():
    outputs = 4 * LEVELS - 0.1 * LEVELS ** 3 + 1e-3
    order = np.array([3, 0, 8, 5, 1, 7, 2, 6, 4])
    forward = hd3_levels.third_harmonic_db(LEVELS, outputs)
    assert hd3_levels.third_harmonic_db(LEVELS[order], outputs[order]) == pytest.approx(forward, abs=1e-9)
    assert hd3_levels.third_harmonic_db(LEVELS[::-1], outputs[::-1]) == pytest.approx(forward, abs=1e-9)


def test_linear_levels_have_no_third_harmonic():
    assert hd3_levels.third_harmonic_db(LEVELS, 4 * LEVELS + 0.01) < -200


def test_garbled_levels_fail():
    outputs = 4 * LEVELS
    outputs[4] = np.nan
    with pytest.raises(hd3_levels.LevelError):
        hd3_levels.third_harmonic_db(LEVELS, outputs)
    with pytest.raises(hd3_levels.LevelError):
        hd3_levels.third_harmonic_db(LEVELS, 4 * LEVELS[:-1])


def test_crossing_picks_the_direction():
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where((time % 1e-6) < 0.5e-6, 1.2, 0.0)
    rising = hd3_levels.crossing(time, clock, 0.6, 0.2e-6, False)
    falling = hd3_levels.crossing(time, clock, 0.6, 0.2e-6, True)
    print(f"rising {rising * 1e9:.1f} ns, falling {falling * 1e9:.1f} ns")
    assert rising == pytest.approx(1e-6, abs=1.5e-9)
    assert falling == pytest.approx(0.5e-6, abs=1.5e-9)
    with pytest.raises(hd3_levels.LevelError):
        hd3_levels.crossing(time, clock, 2.0, 0.0, False)


def test_unreadable_record_fails(tmp_path):
    with pytest.raises(hd3_levels.LevelError):
        hd3_levels.read(tmp_path / "missing.txt", 2)
    path = tmp_path / "sine.txt"
    path.write_text("0 0.1 0 0\n1e-9 0.1 1e-9 zero\n")
    with pytest.raises(hd3_levels.LevelError):
        hd3_levels.read(path, 2)
    path.write_text("0 0.1 0 0\n1e-9 0.1 1e-9 0\n")
    with pytest.raises(hd3_levels.LevelError, match="columns"):
        hd3_levels.read(path, 7)
