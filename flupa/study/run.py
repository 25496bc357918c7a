"""The studies over cells and corners, with a worker pool, and as a signoff bench."""

import json
import os
import time
from pathlib import Path

from .. import files
from ..library import lookup
from ..rules import Kit
from ..workers import spread
from . import StudyError
from .curves import greatest, least
from .margins import Setting, Study, figures, project_setting

SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def _job(name, setting, netlist, folder, carry=False):
    study = Study(name, setting, netlist, Kit(), carry=carry)
    try:
        result = study.run(folder)
        files.write(Path(folder) / "result.json", json.dumps(result, indent=1) + "\n")
    except OSError as error:
        raise StudyError(f"cannot write to {folder}: {files.reason(error)}") from None
    return result


def study(names, corners, build="build", jobs=None, carry=False):
    """Run both studies of every cell at every corner; each run has its own folder under build/study, or under
    build/study/carry with the carry input driven from a second cell's carry output."""
    build = Path(build)
    kit = Kit()
    tasks = []
    for name in names:
        kind = lookup(name)
        netlist = build / "extracted" / f"{kind.name}.spice"
        for corner in corners:
            setting = project_setting(corner, kit)
            # fail on a missing or unreadable netlist before any worker starts
            Study(kind.name, setting, netlist, kit, carry=carry)
            folder = build / "study" / ("carry" if carry else "") / kind.name / corner.name
            try:
                files.probe(folder)
            except OSError as error:
                raise StudyError(f"cannot write to {folder}: {files.reason(error)}") from None
            tasks.append((kind.name, setting, netlist, folder, carry))
    results, failures = spread(_job, tasks, jobs, StudyError, lambda task: f"{task[0]} at {task[1].name}")
    if failures:
        raise StudyError("; ".join(failures))
    return results


def signoff_setting(environment=None):
    """The corner and files that signoff gives a command bench, from its environment."""
    environment = os.environ if environment is None else environment
    missing = [name for name in SIGNOFF if not environment.get(name)]
    if missing:
        raise StudyError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise StudyError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise StudyError(f"no model header {header}")
    setting = Setting(environment["SIGNOFF_CORNER"], vdd, (f".include {header}",), f"{vdd:g} V, from signoff")
    return setting, Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])


def runs(result):
    """Simulator analyses of one run: transients, operating points and DC sweeps."""
    return sum(result["runs"][kind] for kind in ("transients", "points", "sweeps"))


def bench(name, environment=None, carry=False):
    setting, netlist, folder = signoff_setting(environment)
    return [_job(name, setting, netlist, folder / "study", carry)]


NOISE = (("v_il_{}", "v_il", 4), ("v_ih_{}", "v_ih", 4), ("v_oh_{}", "v_oh", 4), ("v_oh_dc_{}", "v_oh_dc", 4),
         ("v_ol_{}", "v_ol", 4), ("nm_h_{}_pct", "nm_h_pct", 2), ("nm_l_{}_pct", "nm_l_pct", 2))
SWITCHING = (("vm_{}", "vm", 4), ("vm_target_{}", "target", 4), ("vm_eq1_{}", "eq1", 4), ("vthn_{}", "vthn", 4),
             ("vthp_{}", "vthp", 4), ("k_{}", "k", 4), ("vm_offset_{}_pct", "vm_offset_pct", 2))


def inverter_lines(found, names):
    return [f"{pattern.format(output.lower())} = {item[key]:.{digits}f}"
            for output, item in found.items() for pattern, key, digits in names]


def noise_lines(result):
    """Noise-margin figures of one run as 'name = number', each least one with the inverter, edge and rail that set it."""
    found = figures(result)
    lines = inverter_lines(found, NOISE)
    for output, item in found.items():
        key = output.lower()
        lines.append(f"# inverter driving {output} (input {item['node']}, stage {item['depth']}): v_oh_{key} 1 ns after "
                     f"{item['v_oh_rail']} rises through VDD/2 as {item['v_oh_edge']}, v_ol_{key} 1 ns after "
                     f"{item['v_ol_rail']} falls through VDD/2 as {item['v_ol_edge']}")
    high, nm_h = least((output, item["nm_h_pct"]) for output, item in found.items())
    low, nm_l = least((output, item["nm_l_pct"]) for output, item in found.items())
    lines += [
        f"nm_h_pct = {nm_h:.2f}",
        f"# nm_h_pct from the inverter driving {high} (input {found[high]['node']}), V_OH {found[high]['v_oh']:.4f} V "
        f"1 ns after {found[high]['v_oh_rail']} rises as {found[high]['v_oh_edge']}, V_IH {found[high]['v_ih']:.4f} V",
        f"nm_l_pct = {nm_l:.2f}",
        f"# nm_l_pct from the inverter driving {low} (input {found[low]['node']}), V_OL {found[low]['v_ol']:.4f} V "
        f"1 ns after {found[low]['v_ol_rail']} falls as {found[low]['v_ol_edge']}, V_IL {found[low]['v_il']:.4f} V",
    ]
    return lines


def switching_lines(result):
    """Switching points, their targets and equation (1) of one run as 'name = number'."""
    found = figures(result)
    lines = inverter_lines(found, SWITCHING)
    worst, error = greatest((output, abs(item["vm_offset_pct"])) for output, item in found.items())
    lines += [
        f"vm_error_pct = {error:.2f}",
        f"# vm_error_pct from the inverter driving {worst} (input {found[worst]['node']}), switching point "
        f"{found[worst]['vm']:.4f} V against a target of {found[worst]['target']:.4f} V, half of V_OH at 1 ns",
    ]
    return lines


def bench_lines(result):
    """The lines of both studies, which the noise-margin bench prints so that one run serves the spec rows of both."""
    return noise_lines(result) + switching_lines(result)


def report(results, lines, wall):
    text = []
    for result in results:
        text.append(f"# {result['cell']} at {result['corner']} ({result['describe']}): {len(result['edges'])} of "
                    f"{result['edge_count']} edges, {result['seconds'] / 60:.2f} core-minutes")
        text += lines(result)
    seconds = sum(result["seconds"] for result in results)
    text.append(f"# {len(results)} cell and corner runs, {seconds / 60:.2f} core-minutes, {wall:.0f} s wall")
    return text


def timed(names, corners, build="build", jobs=None, carry=False):
    started = time.monotonic()
    results = study(names, corners, build, jobs, carry)
    return results, time.monotonic() - started
