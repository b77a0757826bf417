"""LU.b check on small drawn cases: just inside and just past the limit, and bad inputs."""
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from taucap import tech
from taucap.cells import CELLS
from taucap.checks import rule_lub
from taucap.primitives.draw import box
from taucap.primitives.guard_ring import tap


def layout_with(nplus_boxes, tie_box=(0, 0, 1, 1), pmos_box=None):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")
    tap(cell, "ptap", *tie_box)
    for x1, y1, x2, y2 in nplus_boxes:
        box(cell, "Activ", x1, y1, x2, y2)
    if pmos_box:
        box(cell, "Activ", *pmos_box)
        box(cell, "pSD", *pmos_box)
        x1, y1, x2, y2 = pmos_box
        box(cell, "NWell", x1 - 1, y1 - 1, x2 + 1, y2 + 1)
    return layout


def write(tmp_path, layout, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


@pytest.mark.parametrize("distance, passes", [(19.95, True), (20.05, False)])
def test_limit_edge(tmp_path, distance, passes):
    # the tie's Activ ends at x = 1.0, and the N+ box's far edge lies `distance` beyond it
    layout = layout_with([(1.0 + distance - 0.5, 0, 1.0 + distance, 0.5)])
    ok, line = rule_lub.check_file(write(tmp_path, layout))
    assert ok is passes, line


def test_box_on_the_diagonal_beyond_the_limit_fails(tmp_path):
    # nearest corners (1, 1) and (19, 19) are 18 sqrt(2) = 25.46 um apart
    ok, line = rule_lub.check_file(write(tmp_path, layout_with([(19, 19, 19.5, 19.5)])))
    assert not ok, line


@pytest.mark.parametrize("distance, passes", [(19.95, True), (20.05, False)])
def test_limit_on_the_diagonal(tmp_path, distance, passes):
    # the N+ box's far corner lies `distance` from the tie's corner (1, 1) at 45 degrees
    corner = 1.0 + round(distance / math.sqrt(2), 3)
    layout = layout_with([(corner - 0.5, corner - 0.5, corner, corner)])
    ok, line = rule_lub.check_file(write(tmp_path, layout))
    assert ok is passes, line


def far_corner_case(distance, degrees):
    """An N+ box whose far corner lies `distance` from the tie's corner (1, 1) at the given angle."""
    x = 1.0 + round(distance * math.cos(math.radians(degrees)), 3)
    y = 1.0 + round(distance * math.sin(math.radians(degrees)), 3)
    return layout_with([(x - 0.5, y - 0.5, x, y)])


@pytest.mark.parametrize("degrees", [22.5, 1.40625])
def test_between_vertices_just_inside_passes(tmp_path, degrees):
    # 22.5 degrees is midway between two vertices of an octagon, 1.40625 midway between two of ours
    ok, line = rule_lub.check_file(write(tmp_path, far_corner_case(19.95, degrees)))
    assert ok, line


def test_octagon_falls_short_at_22_5_degrees(tmp_path, patched_copy):
    copy = patched_copy(tmp_path, "lub_octagon.patch")
    path = write(tmp_path, far_corner_case(19.95, 22.5))
    run = subprocess.run([sys.executable, "-m", "taucap.checks.rule_lub", str(path)], cwd=copy, capture_output=True,
                         text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert run.returncode == 1 and "fail case" in run.stdout, run.stdout + run.stderr


@pytest.mark.parametrize("distance, passes", [(14.95, True), (15.05, False)])
def test_limit_of_15_um(tmp_path, distance, passes):
    layout = layout_with([(1.0 + distance - 0.5, 0, 1.0 + distance, 0.5)])
    ok, line = rule_lub.check_file(write(tmp_path, layout), limit=15)
    assert ok is passes, line
    assert "15 um" in line


def test_vertex_rounded_away_from_the_centre_fails(tmp_path):
    # Rounding down put a vertex of the 15 um polygon at (-12.866, -7.712), 15.0003 um
    # from the centre; a far corner there, beyond the tie's corner (0, 0), is past the limit.
    layout = layout_with([(-12.866, -7.712, -12.366, -7.212)])
    path = write(tmp_path, layout)
    assert rule_lub.main([str(path), "--limit", "15"]) == 1
    assert rule_lub.main([str(path), "--limit", "15.01"]) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_first_bad_piece_is_named_by_a_point_on_it(tmp_path, order):
    # The centre of the box around both pieces, (20.5, 20.5), holds no N+ active.
    pieces = [(30, 0, 31, 1), (10, 40, 11, 41)]
    layout = layout_with(pieces if order == 0 else pieces[::-1])
    ok, line = rule_lub.check_file(write(tmp_path, layout))
    assert not ok and "2 pieces" in line
    assert "first at (10.00, 40.00)" in line, line


def test_measured_from_tie_activ_not_its_psd(tmp_path):
    # 20.02 um from the tie's Activ but only 19.99 um from its pSD, which reaches x = 1.03
    layout = layout_with([(20.52, 0, 21.02, 0.5)])
    ok, _ = rule_lub.check_file(write(tmp_path, layout))
    assert not ok


@pytest.mark.parametrize("order", [0, 1])
def test_far_device_found_in_either_order(tmp_path, order):
    near, far = (3, 0, 4, 1), (30, 0, 31, 1)
    boxes = [near, far] if order == 0 else [far, near]
    ok, line = rule_lub.check_file(write(tmp_path, layout_with(boxes)))
    assert not ok and "1 pieces" in line


def test_pmos_in_nwell_is_not_nplus(tmp_path):
    ok, line = rule_lub.check_file(write(tmp_path, layout_with([], pmos_box=(40, 0, 41, 1))))
    assert ok, line


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rule_lub.CheckError):
        rule_lub.check_file(tmp_path / "absent.gds")
    assert rule_lub.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream")
    with pytest.raises(rule_lub.CheckError):
        rule_lub.check_file(path)


def test_two_top_cells_fail(tmp_path):
    layout = layout_with([(3, 0, 4, 1)])
    layout.create_cell("stray")
    with pytest.raises(rule_lub.CheckError):
        rule_lub.check_file(write(tmp_path, layout))


def test_built_cells_pass(built_gds):
    assert rule_lub.main([str(path) for path in built_gds]) == 0


def test_make_check_runs_on_every_built_cell():
    root = Path(__file__).resolve().parents[1]
    run = subprocess.run(["make", "-n", "-B", "check"], cwd=root, capture_output=True, text=True, check=True)
    line = next(line for line in run.stdout.splitlines() if "taucap.checks.rule_lub" in line)
    assert all(f"build/gds/{name}.gds" in line.split() for name in CELLS), line
