import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "sine_spectrum.py"
VDD = 1.2
FIRST_EDGE = 300e-9
PERIOD = 1e-6
EDGES = 112


def edge_values(amplitude=0.4, third_dbc=-80.0, second_dbc=-200.0, offset=0.0):
    """Output due at each rising edge; the sine starts at edge 11, as in the deck."""
    phase = 2 * np.pi * (np.arange(EDGES) - 10) / 100
    phase[:10] = 0.0
    third = amplitude * 10 ** (third_dbc / 20)
    second = amplitude * 10 ** (second_dbc / 20)
    return offset + amplitude * np.sin(phase) + third * np.sin(3 * phase) + second * np.cos(2 * phase)


def write_record(folder, values, phase1_values, drift=0.0):
    """A wrdata table: time, output, time, clk. Phase 1 holds other values, so a sample taken on
    the falling edge reads them, and the output moves 3 ns after each rising edge."""
    time = np.arange(0.0, FIRST_EDGE + EDGES * PERIOD + 20e-9, 1e-9)
    since = (time - (FIRST_EDGE - 0.5e-9)) % PERIOD
    clock = np.where(since < 1e-9, VDD * since / 1e-9, np.where(since < 500e-9, VDD, 0.0))
    clock = np.where((since >= 500e-9) & (since < 501e-9), VDD * (1 - (since - 500e-9) / 1e-9), clock)
    clock[time < FIRST_EDGE - 0.5e-9] = 0.0
    cycle = np.floor((time - FIRST_EDGE - 3e-9) / PERIOD).astype(int) + 1
    cycle = np.clip(cycle, 0, EDGES - 1)
    in_phase1 = (since >= 3.5e-9) & (since < 500e-9)
    output = np.where(in_phase1, phase1_values[cycle], values[np.clip(cycle + 1, 0, EDGES - 1)])
    output = output + drift * time / time[-1]
    table = np.column_stack([time, output, time, clock])
    np.savetxt(folder / "sine.txt", table)


def run_tool(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    else:
        environment.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, str(TOOL)], env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures


def test_known_third_harmonic(tmp_path):
    write_record(tmp_path, edge_values(third_dbc=-80.0), edge_values(third_dbc=-50.0) * 0.7)
    code, figures = run_tool(tmp_path)
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(-80.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.05)


def test_rising_edge_is_the_sample(tmp_path):
    # phase 1 carries -50 dBc; reading on the falling edge would report it
    write_record(tmp_path, edge_values(third_dbc=-95.0), edge_values(third_dbc=-50.0))
    code, figures = run_tool(tmp_path)
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(-95.0, abs=0.1)


def test_offset_is_ignored(tmp_path):
    write_record(tmp_path, edge_values(third_dbc=-90.0, offset=0.05), edge_values(offset=0.05))
    code, figures = run_tool(tmp_path)
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(-90.0, abs=0.1)


def test_second_harmonic_sets_the_sfdr(tmp_path):
    write_record(tmp_path, edge_values(third_dbc=-90.0, second_dbc=-70.0), edge_values())
    code, figures = run_tool(tmp_path)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.05)
    assert figures["hd3_db"] == pytest.approx(-90.0, abs=0.1)


def test_drift_leaks_into_the_third_bin(tmp_path):
    # The record has no window, so a drift of D across it reads about D/(3 pi A) at bin 3.
    # 120 uV against 0.4 V gives about -90 dBc on a clean sine.
    drift = 120e-6 * (EDGES * PERIOD + 320e-9) / (100 * PERIOD)
    write_record(tmp_path, edge_values(third_dbc=-200.0), edge_values(), drift=drift)
    code, figures = run_tool(tmp_path)
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(20 * np.log10(120e-6 / (3 * np.pi * 0.4)), abs=0.5)


def test_short_record_fails(tmp_path):
    values = edge_values()
    write_record(tmp_path, values, values)
    table = np.loadtxt(tmp_path / "sine.txt")
    np.savetxt(tmp_path / "sine.txt", table[: len(table) // 2])
    code, figures = run_tool(tmp_path)
    assert code != 0
    assert "hd3_db" not in figures


def test_garbled_record_fails(tmp_path):
    values = edge_values()
    write_record(tmp_path, values, values)
    lines = (tmp_path / "sine.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    code, figures = run_tool(tmp_path)
    assert code != 0
    assert "hd3_db" not in figures


def test_missing_record_or_supply_fails(tmp_path):
    code, figures = run_tool(tmp_path)
    assert code != 0 and not figures
    values = edge_values()
    write_record(tmp_path, values, values)
    code, figures = run_tool(tmp_path, vdd=None)
    assert code != 0 and not figures
