"""Stage delay and output critical charge of a cell in a chain of three, on its extracted netlist."""

import math
import re
import time
from pathlib import Path

from .. import netlist
from ..char import CharError, bench
from ..char.session import Session
from ..library import lookup
from ..module import SIZES
from . import StudyError
from .curves import greatest
from .margins import (AFTER, TRAN_STEP, drive_levels, driver, edge_commands, find_inverters, label, load_side, read_cell,
                      subcircuits)

STAGES = 3
MIDDLE = 2
# a weak sizing of the sweep can take the middle stage past the 2 ns of the margin bench
STOP = 4e-9
STRIKE_STEP = 1e-12
# breakpoints of a source that drives nothing force the 1 ps step over the pulse's rise and first fall
# time constant only; at the first sizing this gave the same bracket as 1 ps throughout in a third of the time
FINE_SPAN = 50e-12
WINDOW = 2e-9
RISE_TAU = 5e-12
FALL_TAU = 50e-12
# charges in fC
FLOOR = 0.01
CEILING = 100.0
HALVINGS = 8
TRANSIENT_TIME = re.compile(r"^Transient analysis time = (\S+)")


def driving_rails(schematic, side, inputs):
    """The input rail that drives each output's pass node with the held pairs at side, by the schematic."""
    state = dict(netlist.SUPPLIES, **side)
    found = {}
    for output, node in sorted(netlist.inverters(schematic).items()):
        conducting = [other for gate, other in netlist.pass_devices(schematic, node) if state.get(gate) == 1]
        if len(conducting) != 1:
            raise StudyError(f"{schematic.name}: {len(conducting)} pass devices on {node} conduct with "
                             f"{held_text(side)}, not one")
        rail = conducting[0]
        if rail not in inputs or rail in side:
            raise StudyError(f"{schematic.name}: {node} is driven from {rail} with {held_text(side)}, "
                             "not from a chained input")
        found[output] = rail
    if not found:
        raise StudyError(f"{schematic.name}: no restoring inverter in the schematic")
    return found


def held_text(side):
    return ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in side.items())


def worst(edges):
    """The slowest of the measured output edges; the first of equal delays wins."""
    edge, _ = greatest((edge, edge["delay"]) for edge in edges)
    return edge


def upset(levels, held, vdd):
    """Whether an output held high dips below VDD/2, or one held low rises above it."""
    for output, value in held.items():
        if levels[output] < vdd / 2 if value else levels[output] > vdd / 2:
            return True
    return False


def bisect(upsets, floor=FLOOR, ceiling=CEILING, halvings=HALVINGS):
    """Critical charge in fC by halving a log bracket; upsets(charge) tells whether a strike of that charge upsets."""
    def ask(charge):
        answer = upsets(charge)
        if not isinstance(answer, bool):
            raise StudyError(f"the strike at {charge:.4g} fC gave {answer!r}, not an upset or none")
        return answer

    if not ask(ceiling):
        return {"charge_fc": ceiling, "no_upset": True, "floor_upset": False, "bracket": None}
    if ask(floor):
        return {"charge_fc": floor, "no_upset": False, "floor_upset": True, "bracket": None}
    low, high = floor, ceiling
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        if ask(middle):
            high = middle
        else:
            low = middle
    return {"charge_fc": math.sqrt(low * high), "no_upset": False, "floor_upset": False, "bracket": [low, high]}


def strike_source(net):
    # the source carries no current until a strike sets its amplitude and time
    return [f"istrike {net} 0 exp(0 0 1 {RISE_TAU:g} 1 {FALL_TAU:g})", "vfine fine 0 pwl(0 0 1 0)"]


def fine_command(at):
    """Breakpoints every STRIKE_STEP from the strike over FINE_SPAN, where the pulse needs them."""
    count = round(FINE_SPAN / STRIKE_STEP)
    times = " ".join(f"{at + index * STRIKE_STEP:.6g} 0" for index in range(count + 1))
    return f"alter @vfine[pwl] = [ 0 0 {times} 1 0 ]"


def strike_command(charge_fc, at):
    """Amplitude and time of the strike; the pulse I (exp(-t/fall) - exp(-t/rise)) carries I (fall - rise)."""
    amplitude = charge_fc * 1e-15 / (FALL_TAU - RISE_TAU)
    return f"alter @istrike[exp] = [ 0 {amplitude:.6g} {at:.6g} {RISE_TAU:g} {at:.6g} {FALL_TAU:g} ]"


def transient_seconds(lines):
    """ngspice's running total of transient CPU seconds, from its 'rusage trantime' line."""
    for line in lines:
        match = TRANSIENT_TIME.match(line.strip())
        if match:
            return float(match.group(1))
    raise StudyError("ngspice printed no transient analysis time")


class Chain:
    """Three equal stages of one cell at one setting, each driving the next, in one ngspice process."""

    def __init__(self, name, setting, netlist_path, kit, sizes=SIZES):
        self.kind = lookup(name)
        self.name = self.kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.kit = kit
        self.netlist, self.cell, self.schematic = read_cell(self.kind, netlist_path)
        self.inverters = find_inverters(self.cell)
        self.drive = driver(self.inverters, sizes)

        # the first input pair is chained, the other pairs are held
        inputs = netlist.pairs(self.kind.inputs)
        outputs = netlist.pairs(list(self.kind.outputs))
        if len(outputs) != 1:
            raise StudyError(f"{self.name}: {len(outputs)} dual-rail output pairs, a chain takes one")
        (true_in, false_in), = list(inputs.items())[:1]
        (true_out, false_out), = outputs.items()
        self.link = {true_in: true_out, false_in: false_out}
        self.side = load_side(self.schematic, self.kind.inputs, list(self.kind.outputs))
        self.rails = driving_rails(self.schematic, self.side, list(self.link))
        held = tuple((pin, value) for pin, value in self.side.items() if pin in inputs)
        self.events = [bench.Event(true_in, rising, held) for rising in (True, False)]
        self.pairs = inputs
        self.struck = self._struck()

    def net(self, stage, pin):
        """Net of a pin of a stage: stage 1 takes its chained pair from the drivers, each later stage from the one before."""
        if pin in netlist.SUPPLIES or pin in self.side:
            return bench.node(pin)
        if pin in self.link:
            return f"{bench.node(pin)}1" if stage == 1 else f"{bench.node(self.link[pin])}{stage - 1}"
        return f"{bench.node(pin)}{stage}"

    def logic(self, state):
        """Logic value of every pin of every stage, from the drivers' state."""
        found = []
        pins = {pin: state[pin] for pin in self.kind.inputs}
        for _ in range(STAGES):
            outputs = {output: netlist.evaluate(function, pins) for output, function in self.kind.outputs.items()}
            found.append({**pins, **outputs})
            pins = dict(pins, **{pin: outputs[output] for pin, output in self.link.items()})
        return found

    def moves(self, event):
        """Each output of the middle stage that the event moves, with the rail of the middle stage that drives it."""
        before = self.logic(event.state(self.pairs))[MIDDLE - 1]
        after = self.logic(event.state(self.pairs, after=True))[MIDDLE - 1]
        found = []
        for output in self.kind.outputs:
            if before[output] == after[output]:
                continue
            rail = self.rails[output]
            if after[rail] == before[rail] or after[rail] == after[output]:
                raise StudyError(f"{self.name}: {output} {'rises' if after[output] else 'falls'} on {label(event)}, "
                                 f"but its pass node is driven from {rail}, which does not move the other way")
            found.append({"output": output, "direction": "rise" if after[output] else "fall", "rail": rail,
                          "rail_direction": "rise" if after[rail] else "fall"})
        return found

    def _struck(self):
        """The first output of the middle stage that an edge sets high, with that edge."""
        for event in self.events:
            for move in self.moves(event):
                if move["direction"] == "rise":
                    return event, move
        raise StudyError(f"{self.name}: no edge sets an output of the middle stage high")

    def deck(self):
        vdd = self.vdd
        lines = [f"* {self.name} chain of {STAGES} at {self.setting.name}", *self.setting.header,
                 f".include {self.netlist.resolve()}", bench.OPTIONS]
        lines += subcircuits(self.inverters)
        lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]

        # chained pair of the first stage through restoring inverters, other pairs held
        first = self.events[0].state(self.pairs)
        for pin in self.link:
            level = (1 - first[pin]) * vdd
            lines += [f"vdrive_{bench.node(pin)} drive_{bench.node(pin)} 0 pwl(0 {level:g} 1 {level:g})",
                      f"xdrive_{bench.node(pin)} drive_{bench.node(pin)} {self.net(1, pin)} vdd vss inv_{self.drive.key}"]
        lines += [f"vhold_{bench.node(pin)} {bench.node(pin)} 0 {value * vdd:g}" for pin, value in self.side.items()]
        for stage in range(1, STAGES + 1):
            lines.append(f"x{stage} {' '.join(self.net(stage, port) for port in self.cell.ports)} {self.name}")
        _, move = self.struck
        lines += strike_source(self.net(MIDDLE, move["output"]))

        # without a first guess at the rails, KLU finds the matrix singular before gmin stepping recovers it
        guesses = {}
        for stage, values in enumerate(self.logic(first), 1):
            for pin, value in values.items():
                if pin not in self.side:
                    guesses[self.net(stage, pin)] = value * vdd
        lines.append(".nodeset " + " ".join(f"v({net})={value:g}" for net, value in guesses.items()))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def drive_commands(self, event):
        before, after = event.state(self.pairs), event.state(self.pairs, after=True)
        return edge_commands(drive_levels({pin: before[pin] for pin in self.link}, self.vdd),
                             drive_levels({pin: after[pin] for pin in self.link}, self.vdd))

    def run(self, folder, strike=False):
        folder = Path(folder)
        started = time.process_time()
        # a wave or result left by an earlier run must never be read as this one's
        for pattern in ("edge_*.txt", "result.json"):
            for stale in folder.glob(pattern):
                stale.unlink()
        try:
            session = Session(folder, self.deck(), bench.init_lines(self.kit))
        except CharError as error:
            raise StudyError(str(error)) from None
        transients = 0
        try:
            session.run(["set wr_singlescale"])
            edges = []
            for index, event in enumerate(self.events):
                edges += self.edge(session, index, event)
                transients += 1
            slowest = worst(edges)
            found = {"delay": slowest["delay"], "worst": slowest, "edges": edges}
            if strike:
                found.update(self.strikes(session, edges))
                transients += found["runs"]
        except CharError as error:
            raise StudyError(str(error)) from None
        finally:
            spice_seconds = session.close()
        return {
            "cell": self.name,
            "corner": self.setting.name,
            "describe": self.setting.describe,
            "vdd": self.vdd,
            "netlist": str(self.netlist),
            "side": dict(self.side),
            **found,
            "transients": transients,
            "seconds": spice_seconds + time.process_time() - started,
        }

    def edge(self, session, index, event):
        """Delay of every output of the middle stage that an edge moves, from the rail that drives its pass node."""
        half = self.vdd / 2
        moves = self.moves(event)
        commands = self.drive_commands(event)
        commands.append(f"tran {TRAN_STEP:.4g} {STOP:.4g} 0 {TRAN_STEP:.4g}")
        names = []
        for move in moves:
            key = bench.node(move["output"])
            rail, output = self.net(MIDDLE, move["rail"]), self.net(MIDDLE, move["output"])
            commands.append(f"meas tran t_{key} when v({rail})={half:.6g} {move['rail_direction']}=1")
            commands.append(f"meas tran d_{key} trig v({rail}) val={half:.6g} {move['rail_direction']}=1 "
                            f"targ v({output}) val={half:.6g} {move['direction']}=1")
            names += [f"t_{key}", f"d_{key}"]
        values = session.values(commands, names)
        probes = " ".join(f"v({self.net(stage, pin)})" for stage in range(1, STAGES + 1) for pin in self.link)
        probes += "".join(f" v({self.net(STAGES, output)})" for output in self.kind.outputs)
        session.run([f"wrdata edge_{index}.txt {probes}"])
        found = []
        for move in moves:
            key = bench.node(move["output"])
            delay = values[f"d_{key}"]
            if delay <= 0:
                raise StudyError(f"{self.name}: on {label(event)} {move['output']} of stage {MIDDLE} crosses VDD/2 "
                                 f"{-delay * 1e12:.1f} ps before {move['rail']}, the rail that drives it")
            found.append(dict(move, label=label(event), rising=event.rising, delay=delay, rail_time=values[f"t_{key}"]))
        return found

    def strikes(self, session, edges):
        """Critical charge of the output that the first edge sets high, struck 1 ns after its rail crosses VDD/2."""
        event, move = self.struck
        edge = next(item for item in edges if item["rising"] == event.rising and item["output"] == move["output"])
        at = edge["rail_time"] + AFTER
        stop = at + WINDOW
        state = self.logic(event.state(self.pairs, after=True))[MIDDLE - 1]
        held = {output: state[output] for output in self.kind.outputs}
        runs = []
        before = transient_seconds(session.run(["rusage trantime"]))

        def upsets(charge):
            nonlocal before
            commands = self.drive_commands(event)
            commands.append(strike_command(charge, at))
            commands.append(fine_command(at))
            commands.append(f"tran {TRAN_STEP:.4g} {stop:.6g} 0 {TRAN_STEP:.4g}")
            names = []
            for output, value in held.items():
                name = f"{'low' if value else 'high'}_{bench.node(output)}"
                commands.append(f"meas tran {name} {'min' if value else 'max'} v({self.net(MIDDLE, output)}) "
                                f"from={at:.6g} to={stop:.6g}")
                names.append(name)
            values = session.values(commands, names)
            total = transient_seconds(session.run(["rusage trantime"]))
            levels = {output: values[name] for output, name in zip(held, names)}
            runs.append({"charge_fc": charge, "upset": upset(levels, held, self.vdd), "levels": levels,
                         "seconds": total - before})
            before = total
            return runs[-1]["upset"]

        found = bisect(upsets)
        return {
            **found,
            "strike": {"output": move["output"], "net": self.net(MIDDLE, move["output"]), "edge": edge["label"],
                       "state": state,
                       "rail": move["rail"], "at": at, "window": WINDOW},
            "runs": len(runs),
            "strikes": runs,
            "strike_seconds": sum(run["seconds"] for run in runs) / len(runs),
        }
