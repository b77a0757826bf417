"""Common-centroid array of unit pair cells inside a guard ring, with a ring of dummies."""
import math

import klayout.db as db

from taucap import tech
from taucap.primitives.cap_unit import GEOMETRY, cap_unit
from taucap.primitives.draw import box, cut_array, port, um
from taucap.primitives.guard_ring import guard_ring
from taucap.primitives.shield_route import shield_route

SPINE = 2.0
MARGIN = 1.7
BUS = 0.6
BUS_PITCH = 1.4


def block_shape(count):
    """Columns and an even number of rows that hold count pair cells."""
    columns = max(1, math.ceil(math.sqrt(count)))
    rows = math.ceil(count / columns)
    rows += rows % 2
    return rows, columns


def placement(groups):
    """Common-centroid assignment of group indices to (row, column) of the active block.

    Cells pair up by point symmetry about the block centre, and each group takes
    whole pairs, the nearest pairs first for the smallest groups. Two groups with
    an odd count share one pair, so each of them is a single cell either side of
    the centre; a last odd group shares its pair with a band dummy. Cells that no
    group takes are returned as None (a band dummy)."""
    if not groups or any(not isinstance(n, int) or n < 1 for n in groups):
        raise ValueError(f"groups must be positive integers, not {groups!r}")
    rows, columns = block_shape(sum(groups))
    positions = [(r, c) for r in range(rows) for c in range(columns)]
    pairs, seen = [], set()
    for r, c in sorted(positions, key=lambda p: ((p[0] - (rows - 1) / 2) ** 2 + (p[1] - (columns - 1) / 2) ** 2,
                                                 math.atan2(p[0] - (rows - 1) / 2, p[1] - (columns - 1) / 2))):
        if (r, c) in seen:
            continue
        mate = (rows - 1 - r, columns - 1 - c)
        seen.update({(r, c), mate})
        pairs.append(((r, c), mate))
    odd = [index for index, n in enumerate(groups) if n % 2]
    if len(odd) % 2:
        odd.append(None)
    grid = {}
    order = sorted(range(len(groups)), key=lambda index: (groups[index], index))
    queue = list(pairs)
    for first, second in zip(odd[0::2], odd[1::2]):
        a, b = queue.pop(0)
        grid[a], grid[b] = first, second
    for index in order:
        for _ in range(groups[index] // 2):
            a, b = queue.pop(0)
            grid[a] = grid[b] = index
    for a, b in queue:
        grid.setdefault(a, None)
        grid.setdefault(b, None)
    return rows, columns, grid


def cap_array(layout, groups=(1, 1, 2, 4, 8), name=None, inner_port=False):
    """Test array of pair cells: groups of the given counts, dummies around, in a guard ring.

    TOP runs on TopMetal1 bands over the CiA plates, joins a spine left of the
    array and leaves on TopMetal2 over the ring, shielded by VSS Metal5 under
    the spine and by `shield_route` outside the ring. Each group's bottom plate leaves
    on its Metal3 tracks through gaps in the ring's Metal3 wall to a Metal4 bus,
    and the reset rails leave on Metal2 to Metal3 buses on the left. Ports: TOP,
    B0 to Bn, RESET, VRST and VSS (and N, the first active cell's inner node, when
    inner_port is set)."""
    if len(groups) > 5:
        raise ValueError(f"at most 5 groups fit the bit tracks, not {len(groups)}")
    rows, columns, grid = placement(groups)
    g = GEOMETRY
    width, height = g.width, g.height
    tracks = len(groups)
    cell = layout.create_cell(name or "tc_ccarray")

    # cells, with row r drawn CiA-up when r is odd and mirrored otherwise
    variants = {}
    first_active = None
    for r in range(rows + 2):
        for c in range(columns + 2):
            inside = 1 <= r <= rows and 1 <= c <= columns
            if r in (0, rows + 1):
                key = ("dummy", 0)
            elif inside and grid[(r - 1, c - 1)] is not None:
                key = ("active", grid[(r - 1, c - 1)])
            else:
                key = ("band", 0)
            if key not in variants:
                variants[key] = cap_unit(layout, key[0], tracks=tracks, track=key[1],
                                         name=f"{cell.name}_{key[0]}{key[1] if key[0] == 'active' else ''}")
            if r % 2:
                trans = db.Trans(db.Point(um(c * width), um(r * height)))
            else:
                trans = db.Trans(db.Trans.M0, db.Point(um(c * width), um((r + 1) * height)))
            cell.insert(db.CellInstArray(variants[key].cell_index(), trans))
            if key[0] == "active" and first_active is None:
                first_active = (r, c, trans)

    def row_y(r, local):
        return r * height + local if r % 2 else (r + 1) * height - local

    # TOP spine and its joins to the bands of row pairs (1, 2), (3, 4), ...
    spine_right = -(tech.rule("TM1_b") - g.b_plate[0])
    spine_left = spine_right - SPINE
    bands = [(row_y(r, g.band_bottom), row_y(r + 1, g.band_bottom)) for r in range(1, rows + 1, 2)]
    box(cell, "TopMetal1", spine_left, bands[0][0], spine_right, bands[-1][1])
    for y1, y2 in bands:
        box(cell, "TopMetal1", spine_right - 0.1, y1, 0, y2)

    # guard ring with gaps for the rails (left, Metal2) and tracks (right, Metal3)
    ring_left = spine_left - tech.rule("TM1_b")
    ring_right = (columns + 2) * width + MARGIN
    ring_bottom, ring_top = -MARGIN, (rows + 2) * height + MARGIN
    gap = 0.45
    rails = [(row_y(r, (y1 + y2) / 2)) for r in range(1, rows + 1) for y1, y2 in (g.vrst_rail, g.reset_rail)]
    track_rows = [(r, index, row_y(r, g.track_y(index))) for r in range(1, rows + 1) for index in range(tracks)]
    wall = tech.rule("TM1_a")
    gaps = {
        "Metal2": [(-wall - 0.5, y - ring_bottom - gap, 0.5, y - ring_bottom + gap) for y in rails],
        "Metal3": [(ring_right - ring_left - 0.5, y - ring_bottom - gap, ring_right - ring_left + wall + 0.5,
                    y - ring_bottom + gap) for _, _, y in track_rows],
    }
    ring = guard_ring(layout, ring_right - ring_left, ring_top - ring_bottom, "ptap", "TopMetal1", gaps=gaps,
                      wall_width=wall, name=f"{cell.name}_ring")
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Point(um(ring_left), um(ring_bottom)))))
    port(cell, "Metal1", "VSS", ring_left + 2.0, ring_bottom - wall + 0.3, ring_left + 3.0, ring_bottom - 0.3)

    # VSS Metal5 under the TOP spine, joined to the ring's wall and the dummy column
    box(cell, "Metal5", ring_left - 0.5, ring_bottom, 0, ring_top)

    # Metal4 plane joined to the ring's wall above and below the array
    for y1, y2 in ((ring_bottom, 0.0), ((rows + 2) * height, ring_top)):
        for x in (width, (columns + 1) * width):
            box(cell, "Metal4", x - 1.0, y1, x + 1.0, y2)

    # bit tracks out to their Metal4 buses
    bus_x0 = ring_right + wall + 1.0
    track_end = bus_x0 + tracks * BUS_PITCH
    bus_span = (min(y for _, _, y in track_rows) - 0.5, max(y for _, _, y in track_rows) + 0.5)
    for _, index, y in track_rows:
        box(cell, "Metal3", (columns + 2) * width, y - g.track_width / 2, track_end, y + g.track_width / 2)
        x = bus_x0 + index * BUS_PITCH
        cut_array(cell, "Via3", x, y - g.track_width / 2, x + BUS, y + g.track_width / 2, enclosure=0.05)
    for index in range(tracks):
        x = bus_x0 + index * BUS_PITCH
        box(cell, "Metal4", x, bus_span[0], x + BUS, bus_span[1])
        port(cell, "Metal4", f"B{index}", x, bus_span[1] - 1.0, x + BUS, bus_span[1])

    # reset rails out to their Metal3 buses
    bus_right = ring_left - wall - 1.0
    rail_span = (min(rails) - 0.5, max(rails) + 0.5)
    for number, net in enumerate(("VRST", "RESET")):
        x = bus_right - (number + 1) * BUS_PITCH
        box(cell, "Metal3", x, rail_span[0], x + BUS, rail_span[1])
        port(cell, "Metal3", net, x, rail_span[0], x + BUS, rail_span[0] + 1.0)
        for r in range(1, rows + 1):
            rail = g.vrst_rail if net == "VRST" else g.reset_rail
            y = row_y(r, (rail[0] + rail[1]) / 2)
            cut_array(cell, "Via2", x, y - 0.15, x + BUS, y + 0.15, enclosure=0.05)
    for r in range(1, rows + 1):
        for rail in (g.vrst_rail, g.reset_rail):
            y = row_y(r, (rail[0] + rail[1]) / 2)
            box(cell, "Metal2", bus_right - 3 * BUS_PITCH, y - 0.15, 0, y + 0.15)

    # TOP leaves on TopMetal2 to the left, over the ring
    centre = (bands[0][0] + bands[0][1]) / 2
    via_x = (spine_left + spine_right) / 2
    box(cell, "TopVia2", via_x - 0.45, centre - 0.45, via_x + 0.45, centre + 0.45)
    top_end = bus_right - 3 * BUS_PITCH
    box(cell, "TopMetal2", ring_left - wall, centre - 1.0, via_x + 1.0, centre + 1.0)
    shield_route(cell, "TopMetal2", top_end, centre, ring_left - wall, centre, 2.0)
    port(cell, "TopMetal2", "TOP", top_end, centre - 1.0, top_end + 2.0, centre + 1.0)

    if inner_port:
        _, _, trans = first_active
        x1, y1 = g.mim_x + 0.1, g.plate_bottom + 0.1
        shape = db.Box(um(x1), um(y1), um(x1 + 0.5), um(y1 + 0.5)).transformed(trans)
        port(cell, "Metal5", "N", *(v * tech.DBU for v in (shape.left, shape.bottom, shape.right, shape.top)))
    return cell
