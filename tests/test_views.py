import re

from flupa import array
from flupa.library import CELLS, lookup
from flupa.views import cdl, lef, verilog


def test_lef_pins_follow_the_schematic_order(drawings):
    for name, drawing in drawings.items():
        kind = CELLS[name]
        text = lef(drawing, kind.directions, kind.ports)
        assert re.findall(r"^  PIN (\S+)", text, re.M) == kind.ports
        subckt = (open(f"cells/{name}.spice").read().split(".subckt")[1]).split("\n")[0].split()
        assert subckt[1:] == kind.ports


def test_lef_size_is_the_column(drawings):
    text = lef(drawings["npx_xor2"], CELLS["npx_xor2"].directions, CELLS["npx_xor2"].ports)
    assert "SIZE 9.6 BY 5.04 ;" in text
    assert "CLASS BLOCK ;" in text


def test_cdl_from_schematic():
    text = "* x\n.subckt c A Y VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n.ends c\n"
    out = cdl(text, {"A": "INPUT", "Y": "OUTPUT"})
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in out
    assert "MN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in out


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
