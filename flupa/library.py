from dataclasses import dataclass, field

from . import adders, module


@dataclass
class CellKind:
    name: str
    generate: object
    inputs: list
    outputs: dict
    supplies: list = field(default_factory=lambda: ["VDD", "VSS"])
    # inputs whose pins are at the bottom edge with the outputs
    bottom_inputs: list = field(default_factory=list)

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


def _dual(functions):
    outputs = {}
    for output, function in functions.items():
        outputs[output] = function
        outputs[f"{output}_N"] = f"~({function})"
    return outputs


CELLS = {
    "npx_and2": _module("npx_and2", "A & B"),
    "npx_or2": _module("npx_or2", "A | B"),
    "npx_xor2": _module("npx_xor2", "A ^ B"),
    "npx_fa_ll": CellKind(
        name="npx_fa_ll",
        generate=adders.full_adder,
        inputs=["A", "A_N", "B", "B_N", "CI", "CI_N"],
        outputs=_dual({"S": "A ^ B ^ CI", "CO": "A & B | CI & (A ^ B)"}),
    ),
    "npx_cmp42": CellKind(
        name="npx_cmp42",
        generate=adders.compressor,
        inputs=["X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI", "CI_N"],
        outputs=_dual({"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI",
                       "C": "(X1 ^ X2 ^ X3) & X4 | CI & (X1 ^ X2 ^ X3 ^ X4)",
                       "CO": "X1 & X2 | X3 & (X1 ^ X2)"}),
        bottom_inputs=["CI", "CI_N"],
    ),
}


class UnknownCell(Exception):
    pass


def lookup(name):
    full = name if name.startswith("npx_") else f"npx_{name}"
    if full not in CELLS:
        raise UnknownCell(f"unknown cell '{name}' (cells: {', '.join(sorted(CELLS))})")
    return CELLS[full]
