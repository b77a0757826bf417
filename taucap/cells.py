"""The signed-off cells of both configurations, each built from the library."""
import klayout.db as db

from taucap import sizing, tech
from taucap.primitives.draw import box, cut_array, export, port, terminals
from taucap.primitives.cap_array import cap_array
from taucap.primitives.dac_array import dac_array
from taucap.primitives.guard_ring import guard_ring, tap
from taucap.primitives.mos import mos
from taucap.primitives.switch_pair import DUMMY_GATE, switch_pair


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def _place(top, child, x=0.0, y=0.0):
    trans = db.Trans(db.Point(round(x / tech.DBU), round(y / tech.DBU)))
    top.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def tc_mos_n(layout):
    """Two-finger hv nmos with a substrate tie beside it."""
    top = layout.create_cell("tc_mos_n")
    device = mos(layout, "nmos", w=1.0, l=0.45, fingers=2, name="tc_mos_n_device")
    export(top, device, _place(top, device), {"S": "S", "D": "D", "G": "G"})
    tap(top, "ptap", -1.4, 0.0, -0.8, 1.0)
    port(top, "Metal1", "VSS", -1.4, 0.0, -0.8, 1.0)
    return top


def tc_mos_p(layout):
    """Two-finger hv pmos with an n-well tie beside it."""
    top = layout.create_cell("tc_mos_p")
    device = mos(layout, "pmos", w=1.0, l=0.40, fingers=2, name="tc_mos_p_device")
    export(top, device, _place(top, device), {"S": "S", "D": "D", "G": "G"})
    tap(top, "ntap", -1.8, 0.0, -1.2, 1.0)
    box(top, "NWell", -2.5, -1.2, 0.5, 2.6)
    port(top, "Metal1", "VB", -1.8, 0.0, -1.2, 1.0)
    return top


def _ringed_device(layout, name, kind, l, wall_top, net):
    """A guard ring of the device's tap kind around one thick-oxide transistor."""
    top = layout.create_cell(name)
    gate_y = 2.5 + 1.0 + 0.18 + 0.15
    tap_kind = "ptap" if kind == "nmos" else "ntap"
    ring = guard_ring(layout, 8.0, 6.0, kind=tap_kind, wall_top=wall_top, net=net,
                      gaps={"Metal2": [(-3, gate_y - 0.6, 0, gate_y + 0.6)]}, name=f"{name}_wall")
    export(top, ring, _place(top, ring), {net: net})
    device = mos(layout, kind, w=1.0, l=l, fingers=1, name=f"{name}_device")
    trans = _place(top, device, 3.0, 2.5)
    export(top, device, trans, {"S": "S", "D": "D"})

    # the gate leaves the ring on Metal2 through the wall's gap
    box(top, "Metal2", -2.6, gate_y - 0.15, 3.8, gate_y + 0.15)
    cut_array(top, "Via1", 3.36, gate_y - 0.15, 3.75, gate_y + 0.15, enclosure=0.01)
    port(top, "Metal2", "G", -2.6, gate_y - 0.15, -2.2, gate_y + 0.15)
    return top


def tc_ring(layout):
    """The array's guard ring, wall up to TopMetal1, around one hv nmos."""
    return _ringed_device(layout, "tc_ring", "nmos", 0.45, "TopMetal1", "VSS")


def tc_ring_ntap(layout):
    """An ntap ring in NWell, wall up to Metal3, around one hv pmos."""
    return _ringed_device(layout, "tc_ring_ntap", "pmos", 0.40, "Metal3", "VB")


def tc_capunit(layout):
    """One active pair cell among dummies, its inner node labelled for the bench."""
    return cap_array(layout, groups=(1,), name="tc_capunit", inner_port=True)


def tc_ccarray(layout):
    """Common-centroid test array of groups of 1, 1, 2, 4 and 8 pair cells."""
    return cap_array(layout, groups=(1, 1, 2, 4, 8), name="tc_ccarray")


def tc_dac(layout):
    """The full capacitor array of the front end, B0 to B10."""
    return dac_array(layout, name="tc_dac")


def tc_mos_iso(layout):
    """Two-finger hv nmos in an isolated p-well, its bulk B and the well ring NW apart from VSS."""
    top = layout.create_cell("tc_mos_iso")
    device = mos(layout, "nmos", w=1.0, l=0.45, fingers=2, name="tc_mos_iso_device", isolated=True)
    trans = _place(top, device)
    export(top, device, trans, {"S": "S", "D": "D", "G": "G", "B": "B", "NW": "NW"})
    outer = device.bbox()
    x = outer.left * tech.DBU - 1.5
    tap(top, "ptap", x - 0.6, 0.0, x, 1.0)
    port(top, "Metal1", "VSS", x - 0.6, 0.0, x, 1.0)
    return top


SWITCH_MARGIN = 1.0


def _ringed_row(layout, name, row, ports):
    """A finger row in a ptap guard ring with its Metal1 wall, the end dummies' gate
    strap taken up to the wall's top side on Metal2."""
    top = layout.create_cell(name)
    bounds = row.bbox()
    width = bounds.width() * tech.DBU + 2 * SWITCH_MARGIN
    height = bounds.height() * tech.DBU + 2 * SWITCH_MARGIN + 1.0
    ring = guard_ring(layout, width, height, kind="ptap", wall_top="Metal1", name=f"{name}_ring")
    export(top, ring, _place(top, ring), {"VSS": "VSS"})
    trans = _place(top, row, SWITCH_MARGIN - bounds.left * tech.DBU, SWITCH_MARGIN - bounds.bottom * tech.DBU)
    export(top, row, trans, ports)

    # dummy gates to the wall
    _, strap = terminals(row)[DUMMY_GATE]
    strap = strap.transformed(trans)
    x1, x2 = strap.left * tech.DBU, strap.right * tech.DBU
    wall = guard_ring_width(ring)
    box(top, "Metal2", x1, strap.top * tech.DBU, x2, height + wall - 0.1)
    cut_array(top, "Via1", x1, height + 0.1, x2, height + wall - 0.1)
    return top


def guard_ring_width(ring):
    """Width of a guard ring's wall, from its cell's outline and its inner box at the origin."""
    return -ring.bbox().left * tech.DBU


SWPAIR_W = 8.0
# Gates of 0.9 um, twice the minimum, on twice the fingers halve the Monte Carlo
# spread at the same Ron.
SWPAIR_L = 0.9
SWPAIR_PATTERN = "".join(2 * unit for unit in "ABBABAAB" * 2)


def tc_swpair(layout):
    """Matched hv nmos pair with common source and gate, in its guard ring.

    The fingers go in two-finger units ABBABAAB twice, so both devices share
    their centroid, have eight drain columns each and one end of the row each."""
    row = switch_pair(layout, "nmos", SWPAIR_W, SWPAIR_L, SWPAIR_PATTERN,
                      {"A": ("S", "DA"), "B": ("S", "DB")}, {"A": "G", "B": "G"}, name="tc_swpair_row")
    return _ringed_row(layout, "tc_swpair", row, {"DA": "DA", "DB": "DB", "S": "S", "G": "G"})


def tc_topswitch(layout):
    """Top plate switch from TOP to VCM and its half-size dummy on TOP, as one
    interdigitated row (A B A twice) in its guard ring."""
    finger = round(sizing.topswitch_finger_width() * 1e6, 3)
    pattern = "ABA" * (sizing.TOPSW_FINGERS // 2)
    row = switch_pair(layout, "nmos", finger, round(sizing.TOPSW_LENGTH * 1e6, 3), pattern,
                      {"A": ("VCM", "TOP"), "B": ("TOP", "TOP")}, {"A": "TOPSW", "B": "TOPSWB"},
                      name="tc_topswitch_row")
    return _ringed_row(layout, "tc_topswitch", row, {"TOP": "TOP", "VCM": "VCM", "TOPSW": "TOPSW", "TOPSWB": "TOPSWB"})


CELLS = {
    "tc_mos_n": tc_mos_n,
    "tc_mos_p": tc_mos_p,
    "tc_ring": tc_ring,
    "tc_ring_ntap": tc_ring_ntap,
    "tc_capunit": tc_capunit,
    "tc_ccarray": tc_ccarray,
    "tc_dac": tc_dac,
    "tc_mos_iso": tc_mos_iso,
    "tc_swpair": tc_swpair,
    "tc_topswitch": tc_topswitch,
}
