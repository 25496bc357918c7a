import json
import subprocess

import pytest

from flupa import ROOT, netlist, sum_stage
from flupa.char import corners as corner_table
from flupa.cli import main
from flupa.draw import LayoutError
from flupa.study import forms
from flupa.study import StudyError
from flupa.study.forms import FormError, Point

LIMIT = 10.0
CORNERS = corner_table.load()


def record(point, margin=0.050, delay=500e-12, slow_margin=None, status="ok", area=70.0):
    """A measured point whose least noise margin lies `margin` volts above the limit at typ (and slow_margin at slow)."""
    corners = {}
    for name, vdd, excess in (("typ", 1.2, margin), ("slow", 1.08, margin if slow_margin is None else slow_margin)):
        nm = LIMIT / 100 * vdd + excess
        corners[name] = {"nm_h": nm, "nm_l": nm + 0.2, "nm_h_pct": 100 * nm / vdd, "nm_l_pct": 100 * (nm + 0.2) / vdd,
                         "v_oh": 0.6, "v_ih": 0.5, "vm": 0.45, "vdd": vdd, "delay": delay if name == "slow" else delay / 2,
                         "input": "A", "edge": "A rises with B high, CI low", "delays": {"A": delay}}
    return {"point": point, "status": status, "reason": "" if status == "ok" else "extract: signoff extract failed",
            "corners": corners if status == "ok" else {}, "height": 7.14, "area": area, "seconds": 1.0,
            "check_seconds": 0.0}


P, Q = Point(1.0, 1, 2.0, 0.3), Point(2.0, 2, 2.0, 0.3)


# the choice

@pytest.mark.parametrize("order", [1, -1])
def test_least_slow_delay_wins_in_both_orders(order):
    fast, slow = record(P, delay=700e-12), record(Q, delay=800e-12)
    assert forms.choose([fast, slow][::order], LIMIT) is fast


def test_guard_just_under_is_refused_and_just_over_taken():
    under = record(P, margin=0.0199, delay=600e-12)
    over = record(Q, margin=0.0201, delay=900e-12)
    assert forms.choose([under, over], LIMIT) is over
    assert forms.choose([under], LIMIT) is None
    # the guard holds at slow and on the low margin too
    assert not forms.qualifies(record(P, slow_margin=0.0199), LIMIT)
    low_short = record(P)
    low_short["corners"]["slow"]["nm_l"] = LIMIT / 100 * 1.08 + 0.0199
    assert not forms.qualifies(low_short, LIMIT)


def test_no_qualifying_point_gives_the_nearest_with_its_reason():
    near, far = record(P, slow_margin=0.015), record(Q, slow_margin=-0.040, delay=300e-12)
    assert forms.choose([far, near], LIMIT) is None
    chosen, why = forms.best([far, near], LIMIT)
    assert chosen is near
    assert why == "no point qualifies; the nearest misses the 20 mV guard by 5.0 mV"
    lines = forms.report([far, near], LIMIT, None, 1.0)
    assert lines[-1].startswith("no point qualifies")


def test_failed_point_is_never_chosen_but_stays_in_the_table():
    failed = record(P, delay=100e-12, status="failed")
    good = record(Q)
    chosen = forms.choose([failed, good], LIMIT)
    assert chosen is good
    table = forms.rows([failed, good], LIMIT, chosen)
    assert [row["status"] for row in table] == ["failed", "ok"]
    assert table[0]["reason"] == "extract: signoff extract failed" and table[0]["delay_slow_ps"] == ""
    assert table[1]["chosen"] == "yes" and table[1]["device_um"] == "4"
    assert any(line.startswith(f"{P.describe()}: failed, extract:") for line in forms.report([failed, good], LIMIT, chosen, 1.0))
    with pytest.raises(FormError, match="no point of the sweep was measured"):
        forms.best([failed], LIMIT)


@pytest.mark.parametrize("order", [1, -1])
def test_form_choice_in_both_orders(order):
    timing = list({"one-stage": (1.10e-9, True), "two-stage": (0.90e-9, True)}.items())[::order]
    assert forms.fastest_form(dict(timing)) == "two-stage"
    # a faster form that does not qualify is passed over
    timing = list({"one-stage": (0.70e-9, False), "two-stage": (0.90e-9, True)}.items())[::order]
    assert forms.fastest_form(dict(timing)) == "two-stage"
    assert forms.fastest_form({"one-stage": (0.7e-9, False), "two-stage": (0.9e-9, False)}) is None


def test_comparison_rows_and_choice():
    one, two = record(P, slow_margin=-0.030, delay=800e-12), record(Q, delay=900e-12, area=110.0)
    lines, chosen = forms.comparison(one, two, LIMIT)
    assert chosen == "two-stage"
    assert [line["form"] for line in lines] == ["one-stage", "two-stage"]
    assert lines[0]["qualifies"] is False and lines[1]["area_um2"] == 110.0


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_input_and_edge_in_both_orders(order):
    delays = list({"A": 770e-12, "B": 317e-12, "CI": 360e-12}.items())[::order]
    assert forms.slowest_input(dict(delays)) == "A"
    edges = [{"label": "first", "delay": 1e-10}, {"label": "second", "delay": 2e-10}][::order]
    assert forms.worst(edges)["label"] == "second"


# the table

def test_table_round_trip(tmp_path):
    records = [record(P, slow_margin=0.015), record(Q, status="failed")]
    path = tmp_path / "forms.csv"
    path.write_text(forms.table_text(forms.rows(records, LIMIT, None), "run of today"))
    run, read = forms.read_table(path)
    assert run == "run of today"
    forms.with_supplies(read, CORNERS)
    assert read[0]["point"] == P and read[1]["status"] == "failed"
    assert forms.guard(read[0], LIMIT) == pytest.approx(0.015, abs=1e-4)
    assert read[0]["corners"]["slow"]["delay"] == pytest.approx(500e-12)


def test_missing_or_garbled_table_fails(tmp_path):
    path = tmp_path / "forms.csv"
    with pytest.raises(FormError, match="no sweep table"):
        forms.read_table(path)
    text = forms.table_text(forms.rows([record(P)], LIMIT, None), "run of today")
    path.write_text(text.replace("flupa size --form one-stage", "someone"))
    with pytest.raises(FormError, match="first line does not name the run"):
        forms.read_table(path)
    path.write_text(text.replace("guard_mv", "guard"))
    with pytest.raises(FormError, match="columns are not those"):
        forms.read_table(path)
    path.write_text(text.replace(",500.0,A,", ",five hundred,A,"))
    with pytest.raises(FormError, match="line 3 is garbled"):
        forms.read_table(path)
    path.write_text(text.splitlines()[0] + "\n" + ",".join(forms.COLUMNS) + "\n")
    with pytest.raises(FormError, match="no point"):
        forms.read_table(path)


def test_lef_area_and_a_missing_two_stage_layout(tmp_path, kit):
    lef = tmp_path / "lef" / "npx_fa_ll.lef"
    lef.parent.mkdir()
    with pytest.raises(FormError, match="no LEF"):
        forms.lef_area(lef)
    lef.write_text("MACRO npx_fa_ll\n  SIZE 9.6 BY 10.08 ;\nEND npx_fa_ll\n")
    assert forms.lef_area(lef) == pytest.approx(96.768)
    lef.write_text("MACRO npx_fa_ll\n  SIZE 9.6 BY tall ;\nEND npx_fa_ll\n")
    with pytest.raises(FormError, match="not two numbers"):
        forms.lef_area(lef)
    lef.write_text("MACRO npx_fa_ll\nEND npx_fa_ll\n")
    with pytest.raises(FormError, match="no SIZE line"):
        forms.lef_area(lef)
    with pytest.raises(FormError, match="no extracted netlist .*npx_fa_ll.spice: the two-stage form's layout is not built"):
        forms.two_stage(tmp_path, list(CORNERS.values()), kit)


def test_forms_command_fails_clearly_without_its_inputs(tmp_path, capsys):
    assert main(["forms", "--table", str(tmp_path / "missing.csv"), "--build", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("flupa: no sweep table") and "\n" not in error
    assert main(["size", "--check", "--table", str(tmp_path / "sizing.csv")]) == 2
    assert "--check belongs to --form one-stage" in capsys.readouterr().err


def test_size_command_for_the_one_stage_form(tmp_path, monkeypatch, capsys):
    table = tmp_path / "doc" / "forms.csv"
    monkeypatch.setattr(forms, "sweep", lambda corners, build, jobs, check_drawing: [record(P, slow_margin=0.0)])
    assert main(["size", "--form", "one-stage", "--build", str(tmp_path), "--table", str(table)]) == 1
    out = capsys.readouterr().out
    assert "no point qualifies" in out and table.read_text().startswith("# written by flupa size --form one-stage")
    monkeypatch.setattr(forms, "sweep", lambda corners, build, jobs, check_drawing: [record(P)])
    assert main(["size", "--form", "one-stage", "--build", str(tmp_path), "--table", str(table), "--check"]) == 0
    assert f"chosen: {P.describe()}" in capsys.readouterr().out
    assert "each checked by signoff drc and lvs" in table.read_text().splitlines()[0]


# the sweep's points

def test_point_that_does_not_draw_is_recorded_as_failed(tmp_path, kit):
    found = forms.measure(Point(2.035, 2, 4.0, 1.0), tmp_path / "wide", [], kit)
    assert found["status"] == "failed"
    assert found["reason"].startswith("draw: npx_sum: pass strip W=2.035 um does not fit")


def test_point_without_signoff_is_recorded_as_failed(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    found = forms.measure(P, tmp_path / "point", [], kit)
    assert (found["status"], found["reason"]) == ("failed", "extract: signoff is not installed")
    found = forms.measure(P, tmp_path / "point", [], kit, check_drawing=True)
    assert (found["status"], found["reason"]) == ("failed", "check: signoff is not installed")


def fake_signoff(monkeypatch, report, code):
    def run(arguments):
        out = arguments[arguments.index("--out") + 1]
        if report is not None:
            from pathlib import Path
            Path(out).mkdir(parents=True, exist_ok=True)
            (Path(out) / "report.json").write_text(report)
        return subprocess.CompletedProcess(["signoff", *arguments], code, "SIGNOFF FAIL\n", "")
    monkeypatch.setattr(forms, "signoff", run)


def test_check_names_each_failing_item(tmp_path, monkeypatch):
    report = {"checks": {"drc": {"status": "fail", "items": [{"name": "npx_sum/M1.d", "status": "fail", "text": "2 of M1.d"}]},
                         "lvs": {"status": "pass", "items": [{"name": "npx_sum", "status": "pass"}]}}}
    fake_signoff(monkeypatch, json.dumps(report), 1)
    assert forms.check(tmp_path) == ["npx_sum/M1.d: 2 of M1.d"]
    report["checks"]["drc"] = {"status": "pass", "items": []}
    fake_signoff(monkeypatch, json.dumps(report), 0)
    assert forms.check(tmp_path) == []


def test_check_that_cannot_run_fails(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, None, 2)
    with pytest.raises(FormError, match="no readable report"):
        forms.check(tmp_path / "none")
    fake_signoff(monkeypatch, '{"checks": {"drc": ', 1)
    with pytest.raises(FormError, match="no readable report"):
        forms.check(tmp_path / "garbled")
    fake_signoff(monkeypatch, json.dumps({"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}), 1)
    with pytest.raises(FormError, match="without a failing item"):
        forms.check(tmp_path / "silent")


def test_grid_and_sampled_edges():
    points = forms.grid()
    assert len(points) == 24 and {point.device for point in points} == {1.0, 2.0, 4.0}
    events = list(forms.sampled_edges(sum_stage.INPUTS))
    assert len(events) == 6
    assert {(event.pair, event.rising) for event in events} == {(pair, rising) for pair in ("A", "B", "CI")
                                                                for rising in (True, False)}
    assert all(value == 0 for event in events for _, value in event.side)


# the sum stage

def switch_levels(schematic, state):
    """Logic level of every net, each pass device a switch that its gate closes; a pass node must take one value."""
    values = dict(netlist.SUPPLIES, **state)
    passes = [device for device in schematic.devices if device.name.startswith("XML")]
    for _ in passes:
        for device in passes:
            if values.get(device.gate) != 1:
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if far in values:
                    assert values.setdefault(near, values[far]) == values[far], (device.name, state)
    return values


def test_sized_schematic_at_one_point(kit):
    text = sum_stage.schematic(kit, {"level": 2.0, "fingers": 2, "inverter_n": 2.0, "inverter_p": 0.3})
    schematic = netlist.parse(text)
    assert schematic.ports == sum_stage.INPUTS + ["S", "S_N", "VDD", "VSS"]
    passes = [device for device in schematic.devices if device.name.startswith("XML")]
    assert len(passes) == 8 and len(schematic.devices) == 12
    # signoff's lvs merges the two parallel fingers of the layout, and only m multiplies
    assert {(device.parameters["w"], device.parameters["ng"], device.parameters["m"]) for device in passes} == {("2u", "1", "2")}
    assert {device.width for device in passes} == {4.0}
    inverters = {device.name: (device.kind, device.width) for device in schematic.devices if not device.name.startswith("XML")}
    assert inverters == {"XMN1": ("n", 2.0), "XMP1": ("p", 0.3), "XMN2": ("n", 2.0), "XMP2": ("p", 0.3)}
    assert netlist.inverters(schematic) == {"S_N": "QS", "S": "QS_N"}
    for state in netlist.legal_states(sum_stage.INPUTS):
        nodes = switch_levels(schematic, state)
        for output, node in netlist.inverters(schematic).items():
            assert 1 - nodes[node] == netlist.evaluate(sum_stage.OUTPUTS[output], state), (output, state)
    single = netlist.parse(sum_stage.schematic(kit, dict(sum_stage.SIZES, fingers=1, level=1.0)))
    assert {device.parameters["m"] for device in single.devices} == {"1"}


def test_every_sweep_point_draws_with_its_pins(kit):
    frame_tracks = range(4, 17)
    for point in forms.grid():
        drawing = sum_stage.generate(kit, point.sizes)
        assert drawing.height == pytest.approx(7.14 if point.fingers == 1 else 9.24), point
        places = {}
        for net, layer, (x0, y0, x1, y1) in drawing.pins:
            if net in ("VDD", "VSS"):
                continue
            track = round((x0 + x1) / 2 / 0.48, 6)
            edge = "top" if y1 == pytest.approx(drawing.height - 0.105) else "bottom" if y0 == pytest.approx(0.105) else None
            places[net] = (track, edge)
        assert {net: edge for net, (_, edge) in places.items()} == {**{net: "top" for net in sum_stage.INPUTS},
                                                                   "S": "bottom", "S_N": "bottom"}
        assert all(track in frame_tracks for track, _ in places.values())
        assert drawing.shapes("Metal3") == []


def test_level_width_and_fingers_past_their_limits(kit):
    sum_stage.generate(kit, dict(sum_stage.SIZES, level=2.03))
    with pytest.raises(LayoutError, match="pass strip W=2.035 um does not fit left of the B_i gap, which leaves 2.03 um"):
        sum_stage.generate(kit, dict(sum_stage.SIZES, level=2.035))
    with pytest.raises(LayoutError, match="1 or 2 fingers, not 3"):
        sum_stage.generate(kit, dict(sum_stage.SIZES, fingers=3))
    with pytest.raises(LayoutError, match="no width for inverter_p"):
        sum_stage.schematic(kit, {"level": 1.0, "fingers": 1, "inverter_n": 2.0})


def test_chain_links_each_stage_to_the_next(tmp_path, kit):
    # the schematic stands in for an extraction, which the chain reads the same way
    schematic = tmp_path / "npx_sum.spice"
    schematic.write_text(sum_stage.schematic(kit, sum_stage.SIZES))
    from flupa.study.margins import project_setting
    setting = project_setting(CORNERS["typ"], kit)
    chain = forms.FormChain(forms.ONE_STAGE, schematic, setting, schematic, kit, sum_stage.SIZES, "A")
    events = list(chain.events())
    deck = chain.deck(events[0])
    stages = [line.split() for line in deck.splitlines() if line.startswith("x") and line.split()[0] in ("x1", "x2", "x3")]
    ports = forms.ONE_STAGE.ports
    assert [dict(zip(ports, words[1:-1]))["A"] for words in stages] == ["a1", "s1", "s2"]
    assert [dict(zip(ports, words[1:-1]))["A_N"] for words in stages] == ["a_n1", "s_n1", "s_n2"]
    assert all(dict(zip(ports, words[1:-1]))["CI"] == "ci" for words in stages)
    assert len(events) == 8
    # each edge starts from a deck whose first guess is its own state
    assert "v(a1)=0 " in deck and "v(s1)=0 " in deck
    falling = chain.deck(events[1])
    assert "v(a1)=1.2 " in falling and "v(s1)=1.2 " in falling
    with pytest.raises(FormError, match="no input pair D"):
        forms.FormChain(forms.ONE_STAGE, schematic, setting, schematic, kit, sum_stage.SIZES, "D")


class Replay:
    """Stands in for an ngspice session, answering each measurement from a table."""

    def __init__(self, values):
        self.answers = values

    def values(self, commands, names):
        return {name: self.answers[name] for name in names}

    def run(self, commands):
        return []


def test_chain_edge_from_a_wrong_dc_point_fails(tmp_path, kit):
    schematic = tmp_path / "npx_sum.spice"
    schematic.write_text(sum_stage.schematic(kit, sum_stage.SIZES))
    from flupa.study.margins import project_setting
    chain = forms.FormChain(forms.ONE_STAGE, schematic, project_setting(CORNERS["typ"], kit), schematic, kit,
                            sum_stage.SIZES, "A")
    event = next(chain.events())
    # before A rises with B and CI low, both stages give S low
    good = {"dc_s1": 0.0, "dc_s_n1": 1.2, "dc_s2": 0.0, "dc_s_n2": 1.2,
            "t_s1": 0.30e-9, "t_s_n1": 0.32e-9, "t_s2": 0.70e-9, "t_s_n2": 0.75e-9}
    found = chain.edge(Replay(good), event)
    assert found["delay"] == pytest.approx(0.43e-9)
    with pytest.raises(StudyError, match="before A rises with B low, CI low the DC point puts s_n1 at 0.150 V, not high"):
        chain.edge(Replay(dict(good, dc_s_n1=0.15)), event)
    with pytest.raises(StudyError, match="settles 20.0 ps before its input pair"):
        chain.edge(Replay(dict(good, t_s2=0.28e-9, t_s_n2=0.30e-9)), event)


def test_compare_prints_the_one_stage_form_then_stops_without_the_two_stage_layout(tmp_path, kit, monkeypatch):
    table = tmp_path / "forms.csv"
    records = [record(P, slow_margin=0.010), record(Q, slow_margin=-0.030)]
    table.write_text(forms.table_text(forms.rows(records, LIMIT, None), "run of today"))
    measured = []
    monkeypatch.setattr(forms, "measure", lambda point, folder, corners, kit, full: measured.append(point) or record(point))
    said = []
    with pytest.raises(FormError, match="no extracted netlist .*npx_fa_ll.spice"):
        forms.compare(table, tmp_path, list(CORNERS.values()), kit, LIMIT, said.append)
    assert measured == [P]
    assert said[0].startswith("# one-stage sweep: run of today; best point level 1 um x 1")
    assert said[1].startswith(f"one-stage ({P.describe()}): S delay 500.0/250.0 ps (slow/typ) through A (A 500.0 ps at slow)")

    monkeypatch.setattr(forms, "two_stage", lambda build, corners, kit, folder: record(Q, delay=900e-12, area=110.0))
    result = forms.compare(table, tmp_path, list(CORNERS.values()), kit, LIMIT, said.append)
    assert result["chosen"] == "one-stage" and said[-1] == "chosen form: one-stage"


# the two-stage form's own sweep

def test_two_stage_point_changes_only_the_sum_and_carry_inverters(kit):
    point = forms.OutputPoint(6.0, 0.3)
    text = forms.output_schematic((ROOT / "cells" / "npx_fa_ll.spice").read_text(), point)
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:3] in ("XMN", "XMP"):
            widths[words[1], words[0][:3]] = words[6]
    for output in ("S", "S_N", "CO", "CO_N"):
        assert (widths[output, "XMN"], widths[output, "XMP"]) == ("w=6u", "w=0.3u")
    for output in ("P", "P_N", "AB", "AB_N"):
        assert (widths[output, "XMN"], widths[output, "XMP"]) == ("w=4u", "w=1u")
    table = point.table()
    assert table["S"]["inverter_p"] == table["CO"]["inverter_p"] == 0.3
    assert table["P"]["inverter_p"] == table["AB"]["inverter_p"] == 1.0


def test_two_stage_schematic_without_its_inverters_fails():
    text = (ROOT / "cells" / "npx_fa_ll.spice").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("XMP8 "))
    with pytest.raises(FormError, match="has 7 sum and carry inverter devices, not 8"):
        forms.output_schematic(garbled, forms.OutputPoint(4.0, 0.6))


def test_two_stage_table_names_its_run_and_marks_the_choice():
    slow = {"nm_h": 0.16, "nm_l": 0.3, "nm_h_pct": 14.8, "nm_l_pct": 30.0, "vdd": 1.08, "delay": 9e-10, "input": "A"}
    typ = dict(slow, vdd=1.2, delay=5e-10, nm_h_pct=13.3)
    record = {"point": forms.OutputPoint(4.0, 0.6), "status": "ok", "reason": "", "height": 18.9, "area": 181.44,
              "corners": {"typ": typ, "slow": slow}}
    failed = {"point": forms.OutputPoint(6.0, 0.3), "status": "failed", "reason": "extract: no netlist",
              "height": 18.9, "area": 181.44, "corners": {}}
    text = forms.table_text(forms.two_stage_rows([record, failed], 10, record), "run of a test", "two-stage",
                            forms.TWO_STAGE_COLUMNS)
    lines = text.splitlines()
    assert lines[0] == "# written by flupa size --form two-stage (flupa/study/forms.py), run of a test"
    assert lines[2] == "4,0.6,ok,18.90,181.440,13.30,30.00,14.80,30.00,40.0,500.0,900.0,A,yes,yes,"
    assert lines[3].startswith("6,0.3,failed,") and lines[3].endswith("extract: no netlist")


def test_two_stage_point_without_signoff_is_recorded_as_failed(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    point = forms.OutputPoint(6.0, 0.6)
    found = forms.measure_output_point(point, tmp_path / "point", [], kit)
    assert (found["status"], found["reason"]) == ("failed", "extract: signoff is not installed")
    assert found["area"] == 181.44
    assert (tmp_path / "point" / "npx_fa_ll.gds").is_file()
    config = (tmp_path / "point" / "point.toml").read_text()
    assert 'cells = ["npx_fa_ll"]' in config and "ports = \"A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS\"" in config


def test_two_stage_report_names_the_choice_and_a_failed_point():
    slow = {"nm_h": 0.16, "nm_l": 0.3, "nm_h_pct": 14.8, "nm_l_pct": 30.0, "vdd": 1.08, "delay": 9e-10, "input": "A",
            "edge": "A rises with B low, CI low"}
    typ = dict(slow, vdd=1.2, delay=5e-10, nm_h_pct=13.3)
    record = {"point": forms.OutputPoint(6.0, 0.6), "status": "ok", "reason": "", "area": 181.44, "seconds": 60.0,
              "corners": {"typ": typ, "slow": slow}}
    failed = {"point": forms.OutputPoint(4.0, 0.3), "status": "failed", "reason": "extract: no netlist", "seconds": 6.0,
              "corners": {}}
    lines = forms.two_stage_report([record, failed], 10, record, 30)
    assert lines[0].startswith("sum and carry inverters Wn/Wp 6/0.6 um: NM_H 13.30/14.80%")
    assert lines[1] == "sum and carry inverters Wn/Wp 4/0.3 um: failed, extract: no netlist"
    assert lines[2:] == ["# 2 points, 1.10 core-minutes, 30 s wall", "chosen: sum and carry inverters Wn/Wp 6/0.6 um"]
    assert forms.two_stage_report([failed], 10, None, 30)[-1] == "no point qualifies"
