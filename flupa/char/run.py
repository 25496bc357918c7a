"""Characterisation of the library: cells and corners spread over a pool of workers."""

import json
import time
from pathlib import Path

from .. import files
from ..library import CELLS, lookup
from ..workers import spread
from . import CharError, liberty
from .cell import Characteriser, digest

GENERATOR = "flupa char"


def _job(name, corner, build, grid):
    folder = Path(build) / "char" / name / corner.name
    result = Characteriser(name, corner, build, **grid).run(folder)
    try:
        files.write(folder / "result.json", json.dumps(result, indent=1) + "\n")
    except OSError as error:
        raise CharError(f"cannot write to {folder}: {files.reason(error)}") from None
    return result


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
    tasks = [(kind.name, corner, build, grid) for kind in kinds for corner in corners]
    results, failures = spread(_job, tasks, jobs, CharError, lambda task: f"{task[0]} at {task[1].name}")
    if failures:
        raise CharError("; ".join(failures))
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
                     f"{found['events']} edges at the middle point, {found['swept']} swept, "
                     f"{result['seconds'] / 60:.2f} core-minutes")
    seconds = sum(result["seconds"] for result in results)
    lines.append(f"char: {len(results)} cell and corner runs, {seconds / 60:.2f} core-minutes, {wall:.0f} s wall")
    lines += [f"char: wrote {path}" for path in written]
    for corner, missing in lacking.items():
        lines.append(f"char: {corner} Liberty not written, not characterised yet: {', '.join(missing)}")
    return lines


def timed(names, corners, build="build", jobs=None, grid=None):
    started = time.monotonic()
    results, written, lacking = characterise(names, corners, build, jobs, grid)
    return results, written, lacking, time.monotonic() - started
