"""Shapes drawn twice: the built cells, small drawn cases, bad inputs and a planted fault."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from taucap import cells, tech
from taucap.checks import shapes
from taucap.primitives.draw import box

ROOT = Path(__file__).resolve().parents[1]


def run_finder(*paths):
    return subprocess.run([sys.executable, "-m", "taucap.checks.shapes", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def found_names(layout):
    return [(cell, layer, count) for cell, layer, _, count in shapes.duplicates(layout)]


def test_every_cell_drawn_once():
    found = []
    for name, draw in cells.CELLS.items():
        layout = cells.new_layout()
        draw(layout)
        found += [f"{name}: {line}" for line in shapes.describe(shapes.duplicates(layout), layout.dbu)]
    assert not found, "\n".join(found)


def test_box_drawn_twice_fails():
    layout = cells.new_layout()
    cell = layout.create_cell("case")
    box(cell, "Metal1", 0, 0, 1, 1)
    box(cell, "Metal1", 0, 0, 1, 1)
    box(cell, "Metal1", 2, 0, 3, 1)
    assert found_names(layout) == [("case", "%d/%d" % tech.layer("Metal1"), 2)]


def test_box_and_polygon_of_one_outline_fail():
    layout = cells.new_layout()
    cell = layout.create_cell("case")
    shape = box(cell, "Metal2", 0, 0, 1, 1)
    cell.shapes(layout.layer(*tech.layer("Metal2"))).insert(db.Polygon(shape))
    assert [count for _, _, count in found_names(layout)] == [2]


@pytest.mark.parametrize("second", [("Metal1", 1.001), ("Metal2", 1.0)])
def test_boxes_one_grid_step_apart_or_on_two_layers_pass(second):
    layer, right = second
    layout = cells.new_layout()
    cell = layout.create_cell("case")
    box(cell, "Metal1", 0, 0, 1, 1)
    box(cell, layer, 0, 0, right, 1)
    assert found_names(layout) == []


@pytest.mark.parametrize("where, places, found", [
    # the child is placed without offset, so the flattened cell would hold the box twice
    ("parent and child", [0], []),
    ("child twice", [0, 5000], [("child", "%d/%d" % tech.layer("Metal1"), 2)]),
])
def test_only_shapes_of_one_cell_count(where, places, found):
    layout = cells.new_layout()
    parent = layout.create_cell("parent")
    child = layout.create_cell("child")
    box(parent if where == "parent and child" else child, "Metal1", 0, 0, 1, 1)
    box(child, "Metal1", 0, 0, 1, 1)
    for x in places:
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(x, 0))))
    assert found_names(layout) == found


@pytest.mark.parametrize("twice, code", [(False, 0), (True, 1)])
def test_command_line_exit_code(tmp_path, twice, code):
    layout = cells.new_layout()
    cell = layout.create_cell("case")
    for _ in range(2 if twice else 1):
        box(cell, "Metal1", 0, 0, 1, 1)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    run = run_finder(path)
    assert run.returncode == code, run.stdout + run.stderr


@pytest.mark.parametrize("content", [None, b"\x00\x06\x00\x02garbage that is no GDS stream"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "case.gds"
    if content is not None:
        path.write_bytes(content)
    run = run_finder(path)
    lines = run.stdout.splitlines()
    assert run.returncode != 0 and len(lines) == 1, run.stdout + run.stderr
    assert lines[0].startswith("shapes error") and str(path) in lines[0], lines


def test_planted_tap_drawn_twice_is_found(tmp_path, patched_copy):
    activ = "%d/%d" % tech.layer("Activ")
    clean = cells.new_layout()
    cells.tc_mos_n(clean)
    assert all(layer != activ for _, layer, _ in found_names(clean))

    copy = patched_copy(tmp_path, "shape_twice.patch")
    subprocess.run([sys.executable, "-m", "taucap.build", "--out", str(tmp_path), "tc_mos_n"], cwd=copy, check=True,
                   capture_output=True, env={**os.environ, "PYTHONPATH": str(copy)})
    ok, lines = shapes.check_file(tmp_path / "tc_mos_n.gds")
    assert not ok, lines
    assert f"  tc_mos_n {activ}: (-1.4,0;-1.4,1;-0.8,1;-0.8,0) drawn 2 times" in lines, lines
