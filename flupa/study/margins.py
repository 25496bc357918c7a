"""Noise margins and switching points of a cell's restoring inverters, on its extracted netlist."""

import itertools
import math
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, netlist
from ..char import CharError, bench
from ..char.session import Session
from ..library import lookup
from ..module import SIZES
from . import StudyError
from .curves import equation_one, greatest, least, read_sweep, square_law, switching_point, unity_gain

START = 0.1e-9
RAMP = 0.05e-9
AFTER = 1e-9
STOP = 2e-9
TRAN_STEP = 5e-12
DC_STEP = 2e-3
MODELS = {kind: model for model, kind in netlist.DEVICES.items()}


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
    lines = []
    for device in devices:
        terminals = [renames.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"{device.name} {' '.join(terminals)} {MODELS[device.kind]} {parameters}")
    return lines


def subcircuits(inverters):
    lines = []
    for inverter in inverters:
        key = inverter.key
        lines.append(f".subckt inv_{key} in out VDD VSS")
        lines += device_lines(inverter.nmos + inverter.pmos, {inverter.node: "in", inverter.output: "out"})
        lines.append(".ends")
        lines.append(f".subckt nfet_{key} d g s")
        lines += device_lines(inverter.nmos, {inverter.output: "d", inverter.node: "g", "VSS": "s"})
        lines.append(".ends")
        lines.append(f".subckt pfet_{key} d g s")
        lines += device_lines(inverter.pmos, {inverter.output: "d", inverter.node: "g", "VDD": "s"})
        lines.append(".ends")
    return lines


def load_side(schematic, inputs, outputs):
    """Held values of the load's other pairs, in the first state (true rails high first) that turns on a
    pass device on each rail of every driven pair, by the schematic."""
    input_pairs = list(netlist.pairs(inputs).items())
    output_pairs = list(netlist.pairs(outputs).items())
    if not output_pairs:
        raise StudyError(f"{schematic.name}: the cell has no dual-rail output to load")
    driven = [pin for pair in input_pairs[:len(output_pairs)] for pin in pair]
    held = input_pairs[len(output_pairs):]
    for values in itertools.product((1, 0), repeat=len(held)):
        state = dict(netlist.SUPPLIES)
        for (true, false), value in zip(held, values):
            state[true], state[false] = value, 1 - value
        if all(any(state.get(gate) == 1 for gate, _ in netlist.pass_devices(schematic, pin)) for pin in driven):
            return {pin: value for pin, value in state.items() if pin not in netlist.SUPPLIES}
    raise StudyError(f"{schematic.name}: no state of {' '.join(true for true, _ in held) or 'the held pairs'} "
                     f"turns on a pass device from each of {' '.join(driven)}, so the load would present no pass node")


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


def deck(cell, ports, inputs, outputs, netlist_path, inverters, drive, setting, side):
    vdd = setting.vdd
    lines = [f"* {cell} restoring inverters at {setting.name}", *setting.header, f".include {netlist_path}", bench.OPTIONS]
    lines += subcircuits(inverters)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]

    # dc curves and device sweeps
    for inverter in inverters:
        key = inverter.key
        lines += [
            f"vvtc_{key} vtc_in_{key} 0 0",
            f"xvtc_{key} vtc_in_{key} vtc_out_{key} vdd vss inv_{key}",
            f"vfitn_{key} fitn_g_{key} 0 0",
            f"vfitn_d_{key} fitn_d_{key} 0 {vdd:g}",
            f"xfitn_{key} fitn_d_{key} fitn_g_{key} vss nfet_{key}",
            f"vfitp_{key} fitp_g_{key} 0 {vdd:g}",
            f"vfitp_d_{key} fitp_d_{key} 0 0",
            f"xfitp_{key} fitp_d_{key} fitp_g_{key} vdd pfet_{key}",
        ]

    # inputs driven by restoring inverters from a legal state, outputs loaded by the same cell
    first = next(netlist.legal_states(inputs))
    for pin in inputs:
        level = (1 - first[pin]) * vdd
        lines += [f"vdrive_{bench.node(pin)} drive_{bench.node(pin)} 0 pwl(0 {level:g} 1 {level:g})",
                  f"xdrive_{bench.node(pin)} drive_{bench.node(pin)} {bench.node(pin)} vdd vss inv_{drive.key}"]
    lines.append(f"xdut {' '.join(bench.node(port) for port in ports)} {cell}")
    nets, held = load_connections(ports, inputs, outputs, side)
    lines.append(f"xload {' '.join(nets)} {cell}")
    lines += [f"vhold_{net} {net} 0 {value * vdd:g}" for net, value in held.items()]
    # without a first guess at the driven rails, KLU finds the matrix singular before gmin stepping recovers it
    lines.append(".nodeset " + " ".join(f"v({bench.node(pin)})={first[pin] * vdd:g}" for pin in inputs))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def edges(inputs):
    """Every edge of every input pair in every side state, each starting from DC."""
    pairs = netlist.pairs(inputs)
    trues = list(pairs)
    for pair in trues:
        others = [pin for pin in trues if pin != pair]
        for rising in (True, False):
            for values in itertools.product((0, 1), repeat=len(others)):
                yield bench.Event(pair, rising, tuple(zip(others, values)))


def label(event):
    words = [f"{event.pair} {'rises' if event.rising else 'falls'}"]
    if event.side:
        words.append("with " + ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in event.side))
    return " ".join(words)


def state_key(state):
    return tuple(sorted(state.items()))


class Study:
    """Both studies of one cell at one setting, in one ngspice process."""

    def __init__(self, name, setting, netlist_path, kit, sizes=None, kind=None, schematic=None, events=None,
                 loaded=None):
        self.kind = kind or lookup(name)
        self.name = self.kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.netlist, self.cell, self.schematic = read_cell(self.kind, netlist_path, schematic)
        self.inverters = find_inverters(self.cell)
        self.drive = driver(self.inverters, sizes or SIZES)
        self.pairs = netlist.pairs(self.kind.inputs)
        self.kit = kit
        # the output pairs that drive the load's input pairs, in order (every pair unless given)
        self.loaded = list(loaded) if loaded is not None else list(self.kind.outputs)
        self.side = load_side(self.schematic, self.kind.inputs, self.loaded)
        self.names = self._schematic_names()
        self.events = list(events) if events is not None else list(edges(self.kind.inputs))

    def _schematic_names(self):
        """The pass node of each inverter as the schematic names it, where the schematic has that inverter."""
        found = netlist.inverters(self.schematic)
        return {inverter.output: found.get(inverter.output, inverter.node) for inverter in self.inverters}

    def deck(self):
        return deck(self.name, self.cell.ports, self.kind.inputs, self.loaded, self.netlist.resolve(),
                    self.inverters, self.drive, self.setting, self.side)

    def run(self, folder):
        folder = Path(folder)
        started = time.process_time()
        # a curve left by an earlier run must never be read as this one's
        for pattern in ("vtc_*.txt", "fitn_*.txt", "fitp_*.txt", "edge_*.txt", "result.json"):
            for stale in folder.glob(pattern):
                stale.unlink()
        try:
            session = Session(folder, self.deck(), bench.init_lines(self.kit))
        except CharError as error:
            raise StudyError(str(error)) from None
        try:
            session.run(["set wr_singlescale"])
            figures = {inverter.output: self.curves(session, folder, inverter) for inverter in self.inverters}
            levels = self.levels(session)
            transients = self.transients(session, folder, levels)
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
            "inverters": figures,
            "edges": transients,
            "seconds": spice_seconds + time.process_time() - started,
        }

    def curves(self, session, folder, inverter):
        key = inverter.key
        vdd = self.vdd
        session.run([f"dc vvtc_{key} 0 {vdd:g} {DC_STEP:g}", f"wrdata vtc_{key}.txt v(vtc_out_{key})"])
        vin, vout = read_sweep(folder / f"vtc_{key}.txt", 0, vdd, DC_STEP)
        v_il, v_ih = unity_gain(vin, vout)
        vm = switching_point(vin, vout)
        session.run([f"dc vfitn_{key} 0 {vdd:g} {DC_STEP:g}", f"wrdata fitn_{key}.txt i(vfitn_d_{key})"])
        vgs, current = read_sweep(folder / f"fitn_{key}.txt", 0, vdd, DC_STEP)
        vthn, beta_n = square_law(vgs, current)
        session.run([f"dc vfitp_{key} 0 {vdd:g} {DC_STEP:g}", f"wrdata fitp_{key}.txt i(vfitp_d_{key})"])
        vg, current = read_sweep(folder / f"fitp_{key}.txt", 0, vdd, DC_STEP)
        # the pMOS gate falls from vdd, so its V_SG rises as the sweep is read backwards
        vsg = [vdd - value for value in reversed(vg)]
        vthp, beta_p = square_law(vsg, list(reversed(current)))
        k = beta_p / beta_n
        wn, wp = inverter.widths
        return {
            "node": self.names[inverter.output], "wn": wn, "wp": wp,
            "v_il": v_il, "v_ih": v_ih, "vm": vm,
            "vthn": vthn, "vthp": vthp, "beta_n": beta_n, "beta_p": beta_p, "k": k,
            "eq1": equation_one(vdd, vthn, vthp, k),
        }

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
                commands.append(f"let {name} = v(xdut.{inverter.node})")
                names.append(name)
            values = session.values(commands, names)
            found[state_key(state)] = {inverter.output: values[f"dc_{inverter.key}"] for inverter in self.inverters}
        return found

    def transients(self, session, folder, levels):
        """The level of each pass node that an edge moves, 1 ns after the 50% crossing of the rail moving its way."""
        vdd = self.vdd
        found = []
        for index, event in enumerate(self.events):
            before, after = event.state(self.pairs), event.state(self.pairs, after=True)
            moved = {}
            for inverter in self.inverters:
                old, new = levels[state_key(before)][inverter.output], levels[state_key(after)][inverter.output]
                if (old < vdd / 2) != (new < vdd / 2):
                    moved[inverter.output] = "rise" if new > old else "fall"
            if not moved:
                continue
            up = event.pair if event.rising else self.pairs[event.pair]
            down = self.pairs[event.pair] if event.rising else event.pair
            commands = edge_commands(drive_levels(before, self.vdd), drive_levels(after, self.vdd))
            commands.append(f"tran {TRAN_STEP:.4g} {STOP:.4g} 0 {TRAN_STEP:.4g}")
            commands.append(f"meas tran t_up when v({bench.node(up)})={vdd / 2:.6g} rise=1")
            commands.append(f"meas tran t_down when v({bench.node(down)})={vdd / 2:.6g} fall=1")
            times = session.values(commands, ["t_up", "t_down"])
            commands, names = [], []
            for output, direction in moved.items():
                inverter = next(item for item in self.inverters if item.output == output)
                at = times["t_up" if direction == "rise" else "t_down"] + AFTER
                if at > STOP:
                    raise StudyError(f"{self.name}: {label(event)} reaches its 50% point too late to read 1 ns after it")
                name = f"at_{inverter.key}"
                commands.append(f"meas tran {name} find v(xdut.{inverter.node}) at={at:.6g}")
                names.append(name)
            values = session.values(commands, names)
            wave = f"edge_{index}.txt"
            probes = " ".join(f"v(xdut.{inverter.node})" for inverter in self.inverters)
            session.run([f"wrdata {wave} v({bench.node(up)}) v({bench.node(down)}) {probes}"])
            found.append({
                "label": label(event),
                "rails": [up, down],
                "times": [times["t_up"], times["t_down"]],
                "moved": {output: {"direction": direction, "level": values[f"at_{output.lower()}"],
                                   "dc": levels[state_key(after)][output]}
                          for output, direction in moved.items()},
                "wave": wave,
            })
        return found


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
        "v_oh": v_oh, "v_oh_edge": high_edge["label"], "v_oh_dc": high_edge["moved"][output]["dc"],
        "v_ol": v_ol, "v_ol_edge": low_edge["label"],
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
