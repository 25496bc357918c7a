"""Series pass devices between an input or a supply and each restoring inverter, counted on the schematics."""

from dataclasses import dataclass
from pathlib import Path

from . import ROOT, netlist
from .netlist import SUPPLIES, NetlistError

LIMIT = 2


@dataclass(frozen=True)
class Stage:
    output: str
    node: str
    count: int
    path: tuple


@dataclass
class Count:
    cell: str
    origin: str
    stages: list

    @property
    def greatest(self):
        # the first of equal counts wins
        return max(self.stages, key=lambda stage: stage.count)


def locate(name):
    """The schematic of a cell name (xor2 or npx_xor2) in cells/, or the file itself when a path is given."""
    if name.endswith(".spice") or "/" in name:
        return Path(name)
    full = name if name.startswith("npx_") else f"npx_{name}"
    return ROOT / "cells" / f"{full}.spice"


def schematics():
    found = sorted((ROOT / "cells").glob("*.spice"))
    if not found:
        raise NetlistError(f"no schematics in {ROOT / 'cells'}")
    return found


def stages(schematic):
    """The greatest series count before each restoring inverter, in the order of the schematic."""
    cell = schematic.name
    restoring = netlist.inverters(schematic)
    if not restoring:
        raise NetlistError(f"{cell}: no restoring inverter to count pass devices before")
    members = netlist.restoring_devices(schematic)
    stray = [device.name for device in schematic.devices if device.kind == "p" and device.name not in members]
    if stray:
        raise NetlistError(f"{cell}: pMOS {', '.join(stray)} not part of a restoring inverter, so its paths cannot be counted")
    passing = merged([device for device in schematic.devices if device.kind == "n" and device.name not in members])
    ends = set(schematic.ports) | set(SUPPLIES) | set(restoring)
    return [Stage(output, node, *_longest(cell, output, passing, ends, node)) for output, node in restoring.items()]


def merged(devices):
    """One device for each set of devices in parallel on the same gate, as a folded device is written."""
    found = {}
    for device in devices:
        found.setdefault((device.gate, frozenset((device.drain, device.source))), device)
    return list(found.values())


def complement(net):
    return net[:-2] if net.endswith("_N") else f"{net}_N"


def _longest(cell, output, devices, ends, start):
    """Count and path (end, device, node, ..., start) of the longest chain of pass devices that ends at start.

    A chain whose gates hold both rails of a pair never conducts, so it is not counted. Such chains
    cross from one pass node to its complement through the next level's select devices.
    """
    if start in ends:
        return 0, (start,)

    def walk(node, gates, nodes, arrived_by):
        touching = [device for device in devices if node in (device.drain, device.source) and device is not arrived_by]
        if not touching:
            raise NetlistError(f"{cell}: pass node {node} before the inverter driving {output} reaches no port, supply or restored net")
        best = None
        for device in touching:
            if complement(device.gate) in gates:
                continue
            other = device.source if device.drain == node else device.drain
            if other in ends:
                found = (1, (other, device.name, node))
            elif other in nodes:
                raise NetlistError(f"{cell}: pass devices form a loop through {other} ({device.name}) before the inverter driving {output}")
            else:
                deeper = walk(other, gates | {device.gate}, nodes | {other}, device)
                if deeper is None:
                    continue
                count, path = deeper
                found = (count + 1, path + (device.name, node))
            if best is None or found[0] > best[0]:
                best = found
        return best

    best = walk(start, frozenset(), frozenset({start}), None)
    if best is None:
        raise NetlistError(f"{cell}: no conducting chain of pass devices reaches the inverter driving {output}")
    return best


def check(path):
    path = Path(path)
    schematic = netlist.read(path)
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    return Count(schematic.name, str(shown), stages(schematic))


def lines(result):
    """The count of each inverter and the cell's greatest as 'name = number', with the path that sets it."""
    text = [f"series_{stage.output.lower()} = {stage.count}" for stage in result.stages]
    worst = result.greatest
    text += [
        f"series = {worst.count}",
        f"# series from the inverter driving {worst.output} (input {worst.node}), path {', '.join(worst.path)}",
    ]
    return text


def report(results):
    text = []
    for result in results:
        text.append(f"# {result.cell} ({result.origin})")
        text += lines(result)
    return text


def over(results):
    """Every inverter with more pass devices in series than the limit, as one line each."""
    return [f"{result.cell}: {stage.count} pass devices in series before the inverter driving {stage.output}, "
            f"more than {LIMIT} (path {', '.join(stage.path)})"
            for result in results for stage in result.stages if stage.count > LIMIT]
