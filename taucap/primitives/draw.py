"""Named rectangles, via arrays, via stacks and port labels on a klayout.db cell."""
import math

import klayout.db as db

from taucap import tech


def layer_index(cell, name, purpose="drawing"):
    layout = cell.layout()
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def um(value):
    return int(round(value / tech.DBU))


def box(cell, name, x1, y1, x2, y2, purpose="drawing"):
    """A rectangle on a named layer, corners in um."""
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    if shape.empty() or shape.width() == 0 or shape.height() == 0:
        raise ValueError(f"empty rectangle on {name}: {x1} {y1} {x2} {y2}")
    cell.shapes(layer_index(cell, name, purpose)).insert(shape)
    return shape


def region(cell, name, shapes, purpose="drawing"):
    cell.shapes(layer_index(cell, name, purpose)).insert(shapes)


def port(cell, metal, name, x1, y1, x2, y2):
    """A pin rectangle with its label at the centre, on a metal's pin purpose."""
    box(cell, metal, x1, y1, x2, y2, "pin")
    text = db.Text(name, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))))
    cell.shapes(layer_index(cell, metal, "pin")).insert(text)


def terminal(cell, metal, name, x1, y1, x2, y2):
    """Mark a connection point of a primitive without a label.

    Labels inside repeated subcells would give every copy the same net name once
    the layout is flattened, so primitives keep their terminals as named boxes on
    the drawing layer (a property) and the top cell labels what it exports."""
    layout = cell.layout()
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer_index(cell, metal)).insert(shape, layout.properties_id({"terminal": name}))


def terminals(cell):
    """Named terminals of a cell: {name: (metal, klayout.db.Box)}."""
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        for shape in cell.shapes(layer_index(cell, metal)).each():
            if shape.prop_id:
                name = dict(layout.properties(shape.prop_id)).get("terminal")
                if name is not None:
                    if name in found:
                        raise ValueError(f"terminal {name} drawn twice in {cell.name}")
                    found[name] = (metal, shape.box)
    return found


def export(parent, instance_cell, trans, names):
    """Label terminals of a placed subcell as ports of the parent: names maps terminal to port."""
    placed = terminals(instance_cell)
    for terminal_name, port_name in names.items():
        if terminal_name not in placed:
            raise ValueError(f"{instance_cell.name} has no terminal {terminal_name}")
        metal, shape = placed[terminal_name]
        moved = shape.transformed(trans)
        port(parent, metal, port_name, *(v * tech.DBU for v in (moved.left, moved.bottom, moved.right, moved.top)))


def cut_count(length, width, space, enclosure):
    """How many cuts of a pitch fit along a length with the given end enclosure."""
    usable = length - 2 * enclosure
    if usable < width - 1e-9:
        return 0
    return 1 + int(math.floor((usable - width) / (width + space) + 1e-9))


def cut_array(cell, via, x1, y1, x2, y2, enclosure=None):
    """Centred array of cuts of one via layer inside a box of its metals; returns the count."""
    width, space, lower, upper = tech.via_rules(via)
    edge = max(lower, upper) if enclosure is None else enclosure
    nx = cut_count(x2 - x1, width, space, edge)
    ny = cut_count(y2 - y1, width, space, edge)
    wide = tech.via_array_space(via, nx, ny)
    if wide > space:
        space = wide
        nx = cut_count(x2 - x1, width, space, edge)
        ny = cut_count(y2 - y1, width, space, edge)
    if nx == 0 or ny == 0:
        raise ValueError(f"no {via} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = width + space
    x0 = tech.snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
    y0 = tech.snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + width, y0 + j * pitch + width)
    return nx * ny


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every layer from bottom to top over a box, with the vias between."""
    stack = tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]
    for metal in stack:
        box(cell, metal, x1, y1, x2, y2)
    for upper in stack[1:]:
        cut_array(cell, tech.VIAS[upper], x1, y1, x2, y2)
