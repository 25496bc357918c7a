"""Accuracy against time of the pass-node bench's settings, on every cell of the library."""

import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .. import ROOT, files, netlist
from ..char.cell import digest
from ..library import CELLS
from ..rules import Kit
from ..workers import spread
from . import StudyError, choice, latch
from .margins import REFERENCE, Study, project_setting

# no V_OH, V_OL, V_IL or V_IH may move by more than this against the reference
LIMIT = 2e-3
FIGURES = ("v_oh", "v_ol", "v_il", "v_ih")
FASTER = replace(REFERENCE, max_step=200e-12, method="trap", gmin_first=True)
LATCH_FASTER = replace(latch.REFERENCE, max_step=200e-12, method="trap", gmin_first=True)


@dataclass(frozen=True)
class Variant:
    """Settings of the pass-node bench and of the forced-start bench, whose own step was 20 ps from the first."""
    name: str
    change: str
    settings: object
    latch: object


VARIANTS = (
    Variant("reference", "the settings of the first benches", REFERENCE, latch.REFERENCE),
    Variant("max_step", "step limit 200 ps, not 5 ps (20 ps in the forced-start bench)",
            replace(REFERENCE, max_step=200e-12), replace(latch.REFERENCE, max_step=200e-12)),
    Variant("trap", "trapezoidal integration, not gear", replace(REFERENCE, method="trap"),
            replace(latch.REFERENCE, method="trap")),
    Variant("gmin_first", "gmin stepping from the first iteration of each operating point",
            replace(REFERENCE, gmin_first=True), replace(latch.REFERENCE, gmin_first=True)),
    Variant("short", "pass-node runs end 1.5 ns plus 0.45 ns for each stage that the edge passes, not 2 ns plus 0.45 ns "
            "for each stage of depth, and run again to full length where a reading falls past the end",
            replace(REFERENCE, short=1.5e-9), latch.REFERENCE),
    Variant("faster", "max_step, trap and gmin_first together", FASTER, LATCH_FASTER),
    Variant("faster_short", "faster and short together", replace(FASTER, short=1.5e-9), LATCH_FASTER),
)

COLUMNS = ("variant", "change", "transients", "lengthened", "iterations", "core_minutes", "seconds_per_transient",
           "largest_change_mv",
           "where", "latch_change_mv", "latch_held", "within", "chosen")


def latched():
    """Cells with a select pair, which the forced-start bench runs on."""
    return [cell for cell in CELLS if latch.selects(latch.stages(netlist.read(ROOT / "cells" / f"{cell}.spice")))]


def lookup(names):
    return choice.lookup(VARIANTS, names, StudyError)


def folder(build, variant, cell, corner, bench="margins"):
    return Path(build) / "cost" / "bench" / variant.name / bench / cell / corner


def _job(variant, bench, cell, corner, netlist_path, place):
    kit = Kit()
    setting = project_setting(corner, kit)
    if bench == "latch":
        result = latch.Latch(cell, setting, netlist_path, kit, settings=variant.latch).run(place)
    else:
        result = Study(cell, setting, netlist_path, kit, settings=variant.settings).run(place)
    result["netlist_digest"] = digest(netlist_path)
    try:
        files.write(Path(place) / "result.json", json.dumps(result, indent=1) + "\n")
    except OSError as error:
        raise StudyError(f"cannot write to {place}: {files.reason(error)}") from None
    return result


def benches():
    return [("margins", cell) for cell in CELLS] + [("latch", cell) for cell in latched()]


def measure(variants, corners, build, jobs):
    """Run every bench of every variant whose result is not stored yet with the same settings and netlist."""
    tasks = []
    for variant in variants:
        for bench, cell in benches():
            netlist_path = Path(build) / "extracted" / f"{cell}.spice"
            if not netlist_path.is_file():
                raise StudyError(f"{cell}: no extracted netlist {netlist_path} (run signoff extract first)")
            for corner in corners:
                if read(build, variant, bench, cell, corner.name) is not None:
                    continue
                place = folder(build, variant, cell, corner.name, bench)
                try:
                    files.probe(place)
                except OSError as error:
                    raise StudyError(f"cannot write to {place}: {files.reason(error)}") from None
                tasks.append((variant, bench, cell, corner, netlist_path, place))
    _, failures = spread(_job, tasks, jobs, StudyError, lambda task: f"{task[0].name}: {task[1]} of {task[2]} at {task[3].name}")
    if failures:
        raise StudyError("; ".join(failures))


def read(build, variant, bench, cell, corner):
    """One stored result, or None unless it was made with the variant's settings on the present netlist."""
    path = folder(build, variant, cell, corner, bench) / "result.json"
    if not path.is_file():
        return None
    try:
        result = json.loads(path.read_text())
    except ValueError:
        raise StudyError(f"garbled result {path}") from None
    settings = variant.latch if bench == "latch" else variant.settings
    netlist_path = Path(build) / "extracted" / f"{cell}.spice"
    if (not isinstance(result, dict) or result.get("settings") != asdict(settings) or not netlist_path.is_file()
            or result.get("netlist_digest") != digest(netlist_path) or "iterations" not in result):
        return None
    return result


def stored(build, variant, corners):
    """A variant's stored results by (bench, cell, corner), or None unless every one is current."""
    found = {}
    for bench, cell in benches():
        for corner in corners:
            result = read(build, variant, bench, cell, corner.name)
            if result is None:
                return None
            found[bench, cell, corner.name] = result
    return found


def compare(references, results):
    """The largest move of any inverter's V_OH, V_OL, V_IL or V_IH, and where; another set of inverters fails.

    Both are keyed by (cell, corner) or by (bench, cell, corner), of which only the pass-node bench's count."""
    worst = (0.0, "none")
    for key, reference in references.items():
        if key[0] == "latch":
            continue
        if key not in results:
            raise StudyError(f"no result of {' '.join(key[-2:])} to compare")
        before, after = reference["inverters"], results[key]["inverters"]
        if set(before) != set(after):
            raise StudyError(f"{key[-2]} at {key[-1]} has other inverters than its reference")
        for output, item in before.items():
            for figure in FIGURES:
                change = abs(after[output][figure] - item[figure])
                if change > worst[0]:
                    worst = (change, f"{key[-2]} {key[-1]} {figure} of {output}: {item[figure]:.4f} to "
                                     f"{after[output][figure]:.4f} V")
    return worst


def compare_latch(references, results):
    """The largest move of any end level of the forced-start bench, and whether every state holds what it held."""
    worst, same = 0.0, True
    for key, reference in references.items():
        if key[0] != "latch":
            continue
        if key not in results:
            raise StudyError(f"no forced-start result of {key[1]} at {key[2]} to compare")
        before, after = reference["states"], results[key]["states"]
        if [state["state"] for state in before] != [state["state"] for state in after]:
            raise StudyError(f"{key[1]} at {key[2]} has other forced-start states than its reference")
        for old, new in zip(before, after):
            same = same and old["held"] == new["held"]
            if set(old["levels"]) != set(new["levels"]):
                raise StudyError(f"{key[1]} at {key[2]} watches other nets than its reference")
            worst = max([worst] + [abs(new["levels"][net] - level) for net, level in old["levels"].items()])
    return worst, same


def fastest(rows):
    return choice.fastest(rows, StudyError, "iterations")


def rows(build, corners):
    references = stored(build, VARIANTS[0], corners)
    if references is None:
        raise StudyError(f"no results of the reference in {Path(build) / 'cost' / 'bench' / VARIANTS[0].name}")
    found = []
    for variant in VARIANTS:
        results = stored(build, variant, corners)
        if results is None:
            continue
        change, where = compare(references, results)
        latch_change, same = compare_latch(references, results)
        seconds = sum(result["seconds"] for result in results.values())
        transients = sum(result["runs"]["transients"] for result in results.values())
        found.append({"variant": variant.name, "change": variant.change, "transients": transients,
                      "iterations": sum(result["iterations"] for result in results.values()),
                      "lengthened": sum(result["runs"].get("lengthened", 0) for result in results.values()),
                      "core_minutes": seconds / 60, "seconds_per_transient": seconds / transients,
                      "largest_change_mv": change * 1e3, "where": where, "latch_change_mv": latch_change * 1e3,
                      "latch_held": "same" if same else "changed",
                      "within": change <= LIMIT and latch_change <= LIMIT and same})
    return choice.mark(found, StudyError, "iterations")


def table_text(found, run_name):
    return choice.table_text(found, COLUMNS, "flupa cost bench", run_name)


def report(found):
    lines = [f"{'variant':15s} {'transients':>10s} {'iterations':>10s} {'core-min':>9s} {'s/tran':>7s} {'change mV':>9s} "
             f"{'latch mV':>9s}"]
    for row in found:
        mark = " chosen" if row["chosen"] else "" if row["within"] else " out"
        lines.append(f"{row['variant']:15s} {row['transients']:10d} {row['iterations']:10d} {row['core_minutes']:9.2f} "
                     f"{row['seconds_per_transient']:7.3f} {row['largest_change_mv']:9.2f} "
                     f"{row['latch_change_mv']:9.2f} {row['latch_held']}{mark}")
    return lines
