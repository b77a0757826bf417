"""Reduced extracted array for transient benches: each bit of tc_dac lumped, each net behind its first-moment resistance."""
import argparse
import heapq
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from taucap import sizing, tech
from taucap.analysis.spice import logical_lines, number

CELL = "tc_dac"
TOP, RESET, VRST, VSS = "TOP", "RESET", "VRST", "VSS"
PLATE = re.compile(r"^B(\d+)$")
LUMPED = "__lumped"
# Cells of one bit whose capacitances agree to this step are merged. Merging
# cells whose inner-node totals differ by d moves the bit's weight by about
# (d / 23 fF)^2 of a cell's weight, so 10 aF leaves far less than 0.047 fF.
QUANTUM = 1e-17


class ReduceError(RuntimeError):
    """The netlist cannot be read, or a part of it fits no bit of the array."""


@dataclass
class Element:
    """A resistor or capacitor line."""
    name: str
    first: str
    second: str
    value: float
    line: int


@dataclass
class Device:
    """A subcircuit instance: a kit device or a cell."""
    name: str
    nodes: list
    model: str
    params: list
    line: int


@dataclass
class Netlist:
    name: str
    ports: list
    resistors: list
    capacitors: list
    devices: list
    before: list
    after: list


def net_of(node):
    """The net that a node belongs to; Magic names a net's pieces NET__suffix."""
    return node.split("__")[0]


def _element(words, line_number, kind):
    if len(words) != 4:
        raise ReduceError(f"line {line_number}: a {kind} needs a name, two nodes and a value: {' '.join(words)!r}")
    value = number(words[3])
    if not math.isfinite(value) or value < 0:
        raise ReduceError(f"line {line_number}: {words[0]} = {words[3]!r} is not a {kind} value")
    return Element(words[0], words[1], words[2], value, line_number)


def _device(words, line_number):
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3 or any("=" not in word for word in words[end:]):
        raise ReduceError(f"line {line_number}: cannot read the instance {' '.join(words)!r}")
    return Device(words[0], words[1:end - 1], words[end - 1], words[end:], line_number)


def parse(text, cell=CELL):
    """The subcircuit cell of an extracted netlist, with the lines around it kept as they are."""
    before, after, inside = [], [], None
    resistors, capacitors, devices = [], [], []
    name, ports = None, []
    for line_number, line in logical_lines(text):
        words = line.split()
        if inside is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                name, ports, inside = words[1], words[2:], True
            else:
                before.append(line)
            continue
        if not inside:
            after.append(line)
            continue
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            inside = False
        elif kind == "R":
            resistors.append(_element(words, line_number, "resistor"))
        elif kind == "C":
            capacitors.append(_element(words, line_number, "capacitor"))
        elif kind == "X":
            devices.append(_device(words, line_number))
        else:
            raise ReduceError(f"line {line_number}: cannot read {line.strip()!r}")
    if inside is None:
        raise ReduceError(f"no .subckt {cell} in the netlist")
    if inside:
        raise ReduceError(f".subckt {cell} has no .ends")
    return Netlist(name, ports, resistors, capacitors, devices, before, after)


def parse_file(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such netlist")
    try:
        return parse(path.read_text(), cell)
    except UnicodeDecodeError as error:
        raise ReduceError(f"{path}: not a text netlist ({error})") from None
    except ReduceError as error:
        raise ReduceError(f"{path}: {error}") from None


def first_moment(conductances, charges, port):
    """m2 of a resistor network seen from port, every node loaded by its capacitance.

    conductances: {node: {neighbour: siemens}}, symmetric; charges: {node: farads}.
    The nodes are taken out one at a time, fewest neighbours first, by the
    star-mesh transform; a node with conductance sum D and capacitance c adds
    c^2 / D and passes its capacitance on to its neighbours in proportion to
    their conductances. On a tree that is the sum of R times the square of the
    capacitance beyond it."""
    graph = {node: dict(neighbours) for node, neighbours in conductances.items()}
    graph.setdefault(port, {})
    charge = {node: charges.get(node, 0.0) for node in graph}
    heap = [(len(neighbours), node) for node, neighbours in graph.items() if node != port]
    heapq.heapify(heap)
    moment = 0.0
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in graph or degree != len(graph[node]):
            continue
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        if total <= 0:
            raise ReduceError(f"{node} has no resistive path to {port}")
        moment += charge[node] ** 2 / total
        for first, g_first in neighbours.items():
            del graph[first][node]
            charge[first] += g_first * charge[node] / total
        others = list(neighbours.items())
        for index, (first, g_first) in enumerate(others):
            for second, g_second in others[index + 1:]:
                added = g_first * g_second / total
                graph[first][second] = graph[first].get(second, 0.0) + added
                graph[second][first] = graph[second].get(first, 0.0) + added
        for first in neighbours:
            if first != port:
                heapq.heappush(heap, (len(graph[first]), first))
    return moment


def _reachable(conductances, port):
    seen, stack = {port}, [port]
    while stack:
        for neighbour in conductances.get(stack.pop(), {}):
            if neighbour not in seen:
                seen.add(neighbour)
                stack.append(neighbour)
    return seen


def _params(words):
    """(the words without m=, m) of an instance's parameters."""
    kept, count = [], 1
    for word in words:
        key, value = word.split("=", 1)
        if key.lower() == "m":
            count = number(value)
            if not math.isfinite(count) or count < 1 or count != int(count):
                raise ReduceError(f"m = {value!r} is not a whole count")
            count = int(count)
        else:
            kept.append(word)
    return tuple(kept), count


@lru_cache(maxsize=None)
def _mim_coefficients(kit):
    return sizing.cap_area_coefficient(kit=kit), sizing.cap_perimeter_coefficient(kit=kit)


def mim_capacitance(words, kit=tech.KIT):
    """Capacitance of one cap_cmim instance in farads from its l and w, at the kit's typical MIM."""
    values = {}
    for word in words:
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
    if not all(math.isfinite(values.get(key, math.nan)) and values[key] > 0 for key in ("l", "w")):
        raise ReduceError(f"a {tech.CAP_MIM} without a positive l and w: {' '.join(words)}")
    length, width = values["l"] * 1e6, values["w"] * 1e6
    area, perimeter = _mim_coefficients(kit)
    return area * length * width + perimeter * 2 * (length + width)


def _symmetric(words):
    """Whether a device's drain and source take the same area and perimeter, so that the two can swap."""
    values = dict(word.lower().split("=", 1) for word in words)
    return all(number(values.get(first, "0")) == number(values.get(second, "0"))
               for first, second in (("ad", "as"), ("pd", "ps")))


@dataclass
class Cell:
    """One inner node of the array with what joins it."""
    node: str
    plate: str
    top_mims: list
    plate_mims: list
    reset: Device
    # the inner node's end of the reset device: 0 for its drain, 2 for its source,
    # taken as 0 where the device is symmetric
    end: int


@dataclass
class Net:
    """A port net after the reduction."""
    name: str
    pieces: int
    resistance: float
    capacitance: float


@dataclass
class Reduction:
    text: str
    nets: list
    bits: dict
    before: dict
    after: dict
    # {inner node of the reduced netlist: nodes of the extracted one merged into it}
    merged: dict


def _cells(netlist, ports):
    """The inner nodes {net: Cell}, the dummy MIMs and the devices outside the array."""
    plates = {port for port in ports if PLATE.match(port)}
    sides = defaultdict(lambda: {"top": [], "plate": [], "plates": set(), "resets": []})
    dummies, others = [], []
    for device in netlist.devices:
        if device.model != tech.CAP_MIM:
            continue
        if len(device.nodes) != 2:
            raise ReduceError(f"line {device.line}: {device.name} is a {tech.CAP_MIM} without two terminals")
        nets = [net_of(node) for node in device.nodes]
        if nets == [VSS, VSS]:
            dummies.append(device)
            continue
        for here, there in ((0, 1), (1, 0)):
            if nets[here] == TOP and nets[there] not in ports:
                sides[nets[there]]["top"].append(device)
                break
            if nets[here] in plates and nets[there] not in ports:
                sides[nets[there]]["plate"].append(device)
                sides[nets[there]]["plates"].add(nets[here])
                break
        else:
            raise ReduceError(f"line {device.line}: {device.name} is a MIM from {device.nodes[0]} to "
                              f"{device.nodes[1]}, which fits no bit")
    for device in netlist.devices:
        if device.model == tech.CAP_MIM:
            continue
        nets = [net_of(node) for node in device.nodes]
        touching = [net for net in nets if net in sides]
        if not touching:
            others.append(device)
            continue
        if (device.model == tech.NMOS_HV and len(nets) == 4 and nets[1] == RESET and nets[3] == VSS
                and len(touching) == 1 and VRST in (nets[0], nets[2])):
            inner = nets[0] if nets[0] in sides else nets[2]
            sides[inner]["resets"].append((device, 0 if nets[0] == inner else 2))
            continue
        raise ReduceError(f"line {device.line}: {device.name} ({device.model}) touches the inner node "
                          f"{touching[0]} but is not its reset nmos to VRST")
    cells = {}
    for node, side in sides.items():
        if not side["top"]:
            raise ReduceError(f"inner node {node} has no MIM to TOP")
        if len(side["plates"]) != 1:
            names = " and ".join(sorted(side["plates"])) or "no plate"
            raise ReduceError(f"inner node {node} reaches {names}; an inner node sits between TOP and one plate")
        if len(side["resets"]) != 1:
            raise ReduceError(f"inner node {node} has {len(side['resets'])} reset nmos to VRST, not one")
        (reset, end), = side["resets"]
        if _symmetric(reset.params):
            end = 0
        cells[node] = Cell(node, next(iter(side["plates"])), side["top"], side["plate"], reset, end)
    return cells, dummies, others


def reduce(netlist, kit=tech.KIT):
    """The reduced subcircuit of a parsed netlist, with its summary."""
    ports = list(netlist.ports)
    for name in (TOP, RESET, VRST, VSS):
        if name not in ports:
            raise ReduceError(f".subckt {netlist.name} has no port {name}")
    if not any(PLATE.match(port) for port in ports):
        raise ReduceError(f".subckt {netlist.name} has no plate port B0, B1, ...")
    cells, dummies, others = _cells(netlist, ports)
    port_set = set(ports)
    reduced = port_set | set(cells)

    def kept(node):
        return net_of(node) not in reduced

    # every node before the reduction
    nodes = set(ports)
    for element in netlist.resistors + netlist.capacitors:
        nodes.update((element.first, element.second))
    for device in netlist.devices:
        nodes.update(device.nodes)

    # resistors of the port nets, by net
    conductances = defaultdict(lambda: defaultdict(dict))
    kept_resistors = []
    for resistor in netlist.resistors:
        first, second = net_of(resistor.first), net_of(resistor.second)
        if first != second:
            raise ReduceError(f"line {resistor.line}: {resistor.name} joins the nets {first} and {second}")
        if first in cells or resistor.first == resistor.second:
            continue
        if first not in port_set:
            kept_resistors.append(resistor)
            continue
        if resistor.value == 0:
            raise ReduceError(f"line {resistor.line}: {resistor.name} of net {first} has no resistance")
        graph = conductances[first]
        conductance = 1.0 / resistor.value
        graph[resistor.first][resistor.second] = graph[resistor.first].get(resistor.second, 0.0) + conductance
        graph[resistor.second][resistor.first] = graph[resistor.second].get(resistor.first, 0.0) + conductance

    # capacitance of each inner node, in all and to each net
    mims = {}
    for cell in cells.values():
        for device in cell.top_mims + cell.plate_mims:
            kept_words, count = _params(device.params)
            mims[device.name] = count * mim_capacitance(kept_words, kit)
    inner_total = defaultdict(float)
    inner_to = defaultdict(lambda: defaultdict(float))
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.first), net_of(capacitor.second)
        if first == second:
            continue
        for here, there in ((first, second), (second, first)):
            if here in cells:
                inner_total[here] += capacitor.value
                inner_to[here][there] += capacitor.value
    for cell in cells.values():
        for device in cell.top_mims + cell.plate_mims:
            there = next(net_of(node) for node in device.nodes if net_of(node) != cell.node)
            inner_total[cell.node] += mims[device.name]
            inner_to[cell.node][there] += mims[device.name]

    def through(inner, net):
        """Share of a capacitor to an inner node that a step on net drives, the inner node floating."""
        return 1.0 - inner_to[inner][net] / inner_total[inner]

    # capacitance at each piece of each port net, every other net held
    charges = defaultdict(lambda: defaultdict(float))
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.first), net_of(capacitor.second)
        if first == second:
            continue
        for node, here, there in ((capacitor.first, first, second), (capacitor.second, second, first)):
            if here in port_set:
                share = through(there, here) if there in cells else 1.0
                charges[here][node] += capacitor.value * share
    for cell in cells.values():
        for device in cell.top_mims + cell.plate_mims:
            node = next(node for node in device.nodes if net_of(node) != cell.node)
            here = net_of(node)
            charges[here][node] += mims[device.name] * through(cell.node, here)

    nets = []
    for name in ports:
        graph = conductances.get(name, {})
        pieces = {node for node in nodes if net_of(node) == name}
        capacitance = sum(charges[name].values())
        loaded = {node for node, value in charges[name].items() if value > 0}
        if loaded - {name}:
            if name not in graph:
                raise ReduceError(f"net {name}: no resistor reaches its port node {name}")
            if stray := sorted(pieces - _reachable(graph, name)):
                raise ReduceError(f"net {name}: {stray[0]} has no resistive path to the port")
            moment = first_moment(graph, charges[name], name)
            resistance = moment / capacitance ** 2
        else:
            # all of the net's capacitance sits on its port node
            resistance = 0.0
        nets.append(Net(name, len(pieces), resistance, capacitance))
    lumped = {net.name: (net.name + LUMPED if net.resistance > 0 else net.name) for net in nets}

    # cells of a bit merged where their capacitances agree
    signatures = {}
    for cell in cells.values():
        wiring = defaultdict(float)
        for there, value in inner_to[cell.node].items():
            wiring[f"{PLATE.match(cells[there].plate)[1]}:inner" if there in cells else there] += value
        signatures[cell.node] = (
            cell.plate, cell.end, len(cell.top_mims), len(cell.plate_mims),
            tuple(sorted(_params(device.params)[0] for device in cell.top_mims + cell.plate_mims)),
            _params(cell.reset.params)[0], _params(cell.reset.params)[1],
            tuple(sorted((there, steps) for there, value in wiring.items()
                         if (steps := round(value / QUANTUM)))))
    groups = defaultdict(list)
    for node, signature in signatures.items():
        groups[signature].append(node)
    bits = defaultdict(list)
    for signature in sorted(groups, key=lambda key: (int(PLATE.match(key[0])[1]), key)):
        bits[signature[0]].append(groups[signature])
    group_node = {}
    pieces = defaultdict(int)
    for node in nodes:
        if net_of(node) in cells:
            pieces[net_of(node)] += 1
    merged = defaultdict(int)
    for plate, members in bits.items():
        for index, group in enumerate(members):
            name = f"inner{PLATE.match(plate)[1]}" + (f"_{index}" if len(members) > 1 else "")
            for node in group:
                group_node[node] = name
                merged[name] += pieces[node]

    def place(node):
        """The node that a piece of the original netlist becomes."""
        net = net_of(node)
        if net in cells:
            return group_node[net]
        if net in lumped:
            return lumped[net]
        return node

    out = [f".subckt {netlist.name} {' '.join(ports)}"]
    resistor_count = capacitor_count = device_count = 0
    out.append("* first-moment resistances")
    for net in nets:
        if lumped[net.name] != net.name:
            out.append(f"R{net.name} {net.name} {lumped[net.name]} {net.resistance:.6g}")
            resistor_count += 1

    out.append("* bits")
    for plate, members in bits.items():
        for group in members:
            inner = group_node[group[0]]
            first = cells[group[0]]
            for half, mims_of in (("A", lambda cell: cell.top_mims), ("B", lambda cell: cell.plate_mims)):
                by_params = defaultdict(int)
                for node in group:
                    for device in mims_of(cells[node]):
                        words, count = _params(device.params)
                        by_params[words] += count
                for index, (words, count) in enumerate(sorted(by_params.items())):
                    outer = lumped[TOP] if half == "A" else lumped[plate]
                    out.append(f"XC{half}{inner[5:]}{'_%d' % index if index else ''} {outer} {inner} "
                               f"{tech.CAP_MIM} {' '.join(words)} m={count}")
                    device_count += 1
            words, count = _params(first.reset.params)
            terminals = [inner, lumped[RESET], lumped[VRST], lumped[VSS]]
            if first.end == 2:
                terminals[0], terminals[2] = terminals[2], terminals[0]
            out.append(f"XMR{inner[5:]} {' '.join(terminals)} {tech.NMOS_HV} {' '.join(words)} "
                       f"m={count * len(group)}")
            device_count += 1

    if dummies:
        out.append("* dummies")
        by_params = defaultdict(int)
        for device in dummies:
            words, count = _params(device.params)
            by_params[words] += count
        for index, (words, count) in enumerate(sorted(by_params.items())):
            out.append(f"XDUMMY{index} {lumped[VSS]} {lumped[VSS]} {tech.CAP_MIM} {' '.join(words)} m={count}")
            device_count += 1

    out.append("* wiring")
    pairs = defaultdict(float)
    kept_capacitors = []
    for capacitor in netlist.capacitors:
        first, second = place(capacitor.first), place(capacitor.second)
        if first == second:
            continue
        if kept(capacitor.first) and kept(capacitor.second):
            kept_capacitors.append(capacitor)
            continue
        pairs[tuple(sorted((first, second)))] += capacitor.value
    for index, ((first, second), value) in enumerate(sorted(pairs.items())):
        out.append(f"C{index} {first} {second} {value:.10g}")
        capacitor_count += 1

    if others or kept_resistors or kept_capacitors:
        out.append("* outside the array, as extracted; a terminal on a port net is placed at the port")
        for resistor in kept_resistors:
            out.append(f"{resistor.name} {resistor.first} {resistor.second} {resistor.value:.10g}")
        for capacitor in kept_capacitors:
            out.append(f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.value:.10g}")
        for device in others:
            terminals = [net_of(node) if net_of(node) in port_set else node for node in device.nodes]
            if any(net_of(node) in cells for node in device.nodes):
                raise ReduceError(f"line {device.line}: {device.name} touches an inner node")
            out.append(f"{device.name} {' '.join(terminals)} {device.model} {' '.join(device.params)}".rstrip())
        resistor_count += len(kept_resistors)
        capacitor_count += len(kept_capacitors)
        device_count += len(others)
    out.append(f".ends {netlist.name}")

    after_nodes = set(ports)
    for line in out[1:-1]:
        words = line.split()
        if words[0].startswith("*"):
            continue
        if words[0][0] in "RC":
            after_nodes.update(words[1:3])
        else:
            after_nodes.update(_device(words, 0).nodes)
    text = "\n".join(netlist.before + out + netlist.after) + "\n"
    summary_bits = {plate: [len(group) for group in members] for plate, members in bits.items()}
    before = {"nodes": len(nodes), "resistors": len(netlist.resistors),
              "capacitors": len(netlist.capacitors), "devices": len(netlist.devices)}
    after = {"nodes": len(after_nodes), "resistors": resistor_count, "capacitors": capacitor_count,
             "devices": device_count}
    return Reduction(text, nets, summary_bits, before, after, dict(merged))


def summary(reduction):
    """The table that the command line prints."""
    lines = [f"{'':12} {'before':>9} {'after':>7}"]
    for key in ("nodes", "resistors", "capacitors", "devices"):
        lines.append(f"{key:12} {reduction.before[key]:>9} {reduction.after[key]:>7}")
    lines += ["", f"{'net':6} {'pieces':>6} {'R (Ohm)':>10} {'Ctot (fF)':>10} {'R Ctot (ps)':>11}"]
    for net in reduction.nets:
        lines.append(f"{net.name:6} {net.pieces:>6} {net.resistance:>10.4g} {net.capacitance * 1e15:>10.2f} "
                     f"{net.resistance * net.capacitance * 1e12:>11.3g}")
    lines += ["", f"{'bit':6} {'cells':>6} {'nodes':>6}"]
    for plate in sorted(reduction.bits, key=lambda name: int(PLATE.match(name)[1]), reverse=True):
        groups = reduction.bits[plate]
        lines.append(f"{plate:6} {sum(groups):>6} {len(groups):>6}")
    return "\n".join(lines)


def reduce_file(source, target, cell=CELL):
    reduction = reduce(parse_file(source, cell))
    Path(target).write_text(f"* {cell} reduced by python3 -m taucap.analysis.reduce from {Path(source).name}\n"
                            + reduction.text)
    return reduction


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="an extracted netlist, as signoff writes it")
    parser.add_argument("-o", "--output", required=True, help="the reduced netlist")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        reduction = reduce_file(args.netlist, args.output, args.cell)
    except (ReduceError, tech.KitError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(summary(reduction))
    return 0


if __name__ == "__main__":
    sys.exit(main())
