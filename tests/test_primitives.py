from collections import Counter

import klayout.db as db
import pytest

from taucap import cells, tech
from taucap.primitives.cap_array import block_shape, cap_array, placement
from taucap.primitives.cap_unit import GEOMETRY, cap_unit
from taucap.primitives.draw import um
from taucap.primitives.guard_ring import guard_ring
from taucap.primitives.draw import terminals
from taucap.primitives.mos import mos, mos_row
from taucap.primitives.switch_pair import orient, switch_pair


def flat(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def closed_loop(region):
    return region.count() == 1 and next(iter(region.each())).holes() == 1


def loops(region):
    return [polygon for polygon in region.each() if polygon.holes()]


def rejected(build, **arguments):
    layout = cells.new_layout()
    with pytest.raises(ValueError):
        build(layout, **arguments)
    return layout.cells() == 0


# argument checks

@pytest.mark.parametrize("arguments", [
    dict(kind="cmos"),
    dict(kind="nmos", l=0.445),
    dict(kind="pmos", l=0.395),
    dict(w=0.295),
    dict(fingers=0),
    dict(fingers=1.5),
    dict(l=0.4512),
    dict(kind="pmos", isolated=True),
])
def test_mos_rejects(arguments):
    assert rejected(mos, **arguments)


@pytest.mark.parametrize("arguments", [
    dict(kind="nmos", l=0.45),
    dict(kind="pmos", l=0.40),
    dict(w=0.30),
])
def test_mos_accepts_minimum(arguments):
    layout = cells.new_layout()
    mos(layout, **arguments)
    assert layout.cells() == 1


@pytest.mark.parametrize("arguments", [
    dict(kind="nwell"),
    dict(wall_top="GatPoly"),
    dict(inner_width=0.0),
    dict(inner_height=0.0),
    dict(gaps={"Metal1": [(0, 0, 1, 1)]}),
])
def test_guard_ring_rejects(arguments):
    arguments = {"inner_width": 8.0, "inner_height": 6.0, **arguments}
    assert rejected(guard_ring, **arguments)


@pytest.mark.parametrize("arguments", [
    dict(variant="spare"),
    dict(tracks=0),
    dict(tracks=6),
    dict(tracks=3, track=3),
])
def test_cap_unit_rejects(arguments):
    assert rejected(cap_unit, **arguments)


@pytest.mark.parametrize("groups", [(1, 1, 1, 1, 1, 1), (1, 0, 2), ()])
def test_cap_array_rejects(groups):
    assert rejected(cap_array, groups=groups)


# repeatable output

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_build_is_repeatable(name, tmp_path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    streams = []
    for copy in range(2):
        layout = cells.new_layout()
        cells.CELLS[name](layout)
        path = tmp_path / f"{name}_{copy}.gds"
        layout.write(str(path), options)
        streams.append(path.read_bytes())
    assert streams[0] == streams[1]


# common-centroid placement

def _check_centred(groups):
    rows, columns, grid = placement(groups)
    assert sorted(grid) == [(r, c) for r in range(rows) for c in range(columns)]
    assert Counter(grid.values()) == Counter({index: n for index, n in enumerate(groups)})

    # twice the centroid, in cell units, to stay on integers
    for index, n in enumerate(groups):
        if n % 2 == 0:
            cells_of_group = [position for position, owner in grid.items() if owner == index]
            assert sum(2 * r for r, _ in cells_of_group) == n * (rows - 1)
            assert sum(2 * c for _, c in cells_of_group) == n * (columns - 1)

    singles = [position for position, owner in grid.items() if groups[owner] == 1]
    assert len(singles) == 2
    (r1, c1), (r2, c2) = singles
    assert (r1 + r2, c1 + c2) == (rows - 1, columns - 1)


def test_placement_binary_groups():
    _check_centred((1, 1, 2, 4, 8))


def test_placement_reversed_groups():
    _check_centred((8, 4, 2, 1, 1))


@pytest.mark.parametrize("count", [1, 3, 16, 17])
def test_block_shape(count):
    rows, columns = block_shape(count)
    assert rows % 2 == 0
    assert rows * columns >= count


# pair cell

@pytest.fixture(scope="module")
def pairs():
    layout = cells.new_layout()
    built = {variant: cap_unit(layout, variant, tracks=5, track=0) for variant in ("active", "dummy", "band")}
    return layout, built


def test_pair_size(pairs):
    _, built = pairs
    for cell in built.values():
        assert cell.bbox() == db.Box(0, 0, um(GEOMETRY.width), um(GEOMETRY.height))


def test_inner_node_stays_inside(pairs):
    _, built = pairs
    cell = built["active"]
    inner = flat(cell, "Metal5").interacting(flat(cell, "MIM"))
    assert inner.count() == 1

    edge = db.Region(cell.bbox()) - db.Region(cell.bbox().enlarged(-1, -1))
    assert (inner & edge).is_empty()


def test_bottom_plate_reach(pairs):
    _, built = pairs
    cell = built["active"]
    mims = sorted(flat(cell, "MIM").each(), key=lambda polygon: polygon.bbox().bottom)
    lower = db.Region(mims[0])
    plate = flat(cell, "Metal5").interacting(lower).bbox()
    bottom_plate = flat(cell, "TopMetal1").interacting(lower)
    assert bottom_plate.count() == 1

    reach = um(GEOMETRY.reach)
    assert reach > 0
    assert bottom_plate.bbox().left == plate.left - reach
    assert bottom_plate.bbox().bottom == plate.bottom - reach


def test_tie_and_reset_gate(pairs):
    _, built = pairs
    for variant, cell in built.items():
        assert not (flat(cell, "Activ") & flat(cell, "pSD")).is_empty()
        gates = flat(cell, "GatPoly") & flat(cell, "Activ")
        assert gates.count() == (1 if variant == "active" else 0)


# guard ring

def test_tc_ring_closed():
    layout = cells.new_layout()
    top = cells.tc_ring(layout)
    taps = loops(flat(top, "Activ"))
    assert len(taps) == 1 and taps[0].holes() == 1
    assert closed_loop(flat(top, "TopMetal1"))


def test_tc_ring_ntap_in_well():
    layout = cells.new_layout()
    top = cells.tc_ring_ntap(layout)
    taps = loops(flat(top, "Activ"))
    assert len(taps) == 1 and taps[0].holes() == 1
    ring = db.Region(taps[0])

    # one well under the ring and the pmos, no p+ implant on the ring
    well = flat(top, "NWell")
    assert well.count() == 1
    assert (flat(top, "Activ") - well).is_empty()
    assert (ring.sized(um(tech.rule("NW_e"))) - well).is_empty()
    assert (ring & flat(top, "pSD")).is_empty()

    # the wall stops at Metal3, and only Metal2 is cut for the gate
    for name in ("Metal1", "Metal3"):
        walls = loops(flat(top, name))
        assert len(walls) == 1 and walls[0].holes() == 1, name
    assert loops(flat(top, "Metal2")) == []
    assert flat(top, "Metal4").is_empty()


def test_ring_gap_on_metal3():
    layout = cells.new_layout()
    gap = (-3.0, 2.0, 0.0, 3.0)
    ring = guard_ring(layout, 8.0, 6.0, gaps={"Metal3": [gap]})
    opening = db.Region(db.Box(*(um(value) for value in gap)))

    assert (flat(ring, "Metal3") & opening).is_empty()
    assert not closed_loop(flat(ring, "Metal3"))
    for via in ("Via2", "Via3"):
        assert (flat(ring, via) & opening).is_empty()
    for name in ("Activ", "Metal1", "Metal2", "Metal4", "TopMetal1"):
        assert closed_loop(flat(ring, name)), name


# finger rows and switch pairs

COMMON_SOURCE = {"A": ("S", "DA"), "B": ("S", "DB")}


def test_orient_shares_every_column():
    assert orient("ABBA", COMMON_SOURCE) == ["DA", "S", "DB", "S", "DA"]
    assert orient("ABA", {"A": ("VCM", "TOP"), "B": ("TOP", "TOP")}) == ["VCM", "TOP", "TOP", "VCM"]


@pytest.mark.parametrize("pattern, devices", [
    ("AB", {"A": ("S", "DA"), "B": ("T", "DB")}),
    ("ABA", COMMON_SOURCE),
    ("ABC", COMMON_SOURCE),
    ("", COMMON_SOURCE),
])
def test_orient_refuses(pattern, devices):
    with pytest.raises(ValueError):
        orient(pattern, devices)


@pytest.mark.parametrize("arguments", [
    dict(kind="nmos", w=2.0, l=0.45, columns=["S", "D"], gates=["G", "G"], name="x"),
    dict(kind="nmos", w=2.0, l=0.44, columns=["S", "D"], gates=["G"], name="x"),
    dict(kind="nmos", w=2.003, l=0.45, columns=["S", "D"], gates=["G"], name="x"),
    dict(kind="nmos", w=0.3, l=0.45, columns=["S", "D"], gates=["G"], name="x"),
    dict(kind="bjt", w=2.0, l=0.45, columns=["S", "D"], gates=["G"], name="x"),
])
def test_mos_row_rejects(arguments):
    assert rejected(mos_row, **arguments)


def test_switch_pair_rejects_a_third_device():
    assert rejected(switch_pair, kind="nmos", w=2.0, l=0.45, pattern="ABBA",
                    devices={**COMMON_SOURCE, "C": ("S", "DC")}, gates={"A": "G", "B": "G", "C": "G"}, name="x")


def test_switch_pair_terminals_and_dummies():
    layout = cells.new_layout()
    row = switch_pair(layout, "nmos", 2.0, 0.45, "ABBA", COMMON_SOURCE, {"A": "GA", "B": "GB"}, name="pair")
    assert set(terminals(row)) == {"DA", "S", "DB", "GA", "GB", "DG"}
    # four fingers and one end dummy on each side
    assert flat(row, "GatPoly").count() == 6
    # the dummies' gate strap is the one farthest above the row
    assert terminals(row)["DG"][1].bottom > max(terminals(row)[name][1].top for name in ("GA", "GB"))


# the space beside a wide Metal1 line (M1.e): a line wider than M1_e_w keeps M1_e
# to its neighbours over a parallel run longer than M1_e_cr. The check is not
# shielded: a wide part's edge lies on its own Metal1 edge, and a shielded
# separation, as in the kit's deck, lets that edge hide the neighbour.

def wide_space_pairs(metal1):
    if metal1.is_empty():
        raise ValueError("no Metal1 to judge")
    half = um(tech.rule("M1_e_w")) // 2
    wide = metal1.sized(-half).sized(half)
    return metal1.separation_check(wide, um(tech.rule("M1_e")), False, db.Metrics.Projection, None,
                                   um(tech.rule("M1_e_cr")) + 1, None, False)


def two_lines(first, second, space, run):
    """Two Metal1 lines of the given widths side by side, in um."""
    region = db.Region(db.Box(0, 0, um(first), um(run)))
    return region + db.Region(db.Box(um(first + space), 0, um(first + space + second), um(run)))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("wide, space, run, found", [
    (0.31, 0.215, 1.01, True),
    (0.31, 0.22, 1.01, False),
    (0.31, 0.215, 1.0, False),
    (0.30, 0.215, 1.01, False),
])
def test_wide_space_limits(order, wide, space, run, found):
    widths = (wide, 0.2)[::order]
    assert wide_space_pairs(two_lines(*widths, space, run)).is_empty() != found


def test_wide_space_refuses_no_metal():
    with pytest.raises(ValueError):
        wide_space_pairs(db.Region())


@pytest.mark.parametrize("name", ["tc_swpair", "tc_topswitch"])
def test_switch_rows_keep_wide_space(name):
    layout = cells.new_layout()
    cell = cells.CELLS[name](layout)
    assert wide_space_pairs(flat(cell, "Metal1")).is_empty()


@pytest.mark.parametrize("l, columns", [(0.45, 1), (0.46, 2)])
def test_row_strips_and_their_via_columns(l, columns):
    layout = cells.new_layout()
    row = mos_row(layout, "nmos", 2.0, l, ["S", "D"], ["G"], name="row")
    assert wide_space_pairs(flat(row, "Metal1")).is_empty()
    # below the active, each strip's Via1 columns hold three cuts each in its 1.15 um strap
    strips = [via for via in flat(row, "Via1").each() if via.bbox().top <= 0]
    assert len(strips) == 2 * columns * 3


def test_swpair_pattern_is_balanced():
    columns = orient(cells.SWPAIR_PATTERN, COMMON_SOURCE)
    fingers = list(cells.SWPAIR_PATTERN)
    centroid = {letter: sum(i for i, f in enumerate(fingers) if f == letter) / fingers.count(letter) for letter in "AB"}
    assert centroid["A"] == centroid["B"]
    assert columns.count("DA") == columns.count("DB")
    assert {fingers[0], fingers[-1]} == {"A", "B"}


def test_isolated_nmos_well():
    layout = cells.new_layout()
    cell = mos(layout, "nmos", w=1.0, l=0.45, fingers=2, name="iso", isolated=True)
    assert set(terminals(cell)) == {"S", "D", "G", "B", "NW"}
    active = flat(cell, "Activ")
    buried = flat(cell, "nBuLay")
    ring = flat(cell, "NWell")
    assert closed_loop(ring)
    # nmosi.b and nmosi.c: nBuLay 1.24 um around the well's active, NWell 0.39 um from it
    inside = active - ring
    assert (inside.sized(um(tech.rule("nmosi_b"))) - buried).is_empty()
    assert (inside.sized(um(tech.rule("nmosi_c"))) & ring).is_empty()
