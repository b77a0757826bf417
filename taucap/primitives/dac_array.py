"""Full binary array of pair cells with its channel, dummies, guard ring and shielded routing."""
import klayout.db as db

from taucap import tech
from taucap.primitives.dac_pair import HEIGHT, SHIELDS, STRIPE, TRACK_END, TRACK_WIDTH, TRACK_Y, WIDTH, dac_pair
from taucap.primitives.dac_placement import half_row_runs, placement
from taucap.primitives.draw import box, cut_array, port
from taucap.primitives.guard_ring import guard_ring
from taucap.primitives.shield_route import shield_route
from taucap.primitives.cap_unit import GEOMETRY

G = GEOMETRY
W, H = WIDTH, HEIGHT
WALL = tech.rule("TM1_a")
MARGIN = 1.7             # ring inside to the nearest cell edge, over TM1_b
SPINE = 2.0              # TOP spine on TopMetal1, wide enough for a TopVia2
B10_LANE = (0.96, 1.36)  # lower half, from the channel's left edge; mirrored above
SIDE_WIRE = (1.61, 1.91)
FLOOR = (0.66, 2.21)
RAIL_END = 0.45          # rail stub into the channel, with its Via1 to the Metal1 crossing
LANE0 = 2.46             # first bit lane, Metal2
LANE_PITCH = 0.6
LANE_WIDTH = 0.3
JOG = 6.5                # jog height above the bottom of row q - 1
OUT_PITCH = 1.2          # lanes and buses outside the ring
OUT_WIDTH = 0.6


def channel_lanes(grid):
    """Bits with a run into the channel: (lower half, upper half), B10 left out."""
    side = int(round(len(grid) ** 0.5))
    top = max(grid.values())
    lower = sorted({bit for row, _, _, bit, out in half_row_runs(grid) if out == "channel" and bit != top and row < side // 2})
    upper = sorted({bit for row, _, _, bit, out in half_row_runs(grid) if out == "channel" and bit != top and row >= side // 2})
    return lower, upper


def channel_width(grid):
    lower, upper = channel_lanes(grid)
    lanes = max(len(lower), len(upper), 1)
    # the VSS TopMetal1 block between the CiB plates needs 1.64 um after TM1_b to both
    block = tech.rule("TM1_a") + (tech.rule("TM1_b") - (W - G.b_plate[2])) + (tech.rule("TM1_b") - G.b_plate[0])
    return tech.snap(max(block, LANE0 + lanes * LANE_PITCH - (LANE_PITCH - LANE_WIDTH) + RAIL_END + 0.21))


CHANNEL_FOR = channel_width


def _via(cell, via, x1, y1, x2, y2, enclosure=0.05):
    cut_array(cell, via, x1, y1, x2, y2, enclosure=enclosure)


def dac_array(layout, table=None, name="tc_dac"):
    """Draw the array of the placement made from a lower-right table (the 10-bit one by default).

    Ports: TOP (TopMetal2), B0 to Bn (Metal4; the top bit on Metal3), RESET and
    VRST (Metal4), VSS (Metal1 on the ring)."""
    grid = placement(table) if table is not None else placement()
    side = int(round(len(grid) ** 0.5))
    q = side // 2
    top_bit = max(grid.values())
    cw = channel_width(grid)
    cell = layout.create_cell(name)

    def col_x(column):
        return (column + 1) * W + (cw if column >= q else 0.0)

    def row_y(row):
        return (row + 1) * H

    cx = col_x(q - 1) + W                      # channel's left edge
    ring_x0 = tech.snap(-(tech.rule("TM1_b") - G.b_plate[0]) - SPINE - tech.rule("TM1_b"))
    ring_x1 = col_x(side) + W + MARGIN
    ring_y0 = -MARGIN
    ring_y1 = row_y(side) + H + MARGIN

    # cells
    variants = {}
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            if row == -1:
                variant = "base"
            elif row == side:
                variant = "cap"
            elif column in (-1, side):
                variant = "edge"
            else:
                variant = "active"
            if variant not in variants:
                variants[variant] = dac_pair(layout, variant, name=f"{name}_{variant}")
            cell.insert(db.CellInstArray(variants[variant].cell_index(),
                                         db.Trans(db.Point(round(col_x(column) / tech.DBU), round(row_y(row) / tech.DBU)))))

    track = (TRACK_Y - TRACK_WIDTH / 2, TRACK_Y + TRACK_WIDTH / 2)
    runs = half_row_runs(grid)
    lower, upper = channel_lanes(grid)

    def lane_x(bit, row):
        """Left edge of a bit's Metal2 lane in the channel, in array coordinates."""
        if row < q:
            return cx + LANE0 + lower.index(bit) * LANE_PITCH
        return cx + cw - LANE0 - LANE_WIDTH - upper.index(bit) * LANE_PITCH

    lane_rows = {}
    left_exits, right_exits = [], []
    for row, first, last, bit, out in runs:
        y = row_y(row)
        # join the tracks of the run's cells
        for column in range(first, last):
            edge = col_x(column) + W
            box(cell, "Metal3", edge - TRACK_END - 0.05, y + track[0], edge + TRACK_END + 0.05, y + track[1])
        if out == "channel":
            if bit == top_bit:
                if row < q:
                    box(cell, "Metal3", cx - TRACK_END - 0.05, y + track[0], cx + B10_LANE[1], y + track[1])
                    for y1, y2 in SHIELDS:
                        box(cell, "Metal3", cx, y + y1, cx + B10_LANE[0] - 0.25, y + y2)
                else:
                    box(cell, "Metal3", cx + cw - B10_LANE[1], y + track[0], cx + cw + TRACK_END + 0.05, y + track[1])
                    for y1, y2 in SHIELDS:
                        box(cell, "Metal3", cx + cw - B10_LANE[0] + 0.25, y + y1, cx + cw, y + y2)
            else:
                x = lane_x(bit, row)
                if row < q:
                    box(cell, "Metal3", x, y + track[0], cx + cw + TRACK_END + 0.05, y + track[1])
                else:
                    box(cell, "Metal3", cx - TRACK_END - 0.05, y + track[0], x + LANE_WIDTH, y + track[1])
                _via(cell, "Via2", x, y + track[0], x + LANE_WIDTH, y + track[1])
                lane_rows.setdefault((bit, row < q), []).append(y + TRACK_Y)
        elif out == "left":
            left_exits.append((bit, y + TRACK_Y, col_x(0) + TRACK_END + 0.05))
        else:
            right_exits.append((bit, y + TRACK_Y, col_x(side - 1) + W - TRACK_END - 0.05))

    # channel, row by row: VSS Metal5 and Metal4, TOP stripe, VSS TopMetal1 blocks, rail crossings
    block = (tech.rule("TM1_b") - (W - G.b_plate[2]), cw - (tech.rule("TM1_b") - G.b_plate[0]))
    via_x = ((block[0] + block[1]) / 2 - 0.21, (block[0] + block[1]) / 2 + 0.21)
    a_plate = (G.mim_a_y - G.overhang, G.mim_a_y + G.unit + G.overhang)
    for row in range(-1, side + 1):
        y = row_y(row)
        box(cell, "Metal5", cx, y, cx + cw, y + H)
        box(cell, "Metal4", cx, y, cx + cw, y + H)
        _via(cell, "Via4", cx + cw / 2 - 0.5, y + H / 2 - 0.5, cx + cw / 2 + 0.5, y + H / 2 + 0.5)
        levels = [(G.b_plate[1], G.b_plate[3])]
        if row == side:
            levels.append(a_plate)
        else:
            box(cell, "TopMetal1", cx, y + STRIPE[0], cx + cw, y + STRIPE[1])
        for y1, y2 in levels:
            box(cell, "TopMetal1", cx + block[0], y + y1, cx + block[1], y + y2)
            box(cell, "TopVia1", cx + via_x[0], y + (y1 + y2) / 2 - 0.21, cx + via_x[1], y + (y1 + y2) / 2 + 0.21)
        if 0 <= row < side:
            for y1, y2 in (G.vrst_rail, G.reset_rail):
                box(cell, "Metal1", cx + 0.05, y + y1, cx + cw - 0.05, y + y2)
                for x1 in (cx, cx + cw - RAIL_END):
                    box(cell, "Metal2", x1, y + y1, x1 + RAIL_END, y + y2)
                    _via(cell, "Via1", x1, y + y1, x1 + RAIL_END, y + y2)

    # B10 in the channel: lanes, side wires, floors and the jog
    jog = row_y(q - 1) + JOG
    upper_end = row_y(side - 1) + TRACK_Y + 0.5
    lx1, lx2 = cx + B10_LANE[0], cx + B10_LANE[1]
    ux1, ux2 = cx + cw - B10_LANE[1], cx + cw - B10_LANE[0]
    box(cell, "Metal3", lx1, ring_y0 - WALL - 0.01, lx2, jog + 0.2)
    box(cell, "Metal3", ux1, jog - 0.2, ux2, upper_end)
    box(cell, "Metal3", lx1, jog - 0.2, ux2, jog + 0.2)
    low_side = (cx + SIDE_WIRE[0], cx + SIDE_WIRE[1])
    up_side = (cx + cw - SIDE_WIRE[1], cx + cw - SIDE_WIRE[0])
    box(cell, "Metal3", low_side[0], ring_y0, low_side[1], jog - 0.45)
    box(cell, "Metal3", up_side[0], jog + 0.45, up_side[1], upper_end + 0.5)
    box(cell, "Metal3", low_side[0], jog - 0.75, cx + cw - FLOOR[0], jog - 0.45)
    box(cell, "Metal3", cx + FLOOR[0], jog + 0.45, up_side[1], jog + 0.75)
    box(cell, "Metal2", cx + FLOOR[0], ring_y0, cx + FLOOR[1], jog + 0.6)
    box(cell, "Metal2", cx + FLOOR[0], jog - 0.6, cx + cw - FLOOR[0], jog + 0.6)
    box(cell, "Metal2", cx + cw - FLOOR[1], jog - 0.6, cx + cw - FLOOR[0], upper_end + 0.5)
    for row in range(-1, side):
        y = row_y(row)
        for x1, x2, inside in ((*low_side, row < q), (*up_side, q <= row < side - 1)):
            if inside:
                _via(cell, "Via3", x1, y + 2.2, x2, y + 3.6)
                _via(cell, "Via2", x1, y + 2.2, x2, y + 3.6)
    for x1, x2, y1, y2 in ((low_side[0], cx + cw - FLOOR[0], jog - 0.75, jog - 0.45),
                           (cx + FLOOR[0], up_side[1], jog + 0.45, jog + 0.75)):
        _via(cell, "Via3", x1 + 0.3, y1, x1 + 1.3, y2)

    # bit lanes in the channel
    out_y0 = ring_y0 - WALL
    out_y1 = ring_y1 + WALL
    bottom_lanes, top_lanes = [], []
    for (bit, low), ys in sorted(lane_rows.items()):
        x = lane_x(bit, 0 if low else side - 1)
        if low:
            box(cell, "Metal2", x, out_y0 - 1.0, x + LANE_WIDTH, max(ys) + TRACK_WIDTH / 2)
            bottom_lanes.append((bit, x))
        else:
            box(cell, "Metal2", x, min(ys) - TRACK_WIDTH / 2, x + LANE_WIDTH, out_y1 + 1.0)
            top_lanes.append((bit, x))

    # the periphery inside the ring: VSS Metal5 and Metal4, the TOP spine and its stripes
    spine_x1 = -(tech.rule("TM1_b") - G.b_plate[0])
    spine_x0 = spine_x1 - SPINE
    for x1, y1, x2, y2 in ((ring_x0, ring_y0, 0, ring_y1), (col_x(side) + W, ring_y0, ring_x1, ring_y1),
                           (0, ring_y0, col_x(side) + W, 0), (0, row_y(side) + H, col_x(side) + W, ring_y1)):
        for metal in ("Metal5", "Metal4"):
            box(cell, metal, x1, y1, x2, y2)
        if x2 - x1 > 2 and y2 - y1 > 2:
            _via(cell, "Via4", (x1 + x2) / 2 - 0.5, (y1 + y2) / 2 - 0.5, (x1 + x2) / 2 + 0.5, (y1 + y2) / 2 + 0.5)
    spine_y0 = ring_y0 + tech.rule("TM1_b")
    box(cell, "TopMetal1", spine_x0, spine_y0, spine_x1, row_y(side - 1) + STRIPE[1])
    for row in range(-1, side):
        box(cell, "TopMetal1", spine_x1 - 0.1, row_y(row) + STRIPE[0], 0, row_y(row) + STRIPE[1])

    # guard ring, with gaps where routes cross its wall
    gap = 0.45
    rails = [row_y(row) + (y1 + y2) / 2 for row in range(side) for y1, y2 in (G.vrst_rail, G.reset_rail)]
    inner_w, inner_h = ring_x1 - ring_x0, ring_y1 - ring_y0
    gaps = {"Metal2": [], "Metal3": []}
    for y in rails:
        gaps["Metal2"].append((-WALL - 0.5, y - ring_y0 - gap, 0.5, y - ring_y0 + gap))
    for _, y, _ in left_exits:
        gaps["Metal3"].append((-WALL - 0.5, y - ring_y0 - gap, 0.5, y - ring_y0 + gap))
    for _, y, _ in right_exits:
        gaps["Metal3"].append((inner_w - 0.5, y - ring_y0 - gap, inner_w + WALL + 0.5, y - ring_y0 + gap))
    gaps["Metal3"].append((lx1 - 0.3 - ring_x0, -WALL - 0.5, lx2 + 0.3 - ring_x0, 0.5))
    for _, x in bottom_lanes:
        gaps["Metal2"].append((x - 0.3 - ring_x0, -WALL - 0.5, x + LANE_WIDTH + 0.3 - ring_x0, 0.5))
    for _, x in top_lanes:
        gaps["Metal2"].append((x - 0.3 - ring_x0, inner_h - 0.5, x + LANE_WIDTH + 0.3 - ring_x0, inner_h + WALL + 0.5))
    ring = guard_ring(layout, inner_w, inner_h, "ptap", "TopMetal1", gaps=gaps, wall_width=WALL, name=f"{name}_ring")
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Point(round(ring_x0 / tech.DBU), round(ring_y0 / tech.DBU)))))
    port(cell, "Metal1", "VSS", ring_x1 - 3.0, ring_y0 - WALL + 0.3, ring_x1 - 2.0, ring_y0 - 0.3)

    # routes outside the ring
    bits = sorted(bit for bit in set(grid.values()) if bit != top_bit)
    right_x = {bit: ring_x1 + WALL + 1.0 + index * OUT_PITCH for index, bit in enumerate(bits)}
    top_y = {bit: out_y1 + 1.5 + index * OUT_PITCH for index, bit in enumerate(bits)}
    bottom_y = {bit: out_y0 - 1.5 - index * OUT_PITCH for index, (bit, _) in enumerate(bottom_lanes)}
    port_y = out_y0 - 1.5 - max(len(bottom_lanes), 1) * OUT_PITCH - 1.0
    rail_x = {"VRST": ring_x0 - WALL - 1.0 - OUT_WIDTH, "RESET": ring_x0 - WALL - 1.0 - OUT_WIDTH - OUT_PITCH}
    left_bits = sorted({bit for bit, _, _ in left_exits})
    left_x = {bit: rail_x["RESET"] - (index + 1) * OUT_PITCH for index, bit in enumerate(left_bits)}

    # B0 to Bn: one Metal4 lane each on the right, from its port to its bus along the top
    for bit in bits:
        x, yt = right_x[bit], top_y[bit]
        box(cell, "Metal4", x, port_y, x + OUT_WIDTH, yt + OUT_WIDTH)
        port(cell, "Metal4", f"B{bit}", x, port_y, x + OUT_WIDTH, port_y + 1.0)
        reach = [x]
        for lane_bit, lx in top_lanes:
            if lane_bit == bit:
                box(cell, "Metal2", lx, out_y1, lx + LANE_WIDTH, yt + OUT_WIDTH)
                _via(cell, "Via2", lx, yt, lx + LANE_WIDTH, yt + OUT_WIDTH)
                reach.append(lx)
        if bit in left_x:
            reach.append(left_x[bit])
            _via(cell, "Via3", left_x[bit], yt, left_x[bit] + OUT_WIDTH, yt + OUT_WIDTH)
        if len(reach) > 1:
            box(cell, "Metal3", min(reach), yt, x + OUT_WIDTH, yt + OUT_WIDTH)
            _via(cell, "Via3", x, yt, x + OUT_WIDTH, yt + OUT_WIDTH)
    for bit, y, x_start in right_exits:
        x = right_x[bit]
        box(cell, "Metal3", x_start, y - TRACK_WIDTH / 2, x + OUT_WIDTH, y + TRACK_WIDTH / 2)
        _via(cell, "Via3", x, y - TRACK_WIDTH / 2, x + OUT_WIDTH, y + TRACK_WIDTH / 2)
    for bit, x in bottom_lanes:
        y = bottom_y[bit]
        box(cell, "Metal2", x, y, x + LANE_WIDTH, out_y0)
        box(cell, "Metal3", x, y, right_x[bit] + OUT_WIDTH, y + OUT_WIDTH)
        _via(cell, "Via2", x, y, x + LANE_WIDTH, y + OUT_WIDTH)
        _via(cell, "Via3", right_x[bit], y, right_x[bit] + OUT_WIDTH, y + OUT_WIDTH)
    for bit, y, x_start in left_exits:
        x = left_x[bit]
        box(cell, "Metal3", x, y - TRACK_WIDTH / 2, x_start, y + TRACK_WIDTH / 2)
        _via(cell, "Via3", x, y - TRACK_WIDTH / 2, x + OUT_WIDTH, y + TRACK_WIDTH / 2)
    for bit, x in left_x.items():
        lowest = min(y for b, y, _ in left_exits if b == bit)
        box(cell, "Metal4", x, lowest - 0.3, x + OUT_WIDTH, top_y[bit] + OUT_WIDTH)

    # rails out to the left, up to their Metal4 buses
    for index, (net, rail) in enumerate((("VRST", G.vrst_rail), ("RESET", G.reset_rail))):
        x = rail_x[net]
        ys = [row_y(row) + (rail[0] + rail[1]) / 2 for row in range(side)]
        box(cell, "Metal4", x, port_y, x + OUT_WIDTH, max(ys) + 0.3)
        port(cell, "Metal4", net, x, port_y, x + OUT_WIDTH, port_y + 1.0)
        for y in ys:
            box(cell, "Metal2", x, y - 0.15, 0, y + 0.15)
            box(cell, "Metal3", x, y - 0.15, x + OUT_WIDTH, y + 0.15)
            _via(cell, "Via2", x, y - 0.15, x + OUT_WIDTH, y + 0.15)
            _via(cell, "Via3", x, y - 0.15, x + OUT_WIDTH, y + 0.15)

    # B10 and TOP leave downward through shielded routes
    shield_route(cell, "Metal3", (lx1 + lx2) / 2, out_y0, (lx1 + lx2) / 2, port_y, lx2 - lx1,
                 side=SIDE_WIRE[1] - SIDE_WIRE[0], space=SIDE_WIRE[0] - B10_LANE[1])
    port(cell, "Metal3", f"B{top_bit}", lx1, port_y, lx2, port_y + 1.0)
    spine_cx = (spine_x0 + spine_x1) / 2
    via_y = spine_y0 + 0.5
    box(cell, "TopVia2", spine_cx - 0.45, via_y, spine_cx + 0.45, via_y + 0.9)
    box(cell, "TopMetal2", spine_x0, out_y0, spine_x1, via_y + 1.4)
    shield_route(cell, "TopMetal2", spine_cx, out_y0, spine_cx, port_y, SPINE)
    port(cell, "TopMetal2", "TOP", spine_x0, port_y, spine_x1, port_y + 2.0)
    return cell


def tc_dac(layout):
    return dac_array(layout, name="tc_dac")
