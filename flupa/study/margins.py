"""Noise margins and switching points of a cell's restoring inverters, on its extracted netlist."""

import itertools
import math
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .. import ROOT, files, netlist
from ..char import CharError, bench
from ..char.session import Session
from ..library import lookup
from ..module import SIZES
from . import StudyError
from .curves import equation_one, greatest, least, read_sweep, square_law, switching_point, unity_gain
from .stages import moves, stages, values

START = 0.1e-9
RAMP = 0.05e-9
AFTER = 1e-9
# a transient runs STOP for a one-stage cell and STAGE longer for each further stage that the edge reaches,
# the lag of a stage behind the one before it at slow
STOP = 2e-9
STAGE = 0.45e-9
TRAN_STEP = 5e-12
DC_STEP = 2e-3
MODELS = {kind: model for model, kind in netlist.DEVICES.items()}


@dataclass(frozen=True)
class Carry:
    """An input pair driven by the carry output of a second copy of the cell, as in a row of such cells."""
    pair: str
    output: str
    follows: str
    held: tuple


# a row of counters: CI from CO of the next bit's npx_cmp42, whose X2 is high and X3, X4 and CI low, so
# that its CO follows its X1
CARRIES = {"npx_cmp42": Carry("CI", "CO", "X1", (("X2", 1), ("X3", 0), ("X4", 0), ("CI", 0)))}


@dataclass(frozen=True)
class Settings:
    """What the pass-node bench trades against time: the solver's method and step, and the length of each run.

    With short set, a run ends short plus STAGE for each stage that the edge passes beyond the first it
    moves, and runs again to the full length of its depth when a rail has not crossed or a reading
    falls past that end. Without it, every run has the full length.
    """
    method: str = "gear"
    max_step: float = TRAN_STEP
    gmin_first: bool = False
    short: float | None = None

    def __post_init__(self):
        self.options()

    def options(self):
        return bench.Settings(method=self.method, gmin_first=self.gmin_first).options()

    def stop(self, depths):
        full = transient_stop(max(depths))
        if self.short is None:
            return full
        return min(full, self.short + (max(depths) - min(depths)) * STAGE)

    def full(self):
        return replace(self, short=None)


# the settings of the first bench, against which every other is measured, and the fastest within 2 mV of it
# (flupa cost bench, doc/study.rst)
REFERENCE = Settings()
SETTINGS = Settings(method="trap", max_step=200e-12, gmin_first=True, short=1.5e-9)


@dataclass(frozen=True)
class Setting:
    """Where a study runs: the corner's name and supply, and the deck lines that load its models."""
    name: str
    vdd: float
    header: tuple
    describe: str = ""


def project_setting(corner, kit):
    return Setting(corner.name, corner.vdd, tuple(bench.model_lines(corner, kit)), corner.describe())


@dataclass
class Inverter:
    output: str
    node: str
    nmos: list
    pmos: list

    @property
    def key(self):
        return self.output.lower()

    @property
    def widths(self):
        return sum(device.width for device in self.nmos), sum(device.width for device in self.pmos)


def read_cell(kind, netlist_path, schematic_path=None):
    """The extracted netlist of a cell, checked against its ports, and the cell's schematic (cells/NAME.spice
    unless another is given)."""
    path = Path(netlist_path)
    if not path.is_file():
        raise StudyError(f"{kind.name}: no extracted netlist {path} (run signoff extract first)")
    try:
        cell = netlist.parse(path.read_text(), str(path), name=kind.name, parasitics=True)
        schematic = netlist.read(schematic_path or ROOT / "cells" / f"{kind.name}.spice")
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    if sorted(cell.ports) != sorted(kind.ports):
        raise StudyError(f"{kind.name}: {path} has ports {' '.join(cell.ports)}, the library {' '.join(kind.ports)}")
    return path, cell, schematic


def find_inverters(cell):
    """Every restoring inverter of an extracted cell, with all of its devices, in order of output name."""
    found = []
    for output, node in sorted(netlist.inverters(cell).items()):
        nmos = [device for device in cell.devices
                if device.kind == "n" and device.gate == node and {device.drain, device.source} == {output, "VSS"}]
        pmos = [device for device in cell.devices
                if device.kind == "p" and device.gate == node and {device.drain, device.source} == {output, "VDD"}]
        found.append(Inverter(output, node, nmos, pmos))
    if not found:
        raise StudyError(f"{cell.name}: no restoring inverter in the extracted netlist")
    return found


def driver(inverters, sizes=SIZES):
    """The inverter drawn at the library's sizing, which also drives the bench's inputs."""
    for inverter in inverters:
        wn, wp = inverter.widths
        if math.isclose(wn, sizes["inverter_n"], abs_tol=1e-6) and math.isclose(wp, sizes["inverter_p"], abs_tol=1e-6):
            return inverter
    raise StudyError(f"no restoring inverter at the library's sizing (Wn {sizes['inverter_n']} um, Wp {sizes['inverter_p']} um)")


def device_lines(devices, renames):
    # spice names are case-blind, and an extraction may spell an inner net in lower case
    renames = {net.lower(): new for net, new in renames.items()}
    lines = []
    for device in devices:
        terminals = [renames.get(net.lower(), net) for net in (device.drain, device.gate, device.source, device.bulk)]
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"{device.name} {' '.join(terminals)} {MODELS[device.kind]} {parameters}")
    return lines


def inverter_lines(inverter):
    lines = [f".subckt inv_{inverter.key} in out VDD VSS"]
    lines += device_lines(inverter.nmos + inverter.pmos, {inverter.node: "in", inverter.output: "out"})
    return lines + [".ends"]


def subcircuits(inverters):
    lines = []
    for inverter in inverters:
        key = inverter.key
        lines += inverter_lines(inverter)
        lines.append(f".subckt nfet_{key} d g s")
        lines += device_lines(inverter.nmos, {inverter.output: "d", inverter.node: "g", "VSS": "s"})
        lines.append(".ends")
        lines.append(f".subckt pfet_{key} d g s")
        lines += device_lines(inverter.pmos, {inverter.output: "d", inverter.node: "g", "VDD": "s"})
        lines.append(".ends")
    return lines


def curves_deck(cell, inverters, setting, settings=SETTINGS):
    """Copies of every inverter and of its devices alone, each sweep driving all copies from one source."""
    vdd = setting.vdd
    lines = [f"* {cell} restoring inverters at {setting.name}, dc curves", *setting.header, settings.options()]
    lines += subcircuits(inverters)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvtc vtc_in 0 0", "vfitn fitn_g 0 0", f"vfitp fitp_g 0 {vdd:g}"]
    for inverter in inverters:
        key = inverter.key
        lines += [
            f"xvtc_{key} vtc_in vtc_out_{key} vdd vss inv_{key}",
            f"vfitn_d_{key} fitn_d_{key} 0 {vdd:g}",
            f"xfitn_{key} fitn_d_{key} fitn_g vss nfet_{key}",
            f"vfitp_d_{key} fitp_d_{key} 0 0",
            f"xfitp_{key} fitp_d_{key} fitp_g vdd pfet_{key}",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def load_side(schematic, inputs, outputs):
    """Held values of the load's other pairs, in the first state (true rails high first) under which, whatever
    the driven pairs carry, a pass device conducts from each driven pin that feeds one, by the schematic."""
    input_pairs = list(netlist.pairs(inputs).items())
    output_pairs = list(netlist.pairs(outputs).items())
    if not output_pairs:
        raise StudyError(f"{schematic.name}: the cell has no dual-rail output to load")
    driven_pairs = input_pairs[:len(output_pairs)]
    driven = [pin for pair in driven_pairs for pin in pair if netlist.pass_devices(schematic, pin)]
    held = input_pairs[len(output_pairs):]
    stages_of_cell = stages(schematic)
    for chosen in itertools.product((1, 0), repeat=len(held)):
        side = {}
        for (true, false), value in zip(held, chosen):
            side[true], side[false] = value, 1 - value
        if all(_conducts(schematic, stages_of_cell, dict(side, **carried), driven)
               for carried in _pair_states(driven_pairs)):
            return side
    raise StudyError(f"{schematic.name}: no state of {' '.join(true for true, _ in held) or 'the held pairs'} "
                     f"turns on a pass device from each of {' '.join(driven)}, so the load would present no pass node")


def _pair_states(pairs):
    for chosen in itertools.product((1, 0), repeat=len(pairs)):
        state = {}
        for (true, false), value in zip(pairs, chosen):
            state[true], state[false] = value, 1 - value
        yield state


def _conducts(schematic, stages_of_cell, state, pins):
    levels = values(stages_of_cell, state)
    return all(any(levels.get(gate) == 1 for gate, _ in netlist.pass_devices(schematic, pin)) for pin in pins)


def load_connections(ports, inputs, outputs, side):
    """Nets of the load instance: its input pairs, in order, take the cell's output pairs, and the rest are held at side."""
    input_pairs = list(netlist.pairs(inputs).items())
    output_pairs = list(netlist.pairs(outputs).items())
    if not output_pairs:
        raise StudyError("the cell has no dual-rail output to load")
    taken = {}
    for (true_in, false_in), (true_out, false_out) in zip(input_pairs, output_pairs):
        taken[true_in], taken[false_in] = bench.node(true_out), bench.node(false_out)
    held = {}
    for true_in, false_in in input_pairs[len(output_pairs):]:
        for pin in (true_in, false_in):
            if pin not in side:
                raise StudyError(f"no held value for the load's {pin}")
            held[f"load_{bench.node(pin)}"] = side[pin]
            taken[pin] = f"load_{bench.node(pin)}"
    nets = [taken.get(port, bench.node(port) if port in ("VDD", "VSS") else f"load_{bench.node(port)}") for port in ports]
    return nets, held


def drive_levels(state, vdd):
    """Driver input of every pin for a state: each driver inverts, so its input is the complement."""
    return {pin: (1 - value) * vdd for pin, value in state.items()}


def edge_commands(start, end):
    """PWL of every driver for one edge: a pin that moves ramps from START over RAMP, the rest stay put."""
    commands = []
    for pin in start:
        if start[pin] == end[pin]:
            wave = f"0 {start[pin]:.6g} 1 {start[pin]:.6g}"
        else:
            wave = f"0 {start[pin]:.6g} {START:.6g} {start[pin]:.6g} {START + RAMP:.6g} {end[pin]:.6g} 1 {end[pin]:.6g}"
        commands.append(f"alter @vdrive_{bench.node(pin)}[pwl] = [ {wave} ]")
    return commands


def carry_connections(ports, inputs, outputs, carry):
    """Nets of the carry instance and its held values, and the nets that the drivers of the carried pair take."""
    input_pairs, output_pairs = netlist.pairs(inputs), netlist.pairs([port for port in ports if port not in inputs])
    for pin, pairs_of in ((carry.pair, input_pairs), (carry.follows, input_pairs), (carry.output, output_pairs)):
        if pin not in pairs_of:
            raise StudyError(f"the cell has no pair {pin} for its carry")
    taken = {carry.output: bench.node(carry.pair), output_pairs[carry.output]: bench.node(input_pairs[carry.pair])}
    driven = {carry.pair: f"carry_{bench.node(carry.follows)}",
              input_pairs[carry.pair]: f"carry_{bench.node(input_pairs[carry.follows])}"}
    held = {}
    for pin, value in carry.held:
        if pin not in input_pairs or pin == carry.follows:
            raise StudyError(f"the carry holds {pin}, which is no other input pair of the cell")
        held[f"carry_{bench.node(pin)}"], held[f"carry_{bench.node(input_pairs[pin])}"] = value, 1 - value
    named = {carry.follows: driven[carry.pair], input_pairs[carry.follows]: driven[input_pairs[carry.pair]], **taken}
    nets = [named.get(port, bench.node(port) if port in ("VDD", "VSS") else f"carry_{bench.node(port)}") for port in ports]
    missing = [pin for pin in inputs if pin not in named and f"carry_{bench.node(pin)}" not in held]
    if missing:
        raise StudyError(f"the carry holds no value for {' '.join(missing)}")
    return nets, held, driven


def deck(cell, ports, inputs, outputs, netlist_path, drive, setting, side, settings=SETTINGS, carry=None):
    vdd = setting.vdd
    lines = [f"* {cell} pass nodes at {setting.name}", *setting.header, f".include {netlist_path}", settings.options()]
    lines += inverter_lines(drive)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]

    # inputs driven by restoring inverters from a legal state, outputs loaded by the same cell
    first = next(netlist.legal_states(inputs))
    driven = {}
    if carry is not None:
        carry_nets, carry_held, driven = carry_connections(ports, inputs, outputs, carry)
    for pin in inputs:
        level = (1 - first[pin]) * vdd
        lines += [f"vdrive_{bench.node(pin)} drive_{bench.node(pin)} 0 pwl(0 {level:g} 1 {level:g})",
                  f"xdrive_{bench.node(pin)} drive_{bench.node(pin)} {driven.get(pin, bench.node(pin))} vdd vss "
                  f"inv_{drive.key}"]
    if carry is not None:
        lines.append(f"xcarry {' '.join(carry_nets)} {cell}")
        lines += [f"vhold_{net} {net} 0 {value * vdd:g}" for net, value in carry_held.items()]
    lines.append(f"xdut {' '.join(bench.node(port) for port in ports)} {cell}")
    nets, held = load_connections(ports, inputs, outputs, side)
    lines.append(f"xload {' '.join(nets)} {cell}")
    lines += [f"vhold_{net} {net} 0 {value * vdd:g}" for net, value in held.items()]
    # without a first guess at the driven rails, KLU finds the matrix singular before gmin stepping recovers it
    guesses = {bench.node(pin): first[pin] for pin in inputs}
    guesses.update({net: first[pin] for pin, net in driven.items()})
    lines.append(".nodeset " + " ".join(f"v({net})={value * vdd:g}" for net, value in guesses.items()))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def transient_stop(depth):
    """Length of the transient of an edge that reaches a stage at this depth."""
    if depth < 1:
        raise StudyError(f"a stage at depth {depth}: depths start at 1")
    return STOP + (depth - 1) * STAGE


def latest(crossings):
    """The rail with the latest 50% crossing, from {rail: time}, and that time; the node cannot settle before it."""
    return greatest(crossings.items())


def edges(inputs):
    """Every edge of every input pair in every side state, each starting from DC."""
    pairs = netlist.pairs(inputs)
    trues = list(pairs)
    for pair in trues:
        others = [pin for pin in trues if pin != pair]
        for rising in (True, False):
            for chosen in itertools.product((0, 1), repeat=len(others)):
                yield bench.Event(pair, rising, tuple(zip(others, chosen)))


def label(event):
    words = [f"{event.pair} {'rises' if event.rising else 'falls'}"]
    if event.side:
        words.append("with " + ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in event.side))
    return " ".join(words)


def state_key(state):
    return tuple(sorted(state.items()))


def match_inverters(name, inverters, stages_of_cell):
    """Give each extracted inverter the schematic's spelling of its output; every stage must be found with its pass node."""
    by_name = {output.lower(): stage for output, stage in stages_of_cell.items()}
    found = []
    for inverter in inverters:
        stage = by_name.pop(inverter.output.lower(), None)
        if stage is None:
            raise StudyError(f"{name}: the extracted inverter driving {inverter.output} is not in the schematic")
        if inverter.node.lower() != stage.node.lower():
            raise StudyError(f"{name}: the extracted inverter driving {inverter.output} has input {inverter.node}, "
                             f"the schematic {stage.node}")
        inverter.output = stage.output
        found.append(inverter)
    if by_name:
        missing = " ".join(stage.output for stage in by_name.values())
        raise StudyError(f"{name}: no extracted inverter drives {missing}")
    return found


class Study:
    """Both studies of one cell at one setting, in one ngspice process."""

    def __init__(self, name, setting, netlist_path, kit, sizes=None, kind=None, schematic=None, events=None,
                 loaded=None, settings=None, carry=False):
        self.kind = kind or lookup(name)
        self.settings = settings or SETTINGS
        self.lengthened = 0
        self.name = self.kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.netlist, self.cell, self.schematic = read_cell(self.kind, netlist_path, schematic)
        self.stages = stages(self.schematic)
        self.inverters = match_inverters(self.name, find_inverters(self.cell), self.stages)
        self.by_output = {inverter.output: inverter for inverter in self.inverters}
        self.drive = driver(self.inverters, sizes or SIZES)
        self.pairs = netlist.pairs(self.kind.inputs)
        self.kit = kit
        # the output pairs that drive the load's input pairs, in order (every pair unless given)
        self.loaded = list(loaded) if loaded is not None else list(self.kind.outputs)
        self.side = load_side(self.schematic, self.kind.inputs, self.loaded)
        self.events = list(events) if events is not None else None
        self.carry = None
        if carry:
            if self.name not in CARRIES:
                raise StudyError(f"{self.name} has no carry output to drive its carry input from")
            self.carry = CARRIES[self.name]

    def probe(self, net):
        """The voltage of a rail: a cell input at the top level, a restored net inside the cell."""
        if net in self.kind.inputs:
            return f"v({bench.node(net)})"
        if net in self.by_output:
            return f"v(xdut.{bench.node(net)})"
        raise StudyError(f"{self.name}: {net} is neither an input nor a restored net of the extraction")

    def node_probe(self, inverter):
        """The voltage at an inverter's input: its pass node inside the cell, or the cell input that feeds a buffer."""
        if inverter.node in self.kind.inputs:
            return f"v({bench.node(inverter.node)})"
        return f"v(xdut.{inverter.node})"

    def deck(self):
        return deck(self.name, self.cell.ports, self.kind.inputs, self.loaded, self.netlist.resolve(),
                    self.drive, self.setting, self.side, self.settings, self.carry)

    def plan(self):
        """Every edge that moves a pass node, with its index among all edges and its moves, and the count of all edges.

        Only the given events are simulated when the study was given some."""
        every = list(edges(self.kind.inputs))
        chosen = set(self.events) if self.events is not None else None
        found = []
        for index, event in enumerate(every):
            if chosen is not None and event not in chosen:
                continue
            moved = moves(self.stages, event.state(self.pairs), event.state(self.pairs, after=True))
            if moved:
                found.append((index, event, moved))
        return found, len(every)

    def run(self, folder):
        folder = Path(folder)
        started = time.process_time()
        # a curve left by an earlier run must never be read as this one's
        for pattern in ("vtc_*.txt", "fitn_*.txt", "fitp_*.txt", "edge_*.txt", "bench.cir", "result.json"):
            for stale in folder.glob(pattern):
                stale.unlink()
        plan, total = self.plan()
        try:
            session = Session(folder, curves_deck(self.name, self.inverters, self.setting, self.settings),
                              bench.init_lines(self.kit))
        except CharError as error:
            raise StudyError(str(error)) from None
        try:
            session.run(["set wr_singlescale"])
            figures = self.curves(session, folder)
            # the cell's bench is a second circuit of the same ngspice process
            try:
                (folder / "bench.cir").write_text(self.deck())
            except OSError as error:
                raise StudyError(f"cannot write to {folder}: {files.reason(error)}") from None
            session.run(["source bench.cir"])
            levels = self.levels(session)
            self.check_levels(levels)
            transients = self.transients(session, levels, plan)
            iterations = session.iterations()
        except CharError as error:
            raise StudyError(str(error)) from None
        finally:
            spice_seconds = session.close()
        for inverter in self.inverters:
            try:
                figures[inverter.output].update(output_levels(inverter.output, transients))
            except StudyError as error:
                raise StudyError(f"{self.name}: {error}") from None
        return {
            "cell": self.name,
            "corner": self.setting.name,
            "describe": self.setting.describe,
            "vdd": self.vdd,
            "netlist": str(self.netlist),
            "driver": self.drive.output,
            "carry": asdict(self.carry) if self.carry else None,
            "inverters": figures,
            "edges": transients,
            "edge_count": total,
            "settings": asdict(self.settings),
            "seconds": spice_seconds + time.process_time() - started,
            "runs": {"transients": session.runs["tran"], "points": session.runs["op"], "sweeps": session.runs["dc"],
                     "lengthened": self.lengthened},
            "iterations": iterations,
        }

    def curves(self, session, folder):
        """DC curve, V_IL, V_IH, switching point and equation (1) of every inverter, from three sweeps."""
        vdd = self.vdd
        sweeps = (("vtc", "vvtc", "v(vtc_out_{})"), ("fitn", "vfitn", "i(vfitn_d_{})"), ("fitp", "vfitp", "i(vfitp_d_{})"))
        for prefix, source, vector in sweeps:
            commands = [f"dc {source} 0 {vdd:g} {DC_STEP:g}"]
            commands += [f"wrdata {prefix}_{inverter.key}.txt {vector.format(inverter.key)}" for inverter in self.inverters]
            session.run(commands)
        found = {}
        for inverter in self.inverters:
            key = inverter.key
            vin, vout = read_sweep(folder / f"vtc_{key}.txt", 0, vdd, DC_STEP)
            v_il, v_ih = unity_gain(vin, vout)
            vm = switching_point(vin, vout)
            vgs, current = read_sweep(folder / f"fitn_{key}.txt", 0, vdd, DC_STEP)
            vthn, beta_n = square_law(vgs, current)
            vg, current = read_sweep(folder / f"fitp_{key}.txt", 0, vdd, DC_STEP)
            # the pMOS gate falls from vdd, so its V_SG rises as the sweep is read backwards
            vsg = [vdd - value for value in reversed(vg)]
            vthp, beta_p = square_law(vsg, list(reversed(current)))
            k = beta_p / beta_n
            wn, wp = inverter.widths
            stage = self.stages[inverter.output]
            found[inverter.output] = {
                "node": stage.node, "depth": stage.depth, "wn": wn, "wp": wp,
                "v_il": v_il, "v_ih": v_ih, "vm": vm,
                "vthn": vthn, "vthp": vthp, "beta_n": beta_n, "beta_p": beta_p, "k": k,
                "eq1": equation_one(vdd, vthn, vthp, k),
            }
        return found

    def levels(self, session):
        """DC level of every pass node in every legal input state."""
        found = {}
        for state in netlist.legal_states(self.kind.inputs):
            levels = drive_levels(state, self.vdd)
            commands = edge_commands(levels, levels)
            commands.append("op")
            names = []
            for inverter in self.inverters:
                name = f"dc_{inverter.key}"
                commands.append(f"let {name} = {self.node_probe(inverter)}")
                names.append(name)
            read = session.values(commands, names)
            found[state_key(state)] = {inverter.output: read[f"dc_{inverter.key}"] for inverter in self.inverters}
        return found

    def check_levels(self, levels):
        """Stop when a pass node's DC level stands on the other side of VDD/2 from its value in the schematic."""
        for state in netlist.legal_states(self.kind.inputs):
            logic = values(self.stages, state)
            for output, stage in self.stages.items():
                level = levels[state_key(state)][output]
                if (level > self.vdd / 2) != bool(logic[stage.node]):
                    held = " ".join(f"{pin}={state[pin]}" for pin in self.pairs)
                    raise StudyError(f"{self.name}: pass node {stage.node} sits at {level:.3f} V at {held}, where the "
                                     f"schematic gives {logic[stage.node]}")

    def transients(self, session, levels, plan):
        """The level of each pass node that an edge moves, 1 ns after the 50% crossing of the rail of its own stage
        that moves its way; the transient runs longer for each stage that the edge reaches."""
        found = []
        for index, event, moved in plan:
            depths = [self.stages[move.output].depth for move in moved]
            stop, full = self.settings.stop(depths), transient_stop(max(depths))
            record = self.edge(session, levels, index, event, moved, stop, last=stop >= full)
            if record is None:
                # a short run is never read: the edge runs again to the full length of its depth
                self.lengthened += 1
                record = self.edge(session, levels, index, event, moved, full, last=True)
            found.append(record)
        return found

    def edge(self, session, levels, index, event, moved, stop, last):
        """One edge's record, or None when the run was too short for it and a longer one is to follow."""
        vdd = self.vdd
        before, after = event.state(self.pairs), event.state(self.pairs, after=True)
        crossings = list(dict.fromkeys((rail, move.direction) for move in moved for rail in move.rails))
        names = {item: f"t_{bench.node(item[0])}_{item[1]}" for item in crossings}
        commands = edge_commands(drive_levels(before, vdd), drive_levels(after, vdd))
        commands.append(f"tran {TRAN_STEP:.4g} {stop:.4g} 0 {self.settings.max_step:.4g}")
        ends = {item: f"e_{bench.node(item[0])}" for item in crossings}
        # the last point, because a find at the stop time can fall just past the transient's end
        commands += [f"let {ends[item]} = {self.probe(item[0])}[length(time) - 1]" for item in crossings]
        final = session.values(commands, list(ends.values()))
        for rail, direction in crossings:
            level = final[ends[rail, direction]]
            if (level > vdd / 2) != (direction == "rise"):
                if not last:
                    return None
                raise StudyError(f"{self.name}: {label(event)}: {rail} stands at {level:.3f} V at {stop * 1e9:.2f} ns, "
                                 f"so it never {'rises' if direction == 'rise' else 'falls'} through VDD/2 and the "
                                 f"stage that it drives cannot be timed")
        commands = [f"meas tran {names[rail, direction]} when {self.probe(rail)}={vdd / 2:.6g} {direction}=1"
                    for rail, direction in crossings]
        try:
            times = session.values(commands, list(names.values()))
        except CharError as error:
            rails = ", ".join(f"{rail} ({direction})" for rail, direction in crossings)
            raise StudyError(f"{self.name}: {label(event)}: cannot time {rails} at VDD/2: {error}") from None
        commands, readings, timed = [], [], {}
        for move in moved:
            rail, crossing = latest({rail: times[names[rail, move.direction]] for rail in move.rails})
            inverter = self.by_output[move.output]
            at = crossing + AFTER
            if at > stop:
                if not last:
                    return None
                raise StudyError(f"{self.name}: {label(event)} moves {rail} through VDD/2 at {crossing * 1e9:.3f} ns, "
                                 f"too late to read {inverter.node} 1 ns later within {stop * 1e9:.2f} ns")
            name = f"at_{inverter.key}"
            commands.append(f"meas tran {name} find {self.node_probe(inverter)} at={at:.6g}")
            readings.append(name)
            timed[move.output] = (rail, crossing)
        read = session.values(commands, readings)
        wave = f"edge_{index}.txt"
        probes = " ".join(self.node_probe(inverter) for inverter in sorted(self.inverters, key=lambda item: item.output))
        rails = " ".join(self.probe(rail) for rail, _ in crossings)
        session.run([f"wrdata {wave} {probes} {rails}"])
        return {
            "label": label(event),
            "rails": [rail for rail, _ in crossings],
            "times": [times[names[item]] for item in crossings],
            "stop": stop,
            "moved": {move.output: {"direction": move.direction, "level": read[f"at_{self.by_output[move.output].key}"],
                                    "dc": levels[state_key(after)][move.output],
                                    "rail": timed[move.output][0], "time": timed[move.output][1]}
                      for move in moved},
            "wave": wave,
        }


def output_levels(output, transients):
    """V_OH as the least level over the edges that raise an inverter's input, and V_OL as the greatest over those that lower it."""
    rises = [(edge, edge["moved"][output]["level"]) for edge in transients
             if edge["moved"].get(output, {}).get("direction") == "rise"]
    falls = [(edge, edge["moved"][output]["level"]) for edge in transients
             if edge["moved"].get(output, {}).get("direction") == "fall"]
    if not rises or not falls:
        raise StudyError(f"no input edge {'raises' if not rises else 'lowers'} the input of the inverter driving {output}")
    high_edge, v_oh = least(rises)
    low_edge, v_ol = greatest(falls)
    return {
        "v_oh": v_oh, "v_oh_edge": high_edge["label"], "v_oh_rail": high_edge["moved"][output]["rail"],
        "v_oh_dc": high_edge["moved"][output]["dc"],
        "v_ol": v_ol, "v_ol_edge": low_edge["label"], "v_ol_rail": low_edge["moved"][output]["rail"],
    }


def figures(result):
    """Noise margins and switching points of a result, in volts and in percent of VDD."""
    vdd = result["vdd"]
    found = {}
    for output, item in result["inverters"].items():
        nm_h, nm_l = item["v_oh"] - item["v_ih"], item["v_il"] - item["v_ol"]
        target = item["v_oh"] / 2
        found[output] = dict(item, nm_h=nm_h, nm_l=nm_l, nm_h_pct=100 * nm_h / vdd, nm_l_pct=100 * nm_l / vdd,
                             target=target, vm_offset_pct=100 * (item["vm"] - target) / vdd)
    return found
