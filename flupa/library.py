from dataclasses import dataclass, field

from . import module


@dataclass
class CellKind:
    name: str
    generate: object
    inputs: list
    outputs: dict
    supplies: list = field(default_factory=lambda: ["VDD", "VSS"])

    @property
    def ports(self):
        return self.inputs + list(self.outputs) + self.supplies

    @property
    def directions(self):
        directions = {pin: "INPUT" for pin in self.inputs}
        directions.update({pin: "OUTPUT" for pin in self.outputs})
        directions.update({pin: "INOUT" for pin in self.supplies})
        return directions


def _module(name, function):
    return CellKind(
        name=name,
        generate=lambda kit, name=name: module.generate(kit, name),
        inputs=["A", "A_N", "B", "B_N"],
        outputs={"Y": function, "Y_N": f"~({function})"},
    )


CELLS = {
    "npx_and2": _module("npx_and2", "A & B"),
    "npx_or2": _module("npx_or2", "A | B"),
    "npx_xor2": _module("npx_xor2", "A ^ B"),
}


class UnknownCell(Exception):
    pass


def lookup(name):
    full = name if name.startswith("npx_") else f"npx_{name}"
    if full not in CELLS:
        raise UnknownCell(f"unknown cell '{name}' (cells: {', '.join(sorted(CELLS))})")
    return CELLS[full]
