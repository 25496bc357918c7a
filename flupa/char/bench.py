"""The characterisation testbench: one deck for a cell and corner, and the commands of each run."""

from dataclasses import dataclass, field, replace

START = 0.1e-9
# at slow an output that a degraded high pulls down takes over 2 ns to settle into 40 fF, so an
# earlier edge comes 4 ns ahead and the transient runs 4 ns past the 50% point
HISTORY = 4e-9
SETTLE = 4e-9
# the energy window closes WINDOW after the 50% point or once every switched output is within BAND of VDD
# of its new rail, whichever is later; a run that has not settled by LATEST fails
WINDOW = 2e-9
BAND = 0.02
LATEST = 10e-9
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def node(port):
    return port.lower()


def source(port):
    return "v" + port.lower()


def load(port):
    return "cload_" + port.lower()


def init_lines(kit):
    osdi = kit.path / "libs.tech" / "ngspice" / "osdi"
    return ["set num_threads=1"] + [f"osdi {osdi / name}" for name in OSDI]


def model_lines(corner, kit):
    models = kit.path / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ]


OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17 noinit"


@dataclass(frozen=True)
class Settings:
    """What the characteriser trades against time: the solver's tolerances and steps, and the lengths of a run.

    max_step None is the rule of the first characteriser, a quarter of the input ramp and at most 20 ps.
    gmin_first starts each operating point with gmin stepping (ngspice's noopiter), which the pass
    networks need anyway after 100 plain iterations. settle is how long a run goes on past the input's
    50% point; a run whose outputs have not settled by then is repeated LATEST past it.
    """
    reltol: float = 1e-4
    chgtol: float = 1e-17
    method: str = "gear"
    max_step: float | None = None
    gmin_first: bool = False
    history: float = HISTORY
    settle: float = SETTLE

    def __post_init__(self):
        if self.method not in ("gear", "trap"):
            raise ValueError(f"unknown integration method '{self.method}'")
        if not WINDOW <= self.settle <= LATEST:
            raise ValueError(f"a run must go on {WINDOW * 1e9:g} to {LATEST * 1e9:g} ns past the 50% point, "
                             f"not {self.settle * 1e9:g} ns")

    def options(self):
        words = [f"method={self.method}", f"reltol={exponent(self.reltol)}", "abstol=1e-12",
                 f"chgtol={exponent(self.chgtol)}", "noinit"]
        if self.gmin_first:
            words.append("noopiter")
        return ".option klu " + " ".join(words)

    def step_limit(self, step):
        return min(step * 5, 20e-12) if self.max_step is None else self.max_step

    def lengthened(self):
        return replace(self, settle=LATEST)


def exponent(value):
    mantissa, power = f"{value:e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(power)}"


# the settings of the first characteriser, against which every other is measured, and the fastest that stays
# within the limits of flupa cost char (doc/cells.rst)
REFERENCE = Settings()
SETTINGS = Settings(max_step=200e-12, gmin_first=True)


def deck(cell, ports, inputs, outputs, netlist, corner, kit, settings=SETTINGS, header=None):
    """The deck of one cell at one corner; header replaces the kit's model lines, as signoff gives them to a bench."""
    lines = [
        f"* {cell} characterisation at {corner.name}: {corner.describe()}",
        *(header if header is not None else model_lines(corner, kit)),
        f".include {netlist}",
        settings.options(),
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]
    lines += [f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"{load(pin)} {node(pin)} 0 1f" for pin in outputs]
    lines.append(".end")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Event:
    """An edge on one input pair in one side state, reached from DC or from an earlier edge.

    pair is the true pin of the switching pair and rising says whether it rises. side holds the
    other true pins' values. history is 'dc' (the edge leaves the DC operating point), 'own' (the
    pair made the opposite edge HISTORY before) or the true pin of a side pair that entered its value
    HISTORY before.
    """
    pair: str
    rising: bool
    side: tuple
    history: str = "dc"

    def state(self, pairs, after=False):
        values = dict(self.side)
        values[self.pair] = int(self.rising) if after else int(not self.rising)
        full = {}
        for true, value in values.items():
            full[true] = value
            if true in pairs:
                full[pairs[true]] = 1 - value
        return full

    def label(self):
        parts = [f"{self.pair} {'rises' if self.rising else 'falls'}"]
        if self.side:
            parts.append(" ".join(f"{pin}={value}" for pin, value in self.side))
        parts.append({"dc": "from DC", "own": "after its own edge"}.get(self.history, f"after {self.history} switched"))
        return ", ".join(parts)


@dataclass
class Timing:
    edge_start: float
    full: float
    stop: float
    points: dict = field(default_factory=dict)

    @property
    def middle(self):
        return self.edge_start + self.full / 2

    @property
    def window(self):
        """The shortest energy window, which a late output stretches."""
        return self.edge_start, self.middle + WINDOW


def waveforms(event, pairs, vdd, slew, settings=SETTINGS):
    """PWL points of every input source, and the timing of the measured edge."""
    full = slew / (SLEW_HIGH - SLEW_LOW)
    before = event.state(pairs)
    after = event.state(pairs, after=True)
    if event.history == "dc":
        edge_start = START
        early = set()
    else:
        edge_start = START + settings.history
        moved = event.pair if event.history == "own" else event.history
        early = {moved, pairs[moved]}
    start = {pin: (1 - value if pin in early else value) for pin, value in before.items()}
    points = {}
    for pin in before:
        level = start[pin] * vdd
        wave = [(0.0, level)]
        if pin in early:
            wave += [(START, level), (START + full, before[pin] * vdd)]
        if after[pin] != before[pin]:
            wave += [(edge_start, before[pin] * vdd), (edge_start + full, after[pin] * vdd)]
        wave.append((1.0, after[pin] * vdd))
        points[pin] = wave
    timing = Timing(edge_start, full, edge_start + full / 2 + settings.settle, points)
    return timing


def transient_commands(event, pairs, switching, vdd, slew, load_value, outputs, settings=SETTINGS):
    """Commands of one transient, the names of the end levels of the switching outputs, and its timing.

    switching maps each output that the event switches to 'rise' or 'fall'.
    """
    timing = waveforms(event, pairs, vdd, slew, settings)
    commands = []
    for pin, wave in timing.points.items():
        values = " ".join(f"{time:.6g} {level:.6g}" for time, level in wave)
        commands.append(f"alter @{source(pin)}[pwl] = [ {values} ]")
    for pin in outputs:
        commands.append(f"alter {load(pin)} = {load_value:.6g}")
    step = max(timing.full / 20, 1e-12)
    commands.append(f"tran {step:.4g} {timing.stop:.6g} 0 {settings.step_limit(step):.4g}")
    names = []
    for output in switching:
        # the last point, because a find at the stop time can fall just past the transient's end
        commands.append(f"let e_{node(output)} = v({node(output)})[length(time) - 1]")
        names.append(f"e_{node(output)}")
    return commands, names, timing


def measure_commands(event, switching, vdd, timing):
    """Measurements of a transient that has run: delays, slews and starting levels."""
    after = timing.edge_start * 0.999
    trigger = "rise" if event.rising else "fall"
    commands, names = [], []
    for output, edge in switching.items():
        delay, slew_name = f"d_{node(output)}", f"s_{node(output)}"
        commands.append(f"meas tran {delay} trig v({node(event.pair)}) val={vdd / 2:.6g} {trigger}=1 td={after:.6g} "
                        f"targ v({node(output)}) val={vdd / 2:.6g} {edge}=1 td={after:.6g}")
        first, second = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        commands.append(f"meas tran {slew_name} trig v({node(output)}) val={first * vdd:.6g} {edge}=1 td={after:.6g} "
                        f"targ v({node(output)}) val={second * vdd:.6g} {edge}=1 td={after:.6g}")
        commands.append(f"meas tran v_{node(output)} find v({node(output)}) at={timing.edge_start:.6g}")
        names += [delay, slew_name, f"v_{node(output)}"]
    return commands, names


def band_commands(switching, vdd):
    """The time at which each switched output last enters the band about its new rail."""
    commands, names = [], []
    for output, edge in switching.items():
        level = (1 - BAND) * vdd if edge == "rise" else BAND * vdd
        commands.append(f"meas tran t_{node(output)} when v({node(output)})={level:.6g} {edge}=last")
        names.append(f"t_{node(output)}")
    return commands, names


def window_end(timing, entered):
    """End of the energy window, from the times at which the switched outputs entered their bands."""
    return max([timing.window[1], *entered])


def charge_commands(timing, stop):
    """The charge that VDD and every input source deliver from the start of the edge to stop."""
    commands, names = [], []
    for pin in ["VDD"] + list(timing.points):
        name = f"q_{node(pin)}"
        commands.append(f"meas tran {name} integ i({source(pin)}) from={timing.edge_start:.6g} to={stop:.6g}")
        names.append(name)
    return commands, names


def operating_point(state, vdd):
    commands = [f"alter @{source(pin)}[pwl] = [ 0 {value * vdd:.6g} 1 {value * vdd:.6g} ]" for pin, value in state.items()]
    commands.append("op")
    names = [f"i({source(pin)})" for pin in ["VDD"] + list(state)]
    return commands, names
