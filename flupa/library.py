from dataclasses import dataclass, field

from . import module
from .draw import LayoutError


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


def _undrawn(name):
    def generate(kit):
        raise LayoutError(f"{name}: no layout generator yet")
    return generate


# characterised and studied on stand-in views; they join CELLS when their generators land
UNDRAWN = {
    "npx_fa_ll": CellKind(
        name="npx_fa_ll",
        generate=_undrawn("npx_fa_ll"),
        inputs=["A", "A_N", "B", "B_N", "CI", "CI_N"],
        outputs={"S": "A ^ B ^ CI", "S_N": "~(A ^ B ^ CI)",
                 "CO": "A & B | CI & (A ^ B)", "CO_N": "~(A & B | CI & (A ^ B))"},
    ),
    "npx_cmp42": CellKind(
        name="npx_cmp42",
        generate=_undrawn("npx_cmp42"),
        inputs=["X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI", "CI_N"],
        outputs={"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI", "S_N": "~(X1 ^ X2 ^ X3 ^ X4 ^ CI)",
                 "C": "(X1 ^ X2 ^ X3) & X4 | CI & (X1 ^ X2 ^ X3 ^ X4)",
                 "C_N": "~((X1 ^ X2 ^ X3) & X4 | CI & (X1 ^ X2 ^ X3 ^ X4))",
                 "CO": "X1 & X2 | X3 & (X1 ^ X2)", "CO_N": "~(X1 & X2 | X3 & (X1 ^ X2))"},
    ),
}


class UnknownCell(Exception):
    pass


def lookup(name):
    full = name if name.startswith("npx_") else f"npx_{name}"
    known = {**CELLS, **UNDRAWN}
    if full not in known:
        raise UnknownCell(f"unknown cell '{name}' (cells: {', '.join(sorted(known))})")
    return known[full]
