import importlib.util
import os
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "capnet.py"
spec = importlib.util.spec_from_file_location("capnet_layout", SCRIPT)
capnet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capnet)


def test_group_sizes():
    counts = {}
    for key in capnet.assignment().values():
        counts[key] = counts.get(key, 0) + 1
    assert counts == {(side, group): size for side in "pn"
                      for group, size in (("C1", 20), ("C2", 5), ("C3", 20), ("C4", 5))}


def test_ratios_are_common_centroid():
    centre = capnet.centroids(capnet.assignment())
    for side in "pn":
        assert centre[(side, "C1")][:2] == pytest.approx(centre[(side, "C2")][:2])
        assert centre[(side, "C3")][:2] == pytest.approx(centre[(side, "C4")][:2])


def test_sides_are_turned_about_the_centre():
    units = capnet.assignment()
    last_column, last_row = capnet.COLUMNS - 1, capnet.ROWS - 1
    for (column, row), (side, group) in units.items():
        assert units[(last_column - column, last_row - row)] == (capnet.other(side), group)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT") or not shutil.which("klayout"), reason="needs the kit and KLayout")
def test_layout_has_every_pin_and_no_clash():
    layout = capnet.build()
    assert sorted(layout.pins) == sorted(capnet.PORTS)
    assert layout.overlaps() == []
    assert capnet.edge_findings(layout) == []
