"""The delay and transition tables of a Liberty file against every edge of each arc, at the corners and middle of the grid."""

import json
import time
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..char import CharError
from ..char.cell import LOADS, SLEWS, Arc, Characteriser, events
from ..library import lookup
from ..workers import spread
from . import StudyError
from .power import read_table, read_text
from ..char import liberty

# (slew, load) indices of the grid points re-simulated: the four corners and the middle
POINTS = ((0, 0), (0, len(LOADS) - 1), (len(SLEWS) - 1, 0), (len(SLEWS) - 1, len(LOADS) - 1),
          (len(SLEWS) // 2, len(LOADS) // 2))
# the requirements' limit on a re-simulated Liberty entry
SHARE = 0.05
FLOOR = 2e-12
# edges whose delays lie this close are tied: the simulation cannot tell them apart, so either one's transition stands
TIE = 1e-12
# edges measured in one ngspice process
CHUNK = 40
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


@dataclass(frozen=True)
class Measured:
    """One edge at one grid point: its delay and transition into one output."""
    event: object
    delay: float
    transition: float


def allowed(reference):
    return max(SHARE * abs(reference), FLOOR)


def slowest(candidates, tie=TIE):
    """The slowest delay of an arc's edges and the transitions of every edge tied with it, slowest first."""
    candidates = list(candidates)
    if not candidates:
        raise StudyError("no edge of the arc was measured")
    worst = max(candidate.delay for candidate in candidates)
    tied = sorted((candidate for candidate in candidates if candidate.delay >= worst - tie), key=lambda item: -item.delay)
    return worst, tied


def judge(table_delay, table_transition, candidates, tie=TIE):
    """How far a table entry lies from the slowest edge, as a share of the limit (1.0 at the limit).

    The delay is held to the slowest edge's, and the transition to that of the nearest edge tied with it.
    """
    worst, tied = slowest(candidates, tie)
    delay_error = table_delay - worst
    nearest = min(tied, key=lambda candidate: abs(table_transition - candidate.transition) / allowed(candidate.transition))
    transition_error = table_transition - nearest.transition
    return {
        "delay": worst,
        "delay_error": delay_error,
        "delay_score": abs(delay_error) / allowed(worst),
        "event": tied[0].event.label(),
        "transition": nearest.transition,
        "transition_error": transition_error,
        "transition_score": abs(transition_error) / allowed(nearest.transition),
        "tied": len(tied),
    }


def read_tables(path, name, inputs, outputs, slews=SLEWS, loads=LOADS):
    """The delay and transition tables of one cell, by (related pin, output, edge, kind), from a Liberty file."""
    library = liberty.parse(read_text(path, "Liberty file"), str(path))
    templates = {group.names[0]: group for group in library.find("lu_table_template") if group.names}
    cells = [cell for cell in library.find("cell") if cell.names == [name]]
    if len(cells) != 1:
        raise StudyError(f"{path}: {'no' if not cells else 'more than one'} cell {name}")
    pins = {pin.names[0]: pin for pin in cells[0].find("pin")}
    found = {}
    for output in outputs:
        if output not in pins:
            raise StudyError(f"{path}: {name} has no pin {output}")
        for timing in pins[output].find("timing"):
            related = timing.attributes.get("related_pin")
            if related not in inputs:
                raise StudyError(f"{path}: {name} {output} has a timing group related to {related!r}")
            for (edge, kind), table_name in TABLES.items():
                label = f"{path}: {name} {related} to {output} {table_name}"
                groups = timing.find(table_name)
                if len(groups) != 1:
                    raise StudyError(f"{label}: {len(groups)} tables")
                table = read_table(groups[0], templates, label)
                if table.variables != (SLEW_VARIABLE, LOAD_VARIABLE):
                    raise StudyError(f"{label}: variables {', '.join(table.variables)}, not {SLEW_VARIABLE}, {LOAD_VARIABLE}")
                grid = ([value * 1e9 for value in slews], [value * 1e12 for value in loads])
                for axis, expected in zip(table.axes, grid):
                    if len(axis) != len(expected) or any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(axis, expected)):
                        raise StudyError(f"{label}: index {', '.join(f'{value:g}' for value in axis)} is not the grid's")
                found[related, output, edge, kind] = table
    arcs = {(related, output) for related, output, _, _ in found}
    if not arcs:
        raise StudyError(f"{path}: {name} has no timing group")
    return found


def _chunk(name, corner, netlist, header, point, chosen, folder):
    characteriser = Characteriser(name, corner, None, extracted=netlist, header=header)
    every = events(characteriser.functions, characteriser.pairs)
    session = characteriser.session(folder)
    started = time.process_time()
    try:
        leakage = characteriser.leakage(session)
        slew, load_value = SLEWS[point[0]], LOADS[point[1]]
        found = []
        for index in chosen:
            event, edges = every[index]
            figures = characteriser.measure(session, event, edges, slew, load_value, leakage)
            found.append((index, {output: (figures["outputs"][output]["delay"], figures["outputs"][output]["slew"])
                                  for output in edges}))
    finally:
        spice_seconds = session.close()
    return found, spice_seconds + time.process_time() - started, session.runs["tran"]


class Grid:
    """The check of one cell's Liberty file at one corner."""

    def __init__(self, name, corner, netlist, liberty_path, header=None, points=POINTS):
        self.kind = lookup(name)
        self.name = self.kind.name
        self.corner = corner
        self.netlist = Path(netlist)
        self.header = header
        self.points = tuple(points)
        try:
            characteriser = Characteriser(self.name, corner, None, extracted=self.netlist, header=header)
        except CharError as error:
            raise StudyError(str(error)) from None
        self.inputs = characteriser.inputs
        self.outputs = characteriser.outputs
        self.pairs = characteriser.pairs
        self.every = events(characteriser.functions, self.pairs)
        self.pair_of = characteriser.pair_of
        self.liberty = Path(liberty_path)
        self.tables = read_tables(self.liberty, self.name, self.inputs, self.outputs)

    def tasks(self, folder):
        tasks = []
        for number, point in enumerate(self.points):
            for start in range(0, len(self.every), CHUNK):
                chosen = list(range(start, min(start + CHUNK, len(self.every))))
                tasks.append((self.name, self.corner, self.netlist, self.header, point, chosen,
                              Path(folder) / f"point{number}" / f"edges{start}"))
        return tasks

    def measure(self, folder, jobs=1):
        """Delay and transition of every edge into each output it switches, by grid point and edge index."""
        tasks = self.tasks(folder)
        found, failures = spread(_chunk, tasks, jobs, CharError, lambda task: f"{task[0]} at {self.describe(task[4])}")
        if failures:
            raise StudyError("; ".join(failures))
        measured = {point: {} for point in self.points}
        seconds, runs = 0.0, 0
        for task, (records, spent, count) in zip(tasks, found):
            measured[task[4]].update(records)
            seconds += spent
            runs += count
        return measured, seconds, runs

    def run(self, folder, jobs=1):
        folder = Path(folder)
        (folder / "result.json").unlink(missing_ok=True)
        measured, seconds, runs = self.measure(folder, jobs)
        result = {
            "cell": self.name,
            "corner": self.corner.name,
            "liberty": str(self.liberty),
            "netlist": str(self.netlist),
            "edges": len(self.every),
            "points": [list(point) for point in self.points],
            "entries": self.compare(measured),
            "seconds": seconds,
            "runs": {"transients": runs, "points": 0, "sweeps": 0},
        }
        try:
            files.write(folder / "result.json", json.dumps(result, indent=1) + "\n")
        except OSError as error:
            raise StudyError(f"cannot write to {folder}: {files.reason(error)}") from None
        return result

    def compare(self, measured):
        """Every delay and transition entry at every point against the slowest measured edge of its arc there."""
        entries = []
        for point in self.points:
            found = measured[point]
            missing = len(self.every) - len(found)
            if missing:
                raise StudyError(f"{self.name}: {missing} edges not measured at {self.describe(point)}")
            arcs = {}
            for index, outputs in found.items():
                event, edges = self.every[index]
                for output, (delay, transition) in outputs.items():
                    edge = edges[output]
                    arcs.setdefault(Arc(event.pair, output, edge), []).append(Measured(event, delay, transition))
            for (related, output, edge, kind), table in sorted(self.tables.items()):
                if kind != "delay":
                    continue
                arc = Arc(self.pair_of(related), output, edge)
                if arc not in arcs:
                    raise StudyError(f"{self.name}: no edge of {related} makes {output} {edge}")
                delay = table.values[point[0]][point[1]] * 1e-9
                transition = self.tables[related, output, edge, "transition"].values[point[0]][point[1]] * 1e-9
                entry = judge(delay, transition, arcs[arc])
                entry.update({"related": related, "output": output, "edge": edge, "point": list(point),
                              "table_delay": delay, "table_transition": transition})
                entries.append(entry)
        return entries

    def describe(self, point):
        return f"{SLEWS[point[0]] * 1e12:g} ps and {LOADS[point[1]] * 1e15:g} fF"


def misses(result):
    return [entry for entry in result["entries"] if entry["delay_score"] > 1 or entry["transition_score"] > 1]


def lines(result):
    entries = result["entries"]
    if not entries:
        raise StudyError(f"{result['cell']}: no entry compared")
    over = misses(result)
    delay = max(entries, key=lambda entry: entry["delay_score"])
    transition = max(entries, key=lambda entry: entry["transition_score"])
    found = [
        f"grid_misses = {len(over)}",
        f"grid_delay_score = {delay['delay_score']:.3f}",
        f"grid_transition_score = {transition['transition_score']:.3f}",
        f"# {result['cell']} at {result['corner']}: {len(entries)} entries at {len(result['points'])} grid points against "
        f"the slowest of {result['edges']} edges, {result['runs']['transients']} transients",
    ]
    for entry in over:
        found.append(f"# miss: {describe(entry)}")
    return found


def describe(entry):
    slew, load_value = SLEWS[entry["point"][0]], LOADS[entry["point"][1]]
    return (f"{entry['related']} to {entry['output']} {entry['edge']} at {slew * 1e12:g} ps and {load_value * 1e15:g} fF: "
            f"delay {entry['table_delay'] * 1e12:.1f} ps against {entry['delay'] * 1e12:.1f} ps ({entry['event']}), "
            f"transition {entry['table_transition'] * 1e12:.1f} ps against {entry['transition'] * 1e12:.1f} ps "
            f"({entry['tied']} tied)")
