"""The full adder's two forms: the one-stage sum stage swept on extracted layouts, and both forms compared."""

import csv
import io
import itertools
import json
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, adders, files, module, netlist, sum_stage
from ..build import gds_bytes
from ..char import CharError, bench
from ..char.session import Session
from ..draw import LayoutError
from ..library import CellKind
from ..netlist import NetlistError
from ..rules import Kit
from ..workers import spread
from . import StudyError
from .chain import STOP
from .curves import greatest
from .margins import (TRAN_STEP, Study, drive_levels, driver, edge_commands, find_inverters, project_setting,
                      read_cell, subcircuits)
from .sizing import GUARD, guard, least_margins

SUM = "A ^ B ^ CI"
CARRY = "A & B | CI & (A ^ B)"
ADDER_INPUTS = ["A", "A_N", "B", "B_N", "CI", "CI_N"]
ONE_STAGE = CellKind(sum_stage.NAME, sum_stage.generate, sum_stage.INPUTS, sum_stage.OUTPUTS)
TWO_STAGE = CellKind("npx_fa_ll", None, ADDER_INPUTS,
                     {"S": SUM, "S_N": f"~({SUM})", "CO": CARRY, "CO_N": f"~({CARRY})"})
# the bench drives the two-stage form's inputs through an inverter at the library's sizing, as its P stage has
TWO_STAGE_SIZES = dict(module.SIZES)

GRID = {
    "level": (1.0, 2.0),
    "fingers": (1, 2),
    "inverter_n": (2.0, 4.0),
    "inverter_p": (0.3, 0.6, 1.0),
}
BUDGET_MINUTES = 15
# the sweep chains A alone, the slowest input at both pilot points; the comparison chains every pair
CHAINED = ("A", "B", "CI")
SWEEP_CHAINED = ("A",)
# in both forms the S pair alone drives the load's A pair, as it drives the next stage in the chain
LOADED = ("S", "S_N")
STAGES = 3
MIDDLE = 2
COLUMNS = ("level_um", "fingers", "device_um", "wn_um", "wp_um", "status", "height_um", "area_um2",
           "nm_h_typ_pct", "nm_l_typ_pct", "nm_h_slow_pct", "nm_l_slow_pct", "guard_mv", "v_oh_slow", "v_ih_slow",
           "delay_typ_ps", "delay_slow_ps", "worst_input", "delay_a_slow_ps", "delay_b_slow_ps", "delay_ci_slow_ps",
           "qualifies", "chosen", "reason")
RUN_LINE = re.compile(r"^# written by flupa size --form one-stage \(flupa/study/forms\.py\), (.+)$")
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class FormError(StudyError):
    pass


@dataclass(frozen=True)
class Point:
    level: float
    fingers: int
    wn: float
    wp: float

    @property
    def sizes(self):
        return {"level": self.level, "fingers": self.fingers, "inverter_n": self.wn, "inverter_p": self.wp}

    @property
    def device(self):
        return self.level * self.fingers

    @property
    def name(self):
        return f"level{self.level:g}x{self.fingers}_wn{self.wn:g}_wp{self.wp:g}"

    def describe(self):
        return f"level {self.level:g} um x {self.fingers}, Wn/Wp {self.wn:g}/{self.wp:g} um"


def grid(table=GRID):
    return [Point(*values) for values in itertools.product(table["level"], table["fingers"], table["inverter_n"],
                                                           table["inverter_p"])]


# the chain bench of both forms

class FormChain:
    """Three equal stages of a cell, each driving the next through one input pair from its S pair.

    The other pairs are held by ideal sources, the first stage's chained pair is driven through the
    cell's own restoring inverter, and the middle stage is timed.
    """

    def __init__(self, kind, schematic, setting, netlist_path, kit, sizes, pair):
        self.kind = kind
        self.name = kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.kit = kit
        self.netlist, self.cell, self.schematic = read_cell(kind, netlist_path, schematic)
        self.inverters = find_inverters(self.cell)
        self.drive = driver(self.inverters, sizes)
        self.pairs = netlist.pairs(kind.inputs)
        if pair not in self.pairs or "S" not in kind.outputs or "S_N" not in kind.outputs:
            raise FormError(f"{self.name}: no input pair {pair} or no S pair to chain it from")
        self.pair = pair
        self.link = {pair: "S", self.pairs[pair]: "S_N"}
        self.held = [true for true in self.pairs if true != pair]

    def net(self, stage, pin):
        if pin in netlist.SUPPLIES:
            return bench.node(pin)
        if pin in self.link:
            return f"{bench.node(pin)}1" if stage == 1 else f"{bench.node(self.link[pin])}{stage - 1}"
        if pin in self.kind.inputs:
            return bench.node(pin)
        return f"{bench.node(pin)}{stage}"

    def logic(self, state):
        found = []
        pins = {pin: state[pin] for pin in self.kind.inputs}
        for _ in range(STAGES):
            outputs = {output: netlist.evaluate(function, pins) for output, function in self.kind.outputs.items()}
            found.append({**pins, **outputs})
            pins = dict(pins, **{pin: outputs[output] for pin, output in self.link.items()})
        return found

    def events(self):
        for values in itertools.product((0, 1), repeat=len(self.held)):
            for rising in (True, False):
                yield bench.Event(self.pair, rising, tuple(zip(self.held, values)))

    def deck(self, event):
        """The chain held in the state before an edge, with that state as the first guess at every rail."""
        vdd = self.vdd
        before = event.state(self.pairs)
        lines = [f"* {self.name} chain of {STAGES} through {self.pair} at {self.setting.name}", *self.setting.header,
                 f".include {self.netlist.resolve()}", bench.OPTIONS]
        lines += subcircuits(self.inverters)
        lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        for pin in self.link:
            level = (1 - before[pin]) * vdd
            lines += [f"vdrive_{bench.node(pin)} drive_{bench.node(pin)} 0 pwl(0 {level:g} 1 {level:g})",
                      f"xdrive_{bench.node(pin)} drive_{bench.node(pin)} {self.net(1, pin)} vdd vss inv_{self.drive.key}"]
        for pin in self.kind.inputs:
            if pin not in self.link:
                lines.append(f"vhold_{bench.node(pin)} {bench.node(pin)} 0 {before[pin] * vdd:g}")
        for stage in range(1, STAGES + 1):
            lines.append(f"x{stage} {' '.join(self.net(stage, port) for port in self.cell.ports)} {self.name}")

        # one guess serves one state only: from another state's guess the DC point of npx_fa_ll was found with
        # both rails of a pair low
        guesses = {}
        for stage, values in enumerate(self.logic(before), 1):
            for pin, value in values.items():
                guesses[self.net(stage, pin)] = value * vdd
        lines.append(".nodeset " + " ".join(f"v({net})={value:g}" for net, value in guesses.items()))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self, folder):
        folder = Path(folder)
        started = time.process_time()
        edges, spice_seconds = [], 0.0
        for index, event in enumerate(self.events()):
            place = folder / f"edge_{index}"
            for stale in place.glob("edge.txt"):
                stale.unlink()
            try:
                session = Session(place, self.deck(event), bench.init_lines(self.kit))
            except CharError as error:
                raise StudyError(str(error)) from None
            try:
                session.run(["set wr_singlescale"])
                edges.append(self.edge(session, event))
            except CharError as error:
                raise StudyError(str(error)) from None
            finally:
                spice_seconds += session.close()
        slowest = worst(edges)
        return {"cell": self.name, "corner": self.setting.name, "pair": self.pair, "delay": slowest["delay"],
                "worst": slowest, "edges": edges, "seconds": spice_seconds + time.process_time() - started}

    def edge(self, session, event):
        """The middle stage's delay: from the later 50% crossing of its input pair to the later of its S pair."""
        half = self.vdd / 2
        rails = [self.net(MIDDLE, pin) for pin in self.link] + [self.net(MIDDLE, "S"), self.net(MIDDLE, "S_N")]
        before = event.state(self.pairs)
        commands = edge_commands(drive_levels({pin: before[pin] for pin in self.link}, self.vdd),
                                 drive_levels({pin: 1 - before[pin] for pin in self.link}, self.vdd))
        commands.append(f"tran {TRAN_STEP:.4g} {STOP:.4g} 0 {TRAN_STEP:.4g}")
        names = []
        for net in rails:
            commands.append(f"meas tran dc_{net} find v({net}) at=0")
            commands.append(f"meas tran t_{net} when v({net})={half:.6g} cross=LAST")
            names += [f"dc_{net}", f"t_{net}"]
        values = session.values(commands, names)
        session.run([f"wrdata edge.txt {' '.join(f'v({net})' for net in rails)}"])
        label = f"{event.pair} {'rises' if event.rising else 'falls'} with " + ", ".join(
            f"{pin} {'high' if value else 'low'}" for pin, value in event.side)

        # the timed rails must start from the logic state, or the edge is not the one meant
        first, second = self.logic(before)[:MIDDLE]
        expected = {self.net(MIDDLE, pin): first[self.link[pin]] for pin in self.link}
        expected.update({self.net(MIDDLE, "S"): second["S"], self.net(MIDDLE, "S_N"): second["S_N"]})
        for net, value in expected.items():
            if (values[f"dc_{net}"] > half) != bool(value):
                raise StudyError(f"{self.name}: before {label} the DC point puts {net} at {values[f'dc_{net}']:.3f} V, "
                                 f"not {'high' if value else 'low'}")
        start = max(values[f"t_{net}"] for net in rails[:2])
        end = max(values[f"t_{net}"] for net in rails[2:])
        if end <= start:
            raise StudyError(f"{self.name}: on {label} the S pair of stage {MIDDLE} settles {(start - end) * 1e12:.1f} ps "
                             "before its input pair")
        return {"label": label, "rising": event.rising, "side": dict(event.side), "delay": end - start,
                "start": start, "end": end}


def worst(edges):
    """The slowest edge; the first of equal delays wins."""
    edge, _ = greatest((edge, edge["delay"]) for edge in edges)
    return edge


def slowest_input(delays):
    """The chained pair of the greatest delay, from {pair: delay}; the first of equal delays wins."""
    pair, _ = greatest(delays.items())
    return pair


def sampled_edges(inputs):
    """Each pair's rise and fall with every other pair low, which raises each pass node once through each pair."""
    pairs = netlist.pairs(inputs)
    for pair in pairs:
        side = tuple((other, 0) for other in pairs if other != pair)
        for rising in (True, False):
            yield bench.Event(pair, rising, side)


def measure_form(kind, schematic, extracted, sizes, folder, corners, kit, full=True):
    """Noise margins and the chain delay at each corner, by the same benches for every form.

    The full benches take every edge of every pair in every side state and chain every pair; the sweep's
    take the sampled edges and chain A alone.
    """
    pairs = CHAINED if full else SWEEP_CHAINED
    events = None if full else list(sampled_edges(kind.inputs))
    found = {}
    for corner in corners:
        setting = project_setting(corner, kit)
        study = Study(kind.name, setting, extracted, kit, sizes=sizes, kind=kind, schematic=schematic, events=events,
                      loaded=LOADED)
        margins = least_margins(study.run(folder / corner.name / "margins"))
        delays = {}
        for pair in pairs:
            chain = FormChain(kind, schematic, setting, extracted, kit, sizes, pair)
            delays[pair] = chain.run(folder / corner.name / f"chain_{pair.lower()}")
        slowest = slowest_input({pair: result["delay"] for pair, result in delays.items()})
        found[corner.name] = dict(margins, vdd=corner.vdd, delay=delays[slowest]["delay"], input=slowest,
                                  edge=delays[slowest]["worst"]["label"],
                                  delays={pair: result["delay"] for pair, result in delays.items()})
    return found


# one point of the sum stage

def point_config(name, folder, kind=None):
    kind = kind or ONE_STAGE
    return "\n".join([
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        f'name = "{name}"',
        "",
        "[library]",
        f'cells = ["{kind.name}"]',
        f'layout = "{folder}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}.spice"',
        "row = false",
        "",
        "[[cell]]",
        f'name = "{kind.name}"',
        f'ports = "{" ".join(kind.ports)}"',
        "",
    ])


def said(done):
    lines = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def signoff(arguments):
    try:
        return subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise FormError("signoff is not installed") from None


def extract(folder, kind=None):
    """signoff extract on the point's own configuration; the netlist it writes."""
    kind = kind or ONE_STAGE
    done = signoff(["extract", str(folder / "point.toml"), "--to", str(folder / "extracted"),
                    "--out", str(folder / "signoff")])
    extracted = folder / "extracted" / f"{kind.name}.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise FormError(f"signoff extract failed (exit {done.returncode}): {said(done)}")
    return extracted


def check(folder):
    """signoff's drc and lvs on the point, on one core; the failing items, or none."""
    out = folder / "check"
    done = signoff(["run", str(folder / "point.toml"), "--only", "drc,lvs", "-j", "1", "--out", str(out)])
    try:
        report = json.loads((out / "report.json").read_text())
        checks = {name: report["checks"][name] for name in ("drc", "lvs")}
    except (OSError, ValueError, KeyError, TypeError):
        raise FormError(f"signoff run wrote no readable report (exit {done.returncode}): {said(done)}") from None
    failing = [f"{item['name']}: {item.get('text', '')}" for entry in checks.values() for item in entry.get("items", [])
               if item.get("status") != "pass"]
    failing += [f"{name} {entry.get('status')}" for name, entry in checks.items()
                if entry.get("status") != "pass" and not entry.get("items")]
    if done.returncode != 0 and not failing:
        raise FormError(f"signoff run failed (exit {done.returncode}) without a failing item: {said(done)}")
    return failing


def measure(point, folder, corners, kit, check_drawing=False, full=False):
    """One point of the sum stage, checked first by signoff's drc and lvs when asked."""
    return measure_drawn(point, folder, corners, kit, ONE_STAGE, lambda: sum_stage.generate(kit, point.sizes),
                         lambda: sum_stage.schematic(kit, point.sizes), point.sizes, check_drawing, full)


def measure_drawn(point, folder, corners, kit, kind, draw, schematic_text, sizes, check_drawing=False, full=False):
    """Draw, extract and simulate one point of a form; a failure at any step is recorded with its reason."""
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"point": point, "status": "failed", "reason": "", "corners": {}, "check_seconds": 0.0}
    step = "draw"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        drawing = draw()
        record["height"], record["area"] = drawing.height, round(drawing.width * drawing.height, 6)
        files.write(folder / f"{kind.name}.gds", gds_bytes(drawing))
        schematic = files.write(folder / f"{kind.name}.spice", schematic_text())
        files.write(folder / "point.toml", point_config(f"forms_{point.name}", folder.resolve(), kind))
        if check_drawing:
            step = "check"
            checked = time.process_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
            failing = check(folder)
            record["check_seconds"] = spent(*checked)
            if failing:
                raise FormError("; ".join(failing))
        step = "extract"
        extracted = extract(folder, kind)
        step = "simulate"
        record["corners"] = measure_form(kind, schematic, extracted, sizes, folder, corners, kit, full)
        record["status"] = "ok"
    except (LayoutError, StudyError, CharError, NetlistError) as error:
        record["corners"] = {}
        record["reason"] = f"{step}: {error}"
    except OSError as error:
        record["corners"] = {}
        record["reason"] = f"{step}: {files.reason(error)} ({error.filename})"
    record["seconds"] = spent(started, children) - record["check_seconds"]
    return record


def spent(started, children):
    """CPU seconds of this process and its finished children since a start."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() - started + used.ru_utime - children.ru_utime + used.ru_stime - children.ru_stime)


def _job(point, folder, corners, check_drawing):
    return measure(point, Path(folder), corners, Kit(), check_drawing)


def sweep(corners, build="build", jobs=None, points=None, check_drawing=False):
    names = [corner.name for corner in corners]
    if "typ" not in names or "slow" not in names:
        raise FormError("the form study needs the typ and slow corners")
    points = points or grid()
    root = Path(build) / "forms"
    try:
        files.probe(root)
    except OSError as error:
        raise FormError(f"cannot write to {root}: {files.reason(error)}") from None
    tasks = [(point, str(root / point.name), corners, check_drawing) for point in points]
    # every failure is caught in the job and kept in its record
    records, _ = spread(_job, tasks, jobs, (), lambda task: task[0].name)
    return records


# the choice

def qualifies(record, limit_pct, corners=("typ", "slow")):
    if record["status"] != "ok" or any(corner not in record["corners"] for corner in corners):
        return False
    return guard(record, limit_pct) >= GUARD


def slow_delay(record):
    return record["corners"]["slow"]["delay"]


def choose(records, limit_pct):
    """The qualifying point of least slow delay; the first of equal delays wins."""
    passing = [record for record in records if qualifies(record, limit_pct)]
    if not passing:
        return None
    return min(passing, key=slow_delay)


def best(records, limit_pct):
    """The chosen point, or else the measured point nearest to qualifying (greatest guard), with the reason."""
    chosen = choose(records, limit_pct)
    if chosen is not None:
        return chosen, ""
    measured = [record for record in records if record["status"] == "ok"]
    if not measured:
        raise FormError("no point of the sweep was measured")
    nearest = max(measured, key=lambda record: guard(record, limit_pct))
    return nearest, (f"no point qualifies; the nearest misses the {1000 * GUARD:.0f} mV guard by "
                     f"{1000 * (GUARD - guard(nearest, limit_pct)):.1f} mV")


def fastest_form(forms):
    """The qualifying form of least slow delay, from {form: (slow delay, qualifies)}; None when none qualifies."""
    passing = [(form, delay) for form, (delay, passes) in forms.items() if passes]
    if not passing:
        return None
    return min(passing, key=lambda item: item[1])[0]


# the sweep's table

def figure_columns(record, limit_pct, chosen):
    """The table columns of a measured point that both forms' sweeps share."""
    typ, slow = record["corners"]["typ"], record["corners"]["slow"]
    return {
        "nm_h_typ_pct": f"{typ['nm_h_pct']:.2f}", "nm_l_typ_pct": f"{typ['nm_l_pct']:.2f}",
        "nm_h_slow_pct": f"{slow['nm_h_pct']:.2f}", "nm_l_slow_pct": f"{slow['nm_l_pct']:.2f}",
        "guard_mv": f"{1000 * guard(record, limit_pct):.1f}",
        "delay_typ_ps": f"{typ['delay'] * 1e12:.1f}", "delay_slow_ps": f"{slow['delay'] * 1e12:.1f}",
        "worst_input": slow["input"],
        "qualifies": "yes" if qualifies(record, limit_pct) else "no",
        "chosen": "yes" if record is chosen else "no",
    }


def rows(records, limit_pct, chosen):
    table = []
    for record in records:
        point = record["point"]
        row = dict.fromkeys(COLUMNS, "")
        row.update(level_um=f"{point.level:g}", fingers=str(point.fingers), device_um=f"{point.device:g}",
                   wn_um=f"{point.wn:g}", wp_um=f"{point.wp:g}", status=record["status"], reason=record["reason"])
        if "area" in record:
            row.update(height_um=f"{record['height']:.2f}", area_um2=f"{record['area']:.3f}")
        if record["status"] == "ok":
            slow = record["corners"]["slow"]
            row.update(figure_columns(record, limit_pct, chosen), v_oh_slow=f"{slow['v_oh']:.4f}",
                       v_ih_slow=f"{slow['v_ih']:.4f}")
            for pair, delay in slow["delays"].items():
                row[f"delay_{pair.lower()}_slow_ps"] = f"{delay * 1e12:.1f}"
        table.append(row)
    return table


def table_text(table, run, form="one-stage", columns=COLUMNS):
    return files.csv_text(f"written by flupa size --form {form} (flupa/study/forms.py), {run}", columns, table)


def point_line(record, limit_pct):
    """One measured or failed point of either sweep, as the sweeps print it."""
    point = record["point"]
    if record["status"] != "ok":
        return f"{point.describe()}: failed, {record['reason']}"
    typ, slow = record["corners"]["typ"], record["corners"]["slow"]
    return (f"{point.describe()}: NM_H {typ['nm_h_pct']:.2f}/{slow['nm_h_pct']:.2f}%, "
            f"NM_L {typ['nm_l_pct']:.2f}/{slow['nm_l_pct']:.2f}% of VDD (typ/slow), "
            f"guard {1000 * guard(record, limit_pct):.1f} mV, "
            f"delay {typ['delay'] * 1e12:.1f}/{slow['delay'] * 1e12:.1f} ps through {slow['input']} "
            f"({slow['edge']} at slow), area {record['area']:.2f} um2")


def report(records, limit_pct, chosen, wall):
    lines = [point_line(record, limit_pct) for record in records]
    failed = sum(record["status"] != "ok" for record in records)
    minutes = sum(record["seconds"] for record in records) / 60
    checks = sum(record["check_seconds"] for record in records) / 60
    lines.append(f"# {len(records)} points, {failed} failed, {minutes:.2f} core-minutes (budget {BUDGET_MINUTES}), "
                 f"{wall:.0f} s wall")
    if checks:
        lines.append(f"# signoff drc and lvs on every point: {checks:.2f} core-minutes more")
    if chosen is None:
        lines.append(f"no point qualifies: none has both noise margins {1000 * GUARD:.0f} mV above {limit_pct:g}% "
                     "of VDD at typ and slow")
    else:
        lines.append(f"chosen: {chosen['point'].describe()}")
    return lines


# the comparison

def read_table(path):
    """The sweep's records back from its table: the run it names and every point with its figures."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FormError(f"no sweep table {path} (run flupa size --form one-stage first)") from None
    except OSError as error:
        raise FormError(f"cannot read {path}: {files.reason(error)}") from None
    first, _, body = text.partition("\n")
    match = RUN_LINE.match(first)
    if not match:
        raise FormError(f"{path}: the first line does not name the run of flupa size --form one-stage")
    reader = csv.DictReader(io.StringIO(body))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise FormError(f"{path}: the columns are not those of the sweep's table")
    records = []
    for number, row in enumerate(reader, 3):
        try:
            records.append(record_of(row))
        except (KeyError, TypeError, ValueError) as error:
            raise FormError(f"{path}: line {number} is garbled ({error})") from None
    if not records:
        raise FormError(f"{path}: no point")
    return match.group(1), records


def record_of(row):
    point = Point(float(row["level_um"]), int(row["fingers"]), float(row["wn_um"]), float(row["wp_um"]))
    record = {"point": point, "status": row["status"], "reason": row["reason"], "corners": {}}
    if row["area_um2"]:
        record.update(height=float(row["height_um"]), area=float(row["area_um2"]))
    if row["status"] == "ok":
        for corner in ("typ", "slow"):
            record["corners"][corner] = {
                "nm_h_pct": float(row[f"nm_h_{corner}_pct"]), "nm_l_pct": float(row[f"nm_l_{corner}_pct"]),
                "delay": float(row[f"delay_{corner}_ps"]) * 1e-12,
            }
        record["corners"]["slow"]["input"] = row["worst_input"]
    elif row["status"] != "failed":
        raise ValueError(f"status {row['status']!r}")
    return record


def with_supplies(records, corners):
    """Fill in each corner's VDD and the margins in volts, which the table gives in percent."""
    for record in records:
        for name, entry in record["corners"].items():
            if name not in corners:
                raise FormError(f"the table has corner {name}, which the configuration lacks")
            vdd = corners[name].vdd
            entry.update(vdd=vdd, nm_h=entry["nm_h_pct"] / 100 * vdd, nm_l=entry["nm_l_pct"] / 100 * vdd)
    return records


def lef_area(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FormError(f"no LEF {path} (the two-stage form's layout is not built yet)") from None
    except OSError as error:
        raise FormError(f"cannot read {path}: {files.reason(error)}") from None
    match = LEF_SIZE.search(text)
    if not match:
        raise FormError(f"{path}: no SIZE line")
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise FormError(f"{path}: SIZE {match.group(1)} BY {match.group(2)} is not two numbers") from None


def two_stage(build, corners, kit, folder=None):
    """npx_fa_ll as drawn, measured on its extraction by the full benches."""
    build = Path(build)
    extracted = build / "extracted" / f"{TWO_STAGE.name}.spice"
    lef = build / "lef" / f"{TWO_STAGE.name}.lef"
    for path, what in ((extracted, "extracted netlist"), (lef, "LEF")):
        if not path.is_file():
            raise FormError(f"no {what} {path}: the two-stage form's layout is not built yet")
    area = lef_area(lef)
    schematic = ROOT / "cells" / f"{TWO_STAGE.name}.spice"
    found = measure_form(TWO_STAGE, schematic, extracted, TWO_STAGE_SIZES, Path(folder or build / "forms" / "two_stage"),
                         corners, kit)
    return {"status": "ok", "reason": "", "corners": found, "area": area}


def comparison(one, two, limit_pct):
    """Rows of both forms and the chosen form's name; a form is chosen only when it qualifies."""
    forms = {"one-stage": one, "two-stage": two}
    lines = []
    timing = {}
    for form, record in forms.items():
        typ, slow = record["corners"]["typ"], record["corners"]["slow"]
        passes = qualifies(record, limit_pct)
        timing[form] = (slow["delay"], passes)
        lines.append({
            "form": form, "sizing": record.get("sizing", ""), "delay_slow_ps": slow["delay"] * 1e12,
            "delay_typ_ps": typ["delay"] * 1e12, "input": slow.get("input", ""),
            "nm_h_typ_pct": typ["nm_h_pct"], "nm_l_typ_pct": typ["nm_l_pct"],
            "nm_h_slow_pct": slow["nm_h_pct"], "nm_l_slow_pct": slow["nm_l_pct"],
            "guard_mv": 1000 * guard(record, limit_pct), "area_um2": record["area"], "qualifies": passes,
            "note": record.get("note", ""),
        })
    return lines, fastest_form(timing)


def describe_form(form, record, limit_pct):
    typ, slow = record["corners"]["typ"], record["corners"]["slow"]
    passes = qualifies(record, limit_pct)
    pairs = "/".join(slow["delays"])
    each = "/".join(f"{delay * 1e12:.1f}" for delay in slow["delays"].values())
    return (f"{form}: S delay {slow['delay'] * 1e12:.1f}/{typ['delay'] * 1e12:.1f} ps (slow/typ) through {slow['input']} "
            f"({pairs} {each} ps at slow), "
            f"NM_H {typ['nm_h_pct']:.2f}/{slow['nm_h_pct']:.2f}%, NM_L {typ['nm_l_pct']:.2f}/{slow['nm_l_pct']:.2f}% "
            f"of VDD (typ/slow), guard {1000 * guard(record, limit_pct):.1f} mV, area {record['area']:.2f} um2, "
            f"{'qualifies' if passes else 'does not qualify'}")


def compare(table, build, corners, kit, limit_pct, say):
    """Both forms on the full benches: the one-stage form at the sweep's best point, then npx_fa_ll as
    drawn; each is printed as it is measured, and a missing two-stage layout stops the comparison."""
    run, records = read_table(table)
    with_supplies(records, {corner.name: corner for corner in corners})
    nearest, why = best(records, limit_pct)
    point = nearest["point"]
    say(f"# one-stage sweep: {run}; {'chosen' if not why else 'best'} point {point.describe()}" + (f" ({why})" if why else ""))
    folder = Path(build) / "forms" / "compare"
    one = measure(point, folder / "one_stage", corners, kit, full=True)
    if one["status"] != "ok":
        raise FormError(f"the one-stage form at {point.describe()} failed: {one['reason']}")
    say(describe_form(f"one-stage ({point.describe()})", one, limit_pct))
    seconds = one["seconds"]
    say(f"# one-stage form: {seconds / 60:.2f} core-minutes")

    started = time.process_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    two = two_stage(build, corners, kit, folder / "two_stage")
    seconds += spent(*started)
    say(describe_form("two-stage (npx_fa_ll, pass 2.0 um, Wn/Wp 4/1 um in P and AB, 6/0.6 um in S and CO)", two, limit_pct))
    _, chosen = comparison(one, two, limit_pct)
    say(f"chosen form: {chosen}" if chosen else "no form qualifies")
    return {"one": one, "two": two, "chosen": chosen, "minutes": seconds / 60}


# the two-stage form's own sweep: the inverters of its sum and carry stages

OUTPUT_GRID = ((4.0, 1.0), (4.0, 0.6), (6.0, 0.6), (4.0, 0.3), (6.0, 0.3))
OUTPUT_STAGES = ("S", "CO")
TWO_STAGE_COLUMNS = ("wn_um", "wp_um", "status", "height_um", "area_um2", "nm_h_typ_pct", "nm_l_typ_pct",
                     "nm_h_slow_pct", "nm_l_slow_pct", "guard_mv", "delay_typ_ps", "delay_slow_ps", "worst_input",
                     "qualifies", "chosen", "reason")


@dataclass(frozen=True)
class OutputPoint:
    """Wn and Wp of the restoring inverters of npx_fa_ll's sum and carry stages; the rest stays as drawn."""
    wn: float
    wp: float

    @property
    def name(self):
        return f"two_stage_wn{self.wn:g}_wp{self.wp:g}"

    def describe(self):
        return f"sum and carry inverters Wn/Wp {self.wn:g}/{self.wp:g} um"

    def table(self):
        sizes = dict(adders.ADDER_SIZES[TWO_STAGE.name])
        for stage in OUTPUT_STAGES:
            sizes[stage] = dict(sizes[stage], inverter_n=self.wn, inverter_p=self.wp)
        return sizes


def output_schematic(text, point):
    """The hand-written schematic of npx_fa_ll with the sum and carry inverters at the point's widths."""
    outputs = {net for stage in OUTPUT_STAGES for net in (stage, f"{stage}_N")}
    lines, changed = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:3] in ("XMN", "XMP") and words[1] in outputs:
            width = point.wn if words[0].startswith("XMN") else point.wp
            line, count = re.subn(r"\bw=[\d.]+u\b", f"w={width:g}u", line)
            changed += count
        lines.append(line)
    if changed != 2 * len(outputs):
        raise FormError(f"the schematic of {TWO_STAGE.name} has {changed} sum and carry inverter devices, "
                        f"not {2 * len(outputs)}")
    return "\n".join(lines) + "\n"


def measure_output_point(point, folder, corners, kit):
    """npx_fa_ll drawn, extracted and simulated at one point of its sum and carry inverters."""
    text = (ROOT / "cells" / f"{TWO_STAGE.name}.spice").read_text()
    return measure_drawn(point, folder, corners, kit, TWO_STAGE, lambda: adders.full_adder(kit, point.table()),
                         lambda: output_schematic(text, point), TWO_STAGE_SIZES, full=True)


def _output_job(point, folder, corners):
    return measure_output_point(point, Path(folder), corners, Kit())


def sweep_two_stage(corners, build="build", jobs=None, points=None):
    names = [corner.name for corner in corners]
    if "typ" not in names or "slow" not in names:
        raise FormError("the form study needs the typ and slow corners")
    points = points or [OutputPoint(*values) for values in OUTPUT_GRID]
    root = Path(build) / "forms"
    try:
        files.probe(root)
    except OSError as error:
        raise FormError(f"cannot write to {root}: {files.reason(error)}") from None
    tasks = [(point, str(root / point.name), corners) for point in points]
    records, _ = spread(_output_job, tasks, jobs, (), lambda task: task[0].name)
    return records


def two_stage_rows(records, limit_pct, chosen):
    table = []
    for record in records:
        point = record["point"]
        row = dict.fromkeys(TWO_STAGE_COLUMNS, "")
        row.update(wn_um=f"{point.wn:g}", wp_um=f"{point.wp:g}", status=record["status"], reason=record["reason"])
        if "area" in record:
            row.update(height_um=f"{record['height']:.2f}", area_um2=f"{record['area']:.3f}")
        if record["status"] == "ok":
            row.update(figure_columns(record, limit_pct, chosen))
        table.append(row)
    return table


def two_stage_report(records, limit_pct, chosen, wall):
    lines = [point_line(record, limit_pct) for record in records]
    minutes = sum(record["seconds"] for record in records) / 60
    lines.append(f"# {len(records)} points, {minutes:.2f} core-minutes, {wall:.0f} s wall")
    lines.append(f"chosen: {chosen['point'].describe()}" if chosen else "no point qualifies")
    return lines
