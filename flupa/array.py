"""Abutment array: every listed cell beside every other across both shared rails, and above every other."""

import gdstk
import networkx

from .draw import Drawing
from .primitives import Sizes, via1, vwire
from .template import RAIL_WIDTH, Frame

NAME = "npx_abut"


def sequence(count):
    """Cell indices for a row of columns that puts every ordered pair on a VSS junction and on a VDD one.

    Even columns are drawn as they are and odd ones mirrored, so junctions alternate between a shared
    VSS rail and a shared VDD rail. An Eulerian circuit over (cell, column parity) covers every pair once.
    """
    graph = networkx.MultiDiGraph()
    for first in range(count):
        for second in range(count):
            for parity in (0, 1):
                graph.add_edge((first, parity), (second, 1 - parity))
    circuit = list(networkx.eulerian_circuit(graph, source=(0, 0)))
    return [circuit[0][0][0]] + [edge[1][0] for edge in circuit]


def stacking(bottom):
    """Second level: above each (cell, parity) of the bottom row, every cell once."""
    used = {}
    top = []
    for column, cell in enumerate(bottom):
        key = (cell, column % 2)
        taken = used.setdefault(key, [])
        choice = next((index for index in range(len(set(bottom))) if index not in taken), cell)
        taken.append(choice)
        top.append(choice)
    return top


def generate(kit, drawings):
    frame = Frame(kit)
    sizes = Sizes(kit)
    names = sorted(drawings)
    bottom = sequence(len(names))
    top = stacking(bottom)
    drawing = Drawing(kit, NAME)
    instances = []
    heights = []
    height = 0.0
    for column, (lower, upper) in enumerate(zip(bottom, top)):
        mirrored = column % 2 == 1
        x = frame.pitch * (column + 1) if mirrored else frame.pitch * column
        y = 0.0
        for level, index in enumerate((lower, upper)):
            cell = drawings[names[index]]
            reference = gdstk.Reference(cell.cell, (x, y), rotation=3.141592653589793 if mirrored else 0, x_reflection=mirrored)
            drawing.cell.add(reference)
            instances.append((f"x{column}_{level}", names[index]))
            y += cell.height
        heights.append(y)
        height = max(height, y)

        # a via1 on the reserved tracks 1 and 19, beside each rail, at the junction of the two levels
        junction = drawings[names[lower]].height
        for track in (1, 19):
            offset = frame.track(track)
            bus_x = x - offset if mirrored else x + offset
            vwire(drawing, bus_x, junction - sizes.m2_area / sizes.m2_width / 2, junction + sizes.m2_area / sizes.m2_width / 2)
            via1(drawing, bus_x, junction, upright=True)

    # rails of every column edge as pins of the top cell
    rail_half = RAIL_WIDTH / 2
    for edge in range(len(bottom) + 1):
        net = "VDD" if edge % 2 == 0 else "VSS"
        x = frame.pitch * edge
        top_of_edge = max(heights[column] for column in (edge - 1, edge) if 0 <= column < len(bottom))
        drawing.pin("Metal1", net, x - rail_half, 0, x + rail_half, top_of_edge)
    drawing.width = frame.pitch * len(bottom)
    drawing.height = height
    drawing.instances = instances
    return drawing


def schematic(drawing, ports):
    """SPICE netlist of the array from its placement list; every cell pin but the supplies is its own net."""
    lines = [f"* {NAME}: written by flupa.array from the placement list, not from the layout",
             f".subckt {NAME} VDD VSS"]
    for instance, cell in drawing.instances:
        nets = [pin if pin in ("VDD", "VSS") else f"{instance}_{pin}" for pin in ports[cell]]
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
