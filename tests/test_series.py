import re

import pytest

from flupa import ROOT, series
from flupa.cli import main
from flupa.netlist import NetlistError

CASES = ROOT / "tests" / "cases"
CELLS = {"npx_and2": 2, "npx_or2": 2, "npx_xor2": 2, "npx_fa_ll": 8, "npx_cmp42": 16}
# outputs of the buffers, whose inverters are fed straight from the cell's inputs
BUFFERED = {"AB", "AB_N", "X1B", "X1B_N", "X4B", "X4B_N"}


def counts(case):
    result = series.check(CASES / case)
    return {stage.output: stage.count for stage in result.stages}


def run(capsys, *names):
    code = main(["series", *names])
    output = capsys.readouterr()
    return code, output.out, output.err.strip()


# the limit

def test_three_in_series_fails(capsys):
    assert counts("series_three.spice") == {"Y": 3}
    code, out, error = run(capsys, str(CASES / "series_three.spice"))
    assert code == 1
    assert "series_y = 3\nseries = 3\n" in out
    assert error == ("flupa: series_three: 3 pass devices in series before the inverter driving Y, more than 2 "
                     "(path A, XMQ3, N, XMQ2, M, XMQ1, Q)")


def test_two_in_series_passes(capsys):
    assert counts("series_two.spice") == {"Y": 2}
    code, out, error = run(capsys, str(CASES / "series_two.spice"))
    assert (code, error) == (0, "")
    assert out.splitlines() == [
        "# series_two (tests/cases/series_two.spice)",
        "series_y = 2",
        "series = 2",
        "# series from the inverter driving Y (input Q), path A, XMQ2, M, XMQ1, Q",
    ]


def test_one_file_over_the_limit_fails_the_run(capsys):
    code, out, error = run(capsys, "xor2", str(CASES / "series_three.spice"))
    assert code == 1
    assert "# npx_xor2 (cells/npx_xor2.spice)" in out and "series = 3" in out
    assert error.count("\n") == 0 and "series_three" in error


# worst and far ends

@pytest.mark.parametrize("case", ["series_unequal.spice", "series_unequal_reversed.spice"])
def test_the_worse_of_two_inverters_in_either_order(case):
    result = series.check(CASES / case)
    assert {stage.output: stage.count for stage in result.stages} == {"Y": 2, "Y_N": 1}
    assert result.greatest.output == "Y" and result.greatest.count == 2
    assert len(result.greatest.path) == 5


def test_a_supply_as_the_far_end_counts():
    stage, = series.check(CASES / "series_supply.spice").stages
    assert stage.count == 2
    assert stage.path == ("VDD", "XMQ3", "M", "XMQ2", "Q")


def test_a_device_written_as_two_parallel_instances_counts_as_one():
    assert counts("series_folded.spice") == {"Y": 2}


def test_two_levels_in_series_count_two_and_never_cross_to_the_complement():
    result = series.check(CASES / "series_sum.spice")
    assert {stage.output: stage.count for stage in result.stages} == {"S_N": 2, "S": 2}
    assert result.greatest.path == ("A", "XML11", "M", "XML21", "QS")


@pytest.mark.parametrize(("case", "expected"), [
    # the chain back to Q through A and A_N, or on to VSS through B and B_N, holds both rails of a pair
    ("series_loop.spice", {"Y": 2}),
    ("series_parallel.spice", {"Y": 1}),
])
def test_chains_through_both_rails_of_a_pair_are_not_counted(case, expected):
    assert counts(case) == expected


def test_inverters_on_ports_and_restored_nets_count_none():
    assert counts("series_buffer.spice") == {"Z": 0, "Z_N": 0, "Y": 0, "Y_N": 0}


# structures that cannot be counted

@pytest.mark.parametrize(("case", "message"), [
    ("series_ring.spice", "series_ring: pass devices form a loop through Q (XMQ3) before the inverter driving Y"),
    ("series_blocked.spice", "series_blocked: no conducting chain of pass devices reaches the inverter driving Y"),
    ("series_floating.spice", "series_floating: pass node M before the inverter driving Y reaches no port, supply or restored net"),
    ("series_keeper.spice", "series_keeper: pMOS XMK1 not part of a restoring inverter"),
    ("series_unrestored.spice", "series_unrestored: no restoring inverter"),
])
def test_structure_that_cannot_be_counted(case, message, capsys):
    with pytest.raises(NetlistError, match=re.escape(message)):
        series.check(CASES / case)
    code, out, error = run(capsys, str(CASES / case))
    assert (code, out) == (2, "")
    assert error.startswith(f"flupa: {message}") and "\n" not in error


@pytest.mark.parametrize(("case", "message"), [
    ("series_garbled.spice", "series_garbled.spice: unreadable line: XMQ2 M B VSS"),
    ("no_ends.spice", "no_ends.spice: no complete .subckt"),
])
def test_garbled_schematic(case, message, capsys):
    code, out, error = run(capsys, str(CASES / "series_two.spice"), str(CASES / case))
    assert (code, out) == (2, "")
    assert message in error and "\n" not in error


@pytest.mark.parametrize(("name", "file"), [("nand9", "cells/npx_nand9.spice"), (str(CASES / "none.spice"), "none.spice")])
def test_missing_schematic(name, file, capsys):
    code, out, error = run(capsys, name)
    assert (code, out) == (2, "")
    assert error.startswith("flupa: no schematic") and error.endswith(file) and "\n" not in error


def test_short_and_full_names_find_the_same_schematic():
    assert series.locate("xor2") == series.locate("npx_xor2") == ROOT / "cells" / "npx_xor2.spice"


# the library

def test_every_schematic_is_counted():
    assert {path.stem for path in series.schematics()} == set(CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_inverter_of_the_library_sees_one_pass_device_or_none(name):
    result = series.check(series.locate(name))
    assert len(result.stages) == CELLS[name]
    assert {stage.output: stage.count for stage in result.stages} == {
        stage.output: 0 if stage.output in BUFFERED else 1 for stage in result.stages}
    assert result.greatest.count == 1


def test_library_run(capsys):
    code, out, error = run(capsys)
    assert (code, error) == (0, "")
    assert [line for line in out.splitlines() if line.startswith("series =")] == ["series = 1"] * len(CELLS)


def test_table_in_the_documentation():
    text = (ROOT / "doc" / "cells.rst").read_text()
    section = text.split("Series pass devices\n-------------------\n")[1].split("\n---")[0]
    rows = re.findall(r"\* - (npx_\w+)\n +- (\d+)\n +- (\d+)\n", section)
    expected = {}
    for path in series.schematics():
        result = series.check(path)
        expected[result.cell] = (len(result.stages), result.greatest.count)
    assert {cell: (int(inverters), int(count)) for cell, inverters, count in rows} == expected
