"""Thick-oxide nmos and pmos with straight fingers, drawn without the kit's PCells."""
import math

import klayout.db as db

from taucap import tech
from taucap.primitives.draw import box, cut_array, cut_count, layer_index, terminal, terminals, um
from taucap.primitives.guard_ring import ring_sides

KINDS = {"nmos": tech.NMOS_HV, "pmos": tech.PMOS_HV}

CONTACT = 0.16
DIFF_END = 0.07                  # Cnt_c, Activ around a contact
GATE_TO_CONTACT = 0.11           # Cnt_f
ENDCAP = 0.18                    # Gat_c
M1_STRIP = 0.21                  # wide enough for a Via1 with its end enclosure
BAR = 0.30                       # gate bar, one contact with its poly enclosure
STRAP = 0.30


def column_width():
    return tech.snap(CONTACT + 2 * DIFF_END)


def mos(layout, kind="nmos", w=1.0, l=0.45, fingers=1, name=None, isolated=False):
    """One thick-oxide transistor of `fingers` gates in parallel, each w x l um.

    Columns alternate source and drain from the left. Sources join on a Metal1
    strap below the active area, drains on a Metal2 strap over it (Metal1 for one
    finger), and the gates on a poly bar above with a Metal1 strap. Ports S, D
    and G are labelled on their straps; the bulk is left to the tie that the
    caller places. With isolated=True an nmos sits in its own p-well over nBuLay,
    inside an NWell ring, and the cell adds the terminals B (the well's tie) and
    NW (the ring's tap)."""
    if isolated:
        if kind != "nmos":
            raise ValueError(f"only an nmos can sit in an isolated p-well, not a {kind}")
        name = name or f"tc_nmos_iso_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
        return isolated_well(layout, mos(layout, kind, w, l, fingers, name=f"{name}_core"), name)
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {sorted(KINDS)}, not {kind!r}")
    minimum_l = tech.rule("Gat_a3" if kind == "nmos" else "Gat_a4")
    if not l >= minimum_l:
        raise ValueError(f"{kind} gate length {l} um is below the {minimum_l} um minimum")
    if not w >= column_width():
        raise ValueError(f"finger width {w} um is below {column_width():.2f} um, one contact")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive integer, not {fingers!r}")
    for value in (w, l):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {tech.rule('grid')} um grid")

    cell = layout.create_cell(name or f"tc_{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"))
    pitch = _pitch(l)
    columns = [tech.snap(i * pitch) for i in range(fingers + 1)]
    width = columns[-1] + column_width()

    # diffusion and contacts; a short drain strip widens to keep the Metal1 area
    box(cell, "Activ", 0, 0, width, w)
    drain_strip = max(M1_STRIP, tech.snap(math.ceil(tech.rule("M1_d") / w / 0.01 - 1e-9) * 0.01))
    for index, x in enumerate(columns):
        cut_array(cell, "Cont", x, 0, x + column_width(), w, enclosure=DIFF_END)
        centre = x + column_width() / 2
        strip = drain_strip if index % 2 else M1_STRIP
        if not (index == 1 and len(columns[1::2]) == 1):
            box(cell, "Metal1", centre - strip / 2, 0, centre + strip / 2, w)

    # gates and gate bar
    top = w + ENDCAP
    for i in range(fingers):
        x = columns[i] + DIFF_END + CONTACT + GATE_TO_CONTACT
        box(cell, "GatPoly", x, -ENDCAP, x + l, top)
    gate_left = columns[0] + DIFF_END + CONTACT + GATE_TO_CONTACT
    gate_right = columns[-1] + DIFF_END - GATE_TO_CONTACT
    box(cell, "GatPoly", gate_left, top, max(gate_right, gate_left + BAR), top + BAR)
    cut_array(cell, "Cont", gate_left, top, max(gate_right, gate_left + BAR), top + BAR, enclosure=DIFF_END)
    box(cell, "Metal1", gate_left - 0.05, top + DIFF_END - 0.05, max(gate_right, gate_left + BAR) + 0.05, top + BAR - DIFF_END + 0.05)
    terminal(cell, "Metal1", "G", gate_left, top + DIFF_END - 0.05, max(gate_right, gate_left + BAR), top + BAR - DIFF_END + 0.05)

    # source strap
    strap_top = -0.20
    sources = columns[0::2]
    for x in sources:
        centre = x + column_width() / 2
        box(cell, "Metal1", centre - M1_STRIP / 2, strap_top, centre + M1_STRIP / 2, 0)
    left = columns[0] + column_width() / 2 - M1_STRIP / 2
    right = sources[-1] + column_width() / 2 + M1_STRIP / 2
    terminal(cell, "Metal1", "S", left, strap_top - STRAP, right, strap_top)

    # drain strap
    drains = columns[1::2]
    if len(drains) == 1:
        centre = drains[0] + column_width() / 2
        terminal(cell, "Metal1", "D", centre - drain_strip / 2, 0, centre + drain_strip / 2, w)
    else:
        y = w / 2
        for x in drains:
            centre = x + column_width() / 2
            cut_array(cell, "Via1", centre - M1_STRIP / 2, y - 0.145, centre + M1_STRIP / 2, y + 0.145, enclosure=0.01)
        left = drains[0] + column_width() / 2 - 0.145
        right = drains[-1] + column_width() / 2 + 0.145
        box(cell, "Metal2", left, y - 0.145, right, y + 0.145)
        terminal(cell, "Metal2", "D", left, y - 0.145, right, y + 0.145)

    _oxide(cell, kind, width, w, -ENDCAP, top + BAR)
    return cell


def _oxide(cell, kind, width, w, poly_bottom, poly_top):
    """Thick oxide over the gates and, for a pmos, its implant and NWell."""
    extent = tech.rule("TGO_c")
    x1, y1, x2, y2 = -tech.rule("TGO_a"), poly_bottom - extent, width + tech.rule("TGO_a"), poly_top + extent
    box(cell, "ThickGateOx", x1, y1, x2, y2)
    if kind == "pmos":
        box(cell, "pSD", -tech.rule("pSD_c"), y1 + 0.12, width + tech.rule("pSD_c"), y2 - 0.12)
        well = tech.rule("NW_c1")
        box(cell, "NWell", min(x1, -well), min(y1, -well), max(x2, width + well), max(y2, w + well))


# isolated p-well

TIE_WIDTH = 0.6
TIE_GAP = 0.8                    # tie to device active, as beside tc_mos_n
WELL_GAP = 0.8                   # NWell to any active in the well, above NW.d1 and NW.f1
RING_TAP = 0.6
RING_WELL = 0.4                  # NWell beyond the ring's tap, above NW.e
BURIED_INSIDE = 0.3              # nBuLay edge inside the ring's outer NWell edge


def isolated_well(layout, device, name):
    """An nmos cell placed in its own p-well: a p+ tie (B) on its left, an NWell ring
    with an n+ tap (NW) around both, and nBuLay under all of it."""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    pins = dict(terminals(device))
    active = device.bbox_per_layer(layer_index(device, "Activ"))
    x1, y1, x2, y2 = (v * tech.DBU for v in (active.left, active.bottom, active.right, active.top))

    # well tie, its Metal1 the terminal B
    tie = (x1 - TIE_GAP - TIE_WIDTH, y1, x1 - TIE_GAP, max(y2, y1 + 1.0))
    box(cell, "Activ", *tie)
    cut_array(cell, "Cont", *tie, enclosure=DIFF_END)
    terminal(cell, "Metal1", "B", *tie)
    edge = tech.rule("pSD_c1")
    box(cell, "pSD", tie[0] - edge, tie[1] - edge, tie[2] + edge, tie[3] + edge)

    # NWell ring with its tap
    inner = db.Box(um(tie[0] - WELL_GAP), um(min(y1, tie[1]) - WELL_GAP), um(x2 + WELL_GAP), um(max(y2, tie[3]) + WELL_GAP))
    drawn = device.bbox()
    inner = inner + db.Box(drawn.left - um(0.2), drawn.bottom - um(0.2), drawn.right + um(0.2), drawn.top + um(0.2))
    tap_inner = inner.enlarged(um(RING_WELL), um(RING_WELL))
    tap_outer = tap_inner.enlarged(um(RING_TAP), um(RING_TAP))
    well_outer = tap_outer.enlarged(um(RING_WELL), um(RING_WELL))
    tap_ring = db.Region(tap_outer) - db.Region(tap_inner)
    cell.shapes(layer_index(cell, "Activ")).insert(tap_ring)
    cell.shapes(layer_index(cell, "NWell")).insert(db.Region(well_outer) - db.Region(inner))
    buried = well_outer.enlarged(-um(BURIED_INSIDE), -um(BURIED_INSIDE))
    cell.shapes(layer_index(cell, "nBuLay")).insert(buried)
    for side in ring_sides(tap_outer, tap_inner, um(tech.rule("Cnt_b"))):
        sx1, sy1, sx2, sy2 = (v * tech.DBU for v in (side.left, side.bottom, side.right, side.top))
        cut_array(cell, "Cont", sx1, sy1, sx2, sy2, enclosure=DIFF_END)
    bottom = db.Box(tap_outer.left, tap_outer.bottom, tap_outer.right, tap_inner.bottom)
    cell.shapes(layer_index(cell, "Metal1")).insert(tap_ring - db.Region(bottom))
    cell.shapes(layer_index(cell, "Metal1")).insert(bottom, layout.properties_id({"terminal": "NW"}))

    for pin, (metal, shape) in pins.items():
        cell.shapes(layer_index(cell, metal)).insert(shape, layout.properties_id({"terminal": pin}))
    return cell


# rows of fingers with their own nets

HEAD = 0.14                      # Cnt_e, gate contact to active
ROW_STRAP = 1.15                 # Metal2 straps of sources and drains, three Via1 high
GATE_STRAP = 0.5
STRAP_SPACE = 0.3


def _pitch(l):
    return tech.snap(l + 2 * GATE_TO_CONTACT + CONTACT)


def mos_row(layout, kind, w, l, columns, gates, name, strap=ROW_STRAP, outermost=None):
    """Fingers of one kind side by side on one active strip, with a net for every
    column and a gate net for every finger, so that devices can share diffusion.

    columns holds len(gates) + 1 net names from the left. Every column's Metal1
    strip runs down to a Metal2 strap of its net below the row, and every gate's
    contact head runs up on Metal1 to a Metal2 strap of its net above the row.
    Each strap is a terminal named after its net, nearest the row in the order
    of first appearance, except that the gate net outermost gets the strap
    farthest from the row, so that it can leave the row on Metal2."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {sorted(KINDS)}, not {kind!r}")
    minimum_l = tech.rule("Gat_a3" if kind == "nmos" else "Gat_a4")
    if not l >= minimum_l:
        raise ValueError(f"{kind} gate length {l} um is below the {minimum_l} um minimum")
    if not w >= 2 * M1_STRIP:
        raise ValueError(f"finger width {w} um is below {2 * M1_STRIP:.2f} um")
    if not gates or len(columns) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} columns, not {len(columns)}")
    for value in (w, l):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {tech.rule('grid')} um grid")

    cell = layout.create_cell(name)
    pitch = _pitch(l)
    xs = [tech.snap(i * pitch) for i in range(len(columns))]
    width = xs[-1] + column_width()
    box(cell, "Activ", 0, 0, width, w)

    nets = list(dict.fromkeys(columns))
    gate_nets = list(dict.fromkeys(gates))
    if outermost is not None:
        gate_nets = [net for net in gate_nets if net != outermost] + [outermost]
    via = tech.via_rules("Via1")[0]
    straps = {}
    y = -ENDCAP - STRAP_SPACE
    for net in nets:
        straps[net] = (y - strap, y)
        y -= strap + STRAP_SPACE
    head = w + HEAD
    y = head + CONTACT + 0.05 + STRAP_SPACE
    gate_straps = {}
    for net in gate_nets:
        gate_straps[net] = (y, y + GATE_STRAP)
        y += GATE_STRAP + STRAP_SPACE

    # columns down to their straps; below the active each strip widens as far as
    # the space beside a wide line (M1_e) lets it, since the contacts and vias are
    # most of a matched pair's wiring. Two Via1 columns fit from a pitch of 0.84 um
    # (gates of 0.46 um), one at the 0.45 um minimum.
    grid = tech.rule("grid")
    half = round(math.floor((pitch - tech.rule("M1_e")) / (2 * grid) + 1e-9) * grid, 6)
    for x, net in zip(xs, columns):
        cut_array(cell, "Cont", x, 0, x + column_width(), w, enclosure=DIFF_END)
        centre = x + column_width() / 2
        bottom, top = straps[net]
        box(cell, "Metal1", centre - M1_STRIP / 2, 0, centre + M1_STRIP / 2, w)
        box(cell, "Metal1", centre - half, bottom, centre + half, 0)
        cut, space = tech.via_rules("Via1")[:2]
        if half >= cut + space / 2 + 0.01:
            _via_column(cell, centre - (cut + space) / 2, bottom, top)
            _via_column(cell, centre + (cut + space) / 2, bottom, top)
        else:
            _via_column(cell, centre, bottom, top)

    # gates up to theirs
    for x, net in zip(xs, gates):
        left = x + DIFF_END + CONTACT + GATE_TO_CONTACT
        centre = left + l / 2
        box(cell, "GatPoly", left, -ENDCAP, left + l, head + CONTACT + DIFF_END)
        box(cell, "Cont", centre - CONTACT / 2, head, centre + CONTACT / 2, head + CONTACT)
        bottom, top = gate_straps[net]
        pad = CONTACT / 2 + 0.05
        box(cell, "Metal1", centre - pad, head, centre + pad, top)
        _via_column(cell, centre, bottom, top)

    # straps, each drawn once as its terminal
    for net, (bottom, top) in straps.items():
        used = [x + column_width() / 2 for x, name_ in zip(xs, columns) if name_ == net]
        terminal(cell, "Metal2", net, min(used) - half - 0.05, bottom, max(used) + half + 0.05, top)
    for net, (bottom, top) in gate_straps.items():
        used = [x + DIFF_END + CONTACT + GATE_TO_CONTACT + l / 2 for x, name_ in zip(xs, gates) if name_ == net]
        terminal(cell, "Metal2", net, min(used) - via / 2 - 0.05, bottom, max(used) + via / 2 + 0.05, top)

    _oxide(cell, kind, width, w, -ENDCAP, head + CONTACT + DIFF_END)
    return cell


def _via_column(cell, centre, bottom, top):
    """Via1 cuts in a column on a strip's centre line, 0.05 um inside both ends."""
    width, space, _, _ = tech.via_rules("Via1")
    count = cut_count(top - bottom, width, space, 0.05)
    if count == 0:
        raise ValueError(f"no Via1 fits between {bottom:.3f} and {top:.3f} um")
    start = tech.snap((bottom + top) / 2 - (count * (width + space) - space) / 2)
    for index in range(count):
        y = start + index * (width + space)
        box(cell, "Via1", tech.snap(centre - width / 2), y, tech.snap(centre + width / 2), y + width)
