"""A shielded straight wire: the signal, VSS side wires on its own layer and a VSS plane below."""
from taucap import tech
from taucap.primitives.draw import box, cut_array

BELOW = {metal: tech.METALS[index - 1] for index, metal in enumerate(tech.METALS) if index}


def shield_route(cell, metal, x1, y1, x2, y2, width, side=None, space=None):
    """Draw a straight signal wire from (x1, y1) to (x2, y2) on `metal`, shielded.

    The wire is `width` wide and runs either along x or along y. A VSS side wire
    runs beside it on each side on the same layer, `space` away and `side` wide
    (the layer's minimum width and space when not given), and a VSS plane on the
    layer below covers the wire and both side wires. Vias join each side wire to
    the plane, so the caller ties the shield to VSS at one point. Returns the
    outline of the shield (x1, y1, x2, y2)."""
    if metal not in BELOW:
        raise ValueError(f"no metal below {metal!r} to carry the plane")
    if x1 != x2 and y1 != y2:
        raise ValueError(f"shield_route draws straight wires only, not ({x1}, {y1}) to ({x2}, {y2})")
    if (x1, y1) == (x2, y2):
        raise ValueError("shield_route needs two different end points")
    low_width, low_space = tech.metal_rules(metal)
    side = side if side is not None else low_width
    space = space if space is not None else low_space
    if width < low_width or side < low_width or space < low_space:
        raise ValueError(f"{metal} needs width {low_width} and space {low_space} um")
    half = width / 2
    along_y = x1 == x2
    if along_y:
        lo, hi = sorted((y1, y2))
        box(cell, metal, x1 - half, lo, x1 + half, hi)
        sides = [(x1 - half - space - side, lo, x1 - half - space, hi),
                 (x1 + half + space, lo, x1 + half + space + side, hi)]
        outline = (x1 - half - space - side, lo, x1 + half + space + side, hi)
    else:
        lo, hi = sorted((x1, x2))
        box(cell, metal, lo, y1 - half, hi, y1 + half)
        sides = [(lo, y1 - half - space - side, hi, y1 - half - space),
                 (lo, y1 + half + space, hi, y1 + half + space + side)]
        outline = (lo, y1 - half - space - side, hi, y1 + half + space + side)
    for shape in sides:
        box(cell, metal, *shape)
        cut_array(cell, tech.VIAS[metal], *shape)
    box(cell, BELOW[metal], *outline)
    return outline
