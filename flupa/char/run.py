"""Characterisation of the library: cells and corners spread over a pool of workers."""

import json
import time
from pathlib import Path

from .. import files
from ..library import CELLS, lookup
from ..workers import spread
from . import CharError, liberty
from .cell import SHARE, Characteriser, digest

GENERATOR = "flupa char"


def _folder(build, name, corner):
    return Path(build) / "char" / name / corner.name


def _plan(name, corner, build, grid):
    return Characteriser(name, corner, build, **grid).plan(_folder(build, name, corner))


def _screen(name, corner, build, grid, plan, index, screened):
    folder = _folder(build, name, corner) / f"screen{index}"
    return Characteriser(name, corner, build, **grid).screen_part(folder, plan, screened)


def _part(name, corner, build, grid, plan, index, kept):
    folder = _folder(build, name, corner) / f"sweep{index}"
    return Characteriser(name, corner, build, **grid).sweep_part(folder, plan, kept)


def _store(result, folder):
    try:
        files.write(folder / "result.json", json.dumps(result, indent=1) + "\n")
    except OSError as error:
        raise CharError(f"cannot write to {folder}: {files.reason(error)}") from None


def shares(kept, size=SHARE):
    """Edges in shares of a fixed size, in order, so that a run's split never hangs on the core count."""
    return [kept[start:start + size] for start in range(0, len(kept), size)]


def _writable(folder):
    try:
        files.probe(folder)
    except OSError as error:
        raise CharError(f"cannot write to {folder}: {files.reason(error)}") from None


def characterise(names, corners, build="build", jobs=None, grid=None):
    """Characterise every cell at every corner, then write each corner's Liberty file that is complete.

    Returns the results, the Liberty files written, and for each corner the cells that it still lacks.
    """
    build = Path(build)
    grid = grid or {}
    kinds = [lookup(name) for name in names]
    if (build / "lib").exists():
        _writable(build / "lib")
    for kind in kinds:
        for corner in corners:
            # fail on a missing netlist or schematic before any worker starts
            Characteriser(kind.name, corner, build, **grid)
            _writable(build / "char" / kind.name / corner.name)
    # the searches first, then the contenders at the corners of the grid and the sweeps of the finalists of the
    # cells that have more edges than one share, spread out
    tasks = [(kind.name, corner, build, grid) for kind in kinds for corner in corners]
    plans, failures = spread(_plan, tasks, jobs, CharError, lambda task: f"{task[0]} at {task[1].name}")
    if failures:
        raise CharError("; ".join(failures))
    spent = [(plan["seconds"], dict(plan["runs"])) for plan in plans]
    for job, listed, name in ((_screen, "screened", "screen"), (_part, "kept", "sweep")):
        parts = []
        for number, (task, plan) in enumerate(zip(tasks, plans)):
            if plan["tables"] is None:
                parts += [(number, task + (plan, index, share)) for index, share in enumerate(shares(plan[listed]))]
        found, failures = spread(job, [part for _, part in parts], jobs, CharError,
                                 lambda part: f"{part[0]} at {part[1].name}, {name} share {part[5]}")
        if failures:
            raise CharError("; ".join(failures))
        gathered = {}
        for (number, _), (figures, seconds, runs) in zip(parts, found):
            gathered.setdefault(number, {}).update(figures)
            total, counted = spent[number]
            spent[number] = (total + seconds, {key: counted[key] + runs[key] for key in counted})
        for number, figures in gathered.items():
            task, plan = tasks[number], plans[number]
            if job is _screen:
                Characteriser(*task[:3], **task[3]).settle(plan, figures)
            else:
                plan["tables"] = figures
    results = []
    for task, plan, (seconds, runs) in zip(tasks, plans, spent):
        name, corner = task[0], task[1]
        result = Characteriser(name, corner, build, **grid).result(plan, plan["tables"], seconds, runs)
        _store(result, _folder(build, name, corner))
        results.append(result)
    written, lacking = [], {}
    for corner in corners:
        path, missing = assemble(corner, build)
        if path:
            written.append(path)
        else:
            lacking[corner.name] = missing
    return results, written, lacking


def assemble(corner, build):
    """Write a corner's Liberty file from the stored results, if every cell of the library has a current one."""
    build = Path(build)
    results, missing = [], []
    for name in CELLS:
        stored = build / "char" / name / corner.name / "result.json"
        netlist = build / "extracted" / f"{name}.spice"
        if not stored.is_file() or not netlist.is_file():
            missing.append(name)
            continue
        try:
            result = json.loads(stored.read_text())
        except ValueError:
            raise CharError(f"garbled result {stored}") from None
        if result.get("netlist") != digest(netlist) or not simulated_at(result, corner):
            missing.append(name)
            continue
        results.append(result)
    if missing:
        return None, missing
    target = build / "lib" / Path(corner.liberty).name
    text = liberty.write(corner, results, GENERATOR)
    liberty.load_range(liberty.parse(text, target.name), target.name)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        files.write(target, text)
    except OSError as error:
        raise CharError(f"cannot write to {target.parent}: {files.reason(error)}") from None
    return target, []


def simulated_at(result, corner):
    """Whether a stored result was simulated with the corner's models, supply and temperature."""
    return all(result.get(key) == getattr(corner, key) for key in ("process", "vdd", "temp", "res", "cap"))


def report(results, written, lacking, wall):
    lines = []
    for result in results:
        found = result["search"]
        lines.append(f"char: {result['cell']} at {result['corner']}: {found['kind']} search, {found['measured']} of "
                     f"{found['events']} edges at the middle point, {found['screened']} at the corners, {found['swept']} swept, "
                     f"{result['runs']['transients']} transients, {result['seconds'] / 60:.2f} core-minutes")
    seconds = sum(result["seconds"] for result in results)
    transients = sum(result["runs"]["transients"] for result in results)
    lines.append(f"char: {len(results)} cell and corner runs, {transients} transients, {seconds / 60:.2f} core-minutes, "
                 f"{wall:.0f} s wall")
    lines += [f"char: wrote {path}" for path in written]
    for corner, missing in lacking.items():
        lines.append(f"char: {corner} Liberty not written, not characterised yet: {', '.join(missing)}")
    return lines


def timed(names, corners, build="build", jobs=None, grid=None):
    started = time.monotonic()
    results, written, lacking = characterise(names, corners, build, jobs, grid)
    return results, written, lacking, time.monotonic() - started
