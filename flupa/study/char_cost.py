"""Accuracy against time of the characteriser's settings, on the cells that cost the most."""

import json
import math
import os
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .. import files
from ..char import CharError, bench, run
from ..char.cell import Characteriser, digest, events, settled
from ..workers import spread
from . import choice

CELLS = ("npx_fa_ll", "npx_cmp42")
REFUSED = "refused.json"
SAMPLED = "sample.json"
# edges of each cell and corner, and grid points of each edge, of the sample whose work decides between variants
SAMPLE = 12
POINTS = ((0, 0), (2, 2), (4, 4))
# within 1% or 1 ps for delay and slew, within 2% for energy
DELAY_SHARE, DELAY_FLOOR = 0.01, 1e-3
ENERGY_SHARE = 0.02
TABLES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition"),
          "energy": ("rise_power", "fall_power")}
FASTER = replace(bench.REFERENCE, max_step=200e-12, method="trap", gmin_first=True)
# an output further than this share of VDD from its new rail when the energy window closes has not ended its
# edge, and the energy entry of that grid point misses part of it (design review DR42)
CUT = 0.02


@dataclass(frozen=True)
class Variant:
    name: str
    change: str
    settings: bench.Settings
    search: str | None = None


VARIANTS = (
    Variant("reference", "the settings of the first characteriser", bench.REFERENCE),
    Variant("max_step", "step limit 200 ps, not a quarter of the input ramp up to 20 ps",
            replace(bench.REFERENCE, max_step=200e-12)),
    Variant("trap", "trapezoidal integration, not gear", replace(bench.REFERENCE, method="trap")),
    Variant("gmin_first", "gmin stepping from the first iteration of each operating point",
            replace(bench.REFERENCE, gmin_first=True)),
    Variant("reltol", "reltol 2e-4, not 1e-4", replace(bench.REFERENCE, reltol=2e-4)),
    Variant("settle", "runs end 2.2 ns after the 50% point, not 4 ns, and run again to 4 ns where an output has not settled",
            replace(bench.REFERENCE, settle=2.2e-9)),
    Variant("history", "the earlier edge 3 ns ahead, not 4 ns", replace(bench.REFERENCE, history=3e-9)),
    Variant("search_dc", "each arc's side state from DC alone, with no other history tried", bench.REFERENCE, "dc"),
    Variant("faster", "max_step, trap and gmin_first together", FASTER),
    Variant("faster_settle", "faster and settle together", replace(FASTER, settle=2.2e-9)),
    Variant("max_step_gmin", "max_step and gmin_first together, with gear",
            replace(bench.REFERENCE, max_step=200e-12, gmin_first=True)),
    Variant("max_step_gmin_reltol", "max_step, gmin_first and reltol together, with gear",
            replace(bench.REFERENCE, max_step=200e-12, gmin_first=True, reltol=2e-4)),
    Variant("reltol_gmin", "reltol and gmin_first together, with gear",
            replace(bench.REFERENCE, gmin_first=True, reltol=2e-4)),
)

COLUMNS = ("variant", "change", "transients", "core_minutes", "seconds_per_transient", "sample_iterations", "work",
           "lengthened",
           "delay_score",
           "delay_change", "slew_score", "slew_change", "energy_score", "energy_change", "moved_arcs",
           "moved_delay_score", "moved_delay_change", "moved_slew_score", "moved_slew_change", "moved_energy_score",
           "moved_energy_change", "cut_entries", "cut_energy_score", "cut_energy_change", "refused", "within", "chosen")


def lookup(names):
    return choice.lookup(VARIANTS, names, CharError)


def score(kind, reference, value):
    """The change of one table entry as a share of what is allowed: 1 is at the limit."""
    change = abs(value - reference)
    if change == 0:
        return 0.0
    if kind == "energy":
        return change / (ENERGY_SHARE * abs(reference)) if reference else math.inf
    by_share = change / (DELAY_SHARE * abs(reference)) if reference else math.inf
    return min(by_share, change / DELAY_FLOOR)


def entries(result):
    """Every table entry of a characterisation result, keyed by where it stands, with its kind and the edge
    that the characteriser kept for it."""
    found = {}
    for output, view in result["outputs"].items():
        for arc in view["arcs"]:
            pair = arc["related"][:-2] if arc["related"].endswith("_N") else arc["related"]
            for kind, name, table in arc_tables(arc):
                kept = result["choices"].get(f"{pair} {output} {'rise' if 'rise' in name else 'fall'}")
                if kept is None:
                    raise CharError(f"{result.get('cell')} at {result.get('corner')}: no kept edge for {output} "
                                    f"from {arc['related']}")
                for i, row in enumerate(table):
                    for j, value in enumerate(row):
                        found[(output, arc["related"], name, i, j)] = (kind, value, kept)
    return found


def arc_tables(arc):
    """Every table of an arc with its kind and name; the energy tables of an arc of several side-state groups are
    numbered by group."""
    groups = arc["power"]
    for kind, names in TABLES.items():
        for name in names:
            if kind != "energy":
                yield kind, name, arc[name]
                continue
            for number, group in enumerate(groups, 1):
                yield kind, name if len(groups) == 1 else f"{name} {number}", group[name]


def compare(references, results, cut_short=lambda key, kept, i, j: False):
    """The largest change of each kind over every entry of results against references, both keyed by (cell, corner).

    Returns {(kind, held): (score, where, reference, value)}, where held tells whether both runs kept the
    same edge for the entry's arc, the outputs and reference edges of the arcs whose kept edge changed, and
    the energy entries over their limit whose edge the window cut short, as cut_short(key, kept, i, j)
    finds, which stand under ("cut", True); another set of entries fails.
    """
    worst = {(kind, held): (0.0, "", None, None) for kind in TABLES for held in (True, False)}
    worst["cut", True] = (0.0, "", None, None)
    moved, cut = set(), set()
    for key, reference in references.items():
        if key not in results:
            raise CharError(f"no result of {key[0]} at {key[1]} to compare")
        before, after = entries(reference), entries(results[key])
        if set(before) != set(after):
            raise CharError(f"{key[0]} at {key[1]} has other tables than its reference")
        for where, (kind, value, kept) in before.items():
            held = after[where][2] == kept
            if not held:
                moved.add((key, where[0], kept))
            found = score(kind, value, after[where][1])
            group = kind
            if held and kind == "energy" and found > 1 and cut_short(key, kept, where[3], where[4]):
                group = "cut"
                cut.add((key, where))
            if found > worst[group, held][0]:
                output, related, table, i, j = where
                place = f"{key[0]} {key[1]} {output} from {related} {table} [{i}][{j}]"
                worst[group, held] = (found, place, value, after[where][1])
    return worst, moved, cut


def describe(kind, worst):
    found, place, reference, value = worst
    if not place:
        return "none"
    if kind == "energy":
        return f"{place}: {reference * 1e3:.4g} to {value * 1e3:.4g} fJ"
    return f"{place}: {reference * 1e3:.2f} to {value * 1e3:.2f} ps"


def within(row):
    """Every entry of an arc whose kept edge stayed within its limit, and the delays and slews of the others.

    Where a setting moves an arc's slowest side state to another one within a fraction of a percent, the
    energy follows the other edge, however close the delays, so the energy of such arcs is printed and
    does not decide, and neither do the energy entries of edges that the window cut short.
    """
    scores = [row[f"{kind}_score"] for kind in TABLES] + [row["moved_delay_score"], row["moved_slew_score"]]
    return all(found <= 1 for found in scores)


class Window:
    """Whether the energy window cut an edge short at a grid point, by a run of that edge at the reference
    settings; each edge and point is run once."""

    def __init__(self, build, corners, grid=None):
        self.build, self.corners, self.grid, self.found = Path(build), corners, grid or {}, {}

    def cut_short(self, key, kept, i, j):
        if (key, kept, i, j) not in self.found:
            self.found[key, kept, i, j] = self.run(key, kept, i, j)
        return self.found[key, kept, i, j]

    def run(self, key, kept, i, j):
        cell, corner = key
        characteriser = Characteriser(cell, self.corners[corner], self.build, settings=bench.REFERENCE, **self.grid)
        chosen = [(event, edges) for event, edges in events(characteriser.functions, characteriser.pairs)
                  if event.label() == kept]
        if not chosen:
            raise CharError(f"{cell}: no edge '{kept}'")
        event, edges = chosen[0]
        session = characteriser.session(self.build / "cost" / "char" / "window" / cell / corner)
        try:
            commands, names, timing = bench.transient_commands(
                event, characteriser.pairs, edges, characteriser.vdd, characteriser.slews[i], characteriser.loads[j],
                characteriser.outputs, characteriser.settings)
            session.values(commands, names)
            names = {output: f"w_{bench.node(output)}" for output in edges}
            levels = session.values([f"meas tran {names[output]} find v({bench.node(output)}) at={timing.window[1]:.6g}"
                                     for output in edges], list(names.values()))
        finally:
            session.close()
        return bool(settled(edges, {output: levels[name] for output, name in names.items()}, characteriser.vdd, CUT,
                            final=True))


def fastest(rows):
    return choice.fastest(rows, CharError, "work")


def folder(build, variant):
    return Path(build) / "cost" / "char" / variant.name


def prepare(build, variant):
    """A build folder of the variant's own that sees the extracted netlists and LEF of build."""
    place = folder(build, variant)
    place.mkdir(parents=True, exist_ok=True)
    for name in ("extracted", "lef"):
        target, link = (Path(build) / name).resolve(), place / name
        if not target.is_dir():
            raise CharError(f"no {name} folder in {build}")
        if link.is_symlink() or link.exists():
            if link.resolve() == target:
                continue
            link.unlink()
        os.symlink(target, link)
    return place


def _sample(variant, cell, corner, build):
    """Newton iterations and core-seconds of a fixed sample of edges and grid points at a variant's settings."""
    characteriser = Characteriser(cell, corner, folder(build, variant), settings=variant.settings)
    every = events(characteriser.functions, characteriser.pairs)
    chosen = every[::max(1, len(every) // SAMPLE)][:SAMPLE]
    session = characteriser.session(folder(build, variant) / "sample" / cell / corner.name)
    try:
        leakage = characteriser.leakage(session)
        start = session.iterations()
        for event, edges in chosen:
            for i, j in POINTS:
                characteriser.measure(session, event, edges, characteriser.slews[i], characteriser.loads[j], leakage)
        iterations = session.iterations() - start
    finally:
        seconds = session.close()
    return iterations, len(chosen) * len(POINTS), seconds


def sample(variants, corners, build, jobs):
    """Run the sample of every variant that has none for the present netlists, and store its figures."""
    missing = [variant for variant in variants if sampled(build, variant) is None and refused(build, variant) is None]
    for variant in missing:
        prepare(build, variant)
    tasks = [(variant, cell, corner, build) for variant in missing for cell in CELLS for corner in corners]
    found, failures = spread(_sample, tasks, jobs, CharError, lambda task: f"{task[0].name}: {task[1]} at {task[2].name}")
    if failures:
        raise CharError("; ".join(failures))
    for variant in missing:
        figures = [figure for task, figure in zip(tasks, found) if task[0] is variant]
        _store(build, variant, SAMPLED, {"iterations": sum(figure[0] for figure in figures),
                                         "edges": sum(figure[1] for figure in figures),
                                         "seconds": sum(figure[2] for figure in figures)})


def sampled(build, variant):
    """Newton iterations for each edge of the sample of a variant on the present netlists, or None."""
    record = _record(build, variant, SAMPLED)
    if record is None:
        return None
    try:
        return record["iterations"] / record["edges"]
    except (KeyError, TypeError, ZeroDivisionError):
        raise CharError(f"garbled record {folder(build, variant) / SAMPLED}") from None


def _record(build, variant, name):
    """A record that a variant's run stored, or None unless it was made at its settings on the present netlists."""
    path = folder(build, variant) / name
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
        current = record["settings"] == asdict(variant.settings) and record["netlists"] == netlists(build)
    except (ValueError, KeyError, TypeError):
        raise CharError(f"garbled record {path}") from None
    return record if current else None


def _store(build, variant, name, record):
    record = dict(record, settings=asdict(variant.settings), netlists=netlists(build))
    files.write(folder(build, variant) / name, json.dumps(record, indent=1) + "\n")


def characterise(variants, corners, build, jobs):
    """Characterise the cells at every variant's settings that has no current results yet.

    A variant whose runs the characteriser refuses, such as one whose earlier edge has not settled,
    is recorded with the reason; the reference must run.
    """
    for variant in variants:
        if stored(build, variant, corners) is not None or refused(build, variant) is not None:
            continue
        place = prepare(build, variant)
        (place / REFUSED).unlink(missing_ok=True)
        grid = {"settings": variant.settings, "search": variant.search}
        try:
            run.characterise(CELLS, corners, place, jobs, grid)
        except CharError as error:
            if variant is VARIANTS[0]:
                raise
            _store(build, variant, REFUSED, {"reason": str(error)})


def netlists(build):
    return {cell: digest(Path(build) / "extracted" / f"{cell}.spice") for cell in CELLS}


def refused(build, variant):
    """The reason why the characteriser refused a variant's runs on the present netlists, or None."""
    record = _record(build, variant, REFUSED)
    if record is None:
        return None
    if not isinstance(record.get("reason"), str):
        raise CharError(f"garbled record {folder(build, variant) / REFUSED}")
    return record["reason"]


def stored(build, variant, corners):
    """A variant's stored results by (cell, corner), or None unless every one is current."""
    found = {}
    for cell in CELLS:
        for corner in corners:
            path = folder(build, variant) / "char" / cell / corner.name / "result.json"
            netlist = Path(build) / "extracted" / f"{cell}.spice"
            if not path.is_file():
                return None
            try:
                result = json.loads(path.read_text())
            except ValueError:
                raise CharError(f"garbled result {path}") from None
            if (result.get("netlist") != digest(netlist) or result.get("settings") != asdict(variant.settings)
                    or not run.simulated_at(result, corner)):
                return None
            found[cell, corner.name] = result
    return found


def rows(build, corners):
    """One row for each variant with current results, the reference first; the reference must be there."""
    references = stored(build, VARIANTS[0], corners)
    if references is None:
        raise CharError(f"no current results of the reference in {folder(build, VARIANTS[0])}")
    window = Window(build, {corner.name: corner for corner in corners})
    found = []
    for variant in VARIANTS:
        results = stored(build, variant, corners)
        if results is None:
            reason = refused(build, variant)
            if reason is not None:
                found.append(dict({column: "" for column in COLUMNS}, variant=variant.name, change=variant.change,
                                  refused=reason, within=False))
            continue
        iterations = sampled(build, variant)
        if iterations is None:
            raise CharError(f"no sample of {variant.name} on the present netlists (run flupa cost char --variants "
                            f"{variant.name})")
        worst, moved, cut = compare(references, results, window.cut_short)
        transients = sum(result["runs"]["transients"] for result in results.values())
        seconds = sum(result["seconds"] for result in results.values())
        row = {"variant": variant.name, "change": variant.change, "transients": transients,
               "sample_iterations": iterations,
               # a short run that ran again is counted in the sample's figure an edge already
               "work": iterations * (transients - sum(result["runs"]["lengthened"] for result in results.values())),
               "core_minutes": seconds / 60, "seconds_per_transient": seconds / transients,
               "lengthened": sum(result["runs"]["lengthened"] for result in results.values()),
               "moved_arcs": len(moved), "cut_entries": len(cut), "cut_energy_score": worst["cut", True][0],
               "cut_energy_change": describe("energy", worst["cut", True]), "refused": ""}
        for kind in TABLES:
            for held, prefix in ((True, ""), (False, "moved_")):
                row[f"{prefix}{kind}_score"] = worst[kind, held][0]
                row[f"{prefix}{kind}_change"] = describe(kind, worst[kind, held])
        row["within"] = within(row)
        found.append(row)
    return choice.mark(found, CharError, "work")


def table_text(found, run_name):
    return choice.table_text(found, COLUMNS, "flupa cost char", run_name)


def report(found):
    lines = [f"{'variant':20s} {'transients':>10s} {'core-min':>9s} {'s/tran':>7s} {'iter/edge':>9s} {'Miter':>6s} "
             f"{'delay':>6s} {'slew':>6s} "
             f"{'energy':>6s} {'moved':>5s} {'delay':>6s} {'slew':>6s} {'energy':>8s}"]
    for row in found:
        if row["refused"]:
            lines.append(f"{row['variant']:20s} refused: {row['refused']}")
            continue
        mark = " chosen" if row["chosen"] else "" if row["within"] else " out"
        lines.append(f"{row['variant']:20s} {row['transients']:10d} {row['core_minutes']:9.2f} "
                     f"{row['seconds_per_transient']:7.3f} {row['sample_iterations']:9.0f} {row['work'] / 1e6:6.2f} "
                     f"{row['delay_score']:6.2f} "
                     f"{row['slew_score']:6.2f} "
                     f"{row['energy_score']:6.2f} {row['moved_arcs']:5d} {row['moved_delay_score']:6.2f} "
                     f"{row['moved_slew_score']:6.2f} {row['moved_energy_score']:8.2f}{mark}")
    lines.append("scores are each kind's largest change as a share of its limit (1% or 1 ps, 2% of energy), first on "
                 "the arcs that kept the same edge, then on the moved arcs, whose slowest side state changed")
    return lines
