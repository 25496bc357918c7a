"""Hand-written schematics: devices, restoring inverters, pass networks and the functions they compute."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"VDD": 1, "VSS": 0}
DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    parameters: dict = field(default_factory=dict, compare=False)


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list


def _size(text):
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)(u|n)?", text.lower())
    if not match:
        raise ValueError(text)
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def parse(text, origin="schematic", name=None, parasitics=False):
    """A subcircuit of a SPICE text (the first, or the one named), with its MOS devices; widths in um.

    With parasitics, the capacitors and resistors of an extracted netlist are passed over.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found, ports, devices, inside = None, None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{origin}: a second .subckt inside {found}")
            if len(words) < 3:
                raise NetlistError(f"{origin}: .subckt without ports")
            inside = True
            found, ports = words[1], words[2:]
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{origin}: .ends before .subckt")
            if name is None or found == name:
                return Schematic(found, ports, devices)
            inside, devices = False, []
        elif not inside:
            if name is None:
                raise NetlistError(f"{origin}: line outside the subcircuit: {line}")
        elif keyword.startswith("x") and len(words) >= 6 and words[5] in DEVICES:
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
            try:
                width = _size(parameters["w"])
            except (KeyError, ValueError):
                raise NetlistError(f"{origin}: device {words[0]} has no readable w") from None
            multiplier = parameters.get("m", "1")
            if not re.fullmatch(r"\d+(\.0*)?", multiplier) or float(multiplier) < 1:
                raise NetlistError(f"{origin}: device {words[0]} has m={multiplier}, not a whole number")
            width *= int(float(multiplier))
            devices.append(Device(words[0], DEVICES[words[5]], *words[1:5], width, parameters))
        elif parasitics and keyword[0] in "cr" and len(words) == 4:
            continue
        else:
            raise NetlistError(f"{origin}: unreadable line: {line}")
    if name is not None and found is not None and not inside:
        raise NetlistError(f"{origin}: no .subckt {name}")
    if found is None:
        raise NetlistError(f"{origin}: no .subckt" + (f" {name}" if name else ""))
    raise NetlistError(f"{origin}: no complete .subckt")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic {path}")
    return parse(path.read_text(), str(path))


class Expression:
    """A Boolean expression over pin names: ('pin', name), ('not', x), ('and', [..]) or ('or', [..])."""

    def __init__(self, tree):
        self.tree = tree

    def value(self, pins, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            return pins[tree[1]]
        if kind == "not":
            return 1 - self.value(pins, tree[1])
        values = [self.value(pins, part) for part in tree[1]]
        return int(all(values)) if kind == "and" else int(any(values))

    def pins(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "pin":
            return [tree[1]]
        parts = [tree[1]] if tree[0] == "not" else tree[1]
        found = []
        for part in parts:
            found += [pin for pin in self.pins(part) if pin not in found]
        return found

    def text(self, negate="!"):
        return self._render(self.tree, negate)[0]

    def _render(self, tree, negate):
        """Text of a subtree and whether it can stand without parentheses."""
        kind = tree[0]
        if kind == "pin":
            return tree[1], True
        if kind == "not":
            inner, atomic = self._render(tree[1], negate)
            return (f"{negate}{inner}" if atomic else f"{negate}({inner})"), True
        if len(tree[1]) == 1:
            return self._render(tree[1][0], negate)
        parts = []
        for part in tree[1]:
            text, atomic = self._render(part, negate)
            parts.append(text if atomic else f"({text})")
        return (" & " if kind == "and" else " | ").join(parts), False

    def liberty(self):
        return self.text("!")

    def verilog(self):
        return self.text("~")


def inverters(schematic):
    """Restoring inverters as {output: input}: an nMOS to VSS and a pMOS to VDD sharing gate and drain."""
    found = {}
    for n, p in itertools.product(schematic.devices, repeat=2):
        if n.kind != "n" or p.kind != "p" or n.gate != p.gate:
            continue
        n_out = {n.drain, n.source} - {"VSS"}
        p_out = {p.drain, p.source} - {"VDD"}
        if len(n_out) == 1 and n_out == p_out:
            found[n_out.pop()] = n.gate
    return found


def restoring_devices(schematic):
    """Names of the devices that form the restoring inverters."""
    restoring = set()
    for output, gate in inverters(schematic).items():
        restoring |= {device.name for device in schematic.devices if device.gate == gate and output in (device.drain, device.source)}
    return restoring


def pass_devices(schematic, node):
    """nMOS devices that pass a value onto a node: (gate, other terminal)."""
    restoring = restoring_devices(schematic)
    found = []
    for device in schematic.devices:
        if device.kind != "n" or device.name in restoring:
            continue
        if device.drain == node:
            found.append((device.gate, device.source))
        elif device.source == node:
            found.append((device.gate, device.drain))
    return found


def output_function(schematic, output):
    """The function of an output on the rails that drive its pass network.

    The output is the complement of its pass node, and the pass node carries the value of whichever
    device conducts. A network with a device tied to VDD is written as the OR of gate & !source, and
    any other as the complement of the OR of gate & source, so that the gate rail of a network's one
    supply tie never enters the function.
    """
    restoring = inverters(schematic)
    if output not in restoring:
        raise NetlistError(f"{schematic.name}: output {output} is not driven by a restoring inverter")
    return Expression(_complement(schematic, restoring[output], depth=0))


def _network(schematic, node, depth, toward):
    if depth >= 2:
        raise NetlistError(f"{schematic.name}: more than two pass devices in series before {node}")
    # the walk never steps back through the device that it came by
    devices = [(gate, other) for gate, other in pass_devices(schematic, node) if other != toward]
    if not devices:
        raise NetlistError(f"{schematic.name}: pass node {node} has no pass device")
    return devices


def _value(schematic, net, depth, negate, toward=None):
    if net in SUPPLIES:
        return SUPPLIES[net] ^ int(negate)
    if net in schematic.ports:
        return ("not", ("pin", net)) if negate else ("pin", net)
    restoring = inverters(schematic)
    if net in restoring:
        # a restored net starts a new stage, so its series count starts again
        inner = restoring[net]
        if inner in schematic.ports:
            # an inverter fed straight from an input, as a buffered copy of it
            return _value(schematic, inner, 0, not negate)
        return _true(schematic, inner, 0) if negate else _complement(schematic, inner, 0)
    if negate:
        return _complement(schematic, net, depth, toward)
    return _true(schematic, net, depth, toward)


def _terms(schematic, node, depth, negate, toward):
    terms = []
    for gate, source in _network(schematic, node, depth, toward):
        if gate in SUPPLIES:
            raise NetlistError(f"{schematic.name}: pass device on {node} has its gate tied to {gate}")
        value = _value(schematic, source, depth + 1, negate, toward=node)
        control = _value(schematic, gate, 0, negate=False)
        if value == 1:
            terms.append(control)
        elif value != 0:
            terms.append(("and", [control, value]))
    return terms


def _true(schematic, node, depth, toward=None):
    return ("or", _terms(schematic, node, depth, False, toward))


def _complement(schematic, node, depth, toward=None):
    sources = {source for _, source in _network(schematic, node, depth, toward)}
    if "VDD" in sources:
        return ("or", _terms(schematic, node, depth, True, toward))
    return ("not", _true(schematic, node, depth, toward))


def pairs(ports):
    """Dual-rail input pairs as {true: complement}, for every port X that has an X_N."""
    return {port: f"{port}_N" for port in ports if f"{port}_N" in ports}


def legal_states(inputs):
    """Every assignment of the inputs in which each pair holds complementary values."""
    pair_map = pairs(inputs)
    trues = list(pair_map)
    single = [pin for pin in inputs if pin not in pair_map and pin not in pair_map.values()]
    for values in itertools.product((0, 1), repeat=len(trues) + len(single)):
        state = {}
        for pin, value in zip(trues + single, values):
            state[pin] = value
            if pin in pair_map:
                state[pair_map[pin]] = 1 - value
        yield state


def sense(expression, pin, inputs):
    """Timing sense of an output for a rising edge on a pin, with its pair partner switching too."""
    partner = {**pairs(inputs), **{value: key for key, value in pairs(inputs).items()}}.get(pin)
    directions = set()
    for state in legal_states(inputs):
        if state[pin] != 0:
            continue
        after = dict(state, **{pin: 1})
        if partner:
            after[partner] = 0
        before_value, after_value = expression.value(state), expression.value(after)
        if after_value != before_value:
            directions.add("rise" if after_value > before_value else "fall")
    if directions == {"rise"}:
        return "positive_unate"
    if directions == {"fall"}:
        return "negative_unate"
    if directions:
        return "non_unate"
    raise NetlistError(f"{pin} never changes the output")


def parse_ports(text, origin="netlist"):
    """Ports of the first subcircuit of any SPICE text, such as an extracted netlist."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 3:
                raise NetlistError(f"{origin}: .subckt without ports")
            return words[2:]
    raise NetlistError(f"{origin}: no .subckt")


class _Bit:
    def __init__(self, value):
        self.value = int(value)

    def __and__(self, other):
        return _Bit(self.value & other.value)

    def __or__(self, other):
        return _Bit(self.value | other.value)

    def __xor__(self, other):
        return _Bit(self.value ^ other.value)

    def __invert__(self):
        return _Bit(1 - self.value)


def evaluate(text, state):
    """Value of a Verilog expression of pins (~ & ^ |, with Verilog's precedence) in one input state."""
    for token in re.findall(r"\w+|\S", text):
        if token not in state and token not in "~&|^()":
            raise NetlistError(f"cannot read the function {text!r}: {token!r} is no pin or operator")
    try:
        result = eval(text, {"__builtins__": {}}, {pin: _Bit(value) for pin, value in state.items()})
    except SyntaxError as error:
        raise NetlistError(f"cannot read the function {text!r}: {error.msg}") from None
    if not isinstance(result, _Bit):
        raise NetlistError(f"cannot read the function {text!r}")
    return result.value


def check_function(expression, intended, inputs, label):
    """Stop when the schematic's function differs from the cell's in a legal input state."""
    for state in legal_states(inputs):
        if expression.value(state) != evaluate(intended, state):
            values = " ".join(f"{pin}={state[pin]}" for pin in pairs(inputs))
            raise NetlistError(f"{label}: the schematic gives {expression.liberty()}, which differs from {intended} at {values}")
