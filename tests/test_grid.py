import os

import pytest

from flupa import ROOT
from flupa.char import corners
from flupa.char.bench import Event
from flupa.cli import main
from flupa.study import StudyError, grid

TYP = ROOT / "lib" / "npcpl_typ_1p20V_25C.lib"
AND2 = ("A", "A_N", "B", "B_N")
EXTRACTED = ROOT / os.environ.get("FLUPA_BUILD", "build") / "extracted" / "npx_and2.spice"


def edge(delay_ps, transition_ps, name="A"):
    return grid.Measured(Event(name, True, (("B", 1),)), delay_ps * 1e-12, transition_ps * 1e-12)


def test_limit_is_five_percent_or_two_picoseconds():
    assert grid.allowed(100e-12) == pytest.approx(5e-12)
    assert grid.allowed(30e-12) == pytest.approx(2e-12)
    assert grid.allowed(40e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("table, passes", [(94.9, False), (95.1, True), (104.9, True), (105.1, False)])
def test_delay_just_inside_and_just_past_the_limit(table, passes):
    entry = grid.judge(table * 1e-12, 50e-12, [edge(100, 50), edge(90, 50)])
    assert (entry["delay_score"] <= 1) == passes


@pytest.mark.parametrize("table, passes", [(17.9, False), (18.1, True)])
def test_short_delay_is_held_to_two_picoseconds(table, passes):
    entry = grid.judge(table * 1e-12, 10e-12, [edge(20, 10)])
    assert (entry["delay_score"] <= 1) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_unequal_edges_in_either_order(order):
    candidates = [edge(100, 80, "A"), edge(97, 60, "B")][::order]
    worst, tied = grid.slowest(candidates)
    assert worst == pytest.approx(100e-12)
    assert [candidate.event.pair for candidate in tied] == ["A"]

    # the table holds the faster edge's transition, so it misses though its delay passes
    entry = grid.judge(97e-12, 60e-12, candidates)
    assert entry["delay_score"] <= 1
    assert entry["transition_score"] > 1
    assert entry["event"].startswith("A rises")


@pytest.mark.parametrize("gap, tied", [(0.9, 2), (1.1, 1)])
def test_edges_tie_within_one_picosecond(gap, tied):
    candidates = [edge(100, 80, "A"), edge(100 - gap, 60, "B")]
    worst, found = grid.slowest(candidates)
    assert len(found) == tied
    # a tied edge's transition stands for the entry
    entry = grid.judge(100e-12, 60e-12, candidates)
    assert (entry["transition_score"] <= 1) == (tied == 2)


def test_no_edge_fails():
    with pytest.raises(StudyError, match="no edge"):
        grid.slowest([])


def test_tables_of_the_committed_liberty():
    tables = grid.read_tables(TYP, "npx_and2", AND2, ["Y", "Y_N"])
    # each output is timed from one rail of each pair
    assert len(tables) == 2 * 2 * 4
    table = tables["B", "Y", "rise", "delay"]
    assert table.values[2][2] > 0
    assert table.axes[0] == [0.02, 0.05, 0.12, 0.3, 0.6]


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty file"):
        grid.read_tables(tmp_path / "none.lib", "npx_and2", AND2, ["Y", "Y_N"])


def garbled(tmp_path, old, new, count=1):
    text = TYP.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message, count", [
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;", "variables", 1),
    ('index_1 ("0.02, 0.05, 0.12, 0.3, 0.6");', 'index_1 ("0.02, 0.05, 0.12, 0.3, 0.7");', "not the grid", -1),
    ("cell_rise (delay_5x5)", "cell_rise (delay_4x4)", "no template", 1),
    ('"0.0518645, 0.0621684', '"0.05x8645, 0.0621684', "not a number", 1),
    ('"0.0518645, 0.0621684, ', '"0.0518645, ', "rows of unequal length", 1),
])
def test_a_garbled_liberty_fails(tmp_path, old, new, message, count):
    with pytest.raises(StudyError, match=message):
        grid.read_tables(garbled(tmp_path, old, new, count), "npx_and2", AND2, ["Y", "Y_N"])


def test_a_missing_table_fails(tmp_path):
    path = garbled(tmp_path, "cell_rise (delay_5x5)", "cell_rize (delay_5x5)")
    with pytest.raises(StudyError, match="cell_rise: 0 tables"):
        grid.read_tables(path, "npx_and2", AND2, ["Y", "Y_N"])


def test_lines_count_the_misses_and_name_them():
    entry = grid.judge(97e-12, 60e-12, [edge(100, 80, "A"), edge(97, 60, "B")])
    entry.update({"related": "A", "output": "Y", "edge": "rise", "point": [4, 0], "table_delay": 97e-12,
                  "table_transition": 60e-12})
    passing = dict(entry, transition_score=0.5, transition_error=0.0)
    result = {"cell": "npx_and2", "corner": "typ", "points": [[4, 0]], "edges": 2, "entries": [passing, entry],
              "runs": {"transients": 2}}
    lines = grid.lines(result)
    assert lines[0] == "grid_misses = 1"
    # 20 ps off an 80 ps transition whose limit is 4 ps
    assert lines[2] == "grid_transition_score = 5.000"
    assert any("A to Y rise at 600 ps and 1 fF" in line for line in lines)


def test_lines_refuse_a_result_without_entries():
    with pytest.raises(StudyError, match="no entry"):
        grid.lines({"cell": "npx_and2", "corner": "typ", "points": [], "edges": 0, "entries": [], "runs": {"transients": 0}})


def test_an_unmeasured_edge_fails():
    check = grid.Grid("npx_and2", corners.load()["typ"], ROOT / "cells" / "npx_and2.spice", TYP, points=((2, 2),))
    measured = {(2, 2): {0: {"Y": (100e-12, 50e-12)}}}
    with pytest.raises(StudyError, match="edges not measured"):
        check.compare(measured)


def test_middle_point_against_the_characterised_liberty(tmp_path):
    # a second route to the tables: the check's own runs at the middle point against what the characteriser
    # wrote; make test extracts first, so a missing netlist fails here
    check = grid.Grid("npx_and2", corners.load()["typ"], EXTRACTED, TYP, points=((2, 2),))
    measured, _, runs = check.measure(tmp_path / "grid")
    assert runs == len(check.every)
    entries = check.compare(measured)
    assert len(entries) == 2 * 2 * 2
    assert grid.misses({"entries": entries}) == []
    for entry in entries:
        assert entry["table_delay"] == pytest.approx(entry["delay"], rel=0.01)

    # the same tables with one entry raised by a tenth
    value = check.tables["B", "Y", "rise", "delay"].values[2][2]
    text = TYP.read_text()
    old = f"{value:g}"
    assert text.count(old) == 1
    raised = tmp_path / "raised.lib"
    raised.write_text(text.replace(old, f"{value * 1.1:g}"))
    check = grid.Grid("npx_and2", corners.load()["typ"], EXTRACTED, raised, points=((2, 2),))
    entries = check.compare(measured)
    assert [(entry["related"], entry["output"], entry["edge"]) for entry in grid.misses({"entries": entries})] == [("B", "Y", "rise")]


def test_command_fails_without_its_inputs(tmp_path, capsys):
    assert main(["grid", "npx_and2", "--corner", "typ", "--build", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
