"""Stages of a cell's pass networks, read from its schematic, and the input edges that move each pass node."""

from dataclasses import dataclass

from .. import netlist
from . import StudyError


@dataclass(frozen=True)
class Route:
    """One way through a pass network: the gates in series and the net at its far end."""
    gates: tuple
    source: str

    @property
    def nets(self):
        return self.gates + (self.source,)


@dataclass(frozen=True)
class Stage:
    """A pass node with the restored net that its inverter drives, its routes and its depth in the cell."""
    output: str
    node: str
    routes: tuple
    depth: int

    @property
    def inputs(self):
        found = []
        for route in self.routes:
            found += [net for net in route.nets if net not in netlist.SUPPLIES and net not in found]
        return found


@dataclass(frozen=True)
class Move:
    """A pass node moved by one edge, with the rails whose 50% crossings time it."""
    output: str
    direction: str
    rails: tuple


def _routes(schematic, node, ends, toward=None, gates=(), depth=0):
    if depth >= 2:
        raise StudyError(f"{schematic.name}: more than two pass devices in series before {node}")
    found = []
    for gate, other in netlist.pass_devices(schematic, node):
        # a route through both rails of a pair never conducts, as from level 2 back to the complement node
        if other == toward or complement(gate) in gates:
            continue
        if other in ends:
            found.append(Route(gates + (gate,), other))
        else:
            found += _routes(schematic, other, ends, node, gates + (gate,), depth + 1)
    return found


def stages(schematic):
    """Every restoring inverter of a schematic as a Stage, keyed by the net that it drives.

    A stage fed only by cell inputs has depth 1, and a stage fed by a restored net one more than the
    stage that drives that net.
    """
    restored = netlist.inverters(schematic)
    ends = set(schematic.ports) | set(restored) | set(netlist.SUPPLIES)
    found, open_stages = {}, []

    def visit(output):
        if output in found:
            return found[output]
        if output in open_stages:
            raise StudyError(f"{schematic.name}: the stage driving {output} feeds its own input")
        open_stages.append(output)
        node = restored[output]
        # a buffer's input is a cell input or a restored net itself, with no pass device before it
        routes = (Route((), node),) if node in ends else tuple(_routes(schematic, node, ends))
        if not routes:
            raise StudyError(f"{schematic.name}: pass node {node} has no pass device")
        depth = 1 + max((visit(net).depth for route in routes for net in route.nets if net in restored), default=0)
        open_stages.pop()
        found[output] = Stage(output, node, routes, depth)
        return found[output]

    for output in restored:
        visit(output)
    return {output: found[output] for output in sorted(found)}


def values(stages_of_cell, state):
    """Logic value of every input, restored net and pass node of a cell in one input state."""
    found = dict(state)
    found.update(netlist.SUPPLIES)

    def value(net):
        if net in found:
            return found[net]
        if net not in stages_of_cell:
            raise StudyError(f"no value for {net}: it is neither an input nor a restored net")
        stage = stages_of_cell[net]
        passed = {value(route.source) for route in stage.routes if all(value(gate) for gate in route.gates)}
        if len(passed) != 1:
            held = " ".join(f"{pin}={level}" for pin, level in state.items())
            problem = "no route conducts" if not passed else "routes conduct both levels"
            raise StudyError(f"pass node {stage.node} has no level at {held}: {problem}")
        found[stage.node] = passed.pop()
        found[net] = 1 - found[stage.node]
        return found[net]

    for output in stages_of_cell:
        value(output)
    return found


def complement(net):
    return net[:-2] if net.endswith("_N") else f"{net}_N"


def driving_rails(stage, before, after):
    """The rails whose edges move a pass node, each on the rail of its pair that moves the node's way.

    The routes that conduct after the edge decide the node's new level, so every net of theirs that
    moves is counted, and the node is timed from the latest of them.
    """
    rising = after[stage.node] > before[stage.node]
    moved = []
    for route in stage.routes:
        if not all(after[gate] for gate in route.gates):
            continue
        moved += [net for net in route.nets if net not in netlist.SUPPLIES and before[net] != after[net] and net not in moved]
    if not moved:
        raise StudyError(f"pass node {stage.node} {'rises' if rising else 'falls'} while no input of its stage "
                         f"({' '.join(stage.inputs)}) moves")
    return tuple(net if (after[net] > before[net]) == rising else complement(net) for net in moved)


def moves(stages_of_cell, before, after):
    """The pass nodes that an edge moves from the state before to the state after."""
    old, new = values(stages_of_cell, before), values(stages_of_cell, after)
    found = []
    for output, stage in stages_of_cell.items():
        if old[stage.node] != new[stage.node]:
            direction = "rise" if new[stage.node] > old[stage.node] else "fall"
            found.append(Move(output, direction, driving_rails(stage, old, new)))
    return found
