import os
import re
import tomllib

import pytest

from flupa import ROOT, netlist
from flupa.char import corners
from flupa.char.cell import Characteriser, events
from flupa.cli import main
from flupa.library import CELLS, lookup
from flupa.study import StudyError, power
from flupa.study.margins import Setting, project_setting

CASES = ROOT / "tests" / "cases"
CASE = CASES / "power_and2.lib"
AND2 = lookup("npx_and2")
VDD = 1.2


def analysis(path=CASE):
    return power.read_analysis(path, "npx_and2", AND2.inputs, list(AND2.outputs))


def table(output, related, edge):
    (condition, tables), = analysis().output_tables[output][related]
    assert condition is None
    return tables[edge]


def state(**values):
    found = {}
    for pin, value in values.items():
        found[pin], found[f"{pin}_N"] = value, 1 - value
    return found


def test_table_lookup_against_a_hand_interpolation():
    rise = table("Y", "A", "rise")

    # 0.07 ns lies halfway from 0.02 to 0.12, and 20 fF a third of the way from 12 to 36 fF
    near = 0.031 + (0.033 - 0.031) / 3
    far = 0.029 + (0.031 - 0.029) / 3
    inside = near + (far - near) / 2
    found = rise.lookup({"input_transition_time": 0.07, "total_output_net_capacitance": 0.020})
    assert found == pytest.approx(inside, rel=1e-12)

    # 0.8 ns and 2 fF lie beyond the grid, so the last and first segments go on in a straight line
    across = (0.002 - 0.004) / (0.012 - 0.004)
    down = (0.8 - 0.12) / (0.6 - 0.12)
    near = 0.028 + across * (0.029 - 0.028)
    far = 0.024 + across * (0.025 - 0.024)
    outside = near + down * (far - near)
    found = rise.lookup({"input_transition_time": 0.8, "total_output_net_capacitance": 0.002})
    assert found == pytest.approx(outside, rel=1e-12)
    assert found < 0.024


def test_input_table_of_one_variable():
    tables = analysis().input_tables["A"]
    assert len(tables) == 1
    condition, by_edge = tables[0]
    assert by_edge["rise"].variables == ("input_transition_time",)
    assert by_edge["rise"].lookup({"input_transition_time": 0.07}) == pytest.approx(0.011, rel=1e-12)
    assert condition.text == "!B & B_N"


def test_input_internal_power_is_booked_only_where_its_when_holds():
    found = analysis()
    low, high = state(A=0, B=0), state(A=0, B=1)
    assert found.input_energy("A", "rise", 0.12, low) == pytest.approx(0.012, rel=1e-12)
    assert found.input_energy("A_N", "fall", 0.12, low) == pytest.approx(0.012, rel=1e-12)
    assert found.input_energy("A", "rise", 0.12, high) == 0.0
    assert found.input_energy("A_N", "fall", 0.12, high) == 0.0
    # a pin without its own internal_power books none in any state
    assert found.input_energy("B", "rise", 0.12, low) == 0.0

    # the same A edge in both side states: only the one with B low carries the pins' own energy
    rails = {"A": {"direction": "rise", "slew": 0.12e-9}, "A_N": {"direction": "fall", "slew": 0.12e-9}}
    edges = [power.Edge("A", low, state(A=1, B=0)), power.Edge("A", high, state(A=1, B=1))]
    records = [{"pair": "A", "rails": rails, "outputs": {}}, {"pair": "A", "rails": rails, "outputs": {"Y": "rise", "Y_N": "fall"}}]
    _, shares = found.book(edges, records, 2e-9, VDD)
    assert shares[0]["input"] == pytest.approx(0.024, rel=1e-12)
    assert shares[1]["input"] == 0.0


def test_a_sequence_books_every_part():
    found = analysis()
    before, after = state(A=0, B=1), state(A=1, B=1)
    rails = {"A": {"direction": "rise", "slew": 0.12e-9}, "A_N": {"direction": "fall", "slew": 0.02e-9}}
    record = {"pair": "A", "rails": rails, "outputs": {"Y": "rise", "Y_N": "fall"}}
    parts, _ = found.book([power.Edge("A", before, after)], [record], 2e-9, VDD)

    # Y takes the mean of its A and A_N tables, each at its own rail's slew; Y_N has an A table only
    assert parts["internal"] == pytest.approx((0.029 + 0.031) / 2 + 0.021, rel=1e-12)
    assert parts["input"] == 0.0
    assert parts["switching"] == pytest.approx((0.02 + 0.022 + 2 * 0.012) * VDD ** 2 / 2, rel=1e-12)
    assert parts["leakage"] == pytest.approx(6100 * 2e-9, rel=1e-12)


def test_when_reads_the_conditions_of_the_library():
    pins = {"A", "A_N", "B", "B_N"}
    cases = [("A | B & !A_N", {"A": 0, "B": 1, "A_N": 1, "B_N": 0}, 0), ("A | B & !A_N", {"A": 1, "B": 0, "A_N": 1, "B_N": 1}, 1),
             ("!(A | B)", {"A": 0, "B": 0, "A_N": 1, "B_N": 1}, 1),
             ("(!B & B_N) | (B & !B_N)", {"A": 0, "B": 1, "A_N": 1, "B_N": 0}, 1)]
    for text, values, expected in cases:
        assert power.When(text, pins, "case").value(values) == expected, text
    # Liberty's other spellings are not written by the characteriser, so they are refused rather than guessed
    for text in ("A &", "(A | B", "A $ B", "", "A' & B", "A + B", "A * B", "A B", "1 & !B", "A ^ B & B_N"):
        with pytest.raises(StudyError, match="case: "):
            power.When(text, pins, "case")
    with pytest.raises(StudyError, match="names C, which is no pin"):
        power.When("A & C", pins, "case")


def test_an_input_condition_must_not_name_its_own_pair(tmp_path):
    path = tmp_path / "own.lib"
    path.write_text(CASE.read_text().replace('when : "!B & B_N";', 'when : "!B & A_N";', 1))
    with pytest.raises(StudyError, match="own.lib: npx_and2 A internal_power: when '!B & A_N' names A_N, which moves with A"):
        analysis(path)


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "npcpl.toml").read_text())
    return {row["name"]: row for row in config["spec"] if row["name"].startswith("power_")}


def judged(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def printed(bench_fj, analysis_fj):
    result = {"cell": "npx_fa_ll", "corner": "typ", "bench_fj": bench_fj, "analysis_fj": analysis_fj,
              "error_pct": power.error_pct(bench_fj, analysis_fj), "edges": 64, "period": 1.5e-9, "seed": power.SEED,
              "supplies_fj": {"vdd": 0.0, "drive": 0.0, "replica": 0.0},
              "parts_fj": {"internal": 0.0, "input": 0.0, "switching": 0.0, "leakage": 0.0}}
    figures = dict(line.split(" = ") for line in power.lines(result) if not line.startswith("#"))
    return float(figures["error_pct"])


def test_error_just_inside_and_just_past_ten_percent():
    rows = spec_rows()
    assert sorted(rows) == ["power_cmp42", "power_fa_ll"]
    for name, row in rows.items():
        assert row["figure"] == f"{name}.error_pct"
        for analysis_fj, inside in ((90.01, True), (89.99, False), (109.99, True), (110.01, False)):
            assert judged(row, printed(100.0, analysis_fj)) == inside, (name, analysis_fj)
    assert power.error_pct(1000.0, 900.1) == pytest.approx(-9.99, rel=1e-9)
    with pytest.raises(StudyError, match="nothing to compare"):
        power.error_pct(0.0, 10.0)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_sequence_moves_one_pair_at_a_time_through_legal_states(name):
    inputs = CELLS[name].inputs
    pairs = netlist.pairs(inputs)
    legal = list(netlist.legal_states(inputs))
    edges = power.sequence(inputs)
    assert len(edges) >= 64
    assert power.sequence(inputs) == edges
    assert power.sequence(inputs, seed=power.SEED + 1) != edges
    assert {edge.pair for edge in edges} == set(pairs)
    for index, edge in enumerate(edges):
        assert edge.before in legal and edge.after in legal
        assert sorted(edge.rails()) == sorted([edge.pair, pairs[edge.pair]])
        if index:
            assert edge.before == edges[index - 1].after


def test_sequence_refuses_too_few_edges():
    with pytest.raises(StudyError, match="cannot move each of 5 pairs"):
        power.sequence(lookup("npx_cmp42").inputs, count=4)


def test_settled_check_names_the_output_out_of_its_band():
    expected = {"Y": 1, "Y_N": 0}
    high, low = {"inside": 0.981 * VDD, "outside": 0.979 * VDD}, {"inside": 0.019 * VDD, "outside": 0.021 * VDD}
    for levels in ({"Y": high["inside"], "Y_N": low["inside"]}, {"Y_N": low["inside"], "Y": high["inside"]}):
        power.check_settled("edge 3 (A rises)", levels, expected, VDD)
    for levels in ({"Y": high["inside"], "Y_N": low["outside"]}, {"Y_N": low["outside"], "Y": high["inside"]}):
        with pytest.raises(StudyError, match=r"^edge 3 \(A rises\): Y_N at 0\.0252 V, 2\.1% of VDD from 0 V; every output") as error:
            power.check_settled("edge 3 (A rises)", levels, expected, VDD)
        assert "Y at" not in str(error.value)
    for levels in ({"Y": high["outside"], "Y_N": low["inside"]}, {"Y_N": low["inside"], "Y": high["outside"]}):
        with pytest.raises(StudyError, match=r"^edge 3 \(A rises\): Y at 1\.1748 V, 2\.1% of VDD from 1\.2 V; every output") as error:
            power.check_settled("edge 3 (A rises)", levels, expected, VDD)
        assert "Y_N at" not in str(error.value)


def waves_of(edges, spacing, late=None):
    """A waveform of npx_and2 in which each rail ramps over 50 ps and each output steps at 0.5 ns, and late
    puts one output at a level of its own at the end of one period."""
    times = [0.0]
    for index in range(len(edges)):
        start = power.START + index * spacing
        times += [start, start + 50e-12, start + 0.5e-9, start + spacing - 1e-12]
    times.append(power.START + len(edges) * spacing)
    waves = {"time": times}
    states = [edges[0].before] + [edge.after for edge in edges]
    for pin in AND2.inputs:
        values = [states[0][pin] * VDD]
        for index in range(len(edges)):
            values += [states[index][pin] * VDD] + [states[index + 1][pin] * VDD] * 3
        waves[pin] = values + [states[-1][pin] * VDD]
    for output in AND2.outputs:
        logic = [power.logic(AND2.outputs, each)[output] * VDD for each in states]
        values = [logic[0]]
        for index in range(len(edges)):
            values += [logic[index]] * 2 + [logic[index + 1]] * 2
        waves[output] = values + [logic[-1]]
    if late:
        output, index, level = late
        waves[output][4 * index + 4] = level
        waves[output][4 * index + 5] = level
    return waves


def test_every_period_is_checked_and_the_edge_named():
    edges = power.sequence(AND2.inputs, count=4)
    waves = waves_of(edges, 2e-9)
    records = power.edge_records(waves, edges, 2e-9, AND2.outputs, VDD)
    assert [record["pair"] for record in records] == [edge.pair for edge in edges]
    for record in records:
        for figures in record["rails"].values():
            assert figures["slew"] == pytest.approx(0.6 * 50e-12, rel=1e-9)
    for record, edge in zip(records, edges):
        changed = {output for output, function in AND2.outputs.items()
                   if netlist.evaluate(function, edge.before) != netlist.evaluate(function, edge.after)}
        assert set(record["outputs"]) == changed

    # an output still 2.1% of VDD from its rail when the second period ends stops the bench at that edge
    target = power.logic(AND2.outputs, edges[1].after)["Y"] * VDD
    level = target + (0.021 * VDD if target == 0 else -0.021 * VDD)
    with pytest.raises(StudyError, match="^" + re.escape(f"{edges[1].label(1)}, at the end of its period: Y at ")):
        power.edge_records(waves_of(edges, 2e-9, ("Y", 1, level)), edges, 2e-9, AND2.outputs, VDD)
    level = target + (0.019 * VDD if target == 0 else -0.019 * VDD)
    power.edge_records(waves_of(edges, 2e-9, ("Y", 1, level)), edges, 2e-9, AND2.outputs, VDD)

    # the state before the first edge is checked as well
    waves = waves_of(edges, 2e-9)
    waves["Y"][1] = 0.5 * VDD
    with pytest.raises(StudyError, match="^" + re.escape(f"before {edges[0].label(0)}: Y at 0.6000 V")):
        power.edge_records(waves, edges, 2e-9, AND2.outputs, VDD)


def test_a_rail_that_never_moves_stops_the_bench():
    edges = power.sequence(AND2.inputs, count=4)
    waves = waves_of(edges, 2e-9)
    rail = edges[2].pair
    # from the third edge on, the rail stays where it was
    waves[rail][9:] = [edges[2].before[rail] * VDD] * (len(waves["time"]) - 9)
    with pytest.raises(StudyError, match=rf"^edge 2 \({rail} (rises|falls)\): {rail} does not"):
        power.edge_records(waves, edges, 2e-9, AND2.outputs, VDD)


def test_a_missing_liberty_fails():
    with pytest.raises(StudyError, match="no Liberty file .*nowhere.lib"):
        analysis(CASES / "nowhere.lib")
    setting = Setting("typ", VDD, ("* models",))
    with pytest.raises(StudyError, match="no Liberty file"):
        power.Power("npx_fa_ll", setting, CASES / "none.spice", CASES / "nowhere.lib", None)


@pytest.mark.parametrize("old, new, message", [
    ('"0.028, 0.029, 0.031", \\', '"0.028, 0.029", \\', r"Y internal_power from A rise_power: rows of unequal length \(3, 2, 3 values\)"),
    ('"0.028, 0.029, 0.031", \\', '"0.028, 0.0x29, 0.031", \\', r"Y internal_power from A rise_power values: .* not a number"),
    ('values ("0.01, 0.012, 0.02");', 'values ("0.01, 0.012");', r"A internal_power rise_power: 1 rows of 2 values, where the index gives 1 of 3"),
    ("capacitance : 0.008;", "capacitance : many;", r"B capacitance is 'many', not a number"),
    ("value : 4100;", "value : ;", r"leakage_power value is '', not a number"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', r"time_unit is '1ps'; the bench reads '1ns'"),
    ("cell (npx_and2)", "cell (npx_or2)", r"no cell npx_and2"),
    ("    pin (B_N) {\n", "    pin (C_N) {\n", r"npx_and2 has no pin B_N"),
    ('index_1 ("0.02, 0.12, 0.6");\n          index_2', 'index_1 ("0.02, 0.6, 0.12");\n          index_2', r"index_1 does not rise"),
    ("  }\n}\n", "  }\n", r"expected '}' but found 'the end'"),
    ('related_pin : "B";', 'related_pin : "A";', r"Y internal_power from A: a second group"),
    ('related_pin : "B";', 'related_pin : "A";\n        when : "B & !B_N";', r"Y internal_power from A: a second group, where one"),
    ('related_pin : "B_N";', 'related_pin : "B_N";\n        when : "A & !B";',
     r"Y_N internal_power from B_N: when 'A & !B' names B, which moves with B_N"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", r"capacitive_load_unit is not \(1, pf\)"),
])
def test_a_garbled_liberty_fails(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        analysis(path)


def test_an_output_toggled_without_a_table_fails():
    found = analysis()
    rails = {"B": {"direction": "rise", "slew": 0.1e-9}, "B_N": {"direction": "fall", "slew": 0.1e-9}}
    before = state(A=1, B=0)
    assert found.output_energy("Y_N", "fall", rails, before) == pytest.approx(
        table("Y_N", "B_N", "fall").lookup({"input_transition_time": 0.1, "total_output_net_capacitance": 0.012}))
    del found.output_tables["Y_N"]["B_N"]
    with pytest.raises(StudyError, match="npx_and2 Y_N has no internal_power from B or B_N, which toggled it"):
        found.output_energy("Y_N", "fall", rails, before)


def grouped(tmp_path, other="!B & B_N"):
    """The case with Y's group from A split in two: as it stands where B is high, and doubled under other."""
    text = CASE.read_text()
    related = text.index('related_pin : "A";')
    start = text.rindex("      internal_power () {", 0, related)
    end = text.index("      internal_power () {", related)
    group = text[start:end]
    held = group.replace('related_pin : "A";', 'related_pin : "A";\n        when : "B & !B_N";')
    doubled = group.replace('related_pin : "A";', f'related_pin : "A";\n        when : "{other}";')
    doubled = doubled.replace('"0.028, 0.029, 0.031"', '"0.056, 0.058, 0.062"')
    path = tmp_path / "grouped.lib"
    path.write_text(text[:start] + held + doubled + text[end:])
    return analysis(path)


def test_an_output_group_is_booked_only_where_its_when_holds(tmp_path):
    found = grouped(tmp_path)
    rails = {"A": {"direction": "rise", "slew": 0.12e-9}}
    assert found.output_energy("Y", "rise", rails, state(A=0, B=1)) == pytest.approx(0.029, rel=1e-12)
    assert found.output_energy("Y", "rise", rails, state(A=0, B=0)) == pytest.approx(0.058, rel=1e-12)


@pytest.mark.parametrize("other, values, count", [("B & B_N", state(A=0, B=0), 0), ("B | B_N", state(A=0, B=1), 2)])
def test_an_output_toggle_needs_exactly_one_group_that_holds(tmp_path, other, values, count):
    found = grouped(tmp_path, other)
    rails = {"A": {"direction": "rise", "slew": 0.12e-9}}
    with pytest.raises(StudyError, match=f"npx_and2 Y from A has {count} internal_power groups whose when holds at "
                                         f"A={values['A']} A_N={values['A_N']} B={values['B']}"):
        found.output_energy("Y", "rise", rails, values)


PROBES = ["v(a)", "v(a_n)", "v(y)"]


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "its header is 'nothing'"),
    (" time v(a) v(y)\n 0 0 0\n 1e-9 1 1\n", "its header is 'time v(a) v(y)'"),
    (" time v(a) v(a_n) v(y)\n 0 0 1.2 0\n 1e-9 1.2 0\n", "line 3 has 3 columns, not 4"),
    (" time v(a) v(a_n) v(y)\n 0 0 1.2 0\n 1e-9 1.2 nan 0\n", "line 3 holds"),
    (" time v(a) v(a_n) v(y)\n 0 0 1.2 0\n 1e-9 1.2 0 x\n", "line 3 holds '1e-9 1.2 0 x', which is not numbers"),
    (" time v(a) v(a_n) v(y)\n 1e-9 0 1.2 0\n 0 1.2 0 0\n", "time runs backwards at line 3"),
    (" time v(a) v(a_n) v(y)\n 0 0 1.2 0\n", "1 time points"),
])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "power.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=re.escape(message)):
        power.read_waves(path, PROBES)


def test_waveform_columns_by_name(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text(" time            v(a)            v(a_n)          v(y)\n 0 0 1.2 0\n 1e-9 1.2 0 0.5\n")
    waves = power.read_waves(path, PROBES)
    assert waves == {"time": [0.0, 1e-9], "v(a)": [0.0, 1.2], "v(a_n)": [1.2, 0.0], "v(y)": [0.0, 0.5]}
    assert power.level_at(waves["time"], waves["v(y)"], 0.5e-9) == pytest.approx(0.25)
    with pytest.raises(StudyError, match="outside it"):
        power.level_at(waves["time"], waves["v(y)"], 2e-9)


def test_deck_drives_every_pin_twice_and_loads_every_output(kit, tmp_path):
    netlist_path = tmp_path / "npx_and2.spice"
    netlist_path.write_text((ROOT / "cells" / "npx_and2.spice").read_text())
    typ = corners.load()["typ"]
    bench = power.Power("npx_and2", project_setting(typ, kit), netlist_path, CASE, kit, count=8)
    text = bench.deck()
    lines = text.splitlines()
    assert lines[0].startswith("* npx_and2 energy of 8 random edges at typ")
    assert bench.spacing == power.FIRST
    for supply in ("vvdd vdd 0 1.2", "vdrive drive 0 1.2", "vreplica replica 0 1.2"):
        assert supply in lines
    for pin in AND2.inputs:
        net = pin.lower()
        assert any(line.startswith(f"xdrive_{net} in_{net} {net} drive vss inv_") for line in lines)
        assert any(line.startswith(f"xreplica_{net} in_{net} replica_{net} replica vss inv_") for line in lines)
    for output in AND2.outputs:
        assert f"cload_{output.lower()} {output.lower()} 0 1.2e-14" in lines

    # a driver's input moves at exactly the edges that move its pin, each over one short ramp
    for pin in AND2.inputs:
        points = power.drive_points(pin, bench.edges, bench.spacing, VDD)
        ramps = [(start, end) for start, end in zip(points, points[1:]) if start[1] != end[1]]
        moved = [index for index, edge in enumerate(bench.edges) if edge.before[pin] != edge.after[pin]]
        assert [round((start[0] - power.START) / bench.spacing, 9) for start, _ in ramps] == moved
        assert all(end[0] - start[0] == pytest.approx(power.RAMP) for start, end in ramps)


def test_period_grows_with_the_stages():
    assert power.period(1) == power.FIRST
    assert power.period(4) == pytest.approx(power.FIRST + 3 * power.STAGE)
    with pytest.raises(StudyError, match="depths start at 1"):
        power.period(0)


def test_command_fails_without_its_inputs(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["power", "npx_fa_ll", "--signoff"]) == 2
    assert "not run by signoff" in capsys.readouterr().err
    assert main(["power", "npx_fa_ll", "--corner", "typ", "--build", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    assert main(["power", "npx_fa_ll", "--signoff", "--corner", "typ"]) == 2
    assert "takes its corner from signoff" in capsys.readouterr().err
    monkeypatch.setattr(power, "liberty_path", lambda corner: tmp_path / "nowhere.lib")
    assert main(["power", "npx_fa_ll", "--corner", "typ", "--build", str(tmp_path)]) == 2
    assert "no Liberty file" in capsys.readouterr().err


EXTRACTED = ROOT / os.environ.get("FLUPA_BUILD", "build") / "extracted" / "npx_fa_ll.spice"
# physical oxide thickness (toxo) and relative permittivity (epsroxo) of sg13_lv in sg13g2_moslv_parm.lib
TOX = {"n": 2.2404e-9, "p": 1.9704e-9}
EPSILON = 3.9 * 8.854e-12


@pytest.mark.xfail(raises=AssertionError, reason=(
    "listed miss: the Liberty share is 96.8 fJ against 38.3 fJ of C V^2, a factor of 2.53; the characteriser's "
    "transient of the same edge (slew 0.12 ns, 12 fF on each output) takes 96.85 fJ from VDD less the load's C V^2, "
    "so the hand sum misses most of it: the drain junctions, the crowbar current of the wide restoring inverters and "
    "the static current of the inverters on the degraded highs at QP and QS (4 uA at 1.5 ns)"))
def test_hand_check_of_an_a_edge_of_the_full_adder():
    """Energy of A rising with B and CI low in npx_fa_ll at typ, by the Liberty file and by C V^2.

    The edge switches S (rise) and S_N (fall), so the Liberty share is S's rise_power plus S_N's
    fall_power from A, at the middle of the grid (0.12 ns, 12 fF). VDD charges the nodes that rise
    through a pMOS: AB (the restored A), P (A XOR B) and S. Each takes the capacitors that the
    extraction puts on it and the gate capacitance of the devices that it drives, Cox W L, with Cox
    from the physical oxide of sg13_lv (2.24 nm nMOS, 1.97 nm pMOS, relative permittivity 3.9), which
    for P are the four 2 um pass devices of the sum and carry stages. The 12 fF on S is left out, as the
    Liberty leaves it out. QP and QS rise too, but from the pins A and CI_N, whose drivers charge them,
    and the falling nodes take nothing from VDD. Junctions, crowbar and static current are left out.
    The two must agree within 40%, so that a factor of 2 either way shows.
    """
    # make test extracts the cells first, so a missing netlist is a failure and not the listed miss
    text = EXTRACTED.read_text()
    cell = netlist.parse(text, str(EXTRACTED), name="npx_fa_ll", parasitics=True)
    wire = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            for net in words[1:3]:
                wire[net.lower()] = wire.get(net.lower(), 0.0) + float(words[3])

    def gates(net):
        return sum(EPSILON / TOX[device.kind] * device.width * 1e-6 * float(device.parameters["l"].rstrip("u")) * 1e-6
                   for device in cell.devices if device.gate.lower() == net)

    nodes = ["ab", "p", "s"]
    assert all(net in wire for net in nodes)
    typ = corners.load()["typ"]
    hand = sum(wire[net] + gates(net) for net in nodes) * typ.vdd ** 2 * 1e15

    found = power.read_analysis(ROOT / typ.liberty, "npx_fa_ll", lookup("npx_fa_ll").inputs, list(lookup("npx_fa_ll").outputs))
    before = {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "CI": 0, "CI_N": 1}
    rails = {"A": {"direction": "rise", "slew": 0.12e-9}}
    share = (found.output_energy("S", "rise", rails, before) + found.output_energy("S_N", "fall", rails, before)) * 1e3
    assert share / hand == pytest.approx(1.0, abs=0.4)


@pytest.mark.xfail(raises=AssertionError, reason=(
    "listed miss: at 600 ps and 110 fF the groups of the two side states whose edges were kept match their "
    "transients exactly, and the other six read 11 to 20% low (S rising as A rises with B and CI high: 31.11 "
    "against 38.73 fJ), because every group is scaled over the grid by the kept edge's energies"))
def test_each_group_of_an_a_edge_of_the_full_adder_against_its_own_side_state(tmp_path):
    """S's energy from A in npx_fa_ll at typ and the top of the grid (600 ps, 110 fF), by each group of the
    Liberty file and by a fresh transient of that group's side state.

    The characteriser takes a side state's share at the middle of the grid and scales it over the grid by
    the kept edge, which is one side state's edge alone. Here every A edge from DC that switches S runs at
    the top point, its energy shared among the outputs that it switches, and must lie within 10% of the
    entry of the one group whose when holds in its side state.
    """
    typ = corners.load()["typ"]
    cell = lookup("npx_fa_ll")
    found = power.read_analysis(ROOT / typ.liberty, "npx_fa_ll", cell.inputs, list(cell.outputs))
    characteriser = Characteriser("npx_fa_ll", typ, None, extracted=EXTRACTED)
    slew, load = characteriser.slews[-1], characteriser.loads[-1]
    point = {"input_transition_time": slew * 1e9, "total_output_net_capacitance": load * 1e12}
    checked = []
    session = characteriser.session(tmp_path / "run")
    try:
        leakage = characteriser.leakage(session)
        for event, edges in events(characteriser.functions, characteriser.pairs):
            if event.pair != "A" or event.history != "dc" or "S" not in edges:
                continue
            share = characteriser.measure(session, event, edges, slew, load, leakage)["energy"] / len(edges)
            before = event.state(characteriser.pairs)
            held = [tables for condition, tables in found.output_tables["S"]["A"]
                    if condition is None or condition.value(before)]
            assert len(held) == 1, event.label()
            checked.append((event.label(), held[0][edges["S"]].lookup(point) * 1e-12, share))
    finally:
        session.close()

    assert len(checked) == 8
    for label, entry, share in checked:
        assert entry == pytest.approx(share, rel=0.1, abs=0), label
