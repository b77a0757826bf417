"""The signed-off cells of the primitives configuration, each built from the library."""
import klayout.db as db

from taucap import tech
from taucap.primitives.draw import box, cut_array, export, port
from taucap.primitives.cap_array import cap_array
from taucap.primitives.dac_array import dac_array
from taucap.primitives.guard_ring import guard_ring, tap
from taucap.primitives.mos import mos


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


CELLS = {
    "tc_mos_n": tc_mos_n,
    "tc_mos_p": tc_mos_p,
    "tc_ring": tc_ring,
    "tc_ring_ntap": tc_ring_ntap,
    "tc_capunit": tc_capunit,
    "tc_ccarray": tc_ccarray,
    "tc_dac": tc_dac,
}
