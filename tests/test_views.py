import re

import pytest

from flupa import ROOT, array
from flupa.library import CELLS, lookup
from flupa.views import ViewError, cdl, lef, verilog


def test_lef_pins_follow_the_schematic_order(drawings):
    for name, drawing in drawings.items():
        kind = CELLS[name]
        text = lef(drawing, kind.directions, kind.ports)
        assert re.findall(r"^  PIN (\S+)", text, re.M) == kind.ports
        subckt = ((ROOT / "cells" / f"{name}.spice").read_text().split(".subckt")[1]).split("\n")[0].split()
        assert subckt[1:] == kind.ports


def test_lef_size_is_the_column(drawings):
    text = lef(drawings["npx_xor2"], CELLS["npx_xor2"].directions, CELLS["npx_xor2"].ports)
    assert "SIZE 9.6 BY 5.04 ;" in text
    assert "CLASS BLOCK ;" in text


CDL_CASE = "* x\n.subckt c A Y VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n.ends c\n"
BOTH_SUPPLIES = {"VDD": "INOUT", "VSS": "INOUT"}


def test_cdl_from_schematic():
    out = cdl(CDL_CASE, dict(BOTH_SUPPLIES, A="INPUT", Y="OUTPUT"), "c")
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in out
    assert "MN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in out


@pytest.mark.parametrize("directions, message", [
    (dict(BOTH_SUPPLIES, A="INPUT"), "port Y has no direction"),
    (dict(BOTH_SUPPLIES, A="INPUT", Y="OUTPUT", B="INPUT"), "direction given for B, which is not a port"),
    (dict(BOTH_SUPPLIES, A="INPUT", Y="SIDEWAYS"), "port Y has direction 'SIDEWAYS'"),
])
def test_cdl_stops_on_disagreeing_ports(directions, message):
    with pytest.raises(ViewError, match=re.escape(message)):
        cdl(CDL_CASE, directions, "c")


def test_cdl_without_a_subckt():
    with pytest.raises(ViewError, match="expected one .subckt line, found 0"):
        cdl("* nothing here\n", BOTH_SUPPLIES, "c")


def test_lef_stops_on_a_port_without_a_drawn_pin(drawings):
    kind = CELLS["npx_and2"]
    with pytest.raises(ViewError, match="npx_and2: port C has no drawn pin"):
        lef(drawings["npx_and2"], dict(kind.directions, C="INPUT"), kind.ports + ["C"])


def test_lef_stops_on_a_drawn_pin_that_is_not_a_port(drawings):
    kind = CELLS["npx_and2"]
    ports = [port for port in kind.ports if port != "B_N"]
    directions = {port: kind.directions[port] for port in ports}
    with pytest.raises(ViewError, match="npx_and2: drawn pin B_N is not a port"):
        lef(drawings["npx_and2"], directions, ports)


def test_lef_stops_on_a_port_without_a_direction(drawings):
    kind = CELLS["npx_and2"]
    directions = {port: kind.directions[port] for port in kind.ports if port != "Y"}
    with pytest.raises(ViewError, match="npx_and2: port Y has no direction"):
        lef(drawings["npx_and2"], directions, kind.ports)


def test_verilog_model():
    inputs, outputs = ["A", "A_N", "B", "B_N"], {"Y": "B & ~A_N", "Y_N": "~(B & A)"}
    plain = verilog("npx_and2", inputs, outputs)
    assert "module npx_and2 (A, A_N, B, B_N, Y, Y_N);" in plain
    assert "assign Y = B & ~A_N;" in plain
    assert "assign Y_N = ~(B & A);" in plain
    assert "specify" not in plain and "delays of" not in plain

    delays = [("A_N", "Y", 0.1776, 0.2026), ("B", "Y_N", 0.17, 0.302)]
    timed = verilog("npx_and2", inputs, outputs, delays, "lib/npcpl_typ_1p20V_25C.lib")
    assert timed.splitlines()[0].endswith("and the delays of lib/npcpl_typ_1p20V_25C.lib; do not edit")
    block = timed.split("  specify\n")[1].split("  endspecify\n")[0]
    assert block.splitlines() == ["    (A_N => Y) = (0.178, 0.203);", "    (B => Y_N) = (0.170, 0.302);"]
    assert timed.index("assign Y_N") < timed.index("specify") < timed.index("endmodule")


def test_short_names():
    assert lookup("xor2").name == "npx_xor2"
    assert lookup("npx_or2").name == "npx_or2"


def test_array_covers_every_pair_on_both_rails():
    bottom = array.sequence(3)
    junctions = {(bottom[index], bottom[index + 1], index % 2) for index in range(len(bottom) - 1)}
    assert len(junctions) == 18
    top = array.stacking(bottom)
    stacks = {(lower, upper, column % 2) for column, (lower, upper) in enumerate(zip(bottom, top))}
    assert {(lower, upper) for lower, upper, _ in stacks} == {(a, b) for a in range(3) for b in range(3)}
    assert {parity for _, _, parity in stacks} == {0, 1}
