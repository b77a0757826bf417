"""Guard rings, TOP shields, inner nodes and substrate ties of built cells, checked with klayout.db."""
import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from taucap import tech
from taucap.checks import CheckError, read_layout

BELOW = dict(zip(tech.METALS[1:], tech.METALS))
ABOVE = dict(zip(tech.METALS, tech.METALS[1:]))
LABEL_PURPOSES = ("pin", "label", "text")
CONDUCTORS = tech.METALS + list(tech.VIAS.values()) + ["MIM", "Vmim", "Cont", "GatPoly"]
# problem places printed per part
SHOWN = 5


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _point(point, dbu):
    return f"({_um(point.x, dbu)}, {_um(point.y, dbu)})"


def _box(box, dbu):
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}; {_um(box.right, dbu)}, {_um(box.top, dbu)})"


def layer_indices(layout, kit):
    """Layout layer index of every layer the check reads, by name or (metal, purpose)."""
    names = CONDUCTORS + ["Activ", "pSD", "NWell", "nBuLay"]
    indices = {name: layout.layer(*tech.layer(name, kit=kit)) for name in names}
    for metal in tech.METALS:
        for purpose in LABEL_PURPOSES:
            indices[metal, purpose] = layout.layer(*tech.layer(metal, purpose, kit))
    return indices


def _flat(top, index):
    return db.Region(top.begin_shapes_rec(index))


def _holes(polygon):
    holes = db.Region()
    for number in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return holes


def _held(polygon, devices):
    """Devices inside the holes of one polygon."""
    holes = _holes(polygon)
    return devices.interacting(holes) if not holes.is_empty() else db.Region()


# guard rings

def _gaps(open_loops, devices, dbu):
    """Pieces that close open loops around devices, found by closing with growing steps.

    Gaps wider than about 8 um are not looked for, and the caller then reports
    the loop by its extent."""
    step = 1
    while step * dbu <= 6.0:
        found = db.Region()
        for polygon in open_loops.sized(step).sized(-step).each():
            if not _held(polygon, devices).is_empty():
                found += db.Region(polygon) - open_loops
        if not found.is_empty():
            return found.merged()
        step *= 2
    return db.Region()


def judge_rings(layout, top, indices, required):
    """Returns (ok, lines, outlines) for the guard rings of the flattened top cell.

    An outline is the outer edge of a closed ring's Metal1 with everything inside it."""
    dbu = layout.dbu
    activ, psd, nwell = (_flat(top, indices[name]) for name in ("Activ", "pSD", "NWell"))
    gate_poly = _flat(top, indices["GatPoly"])
    taps = ((activ & psd) - nwell) + ((activ & nwell) - psd) - gate_poly
    # The loop is the tap under its Metal1, so a cut in either the diffusion or
    # the metal opens it.
    metal1 = _flat(top, indices["Metal1"]).merged()
    loops = (taps & metal1).merged()
    # Gates and MIMs overlap in plan view, so they stay separate polygons.
    devices = (activ & gate_poly) + _flat(top, indices["MIM"]).merged()
    devices.merged_semantics = False

    closed, holes, open_loops, outlines = 0, db.Region(), db.Region(), db.Region()
    for polygon in loops.each():
        inside = _held(polygon, devices) if polygon.holes() else db.Region()
        if not inside.is_empty():
            closed += 1
            holes += _holes(polygon)
            for holder in metal1.interacting(db.Region(polygon)).each():
                outlines.insert(db.Polygon(list(holder.each_point_hull())))
            continue
        # A loop without a closed hole that still reaches around a device is a ring left open.
        if polygon.is_box():
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        pocket = db.Region(hull.bbox()) - db.Region(hull)
        if not pocket.interacting(devices).is_empty():
            open_loops.insert(hull)
    held = devices.interacting(holes)

    lines, ok = [], True
    if not open_loops.is_empty():
        ok = False
        gaps = _gaps(open_loops, devices, dbu)
        for piece in sorted(gaps.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))[:SHOWN]:
            lines.append(f"ring open, gap {_box(piece.bbox(), dbu)} near {_point(piece.bbox().center(), dbu)}")
        for polygon in list(open_loops.not_interacting(gaps).each())[:SHOWN]:
            lines.append(f"ring open, tap loop {_box(polygon.bbox(), dbu)} has no closed hole around its devices")
    if required:
        outside = devices.not_interacting(holes)
        if closed == 0:
            ok = False
            lines.append("no closed guard ring, but one is required")
        if closed and not outside.is_empty():
            ok = False
            first = min(outside.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
            lines.append(f"{outside.count()} devices outside every guard ring, "
                         f"first at {_point(first.bbox().center(), dbu)}")
    lines.insert(0, f"rings: {closed} closed, holding {held.count()} of {devices.count()} devices"
                    + (", a ring is required" if required else ""))
    return ok, lines, outlines.merged()


# nets

def extract(layout, top, indices):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 2
    # Keep subcells that connect to nothing above them, or their inner nets
    # would go unchecked.
    l2n.include_floating_subcircuits = True
    layers = {name: l2n.make_layer(indices[name], name) for name in CONDUCTORS}
    diffusion = l2n.make_layer(indices["Activ"], "Activ") - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    layers["diffusion"] = diffusion

    for region in layers.values():
        l2n.connect(region)
    for upper, via in tech.VIAS.items():
        l2n.connect(layers[BELOW[upper]], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["MIM"], layers["Vmim"])
    l2n.connect(layers["Vmim"], layers["TopMetal1"])
    for lower in ("Metal1", "GatPoly", "diffusion"):
        l2n.connect(layers["Cont"], layers[lower])
    for metal in tech.METALS:
        for purpose in LABEL_PURPOSES:
            l2n.connect(layers[metal], l2n.make_text_layer(indices[metal, purpose], f"{metal}_{purpose}"))
    try:
        l2n.extract_netlist()
    except RuntimeError as error:
        raise CheckError(f"{top.name}: net extraction failed: {error}") from None
    return l2n, layers


def loose_labels(layout, top, indices):
    """Labels that touch no drawn shape of their metal, so name no net."""
    found = []
    for metal in tech.METALS:
        drawn = None
        for purpose in LABEL_PURPOSES:
            texts = db.Texts(top.begin_shapes_rec(indices[metal, purpose]))
            if texts.is_empty():
                continue
            drawn = drawn if drawn is not None else _flat(top, indices[metal])
            for text in texts.not_interacting(drawn).each():
                found.append(f"label {text.string} at {_point(text.position(), layout.dbu)} on {metal}.{purpose} "
                             f"touches no {metal}")
    return found


def pair_cells(layout, top, indices, layer="MIM"):
    """Cells that draw MIM (or another layer) themselves, and the bounding boxes of their instances in top coordinates."""
    mim = indices[layer]
    pairs = {cell.cell_index() for cell in layout.each_cell()
             if cell.cell_index() != top.cell_index() and not cell.shapes(mim).is_empty()}
    boxes = []
    stack = [(top, db.ICplxTrans())]
    while stack:
        cell, trans = stack.pop()
        for instance in cell.each_inst():
            child = instance.cell
            for placement in instance.cell_inst.each_cplx_trans():
                full = trans * placement
                if child.cell_index() in pairs:
                    boxes.append(child.bbox().transformed(full))
                else:
                    stack.append((child, full))
    return {layout.cell(index).name for index in pairs}, boxes


class Nets:
    """Complete nets of an extracted cell, seen from its top."""

    def __init__(self, l2n, pair_names, dbu):
        self.l2n = l2n
        self.pair_names = pair_names
        self.netlist = l2n.netlist()
        self.to_dbu = db.CplxTrans(dbu).inverted()
        self.from_dbu = db.CplxTrans(dbu)
        self._labels = {}
        self._inner = {}

    def labels(self, circuit, net):
        """Label strings on a net, including those on the parts of it inside subcells."""
        key = (circuit.name, net.cluster_id)
        if key not in self._labels:
            found = {name for name in net.name.split(",") if name} if net.name else set()
            for reference in net.each_subcircuit_pin():
                child = reference.subcircuit().circuit_ref()
                child_net = child.net_for_pin(reference.pin_id())
                if child_net is not None:
                    found |= self.labels(child, child_net)
            self._labels[key] = frozenset(found)
        return self._labels[key]

    def inner_count(self, circuit):
        """Unlabelled nets wholly inside one placement of a circuit, its subcircuits included."""
        if circuit.name not in self._inner:
            count = sum(1 for net in circuit.each_net() if net.pin_count() == 0 and not self.labels(circuit, net))
            count += sum(self.inner_count(sub.circuit_ref()) for sub in circuit.each_subcircuit())
            self._inner[circuit.name] = count
        return self._inner[circuit.name]

    def walk(self, top_name):
        """Complete nets outside the pair cells as (circuit, net, trans), and the count of inner nets inside them."""
        top = self.netlist.circuit_by_name(top_name)
        if top is None:
            raise CheckError(f"{top_name}: the extracted netlist has no circuit of the top cell")
        found, inside = [], 0
        stack = [(top, db.ICplxTrans(), True)]
        while stack:
            circuit, trans, is_top = stack.pop()
            for net in circuit.each_net():
                if is_top or net.pin_count() == 0:
                    found.append((circuit, net, trans))
            for sub in circuit.each_subcircuit():
                child = sub.circuit_ref()
                if child.name in self.pair_names:
                    inside += self.inner_count(child)
                else:
                    stack.append((child, trans * (self.to_dbu * sub.trans * self.from_dbu), False))
        return found, inside

    def shapes(self, net, trans, layer):
        return self.l2n.shapes_of_net(net, layer, True, trans)


# VSS

def _labelled(layout, top, indices, text):
    """Every label of one string on each metal, flattened: {metal: Texts}."""
    found = {}
    for metal in tech.METALS:
        texts = db.Texts()
        for purpose in LABEL_PURPOSES:
            texts += db.Texts(top.begin_shapes_rec(indices[metal, purpose])).with_text(text, False)
        if not texts.is_empty():
            found[metal] = texts
    return found


def vss_net(layout, top, indices, nets, found, layers):
    """The complete net that carries the label VSS, as (members, lines).

    members is [(net, trans)] for one such net, [] for none and None for more
    than one, which fails with a line that names a label on each."""
    candidates = [(net, trans) for circuit, net, trans in found if "VSS" in nets.labels(circuit, net)]
    if len(candidates) < 2:
        return candidates, []
    labels = _labelled(layout, top, indices, "VSS")
    places = []
    for net, trans in candidates:
        spots = []
        for metal, texts in labels.items():
            spots += [text.position() for text in texts.interacting(nets.shapes(net, trans, layers[metal])).each()]
        places.append(min(spots, key=lambda point: (point.x, point.y)))
    named = [_point(place, layout.dbu) for place in sorted(places, key=lambda point: (point.x, point.y))]
    return None, [f"VSS: label VSS on {len(candidates)} unconnected nets, at {', '.join(named[:SHOWN])}"]


# TOP shields

def _uncovered_sides(region, cover, exempt, ends, reach):
    """Parts of the outline of region that cover does not face within reach.

    Parts inside exempt are not judged, nor is an edge that lies wholly inside
    ends (the end of a wire on its port). Each part is the stretch of an edge,
    as a box of zero width or height. An edge that runs neither along x nor
    along y is returned whole."""
    bare = []
    # An edge on the border of exempt counts as outside it, so it is dropped here.
    judged = region.edges().not_inside(ends).outside_part(exempt).not_inside(exempt.sized(1))
    for edge in judged.each():
        if edge.dx() and edge.dy():
            bare.append((edge.bbox(), "a slanted edge, not judged"))
            continue
        strip = db.Edges([edge]).extended_out(reach)
        extent = strip.bbox()
        shadow = db.Region()
        for piece in (cover & strip).each():
            inner = piece.bbox()
            if edge.dy() == 0:
                shadow.insert(db.Box(inner.left, extent.bottom, inner.right, extent.top))
            else:
                shadow.insert(db.Box(extent.left, inner.bottom, extent.right, inner.top))
        for gap in (db.Region(extent) - shadow).each():
            part = gap.bbox()
            if edge.dy() == 0:
                bare.append((db.Box(part.left, edge.p1.y, part.right, edge.p1.y), None))
            else:
                bare.append((db.Box(edge.p1.x, part.bottom, edge.p1.x, part.top), None))
    return bare


def judge_shields(layout, top, indices, nets, found, layers, pair_boxes, rings, vss, has_mim, no_top=False):
    """VSS below every TOP shape outside the pair cells and the device cells, and VSS
    beside it outside every ring.

    A device cell (one that draws gate poly itself, such as the top plate
    switch's row) holds TOP down to its diffusion, where no plane can lie below,
    so it is judged like a pair cell and only the wiring between cells is."""
    dbu = layout.dbu
    top_nets = [(net, trans) for circuit, net, trans in found if "TOP" in nets.labels(circuit, net)]
    if top_nets and no_top:
        return False, ["TOP: named as a cell without TOP, but it carries a TOP label"]
    if not top_nets:
        if has_mim and not no_top:
            return False, ["TOP: no TOP label, but the cell holds MIM and is not named as a cell without TOP"]
        return True, ["TOP: no TOP label, " + ("named as a cell without TOP" if no_top else "and no MIM")]
    device_boxes = pair_cells(layout, top, indices, "GatPoly")[1]
    pairs = db.Region()
    for box in pair_boxes + device_boxes:
        pairs.insert(box)
    pairs.merge()

    def net_region(members, metal):
        region = db.Region()
        for net, trans in members:
            region += nets.shapes(net, trans, layers[metal])
        return region.merged()

    top_shapes = {metal: net_region(top_nets, metal) for metal in tech.METALS}
    outside = {metal: top_shapes[metal] - pairs for metal in tech.METALS}
    judged = sum(region.count() for region in outside.values())
    if judged and vss is None:
        return False, ["TOP: not judged, since the label VSS sits on more than one net"]
    if judged and not vss:
        return False, [f"TOP: no VSS label, so {judged} TOP shapes outside pair cells have no shield"]

    # VSS below
    pieces = []
    for metal in tech.METALS:
        if outside[metal].is_empty():
            continue
        below = BELOW.get(metal)
        bare = outside[metal]
        if below is not None:
            # Where TOP steps up a layer, the VSS plane below must keep its own
            # layer's space from TOP's end, so that one space is no gap.
            space = round(tech.metal_rules(below)[1] / dbu)
            bare = bare - net_region(vss, below) - top_shapes[below].sized(space)
        for piece in bare.each():
            pieces.append((piece.area(), metal, below, piece.bbox()))
    pieces.sort(key=lambda item: (-item[0], tech.METALS.index(item[1]), item[3].left, item[3].bottom))

    lines = [f"TOP: {judged} shapes outside {len(pair_boxes)} pair cells and {len(device_boxes)} device cells, "
             + (f"{len(pieces)} uncovered, largest first" if pieces else "all over VSS")]
    for area, metal, below, box in pieces[:SHOWN]:
        shield = f"no VSS on {below}" if below else "no metal below"
        lines.append(f"TOP unshielded on {metal} at {_box(box, dbu)}, {area * dbu * dbu:.4f} um2, {shield}")
    if pieces:
        total = sum(area for area, *_ in pieces) * dbu * dbu
        lines.append(f"TOP unshielded area {total:.4f} um2 in all")

    # VSS beside, on TOP's own layer. A side may go bare inside a pair cell or
    # a ring, which is where TOP enters the array, and where TOP changes layer.
    # The end of a wire may go bare on TOP's port.
    sides = []
    ports = _labelled(layout, top, indices, "TOP")
    for metal in tech.METALS:
        if outside[metal].is_empty():
            continue
        space = round(tech.metal_rules(metal)[1] / dbu)
        exempt = pairs + rings
        for other in (BELOW.get(metal), ABOVE.get(metal)):
            if other is not None:
                exempt += top_shapes[other].sized(space)
        ends = db.Region()
        if metal in ports:
            ends = _flat(top, indices[metal, "pin"]).interacting(ports[metal]).merged().sized(1)
        bare = _uncovered_sides(outside[metal], net_region(vss, metal), exempt.merged(), ends, 2 * space)
        for box, why in bare:
            sides.append((-(box.width() + box.height()), tech.METALS.index(metal), box.left, box.bottom, metal, box, why))
    sides.sort(key=lambda item: item[:4])
    if sides:
        lines.append(f"TOP sides: {len(sides)} stretches outside the rings with no VSS beside them "
                     f"on TOP's layer, longest first")
    else:
        lines.append("TOP sides: VSS beside every TOP wire outside the rings")
    for _, _, _, _, metal, box, why in sides[:SHOWN]:
        length = (box.width() + box.height()) * dbu
        lines.append(f"TOP side bare on {metal} along {_box(box, dbu)}, {length:.3f} um, "
                     + (why or f"no VSS within {2 * tech.metal_rules(metal)[1]:g} um"))
    return not pieces and not sides, lines


# inner nodes

def judge_inner(nets, found, inside, layers, pair_boxes, dbu):
    stray, outside_count = [], 0
    for circuit, net, trans in found:
        if nets.labels(circuit, net):
            continue
        extent = db.Box()
        for layer in layers.values():
            extent += nets.shapes(net, trans, layer).bbox()
        if extent.empty():
            continue
        outside_count += 1
        if not any(box.contains(extent.p1) and box.contains(extent.p2) for box in pair_boxes):
            stray.append((extent.left, extent.bottom, circuit.name, net.expanded_name(), extent))
    stray.sort()
    lines = [f"inner nets: {inside + outside_count - len(stray)} of {inside + outside_count} inside one pair cell"]
    for _, _, circuit_name, net_name, extent in stray[:SHOWN]:
        lines.append(f"inner net {net_name} of {circuit_name} leaves the pair cells, spans {_box(extent, dbu)}")
    return not stray, lines


# substrate ties

def judge_ties(layout, top, indices, nets, found, layers, vss):
    """Every p+ tie outside NWell must be joined in metal to the VSS port's net, or
    in an isolated p-well (over nBuLay) to a source or drain of a device in its well."""
    dbu = layout.dbu
    activ, psd, nwell, gate_poly, buried = (_flat(top, indices[name])
                                            for name in ("Activ", "pSD", "NWell", "GatPoly", "nBuLay"))
    ties = (((activ & psd) - nwell) - gate_poly).merged()
    isolated = ties.interacting(buried)
    substrate = ties.not_interacting(buried)
    ok, lines = True, []
    if substrate.is_empty():
        lines.append("substrate ties: none")
    elif vss is None:
        ok = False
        lines.append(f"substrate ties: {substrate.count()}, not judged, since the label VSS sits on more than one net")
    elif not vss:
        ok = False
        lines.append(f"substrate ties: {substrate.count()}, but no VSS label to tie them to")
    else:
        # The nets' shapes reach into the pair cells, where Nets.walk does not go.
        tied = db.Region()
        for net, trans in vss:
            tied += nets.shapes(net, trans, layers["diffusion"])
        floating = sorted((substrate - tied.merged()).each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
        if floating:
            ok = False
            lines.append(f"substrate ties: {substrate.count()}, {len(floating)} not joined to VSS in metal, "
                         "first by position")
            for piece in floating[:SHOWN]:
                lines.append(f"substrate tie at {_box(piece.bbox(), dbu)} is not joined to VSS in metal")
        else:
            lines.append(f"substrate ties: {substrate.count()}, all joined to VSS in metal")
    if not isolated.is_empty():
        well_ok, well_lines = _judge_wells(isolated, buried - nwell, ((activ - psd) - nwell) - gate_poly,
                                           nets, found, layers, dbu)
        ok &= well_ok
        lines += well_lines
    return ok, lines


def _judge_wells(ties, wells, ndiff, nets, found, layers, dbu):
    """Each isolated-well tie must share a net with an n+ source or drain in its own
    well, or be brought out as a port of its own other than VSS.

    An isolated nmos has its bulk on one of its own terminals (VG, CB's top or
    the pull-down's middle node), or, in a test cell, on a port of its own. A tie
    that reaches neither leaves the well floating, and one on VSS only would make
    the well pointless. LVS compares the bulk terminal itself."""
    diffusion = []
    for circuit, net, trans in found:
        shapes = nets.shapes(net, trans, layers["diffusion"])
        if not shapes.interacting(wells).is_empty():
            diffusion.append((shapes, nets.labels(circuit, net) - {"VSS"}))
    bad = []
    for tie in sorted(ties.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom)):
        well = wells.interacting(db.Region(tie))
        devices = ndiff & well
        if devices.is_empty():
            bad.append(f"isolated-well tie at {_box(tie.bbox(), dbu)} has no n+ source or drain in its well")
            continue
        joined = any(not shapes.interacting(db.Region(tie)).is_empty()
                     and (labels or not shapes.interacting(devices).is_empty())
                     for shapes, labels in diffusion)
        if not joined:
            bad.append(f"isolated-well tie at {_box(tie.bbox(), dbu)} is not joined in metal to a source or drain "
                       "of a device in its well, nor to a port other than VSS")
    if bad:
        return False, [f"isolated-well ties: {ties.count()}, {len(bad)} not joined to a source or drain in its well "
                       "or a port of its own, first by position"] + bad[:SHOWN]
    return True, [f"isolated-well ties: {ties.count()}, each joined to a source or drain in its well "
                  "or to a port of its own"]


def judge(layout, top, kit=tech.KIT, ring=False, no_top=False):
    """Judge one top cell; returns (ok, lines), raises CheckError when it cannot."""
    start = time.monotonic()
    try:
        indices = layer_indices(layout, kit)
    except tech.KitError as error:
        raise CheckError(f"{top.name}: {error}") from None
    if all(top.begin_shapes_rec(indices[name]).at_end() for name in tech.METALS):
        raise CheckError(f"{top.name} has no metal to check")

    ring_ok, lines, rings = judge_rings(layout, top, indices, ring)
    loose = loose_labels(layout, top, indices)
    lines += loose

    l2n, layers = extract(layout, top, indices)
    pair_names, pair_boxes = pair_cells(layout, top, indices)
    nets = Nets(l2n, pair_names, layout.dbu)
    found, inside = nets.walk(top.name)
    has_mim = not top.begin_shapes_rec(indices["MIM"]).at_end()
    vss, vss_lines = vss_net(layout, top, indices, nets, found, layers)
    shield_ok, shield_lines = judge_shields(layout, top, indices, nets, found, layers, pair_boxes, rings, vss,
                                            has_mim, no_top)
    inner_ok, inner_lines = judge_inner(nets, found, inside, layers, pair_boxes, layout.dbu)
    tie_ok, tie_lines = judge_ties(layout, top, indices, nets, found, layers, vss)
    lines += vss_lines + shield_lines + inner_lines + tie_lines

    ok = ring_ok and shield_ok and inner_ok and tie_ok and not loose and not vss_lines
    lines = [f"{top.name}: {line}" for line in lines]
    lines.append(f"{'pass' if ok else 'fail'} {top.name}: pair cells {', '.join(sorted(pair_names)) or 'none'}, "
                 f"{time.monotonic() - start:.1f} s")
    return ok, lines


def check_file(path, kit=tech.KIT, ring=False, no_top=False):
    """Judge the top cell of one GDS file; returns (ok, lines), raises CheckError when it cannot."""
    layout, top = read_layout(path)
    return judge(layout, top, kit, ring, no_top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--kit", default=tech.KIT, help=f"process kit under $PDK_ROOT (default: {tech.KIT})")
    parser.add_argument("--ring", action="append", default=[], metavar="CELL",
                        help="top cell that must hold every device inside a closed guard ring (repeatable)")
    parser.add_argument("--no-top", action="append", default=[], metavar="CELL",
                        help="top cell that holds MIM but has no TOP net (repeatable)")
    args = parser.parse_args(argv)
    failed = False
    seen = set()
    for path in args.layouts:
        try:
            layout, top = read_layout(path)
            seen.add(top.name)
            ok, lines = judge(layout, top, args.kit, top.name in args.ring, top.name in args.no_top)
        except CheckError as error:
            ok, lines = False, [f"error {error}"]
        failed |= not ok
        for line in lines:
            print(f"layout_check {line}")
    for option, names in (("--ring", args.ring), ("--no-top", args.no_top)):
        for name in sorted(set(names) - seen):
            failed = True
            print(f"layout_check error {option} names {name}, which is the top cell of no given layout")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
