from .column import Column
from .draw import LayoutError
from .module import SIZES, Buffer, Stage

# the sum and carry stages restore at Wn/Wp 6/0.6 um, chosen by flupa size --form two-stage to keep the
# adders' high noise margin at the slow corner (design review DR35 to DR41); the P stages and buffers keep SIZES
OUTPUT_SIZES = dict(SIZES, inverter_n=6.00, inverter_p=0.60)
ADDER_SIZES = {
    "npx_fa_ll": {"P": SIZES, "AB": SIZES, "CO": OUTPUT_SIZES, "S": OUTPUT_SIZES},
    "npx_cmp42": {"P1": SIZES, "X1B": SIZES, "CO": OUTPUT_SIZES, "M": OUTPUT_SIZES,
                  "P2": SIZES, "X4B": SIZES, "C": OUTPUT_SIZES, "S": OUTPUT_SIZES},
}


class Parts:
    """Stages and buffers of one cell, each at its own entry of the cell's size table."""

    def __init__(self, kit, column, sizes):
        self.kit = kit
        self.column = column
        self.sizes = ADDER_SIZES[column.name] if sizes is None else sizes

    def _sized(self, name):
        if name not in self.sizes:
            raise LayoutError(f"{self.column.name}: no sizes for stage {name} "
                              f"(the table has {', '.join(self.sizes) or 'none'})")
        return self.sizes[name]

    def stage(self, name, config, outputs):
        return self.column.add(Stage(self.kit, name, config, outputs, sizes=self._sized(name), cell=self.column.name))

    def buffer(self, name, inputs, outputs, tracks):
        return self.column.add(Buffer(self.kit, name, inputs, outputs, tracks, sizes=self._sized(name),
                                      cell=self.column.name))


def full_adder(kit, sizes=None):
    column = Column(kit, "npx_fa_ll")
    parts = Parts(kit, column, sizes)
    column.pins(top={"A": 8, "A_N": 12, "B": 5, "B_N": 10, "CI": 11, "CI_N": 9})

    # P = A ^ B
    parts.stage("P", {"A_i": "A", "A_j": "A_N", "B_i": "B_N"}, ("P", "P_N"))
    column.jog("P", 6, 10)
    column.jog("P_N", 5, 4)

    # AB = A, with A straight down from the jumper of P on track 14 and AB_N straight on to CO on track 6
    parts.buffer("AB", ("A_N", "A"), ("AB_N", "AB"), {"A_N": 12, "A": 14, "AB_N": 6, "AB": 14})
    column.jog("CI_N", 9, 8)
    column.jog("CI", 11, 12)

    # CO = P ? CI : AB, drawn from its complement
    parts.stage("CO", {"A_i": "CI_N", "A_j": "AB_N", "B_i": "P"}, ("CO_N", "CO"))
    column.jog("CO", 5, 15)
    column.jog("CO_N", 6, 16)
    column.jog("P_N", 4, 5)

    # S = CI ^ P, with P on the gap as in CO
    parts.stage("S", {"A_i": "CI_N", "A_j": "CI", "B_i": "P"}, ("S", "S_N"))
    column.pins(bottom={"S": 6, "S_N": 5, "CO": 15, "CO_N": 16})
    return column.draw()


def compressor(kit, sizes=None):
    column = Column(kit, "npx_cmp42")
    parts = Parts(kit, column, sizes)
    column.pins(top={"X1": 8, "X1_N": 12, "X2": 5, "X2_N": 10, "X3": 11, "X3_N": 9, "X4": 15, "X4_N": 16})

    # P1 = X1 ^ X2
    parts.stage("P1", {"A_i": "X1", "A_j": "X1_N", "B_i": "X2_N"}, ("P1", "P1_N"))
    column.jog("P1", 6, 10)
    column.jog("P1_N", 5, 4)

    # X1B = X1, placed as AB of npx_fa_ll
    parts.buffer("X1B", ("X1_N", "X1"), ("X1B_N", "X1B"), {"X1_N": 12, "X1": 14, "X1B_N": 6, "X1B": 14})
    column.jog("X3_N", 9, 8)
    column.jog("X3", 11, 12)

    # CO = P1 ? X3 : X1B, from its complement
    parts.stage("CO", {"A_i": "X3_N", "A_j": "X1B_N", "B_i": "P1"}, ("CO_N", "CO"))
    column.jog("CO", 5, 9)
    column.jog("CO_N", 6, 11)
    column.jog("P1_N", 4, 5)

    # M = X3 ^ P1
    parts.stage("M", {"A_i": "X3_N", "A_j": "X3", "B_i": "P1"}, ("M", "M_N"))
    column.jog("M_N", 5, 10)
    column.jog("M", 6, 5)
    column.jog("X4", 15, 8)
    column.jog("X4_N", 16, 12)

    # P2 = X4 ^ M
    parts.stage("P2", {"A_i": "X4", "A_j": "X4_N", "B_i": "M_N"}, ("P2", "P2_N"))
    column.jog("P2", 6, 10)
    column.jog("P2_N", 5, 4)

    # X4B = X4, as X1B
    parts.buffer("X4B", ("X4_N", "X4"), ("X4B_N", "X4B"), {"X4_N": 12, "X4": 14, "X4B_N": 6, "X4B": 14})

    # C = P2 ? CI : X4B, from its complement, with CI rising from the bottom edge
    parts.stage("C", {"A_i": "CI_N", "A_j": "X4B_N", "B_i": "P2"}, ("C_N", "C"))
    column.jog("C", 5, 15)
    column.jog("C_N", 6, 16)
    column.jog("P2_N", 4, 5)

    # S = CI ^ P2
    parts.stage("S", {"A_i": "CI_N", "A_j": "CI", "B_i": "P2"}, ("S", "S_N"))
    column.pins(bottom={"S": 6, "S_N": 5, "CI_N": 8, "CO": 9, "CO_N": 11, "CI": 12, "C": 15, "C_N": 16})
    return column.draw()
