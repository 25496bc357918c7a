import dataclasses
import json
import os
import re
import stat

import pytest

from flupa import ROOT
from flupa.char import CharError, liberty
from flupa.char.cell import digest
from flupa.char.corners import Corner
from flupa.char.run import assemble
from flupa.library import CELLS

CASES = ROOT / "tests" / "cases"
TYPICAL = "lib/npcpl_typ_1p20V_25C.lib"
CORNER = Corner("typ", "tt", 1.2, 25.0, "typ", "typ", "lib/npcpl_case_1p20V_25C.lib")

SLEWS = {3: [0.02, 0.12, 0.6], 5: [0.02, 0.05, 0.12, 0.3, 0.6]}
LOADS = {3: [0.001, 0.004, 0.016], 5: [0.001, 0.002, 0.004, 0.008, 0.016]}
WIDE = [0.001, 0.006, 0.040]


def record(cell, slews, loads):
    def table(base):
        return [[round(base + 0.01 * row + 0.001 * column, 6) for column in range(len(loads))] for row in range(len(slews))]

    def arc(related, sense, offset):
        return {
            "related": related,
            "sense": sense,
            "cell_rise": table(0.1 + offset),
            "rise_transition": table(0.05),
            "cell_fall": table(0.2 + offset),
            "fall_transition": table(0.06),
            "power": [{"when": None, "rise_power": table(1.5), "fall_power": table(1.7)}],
        }

    return {
        "cell": cell,
        "corner": "typ",
        "process": "tt",
        "vdd": 1.2,
        "temp": 25.0,
        "res": "typ",
        "cap": "typ",
        "area": 20.16,
        "slews": slews,
        "loads": loads,
        "inputs": {"A": {"capacitance": 0.0067}, "A_N": {"capacitance": 0.0063}},
        "outputs": {
            "Y": {"function": "!A_N", "arcs": [arc("A_N", "negative_unate", 0.0)]},
            "Y_N": {"function": "!A", "arcs": [arc("A", "negative_unate", 0.3)]},
        },
        "leakage": [{"when": "!A & A_N", "value": 2011.76}, {"when": "A & !A_N", "value": 2477.38}],
    }


# written and read back

@pytest.mark.parametrize(("rows", "columns", "y", "y_n"), [
    (3, 3, (0.111, 0.211), (0.411, 0.511)),
    (5, 5, (0.122, 0.222), (0.422, 0.522)),
    (3, 5, (0.112, 0.212), (0.412, 0.512)),
])
def test_written_liberty_reads_back(rows, columns, y, y_n):
    text = liberty.write(CORNER, [record("npx_buf", SLEWS[rows], LOADS[columns])], "flupa tests")
    library = liberty.parse(text, "written")
    assert library.names == ["npcpl_case_1p20V_25C"]
    assert [cell.names for cell in library.find("cell")] == [["npx_buf"]]

    pins = {pin.names[0]: pin for pin in library.find("cell")[0].find("pin")}
    timing = pins["Y"].find("timing")[0]
    assert pins["Y"].attributes["function"] == "!A_N"
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert timing.find("cell_rise")[0].attributes["index_2"] == [[", ".join(f"{load:g}" for load in LOADS[columns])]]

    assert liberty.arc_delays(library) == {"npx_buf": [("A_N", "Y", *y), ("A", "Y_N", *y_n)]}


def powered(slews):
    found = record("npx_buf", slews, LOADS[5])
    found["inputs"]["A"]["power"] = {"when": "!B & B_N", "rise": [0.001 * (index + 1) for index in range(len(slews))],
                                     "fall": [-0.001] * len(slews)}
    return found


def test_input_power_is_written_with_its_side_states():
    text = liberty.write(CORNER, [powered(SLEWS[5])], "flupa tests")
    library = liberty.parse(text, "written")
    pins = {pin.names[0]: pin for pin in library.find("cell")[0].find("pin")}
    assert pins["A_N"].find("internal_power") == []
    power = pins["A"].find("internal_power")
    assert len(power) == 1 and power[0].attributes["when"] == "!B & B_N"
    assert power[0].find("rise_power")[0].names == ["input_energy_5"]
    assert power[0].find("rise_power")[0].attributes["values"] == [["0.001, 0.002, 0.003, 0.004, 0.005"]]
    assert power[0].find("fall_power")[0].attributes["index_1"] == [["0.02, 0.05, 0.12, 0.3, 0.6"]]
    assert "index_2" not in power[0].find("fall_power")[0].attributes


def test_middle_of_an_input_power_row():
    text = liberty.write(CORNER, [powered(SLEWS[5])], "flupa tests")
    pins = {pin.names[0]: pin for pin in liberty.parse(text, "written").find("cell")[0].find("pin")}
    rise = pins["A"].find("internal_power")[0].find("rise_power")[0]
    assert liberty.row_middle(rise, "A") == pytest.approx(0.003)
    rise.attributes["values"] = [["0.001, 0.002", "0.003, 0.004"]]
    with pytest.raises(CharError, match="A: not one row of values"):
        liberty.row_middle(rise, "A")
    rise.attributes["values"] = [["0.001, n/a, 0.003"]]
    with pytest.raises(CharError, match="A: values that are not numbers"):
        liberty.row_middle(rise, "A")


@pytest.mark.parametrize(("garble", "message"), [
    (lambda power: power.pop("when"), "npx_buf A: internal power without its side states"),
    (lambda power: power["rise"].pop(), "npx_buf A: rise power is not 5 numbers, one for each slew"),
    (lambda power: power["fall"].__setitem__(0, "n/a"), "npx_buf A: fall power is not 5 numbers, one for each slew"),
    (lambda power: power.pop("fall"), "npx_buf A: fall power is not 5 numbers, one for each slew"),
])
def test_garbled_input_power_is_refused(garble, message):
    found = powered(SLEWS[5])
    garble(found["inputs"]["A"]["power"])
    with pytest.raises(CharError, match=re.escape(message)):
        liberty.write(CORNER, [found], "flupa tests")


def grouped(slews):
    found = record("npx_buf", slews, LOADS[5])
    (group,) = found["outputs"]["Y"]["arcs"][0]["power"]
    other = {"when": "!B & B_N", "rise_power": [[value * 2 for value in row] for row in group["rise_power"]],
             "fall_power": group["fall_power"]}
    found["outputs"]["Y"]["arcs"][0]["power"] = [dict(group, when="B & !B_N"), other]
    return found


def test_output_power_is_written_a_group_to_each_when():
    text = liberty.write(CORNER, [grouped(SLEWS[3])], "flupa tests")
    pins = {pin.names[0]: pin for pin in liberty.parse(text, "written").find("cell")[0].find("pin")}
    groups = pins["Y"].find("internal_power")
    assert [group.attributes["related_pin"] for group in groups] == ["A_N", "A_N"]
    assert [group.attributes["when"] for group in groups] == ["B & !B_N", "!B & B_N"]
    assert groups[1].find("rise_power")[0].attributes["values"] == [["3, 3.002, 3.004, 3.006, 3.008",
                                                                      "3.02, 3.022, 3.024, 3.026, 3.028",
                                                                      "3.04, 3.042, 3.044, 3.046, 3.048"]]
    # an arc of one group books every toggle, with no when
    (single,) = pins["Y_N"].find("internal_power")
    assert "when" not in single.attributes


@pytest.mark.parametrize(("garble", "message"), [
    (lambda groups: groups.clear(), "npx_buf Y from A_N: no internal power groups"),
    (lambda groups: groups.__setitem__(1, "n/a"), "npx_buf Y from A_N: an internal power group that is no table of figures"),
    (lambda groups: groups[0].pop("when"), "npx_buf Y from A_N: 2 internal power groups, where each of several needs a when"),
    (lambda groups: groups.pop(), "npx_buf Y from A_N: 1 internal power groups, where each of several needs a when and one alone has none"),
    (lambda groups: groups[1]["rise_power"].pop(), "npx_buf Y from A_N: rise_power is not 3 rows of 5 numbers"),
    (lambda groups: groups[1]["fall_power"][0].__setitem__(0, "n/a"), "npx_buf Y from A_N: fall_power is not 3 rows of 5 numbers"),
])
def test_garbled_output_power_is_refused(garble, message):
    found = grouped(SLEWS[3])
    garble(found["outputs"]["Y"]["arcs"][0]["power"])
    with pytest.raises(CharError, match=re.escape(message)):
        liberty.write(CORNER, [found], "flupa tests")


def test_write_refuses_another_grid():
    first = record("npx_buf", SLEWS[5], LOADS[5])
    second = record("npx_inv", SLEWS[5], LOADS[3])
    with pytest.raises(CharError, match="npx_inv was characterised on another grid"):
        liberty.write(CORNER, [first, second], "flupa tests")


def test_write_refuses_no_record():
    with pytest.raises(CharError, match="no cell characterised at typ"):
        liberty.write(CORNER, [], "flupa tests")


# garbled text

def one_arc():
    return (CASES / "one_arc.lib").read_text()


def test_case_reads():
    assert liberty.arc_delays(liberty.parse(one_arc())) == {"npx_buf": [("A_N", "Y", 0.178, 0.203)]}


def unclosed(text):
    return text.replace('"0.335, 0.387, 0.532" \\\n          );\n        }', '"0.335, 0.387, 0.532" \\\n          );', 1)


GARBLED = {
    "unclosed group": (unclosed, "expected '}' but found 'the end'"),
    "row with a word": (lambda text: text.replace('"0.095, 0.128', '"0.095, n/a', 1), "cell_rise: values that are not numbers"),
    "short row": (lambda text: text.replace('"0.112, 0.163, 0.314"', '"0.112, 0.163"', 1), "cell_fall: rows of unequal length"),
    "no related_pin": (lambda text: text.replace('related_pin : "A_N";', "", 1), "a timing group without related_pin"),
    "text after the library": (lambda text: text + "cell (npx_inv) {\n}\n", "text after the library group"),
    "empty": (lambda text: "", "empty Liberty"),
    "only a comment": (lambda text: "/* npcpl_case_1p20V_25C */\n", "empty Liberty"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_liberty(case):
    garble, message = GARBLED[case]
    text = garble(one_arc())
    assert text != one_arc()
    with pytest.raises(CharError, match=re.escape(message)):
        liberty.arc_delays(liberty.parse(text, "one_arc.lib"))


def test_every_cut_off_text_fails_in_one_line():
    text = one_arc()
    for cut in range(len(text)):
        try:
            liberty.parse(text[:cut], "one_arc.lib")
        except CharError as error:
            assert str(error).startswith("one_arc.lib: ") and "\n" not in str(error), cut
        else:
            assert text[cut:].strip() == "", cut


def test_a_top_level_attribute_is_no_library():
    for text in ("library (npcpl_case_1p20V_25C);", "library : npcpl_case_1p20V_25C;"):
        with pytest.raises(CharError, match="one_arc.lib: no library group"):
            liberty.parse(text, "one_arc.lib")


def marks(text):
    """Positions of every mark outside the quoted strings."""
    return [match.start() for match in re.finditer(r'"[^"]*"|([{}();:,])', text) if match.group(1)]


def test_every_dropped_mark_fails():
    text = one_arc()
    found = marks(text)
    assert sum(text[position] in ":;(" for position in found) > 40
    for position in found:
        with pytest.raises(CharError, match="^one_arc.lib: "):
            liberty.parse(text[:position] + text[position + 1:], "one_arc.lib")


@pytest.mark.parametrize("kind", ["cell", "pin"])
def test_group_without_a_name(kind):
    text = one_arc().replace(f"{kind} (npx_buf)" if kind == "cell" else "pin (Y)", f"{kind} ()", 1)
    assert text != one_arc()
    with pytest.raises(CharError, match=f"one_arc.lib: a {kind} group without a name"):
        liberty.arc_delays(liberty.parse(text, "one_arc.lib"))


def test_complex_attribute_without_its_parenthesis():
    text = one_arc().replace('index_1 ("0.02, 0.12, 0.6");\n          index_2', 'index_1 ("0.02, 0.12, 0.6";\n          index_2', 1)
    assert text != one_arc()
    with pytest.raises(CharError):
        liberty.parse(text)


# committed views

@pytest.fixture(scope="module")
def typical():
    return liberty.parse((ROOT / TYPICAL).read_text(), TYPICAL)


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_committed_liberty_reads(path):
    library = liberty.parse(path.read_text(), path.name)
    assert library.names == [path.stem]
    assert sorted(cell.names[0] for cell in library.find("cell")) == sorted(CELLS)


def test_every_cell_has_a_model():
    assert sorted(path.stem for path in (ROOT / "verilog").glob("*.v")) == sorted(CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_specify_delays_are_the_liberty_middles(typical, name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    lines = re.findall(r"^ *\((\w+) => (\w+)\) = \((\d+\.\d{3}), (\d+\.\d{3})\);$", text, re.M)
    assert len(lines) == text.count("=>")

    arcs = liberty.arc_delays(typical)[name]
    expected = [(related, output, f"{rise:.3f}", f"{fall:.3f}") for related, output, rise, fall in arcs]
    assert len({arc[:2] for arc in expected}) == len(expected)
    assert sorted(lines) == sorted(expected)


# a corner's file from stored results

def stored(build, cell, netlist_text):
    netlist = build / "extracted" / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    result = dict(record(cell, SLEWS[3], WIDE), netlist=digest(netlist))
    folder = build / "char" / cell / "typ"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result))
    return folder / "result.json"


def test_assemble_writes_only_a_complete_current_library(tmp_path):
    for cell in CELLS:
        stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    path, missing = assemble(CORNER, tmp_path)
    assert missing == [] and path == tmp_path / "lib" / "npcpl_case_1p20V_25C.lib"
    assert [cell.names[0] for cell in liberty.parse(path.read_text()).find("cell")] == list(CELLS)

    # a netlist extracted again after its result was stored makes that result stale
    (tmp_path / "extracted" / "npx_or2.spice").write_text(".subckt npx_or2 A A_N Y Y_N VDD VSS\n* new\n.ends\n")
    path.unlink()
    assert assemble(CORNER, tmp_path) == (None, ["npx_or2"])
    assert not path.exists()


def test_assemble_refuses_a_garbled_result(tmp_path):
    for cell in CELLS:
        result = stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    result.write_text('{"cell": ')
    with pytest.raises(CharError, match="garbled result"):
        assemble(CORNER, tmp_path)


@pytest.mark.parametrize("change", [{"process": "ss"}, {"vdd": 0.9}, {"temp": 150.0}, {"vdd": 1.08, "temp": 125.0},
                                    {"res": "wcs"}, {"cap": "wcs"}])
def test_assemble_takes_no_result_simulated_at_other_conditions(tmp_path, change):
    for cell in CELLS:
        stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    assert assemble(CORNER, tmp_path)[1] == []
    (tmp_path / "lib" / "npcpl_case_1p20V_25C.lib").unlink()

    assert assemble(dataclasses.replace(CORNER, **change), tmp_path) == (None, list(CELLS))
    assert not (tmp_path / "lib" / "npcpl_case_1p20V_25C.lib").exists()


def test_assemble_takes_no_result_without_its_conditions(tmp_path):
    for cell in CELLS:
        path = stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    result = json.loads(path.read_text())
    del result["temp"]
    path.write_text(json.dumps(result))
    assert assemble(CORNER, tmp_path) == (None, [list(CELLS)[-1]])


# the load range against the library's own pins

def with_pins(first, second, loads=WIDE):
    result = record("npx_buf", SLEWS[3], loads)
    result["inputs"] = {"A": {"capacitance": first}, "A_N": {"capacitance": second}}
    return liberty.parse(liberty.write(CORNER, [result], "flupa tests"), "case.lib")


@pytest.mark.parametrize("pins", [(0.01499, 0.002), (0.002, 0.01499)])
def test_load_range_just_inside(pins):
    # two of 14.99 fF and 10 fF of channel take 39.98 fF, under the 40 fF top
    liberty.load_range(with_pins(*pins), "case.lib")


@pytest.mark.parametrize("pins", [(0.01501, 0.002), (0.002, 0.01501)])
def test_load_range_just_past(pins):
    pin = "A" if pins[0] > pins[1] else "A_N"
    with pytest.raises(CharError, match=re.escape(f"two of npx_buf {pin} (15.01 fF) and 10 fF of channel need 40.02 fF, "
                                                  "but npx_buf Y max_capacitance 40 fF")):
        liberty.load_range(with_pins(*pins), "case.lib")


def test_load_range_needs_every_table_to_reach_the_limit():
    text = liberty.write(CORNER, [record("npx_buf", SLEWS[3], WIDE)], "flupa tests")
    text = text.replace('index_2 ("0.001, 0.006, 0.04");', 'index_2 ("0.001, 0.006, 0.03");', 3)
    with pytest.raises(CharError, match="npx_buf Y cell_rise table stops at 30 fF"):
        liberty.load_range(liberty.parse(text), "case.lib")


@pytest.mark.parametrize(("old", "new", "message"), [
    ("max_capacitance : 0.04;", "", "npx_buf Y max_capacitance is None"),
    ("capacitance : 0.0067;", "capacitance : n/a;", "npx_buf A capacitance is 'n/a'"),
])
def test_load_range_with_a_value_missing_or_garbled(old, new, message):
    text = liberty.write(CORNER, [record("npx_buf", SLEWS[3], WIDE)], "flupa tests")
    assert old in text
    with pytest.raises(CharError, match=re.escape(message)):
        liberty.load_range(liberty.parse(text.replace(old, new, 1)), "case.lib")


def test_load_range_needs_an_input_pin():
    result = record("npx_buf", SLEWS[3], WIDE)
    result["inputs"] = {}
    with pytest.raises(CharError, match="no input pin with a capacitance"):
        liberty.load_range(liberty.parse(liberty.write(CORNER, [result], "flupa tests")), "case.lib")


def test_assemble_refuses_a_load_range_below_the_rule(tmp_path):
    for cell in CELLS:
        path = stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    result = json.loads(path.read_text())
    result["inputs"]["A"]["capacitance"] = 0.016
    path.write_text(json.dumps(result))
    with pytest.raises(CharError, match="need 42.00 fF"):
        assemble(CORNER, tmp_path)
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_committed_liberty_covers_its_own_pins(path):
    liberty.load_range(liberty.parse(path.read_text(), path.name), path.name)


@pytest.mark.parametrize(("umask", "mode"), [(0o022, 0o644), (0o077, 0o600)], ids=["022", "077"])
def test_assembled_liberty_takes_the_umask(tmp_path, umask, mode):
    for cell in CELLS:
        stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    old = os.umask(umask)
    try:
        path, _ = assemble(CORNER, tmp_path)
    finally:
        os.umask(old)
    assert stat.S_IMODE(path.stat().st_mode) == mode
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]


def test_assembled_liberty_in_the_way(tmp_path):
    for cell in CELLS:
        stored(tmp_path, cell, f".subckt {cell} A A_N Y Y_N VDD VSS\n.ends\n")
    (tmp_path / "lib" / "npcpl_case_1p20V_25C.lib").mkdir(parents=True)
    with pytest.raises(CharError, match=f"cannot write to {tmp_path / 'lib'}: Is a directory"):
        assemble(CORNER, tmp_path)
    assert [item.name for item in (tmp_path / "lib").iterdir()] == ["npcpl_case_1p20V_25C.lib"]
