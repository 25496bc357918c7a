from functools import partial

from .column import Column
from .module import Stage


def full_adder(kit, sizes=None):
    column = Column(kit, "npx_fa_ll")
    stage = partial(Stage, kit, sizes=sizes, cell=column.name)
    column.pins(top={"A": 8, "A_N": 12, "B": 5, "B_N": 10, "CI": 11, "CI_N": 9})

    # P = A ^ B
    column.add(stage("P", {"A_i": "A", "A_j": "A_N", "B_i": "B_N"}, ("P", "P_N")))
    column.jog("P", 6, 10)
    column.jog("P_N", 5, 4)
    column.jog("A_N", 12, 6)
    column.jog("CI_N", 9, 8)
    column.jog("CI", 11, 12)

    # CO = P ? CI : A, drawn from its complement so that A drops straight from the jumper of P on track 14
    column.add(stage("CO", {"A_i": "CI_N", "A_j": "A_N", "B_i": "P"}, ("CO_N", "CO")))
    column.jog("CO", 5, 15)
    column.jog("CO_N", 6, 16)
    column.jog("P_N", 4, 5)

    # S = CI ^ P, with P on the gap as in CO
    column.add(stage("S", {"A_i": "CI_N", "A_j": "CI", "B_i": "P"}, ("S", "S_N")))
    column.pins(bottom={"S": 6, "S_N": 5, "CO": 15, "CO_N": 16})
    return column.draw()


def compressor(kit, sizes=None):
    column = Column(kit, "npx_cmp42")
    stage = partial(Stage, kit, sizes=sizes, cell=column.name)
    column.pins(top={"X1": 8, "X1_N": 12, "X2": 5, "X2_N": 10, "X3": 11, "X3_N": 9, "X4": 15, "X4_N": 16})

    # P1 = X1 ^ X2
    column.add(stage("P1", {"A_i": "X1", "A_j": "X1_N", "B_i": "X2_N"}, ("P1", "P1_N")))
    column.jog("P1", 6, 10)
    column.jog("P1_N", 5, 4)
    column.jog("X1_N", 12, 6)
    column.jog("X3_N", 9, 8)
    column.jog("X3", 11, 12)

    # CO = P1 ? X3 : X1, from its complement as in npx_fa_ll
    column.add(stage("CO", {"A_i": "X3_N", "A_j": "X1_N", "B_i": "P1"}, ("CO_N", "CO")))
    column.jog("CO", 5, 9)
    column.jog("CO_N", 6, 11)
    column.jog("P1_N", 4, 5)

    # M = X3 ^ P1
    column.add(stage("M", {"A_i": "X3_N", "A_j": "X3", "B_i": "P1"}, ("M", "M_N")))
    column.jog("M_N", 5, 10)
    column.jog("M", 6, 5)
    column.jog("X4", 15, 8)
    column.jog("X4_N", 16, 12)

    # P2 = X4 ^ M
    column.add(stage("P2", {"A_i": "X4", "A_j": "X4_N", "B_i": "M_N"}, ("P2", "P2_N")))
    column.jog("P2", 6, 10)
    column.jog("P2_N", 5, 4)
    column.jog("X4_N", 12, 6)

    # C = P2 ? CI : X4, from its complement, with CI rising from the bottom edge
    column.add(stage("C", {"A_i": "CI_N", "A_j": "X4_N", "B_i": "P2"}, ("C_N", "C")))
    column.jog("C", 5, 15)
    column.jog("C_N", 6, 16)
    column.jog("P2_N", 4, 5)

    # S = CI ^ P2
    column.add(stage("S", {"A_i": "CI_N", "A_j": "CI", "B_i": "P2"}, ("S", "S_N")))
    column.pins(bottom={"S": 6, "S_N": 5, "CI_N": 8, "CO": 9, "CO_N": 11, "CI": 12, "C": 15, "C_N": 16})
    return column.draw()
