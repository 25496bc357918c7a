"""Characterisation of one cell at one corner, in one ngspice process."""

import dataclasses
import hashlib
import itertools
import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, netlist
from ..library import lookup
from ..rules import Kit
from . import CharError, bench
from .bench import Event
from .session import Session

SLEWS = (0.02e-9, 0.05e-9, 0.12e-9, 0.3e-9, 0.6e-9)
# the top covers two of the library's largest input pins and 10 fF of channel (liberty.load_range)
LOADS = (1e-15, 4e-15, 12e-15, 36e-15, 110e-15)
# a cell with more edges than this finds each arc's slowest side state from DC before it tries the histories
FULL_SEARCH = 100
# edges run in one ngspice process at the corners of the grid or over it; a cell with more has them shared
# out over the workers
SHARE = 8
SEARCHES = ("full", "reduced", "dc")
# an edge within this share of its arc's slowest at the middle point is run at the corners of the grid too,
# because the slowest side state at a corner can trail at the middle (npx_cmp42's C_N from X4, 20 ps and 1 fF)
CONTEST = 0.01
# an edge this close to the slowest at a point holds that point's entry: the simulation cannot order them
TIE = 0.5e-12


@dataclass(frozen=True)
class Arc:
    pair: str
    output: str
    edge: str


def slowest(candidates):
    """The key of the slowest candidate, from (key, delay) pairs; the first of equal delays wins."""
    candidates = list(candidates)
    if not candidates:
        raise CharError("no candidate side state")
    worst_key, worst = candidates[0]
    for key, delay in candidates[1:]:
        if delay > worst:
            worst_key, worst = key, delay
    return worst_key


def choose(middle):
    """The slowest event of every arc, from the events measured at the middle grid point."""
    candidates = {}
    for event, (edges, figures) in middle.items():
        for output, edge in edges.items():
            arc = Arc(event.pair, output, edge)
            candidates.setdefault(arc, []).append((event, figures["outputs"][output]["delay"]))
    return {arc: slowest(found) for arc, found in candidates.items()}


def contenders(middle, share=CONTEST):
    """The edges of every arc whose delay at the middle point is within share of its slowest, slowest first."""
    candidates = {}
    for event, (edges, figures) in middle.items():
        for output, edge in edges.items():
            candidates.setdefault(Arc(event.pair, output, edge), []).append((event, figures["outputs"][output]["delay"]))
    found = {}
    for arc, measured in candidates.items():
        worst = max(delay for _, delay in measured)
        near = [(event, delay) for event, delay in measured if delay >= worst * (1 - share)]
        found[arc] = [event for event, _ in sorted(near, key=lambda item: -item[1])]
    return found


def finalists(contest, grids, points, kept=(), tie=TIE):
    """The edges of every arc that are swept, in their order of contest: the kept ones, then the fewest further
    edges that give every arc at every point an edge within tie of its slowest contender there.

    grids maps each contending edge to its figures at the points, by (slew, load) index. Each further edge is
    the one that serves the most arcs and points still without one; of equal counts the first in contest wins.
    """
    order = list(dict.fromkeys([*kept, *(event for contending in contest.values() for event in contending)]))
    needs = []
    for arc, contending in contest.items():
        for point in points:
            delays = {event: grids[event][point]["outputs"][arc.output]["delay"] for event in contending}
            worst = max(delays.values())
            needs.append({event for event, delay in delays.items() if delay >= worst - tie})
    chosen = set(kept)
    needs = [need for need in needs if not need & chosen]
    while needs:
        served = Counter(event for need in needs for event in need)
        best = max(order, key=lambda event: served[event])
        chosen.add(best)
        needs = [need for need in needs if best not in need]
    return {arc: [event for event in contending if event in chosen] for arc, contending in contest.items()}


def leader(arc, events, grid_of, point):
    """The slowest of an arc's edges at one grid point; the first of equal delays wins."""
    return slowest((event, grid_of[event][point]["outputs"][arc.output]["delay"]) for event in events)


def pin_capacitance(middle, inputs, pairs, vdd):
    """Each input's greatest charge over swing, in pF, over the edges of its pair."""
    found = {pin: 0.0 for pin in inputs}
    for event, (_, figures) in middle.items():
        for pin in (event.pair, pairs[event.pair]):
            found[pin] = max(found[pin], abs(figures["drawn"][pin]) / vdd * 1e12)
    missing = [pin for pin, value in found.items() if value == 0.0]
    if missing:
        raise CharError(f"no edge measured on {', '.join(missing)}")
    return found


def switching(functions, pairs, event):
    before, after = event.state(pairs), event.state(pairs, after=True)
    edges = {}
    for output, function in functions.items():
        old, new = function.value(before), function.value(after)
        if old != new:
            edges[output] = "rise" if new > old else "fall"
    return edges


def edges_from_dc(pairs):
    for pair in pairs:
        others = [pin for pin in pairs if pin != pair]
        for rising in (True, False):
            for values in itertools.product((0, 1), repeat=len(others)):
                yield Event(pair, rising, tuple(zip(others, values))), others


def events(functions, pairs):
    """Every edge of every pair in every side state and history, with the outputs that it switches."""
    found = []
    for event, others in edges_from_dc(pairs):
        edges = switching(functions, pairs, event)
        if edges:
            found += [(dataclasses.replace(event, history=history), edges) for history in ["dc", "own"] + others]
    return found


def quiet_events(functions, pairs):
    """Every edge from DC that switches no output."""
    return [event for event, _ in edges_from_dc(pairs) if not switching(functions, pairs, event)]


def energy_shares(middle):
    """Every arc's share of the edge energy at the middle grid point in each side state in which its output
    makes its edge, from the edges that leave DC: the edge's energy shared equally among the outputs that it
    switches there. Returns {arc: {side state: share}}.
    """
    found = {}
    for event, (edges, figures) in middle.items():
        if event.history == "dc":
            for output, edge in edges.items():
                found.setdefault(Arc(event.pair, output, edge), {})[event.side] = figures["energy"] / len(edges)
    return {arc: dict(sorted(states.items())) for arc, states in found.items()}


def side_condition(sides, pairs, inputs):
    """A Liberty when that holds in the given side states alone."""
    states = []
    for side in sides:
        state = {}
        for pin, value in side:
            state[pin], state[pairs[pin]] = value, 1 - value
        states.append(" & ".join(pin if state[pin] else f"!{pin}" for pin in inputs if pin in state))
    return states[0] if len(states) == 1 else " | ".join(f"({state})" for state in states)


def scaled(grid, share, label, middle_point):
    """The kept edge's energies over the grid, scaled so that its middle point meets share."""
    reference = grid[middle_point]["energy"]
    if not reference > 0:
        raise CharError(f"{label}: the kept edge gives {reference * 1e15:.3g} fJ at the middle point, so its energies "
                        f"cannot be scaled to the mean share")
    return {point: figures["energy"] * share / reference for point, figures in grid.items()}


def pin_power(quiet, pairs, inputs):
    """Internal power of the input pins, from the edges that switch no output.

    quiet maps each such edge to its energies over the slews. A power analysis counts a toggle of each
    rail of the pair, so each rail carries half of the mean over the side states, and only in those states.
    """
    found = {}
    for true, complement in pairs.items():
        rising = [energies for event, energies in quiet.items() if event.pair == true and event.rising]
        falling = [energies for event, energies in quiet.items() if event.pair == true and not event.rising]
        sides = {direction: sorted({event.side for event in quiet if event.pair == true and event.rising == direction})
                 for direction in (True, False)}
        if sides[True] != sides[False]:
            raise CharError(f"{true} switches no output in other side states when it rises than when it falls")
        if not rising:
            continue
        condition = side_condition(sides[True], pairs, inputs)
        up = [sum(values) / len(values) / 2 for values in zip(*rising)]
        down = [sum(values) / len(values) / 2 for values in zip(*falling)]
        found[true] = {"when": condition, "rise": up, "fall": down}
        found[complement] = {"when": condition, "rise": down, "fall": up}
    return found


def search(every, measure, full, histories=True):
    """Figures at the middle grid point of the events that the search measures, by event.

    every is the list of events with their switched outputs, and measure gives the figures of one.
    The full search measures them all. The reduced search measures every side state from DC, takes
    each arc's slowest, and then tries the other histories in those side states only, unless
    histories is false.
    """
    if full:
        return {event: (edges, measure(event, edges)) for event, edges in every}
    middle = {event: (edges, measure(event, edges)) for event, edges in every if event.history == "dc"}
    if not middle:
        raise CharError("no edge from DC to start the search from")
    if not histories:
        return middle
    sides = {(event.pair, event.rising, event.side) for event in choose(middle).values()}
    for event, edges in every:
        if event.history != "dc" and (event.pair, event.rising, event.side) in sides:
            middle[event] = (edges, measure(event, edges))
    return middle


def full_search(every, mode, limit=FULL_SEARCH):
    """Whether the search measures every event: as asked, or when the cell has at most limit of them."""
    if mode is None:
        return len(every) <= limit
    return mode == "full"


def settled(edges, levels, vdd, share=0.1, final=False):
    """Empty when every switching output stands within share of VDD of its old rail, or with final of its new
    one, else what is out."""
    out = []
    for output, edge in edges.items():
        level = levels[output]
        high = (edge == "rise") == final
        if (level < (1 - share) * vdd) if high else (level > share * vdd):
            out.append(f"{output} is at {level:.3f} V")
    return ", ".join(out)


def supply_energy(vdd, supply, leakage, rising_load):
    """Energy of one edge in J from the cell's own supply, the figure of the Liberty power tables.

    supply is the charge drawn from VDD in the window, leakage the leakage energy over the window and
    rising_load the load capacitance that the edge charges to VDD. The charge that the inputs draw is
    left to the driving nets, which a power analysis charges through the pins' capacitance.
    """
    return vdd * supply - leakage - rising_load * vdd ** 2


def edge_energy(vdd, supply, drawn, after, leakage, rising_load):
    """Energy of one edge in J with the charge that the inputs draw, as a driver would supply it.

    drawn is the charge that each input pin delivers and after the input levels at the end of the
    window. A driver takes an input's charge from VDD only while the pin is high or rising, so a pin
    held low or falling counts none.
    """
    given = sum(max(0.0, charge) for pin, charge in drawn.items() if after[pin])
    return supply_energy(vdd, supply, leakage, rising_load) + vdd * given


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Characteriser:
    def __init__(self, name, corner, build, kit_name="ihp-sg13g2", slews=SLEWS, loads=LOADS, search=None,
                 settings=None, extracted=None, header=None):
        self.slews, self.loads = tuple(slews), tuple(loads)
        self.settings = settings or bench.SETTINGS
        self.lengthened = 0
        if search is not None and search not in SEARCHES:
            raise CharError(f"unknown search '{search}' (searches: {', '.join(SEARCHES)})")
        self.search = search
        self.middle = (self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2])
        self.kind = lookup(name)
        self.name = self.kind.name
        self.corner = corner
        self.build = Path(build) if build is not None else None
        self.extracted = Path(extracted) if extracted is not None else self.build / "extracted" / f"{self.name}.spice"
        if not self.extracted.is_file():
            raise CharError(f"{self.name}: no extracted netlist {self.extracted} (run signoff extract first)")
        self.header = header
        try:
            # ngspice passes over some garbled lines without a word, so the reader of the studies sees the netlist first
            extracted = netlist.parse(self.extracted.read_text(), str(self.extracted), name=self.name, parasitics=True).ports
            schematic = netlist.read(ROOT / "cells" / f"{self.name}.spice")
            self.functions = {output: netlist.output_function(schematic, output) for output in self.kind.outputs}
            for output, function in self.functions.items():
                netlist.check_function(function, self.kind.outputs[output], self.kind.inputs, f"{self.name} {output}")
        except netlist.NetlistError as error:
            raise CharError(str(error)) from None
        if extracted != schematic.ports:
            raise CharError(f"{self.name}: {self.extracted} has ports {' '.join(extracted)}, the schematic {' '.join(schematic.ports)}")
        self.ports = schematic.ports
        self.inputs = self.kind.inputs
        self.outputs = list(self.kind.outputs)
        self.pairs = netlist.pairs(self.inputs)
        # a bench that measures edges alone has no build, and so no area
        self.area = lef_area(self.build / "lef" / f"{self.name}.lef") if self.build is not None else None
        self.kit = Kit(kit_name)
        self.vdd = corner.vdd

    def deck(self):
        return bench.deck(self.name, self.ports, self.inputs, self.outputs, self.extracted.resolve(), self.corner, self.kit,
                          self.settings, self.header)

    def session(self, folder):
        return Session(Path(folder), self.deck(), bench.init_lines(self.kit))

    def run(self, folder):
        """The whole characterisation in one ngspice process."""
        plan = self.plan(folder, every_phase=True)
        return self.result(plan, plan["tables"], plan["seconds"])

    @property
    def middle_point(self):
        return len(self.slews) // 2, len(self.loads) // 2

    @property
    def corner_points(self):
        """The corners of the grid, by (slew, load) index, where they are not its middle."""
        last = (len(self.slews) - 1, len(self.loads) - 1)
        found = dict.fromkeys((i, j) for i in (0, last[0]) for j in (0, last[1]))
        return [point for point in found if point != self.middle_point]

    def plan(self, folder, every_phase=False):
        """Leakage, the search at the middle point and each arc's contending edges, in one ngspice process.

        The contenders' runs at the corners of the grid and the sweep of the finalists follow in the same
        process when every_phase is set or the contenders fit one share; otherwise the plan lists them for
        screen_part and sweep_part to share out.
        """
        started = time.process_time()
        session = self.session(folder)
        try:
            leakage = self.leakage(session)
            every = events(self.functions, self.pairs)
            full = full_search(every, self.search)
            middle = search(every, lambda event, edges: self.measure(session, event, edges, *self.middle, leakage), full,
                            histories=self.search != "dc")
            choice = choose(middle)
            contest = contenders(middle)
            screened = list(dict.fromkeys(event for contending in contest.values() for event in contending))
            load_value = self.middle[1]
            quiet = {event: [self.measure(session, event, {}, slew, load_value, leakage)["energy"] for slew in self.slews]
                     for event in quiet_events(self.functions, self.pairs)}
            plan = {"leakage": leakage, "middle": middle, "choice": choice, "contest": contest, "screened": screened,
                    "full": full, "quiet": quiet, "events": len(every), "grids": None, "finals": None, "kept": None,
                    "tables": None}
            if every_phase or len(screened) <= SHARE:
                self.settle(plan, self.screen(session, screened, middle, leakage))
                plan["tables"] = self.sweep(session, plan["kept"], plan["grids"], middle, leakage)
        finally:
            spice_seconds = session.close()
        plan["seconds"] = spice_seconds + time.process_time() - started
        plan["runs"] = self.count(session)
        return plan

    def settle(self, plan, grids):
        """The finalists of a plan from its contenders' figures at the corners and middle of the grid."""
        plan["grids"] = grids
        plan["finals"] = finalists(plan["contest"], grids, [self.middle_point] + self.corner_points,
                                   kept=plan["choice"].values())
        plan["kept"] = list(dict.fromkeys(event for finals in plan["finals"].values() for event in finals))

    def screen_part(self, folder, plan, screened):
        """Some contenders of a plan at the corners of the grid, in an ngspice process of their own."""
        return self._part(folder, lambda session: self.screen(session, screened, plan["middle"], plan["leakage"]))

    def sweep_part(self, folder, plan, kept):
        """Tables of some of a plan's finalists, in an ngspice process of their own, the seconds spent and the runs."""
        return self._part(folder, lambda session: self.sweep(session, kept, plan["grids"], plan["middle"], plan["leakage"]))

    def _part(self, folder, job):
        started = time.process_time()
        session = self.session(folder)
        try:
            found = job(session)
        finally:
            spice_seconds = session.close()
        return found, spice_seconds + time.process_time() - started, self.count(session)

    def count(self, session):
        return {"transients": session.runs["tran"], "points": session.runs["op"], "lengthened": self.lengthened}

    def result(self, plan, tables, seconds, runs=None):
        middle, choice = plan["middle"], plan["choice"]
        missing = [event.label() for event in plan["kept"] if event not in tables]
        if missing:
            raise CharError(f"{self.name}: no tables for {', '.join(missing)}")
        capacitance = pin_capacitance(middle, self.inputs, self.pairs, self.vdd)
        try:
            powers = pin_power(plan["quiet"], self.pairs, self.inputs)
        except CharError as error:
            raise CharError(f"{self.name}: {error}") from None
        inputs = {}
        for pin in self.inputs:
            inputs[pin] = {"capacitance": capacitance[pin]}
            if pin in powers:
                inputs[pin]["power"] = {"when": powers[pin]["when"], "rise": [value * 1e12 for value in powers[pin]["rise"]],
                                        "fall": [value * 1e12 for value in powers[pin]["fall"]]}
        return {
            "cell": self.name,
            "corner": self.corner.name,
            "process": self.corner.process,
            "vdd": self.vdd,
            "temp": self.corner.temp,
            "res": self.corner.res,
            "cap": self.corner.cap,
            "area": self.area,
            "netlist": digest(self.extracted),
            "slews": [value * 1e9 for value in self.slews],
            "loads": [value * 1e12 for value in self.loads],
            "inputs": inputs,
            "outputs": self.output_views(choice, plan["finals"], tables, energy_shares(middle)),
            "leakage": [{"when": when, "value": value} for when, value in plan["leakage"].items()],
            "choices": {f"{arc.pair} {arc.output} {arc.edge}": event.label() for arc, event in choice.items()},
            "finalists": {f"{arc.pair} {arc.output} {arc.edge}": [event.label() for event in events]
                          for arc, events in plan["finals"].items()},
            "search": {"kind": "full" if plan["full"] else self.search or "reduced", "events": plan["events"],
                       "measured": len(middle), "screened": len(plan["screened"]), "swept": len(tables)},
            "settings": dataclasses.asdict(self.settings),
            "seconds": seconds,
            "runs": runs or plan["runs"],
        }

    def measure(self, session, event, edges, slew, load_value, leakage):
        settings = self.settings
        while True:
            commands, names, timing = bench.transient_commands(event, self.pairs, edges, self.vdd, slew, load_value,
                                                               self.outputs, settings)
            ends = session.values(commands, names)
            late = settled(edges, {output: ends[f"e_{bench.node(output)}"] for output in edges}, self.vdd, bench.BAND,
                           final=True)
            if not late:
                break
            if settings.settle >= bench.LATEST:
                raise CharError(f"{self.name}: {late} {settings.settle * 1e9:g} ns after {event.label()}, at "
                                f"{slew * 1e9:g} ns and {load_value * 1e15:g} fF; the edge has not settled")
            # a short run is never measured: the same edge runs again to the longest length
            settings = settings.lengthened()
            self.lengthened += 1
        values = session.values(*bench.measure_commands(event, edges, self.vdd, timing))
        starts = {output: values[f"v_{bench.node(output)}"] for output in edges}
        unsettled = settled(edges, starts, self.vdd)
        if unsettled:
            raise CharError(f"{self.name}: {unsettled} when {event.label()} starts, at {slew * 1e9:g} ns and "
                            f"{load_value * 1e15:g} fF; the earlier edge has not settled")
        entered = session.values(*bench.band_commands(edges, self.vdd))
        stop = bench.window_end(timing, entered.values())
        charges = session.values(*bench.charge_commands(timing, stop))
        figures = {}
        for output in edges:
            figures[output] = {"delay": values[f"d_{bench.node(output)}"], "slew": values[f"s_{bench.node(output)}"]}
        drawn = {pin: -charges[f"q_{bench.node(pin)}"] for pin in timing.points}
        before = when(event.state(self.pairs), self.inputs)
        rises = sum(1 for edge in edges.values() if edge == "rise")
        leaked = leakage[before] * 1e-12 * (stop - timing.edge_start)
        energy = supply_energy(self.vdd, -charges["q_vdd"], leaked, load_value * rises)
        total = edge_energy(self.vdd, -charges["q_vdd"], drawn, event.state(self.pairs, after=True), leaked,
                            load_value * rises)
        return {"outputs": figures, "energy": energy, "total": total, "drawn": drawn, "closes": stop - timing.middle}

    def screen(self, session, screened, middle, leakage):
        """Figures of the contenders at the corners of the grid, beside those of the search at its middle."""
        grids = {}
        for event in screened:
            edges, figures = middle[event]
            grid = {self.middle_point: figures}
            for i, j in self.corner_points:
                grid[i, j] = self.measure(session, event, edges, self.slews[i], self.loads[j], leakage)
            grids[event] = grid
        return grids

    def sweep(self, session, kept, grids, middle, leakage):
        """Figures of the finalists over the whole grid, beside those already run."""
        tables = {}
        for event in kept:
            edges = middle[event][0]
            grid = dict(grids[event])
            for i, slew in enumerate(self.slews):
                for j, load_value in enumerate(self.loads):
                    if (i, j) not in grid:
                        grid[i, j] = self.measure(session, event, edges, slew, load_value, leakage)
            tables[event] = {(i, j): grid[i, j] for i in range(len(self.slews)) for j in range(len(self.loads))}
        return tables

    def leakage(self, session):
        found = {}
        for state in netlist.legal_states(self.inputs):
            commands, names = bench.operating_point(state, self.vdd)
            values = session.values(commands, names)
            power = -self.vdd * values[f"i({bench.source('VDD')})"]
            power -= sum(state[pin] * self.vdd * values[f"i({bench.source(pin)})"] for pin in state)
            found[when(state, self.inputs)] = power * 1e12
        return found

    def output_views(self, choice, finals, tables, shares):
        """Each arc's delay and transition from its slowest finalist at every grid point, and its energy in each
        side state from the edge kept at the middle point, scaled to that state's share."""
        views = {}
        for output in self.outputs:
            function = self.functions[output]
            arcs = []
            for pin in [port for port in self.inputs if port in function.pins()]:
                pair = self.pair_of(pin)
                arc = {"related": pin, "sense": netlist.sense(function, pin, self.inputs)}
                for edge in ("rise", "fall"):
                    key = Arc(pair, output, edge)
                    if key not in choice:
                        raise CharError(f"{self.name}: no edge of {pin} makes {output} {edge}")
                    leaders = {point: tables[leader(key, finals[key], tables, point)][point] for point in tables[choice[key]]}
                    arc[f"cell_{edge}"] = self.table(leaders, lambda point: point["outputs"][output]["delay"] * 1e9)
                    arc[f"{edge}_transition"] = self.table(leaders, lambda point: point["outputs"][output]["slew"] * 1e9)
                arc["power"] = self.power_groups(pair, pin, output, choice, tables, shares)
                arcs.append(arc)
            views[output] = {"function": function.liberty(), "arcs": arcs}
        return views

    def power_groups(self, pair, pin, output, choice, tables, shares):
        """The internal power of one arc, a group for each side state in which the pair's edge switches the output.

        A group's when holds in its side state alone; an arc of one side state needs none.
        """
        states = {edge: shares.get(Arc(pair, output, edge), {}) for edge in ("rise", "fall")}
        if not states["rise"] or list(states["rise"]) != list(states["fall"]):
            raise CharError(f"{self.name}: {pin} switches {output} in other side states when it rises than when it falls")
        found = []
        for side in states["rise"]:
            group = {"when": side_condition([side], self.pairs, self.inputs) if len(states["rise"]) > 1 else None}
            for edge in ("rise", "fall"):
                energies = scaled(tables[choice[Arc(pair, output, edge)]], states[edge][side],
                                  f"{self.name} {pin} to {output} {edge}", self.middle_point)
                group[f"{edge}_power"] = [[energies[i, j] * 1e12 for j in range(len(self.loads))]
                                          for i in range(len(self.slews))]
            found.append(group)
        return found

    def pair_of(self, pin):
        for true, complement in self.pairs.items():
            if pin in (true, complement):
                return true
        raise CharError(f"{self.name}: input {pin} has no complement, and only dual-rail inputs are characterised")

    def table(self, grid, figure):
        return [[figure(grid[i, j]) for j in range(len(self.loads))] for i in range(len(self.slews))]


def when(state, inputs):
    return " & ".join(pin if state[pin] else f"!{pin}" for pin in inputs)
