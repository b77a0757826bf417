"""Pair cell of the full array, drawn once for every active place, and its three dummies."""
import klayout.db as db

from taucap import tech
from taucap.primitives.cap_unit import GEOMETRY, RESET_L, RESET_W, _flat_stack, _mim
from taucap.primitives.draw import box, cut_array, terminal, terminals, um
from taucap.primitives.guard_ring import tap
from taucap.primitives.mos import mos

VARIANTS = ("active", "edge", "base", "cap")

G = GEOMETRY
WIDTH = G.width
STRIPE = (G.band_bottom, tech.snap(G.plate_top + G.reach))
# the next row's CiB plate starts TM1_b above this row's stripe
HEIGHT = tech.snap(STRIPE[1] + G.b_plate[1])
TRACK_Y = 1.0
TRACK_WIDTH = 0.3
TRACK_END = 0.15
SHIELDS = ((0.30, 0.60), (1.40, 1.70), (4.30, 4.60))
SHIELD_VIAS = (0.8, WIDTH / 2, WIDTH - 0.8)


def dac_pair(layout, variant="active", name=None):
    """One pair cell of the full array, or one of its dummies.

    "active": CiA to TOP, CiB to the bit, the inner node on Metal5 with its own
    reset nmos to VRST, and the drop from CiB to the cell's Metal3 track.
    "edge": the dummy of the left and right columns, CiB's MIM and plate on VSS,
    the TOP stripe and the rails running on. "base": the dummy of the bottom row,
    as "edge" without the rails. "cap": the dummy of the top row, both MIMs and
    plates on VSS, no stripe and no rails. Every variant has the VSS Metal5
    fence, the VSS Metal4 plane, the Metal3 shields and a substrate tie."""
    if variant not in VARIANTS:
        raise ValueError(f"variant must be one of {VARIANTS}, not {variant!r}")
    g = G
    width, height = WIDTH, HEIGHT
    cell = layout.create_cell(name or f"tc_dac_{variant}")
    via_x = g.island_via
    active = variant == "active"

    # MIMs, and the inner node plate or a VSS Metal5 plate over the whole cell
    _mim(cell, g.mim_x, g.mim_b_y, g.unit)
    if variant in ("active", "cap"):
        _mim(cell, g.mim_x, g.mim_a_y, g.unit)
    if active:
        box(cell, "Metal5", g.plate_left, g.plate_bottom, g.plate_right, g.plate_top)
    else:
        box(cell, "Metal5", 0, 0, width, height)

    # VSS fence on Metal5 and plane on Metal4
    if active:
        for x1, y1, x2, y2 in ((0, 0, width, g.fence), (0, height - g.fence, width, height),
                               (0, 0, g.fence, height), (width - g.fence, 0, width, height)):
            box(cell, "Metal5", x1, y1, x2, y2)
    cut_array(cell, "Via4", 0, height / 2 - 0.5, g.fence, height / 2 + 0.5, enclosure=0.03)
    plane = db.Region(db.Box(0, 0, um(width), um(height)))
    holes = db.Region()

    # CiB plate; for an active cell its island and drop to the track. As in
    # cap_unit, the terminal box of an active cell is the plate itself.
    bx1, by1, bx2, by2 = g.b_plate
    if active:
        terminal(cell, "TopMetal1", "B", bx1, by1, bx2, by2)
    else:
        box(cell, "TopMetal1", bx1, by1, bx2, by2)
    plate_centre = (by1 + by2) / 2
    box(cell, "TopVia1", via_x[0], plate_centre - 0.21, via_x[1], plate_centre + 0.21)
    if active:
        island_x = g.island
        low = tech.snap(min(TRACK_Y - 0.25, plate_centre - 0.31))
        high = tech.snap(max(TRACK_Y + 0.25, plate_centre + 0.31))
        box(cell, "Metal5", island_x[0], low, island_x[1], high)
        cx = (island_x[0] + island_x[1]) / 2
        box(cell, "Metal4", cx - 0.2, TRACK_Y - 0.2, cx + 0.2, TRACK_Y + 0.2)
        cut_array(cell, "Via4", cx - 0.2, TRACK_Y - 0.2, cx + 0.2, TRACK_Y + 0.2, enclosure=0.05)
        cut_array(cell, "Via3", cx - 0.2, TRACK_Y - TRACK_WIDTH / 2, cx + 0.2, TRACK_Y + TRACK_WIDTH / 2,
                  enclosure=0.05)
        holes.insert(db.Box(um(cx - 0.45), um(TRACK_Y - 0.45), um(cx + 0.45), um(TRACK_Y + 0.45)))
        box(cell, "Metal3", TRACK_END, TRACK_Y - TRACK_WIDTH / 2, width - TRACK_END, TRACK_Y + TRACK_WIDTH / 2)

    # CiA: the TOP stripe, or a VSS plate in the top row
    if variant == "cap":
        ax1, ay1 = g.mim_x - g.overhang, g.mim_a_y - g.overhang
        ay2 = g.mim_a_y + g.unit + g.overhang
        box(cell, "TopMetal1", ax1, ay1, bx2, ay2)
        box(cell, "TopVia1", via_x[0], (ay1 + ay2) / 2 - 0.21, via_x[1], (ay1 + ay2) / 2 + 0.21)
    else:
        terminal(cell, "TopMetal1", "TOP", 0, STRIPE[0], width, STRIPE[1])

    # VSS shields on Metal3 across the whole cell, tied to the plane
    for y1, y2 in SHIELDS:
        box(cell, "Metal3", 0, y1, width, y2)
        for x in SHIELD_VIAS:
            cut_array(cell, "Via3", x - 0.3, y1, x + 0.3, y2, enclosure=0.05)

    # substrate tie, tied up to the plane
    tx1, ty1, tx2, ty2 = g.tie_box
    tap(cell, "ptap", tx1, ty1, tx2, ty2)
    _flat_stack(cell, (tx1 + tx2) / 2, (ty1 + ty2) / 2, "Metal4")

    # reset rails run through every cell of an active row
    if variant in ("active", "edge"):
        for y1, y2, net in ((*g.vrst_rail, "VRST"), (*g.reset_rail, "RESET")):
            box(cell, "Metal2", 0, y1, width, y2)

    # reset nmos and inner-node stack
    if active:
        ox, oy = g.reset_origin
        device = layout.cell("tc_dac_reset") or mos(layout, "nmos", w=RESET_W, l=RESET_L, fingers=1,
                                                     name="tc_dac_reset")
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(um(ox), um(oy)))))
        pins = terminals(device)
        drain = pins["D"][1].center()
        drain_x, drain_y = ox + drain.x * tech.DBU, oy + drain.y * tech.DBU
        drain_x = _flat_stack(cell, drain_x, drain_y, "Metal5")
        holes.insert(db.Box(um(drain_x - 0.45), um(drain_y - 0.45), um(drain_x + 0.45), um(drain_y + 0.45)))
        for pin in ("S", "G"):
            shape = pins[pin][1]
            x1, y1, x2, y2 = (v * tech.DBU + offset for v, offset in
                              zip((shape.left, shape.bottom, shape.right, shape.top), (ox, oy, ox, oy)))
            cut_array(cell, "Via1", x1, y1, x2, y2, enclosure=0.01)

    cell.shapes(cell.layout().layer(*tech.layer("Metal4"))).insert(plane - holes)
    return cell
