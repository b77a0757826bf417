"""Unit pair cell of the cascoded array: two MIM units on one inner node, with its reset nmos."""
from dataclasses import dataclass

import klayout.db as db

from taucap import tech
from taucap.primitives.draw import box, cut_array, terminal, terminals, um, via_stack
from taucap.primitives.guard_ring import tap
from taucap.primitives.mos import mos

VARIANTS = ("active", "dummy", "band")

RESET_W = 0.3
RESET_L = 0.45


@dataclass(frozen=True)
class PairGeometry:
    """Positions in um inside one pair cell, drawn with CiA (TOP) above CiB (the bit's plate).

    CiB's plate reaches past the inner-node plate by `reach` on the sides that face
    a neighbour's CiB plate. A neighbour's plate then stands between this plate and
    the neighbour's inner node, which takes the fringe field that would otherwise
    couple one bit's bottom plate into another bit's inner node."""
    unit: float = 2.4
    fence: float = 0.25
    gap5: float = 0.3
    reach: float = 0.1
    track_pitch: float = 0.7
    track_width: float = 0.3
    first_track: float = 1.0

    @property
    def overhang(self):
        # the kit's cmim plate overhangs its MIM by TV1_d - Mim_d
        return tech.snap(tech.rule("TV1_d") - tech.rule("Mim_d"))

    @property
    def mim_gap(self):
        return tech.snap(tech.rule("TM1_b") + 2 * self.overhang)

    @property
    def plate_left(self):
        """Left edge of the inner-node plate."""
        return tech.snap(self.fence + self.gap5)

    @property
    def plate_bottom(self):
        """Lower edge of the inner-node plate, so that CiB's plate keeps TM1_b/2 to the cell edge."""
        return tech.snap(max(self.fence + self.gap5, tech.rule("TM1_b") / 2 + self.reach))

    @property
    def mim_x(self):
        return tech.snap(self.plate_left + tech.rule("Mim_c"))

    @property
    def mim_b_y(self):
        return tech.snap(self.plate_bottom + tech.rule("Mim_c"))

    @property
    def mim_a_y(self):
        return tech.snap(self.mim_b_y + self.unit + self.mim_gap)

    @property
    def plate_right(self):
        return tech.snap(self.mim_x + self.unit + tech.rule("Mim_c"))

    @property
    def plate_top(self):
        return tech.snap(self.mim_a_y + self.unit + tech.rule("Mim_c"))

    @property
    def island(self):
        x1 = tech.snap(self.plate_right + self.gap5)
        return x1, x1 + 0.8

    @property
    def island_via(self):
        x1, x2 = self.island
        centre = (x1 + x2) / 2
        half = tech.rule("TV1_a") / 2
        return tech.snap(centre - half), tech.snap(centre + half)

    @property
    def b_plate(self):
        """CiB's TopMetal1 plate, reaching over the island and past the inner-node plate."""
        return (tech.snap(self.plate_left - self.reach), tech.snap(self.plate_bottom - self.reach),
                tech.snap(self.island_via[1] + tech.rule("TV1_d")), self.mim_b_y + self.unit + self.overhang)

    @property
    def width(self):
        return tech.snap(self.b_plate[2] + tech.rule("TM1_b") - self.b_plate[0] + 0.03)

    @property
    def height(self):
        return tech.snap(self.plate_top + self.gap5 + self.fence)

    @property
    def band_bottom(self):
        """Lower edge of the TOP stripe, TM1_b above CiB's plate."""
        return tech.snap(self.b_plate[3] + tech.rule("TM1_b"))

    def track_y(self, index):
        return tech.snap(self.first_track + index * self.track_pitch)

    def island_y(self, tracks):
        """Island span: every track's via and the TopVia1 from CiB's plate."""
        via = (self.b_plate[1] + self.b_plate[3]) / 2
        low = min(self.track_y(0) - 0.25, via - 0.31)
        high = max(self.track_y(tracks - 1) + 0.25, via + 0.31)
        return tech.snap(low), tech.snap(high)

    # inner-node reset corner, above the tracks
    shield_y: tuple = (4.3, 4.6)
    reset_origin: tuple = (1.5, 5.8)
    tie_box: tuple = (0.35, 5.7, 0.85, 6.2)
    vrst_rail: tuple = (5.30, 5.60)
    reset_rail: tuple = (6.28, 6.58)


GEOMETRY = PairGeometry()


def _pad_stack(cell, x, y, bottom, top, size=0.4):
    half = size / 2
    via_stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def _flat_stack(cell, x, y, top):
    """Stack from Metal1 at (x, y) up to top; returns where it rises above Metal2.

    The Metal2 landing lies flat between the row's two Metal2 rails, so Via2 sits
    beside Via1 and the rest of the stack rises from there."""
    rise = x + 0.45
    box(cell, "Metal2", x - 0.15, y - 0.1, rise + 0.15, y + 0.1)
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Via2", rise - 0.095, y - 0.095, rise + 0.095, y + 0.095)
    _pad_stack(cell, rise, y, "Metal3", top)
    return rise


def _mim(cell, x, y, unit):
    box(cell, "MIM", x, y, x + unit, y + unit)
    width = tech.rule("TV1_a")
    edge = tech.rule("Mim_d")
    for i in (0, 1):
        for j in (0, 1):
            vx = x + edge + i * (unit - 2 * edge - width)
            vy = y + edge + j * (unit - 2 * edge - width)
            box(cell, "Vmim", vx, vy, vx + width, vy + width)


def cap_unit(layout, variant="active", tracks=5, track=0, name=None, geometry=GEOMETRY):
    """One unit pair cell.

    CiA's TopMetal1 plate is TOP, CiB's is the bit's bottom plate, and both sit
    on one Metal5 plate, the inner node, which no shape of the cell carries out.
    The cell's own reset nmos ties the inner node to VRST while RESET is high,
    and a substrate tie sits beside it. A Metal5 fence on VSS rings the cell, and
    a Metal4 plane on VSS lies under it, so neighbouring inner nodes and the bit
    tracks on Metal3 see only VSS. CiB's plate drops through the island column to
    Metal3 track `track` of `tracks`, which runs across the cell.

    Variants: "active"; "dummy", with every plate on VSS; "band", a dummy without
    CiA, used beside active rows where the TOP stripe runs on."""
    if variant not in VARIANTS:
        raise ValueError(f"variant must be one of {VARIANTS}, not {variant!r}")
    if not isinstance(tracks, int) or tracks < 1 or tracks > 5:
        raise ValueError(f"tracks must be 1 to 5, not {tracks!r}")
    if not isinstance(track, int) or not 0 <= track < tracks:
        raise ValueError(f"track must be 0 to {tracks - 1}, not {track!r}")
    g = geometry
    width, height = g.width, g.height
    cell = layout.create_cell(name or f"tc_pair_{variant}_t{track}of{tracks}")
    island_x = g.island
    island_y = g.island_y(tracks)
    via_x = g.island_via

    # MIMs and inner-node plate
    _mim(cell, g.mim_x, g.mim_b_y, g.unit)
    if variant != "band":
        _mim(cell, g.mim_x, g.mim_a_y, g.unit)
    if variant == "active":
        box(cell, "Metal5", g.plate_left, g.plate_bottom, g.plate_right, g.plate_top)
    else:
        box(cell, "Metal5", 0, 0, width, height)

    # VSS fence on Metal5 and plane on Metal4
    for x1, y1, x2, y2 in ((0, 0, width, g.fence), (0, height - g.fence, width, height),
                           (0, 0, g.fence, height), (width - g.fence, 0, width, height)):
        box(cell, "Metal5", x1, y1, x2, y2)
    # Vias on the left fence only, so that abutted cells never bring two rows of cuts together.
    cut_array(cell, "Via4", 0, height / 2 - 0.5, g.fence, height / 2 + 0.5, enclosure=0.03)
    plane = db.Region(db.Box(0, 0, um(width), um(height)))
    holes = db.Region()

    # CiB plate, island and drop to its track. A terminal box lies on the drawing
    # layer, so in an active cell it is the plate itself and no box is drawn under it.
    bx1, by1, bx2, by2 = g.b_plate
    if variant == "active":
        terminal(cell, "TopMetal1", "B", bx1, by1, bx2, by2)
    else:
        box(cell, "TopMetal1", bx1, by1, bx2, by2)
    plate_centre = (by1 + by2) / 2
    box(cell, "TopVia1", via_x[0], plate_centre - 0.21, via_x[1], plate_centre + 0.21)
    if variant == "active":
        box(cell, "Metal5", island_x[0], island_y[0], island_x[1], island_y[1])
        ty = g.track_y(track)
        cx = (island_x[0] + island_x[1]) / 2
        box(cell, "Metal4", cx - 0.2, ty - 0.2, cx + 0.2, ty + 0.2)
        cut_array(cell, "Via4", cx - 0.2, ty - 0.2, cx + 0.2, ty + 0.2, enclosure=0.05)
        cut_array(cell, "Via3", cx - 0.2, ty - g.track_width / 2, cx + 0.2, ty + g.track_width / 2, enclosure=0.05)
        holes.insert(db.Box(um(cx - 0.45), um(ty - 0.45), um(cx + 0.45), um(ty + 0.45)))

    # CiA plate: TOP stripe for active and band cells, a VSS plate for a dummy
    if variant == "dummy":
        ax1, ay1 = g.mim_x - g.overhang, g.mim_a_y - g.overhang
        ay2 = g.mim_a_y + g.unit + g.overhang
        box(cell, "TopMetal1", ax1, ay1, bx2, ay2)
        box(cell, "TopVia1", via_x[0], (ay1 + ay2) / 2 - 0.21, via_x[1], (ay1 + ay2) / 2 + 0.21)
    else:
        terminal(cell, "TopMetal1", "TOP", 0, g.band_bottom, width, height)

    # bit tracks on Metal3 and the VSS shield line above them
    if variant != "dummy":
        for index in range(tracks):
            ty = g.track_y(index)
            box(cell, "Metal3", 0, ty - g.track_width / 2, width, ty + g.track_width / 2)
            terminal(cell, "Metal3", f"T{index}", 0, ty - g.track_width / 2, 0.3, ty + g.track_width / 2)
    sy1, sy2 = g.shield_y
    box(cell, "Metal3", 0, sy1, width, sy2)
    for x in (0.8, width / 2, width - 0.8):
        cut_array(cell, "Via3", x - 0.3, sy1, x + 0.3, sy2, enclosure=0.05)

    # substrate tie, tied up to the plane
    tx1, ty1, tx2, ty2 = g.tie_box
    tap(cell, "ptap", tx1, ty1, tx2, ty2)
    _flat_stack(cell, (tx1 + tx2) / 2, (ty1 + ty2) / 2, "Metal4")

    # reset rails run through every cell of an active row
    if variant != "dummy":
        for y1, y2, net in ((*g.vrst_rail, "VRST"), (*g.reset_rail, "RESET")):
            box(cell, "Metal2", 0, y1, width, y2)
            terminal(cell, "Metal2", net, 0, y1, 0.3, y2)

    # reset nmos and inner-node stack
    if variant == "active":
        ox, oy = g.reset_origin
        device = layout.cell("tc_pair_reset") or mos(layout, "nmos", w=RESET_W, l=RESET_L, fingers=1,
                                                      name="tc_pair_reset")
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(um(ox), um(oy)))))
        drain = terminals(device)["D"][1].center()
        drain_x, drain_y = ox + drain.x * tech.DBU, oy + drain.y * tech.DBU
        drain_x = _flat_stack(cell, drain_x, drain_y, "Metal5")
        holes.insert(db.Box(um(drain_x - 0.45), um(drain_y - 0.45), um(drain_x + 0.45), um(drain_y + 0.45)))
        pins = terminals(device)
        for pin in ("S", "G"):
            shape = pins[pin][1]
            x1, y1, x2, y2 = (v * tech.DBU + offset for v, offset in
                              zip((shape.left, shape.bottom, shape.right, shape.top), (ox, oy, ox, oy)))
            cut_array(cell, "Via1", x1, y1, x2, y2, enclosure=0.01)

    cell.shapes(cell.layout().layer(*tech.layer("Metal4"))).insert(plane - holes)
    return cell
