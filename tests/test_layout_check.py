"""Layout check on small drawn cases: an open ring, a short shield, a stray inner net, a floating tie, bad inputs."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from taucap import cells, tech
from taucap.checks import layout_check
from taucap.primitives.draw import box, export, port, um
from taucap.primitives.guard_ring import tap
from taucap.primitives.mos import mos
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


def routes_layout(trims, sides=None, far_port=True):
    """One shielded TOP route on TopMetal2 per trim, from y = 0 to 20 um between two TOP ports.

    Each route's VSS plane is shortened at the top end by its trim. sides gives
    each route's right side wire: None keeps it, "removed" cuts it away and
    "short" shortens it by one grid step at the top end. Without far_port the
    routes end at the top with no port."""
    layout = cells.new_layout()
    cell = layout.create_cell("routes")
    for index, trim in enumerate(trims):
        x = 10.0 * index
        x1, _, x2, _ = shield_route(cell, "TopMetal2", x, 0.0, x, 20.0, 2.0)
        port(cell, "TopMetal2", "TOP", x - 1.0, 0.0, x + 1.0, 2.0)
        if far_port:
            port(cell, "TopMetal2", "TOP", x - 1.0, 18.0, x + 1.0, 20.0)
        port(cell, "TopMetal1", "VSS", x1, 0.0, x1 + 0.5, 1.0)
        if trim:
            cut(cell, ["TopMetal1"], x1, 20.0 - trim, x2, 20.0)
        side = sides[index] if sides else None
        if side == "removed":
            cut(cell, ["TopMetal2", "TopVia2"], x + 1.0 + tech.rule("TM2_b"), 0.0, x2, 20.0)
        elif side == "short":
            cut(cell, ["TopMetal2"], x + 1.0 + tech.rule("TM2_b"), 19.995, x2, 20.0)
    return layout


def built_dac():
    layout = cells.new_layout()
    return layout, cells.tc_dac(layout)


def step_layout(trim):
    """TOP on TopMetal1 that steps up to a TopMetal2 route, the route's VSS plane TM1_b from TOP's end.

    TOP has a port at each end."""
    layout = cells.new_layout()
    cell = layout.create_cell("step")
    space = tech.rule("TM1_b")
    box(cell, "TopMetal1", -1.0, -4.0, 1.0, 0.0)
    box(cell, "Metal5", -1.5, -4.5, 1.5, 0.5)
    port(cell, "Metal5", "VSS", -1.5, -4.5, 1.5, -3.5)
    box(cell, "TopVia2", -0.45, -2.0, 0.45, -1.1)
    box(cell, "TopMetal2", -1.0, -4.0, 1.0, space)
    x1, _, _, _ = shield_route(cell, "TopMetal2", 0.0, space, 0.0, 20.0, 2.0)
    # the Metal5 plane joins the route's TopMetal1 plane
    box(cell, "Metal5", -5.0, -4.5, -1.5, 3.0)
    box(cell, "TopVia1", -4.7, 2.2, -4.28, 2.62)
    port(cell, "TopMetal1", "TOP", -1.0, -4.0, 1.0, -3.0)
    port(cell, "TopMetal2", "TOP", -1.0, 18.0, 1.0, 20.0)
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


def ccarray_layout(label, shield_cut):
    """tc_ccarray with its TOP label renamed, and with the lower half of the VSS Metal5 under the spine cut away."""
    layout = cells.new_layout()
    top = cells.tc_ccarray(layout)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == "TOP":
                shape.text_string = label
    if shield_cut:
        shield = db.Region(top.shapes(layout.layer(*tech.layer("Metal5")))).bbox()
        middle = (shield.bottom + shield.top) / 2 * layout.dbu
        cut(top, ["Metal5"], shield.left * layout.dbu, shield.bottom * layout.dbu, shield.right * layout.dbu, middle)
    return layout


def ties_layout(places, floating=(), label="VSS"):
    """Substrate ties at the given x, each stacked to Metal2 and strapped up to a VSS Metal2 rail.

    The strap of a tie listed in floating is cut through by one grid step."""
    layout = cells.new_layout()
    cell = layout.create_cell("ties")
    box(cell, "Metal2", -2.0, 3.0, 12.0, 4.0)
    port(cell, "Metal2", label, -2.0, 3.0, -1.0, 4.0)
    for x in places:
        tap(cell, "ptap", x, 0.0, x + 0.6, 1.0)
        box(cell, "Via1", x + 0.205, 0.405, x + 0.395, 0.595)
        box(cell, "Metal2", x + 0.1, 0.3, x + 0.5, 3.0)
        if x in floating:
            cut(cell, ["Metal2"], x, 2.0, x + 0.6, 2.005)
    return layout


def test_clean_ring_passes(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ring_layout()), ring=True)
    assert ok, lines
    assert "rings: 1 closed, holding 1 of 1 devices" in lines[0]


def test_clean_route_passes(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0])))
    assert ok, lines
    assert any("all over VSS" in line for line in lines)
    assert any("VSS beside every TOP wire outside the rings" in line for line in lines), lines


@pytest.mark.parametrize("side, stretch", [("removed", "(1.000, 0.000; 1.000, 20.000), 20.000 um"),
                                           ("short", "(1.000, 19.995; 1.000, 20.000), 0.005 um")])
def test_side_wire_removed_or_short_fails(tmp_path, side, stretch):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0], sides=[side])))
    bare = [line for line in lines if "TOP side bare" in line]
    assert not ok and len(bare) == 1, lines
    assert f"TOP side bare on TopMetal2 along {stretch}, no VSS within 4 um" in bare[0], lines


@pytest.mark.parametrize("sides, longest", [(["short", "removed"], "(11.000, 0.000"),
                                            (["removed", "short"], "(1.000, 0.000")])
def test_longest_bare_side_first_in_either_order(tmp_path, sides, longest):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0, 0], sides=sides)))
    bare = [line for line in lines if "TOP side bare" in line]
    assert not ok and len(bare) == 2 and longest in bare[0], lines


def test_open_route_end_without_a_port_fails(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, routes_layout([0], far_port=False)))
    assert not ok, lines
    assert any("TOP side bare on TopMetal2 along (-1.000, 20.000; 1.000, 20.000)" in line for line in lines), lines


def test_dac_top_route_without_its_right_side_wire_fails(tmp_path):
    # the deletion draw's case: the right VSS side wire of the TopMetal2 route from the ring to TOP's port
    layout, top = built_dac()
    ok, lines = layout_check.judge(layout, top, ring=True)
    assert ok, lines
    cut(top, ["TopMetal2"], 0.81, -14.24, 2.81, -3.34)
    ok, lines = layout_check.judge(layout, top, ring=True)
    bare = [line for line in lines if "TOP side bare" in line]
    assert not ok and len(bare) == 1, lines
    assert "TopMetal2 along (-1.190, -14.240; -1.190, -3.340), 10.900 um" in bare[0], lines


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
    ok, lines = layout_check.check_file(write(tmp_path, pairs_layout(stray)), no_top=True)
    assert ok is not stray, lines
    assert any("leaves the pair cells" in line for line in lines) is stray


@pytest.mark.parametrize("label", ["TOP", "TPO"])
def test_half_shield_fails_with_or_without_the_top_label(tmp_path, label):
    ok, lines = layout_check.check_file(write(tmp_path, ccarray_layout(label, shield_cut=True)), ring=True)
    assert not ok, lines
    if label == "TOP":
        assert any("TOP unshielded on TopMetal1" in line for line in lines), lines
    else:
        assert any("no TOP label, but the cell holds MIM" in line for line in lines), lines


@pytest.mark.parametrize("named", [False, True])
def test_mim_cell_without_top_passes_only_when_named(tmp_path, named):
    ok, lines = layout_check.check_file(write(tmp_path, pairs_layout(False)), no_top=named)
    assert ok is named, lines
    assert any("no TOP label" in line for line in lines), lines


def test_cell_named_without_top_that_has_one_fails(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ccarray_layout("TOP", shield_cut=False)), ring=True,
                                        no_top=True)
    assert not ok and any("carries a TOP label" in line for line in lines), lines


def test_no_top_naming_no_given_layout_fails(tmp_path, capsys):
    path = write(tmp_path, pairs_layout(False))
    assert layout_check.main([str(path), "--no-top", "pairs"]) == 0
    assert layout_check.main([str(path), "--no-top", "pairs", "--no-top", "ghost"]) == 1
    assert "--no-top names ghost, which is the top cell of no given layout" in capsys.readouterr().out


def test_tie_joined_to_vss_passes(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ties_layout([0.0, 5.0])))
    assert ok, lines
    assert any("substrate ties: 2, all joined to VSS in metal" in line for line in lines), lines


def test_tie_cut_off_by_one_grid_step_fails(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ties_layout([0.0, 5.0], floating=[5.0])))
    floating = [line for line in lines if "not joined to VSS" in line]
    assert not ok and len(floating) == 2, lines
    assert "substrate tie at (5.000, 0.000; 5.600, 1.000) is not joined to VSS in metal" in floating[1]


@pytest.mark.parametrize("places", [[0.0, 5.0], [5.0, 0.0]])
def test_first_floating_tie_in_either_order(tmp_path, places):
    ok, lines = layout_check.check_file(write(tmp_path, ties_layout(places, floating=places)))
    floating = [line for line in lines if "substrate tie at" in line]
    assert not ok and len(floating) == 2, lines
    assert "(0.000, 0.000; 0.600, 1.000)" in floating[0] and "(5.000, 0.000; 5.600, 1.000)" in floating[1]


@pytest.mark.parametrize("places", [[0.0, 5.0], [5.0, 0.0]])
def test_vss_label_on_a_cut_off_piece_fails(tmp_path, places):
    # a second VSS label on the strap that is cut from the rail makes no join
    layout = ties_layout(places, floating=[5.0])
    port(layout.cell("ties"), "Metal2", "VSS", 5.1, 0.5, 5.5, 1.5)
    ok, lines = layout_check.check_file(write(tmp_path, layout))
    assert not ok, lines
    assert any("label VSS on 2 unconnected nets, at (-1.500, 3.500), (5.300, 1.000)" in line for line in lines), lines
    assert not any("all joined to VSS" in line for line in lines), lines


def isolated_layout(join):
    """An hv nmos in an isolated p-well with its p+ tie beside it, and a substrate tie on VSS.

    join is "source" for a Metal1 strap from the well's tie to the source, "port"
    for a label B of its own on the tie, "vss" for a strap to the substrate tie,
    or None for a floating tie."""
    layout = cells.new_layout()
    top = layout.create_cell("isolated")
    device = mos(layout, "nmos", w=1.0, l=0.45, fingers=1, name="isolated_device")
    trans = db.Trans(db.Point(0, 0))
    top.insert(db.CellInstArray(device.cell_index(), trans))
    export(top, device, trans, {"S": "S", "D": "D", "G": "G"})
    tap(top, "ptap", -1.4, 0.0, -0.8, 1.0)
    box(top, "nBuLay", -3.0, -2.0, 3.0, 3.0)
    well = db.Region(db.Box(um(-4.0), um(-3.0), um(4.0), um(4.0))) - db.Region(db.Box(um(-2.5), um(-1.5), um(2.5), um(2.5)))
    top.shapes(layout.layer(*tech.layer("NWell"))).insert(well)
    tap(top, "ptap", -6.0, 0.0, -5.4, 1.0)
    port(top, "Metal1", "VSS", -6.0, 0.0, -5.4, 1.0)
    if join == "source":
        box(top, "Metal1", -1.4, -0.5, -0.8, 0.0)
        box(top, "Metal1", -1.4, -0.5, 0.1, -0.2)
    elif join == "vss":
        box(top, "Metal1", -6.0, 0.3, -0.8, 0.6)
    elif join == "port":
        port(top, "Metal1", "B", -1.4, 0.0, -0.8, 1.0)
    return layout


@pytest.mark.parametrize("join", ["source", "port", None, "vss"])
def test_isolated_well_tie_joins_its_device(tmp_path, join):
    ok, lines = layout_check.check_file(write(tmp_path, isolated_layout(join)))
    assert ok is (join in ("source", "port")), lines
    assert any("substrate ties: 1, all joined to VSS in metal" in line for line in lines), lines
    if join in ("source", "port"):
        assert any("isolated-well ties: 1, each joined to a source or drain in its well or to a port of its own"
                   in line for line in lines), lines
    else:
        assert any("isolated-well tie at (-1.400, 0.000; -0.800, 1.000) is not joined in metal to a source or drain"
                   in line for line in lines), lines


def test_ties_without_vss_label_fail(tmp_path):
    ok, lines = layout_check.check_file(write(tmp_path, ties_layout([0.0], label="VSSX")))
    assert not ok and any("no VSS label" in line for line in lines), lines


def test_well_tie_is_no_substrate_tie(tmp_path):
    layout = cells.new_layout()
    cells.tc_mos_p(layout)
    ok, lines = layout_check.check_file(write(tmp_path, layout))
    assert ok and any("substrate ties: none" in line for line in lines), lines


def build_dac(copy, out):
    """Build tc_dac from a copy of the generator."""
    subprocess.run([sys.executable, "-m", "taucap.build", "--out", str(out), "tc_dac"], cwd=copy, check=True,
                   capture_output=True, env={**os.environ, "PYTHONPATH": str(copy)})
    return out / "tc_dac.gds"


def test_dac_tie_without_via2_fails(tmp_path, patched_copy):
    clean = build_dac(patched_copy(tmp_path / "clean"), tmp_path / "clean")
    ok, lines = layout_check.check_file(clean, ring=True)
    assert ok, lines

    faulty = build_dac(patched_copy(tmp_path / "fault", "dac_tie_float.patch"), tmp_path / "fault")
    layout, top = layout_check.read_layout(faulty)
    base = layout.cell("tc_dac_base")
    tie = db.Region(base.shapes(layout.layer(*tech.layer("Activ")))).bbox()
    first = min((tie.transformed(instance.trans) for instance in top.each_inst() if instance.cell.name == base.name),
                key=lambda placed: (placed.left, placed.bottom))
    ok, lines = layout_check.check_file(faulty, ring=True)
    floating = [line for line in lines if "substrate tie at" in line]
    assert not ok and floating, lines
    assert f"substrate tie at {layout_check._box(first, layout.dbu)} is not joined to VSS" in floating[0], lines
    assert any("34 not joined to VSS" in line for line in lines), lines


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


def test_isolated_nmos_cell_passes_with_its_bulk_port(tmp_path):
    layout = cells.new_layout()
    cells.tc_mos_iso(layout)
    ok, lines = layout_check.check_file(write(tmp_path, layout))
    assert ok, lines
    assert any("isolated-well ties: 1, each joined" in line for line in lines), lines


@pytest.mark.parametrize("leave", [False, True])
def test_top_switch_row_is_exempt_but_its_wiring_is_not(tmp_path, leave):
    # TOP's straps and strips inside the switch's row cannot have VSS below them,
    # but a TOP wire that leaves the row must.
    layout = cells.new_layout()
    top = cells.tc_topswitch(layout)
    if leave:
        box(top, "Metal2", 4.2, -6.0, 5.2, 1.2)
    ok, lines = layout_check.check_file(write(tmp_path, layout), ring=True)
    assert ok is not leave, lines
    if leave:
        assert any("TOP unshielded on Metal2" in line for line in lines), lines
    else:
        assert any("TOP: 0 shapes outside 0 pair cells and 1 device cells" in line for line in lines), lines
