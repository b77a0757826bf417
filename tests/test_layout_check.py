"""Layout check on small drawn cases: an open ring, a short shield, a stray inner net, bad inputs."""
import klayout.db as db
import pytest

from taucap import cells, tech
from taucap.checks import layout_check
from taucap.primitives.draw import box, port, um
from taucap.primitives.shield_route import shield_route


def write(tmp_path, layout, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def cut(cell, names, x1, y1, x2, y2):
    """Remove a box from the named layers of one cell."""
    hole = db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for name in names:
        shapes = cell.shapes(cell.layout().layer(*tech.layer(name)))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)


def ring_layout():
    layout = cells.new_layout()
    cells.tc_ring(layout)
    return layout


def routes_layout(trims):
    """One shielded TOP route on TopMetal2 per trim, its VSS plane shortened at the top end by the trim."""
    layout = cells.new_layout()
    cell = layout.create_cell("routes")
    for index, trim in enumerate(trims):
        x = 10.0 * index
        x1, _, x2, _ = shield_route(cell, "TopMetal2", x, 0.0, x, 20.0, 2.0)
        port(cell, "TopMetal2", "TOP", x - 1.0, 0.0, x + 1.0, 2.0)
        port(cell, "TopMetal1", "VSS", x1, 0.0, x1 + 0.5, 1.0)
        if trim:
            cut(cell, ["TopMetal1"], x1, 20.0 - trim, x2, 20.0)
    return layout


def step_layout(trim):
    """TOP on TopMetal1 that steps up to a TopMetal2 route, the route's VSS plane TM1_b from TOP's end."""
    layout = cells.new_layout()
    cell = layout.create_cell("step")
    space = tech.rule("TM1_b")
    box(cell, "TopMetal1", -1.0, -4.0, 1.0, 0.0)
    box(cell, "Metal5", -1.5, -4.5, 1.5, 0.5)
    port(cell, "Metal5", "VSS", -1.5, -4.5, 1.5, -3.5)
    box(cell, "TopVia2", -0.45, -2.0, 0.45, -1.1)
    box(cell, "TopMetal2", -1.0, -4.0, 1.0, space)
    x1, _, _, _ = shield_route(cell, "TopMetal2", 0.0, space, 0.0, 20.0, 2.0)
    port(cell, "TopMetal1", "TOP", -1.0, -4.0, 1.0, -3.0)
    port(cell, "TopMetal1", "VSS", x1, 19.0, x1 + 0.5, 20.0)
    if trim:
        cut(cell, ["TopMetal1"], x1, space, -x1, space + trim)
    return layout


def pairs_layout(stray):
    """Two pair cells, each an MIM over an unlabelled Metal5 plate; with stray, one plate runs out of its cell."""
    layout = cells.new_layout()
    pair = layout.create_cell("pair")
    box(pair, "Metal5", 0, 0, 4, 4)
    box(pair, "MIM", 0.6, 0.6, 3.4, 3.4)
    top = layout.create_cell("pairs")
    for x in (0, 5):
        top.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Point(um(x), 0))))
    if stray:
        box(top, "Metal5", 3.5, 1.0, 12.0, 1.5)
    return layout


def test_clean_ring_passes(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ring_layout()), ring=True)
    assert ok, lines
    assert "rings: 1 closed, holding 1 of 1 devices" in lines[0]


def test_clean_route_passes(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0])))
    assert ok, lines
    assert any("all over VSS" in line for line in lines)


@pytest.mark.parametrize("layers", [("Activ", "Metal1"), ("Activ",), ("Metal1",)])
def test_ring_gap_of_one_grid_step_fails(tmp_path, layers):
    layout = ring_layout()
    cut(layout.cell("tc_ring_wall"), layers, -5.0, 2.0, 0.0, 2.005)
    ok, lines = layout_check.check_file(write(tmp_path, layout))
    opened = [line for line in lines if "ring open" in line]
    assert not ok and len(opened) == 1, lines
    assert "tc_ring" in opened[0] and "2.000" in opened[0] and "2.005" in opened[0]


def test_required_ring_missing_fails(tmp_path):
    layout = cells.new_layout()
    cells.tc_mos_n(layout)
    ok, lines = layout_check.check_file(write(tmp_path, layout), ring=True)
    assert not ok and any("no closed guard ring" in line for line in lines)


def test_shield_short_by_one_grid_step_fails(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0.005])))
    assert not ok
    assert any("TOP unshielded on TopMetal2 at (-1.000, 19.995; 1.000, 20.000)" in line for line in lines), lines


@pytest.mark.parametrize("trim", [0, 0.005])
def test_step_up_gap_of_one_space_only(tmp_path, trim):
    ok, lines = layout_check.check_file(write(tmp_path, step_layout(trim)))
    assert ok is (trim == 0), lines


@pytest.mark.parametrize("trims, largest", [([0.005, 0.5], "(9.000, 19.500"), ([0.5, 0.005], "(-1.000, 19.500")])
def test_largest_gap_first_in_either_order(tmp_path, trims, largest):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout(trims)))
    gaps = [line for line in lines if "TOP unshielded on" in line]
    assert not ok and len(gaps) == 2 and largest in gaps[0], lines


@pytest.mark.parametrize("stray", [False, True])
def test_inner_net_stays_in_its_pair(tmp_path, stray):
    ok, lines = layout_check.check_file(write(tmp_path, pairs_layout(stray)))
    assert ok is not stray, lines
    assert any("leaves the pair cells" in line for line in lines) is stray


def test_missing_layout_fails(tmp_path, capsys):
    with pytest.raises(layout_check.CheckError, match="no such layout"):
        layout_check.check_file(tmp_path / "absent.gds")
    assert layout_check.main([str(tmp_path / "absent.gds")]) == 1
    assert "error" in capsys.readouterr().out


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream")
    with pytest.raises(layout_check.CheckError, match="cannot be read"):
        layout_check.check_file(path)
    assert layout_check.main([str(path)]) == 1


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(layout_check.CheckError, match="nokit"):
        layout_check.check_file(write(tmp_path, ring_layout()), kit="nokit")
