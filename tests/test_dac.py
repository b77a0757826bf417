"""The full array: placement spread, one pair cell for every active place, shielded routes, schematic counts."""
from collections import Counter

import klayout.db as db
import pytest

from taucap import cells, netlists, tech
from taucap.primitives import dac_placement
from taucap.primitives.dac_array import CHANNEL_FOR, dac_array
from taucap.primitives.dac_pair import HEIGHT, WIDTH
from taucap.primitives.dac_placement import SMALL, bit_counts, half_row_runs, placement, spread
from taucap.primitives.draw import um
from taucap.primitives.shield_route import shield_route

# A bit's cells beside the dummy ring stay within 4 cells of its share, and each
# second moment of position within 10 cells' worth of the array's mean square.
# If an edge cell were 1 % off, 4 cells would be 0.04 LSB, and at a 0.5 %
# quadratic gradient across the array 10 cells are about 0.05 LSB.
EDGE_TOLERANCE = 4.0
MOMENT_TOLERANCE = 10.0


@pytest.fixture(scope="module")
def full():
    layout = cells.new_layout()
    cell = dac_array(layout)
    return layout, cell


def test_counts_are_binary():
    grid = placement()
    assert Counter(grid.values()) == Counter(bit_counts(10))
    assert len(grid) == 1024


@pytest.mark.parametrize("s", spread(placement(), WIDTH, HEIGHT, CHANNEL_FOR(placement())), ids=lambda s: f"B{s.bit}")
def test_spread_in_proportion(s):
    assert abs(s.perimeter - s.perimeter_share) <= EDGE_TOLERANCE
    assert abs(s.x2_excess) <= MOMENT_TOLERANCE
    assert abs(s.y2_excess) <= MOMENT_TOLERANCE


def test_spread_of_a_hand_case():
    # 4 x 4 block of unit cells, no channel, so x runs -1.5, -0.5, 0.5, 1.5 and the
    # block's x^2 sum is 16 x 1.25 = 20. B2 sits at (row 1, column 3) and its mirror
    # (row 2, column 0): x^2 = 4.5 against its share 2/16 x 20 = 2.5, an excess of
    # 2/1.25 = 1.6 cells; y^2 = 0.5 against 2.5, -1.6 cells. Both cells are on the
    # edge, where 12 of 16 cells lie, so its share is 1.5.
    rows = {s.bit: s for s in spread(placement(SMALL), 1.0, 1.0, 0.0)}
    assert (rows[2].perimeter, rows[2].perimeter_share) == (2, pytest.approx(1.5))
    assert rows[2].x2_excess == pytest.approx(1.6) and rows[2].y2_excess == pytest.approx(-1.6)
    assert rows[4].x2_excess == pytest.approx(0.0) and rows[4].perimeter == 6


def test_spread_excess_sign():
    # B2 moved in beside the channel: the same excess with the other sign
    rows = {s.bit: s for s in spread(placement(((3, 2, 3), (2, 1, 0))), 1.0, 1.0, 0.0)}
    assert rows[2].x2_excess == pytest.approx(-1.6) and rows[2].perimeter == 0
    assert rows[0].x2_excess == pytest.approx(0.8)


@pytest.mark.parametrize("table", [((3, 2, 3), (0, 1, 3)), ((3, 2, 3), (1, 1, 2)), ((3, 5, 3), (0, 1, 2)), ((3, 2),)])
def test_placement_rejects(table):
    with pytest.raises(ValueError):
        placement(table)


def test_half_row_of_more_runs_rejected():
    grid = placement()
    assert grid[(0, 25)] == 9 and grid[(0, 21)] == 8
    grid[(0, 25)] = 8
    with pytest.raises(ValueError, match="4 runs in a half-row"):
        half_row_runs(grid)


def test_runs_leave_by_the_nearest_side():
    for row, first, last, bit, out in half_row_runs(placement()):
        if out == "channel":
            assert last == 15 or first == 16
        elif out == "left":
            assert first == 0
        else:
            assert last == 31


def test_every_active_place_holds_one_pair_cell(full):
    layout, cell = full
    placed = Counter()
    for instance in cell.each_inst():
        placed[instance.cell.name] += instance.size()
    assert placed["tc_dac_active"] == 1024
    # cells that draw MIM themselves are the pair cell and its three dummies
    mim = layout.layer(*tech.layer("MIM"))
    drawing = {c.name for c in layout.each_cell() if not c.shapes(mim).is_empty()}
    assert drawing == {"tc_dac_active", "tc_dac_edge", "tc_dac_base", "tc_dac_cap"}
    assert placed["tc_dac_edge"] == 2 * 32 and placed["tc_dac_base"] == 34 and placed["tc_dac_cap"] == 34


def test_schematic_counts_match_layout(full):
    deck = netlists.netlists()["tc_dac"]
    lines = [line.split() for line in deck.splitlines() if line.startswith("X")]
    pairs = Counter(line[1] for line in lines if line[0].startswith("XCB"))
    assert pairs == Counter({f"B{bit}": count for bit, count in bit_counts(10).items()})
    assert sum(line[0].startswith("XMR") for line in lines) == 1024
    # one dummy unit in each edge and base cell and two in each cap cell
    assert sum(line[0].startswith("XCD") for line in lines) == 64 + 34 + 2 * 34
    mim = full[0].layer(*tech.layer("MIM"))
    assert db.Region(full[1].begin_shapes_rec(mim)).count() == 2 * 1024 + 64 + 34 + 2 * 34


def test_shield_route_draws_plane_and_side_wires():
    layout = cells.new_layout()
    cell = layout.create_cell("route")
    outline = shield_route(cell, "Metal3", 0.0, 0.0, 0.0, 10.0, 0.4, side=0.4)
    width, space = tech.metal_rules("Metal3")
    assert outline == pytest.approx((-0.6 - space, 0.0, 0.6 + space, 10.0))
    metal3 = db.Region(cell.shapes(layout.layer(*tech.layer("Metal3")))).merged()
    metal2 = db.Region(cell.shapes(layout.layer(*tech.layer("Metal2")))).merged()
    assert metal3.count() == 3
    assert metal2.count() == 1 and metal2.bbox() == db.Box(*(um(v) for v in outline))


@pytest.mark.parametrize("arguments", [
    ("Metal1", 0, 0, 0, 5, 0.4), ("Metal3", 0, 0, 3, 5, 0.4), ("Metal3", 1, 1, 1, 1, 0.4), ("Metal3", 0, 0, 0, 5, 0.1)])
def test_shield_route_rejects(arguments):
    layout = cells.new_layout()
    with pytest.raises(ValueError):
        shield_route(layout.create_cell("route"), *arguments)
