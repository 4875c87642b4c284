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


def test_device_groups_by_gate_net():
    ota, switches = noisebench.device_groups((CASES / "core_devices.spice").read_text())
    assert set(ota) == {"xcore.xota.", "xcore.xh.xn.", "xbias."}
    assert set(switches) == {"xcore.xs1.", "xcore.xinv.", "xcore.xt."}


def test_device_groups_match_whole_names():
    # xcore.xs1 must not take in xcore.xs10's noise
    vectors = {"frequency": noisebench.np.array([1e4, 1e6]),
               "onoise_spectrum": noisebench.np.array([5e-9, 5e-9]),
               "onoise_n.xcore.xs1.nsg13_lv_nmos": noisebench.np.array([3e-9, 3e-9]),
               "onoise_n.xcore.xs10.nsg13_lv_nmos": noisebench.np.array([4e-9, 4e-9])}
    band = (1e6 - 1e4) ** 0.5
    found, _ = noisebench.integrated(vectors, ("xcore.xs1.",))
    assert found == pytest.approx(3e-9 * band)


def test_device_groups_missing_core(tmp_path):
    with pytest.raises(spice.SimulationError):
        noisebench.device_groups(".subckt bias a b\n.ends bias\n")


def test_capacitance_missing_cell(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(spice.SimulationError):
        noisebench.network_caps(broken)


def test_read_raw_known_vectors():
    vectors = spice.read_raw(CASES / "noise.raw")
    assert vectors["frequency"][-1] == pytest.approx(1e6)
    assert vectors["onoise_spectrum"][0] == pytest.approx(5e-9)


def test_read_raw_truncated_fails(tmp_path):
    text = (CASES / "noise.raw").read_text().splitlines()
    broken = tmp_path / "broken.raw"
    broken.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(broken)


def test_read_raw_not_a_rawfile(tmp_path):
    broken = tmp_path / "broken.raw"
    broken.write_text("gain = 4.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(broken)


def test_integrated_splits_groups():
    vectors = spice.read_raw(CASES / "noise.raw")
    band = (1e6 - 1e4) ** 0.5
    ota, total = noisebench.integrated(vectors, ("xota.",))
    switches, _ = noisebench.integrated(vectors, ("xnet.",))
    assert ota == pytest.approx(3e-9 * band)
    assert switches == pytest.approx(4e-9 * band)
    assert total == pytest.approx(5e-9 * band)


def test_integrated_inconsistent_total_fails():
    vectors = spice.read_raw(CASES / "noise.raw")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(spice.SimulationError):
        noisebench.integrated(vectors, ("xota.",))


def test_integrated_missing_group_fails():
    vectors = spice.read_raw(CASES / "noise.raw")
    with pytest.raises(spice.SimulationError):
        noisebench.integrated(vectors, ("xclk.",))


def test_parse_stopped_run():
    text = "doAnalyses: TRAN:  Timestep too small; time = 2.3e-06\ngain = 4.0\n"
    with pytest.raises(spice.StoppedError):
        spice.parse(text)


def test_deck_body_leaves_out_listed_blocks(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include spice/scgain.spice\n.include spice/core.spice\nR1 a 0 1k\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    body = spice.deck_body("deck.sp", listed={"core"})
    assert ".include spice/core.spice" not in body
    assert ".include spice/scgain.spice" in body
    assert "R1 a 0 1k" in body
    assert ".include spice/core.spice" in spice.deck_body("deck.sp", listed={"ota"})


def test_listed_cells_from_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n.SUBCKT bias c d\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.listed_cells() == {"core", "bias"}
