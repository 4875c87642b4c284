import re
import sys
from pathlib import Path

import gdstk
import pytest

from scgain import rules

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import amp  # noqa: E402
import drawing  # noqa: E402

UPPER = {50, 66, 67, 125, 126, 133, 134}   # Metal4 and above


def ports(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    return re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1).split()


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """Both blocks drawn once with one kit and written to a scratch folder."""
    folder = tmp_path_factory.mktemp("amp")
    kit = drawing.Kit("amp")
    cells = {"ota": amp.ota(kit), "cmfb": amp.cmfb(kit)}
    kit.build()
    paths = {}
    for name, cell in cells.items():
        library = gdstk.Library()
        library.add(cell, *cell.dependencies(True))
        paths[name] = folder / f"{name}.gds"
        library.write_gds(str(paths[name]))
        print(f"drew {name}", flush=True)
    return cells, paths


@pytest.mark.parametrize("name", ["ota", "cmfb"])
def test_one_top_cell_named_as_subcircuit(blocks, name):
    library = gdstk.read_gds(str(blocks[1][name]))
    assert [cell.name for cell in library.top_level()] == [name]


@pytest.mark.parametrize("name", ["ota", "cmfb"])
def test_every_port_is_a_pin_on_the_edge(blocks, name):
    cell = blocks[0][name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    labels = [label for label in cell.labels if (label.layer, label.texttype) == (30, 25)]
    assert sorted(label.text for label in labels) == sorted(ports(name))
    squares = [p for p in cell.polygons if (p.layer, p.datatype) == (30, 0)]
    for label in labels:
        x, y = label.origin
        assert any(p.contain(label.origin) and min(abs(x - x0), abs(x - x1), abs(y - y0), abs(y - y1)) <= 0.25 + 1e-6
                   for p in squares), f"{label.text} has no M3 square on the edge"


@pytest.mark.parametrize("name", ["ota", "cmfb"])
def test_upper_metal_keeps_off_the_edge(blocks, name):
    cell = blocks[0][name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    for polygon in cell.get_polygons(depth=None):
        if polygon.layer in UPPER:
            (a, b), (c, d) = polygon.bounding_box()
            assert min(a - x0, b - y0, x1 - c, y1 - d) >= 2.0 - 1e-6


@pytest.mark.parametrize("name", ["ota", "cmfb"])
def test_rule_script_is_clean(blocks, name):
    assert rules.check(blocks[1][name]) == 0
