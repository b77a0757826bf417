"""Thick-oxide nmos and pmos with straight fingers, drawn without the kit's PCells."""
import math

import klayout.db as db

from taucap import tech
from taucap.primitives.draw import box, cut_array, terminal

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


def mos(layout, kind="nmos", w=1.0, l=0.45, fingers=1, name=None):
    """One thick-oxide transistor of `fingers` gates in parallel, each w x l um.

    Columns alternate source and drain from the left. Sources join on a Metal1
    strap below the active area, drains on a Metal2 strap over it (Metal1 for one
    finger), and the gates on a poly bar above with a Metal1 strap. Ports S, D
    and G are labelled on their straps; the bulk is left to the tie that the
    caller places."""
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
    pitch = tech.snap(l + 2 * GATE_TO_CONTACT + CONTACT)
    columns = [tech.snap(i * pitch) for i in range(fingers + 1)]
    width = columns[-1] + column_width()

    # diffusion and contacts; a short drain strip widens to keep the Metal1 area
    box(cell, "Activ", 0, 0, width, w)
    drain_strip = max(M1_STRIP, tech.snap(math.ceil(tech.rule("M1_d") / w / 0.01 - 1e-9) * 0.01))
    for index, x in enumerate(columns):
        cut_array(cell, "Cont", x, 0, x + column_width(), w, enclosure=DIFF_END)
        centre = x + column_width() / 2
        strip = drain_strip if index % 2 else M1_STRIP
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
    box(cell, "Metal1", left, strap_top - STRAP, right, strap_top)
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

    # thick oxide and implant
    poly = db.Box(0, int(-ENDCAP * 1000), int(width * 1000), int((top + BAR) * 1000))
    extent = tech.rule("TGO_c")
    x1, y1, x2, y2 = -tech.rule("TGO_a"), poly.bottom / 1000 - extent, width + tech.rule("TGO_a"), poly.top / 1000 + extent
    box(cell, "ThickGateOx", x1, y1, x2, y2)
    if kind == "pmos":
        box(cell, "pSD", -tech.rule("pSD_c"), y1 + 0.12, width + tech.rule("pSD_c"), y2 - 0.12)
        well = tech.rule("NW_c1")
        box(cell, "NWell", min(x1, -well), min(y1, -well), max(x2, width + well), max(y2, w + well))
    return cell
