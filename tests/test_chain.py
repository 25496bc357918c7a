import math
import re
import shutil

import pytest

from flupa import ROOT, netlist
from flupa.char import bench, corners
from flupa.char.session import Session
from flupa.library import CELLS
from flupa.rules import Kit
from flupa.study import StudyError
from flupa.study import chain as chain_module
from flupa.study.chain import (CEILING, FLOOR, HALVINGS, WINDOW, Chain, bisect, driving_rails, fine_command,
                               strike_command, strike_source, transient_seconds, upset, worst)
from flupa.study.margins import TRAN_STEP, load_side, project_setting

VDD = 1.2
# eight halvings of the bracket from 0.01 to 100 fC leave a ratio of 10^(4/256)
RESOLUTION = 10 ** (4 / 2 ** HALVINGS)


@pytest.fixture(scope="module")
def typ():
    return corners.load()["typ"]


def threshold(charge, calls):
    def upsets(value):
        calls.append(value)
        return value >= charge
    return upsets


def test_bisection_brackets_a_known_threshold():
    calls = []
    found = bisect(threshold(8.5, calls))
    low, high = found["bracket"]
    assert low < 8.5 <= high
    assert high / low == pytest.approx(RESOLUTION)
    assert found["charge_fc"] == pytest.approx(math.sqrt(low * high))
    assert abs(math.log(found["charge_fc"] / 8.5)) <= math.log(RESOLUTION) / 2
    assert not found["no_upset"] and not found["floor_upset"]
    assert calls[:2] == [CEILING, FLOOR] and len(calls) == 2 + HALVINGS


def test_bisection_just_inside_the_ceiling():
    found = bisect(threshold(99.9, []))
    assert found["bracket"][0] < 99.9 <= found["bracket"][1] and not found["no_upset"]


def test_a_node_that_never_upsets_is_reported_at_the_ceiling_with_its_flag():
    for upsets in (lambda charge: False, threshold(100.1, [])):
        assert bisect(upsets) == {"charge_fc": CEILING, "no_upset": True, "floor_upset": False, "bracket": None}


def test_bisection_just_above_the_floor():
    found = bisect(threshold(0.0101, []))
    assert found["bracket"][0] < 0.0101 <= found["bracket"][1] and not found["floor_upset"]


def test_a_node_that_upsets_at_the_floor_is_reported_with_its_flag():
    for upsets in (lambda charge: True, threshold(FLOOR, [])):
        assert bisect(upsets) == {"charge_fc": FLOOR, "no_upset": False, "floor_upset": True, "bracket": None}


def test_a_strike_that_fails_stops_the_bisection():
    calls = []

    def upsets(charge):
        calls.append(charge)
        if len(calls) == 4:
            raise StudyError("ngspice: timestep too small")
        return charge >= 8.5
    with pytest.raises(StudyError, match="timestep too small"):
        bisect(upsets)
    assert len(calls) == 4
    with pytest.raises(StudyError, match="gave None, not an upset or none"):
        bisect(lambda charge: None)


def test_worst_edge_in_both_orders():
    rise = {"output": "Y", "direction": "rise", "delay": 3.49e-10}
    fall = {"output": "Y_N", "direction": "fall", "delay": 1.87e-10}
    assert worst([rise, fall]) is rise
    assert worst([fall, rise]) is rise
    with pytest.raises(StudyError):
        worst([])


def test_upset_on_either_output_just_past_half_supply():
    held = {"Y": 1, "Y_N": 0}
    assert not upset({"Y": 0.601, "Y_N": 0.599}, held, VDD)
    assert upset({"Y": 0.599, "Y_N": 0.001}, held, VDD)
    assert upset({"Y": 1.19, "Y_N": 0.601}, held, VDD)


def test_strike_time_from_the_ngspice_total():
    assert transient_seconds(["ngspice 12 -> ", "Transient analysis time = 0.297302"]) == 0.297302
    with pytest.raises(StudyError, match="no transient analysis time"):
        transient_seconds(["Error: no such command"])


@pytest.mark.parametrize(("name", "rails"), [
    ("npx_and2", {"Y": "A_N", "Y_N": "A"}),
    ("npx_or2", {"Y": "A_N", "Y_N": "A"}),
    ("npx_xor2", {"Y": "A", "Y_N": "A_N"}),
])
def test_driving_rail_of_each_output_in_the_held_state(name, rails):
    kind = CELLS[name]
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice")
    side = load_side(schematic, kind.inputs, list(kind.outputs))
    assert side == {"npx_or2": {"B": 0, "B_N": 1}}.get(name, {"B": 1, "B_N": 0})
    assert driving_rails(schematic, side, ["A", "A_N"]) == rails


def test_a_pass_node_driven_from_a_supply_has_no_driving_rail():
    # npx_and2 with B low passes VDD onto Q_N
    schematic = netlist.read(ROOT / "cells" / "npx_and2.spice")
    with pytest.raises(StudyError, match="Q_N is driven from VDD with B low, B_N high, not from a chained input"):
        driving_rails(schematic, {"B": 0, "B_N": 1}, ["A", "A_N"])


def test_a_missing_netlist_fails_before_ngspice(tmp_path, typ, monkeypatch):
    monkeypatch.setattr(chain_module, "Session", None)
    with pytest.raises(StudyError, match=re.escape(f"npx_xor2: no extracted netlist {tmp_path / 'none.spice'}")):
        Chain("npx_xor2", project_setting(typ, Kit()), tmp_path / "none.spice", Kit())


def test_a_garbled_netlist_fails_before_ngspice(tmp_path, typ, monkeypatch):
    monkeypatch.setattr(chain_module, "Session", None)
    path = tmp_path / "npx_xor2.spice"
    path.write_text((ROOT / "cells" / "npx_xor2.spice").read_text().replace("XMQ2 Q B A_N", "this is garbage"))
    with pytest.raises(StudyError, match=re.escape(f"{path}: unreadable line: this is garbage")):
        Chain("npx_xor2", project_setting(typ, Kit()), path, Kit())


def test_inverters_away_from_the_given_sizing_fail(tmp_path, typ):
    path = tmp_path / "npx_xor2.spice"
    shutil.copy(ROOT / "cells" / "npx_xor2.spice", path)
    sizes = {"pass": 0.5, "inverter_n": 1.0, "inverter_p": 0.3}
    with pytest.raises(StudyError, match="no restoring inverter .* \\(Wn 1.0 um, Wp 0.3 um\\)"):
        Chain("npx_xor2", project_setting(typ, Kit()), path, Kit(), sizes)


def test_each_stage_drives_the_next(tmp_path, typ):
    path = tmp_path / "npx_xor2.spice"
    shutil.copy(ROOT / "cells" / "npx_xor2.spice", path)
    lines = Chain("npx_xor2", project_setting(typ, Kit()), path, Kit()).deck().splitlines()
    assert [line for line in lines if line.startswith("x") and not line.startswith("xdrive")] == [
        "x1 a1 a_n1 b b_n y1 y_n1 vdd vss npx_xor2",
        "x2 y1 y_n1 b b_n y2 y_n2 vdd vss npx_xor2",
        "x3 y2 y_n2 b b_n y3 y_n3 vdd vss npx_xor2",
    ]
    assert "xdrive_a drive_a a1 vdd vss inv_y" in lines and "xdrive_a_n drive_a_n a_n1 vdd vss inv_y" in lines
    assert "vhold_b b 0 1.2" in lines and "vhold_b_n b_n 0 0" in lines
    assert all(line in lines for line in strike_source("y2"))


def test_stage_delay_and_critical_charge_of_the_schematic(tmp_path, typ):
    # the schematic stands in for the extracted netlist to keep the run short
    path = tmp_path / "npx_xor2.spice"
    shutil.copy(ROOT / "cells" / "npx_xor2.spice", path)
    result = Chain("npx_xor2", project_setting(typ, Kit()), path, Kit()).run(tmp_path / "run", strike=True)
    assert result["delay"] > 0
    assert result["delay"] == max(edge["delay"] for edge in result["edges"])
    assert sorted((edge["output"], edge["direction"]) for edge in result["edges"]) == [
        ("Y", "fall"), ("Y", "rise"), ("Y_N", "fall"), ("Y_N", "rise")]
    assert not result["no_upset"] and not result["floor_upset"]
    low, high = result["bracket"]
    assert low < result["charge_fc"] < high
    assert result["strike"]["output"] == "Y" and result["strike"]["edge"] == "A rises with B high"
    assert result["runs"] == len(result["strikes"]) == 2 + HALVINGS
    assert result["transients"] == 2 + result["runs"]

    # the strike pulls the node held high down: a tiny charge leaves it high, the ceiling upsets it
    strikes = {run["charge_fc"]: run for run in result["strikes"]}
    assert not strikes[FLOOR]["upset"] and strikes[FLOOR]["levels"]["Y"] > 0.95 * VDD
    assert strikes[CEILING]["upset"] and strikes[CEILING]["levels"]["Y"] < VDD / 2
    assert all(run["seconds"] > 0 for run in result["strikes"])


def test_strike_pulse_carries_its_charge(tmp_path, kit):
    deck = "\n".join(["* strike charge", "vsense n 0 0", *strike_source("n"), ".end"]) + "\n"
    at, charge = 0.1e-9, 8.5
    session = Session(tmp_path / "run", deck, bench.init_lines(kit))
    try:
        values = session.values([strike_command(charge, at), fine_command(at), f"tran {TRAN_STEP:g} {at + WINDOW:g} 0 {TRAN_STEP:g}",
                                 f"meas tran drawn integ i(vsense) from=0 to={at + WINDOW:g}",
                                 f"meas tran early integ i(vsense) from=0 to={at + 50e-12:g}"], ["drawn", "early"])
    finally:
        session.close()
    # the source draws the charge out of its node, which flows back in through vsense
    assert -values["drawn"] * 1e15 == pytest.approx(charge, rel=0.01)
    # I (50 ps (1 - 1/e) - 5 ps (1 - e^-10)) in the first 50 ps, with I = Q / 45 ps, tells the time constants apart
    early = charge / 45e-12 * (50e-12 * (1 - math.exp(-1)) - 5e-12 * (1 - math.exp(-10)))
    assert -values["early"] * 1e15 == pytest.approx(early, rel=0.01)
