"""The library's sizing: npx_xor2 drawn, extracted and measured over a grid of widths, and the point chosen."""

import itertools
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, files, module, netlist
from ..build import gds_bytes
from ..char import CharError
from ..char.corners import CONFIG, read as read_config
from ..draw import LayoutError
from ..netlist import NetlistError
from ..rules import Kit
from ..workers import spread
from . import StudyError
from .margins import Study, figures, project_setting

CELL = "npx_xor2"
GRID = {
    "pass": (0.5, 1.0, 2.0),
    "inverter_n": (1.0, 2.0, 4.0),
    "inverter_p": (0.15, 0.30, 0.60, 1.00),
}
# the sizing that the first cells were drawn at, whose output critical charge is the floor
FIRST = {"pass": 0.5, "inverter_n": 2.0, "inverter_p": 0.30}
GUARD = 0.020
NEAR_TIE = 0.02
BUDGET_MINUTES = 15
COLUMNS = ("pass_um", "wn_um", "wp_um", "status", "height_um", "area_um2",
           "nm_h_typ_pct", "nm_l_typ_pct", "nm_h_slow_pct", "nm_l_slow_pct", "guard_mv",
           "v_oh_slow", "v_ih_slow", "vm_slow", "delay_typ_ps", "delay_slow_ps", "qcrit_typ_fc", "no_upset",
           "product_ps_um2", "qualifies", "chosen", "reason")


class SizingError(StudyError):
    pass


@dataclass(frozen=True)
class Point:
    pass_width: float
    wn: float
    wp: float

    @property
    def sizes(self):
        return {"pass": self.pass_width, "inverter_n": self.wn, "inverter_p": self.wp}

    @property
    def name(self):
        return f"pass{self.pass_width:g}_wn{self.wn:g}_wp{self.wp:g}"

    def describe(self):
        return f"pass {self.pass_width:g} um, Wn/Wp {self.wn:g}/{self.wp:g} um"


def grid(table=GRID):
    return [Point(*values) for values in itertools.product(table["pass"], table["inverter_n"], table["inverter_p"])]


def first_point():
    return Point(FIRST["pass"], FIRST["inverter_n"], FIRST["inverter_p"])


def margin_limit(config=CONFIG):
    """The noise-margin limit in percent of VDD: the strictest minimum of the nm_h and nm_l spec rows."""
    try:
        data = read_config(config)
    except CharError as error:
        raise SizingError(str(error)) from None
    limits = []
    for row in data.get("spec", []):
        figure = str(row.get("figure", ""))
        if figure.endswith((".nm_h_pct", ".nm_l_pct")):
            if not isinstance(row.get("min"), (int, float)):
                raise SizingError(f"{config}: spec row {row.get('name')} has no numeric min")
            limits.append(float(row["min"]))
    if not limits:
        raise SizingError(f"{config}: no noise-margin spec row")
    return max(limits)


# schematic and configuration of a point

def roles(schematic):
    """Each MOS of a module schematic as 'pass', 'inverter_n' or 'inverter_p'."""
    restoring = netlist.inverters(schematic)
    found = {}
    for device in schematic.devices:
        inverter = any(device.gate == node and output in (device.drain, device.source) for output, node in restoring.items())
        if inverter:
            found[device.name] = "inverter_n" if device.kind == "n" else "inverter_p"
        elif device.kind == "n":
            found[device.name] = "pass"
        else:
            raise SizingError(f"{schematic.name}: pMOS {device.name} is neither pass device nor restoring inverter")
    return found


def sized_schematic(text, sizes, origin="schematic"):
    """The schematic with every pass and inverter device at the given widths; nothing else changes."""
    try:
        schematic = netlist.parse(text, origin)
    except NetlistError as error:
        raise SizingError(str(error)) from None
    table = roles(schematic)
    lines = []
    for line in text.splitlines():
        words = line.split()
        role = table.get(words[0]) if words and not line.lstrip().startswith("*") else None
        if role is not None:
            line, count = re.subn(r"(?i)(\sw=)\S+", lambda match: f"{match.group(1)}{sizes[role]:g}u", line)
            if count != 1:
                raise SizingError(f"{origin}: device {words[0]} has its w on a continuation line")
        lines.append(line)
    return "\n".join(lines) + "\n"


def point_config(name, folder):
    return "\n".join([
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        f'name = "{name}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{folder}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}.spice"',
        "row = false",
        "",
    ])


def extract(folder):
    """signoff extract on the point's own configuration; the netlist it writes."""
    command = ["signoff", "extract", str(folder / "point.toml"), "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("signoff is not installed") from None
    extracted = folder / "extracted" / f"{CELL}.spice"
    if done.returncode != 0 or not extracted.is_file():
        said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise SizingError(f"signoff extract failed (exit {done.returncode}): {said[-1] if said else 'no output'}")
    return extracted


# one point

def least_margins(result):
    found = figures(result)
    nm_h = min(found.values(), key=lambda item: item["nm_h"])
    nm_l = min(found.values(), key=lambda item: item["nm_l"])
    return {"nm_h": nm_h["nm_h"], "nm_l": nm_l["nm_l"], "nm_h_pct": nm_h["nm_h_pct"], "nm_l_pct": nm_l["nm_l_pct"],
            "v_oh": nm_h["v_oh"], "v_ih": nm_h["v_ih"], "vm": min(item["vm"] for item in found.values())}


def measure(point, folder, corners, kit):
    """Draw, extract and simulate one point; a failure at any step is recorded with its reason."""
    from .chain import Chain

    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"point": point, "status": "failed", "reason": "", "corners": {}}
    step = "draw"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        drawing = module.generate(kit, CELL, sizes=point.sizes)
        record["height"], record["area"] = drawing.height, round(drawing.width * drawing.height, 6)
        files.write(folder / f"{CELL}.gds", gds_bytes(drawing))
        source = ROOT / "cells" / f"{CELL}.spice"
        files.write(folder / f"{CELL}.spice", sized_schematic(source.read_text(), point.sizes, str(source)))
        files.write(folder / "point.toml", point_config(f"size_{point.name}", folder.resolve()))
        step = "extract"
        extracted = extract(folder)
        step = "simulate"
        for corner in corners:
            setting = project_setting(corner, kit)
            study = Study(CELL, setting, extracted, kit, sizes=point.sizes)
            margins = least_margins(study.run(folder / corner.name / "margins"))
            chain = Chain(CELL, setting, extracted, kit, point.sizes)
            strike = corner.name == "typ"
            timing = chain.run(folder / corner.name / "chain", strike=strike)
            entry = dict(margins, vdd=corner.vdd, delay=timing["delay"])
            if strike:
                entry.update(qcrit=timing["charge_fc"], no_upset=timing["no_upset"])
            record["corners"][corner.name] = entry
        record["status"] = "ok"
    except (LayoutError, StudyError, CharError, NetlistError) as error:
        record["reason"] = f"{step}: {error}"
    except OSError as error:
        record["reason"] = f"{step}: {files.reason(error)} ({error.filename})"
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["seconds"] = (time.process_time() - started + used.ru_utime - children.ru_utime
                         + used.ru_stime - children.ru_stime)
    return record


# the choice

def qcrit_of(record):
    return record["corners"]["typ"]["qcrit"]


def product(record):
    return record["corners"]["slow"]["delay"] * record["area"]


def guard(record, limit_pct):
    """Least excess of either noise margin over the limit, over the corners, in volts."""
    return min(min(entry["nm_h"], entry["nm_l"]) - limit_pct / 100 * entry["vdd"] for entry in record["corners"].values())


def qualifies(record, floor, limit_pct, corners=("typ", "slow")):
    if record["status"] != "ok" or any(corner not in record["corners"] for corner in corners):
        return False
    return guard(record, limit_pct) >= GUARD and qcrit_of(record) >= floor


def floor_of(records):
    """The output critical charge of the first sizing, which every chosen point must hold."""
    first = first_point()
    for record in records:
        if record["point"] == first:
            if record["status"] != "ok":
                raise SizingError(f"the first sizing ({first.describe()}) failed, so there is no critical-charge floor: "
                                  f"{record['reason']}")
            return qcrit_of(record)
    raise SizingError(f"the grid lacks the first sizing ({first.describe()}), whose critical charge is the floor")


def choose(records, limit_pct):
    """The qualifying point of least slow delay times area; within NEAR_TIE of the least, the greater critical charge."""
    floor = floor_of(records)
    passing = [record for record in records if qualifies(record, floor, limit_pct)]
    if not passing:
        return None
    least = min(product(record) for record in passing)
    near = [record for record in passing if product(record) <= least * (1 + NEAR_TIE)]
    return max(near, key=lambda record: (qcrit_of(record), -product(record)))


# the whole sweep

def _job(point, folder, corners):
    return measure(point, Path(folder), corners, Kit())


def sweep(corners, build="build", jobs=None, points=None):
    names = [corner.name for corner in corners]
    if "typ" not in names or "slow" not in names:
        raise SizingError("the sizing needs the typ and slow corners")
    points = points or grid()
    build = Path(build)
    root = build / "size"
    try:
        files.probe(root)
    except OSError as error:
        raise SizingError(f"cannot write to {root}: {files.reason(error)}") from None
    tasks = [(point, str(root / point.name), corners) for point in points]
    # every failure is caught in the job and kept in its record
    records, _ = spread(_job, tasks, jobs, (), lambda task: task[0].name)
    return records


def rows(records, limit_pct, chosen):
    floor = None
    try:
        floor = floor_of(records)
    except SizingError:
        pass
    table = []
    for record in records:
        point = record["point"]
        row = dict.fromkeys(COLUMNS, "")
        row.update(pass_um=f"{point.pass_width:g}", wn_um=f"{point.wn:g}", wp_um=f"{point.wp:g}", status=record["status"],
                   reason=record["reason"])
        if "area" in record:
            row.update(height_um=f"{record['height']:.2f}", area_um2=f"{record['area']:.3f}")
        if record["status"] == "ok":
            typ, slow = record["corners"]["typ"], record["corners"]["slow"]
            row.update(
                nm_h_typ_pct=f"{typ['nm_h_pct']:.2f}", nm_l_typ_pct=f"{typ['nm_l_pct']:.2f}",
                nm_h_slow_pct=f"{slow['nm_h_pct']:.2f}", nm_l_slow_pct=f"{slow['nm_l_pct']:.2f}",
                guard_mv=f"{1000 * guard(record, limit_pct):.1f}",
                v_oh_slow=f"{slow['v_oh']:.4f}", v_ih_slow=f"{slow['v_ih']:.4f}", vm_slow=f"{slow['vm']:.4f}",
                delay_typ_ps=f"{typ['delay'] * 1e12:.1f}", delay_slow_ps=f"{slow['delay'] * 1e12:.1f}",
                qcrit_typ_fc=f"{qcrit_of(record):.2f}", no_upset="yes" if typ["no_upset"] else "no",
                product_ps_um2=f"{product(record) * 1e12:.0f}",
                qualifies="yes" if floor is not None and qualifies(record, floor, limit_pct) else "no",
                chosen="yes" if record is chosen else "no",
            )
        table.append(row)
    return table


def table_text(table, run):
    return files.csv_text(f"written by flupa size (flupa/study/sizing.py), {run}", COLUMNS, table)


def report(records, limit_pct, chosen, wall):
    lines = []
    for record in records:
        point = record["point"]
        if record["status"] != "ok":
            lines.append(f"{point.describe()}: failed, {record['reason']}")
            continue
        typ, slow = record["corners"]["typ"], record["corners"]["slow"]
        upset = " (no upset)" if typ["no_upset"] else ""
        lines.append(f"{point.describe()}: NM_H {typ['nm_h_pct']:.2f}/{slow['nm_h_pct']:.2f}%, "
                     f"NM_L {typ['nm_l_pct']:.2f}/{slow['nm_l_pct']:.2f}% of VDD (typ/slow), "
                     f"delay {typ['delay'] * 1e12:.1f}/{slow['delay'] * 1e12:.1f} ps, "
                     f"critical charge {qcrit_of(record):.2f} fC{upset}, area {record['area']:.2f} um2")
    failed = sum(record["status"] != "ok" for record in records)
    minutes = sum(record["seconds"] for record in records) / 60
    lines.append(f"# {len(records)} points, {failed} failed, {minutes:.2f} core-minutes (budget {BUDGET_MINUTES}), {wall:.0f} s wall")
    if chosen is None:
        lines.append("no point qualifies: none has both noise margins "
                     f"{1000 * GUARD:.0f} mV above {limit_pct:g}% of VDD at typ and slow with the first sizing's critical charge")
    else:
        lines.append(f"chosen: {chosen['point'].describe()}")
    return lines
