# ----------------------------------------------------------------------------
# nodes.py: storage loops and nodes from DC operating points
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from .cells import SUPPLIES, CellSpec, supply_net
from .netlist import Netlist, Transistor, subckt_text
from .pool import MeasureError, Verdict

RAIL_SHARE  = 0.10
MAX_VECTORS = 16
ITERATIONS  = 500
STEPPING    = re.compile(r"(gmin|source) stepping", re.I)
VALUE_LINE  = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class NodeSearchError(RuntimeError):
    pass


def vector_text(vector) -> str:
    return " ".join(f"{pin}={level}" for pin, level in vector)


@dataclass(frozen=True)
class StorageNode:
    role: str
    net: str


@dataclass(frozen=True)
class Loop:
    cell: str
    name: str
    vector: tuple[tuple[str, int], ...]
    nodes: tuple[StorageNode, StorageNode]

    @property
    def vector_text(self) -> str:
        return vector_text(self.vector)

    def partner(self, node: StorageNode) -> StorageNode:
        first, second = self.nodes
        return second if node == first else first


# ----------------------------------------------------------------------------
# Pins, vectors and copies
# ----------------------------------------------------------------------------

def input_pins(netlist: Netlist, spec: CellSpec) -> list[str]:
    return [pin for pin in netlist.ports if pin not in SUPPLIES and pin != spec.output]


def candidate_nets(netlist: Netlist, spec: CellSpec) -> list[str]:
    inputs = set(input_pins(netlist, spec))
    return sorted(net for net in netlist.nets if net not in SUPPLIES and net not in inputs)


def vectors(pins: list[str]) -> list[tuple[tuple[str, int], ...]]:
    if 2 ** len(pins) > MAX_VECTORS:
        raise NodeSearchError(f"{len(pins)} inputs give more than {MAX_VECTORS} vectors")
    return [tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def copy_name(index: int, level: int) -> str:
    return f"c{index}{'h' if level else 'l'}"


def probe_name(copy: str, net: str, ports: tuple[str, ...]) -> str:
    return f"{copy}_{net}".lower() if net in ports else f"x{copy}.{net}".lower()


def copy_ports(copy: str, netlist: Netlist, inputs: list[str]) -> str:
    nets = []
    for pin in netlist.ports:
        if pin in SUPPLIES:
            nets.append(supply_net(pin))
        elif pin in inputs:
            nets.append(f"in_{pin.lower()}")
        else:
            nets.append(f"{copy}_{pin}".lower())
    return " ".join(nets)


def render_vector_deck(env, netlist: Netlist, spec: CellSpec, vector, identity: str,
                       models: str, process: str, vdd: float, temp_c: float) -> str:
    inputs = input_pins(netlist, spec)
    nets   = candidate_nets(netlist, spec)
    copies = []
    for index, net in enumerate(nets):
        for level in (0, 1):
            name = copy_name(index, level)
            copies.append({
                "name":   name,
                "ports":  copy_ports(name, netlist, inputs),
                "probe":  probe_name(name, net, netlist.ports),
                "level":  f"{level * vdd:g}",
                "prints": " ".join(f"v({probe_name(name, other, netlist.ports)})" for other in nets),
            })
    return env.get_template("nodes_op.sp.j2").render(
        cell=netlist.cell, vector_text=vector_text(vector),
        identity=identity, models=models, process=process, temp_c=temp_c, iterations=ITERATIONS,
        subckt=subckt_text(netlist), vdd=f"{vdd:g}",
        inputs=[(pin, f"{level * vdd:g}") for pin, level in vector], copies=copies,
    )


def parse_op(output: str) -> dict[str, float]:
    stepping = STEPPING.search(output)
    if stepping:
        raise SteppingError(f"operating point fell back to {stepping.group(0)}, which drops .nodeset")
    if "siqra: op begin" not in output or "siqra: op end" not in output:
        raise MeasureError("operating point printed no node voltages")
    body = output.split("siqra: op begin", 1)[1].split("siqra: op end", 1)[0]
    values = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed line in operating point: {line.strip()!r}")
        name = match.group(1).lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        values[name] = float(match.group(2))
    if not values:
        raise MeasureError("operating point printed no node voltages")
    return values


# ----------------------------------------------------------------------------
# Analysis of one vector
# ----------------------------------------------------------------------------

class Groups:
    """Union-find of nets joined through devices that are on."""

    def __init__(self, nets):
        self.parent = {net: net for net in nets}

    def find(self, net: str) -> str:
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first: str, second: str) -> None:
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def members(self, root: str) -> list[str]:
        return sorted(net for net in self.parent if self.find(net) == root)


def strongly_connected(edges: dict[str, set[str]]) -> list[set[str]]:
    index, low, stack, on_stack, found = {}, {}, [], set(), []
    counter = itertools.count()

    def visit(node):
        index[node] = low[node] = next(counter)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            component = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.add(member)
                if member == node:
                    break
            found.append(component)

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


@dataclass(frozen=True)
class VectorLoop:
    nets: tuple[str, str]
    vector: tuple[tuple[str, int], ...]


def analyse_vector(netlist: Netlist, spec: CellSpec, vector, copies: dict, vdd: float) -> list[VectorLoop]:
    """Loops under one vector; copies maps (net, level) to that copy's node voltages."""
    margin  = RAIL_SHARE * vdd
    inputs  = dict(vector)
    nets    = candidate_nets(netlist, spec)
    sources = set(SUPPLIES) | set(inputs)

    def level(net: str, copy) -> float:
        if net in SUPPLIES:
            return vdd if SUPPLIES[net] == "vdd" else 0.0
        if net in inputs:
            return inputs[net] * vdd
        return copies[copy][net]

    bistable = {net for net in nets
                if copies[(net, 0)][net] <= margin and copies[(net, 1)][net] >= vdd - margin}
    varying  = set()
    for net in nets:
        seen = [values[net] for values in copies.values()]
        if max(seen) - min(seen) > margin:
            varying.add(net)

    first = next(iter(copies))

    def state(device: Transistor) -> str:
        if device.gate in varying:
            return "data"
        gate = level(device.gate, first)
        on = gate > vdd / 2 if device.polarity == "n" else gate < vdd / 2
        return "on" if on else "off"

    states = {device.name: state(device) for device in netlist.transistors}

    # static pass devices
    groups = Groups(nets)
    for device in netlist.transistors:
        if states[device.name] == "on" and device.drain not in sources and device.source not in sources:
            groups.join(device.drain, device.source)

    neighbours: dict[str, list[str]] = {}
    for device in netlist.transistors:
        if states[device.name] != "off":
            neighbours.setdefault(device.drain, []).append(device.source)
            neighbours.setdefault(device.source, []).append(device.drain)

    def reaches_source(start: str, avoid: str) -> bool:
        if start in sources:
            return True
        if groups.find(start) == avoid:
            return False
        seen, todo = {start}, [start]
        while todo:
            for other in neighbours.get(todo.pop(), ()):
                if other in sources:
                    return True
                if other in seen or groups.find(other) == avoid:
                    continue
                seen.add(other)
                todo.append(other)
        return False

    # stage graph
    edges: dict[str, set[str]] = {}
    drivers: dict[tuple[str, str], set[str]] = {}
    for device in netlist.transistors:
        if states[device.name] != "data":
            continue
        origin = groups.find(device.gate)
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            if near in sources:
                continue
            target = groups.find(near)
            if target == origin or not reaches_source(far, target):
                continue
            edges.setdefault(origin, set()).add(target)
            drivers.setdefault((origin, target), set()).add(device.gate)

    found = []
    for component in strongly_connected(edges):
        if len(component) < 2:
            continue
        if not any(net in bistable for root in component for net in groups.members(root)):
            continue
        if len(component) != 2:
            members = sorted(net for root in component for net in groups.members(root))
            raise NodeSearchError(f"{netlist.cell}: loop of {len(component)} nodes ({', '.join(members)})")
        first_root, second_root = sorted(component)
        strike = []
        for origin, target in ((first_root, second_root), (second_root, first_root)):
            gates = sorted(drivers[(origin, target)] & bistable)
            if len(gates) != 1:
                raise NodeSearchError(
                    f"{netlist.cell}: node {', '.join(groups.members(origin))} has "
                    f"{len(gates)} bistable nets driving its loop")
            strike.append(gates[0])
        found.append(VectorLoop(tuple(sorted(strike)), tuple(vector)))
    return found


# ----------------------------------------------------------------------------
# Loops of one cell
# ----------------------------------------------------------------------------

def output_level(copies: dict, net: str, level: int, output: str, vdd: float) -> int:
    value = copies[(net, level)][output]
    if value >= vdd * (1 - RAIL_SHARE):
        return 1
    if value <= vdd * RAIL_SHARE:
        return 0
    raise NodeSearchError(f"data output at {value:.3f} V, off both rails, with {net} held at {level}")


class SteppingError(Verdict):
    """An operating point that needed gmin or source stepping, which drops .nodeset."""


def hold_weight(vector, clock: str) -> tuple:
    others = [level for pin, level in vector if pin != clock]
    return (sum(others), tuple(level for _, level in vector))


def choose_loops(netlist: Netlist, spec: CellSpec, per_vector: dict, vdd: float,
                 unsolved=()) -> list[Loop]:
    """per_vector maps each solved vector to (its loops, its copies keyed by (net, level)).

    A vector in unsolved had no usable operating point; it may only be one that could not be a
    hold vector, that is one with more non-clock inputs at 1 than the hold vector of its clock level.
    """
    by_nets: dict[tuple[str, str], list] = {}
    for vector, (found, _) in per_vector.items():
        for loop in found:
            by_nets.setdefault(loop.nets, []).append(vector)

    loops, names, roles = [], {}, {}
    for nets, held in sorted(by_nets.items()):
        hold = min(held, key=lambda vector: hold_weight(vector, spec.clock))
        clock_level = dict(hold).get(spec.clock)
        if clock_level is None:
            raise NodeSearchError(f"{netlist.cell}: clock pin {spec.clock} is not an input")
        for vector in unsolved:
            if dict(vector).get(spec.clock) == clock_level and \
                    hold_weight(vector, spec.clock)[0] <= hold_weight(hold, spec.clock)[0]:
                raise NodeSearchError(
                    f"{netlist.cell}: no operating point at {vector_text(vector)}, which could hold a loop")
        name = spec.loop_name(clock_level)
        if name in names:
            raise NodeSearchError(
                f"{netlist.cell}: two loops named {name}: {'/'.join(names[name])} and {'/'.join(nets)}")
        names[name] = nets

        _, copies = per_vector[hold]
        nodes = []
        for net in nets:
            bit = output_level(copies, net, 1, spec.output, vdd)
            role = f"{name}.{'q' if bit else 'qb'}"
            if net in roles:
                raise NodeSearchError(f"{netlist.cell}: net {net} gets two roles, {roles[net]} and {role}")
            roles[net] = role
            nodes.append(StorageNode(role, net))
        if nodes[0].role == nodes[1].role:
            raise NodeSearchError(f"{netlist.cell}: both nodes of loop {name} read as {nodes[0].role}")
        nodes.sort(key=lambda node: node.role)
        loops.append(Loop(netlist.cell, name, tuple(hold), tuple(nodes)))

    found = sorted(loop.name for loop in loops)
    if found != sorted(spec.loops):
        raise NodeSearchError(
            f"{netlist.cell}: expected loops {', '.join(sorted(spec.loops))}, "
            f"found {', '.join(found) or 'none'}")
    return sorted(loops, key=lambda loop: spec.loops.index(loop.name))


def copies_from_op(values: dict[str, float], netlist: Netlist, spec: CellSpec) -> dict:
    """Node voltages of each copy, keyed by (net, level) and then by net name or probe."""
    nets = candidate_nets(netlist, spec)
    copies = {}
    for index, held in enumerate(nets):
        for level in (0, 1):
            name = copy_name(index, level)
            table = {}
            for net in nets:
                probe = probe_name(name, net, netlist.ports)
                if probe not in values:
                    raise MeasureError(f"operating point lacks {probe}")
                table[net] = values[probe]
            copies[(held, level)] = table
    return copies


# ----------------------------------------------------------------------------
# Roles across the drives of a family
# ----------------------------------------------------------------------------

def match_roles(cell: str, study: list[Loop], variant: list[Loop]) -> dict[str, str]:
    """Net of each of the study cell's roles in a drive variant, matched by loop and level, never by net name."""
    wanted = [(loop.name, node.role) for loop in study for node in loop.nodes]
    found: dict[tuple[str, str], list[str]] = {}
    for loop in variant:
        for node in loop.nodes:
            found.setdefault((loop.name, node.role), []).append(node.net)

    extra = sorted(set(found) - set(wanted))
    if extra:
        raise NodeSearchError(f"{cell}: loop {extra[0][0]} role {extra[0][1]} is not one of its family's study cell")
    nets = {}
    for name, role in wanted:
        matched = sorted(found.get((name, role), []))
        if not matched:
            raise NodeSearchError(f"{cell}: role {role} of loop {name} matches no net")
        if len(matched) > 1:
            raise NodeSearchError(f"{cell}: role {role} of loop {name} matches {len(matched)} nets, "
                                  f"{', '.join(matched)}")
        nets[role] = matched[0]
    return nets
