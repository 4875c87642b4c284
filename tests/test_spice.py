from pathlib import Path

import pytest

from scgain import noisebench, spice

CASES = Path(__file__).parent / "cases"


def test_parse_known_log():
    figures = spice.parse((CASES / "ngspice_measures.log").read_text())
    assert figures["gain"] == pytest.approx(3.998472)
    assert figures["voa"] == pytest.approx(-0.359512)
    assert figures["vib"] == pytest.approx(0.09)


def test_parse_failed_measure():
    text = (CASES / "ngspice_measures.log").read_text() + "meas tran vob failed!\n"
    with pytest.raises(spice.SimulationError):
        spice.parse(text)


def test_parse_error_line():
    with pytest.raises(spice.SimulationError):
        spice.parse("Error: unknown subckt: ota\ngain = 4.0\n")


def test_parse_exit_status():
    with pytest.raises(spice.SimulationError):
        spice.parse("gain = 4.0\n", returncode=1)


def test_parse_garbled_gives_nothing():
    with pytest.raises(spice.SimulationError):
        spice.parse("gain = four\nvoa = \n")


def test_capacitance_known_answer():
    unit = 1.5e-3 * 100e-12 + 40e-12 * 40e-6
    caps = noisebench.network_caps(CASES / "capside.spice")
    assert caps["c1"] == pytest.approx(4 * unit)
    assert caps["c2"] == pytest.approx(unit)
    assert caps["c3"] == pytest.approx(4 * unit)
    assert caps["c4"] == pytest.approx(unit)


def test_capacitance_missing_cell(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(spice.SimulationError):
        noisebench.network_caps(broken)


def test_contributions_split_ota_from_switches():
    figures = spice.parse((CASES / "ngspice_noise.log").read_text())
    ota, other = noisebench.contributions(figures)
    assert ota == pytest.approx(5.0e-6)
    assert other == pytest.approx(12.0e-6)


def test_contributions_without_devices_fail():
    with pytest.raises(spice.SimulationError):
        noisebench.contributions({"onoise_total": 1e-5})
