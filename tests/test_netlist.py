import re

import pytest

from flupa import ROOT, netlist
from flupa.library import CELLS
from flupa.netlist import NetlistError

CASES = ROOT / "tests" / "cases"


def schematic(name):
    return netlist.read(ROOT / "cells" / f"{name}.spice")


def function(name, output):
    return netlist.output_function(schematic(name), output)


# functions of the cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_schematic_gives_the_cell_function(name):
    kind = CELLS[name]
    assert len(list(netlist.legal_states(kind.inputs))) == 2 ** (len(kind.inputs) // 2)
    for output, intended in kind.outputs.items():
        netlist.check_function(function(name, output), intended, kind.inputs, f"{name} {output}")


def test_check_function_catches_a_wrong_cell():
    with pytest.raises(NetlistError, match=r"npx_or2 Y: the schematic gives .* which differs from A & B"):
        netlist.check_function(function("npx_or2", "Y"), "A & B", CELLS["npx_or2"].inputs, "npx_or2 Y")


@pytest.mark.parametrize(("name", "output", "rails"), [
    ("npx_and2", "Y", {"B", "A_N"}),
    ("npx_and2", "Y_N", {"A", "B"}),
    ("npx_or2", "Y", {"A_N", "B_N"}),
    ("npx_or2", "Y_N", {"A", "B_N"}),
    ("npx_xor2", "Y", {"A", "A_N", "B", "B_N"}),
])
def test_function_is_written_on_the_driving_rails(name, output, rails):
    assert set(function(name, output).pins()) == rails


# timing sense

@pytest.mark.parametrize(("name", "output", "pin", "expected"), [
    ("npx_and2", "Y", "B", "positive_unate"),
    ("npx_and2", "Y", "A_N", "negative_unate"),
    ("npx_xor2", "Y", "A", "non_unate"),
    ("npx_and2", "Y", "A", "positive_unate"),
])
def test_sense(name, output, pin, expected):
    # Y of npx_and2 is written on A_N alone, so a rising A counts only through its falling partner
    assert netlist.sense(function(name, output), pin, CELLS[name].inputs) == expected


def test_sense_of_a_pin_that_never_acts():
    with pytest.raises(NetlistError, match="A never changes the output"):
        netlist.sense(netlist.Expression(("pin", "B")), "A", ["A", "A_N", "B", "B_N"])


# series limit

def test_two_pass_devices_in_series():
    cell = netlist.read(CASES / "series_two.spice")
    inputs = ["A", "A_N", "B", "B_N", "C", "C_N"]
    netlist.check_function(netlist.output_function(cell, "Y"), "~(A & B & C)", inputs, "series_two Y")


def test_three_pass_devices_in_series():
    cell = netlist.read(CASES / "series_three.spice")
    with pytest.raises(NetlistError, match="series_three: more than two pass devices in series"):
        netlist.output_function(cell, "Y")


# unreadable schematics

def test_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="no schematic .*npx_nand2.spice"):
        netlist.read(tmp_path / "npx_nand2.spice")


@pytest.mark.parametrize(("case", "message"), [
    ("no_ends.spice", "no_ends.spice: no complete .subckt"),
    ("no_width.spice", "no_width.spice: device XMQ3 has no readable w"),
])
def test_unreadable_schematic(case, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netlist.read(CASES / case)


def test_output_without_a_restoring_inverter():
    cell = netlist.read(CASES / "no_restoring.spice")
    netlist.output_function(cell, "Y_N")
    with pytest.raises(NetlistError, match="npx_and2: output Y is not driven by a restoring inverter"):
        netlist.output_function(cell, "Y")


# verilog expressions

@pytest.mark.parametrize(("text", "state", "expected"), [
    ("~A & B", {"A": 1, "B": 0}, 0),
    ("~A & B", {"A": 0, "B": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A | B & C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
])
def test_evaluate_follows_verilog_precedence(text, state, expected):
    # each state gives the other answer if the operators bind in the wrong order
    assert netlist.evaluate(text, state) == expected


@pytest.mark.parametrize("text", [
    "A &",
    "import os",
    "",
    "A & D",
    "A & 1",
    "A and B",
])
def test_evaluate_refuses_garbled_text(text):
    with pytest.raises(NetlistError, match="cannot read the function"):
        netlist.evaluate(text, {"A": 0, "B": 1, "C": 0})


@pytest.mark.xfail(strict=True, reason="listed miss: from M the walk also steps through the level-2 device to QS_N, "
                   "a chain on both CI rails that never conducts, and stops at three in series")
def test_function_of_two_levels_in_series():
    schematic = netlist.read(ROOT / "tests" / "cases" / "series_sum.spice")
    inputs = ["A", "A_N", "B", "B_N", "CI", "CI_N"]
    netlist.check_function(netlist.output_function(schematic, "S"), "A ^ B ^ CI", inputs, "series_sum S")


def test_function_through_a_buffered_input():
    cell = netlist.read(CASES / "buffered_mux.spice")
    inputs = ["A", "A_N", "B", "B_N", "C", "C_N"]
    for output, intended in (("Y", "B & C | ~B & A"), ("Y_N", "~(B & C | ~B & A)")):
        function = netlist.output_function(cell, output)
        netlist.check_function(function, intended, inputs, f"buffered_mux {output}")
    # Y is restored from Q_N, which the buffer feeds from A through AB_N
    assert "A" in netlist.output_function(cell, "Y").pins()
