import klayout.db as db
import pytest

from scgain import rules


def write(tmp_path, shapes, name="case.gds"):
    """A one-cell layout of (layer, datatype, x1, y1, x2, y2) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nmos_and_tie(reach):
    """A 2 um N+ active whose far edge lies reach um from a substrate tie to its left."""
    edge = 2 - reach
    return [(1, 0, 0, 0, 2, 2), (1, 0, edge - 1, 0, edge, 2), (14, 0, edge - 1.1, -0.1, edge + 0.1, 2.1)]


def test_clean_layout_passes(tmp_path):
    shapes = nmos_and_tie(10) + [
        (8, 0, 0, 10, 1, 15),         # wide Metal1
        (8, 0, 1.25, 10, 1.45, 15),   # neighbour 0.25 um away
        (10, 0, 0, 20, 12, 32),       # 12 um Metal2 plate
        (10, 0, 12.6, 20, 13, 32),    # 0.6 um away
    ]
    assert rules.check(write(tmp_path, shapes)) == 0


def test_tie_21_um_away_fails(tmp_path):
    path = write(tmp_path, nmos_and_tie(21))
    layout, top = rules.read(path)
    assert len(rules.latchup(layout, top)) == 1
    assert rules.check(path) == 1


def test_tie_distance_known_answer(tmp_path):
    layout, top = rules.read(write(tmp_path, nmos_and_tie(19.9)))
    assert rules.latchup(layout, top) == []
    layout, top = rules.read(write(tmp_path, nmos_and_tie(20.1), "far.gds"))
    assert len(rules.latchup(layout, top)) == 1


def test_every_part_of_a_long_active_counts(tmp_path):
    # starts 5 um from the tie but reaches 30 um
    shapes = [(1, 0, 0, 0, 25, 2), (1, 0, -6, 0, -5, 1), (14, 0, -6.1, -0.1, -4.9, 1.1)]
    layout, top = rules.read(write(tmp_path, shapes))
    far = rules.latchup(layout, top)
    assert len(far) == 1
    assert far[0].left * layout.dbu == pytest.approx(15, abs=0.05)


def test_active_in_nwell_needs_no_tie(tmp_path):
    shapes = [(1, 0, 0, 0, 2, 2), (31, 0, -1, -1, 3, 3)]
    layout, top = rules.read(write(tmp_path, shapes))
    assert rules.latchup(layout, top) == []


def test_gap_021_beside_wide_metal1_fails(tmp_path):
    shapes = [(8, 0, 0, 0, 1, 5), (8, 0, 1.21, 0, 1.41, 5)]
    layout, top = rules.read(write(tmp_path, shapes))
    found = rules.wide_spacing(layout, top)
    assert len(found) == 1
    assert found[0][0].startswith("Metal1")


def test_gap_beside_narrow_metal1_passes(tmp_path):
    # neither line is wider than 0.3 um, so only the kit's own 0.18 um applies
    shapes = [(8, 0, 0, 0, 0.3, 5), (8, 0, 0.51, 0, 0.71, 5)]
    layout, top = rules.read(write(tmp_path, shapes))
    assert rules.wide_spacing(layout, top) == []


def test_short_run_passes(tmp_path):
    # 0.21 um beside a wide line, but over only 0.8 um
    shapes = [(8, 0, 0, 0, 1, 5), (8, 0, 1.21, 2, 1.41, 2.8)]
    layout, top = rules.read(write(tmp_path, shapes))
    assert rules.wide_spacing(layout, top) == []


def test_gap_05_beside_12_um_metal2_fails(tmp_path):
    shapes = [(10, 0, 0, 0, 12, 12), (10, 0, 12.5, 0, 13, 12)]
    layout, top = rules.read(write(tmp_path, shapes))
    found = rules.wide_spacing(layout, top)
    assert [name for name, _ in found] == ["Metal2 beside a line wider than 10.0 um over 10.0 um: 0.6 um"]


def test_either_side_order_is_found(tmp_path):
    # the wide line on the right instead of the left
    shapes = [(10, 0, 0, 0, 0.5, 12), (10, 0, 1.0, 0, 13, 12)]
    layout, top = rules.read(write(tmp_path, shapes))
    assert len(rules.wide_spacing(layout, top)) == 1


def test_topmetal2_rule(tmp_path):
    shapes = [(134, 0, 0, 0, 6, 60), (134, 0, 10, 0, 12, 60)]
    layout, top = rules.read(write(tmp_path, shapes))
    assert len(rules.wide_spacing(layout, top)) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.read(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout")
    with pytest.raises(rules.LayoutError):
        rules.read(path)
    assert rules.main([str(path)]) == 2


def test_no_arguments_fails():
    assert rules.main([]) == 2
