"""Substrate and well ties: a single tap and a closed guard ring with a metal wall."""
import klayout.db as db

from taucap import tech
from taucap.primitives.draw import box, cut_count, layer_index, port, terminal, um

TAP_KINDS = ("ptap", "ntap")


def _check_kind(kind):
    if kind not in TAP_KINDS:
        raise ValueError(f"tap kind must be one of {TAP_KINDS}, not {kind!r}")


def tap(cell, kind, x1, y1, x2, y2):
    """One tap: Activ with contacts and Metal1 over it, pSD for a ptap."""
    _check_kind(kind)
    box(cell, "Activ", x1, y1, x2, y2)
    _contacts(cell, db.Region(db.Box(um(x1), um(y1), um(x2), um(y2))))
    box(cell, "Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        edge = tech.rule("pSD_c1")
        box(cell, "pSD", x1 - edge, y1 - edge, x2 + edge, y2 + edge)


def _cuts(via, strip, keep_inside, enclosure):
    """Cut boxes along a rectangular strip, kept where they sit inside keep_inside by enclosure."""
    width, space, _, _ = tech.via_rules(via)
    pitch = width + space
    x1, y1, x2, y2 = (v * tech.DBU for v in (strip.left, strip.bottom, strip.right, strip.top))
    nx = cut_count(x2 - x1, width, space, enclosure)
    ny = cut_count(y2 - y1, width, space, enclosure)
    wide = tech.via_array_space(via, nx, ny)
    if wide > space:
        space, pitch = wide, width + wide
        nx = cut_count(x2 - x1, width, space, enclosure)
        ny = cut_count(y2 - y1, width, space, enclosure)
    x0 = tech.snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
    y0 = tech.snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
    cuts = db.Region()
    for i in range(nx):
        for j in range(ny):
            cut = db.Box(um(x0 + i * pitch), um(y0 + j * pitch), um(x0 + i * pitch + width), um(y0 + j * pitch + width))
            if (db.Region(cut.enlarged(um(enclosure), um(enclosure))) - keep_inside).is_empty():
                cuts.insert(cut)
    return cuts


def ring_sides(outer, inner, trim):
    """The four sides of a rectangular ring, the vertical ones trimmed at both ends."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom + trim, inner.left, inner.top - trim),
        db.Box(inner.right, inner.bottom + trim, outer.right, inner.top - trim),
    ]


def _contacts(cell, area):
    width, space, enclosure, _ = tech.via_rules("Cont")
    for piece in area.each():
        strip = piece.bbox()
        cell.shapes(layer_index(cell, "Cont")).insert(_cuts("Cont", strip, area, enclosure))


def guard_ring(layout, inner_width, inner_height, kind="ptap", wall_top="TopMetal1", gaps=None,
               tap_width=0.78, wall_width=None, net="VSS", name=None):
    """Closed tap ring around an inner box of the given size, with a metal and via wall.

    The inner box has its lower left corner at the origin. Metal1 covers the whole
    ring, and every metal from Metal1 up to wall_top forms a closed ring joined by
    vias. `gaps` maps a metal name to a list of boxes (x1, y1, x2, y2) where that
    metal and the vias to and from it are left out, so that a route on that layer
    can cross the wall; the tap and its Metal1 are never cut."""
    _check_kind(kind)
    if wall_top not in tech.METALS:
        raise ValueError(f"wall_top must be one of {tech.METALS}, not {wall_top!r}")
    if not (inner_width > 0 and inner_height > 0):
        raise ValueError(f"inner box must have a positive size, not {inner_width} x {inner_height}")
    gaps = gaps or {}
    for metal in gaps:
        if metal not in tech.METALS or metal == "Metal1":
            raise ValueError(f"gaps are allowed on Metal2 to TopMetal2, not on {metal!r}")
    stack = tech.METALS[:tech.METALS.index(wall_top) + 1]
    wide = max(tech.metal_rules(metal)[0] for metal in stack)
    wall = max(wall_width or wide, tap_width, wide)
    wall = tech.snap(wall)

    cell = layout.create_cell(name or f"tc_ring_{kind}_{inner_width:g}x{inner_height:g}".replace(".", "p"))
    inner = db.Box(0, 0, um(inner_width), um(inner_height))
    outer = inner.enlarged(um(wall), um(wall))
    ring = db.Region(outer) - db.Region(inner)

    # tap ring under the centre of the wall
    margin = um((wall - tap_width) / 2)
    tap_outer = outer.enlarged(-margin, -margin)
    tap_ring = db.Region(tap_outer) - db.Region(tap_outer.enlarged(-um(tap_width), -um(tap_width)))
    cell.shapes(layer_index(cell, "Activ")).insert(tap_ring)
    width, space, enclosure, _ = tech.via_rules("Cont")
    for strip in ring_sides(tap_outer, tap_outer.enlarged(-um(tap_width), -um(tap_width)), um(space)):
        cell.shapes(layer_index(cell, "Cont")).insert(_cuts("Cont", strip, tap_ring, enclosure))
    if kind == "ptap":
        edge = um(tech.rule("pSD_c1"))
        cell.shapes(layer_index(cell, "pSD")).insert(
            db.Region(tap_outer.enlarged(edge, edge)) - db.Region(tap_outer.enlarged(-um(tap_width) - edge, -um(tap_width) - edge)))
    else:
        well = um(tech.rule("NW_e"))
        cell.shapes(layer_index(cell, "NWell")).insert(db.Region(tap_outer.enlarged(well, well)))

    # metal wall, each layer less its gaps
    metal_region = {}
    for metal in stack:
        cut = db.Region()
        for x1, y1, x2, y2 in gaps.get(metal, []):
            cut.insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        # Close gaps less than a micrometre apart, so no stub of wall is left without vias.
        cut = cut.sized(um(0.5)).sized(-um(0.5))
        shapes = ring - cut
        metal_region[metal] = shapes
        cell.shapes(layer_index(cell, metal)).insert(shapes)
    for lower, upper in zip(stack, stack[1:]):
        via = tech.VIAS[upper]
        width, space, low, high = tech.via_rules(via)
        both = metal_region[lower] & metal_region[upper]
        for strip in ring_sides(outer, inner, um(space + max(low, high))):
            cell.shapes(layer_index(cell, via)).insert(_cuts(via, strip, both, max(low, high)))

    # terminal on the Metal1 ring, bottom side
    half = tech.DBU * (outer.bottom + inner.bottom) / 2
    terminal(cell, "Metal1", net, inner_width / 2 - 0.5, half - 0.2, inner_width / 2 + 0.5, half + 0.2)
    return cell
