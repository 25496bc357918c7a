"""Energy of a long run of random input edges at the transistor level, against a power analysis on the Liberty file."""

import bisect
import json
import math
import random
import re
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .. import ROOT, files, netlist
from ..char import CharError, bench, liberty
from ..char.session import Session
from ..library import lookup
from ..module import SIZES
from . import StudyError
from ..char.cell import LOADS
from .margins import RAMP, START, TRAN_STEP, driver, find_inverters, inverter_lines, read_cell
from .stages import stages

SEED = 1
EDGES = 64
# every output carries the middle load of the characterisation grid
LOAD = LOADS[len(LOADS) // 2]
# every output must stand within this share of VDD of its rail when the next edge starts, as at the close of
# the characteriser's energy window
SETTLED = bench.BAND
SLEW_LOW, SLEW_HIGH = bench.SLEW_LOW, bench.SLEW_HIGH
# the period of a one-stage cell, and what each further stage adds
FIRST = 1.2e-9
STAGE = 0.3e-9
# the pass-node bench's solver settings, and looser tolerances that keep the supplies' total within 0.5% of them
# at a quarter of the time
REFERENCE = bench.Settings(method="trap", max_step=200e-12, gmin_first=True)
SETTINGS = replace(REFERENCE, reltol=1e-3, chgtol=1e-15)
WAVES = "power.txt"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"


@dataclass(frozen=True)
class Edge:
    """One edge of the sequence: the true pin of the pair that moves, and the full input state before and after."""
    pair: str
    before: dict
    after: dict

    def rails(self):
        return [pin for pin in self.before if self.before[pin] != self.after[pin]]

    def label(self, index):
        return f"edge {index} ({self.pair} {'rises' if self.after[self.pair] else 'falls'})"


def sequence(inputs, count=EDGES, seed=SEED):
    """A random walk over the legal input states, one pair at a time.

    The first edges move every pair once, in a random order, so that every pair moves.
    """
    pairs = netlist.pairs(inputs)
    single = [pin for pin in inputs if pin not in pairs and pin not in pairs.values()]
    if single:
        raise StudyError(f"input {', '.join(single)} has no complement, and the sequence moves pairs only")
    if not pairs:
        raise StudyError("no input pair to move")
    trues = list(pairs)
    if count < len(trues):
        raise StudyError(f"{count} edges cannot move each of {len(trues)} pairs")
    draw = random.Random(seed)
    state = {}
    for true in trues:
        state[true] = draw.randint(0, 1)
        state[pairs[true]] = 1 - state[true]
    order = list(trues)
    draw.shuffle(order)
    order += [draw.choice(trues) for _ in range(count - len(trues))]
    found = []
    for pair in order:
        after = dict(state)
        after[pair], after[pairs[pair]] = state[pairs[pair]], state[pair]
        found.append(Edge(pair, state, after))
        state = after
    return found


def period(depth):
    """Time from one edge to the next for a cell whose deepest stage is at this depth."""
    if depth < 1:
        raise StudyError(f"a stage at depth {depth}: depths start at 1")
    return FIRST + (depth - 1) * STAGE


def edge_times(count, spacing):
    return [START + index * spacing for index in range(count)]


def drive_points(pin, edges, spacing, vdd):
    """PWL points of the input of a pin's driver, which inverts, over the whole sequence."""
    level = (1 - edges[0].before[pin]) * vdd
    points = [(0.0, level)]
    for at, edge in zip(edge_times(len(edges), spacing), edges):
        new = (1 - edge.after[pin]) * vdd
        if new != level:
            points += [(at, level), (at + RAMP, new)]
            level = new
    points.append((START + (len(edges) + 1) * spacing, level))
    return points


def pwl(points):
    pairs = [f"{at:.6g} {level:.6g}" for at, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def deck(name, ports, inputs, outputs, netlist_path, drive, setting, edges, spacing, settings=SETTINGS):
    vdd = setting.vdd
    lines = [f"* {name} energy of {len(edges)} random edges at {setting.name}", *setting.header,
             f".include {netlist_path}", settings.options()]
    lines += inverter_lines(drive)
    lines += [f"vvdd vdd 0 {vdd:g}", f"vdrive drive 0 {vdd:g}", f"vreplica replica 0 {vdd:g}", "vvss vss 0 0"]

    # each pin driven by the library's inverter, and a replica of that driver, on a supply of its own, driving nothing
    for pin in inputs:
        net = bench.node(pin)
        lines += [f"vin_{net} in_{net} 0 {pwl(drive_points(pin, edges, spacing, vdd))}",
                  f"xdrive_{net} in_{net} {net} drive vss inv_{drive.key}",
                  f"xreplica_{net} in_{net} replica_{net} replica vss inv_{drive.key}"]
    lines.append(f"xdut {' '.join(bench.node(port) for port in ports)} {name}")
    lines += [f"cload_{bench.node(pin)} {bench.node(pin)} 0 {LOAD:g}" for pin in outputs]
    lines.append(".nodeset " + " ".join(f"v({bench.node(pin)})={edges[0].before[pin] * vdd:g}" for pin in inputs))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_text(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise StudyError(f"no {what} {path}") from None
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the {what} {path}: {error}") from None


def read_waves(path, names):
    """Columns of a wrdata file written with one time scale and a header, as {name: values}."""
    path = Path(path)
    text = read_text(path, "waveform file")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = ["time"] + list(names)
    if not lines or [word.lower() for word in lines[0]] != [name.lower() for name in header]:
        found = " ".join(lines[0]) if lines else "nothing"
        raise StudyError(f"garbled waveform file {path}: its header is {found!r}, not {' '.join(header)!r}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise StudyError(f"garbled waveform file {path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"garbled waveform file {path}: line {number} holds {' '.join(words)!r}, "
                             f"which is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise StudyError(f"garbled waveform file {path}: line {number} holds {' '.join(words)!r}")
        if rows and row[0] < rows[-1][0]:
            raise StudyError(f"garbled waveform file {path}: time runs backwards at line {number}")
        rows.append(row)
    if len(rows) < 2:
        raise StudyError(f"garbled waveform file {path}: {len(rows)} time points")
    return {name: [row[column] for row in rows] for column, name in enumerate(header)}


def level_at(times, values, at):
    """The level of a wave at a time, between its two nearest points."""
    if not times[0] <= at <= times[-1]:
        raise StudyError(f"the waveform runs from {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
                         f"and {at * 1e9:.3f} ns is outside it")
    index = bisect.bisect_right(times, at) - 1
    if index >= len(times) - 1:
        return values[-1]
    span = times[index + 1] - times[index]
    if span == 0:
        return values[index + 1]
    return values[index] + (at - times[index]) / span * (values[index + 1] - values[index])


def crossing(times, values, level, rising, start, stop):
    """The first time within start to stop that a wave passes level in its direction, or None."""
    first = bisect.bisect_left(times, start)
    for index in range(max(first, 1), len(times)):
        if times[index - 1] > stop:
            break
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            at = times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
            if start <= at <= stop:
                return at
    return None


def slew(times, values, rising, vdd, start, stop):
    """The 20-80% transition time of one edge of a wave within start to stop, or None if it does not make it."""
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    begun = crossing(times, values, first * vdd, rising, start, stop)
    if begun is None:
        return None
    ended = crossing(times, values, second * vdd, rising, begun, stop)
    return None if ended is None else ended - begun


def check_settled(label, levels, expected, vdd, share=SETTLED):
    """Stop unless every output stands within share of VDD of the rail of its logic value."""
    out = []
    for output, level in levels.items():
        rail = expected[output] * vdd
        if abs(level - rail) > share * vdd:
            out.append(f"{output} at {level:.4f} V, {abs(level - rail) / vdd * 100:.1f}% of VDD from {rail:g} V")
    if out:
        raise StudyError(f"{label}: {', '.join(out)}; every output must stand within {share * 100:g}% of VDD of "
                         f"its rail before the next edge")


def logic(outputs, state):
    try:
        return {output: netlist.evaluate(function, state) for output, function in outputs.items()}
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None


def edge_records(waves, edges, spacing, outputs, vdd):
    """What the waveform says of each edge: the slew of each moved rail, and the outputs that toggled, settled."""
    times = waves["time"]
    starts = edge_times(len(edges), spacing)
    first = {output: level_at(times, waves[output], starts[0]) for output in outputs}
    check_settled(f"before {edges[0].label(0)}", first, logic(outputs, edges[0].before), vdd)
    previous = {output: int(level > vdd / 2) for output, level in first.items()}
    records = []
    for index, (start, edge) in enumerate(zip(starts, edges)):
        stop = START + (index + 1) * spacing
        rails = {}
        for rail in edge.rails():
            rising = bool(edge.after[rail])
            found = slew(times, waves[rail], rising, vdd, start, stop)
            if found is None:
                raise StudyError(f"{edge.label(index)}: {rail} does not {'rise' if rising else 'fall'} through "
                                 f"{SLEW_LOW * 100:g} and {SLEW_HIGH * 100:g}% of VDD within the period")
            rails[rail] = {"direction": "rise" if rising else "fall", "slew": found}
        levels = {output: level_at(times, waves[output], stop) for output in outputs}
        check_settled(f"{edge.label(index)}, at the end of its period", levels, logic(outputs, edge.after), vdd)
        now = {output: int(level > vdd / 2) for output, level in levels.items()}
        toggled = {output: "rise" if now[output] else "fall" for output in outputs if now[output] != previous[output]}
        records.append({"pair": edge.pair, "rails": rails, "outputs": toggled, "levels": levels})
        previous = now
    return records


class When:
    """A Liberty condition as this library writes it (! & | and parentheses), read as the Verilog of
    netlist.evaluate. ^ is refused, because Liberty binds it tighter than & and Verilog looser."""

    def __init__(self, text, pins, label):
        self.text = text
        self.names = set(re.findall(r"\w+", text))
        unknown = sorted(name for name in self.names if name not in pins)
        if unknown:
            raise StudyError(f"{label}: when {text!r} names {', '.join(unknown)}, which is no pin of the cell")
        self.expression = text.replace("!", "~")
        if "^" in text:
            raise StudyError(f"{label}: cannot read when {text!r}")
        try:
            netlist.evaluate(self.expression, {pin: 0 for pin in pins})
        except netlist.NetlistError:
            raise StudyError(f"{label}: cannot read when {text!r}") from None

    def pins(self):
        return self.names

    def value(self, state):
        return netlist.evaluate(self.expression, state)


def _numbers(text, label):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise StudyError(f"{label}: {text!r} holds something that is not a number") from None
    if not values:
        raise StudyError(f"{label}: an empty list of numbers")
    return values


def _between(axis, value):
    """The two points of an axis around a value, or the last two beyond either end, and the share of the way."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])


@dataclass
class Table:
    """A Liberty table of one or two variables, looked up between its points and extrapolated beyond them."""
    label: str
    variables: tuple
    axes: tuple
    values: list

    def lookup(self, given):
        missing = [name for name in self.variables if name not in given]
        if missing:
            raise StudyError(f"{self.label}: no value of {', '.join(missing)} to look up")
        if len(self.variables) == 1:
            low, high, share = _between(self.axes[0], given[self.variables[0]])
            row = self.values[0]
            return row[low] + share * (row[high] - row[low])
        low, high, share = _between(self.axes[0], given[self.variables[0]])
        left, right, across = _between(self.axes[1], given[self.variables[1]])
        rows = self.values
        near = rows[low][left] + across * (rows[low][right] - rows[low][left])
        far = rows[high][left] + across * (rows[high][right] - rows[high][left])
        return near + share * (far - near)


def read_table(group, templates, label):
    template = templates.get(group.names[0]) if group.names else None
    if template is None:
        raise StudyError(f"{label}: no template {' '.join(group.names) or '(none named)'}")
    variables = tuple(template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes)
    if not variables:
        raise StudyError(f"{label}: template {group.names[0]} names no variable")
    axes = []
    for number in range(1, len(variables) + 1):
        key = f"index_{number}"
        found = group.attributes.get(key) or template.attributes.get(key)
        if not found or len(found[0]) != 1:
            raise StudyError(f"{label}: no {key}")
        axis = _numbers(found[0][0], f"{label} {key}")
        if any(second <= first for first, second in zip(axis, axis[1:])):
            raise StudyError(f"{label}: {key} does not rise")
        axes.append(axis)
    found = group.attributes.get("values")
    if not found or not found[0]:
        raise StudyError(f"{label}: no values")
    rows = [_numbers(row, f"{label} values") for row in found[0]]
    if len({len(row) for row in rows}) != 1:
        raise StudyError(f"{label}: rows of unequal length ({', '.join(str(len(row)) for row in rows)} values)")
    shape = (1, len(axes[0])) if len(axes) == 1 else (len(axes[0]), len(axes[1]))
    if (len(rows), len(rows[0])) != shape:
        raise StudyError(f"{label}: {len(rows)} rows of {len(rows[0])} values, where the index gives "
                         f"{shape[0]} of {shape[1]}")
    return Table(label, variables, tuple(axes), rows)


def _value(text, label):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{label} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{label} is {text!r}")
    return value


class Analysis:
    """The power tables, pin capacitances and leakage of one cell of a Liberty file."""

    def __init__(self, library, name, inputs, outputs, origin="liberty"):
        self.origin = origin
        self.name = name
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.pairs = netlist.pairs(self.inputs)
        self.partner = {**self.pairs, **{false: true for true, false in self.pairs.items()}}
        for key, unit in UNITS.items():
            if library.attributes.get(key) != unit:
                raise StudyError(f"{origin}: {key} is {library.attributes.get(key)!r}; the bench reads {unit!r}")
        if [[word.lower() for word in unit] for unit in library.attributes.get("capacitive_load_unit", [])] != [["1", "pf"]]:
            raise StudyError(f"{origin}: capacitive_load_unit is not (1, pf)")
        templates = {group.names[0]: group for group in library.find("power_lut_template") if group.names}
        cells = [cell for cell in library.find("cell") if cell.names == [name]]
        if len(cells) != 1:
            raise StudyError(f"{origin}: {'no' if not cells else 'more than one'} cell {name}")
        cell = cells[0]
        pins = {pin.names[0]: pin for pin in cell.find("pin")}
        missing = [pin for pin in self.inputs + self.outputs if pin not in pins]
        if missing:
            raise StudyError(f"{origin}: {name} has no pin {', '.join(missing)}")
        names = set(self.inputs)

        self.capacitance = {pin: _value(pins[pin].attributes.get("capacitance"), f"{origin}: {name} {pin} capacitance")
                            for pin in self.inputs}

        # output tables by related pin, each group with its condition, and input tables with theirs
        self.output_tables = {}
        for output in self.outputs:
            found = {}
            for group in pins[output].find("internal_power"):
                related = group.attributes.get("related_pin")
                if related not in names:
                    raise StudyError(f"{origin}: {name} {output} has an internal_power related to {related!r}")
                label = f"{origin}: {name} {output} internal_power from {related}"
                condition = self.condition(group, related, label)
                groups = found.setdefault(related, [])
                # a group without a when beside others would be booked in every state, on top of theirs
                if groups and (condition is None or groups[0][0] is None):
                    raise StudyError(f"{label}: a second group, where one of them has no when")
                tables = {edge: read_table(tables[0], templates, f"{label} {edge}_power")
                          for edge in ("rise", "fall")
                          for tables in [group.find(f"{edge}_power")] if tables}
                groups.append((condition, tables))
            self.output_tables[output] = found
        self.input_tables = {}
        for pin in self.inputs:
            found = []
            for group in pins[pin].find("internal_power"):
                label = f"{origin}: {name} {pin} internal_power"
                condition = self.condition(group, pin, label)
                tables = {edge: read_table(group.find(f"{edge}_power")[0], templates, f"{label} {edge}_power")
                          for edge in ("rise", "fall") if group.find(f"{edge}_power")}
                found.append((condition, tables))
            self.input_tables[pin] = found

        self.leakage = []
        for group in cell.find("leakage_power"):
            label = f"{origin}: {name} leakage_power"
            value = _value(group.attributes.get("value"), f"{label} value")
            text = group.attributes.get("when")
            self.leakage.append((When(text, names, label) if text is not None else None, value))
        self.cell_leakage = None
        if "cell_leakage_power" in cell.attributes:
            self.cell_leakage = _value(cell.attributes["cell_leakage_power"], f"{origin}: {name} cell_leakage_power")

    def condition(self, group, pin, label):
        """The when of an internal_power group of pin or related to it, which must not name pin's own pair."""
        text = group.attributes.get("when")
        if text is None:
            return None
        condition = When(text, set(self.inputs), label)
        moving = condition.pins() & {pin, self.partner[pin]}
        if moving:
            raise StudyError(f"{label}: when {text!r} names {', '.join(sorted(moving))}, which moves with {pin}")
        return condition

    def output_energy(self, output, edge, rails, state):
        """pJ of an output's toggle, an equal share from the table of each rail of the moved pair that has one,
        each from the one group whose when holds in the state before the edge."""
        found = self.output_tables.get(output, {})
        shares = []
        for rail, figures in rails.items():
            groups = found.get(rail)
            if groups is None:
                continue
            held = [tables for condition, tables in groups if condition is None or condition.value(state)]
            if len(held) != 1:
                values = " ".join(f"{pin}={state[pin]}" for pin in self.inputs if pin in state)
                raise StudyError(f"{self.origin}: {self.name} {output} from {rail} has {len(held)} internal_power "
                                 f"groups whose when holds at {values}, where one must")
            tables = held[0]
            if edge not in tables:
                raise StudyError(f"{self.origin}: {self.name} {output} from {rail} has no {edge}_power")
            shares.append(tables[edge].lookup({SLEW_VARIABLE: figures["slew"] * 1e9, LOAD_VARIABLE: LOAD * 1e12}))
        if not shares:
            raise StudyError(f"{self.origin}: {self.name} {output} has no internal_power from "
                             f"{' or '.join(rails)}, which toggled it")
        return sum(shares) / len(shares)

    def input_energy(self, pin, edge, slew_ns, state):
        """pJ of an input pin's own internal_power in a state of the other pins, where its condition holds."""
        total = 0.0
        for condition, tables in self.input_tables[pin]:
            if condition is not None and not condition.value(state):
                continue
            if edge in tables:
                total += tables[edge].lookup({SLEW_VARIABLE: slew_ns})
        return total

    def leakage_power(self, state):
        """pW of one input state: every leakage_power whose condition holds, or the cell's own figure."""
        held = [value for condition, value in self.leakage if condition is not None and condition.value(state)]
        if held:
            return sum(held)
        plain = [value for condition, value in self.leakage if condition is None]
        if plain:
            return sum(plain)
        if self.cell_leakage is not None:
            return self.cell_leakage
        raise StudyError(f"{self.origin}: {self.name} has no leakage_power for "
                         f"{' '.join(f'{pin}={state[pin]}' for pin in self.inputs)}")

    def book(self, edges, records, spacing, vdd):
        """Energy in pJ of a sequence by the Liberty file, in its four parts, and each edge's share."""
        parts = {"internal": 0.0, "input": 0.0, "switching": 0.0, "leakage": 0.0}
        shares = []
        for edge, record in zip(edges, records):
            internal = sum(self.output_energy(output, direction, record["rails"], edge.before)
                           for output, direction in record["outputs"].items())
            own = sum(self.input_energy(rail, figures["direction"], figures["slew"] * 1e9, edge.before)
                      for rail, figures in record["rails"].items())
            switched = sum(self.capacitance[rail] for rail in record["rails"]) + LOAD * 1e12 * len(record["outputs"])
            switching = switched * vdd ** 2 / 2
            leaked = self.leakage_power(edge.after) * spacing
            for part, value in zip(parts, (internal, own, switching, leaked)):
                parts[part] += value
            shares.append({"internal": internal, "input": own, "switching": switching, "leakage": leaked})
        return parts, shares


def read_analysis(path, name, inputs, outputs):
    path = Path(path)
    text = read_text(path, "Liberty file")
    try:
        library = liberty.parse(text, str(path))
    except CharError as error:
        raise StudyError(str(error)) from None
    return Analysis(library, name, inputs, outputs, str(path))


def error_pct(bench_fj, analysis_fj):
    if bench_fj <= 0:
        raise StudyError(f"the supplies gave {bench_fj:.4g} fJ over the sequence, so there is nothing to compare with")
    return (analysis_fj - bench_fj) / bench_fj * 100


class Power:
    """The bench of one cell at one setting, in one ngspice process, and its power analysis."""

    def __init__(self, name, setting, netlist_path, liberty_path, kit, count=EDGES, seed=SEED, spacing=None,
                 settings=None, sizes=None):
        self.kind = lookup(name)
        self.name = self.kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.kit = kit
        self.settings = settings or SETTINGS
        self.outputs = list(self.kind.outputs)
        if len(self.outputs) < 2:
            raise StudyError(f"{self.name} has one output; the bench compares cells of two or more")
        self.analysis = read_analysis(liberty_path, self.name, self.kind.inputs, self.outputs)
        self.netlist, self.cell, self.schematic = read_cell(self.kind, netlist_path)
        self.drive = driver(find_inverters(self.cell), sizes or SIZES)
        depth = max(stage.depth for stage in stages(self.schematic).values())
        self.spacing = spacing or period(depth)
        self.edges = sequence(self.kind.inputs, count, seed)
        self.seed = seed

    def deck(self):
        return deck(self.name, self.cell.ports, self.kind.inputs, self.outputs, self.netlist.resolve(), self.drive,
                    self.setting, self.edges, self.spacing, self.settings)

    def run(self, folder):
        folder = Path(folder)
        started = time.process_time()
        for stale in (WAVES, "result.json"):
            (folder / stale).unlink(missing_ok=True)
        stop = START + len(self.edges) * self.spacing
        probes = [f"v({bench.node(pin)})" for pin in self.kind.inputs + self.outputs]
        try:
            session = Session(folder, self.deck(), bench.init_lines(self.kit))
        except CharError as error:
            raise StudyError(f"{self.name}: {error}") from None
        try:
            session.run(["set wr_singlescale", "set wr_vecnames"])
            commands = [f"tran {TRAN_STEP:.4g} {stop + RAMP:.6g} 0 {self.settings.max_step:.4g}"]
            names = {supply: f"q_{supply}" for supply in ("vdd", "drive", "replica")}
            commands += [f"meas tran {names[supply]} integ i(v{supply}) from={START:.6g} to={stop:.6g}"
                         for supply in names]
            charges = session.values(commands, list(names.values()))
            session.run([f"wrdata {WAVES} {' '.join(probes)}"])
        except CharError as error:
            raise StudyError(f"{self.name}: {error}") from None
        finally:
            spice_seconds = session.close()
        columns = read_waves(folder / WAVES, probes)
        waves = {pin: columns[probe] for pin, probe in zip(self.kind.inputs + self.outputs, probes)}
        waves["time"] = columns["time"]
        try:
            records = edge_records(waves, self.edges, self.spacing, self.kind.outputs, self.vdd)
        except StudyError as error:
            raise StudyError(f"{self.name} at {self.setting.name}: {error} ({folder / WAVES})") from None
        parts, shares = self.analysis.book(self.edges, records, self.spacing, self.vdd)
        supplied = -self.vdd * (charges["q_vdd"] + charges["q_drive"] - charges["q_replica"]) * 1e15
        analysed = sum(parts.values()) * 1e3
        result = {
            "cell": self.name,
            "corner": self.setting.name,
            "describe": self.setting.describe,
            "vdd": self.vdd,
            "netlist": str(self.netlist),
            "liberty": self.analysis.origin,
            "seed": self.seed,
            "period": self.spacing,
            "edges": len(self.edges),
            "bench_fj": supplied,
            "supplies_fj": {supply: -self.vdd * charges[name] * 1e15 for supply, name in names.items()},
            "analysis_fj": analysed,
            "parts_fj": {part: value * 1e3 for part, value in parts.items()},
            "error_pct": error_pct(supplied, analysed),
            "records": [dict(record, share_fj={part: value * 1e3 for part, value in share.items()})
                        for record, share in zip(records, shares)],
            "settings": asdict(self.settings),
            "seconds": spice_seconds + time.process_time() - started,
            "runs": {"transients": session.runs["tran"], "points": session.runs["op"], "sweeps": session.runs["dc"]},
        }
        try:
            files.write(folder / "result.json", json.dumps(result, indent=1) + "\n")
        except OSError as error:
            raise StudyError(f"cannot write to {folder}: {files.reason(error)}") from None
        return result


def lines(result):
    parts = result["parts_fj"]
    return [
        f"bench_fj = {result['bench_fj']:.3f}",
        f"analysis_fj = {result['analysis_fj']:.3f}",
        f"error_pct = {result['error_pct']:.2f}",
        f"edges = {result['edges']}",
        f"# {result['cell']} at {result['corner']}: {result['edges']} edges {result['period'] * 1e9:g} ns apart, "
        f"seed {result['seed']}, {LOAD * 1e15:g} fF on each output",
        f"# supplies: cell VDD {result['supplies_fj']['vdd']:.3f} fJ, drivers {result['supplies_fj']['drive']:.3f} fJ, "
        f"less their replicas {result['supplies_fj']['replica']:.3f} fJ",
        f"# analysis: output internal_power {parts['internal']:.3f} fJ, input internal_power {parts['input']:.3f} fJ, "
        f"switching {parts['switching']:.3f} fJ, leakage {parts['leakage']:.3f} fJ",
    ]


def liberty_path(corner):
    return ROOT / corner.liberty
