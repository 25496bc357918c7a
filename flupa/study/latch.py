"""Forced start of a cell of two or more stages: every restored select pair high at once, in every input state."""

import time
from dataclasses import asdict, replace
from pathlib import Path

from .. import netlist
from ..char import CharError, bench
from ..char.session import Session
from ..library import lookup
from ..module import SIZES
from . import StudyError
from . import margins
from .margins import (deck, drive_levels, driver, edge_commands, find_inverters, load_side, match_inverters,
                      read_cell)
from .stages import stages, values

# long enough for a held state to show: every stage settles within 2 ns at slow
STOP = 10e-9
TRAN_STEP = 20e-12
# the settings of the first forced-start bench, against which every other is measured, and the solver's
# settings taken with the pass-node bench's (a forced start runs its full 10 ns)
REFERENCE = replace(margins.REFERENCE, max_step=TRAN_STEP)
SETTINGS = replace(margins.SETTINGS, short=None)


def selects(stages_of_cell):
    """Restored nets on the pass gates of a later stage, which a forced start holds high together."""
    found = set()
    for stage in stages_of_cell.values():
        for route in stage.routes:
            found |= {gate for gate in route.gates if gate in stages_of_cell}
    return sorted(found)


def held(expected, levels, vdd):
    """The nets whose level stands on the wrong side of VDD/2, from {net: logic value} and {net: volts}."""
    return [net for net, value in expected.items() if (levels[net] > vdd / 2) != bool(value)]


class Latch:
    """Each legal input state from a start with every select pair high, inputs driven by the library's inverter."""

    def __init__(self, name, setting, netlist_path, kit, sizes=None, schematic=None, settings=None):
        self.kind = lookup(name)
        self.settings = settings or SETTINGS
        self.name = self.kind.name
        self.setting = setting
        self.vdd = setting.vdd
        self.kit = kit
        self.netlist, self.cell, self.schematic = read_cell(self.kind, netlist_path, schematic)
        self.stages = stages(self.schematic)
        self.inverters = match_inverters(self.name, find_inverters(self.cell), self.stages)
        self.drive = driver(self.inverters, sizes or SIZES)
        self.pairs = netlist.pairs(self.kind.inputs)
        self.side = load_side(self.schematic, self.kind.inputs, list(self.kind.outputs))
        self.forced = selects(self.stages)
        if not self.forced:
            raise StudyError(f"{self.name}: no restored net drives a pass gate, so there is no select pair to force")

    def deck(self):
        text = deck(self.name, self.cell.ports, self.kind.inputs, list(self.kind.outputs), self.netlist.resolve(),
                    self.drive, self.setting, self.side, self.settings)
        forced = " ".join(f"v(xdut.{bench.node(net)})={self.vdd:g}" for net in self.forced)
        return text.replace("\n.end\n", f"\n.ic {forced}\n.end\n")

    def probe(self, net):
        return f"v({bench.node(net)})" if net in self.kind.outputs else f"v(xdut.{bench.node(net)})"

    def run(self, folder):
        started = time.process_time()
        watched = list(self.kind.outputs) + self.forced
        try:
            session = Session(Path(folder), self.deck(), bench.init_lines(self.kit))
        except CharError as error:
            raise StudyError(str(error)) from None
        states = []
        try:
            for state in netlist.legal_states(self.kind.inputs):
                levels = drive_levels(state, self.vdd)
                commands = edge_commands(levels, levels)
                commands.append(f"tran {TRAN_STEP:.4g} {STOP:.4g} 0 {self.settings.max_step:.4g}")
                names = {net: f"end_{bench.node(net)}" for net in watched}
                # the last point, because a find at the stop time can fall just past the transient's end
                commands += [f"let {names[net]} = {self.probe(net)}[length(time) - 1]" for net in watched]
                read = session.values(commands, list(names.values()))
                expected = values(self.stages, state)
                wrong = held({net: expected[net] for net in watched}, {net: read[names[net]] for net in watched},
                             self.vdd)
                states.append({"state": " ".join(f"{pin}={state[pin]}" for pin in self.pairs), "held": wrong,
                               "levels": {net: read[names[net]] for net in watched}})
            iterations = session.iterations()
        except CharError as error:
            raise StudyError(f"{self.name}: {error}") from None
        finally:
            spice_seconds = session.close()
        return {
            "cell": self.name,
            "corner": self.setting.name,
            "forced": self.forced,
            "stop": STOP,
            "states": states,
            "settings": asdict(self.settings),
            "seconds": spice_seconds + time.process_time() - started,
            "runs": {"transients": session.runs["tran"], "points": session.runs["op"], "sweeps": session.runs["dc"]},
            "iterations": iterations,
        }


def lines(result):
    held_states = [entry for entry in result["states"] if entry["held"]]
    text = [f"latch_held = {len(held_states)}",
            f"# {result['cell']} at {result['corner']}: {', '.join(result['forced'])} started high in each of "
            f"{len(result['states'])} states, read at {result['stop'] * 1e9:g} ns"]
    text += [f"# held at {entry['state']}: {', '.join(entry['held'])}" for entry in held_states]
    return text
