import pytest

from flupa import ROOT, netlist
from flupa.char import corners
from flupa.cli import main
from flupa.rules import Kit
from flupa.study import StudyError, latch
from flupa.study.margins import project_setting
from flupa.study.stages import stages

CASES = ROOT / "tests" / "cases"


def selects_of(path):
    return latch.selects(stages(netlist.read(path)))


def test_the_select_pairs_of_the_adders():
    assert selects_of(ROOT / "cells" / "npx_fa_ll.spice") == ["P", "P_N"]
    assert selects_of(ROOT / "cells" / "npx_cmp42.spice") == ["M", "M_N", "P1", "P1_N", "P2", "P2_N"]
    assert selects_of(ROOT / "cells" / "npx_xor2.spice") == []


@pytest.mark.parametrize(("levels", "wrong"), [
    ({"S": 0.61, "S_N": 0.59}, []),
    ({"S": 0.59, "S_N": 0.59}, ["S"]),
    ({"S": 0.61, "S_N": 0.61}, ["S_N"]),
    ({"S": 0.59, "S_N": 0.61}, ["S", "S_N"]),
])
def test_a_net_just_past_half_of_vdd_is_held(levels, wrong):
    assert sorted(latch.held({"S": 1, "S_N": 0}, levels, 1.2)) == wrong


@pytest.fixture(scope="module")
def typ():
    return project_setting(corners.load()["typ"], Kit())


def test_a_cell_without_a_select_pair_fails(typ):
    # the schematic stands in for the extraction
    with pytest.raises(StudyError, match="npx_xor2: no restored net drives a pass gate"):
        latch.Latch("npx_xor2", typ, ROOT / "cells" / "npx_xor2.spice", Kit())


def test_a_missing_netlist_fails(typ, tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        latch.Latch("npx_fa_ll", typ, tmp_path / "npx_fa_ll.spice", Kit())


def test_the_carry_mux_on_a_holds_and_the_buffered_copy_does_not(typ, tmp_path):
    # the first npx_fa_ll put A straight on the carry mux (design review DR35)
    first = CASES / "fa_unbuffered.spice"
    result = latch.Latch("npx_fa_ll", typ, first, Kit(), schematic=first).run(tmp_path / "first")
    assert [entry["state"] for entry in result["states"] if entry["held"]] == [
        "A=0 B=0 CI=1", "A=0 B=1 CI=1", "A=1 B=0 CI=0", "A=1 B=1 CI=0"]
    assert latch.lines(result)[0] == "latch_held = 4"
    drawn = ROOT / "cells" / "npx_fa_ll.spice"
    result = latch.Latch("npx_fa_ll", typ, drawn, Kit()).run(tmp_path / "drawn")
    assert len(result["states"]) == 8 and not any(entry["held"] for entry in result["states"])


def test_signoff_mode_takes_one_cell(capsys):
    assert main(["latch", "npx_fa_ll", "npx_cmp42", "--signoff"]) == 2
    assert "--signoff takes one cell" in capsys.readouterr().err
