import itertools
import json
import math
import re
import shutil

import pytest

from flupa import ROOT, netlist, usage
from flupa.char import bench, corners
from flupa.char.session import Session
from flupa.cli import main
from flupa.library import CELLS, lookup
from flupa.rules import Kit
from flupa.study import StudyError, margins, stages
from flupa.study import run as study_run
from flupa.study.curves import (equation_one, greatest, least, read_sweep, read_table, square_law, switching_point,
                                unity_gain)
from flupa.study.margins import (CARRIES, RAMP, START, Carry, Setting, Study, carry_connections, deck, drive_levels,
                                  driver, edge_commands, edges, find_inverters, load_connections, load_side,
                                  output_levels, project_setting)

VDD = 1.2
CASES = ROOT / "tests" / "cases"


def logistic(vm, width, step=1e-3):
    """An inverting curve whose unity-gain points are known in closed form."""
    vin = [index * step for index in range(round(VDD / step) + 1)]
    vout = [VDD / (1 + math.exp((value - vm) / width)) for value in vin]
    return vin, vout


def test_unity_gain_of_a_known_curve():
    vin, vout = logistic(0.5, 0.1)
    # slope -(VDD / w) p (1 - p) = -1 where p (1 - p) = w / VDD
    p = (1 + math.sqrt(1 - 4 * 0.1 / VDD)) / 2
    offset = 0.1 * math.log(1 / p - 1)
    v_il, v_ih = unity_gain(vin, vout)
    assert v_il == pytest.approx(0.5 + offset, abs=1e-3)
    assert v_ih == pytest.approx(0.5 - offset, abs=1e-3)
    assert v_il < 0.5 < v_ih


def test_unity_gain_just_past_the_limit():
    # a peak slope of -1.02 has two unity-gain points, one of -0.98 has none
    assert len(unity_gain(*logistic(0.5, VDD / 4 / 1.02))) == 2
    with pytest.raises(StudyError, match="0 unity-gain points, not two"):
        unity_gain(*logistic(0.5, VDD / 4 / 0.98))


def test_a_shallow_curve_has_no_unity_gain_point():
    vin = [index * 0.01 for index in range(121)]
    with pytest.raises(StudyError, match="not two"):
        unity_gain(vin, [VDD - 0.5 * value for value in vin])


def test_a_curve_must_be_swept_upwards():
    with pytest.raises(StudyError, match="does not rise"):
        unity_gain([0.0, 0.2, 0.1, 0.3], [1.2, 1.0, 0.2, 0.0])


def test_unity_gain_exactly_on_a_midpoint_and_in_the_last_segment():
    # slopes -0.5, -1, -2, -1.5, -0.5 at midpoints 0.125 to 1.125
    vin = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25]
    vout = [1.25, 1.125, 0.875, 0.375, 0.0, -0.125]
    assert unity_gain(vin, vout) == (0.375, 1.0)


def test_unity_gain_exactly_on_the_last_midpoint():
    # slopes -0.5, -2, -1.5, -1
    vin = [0.0, 0.25, 0.5, 0.75, 1.0]
    vout = [1.0, 0.875, 0.375, 0.0, -0.25]
    v_il, v_ih = unity_gain(vin, vout)
    assert v_il == pytest.approx(0.125 + 0.25 / 3, abs=1e-12)
    assert v_ih == 0.875


def test_one_exact_unity_gain_point_is_counted_once():
    # slopes -0.5, -1, -2, -3: the curve reaches -1 once and never comes back
    vin = [0.0, 0.25, 0.5, 0.75, 1.0]
    vout = [1.5, 1.375, 1.125, 0.625, -0.125]
    with pytest.raises(StudyError, match="1 unity-gain point, not two"):
        unity_gain(vin, vout)


def test_switching_point_exactly_on_a_grid_point():
    vin = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert switching_point(vin, [1.0, 0.75, 0.5, 0.25, 0.0]) == 0.5
    assert switching_point(vin, [1.5, 1.25, 1.0, 1.0, 1.0]) == 1.0


def test_switching_point_in_the_last_segment():
    vin = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert switching_point(vin, [1.5, 1.25, 1.0, 1.0, 0.75]) == 0.875


def test_switching_point_of_a_known_curve():
    vin, vout = logistic(0.45, 0.05)
    crossing = switching_point(vin, vout)
    assert VDD / (1 + math.exp((crossing - 0.45) / 0.05)) == pytest.approx(crossing, abs=1e-3)
    with pytest.raises(StudyError, match="never crosses"):
        switching_point(vin, [value + 2 for value in vout])


def test_square_law_fit_of_a_known_device():
    vgs = [index * 0.002 for index in range(601)]
    current = [0.5 * 2e-4 * max(0.0, value - 0.4) ** 2 for value in vgs]
    vth, beta = square_law(vgs, current)
    assert vth == pytest.approx(0.4, abs=2e-3)
    assert beta == pytest.approx(2e-4, rel=1e-3)
    with pytest.raises(StudyError, match="never rises"):
        square_law(vgs, [1e-6] * len(vgs))


def test_equation_one_against_a_hand_calculation():
    # sqrt(0.07) = 0.264575; (0.264575 * (1.2 - 0.41) + 0.42) / 1.264575 = 0.629014 / 1.264575
    assert equation_one(1.2, 0.42, 0.41, 0.07) == pytest.approx(0.49741, abs=1e-5)
    assert equation_one(1.2, 0.42, -0.41, 0.07) == pytest.approx(0.49741, abs=1e-5)
    # a stronger pMOS pulls the switching point up
    assert equation_one(1.2, 0.42, 0.41, 0.28) > equation_one(1.2, 0.42, 0.41, 0.07)
    with pytest.raises(StudyError, match="K must be positive"):
        equation_one(1.2, 0.42, 0.41, 0.0)


def test_least_and_greatest_in_both_orders():
    for order in ((("a", 0.61), ("b", 0.55)), (("b", 0.55), ("a", 0.61))):
        assert least(order) == ("b", 0.55)
        assert greatest(order) == ("a", 0.61)
    assert least([("a", 0.5), ("b", 0.5)]) == ("a", 0.5)
    with pytest.raises(StudyError):
        least([])
    with pytest.raises(StudyError):
        greatest([])


def edge(label, output, direction, level, rail="A"):
    return {"label": label, "moved": {output: {"direction": direction, "level": level, "dc": 0.99, "rail": rail}}}


def test_v_oh_is_the_least_rise_and_v_ol_the_greatest_fall_in_both_orders():
    edges = [edge("A rises", "Y_N", "rise", 0.70, "A"), edge("B rises", "Y_N", "rise", 0.55, "B"),
             edge("A falls", "Y_N", "fall", 0.002, "A"), edge("B falls", "Y_N", "fall", 0.004, "B_N")]
    for order in (edges, edges[::-1]):
        found = output_levels("Y_N", order)
        assert (found["v_oh"], found["v_oh_edge"], found["v_oh_rail"]) == (0.55, "B rises", "B")
        assert (found["v_ol"], found["v_ol_edge"], found["v_ol_rail"]) == (0.004, "B falls", "B_N")


def test_an_inverter_whose_input_never_rises_fails():
    with pytest.raises(StudyError, match="no input edge raises the input of the inverter driving Y"):
        output_levels("Y", [edge("A falls", "Y", "fall", 0.0)])


GARBLED = [
    (" 0.0 1.2\n 0.1 1.1\n 0.2 nan\n", "line 3 holds a value that is not finite"),
    (" 0.0 1.2\n 0.1 1.1\n Error: no such vector\n", "line 3 is not numbers"),
    (" 0.0 1.2 0.5\n", "3 values, not 2"),
    (" 0.0 1.2\n 0.1 1.1\n", "too few"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_read_table_fails_on_garbled_output(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        read_table(path)


def test_a_sweep_broken_off_short_of_either_end_fails(tmp_path):
    path = tmp_path / "vtc.txt"

    def sweep(first, last):
        path.write_text("".join(f" {value:.6e} 0.5\n" for value in (first, 0.6, last)))
        return read_sweep(path, 0, VDD, 2e-3)
    assert sweep(0.0, VDD - 0.9e-3)[0][-1] == VDD - 0.9e-3
    with pytest.raises(StudyError, match="runs from 0 to 1.1989 V, not from 0 to 1.2 V"):
        sweep(0.0, VDD - 1.1e-3)
    with pytest.raises(StudyError, match="runs from 0.0011 to 1.2 V"):
        sweep(1.1e-3, VDD)


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="no curve"):
        read_table(tmp_path / "curve.txt")


def test_extracted_inverters_and_the_driver():
    cell = netlist.read(ROOT / "cells" / "npx_xor2.spice")
    inverters = find_inverters(cell)
    assert [(inverter.output, inverter.node, inverter.widths) for inverter in inverters] == [
        ("Y", "Q_N", (4.0, 1.0)), ("Y_N", "Q", (4.0, 1.0))]
    assert driver(inverters).output == "Y"
    with pytest.raises(StudyError, match="no restoring inverter at the library's sizing"):
        driver(inverters, {"inverter_n": 0.8, "inverter_p": 0.3})


def test_extracted_netlist_with_parasitics_and_other_cells(tmp_path):
    text = (ROOT / "cells" / "npx_and2.spice").read_text().replace(".ends", "C1 Q VSS 1.5e-16\n.ends")
    other = ".subckt other A B\nR1 A B 100\n.ends\n"
    cell = netlist.parse(other + text, "cells.spice", name="npx_and2", parasitics=True)
    assert cell.name == "npx_and2" and len(cell.devices) == 8
    with pytest.raises(netlist.NetlistError, match="unreadable line: C1"):
        netlist.parse(text, "cells.spice")
    with pytest.raises(netlist.NetlistError, match="no .subckt npx_or2"):
        netlist.parse(other + text, "cells.spice", name="npx_or2", parasitics=True)


def test_load_takes_the_outputs_on_its_first_pair():
    ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
    inputs = ["A", "A_N", "B", "B_N"]
    nets, held = load_connections(ports, inputs, ["Y", "Y_N"], {"B": 0, "B_N": 1})
    assert nets == ["y", "y_n", "load_b", "load_b_n", "load_y", "load_y_n", "vdd", "vss"]
    assert held == {"load_b": 0, "load_b_n": 1}
    with pytest.raises(StudyError, match="no held value for the load's B_N"):
        load_connections(ports, inputs, ["Y", "Y_N"], {"B": 1})


CMP42_PORTS = ["X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI", "CI_N", "S", "S_N", "C", "C_N", "CO",
               "CO_N", "VDD", "VSS"]


def test_the_carry_takes_ci_from_its_co_and_its_x1_from_the_ci_drivers():
    inputs = CMP42_PORTS[:10]
    nets, held, driven = carry_connections(CMP42_PORTS, inputs, CMP42_PORTS[10:16], CARRIES["npx_cmp42"])
    connected = dict(zip(CMP42_PORTS, nets))
    assert (connected["CO"], connected["CO_N"]) == ("ci", "ci_n")
    assert driven == {"CI": "carry_x1", "CI_N": "carry_x1_n"}
    assert (connected["X1"], connected["X1_N"]) == ("carry_x1", "carry_x1_n")
    assert held == {"carry_x2": 1, "carry_x2_n": 0, "carry_x3": 0, "carry_x3_n": 1, "carry_x4": 0, "carry_x4_n": 1,
                    "carry_ci": 0, "carry_ci_n": 1}
    assert connected["S"] == "carry_s" and connected["VDD"] == "vdd"


@pytest.mark.parametrize("carry, message", [
    (Carry("CI", "CO", "X1", (("X2", 1), ("X3", 0), ("X4", 0))), "no value for CI CI_N"),
    (Carry("CI", "CO", "X1", (("X2", 1), ("X3", 0), ("X4", 0), ("CI", 0), ("CO", 1))), "holds CO"),
    (Carry("CI", "Y", "X1", (("X2", 1), ("X3", 0), ("X4", 0), ("CI", 0))), "no pair Y"),
])
def test_a_carry_that_leaves_a_pin_open_or_names_no_pair_is_refused(carry, message):
    with pytest.raises(StudyError, match=message):
        carry_connections(CMP42_PORTS, CMP42_PORTS[:10], CMP42_PORTS[10:16], carry)


def test_the_carry_deck_drives_the_second_cell_and_guesses_its_input(tmp_path, typ):
    study = Study("npx_cmp42", project_setting(typ, Kit()), stand_in(tmp_path, "npx_cmp42"), Kit(), carry=True)
    lines = study.deck().splitlines()
    assert "xdrive_ci drive_ci carry_x1 vdd vss inv_p1" in lines
    carry = next(line.split() for line in lines if line.startswith("xcarry "))
    assert carry[15:17] == ["ci", "ci_n"] and carry[-1] == "npx_cmp42"
    assert "v(carry_x1)=0" in next(line for line in lines if line.startswith(".nodeset"))
    with pytest.raises(StudyError, match="npx_fa_ll has no carry output"):
        Study("npx_fa_ll", project_setting(typ, Kit()), stand_in(tmp_path, "npx_fa_ll"), Kit(), carry=True)


# cells of one stage, whose load's pass devices are gated by held pins alone
ONE_STAGE_CELLS = ("npx_and2", "npx_or2", "npx_xor2")


@pytest.mark.parametrize("name", ONE_STAGE_CELLS)
def test_load_conducts_from_both_rails_of_its_driven_pair(tmp_path, typ, name):
    netlist_path = tmp_path / f"{name}.spice"
    shutil.copy(ROOT / "cells" / f"{name}.spice", netlist_path)
    study = Study(name, project_setting(typ, Kit()), netlist_path, Kit())
    text = study.deck()
    nets = next(line.split()[1:-1] for line in text.splitlines() if line.startswith("xload "))
    held = {}
    for line in text.splitlines():
        if line.startswith("vhold_"):
            words = line.split()
            held[words[1]] = float(words[3]) / study.vdd
    connected = dict(zip(study.cell.ports, nets))
    driven = [port for port, net in connected.items() if net in ("y", "y_n")]
    assert sorted(driven) == ["A", "A_N"]
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice")
    high = {port for port, net in connected.items() if held.get(net) == 1} | {"VDD"}
    for pin in driven:
        on = [device.name for device in schematic.devices
              if device.kind == "n" and pin in (device.source, device.drain) and device.gate in high]
        assert on, f"{name}: no pass device from {pin} conducts in the load"


# B high comes first, so npx_xor2, which conducts either way, keeps it
LOAD_SIDES = {"npx_and2": {"B": 1, "B_N": 0}, "npx_or2": {"B": 0, "B_N": 1}, "npx_xor2": {"B": 1, "B_N": 0},
              "npx_fa_ll": {"CI": 1, "CI_N": 0}, "npx_cmp42": {"X4": 1, "X4_N": 0, "CI": 1, "CI_N": 0}}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_load_side_of_each_cell(name):
    kind = CELLS[name]
    found = load_side(netlist.read(ROOT / "cells" / f"{name}.spice"), kind.inputs, list(kind.outputs))
    assert found == LOAD_SIDES[name]


@pytest.mark.parametrize("name", ["npx_fa_ll", "npx_cmp42"])
def test_the_adders_load_conducts_from_every_driven_pass_input_in_every_state(name):
    # the driven pairs also switch the load's gates, so every state of them is tried
    kind = CELLS[name]
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice")
    pairs = list(netlist.pairs(kind.inputs).items())[:len(netlist.pairs(list(kind.outputs)))]
    driven = [pin for pair in pairs for pin in pair if netlist.pass_devices(schematic, pin)]
    assert driven
    found = stages.stages(schematic)
    for values in itertools.product((0, 1), repeat=len(pairs)):
        state = dict(LOAD_SIDES[name])
        for (true, false), value in zip(pairs, values):
            state[true], state[false] = value, 1 - value
        levels = stages.values(found, state)
        for pin in driven:
            assert any(levels.get(gate) == 1 for gate, _ in netlist.pass_devices(schematic, pin)), (name, pin, state)


def test_a_load_that_conducts_in_no_side_state_fails():
    schematic = netlist.read(CASES / "split_load.spice")
    with pytest.raises(StudyError, match="split_load: no state of B turns on a pass device from each of A A_N"):
        load_side(schematic, ["A", "A_N", "B", "B_N"], ["Y", "Y_N"])
    with pytest.raises(StudyError, match="no dual-rail output"):
        load_side(schematic, ["A", "A_N", "B", "B_N"], ["Y"])


def test_a_missing_schematic_fails(tmp_path, typ, monkeypatch):
    netlist_path = tmp_path / "npx_or2.spice"
    shutil.copy(ROOT / "cells" / "npx_or2.spice", netlist_path)
    monkeypatch.setattr("flupa.study.margins.ROOT", tmp_path)
    with pytest.raises(StudyError, match="no schematic"):
        Study("npx_or2", project_setting(typ, Kit()), netlist_path, Kit())


def pwl(command):
    points = [float(word) for word in command.split("[ ")[1].split(" ]")[0].split()]
    return points[0::2], points[1::2]


def test_every_driver_wave_runs_forward_and_ramps_over_ramp():
    inputs = lookup("npx_xor2").inputs
    pairs = netlist.pairs(inputs)
    count = 0
    for event in edges(inputs):
        start = drive_levels(event.state(pairs), VDD)
        end = drive_levels(event.state(pairs, after=True), VDD)
        commands = {command.split("[pwl]")[0]: command for command in edge_commands(start, end)}
        assert sorted(commands) == sorted(f"alter @vdrive_{pin.lower()}" for pin in inputs)
        for pin in inputs:
            command = commands[f"alter @vdrive_{pin.lower()}"]
            times, levels = pwl(command)
            assert all(later > earlier for earlier, later in zip(times, times[1:])), command
            assert (levels[0], levels[-1]) == pytest.approx((start[pin], end[pin]))
            if start[pin] != end[pin]:
                moving = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
                assert len(moving) == 1, command
                assert times[moving[0] - 1] == pytest.approx(START)
                assert times[moving[0]] - times[moving[0] - 1] == pytest.approx(RAMP)
                count += 1
    # every edge moves exactly one pair, both of its rails
    assert count == 2 * len(list(edges(inputs)))


def test_drivers_start_in_the_first_legal_state():
    kind = lookup("npx_or2")
    schematic = netlist.read(ROOT / "cells" / "npx_or2.spice")
    inverters = find_inverters(schematic)
    drive = driver(inverters)
    side = load_side(schematic, kind.inputs, list(kind.outputs))
    setting = Setting("typ", VDD, ("* models",))
    lines = deck("npx_or2", schematic.ports, kind.inputs, list(kind.outputs), "npx_or2.spice", drive,
                 setting, side).splitlines()
    assert f".subckt inv_{drive.key} in out VDD VSS" in lines
    first = next(netlist.legal_states(kind.inputs))
    assert all(first[true] != first[false] for true, false in netlist.pairs(kind.inputs).items())
    for pin in kind.inputs:
        node = pin.lower()
        assert f"xdrive_{node} drive_{node} {node} vdd vss inv_{drive.key}" in lines
        source = next(line for line in lines if line.startswith(f"vdrive_{node} "))
        level = float(source.split("pwl(")[1].split()[1])
        # the driver inverts, so the pin sits at the complement of its input
        assert 1 - level / VDD == first[pin], source


@pytest.fixture(scope="module")
def typ():
    return corners.load()["typ"]


def test_a_missing_extracted_netlist_fails(tmp_path, typ, capsys):
    setting = project_setting(typ, Kit())
    with pytest.raises(StudyError, match="no extracted netlist"):
        Study("npx_and2", setting, tmp_path / "none.spice", Kit())
    assert main(["nm", "npx_and2", "--corner", "typ", "--build", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_signoff_mode_needs_its_environment(tmp_path):
    with pytest.raises(StudyError, match="not run by signoff: SIGNOFF_CORNER"):
        study_run.signoff_setting({})
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2 V", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(StudyError, match="not a number"):
        study_run.signoff_setting(environment)
    environment["SIGNOFF_VDD"] = "1.2"
    setting, netlist_path, folder = study_run.signoff_setting(environment)
    assert (setting.name, setting.vdd, folder) == ("typ", 1.2, tmp_path)
    assert main(["vm", "npx_and2", "npx_or2", "--signoff"]) == 2


def test_pass_node_at_one_nanosecond_is_below_its_dc_level(tmp_path, typ):
    # the schematic stands in for the extracted netlist to keep the run short
    netlist_path = tmp_path / "npx_and2.spice"
    shutil.copy(ROOT / "cells" / "npx_and2.spice", netlist_path)
    result = Study("npx_and2", project_setting(typ, Kit()), netlist_path, Kit()).run(tmp_path / "run")
    for output, item in result["inverters"].items():
        assert 0.3 < item["v_oh"] < item["v_oh_dc"] - 0.1, output
        assert item["v_il"] < item["vm"] < item["v_ih"]
        assert abs(item["eq1"] - item["vm"]) < 0.03
    lines = study_run.noise_lines(result)
    assert any(line.startswith("nm_h_pct = ") for line in lines)
    assert not [line for line in lines if "=" in line and not line.startswith("#") and len(line.split(" = ")) != 2]


def test_signoff_bench_prints_both_rows_and_records_its_usage(tmp_path, typ, monkeypatch, capsys):
    netlist_path = tmp_path / "cells.spice"
    shutil.copy(ROOT / "cells" / "npx_and2.spice", netlist_path)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(bench.model_lines(typ, Kit())) + "\n")
    for name, value in {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    assert main(["nm", "npx_and2", "--signoff"]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed if not line.startswith("#")]
    assert "nm_h_pct" in names and "nm_l_pct" in names and "vm_error_pct" in names
    result = json.loads((tmp_path / "study" / "result.json").read_text())
    record = usage.read(tmp_path / usage.NAME)
    assert record["runs"] == result["runs"]["transients"] + result["runs"]["points"] + result["runs"]["sweeps"]
    assert result["runs"]["transients"] == len(result["edges"]) and result["runs"]["sweeps"] == 3
    assert record["user"] + record["system"] >= result["seconds"] > 0


def test_report_counts_core_minutes():
    def result(seconds):
        return {"cell": "npx_and2", "corner": "typ", "describe": "tt", "seconds": seconds, "edges": [{}] * 4,
                "edge_count": 8}
    assert study_run.report([result(45.0), result(45.0)], lambda item: [], 31.6) == [
        "# npx_and2 at typ (tt): 4 of 8 edges, 0.75 core-minutes",
        "# npx_and2 at typ (tt): 4 of 8 edges, 0.75 core-minutes",
        "# 2 cell and corner runs, 1.50 core-minutes, 32 s wall"]
    assert study_run.report([result(30.0), result(96.0)], lambda item: [], 70.0)[-1] == \
        "# 2 cell and corner runs, 2.10 core-minutes, 70 s wall"


def test_charging_estimate_against_a_constant_current(tool):
    pass_charge = tool("pass_charge")
    volts = [index * 0.01 for index in range(121)]
    # 1 uA into 1 fF rises 1 V/ns
    assert pass_charge.level_after(volts, [1e-6] * 121, 1e-15, 0.5e-9) == pytest.approx(0.5)
    assert pass_charge.level_after(volts, [1e-6] * 121, 2e-15, 0.5e-9) == pytest.approx(0.25)
    stopping = [1e-6 if volt < 0.6 else 0.0 for volt in volts]
    assert pass_charge.level_after(volts, stopping, 1e-15, 2e-9) == pytest.approx(0.6)
    with pytest.raises(ValueError, match="end of the sweep"):
        pass_charge.level_after(volts, [1e-6] * 121, 1e-15, 2e-9)


def test_charging_estimate_needs_its_netlist_and_device(tmp_path, capsys, tool):
    pass_charge = tool("pass_charge")
    assert pass_charge.main(["npx_xor2", "X7", "--cap", "7", "--build", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    (tmp_path / "extracted").mkdir()
    shutil.copy(ROOT / "cells" / "npx_xor2.spice", tmp_path / "extracted" / "npx_xor2.spice")
    assert pass_charge.main(["npx_xor2", "X99", "--cap", "7", "--build", str(tmp_path)]) == 2
    assert "no device X99" in capsys.readouterr().err


def test_study_figures_need_every_run(tmp_path, capsys, tool):
    study_figures = tool("study_figures")
    assert study_figures.main(["--build", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no run" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_study_tables_hold_no_substitution_reference(tool):
    study_figures = tool("study_figures")
    item = {"node": "Q_N", "v_il": 0.39, "v_ih": 0.54, "v_oh": 0.69, "v_oh_dc": 0.99, "v_ol": 0.0, "vm": 0.48,
            "eq1": 0.5, "vthn": 0.42, "vthp": -0.41, "k": 0.07, "v_oh_edge": "B falls with A low"}
    text = study_figures.tables({("npx_or2", "typ"): {"vdd": VDD, "inverters": {"Y": item}}}, "make study, test")
    # reStructuredText reads |name| as a substitution, which fails the document
    assert "|" not in text
    assert "abs(VThp)" in text


def test_a_curve_left_by_an_earlier_run_is_removed(tmp_path, typ, monkeypatch):
    netlist_path = tmp_path / "npx_and2.spice"
    shutil.copy(ROOT / "cells" / "npx_and2.spice", netlist_path)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "vtc_y.txt").write_text(" 0.0 1.2\n 0.6 0.6\n 1.2 0.0\n")
    study = Study("npx_and2", project_setting(typ, Kit()), netlist_path, Kit())

    def stop(self, session, folder):
        assert not (folder / "vtc_y.txt").exists()
        raise StudyError("stopped after the check")
    monkeypatch.setattr(Study, "curves", stop)
    with pytest.raises(StudyError, match="stopped after the check"):
        study.run(folder)


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "npx_and2.spice", folder / "extracted" / "npx_and2.spice")
    return folder


@pytest.mark.parametrize("command", ["nm", "vm"])
def test_run_folder_in_the_way(build, capsys, command):
    (build / "study").write_text("not a folder")
    assert main([command, "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error == f"flupa: cannot write to {build / 'study' / 'npx_and2' / 'typ'}: Not a directory\n"


@pytest.mark.parametrize("command", ["nm", "vm"])
def test_read_only_build_folder(build, capsys, refuse_folders, command):
    refuse_folders(build / "study")
    assert main([command, "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error == f"flupa: cannot write to {build / 'study' / 'npx_and2' / 'typ'}: Permission denied\n"


def test_study_result_in_the_way(build, typ, monkeypatch):
    folder = build / "study" / "npx_and2" / "typ"
    (folder / "result.json").mkdir(parents=True)
    monkeypatch.setattr(Study, "run", lambda self, folder: {"cell": self.name})
    with pytest.raises(StudyError, match=re.escape(f"cannot write to {folder}: Is a directory")):
        study_run._job("npx_and2", project_setting(typ, Kit()), build / "extracted" / "npx_and2.spice", folder)


# cells of more than one stage

def stages_of(name):
    return stages.stages(netlist.read(ROOT / "cells" / f"{name}.spice"))


def event_states(name, text):
    kind = lookup(name)
    pairs = netlist.pairs(kind.inputs)
    event = next(event for event in edges(kind.inputs) if margins.label(event) == text)
    return event.state(pairs), event.state(pairs, after=True)


def test_stage_depths_follow_the_restored_nets():
    depths = {output: stage.depth for output, stage in stages_of("npx_fa_ll").items()}
    assert depths == {"P": 1, "P_N": 1, "AB": 1, "AB_N": 1, "S": 2, "S_N": 2, "CO": 2, "CO_N": 2}
    depths = {output: stage.depth for output, stage in stages_of("npx_cmp42").items()}
    assert depths == {"P1": 1, "P1_N": 1, "X1B": 1, "X1B_N": 1, "M": 2, "M_N": 2, "CO": 2, "CO_N": 2,
                      "P2": 3, "P2_N": 3, "X4B": 1, "X4B_N": 1, "S": 4, "S_N": 4, "C": 4, "C_N": 4}
    assert {stage.depth for stage in stages_of("npx_xor2").values()} == {1}


def test_a_second_stage_is_timed_from_its_own_input():
    # A moves P, so the pass nodes of the sum stage start on P's edge and not on A's
    found = stages_of("npx_fa_ll")
    before, after = event_states("npx_fa_ll", "A rises with B low, CI low")
    moved = {move.output: move for move in stages.moves(found, before, after)}
    assert set(moved) == {"P", "P_N", "AB", "AB_N", "S", "S_N"}
    assert moved["S_N"].direction == "rise" and moved["S_N"].rails == ("P",)
    assert moved["S"].direction == "fall" and moved["S"].rails == ("P_N",)
    assert moved["P"].direction == "fall" and moved["P"].rails == ("A_N",)
    assert moved["P_N"].direction == "rise" and moved["P_N"].rails == ("A",)
    assert moved["AB"].rails == ("A_N",) and moved["AB_N"].rails == ("A",)
    # CI moves the same sum stage through its source, straight from the cell input
    before, after = event_states("npx_fa_ll", "CI rises with A low, B low")
    moved = {move.output: move for move in stages.moves(found, before, after)}
    assert set(moved) == {"S", "S_N"} and moved["S_N"].rails == ("CI",)


def test_a_node_moved_through_gate_and_source_is_timed_from_both():
    # X4 feeds the carry mux of npx_cmp42 both as data, through X4B, and as its select, through P2
    found = stages_of("npx_cmp42")
    before, after = event_states("npx_cmp42", "X4 rises with X1 low, X2 low, X3 high, CI low")
    moved = {move.output: move for move in stages.moves(found, before, after)}
    assert set(moved) == {"P2", "P2_N", "X4B", "X4B_N", "S", "S_N", "C", "C_N"}
    assert moved["C_N"].direction == "rise" and set(moved["C_N"].rails) == {"X4B", "P2_N"}
    assert moved["C"].direction == "fall" and set(moved["C"].rails) == {"X4B_N", "P2"}
    assert moved["X4B"].rails == ("X4_N",) and moved["X4B_N"].rails == ("X4",)
    assert moved["S"].rails == ("P2_N",) and moved["P2"].rails == ("X4",)


def test_the_latest_crossing_times_a_node_in_both_orders():
    for crossings in ({"X4": 0.25e-9, "P2_N": 0.61e-9}, {"P2_N": 0.61e-9, "X4": 0.25e-9}):
        assert margins.latest(crossings) == ("P2_N", 0.61e-9)
    with pytest.raises(StudyError):
        margins.latest({})


def test_a_node_whose_stage_input_never_moves_fails():
    stage = stages_of("npx_fa_ll")["S"]
    before = {"P": 0, "P_N": 1, "CI": 0, "CI_N": 1, "QS_N": 0}
    after = dict(before, QS_N=1)
    with pytest.raises(StudyError, match=r"pass node QS_N rises while no input of its stage \(P_N CI_N P CI\) moves"):
        stages.driving_rails(stage, before, after)


def test_a_stage_that_feeds_itself_fails(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text(".subckt loop A A_N Y Y_N VDD VSS\n"
                    "XMQ1 Q Y_N A VSS sg13_lv_nmos w=2u l=0.13u\nXMQ2 Q Y A_N VSS sg13_lv_nmos w=2u l=0.13u\n"
                    "XMQ3 Q_N Y_N A_N VSS sg13_lv_nmos w=2u l=0.13u\nXMQ4 Q_N Y A VSS sg13_lv_nmos w=2u l=0.13u\n"
                    "XMN1 Y_N Q VSS VSS sg13_lv_nmos w=4u l=0.13u\nXMP1 Y_N Q VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                    "XMN2 Y Q_N VSS VSS sg13_lv_nmos w=4u l=0.13u\nXMP2 Y Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                    ".ends loop\n")
    with pytest.raises(StudyError, match="loop: the stage driving Y.* feeds its own input"):
        stages.stages(netlist.read(path))


def test_a_pass_node_without_a_level_fails():
    found = stages_of("npx_xor2")
    with pytest.raises(StudyError, match="pass node Q_N has no level at A=1 A_N=0 B=1 B_N=1: routes conduct both levels"):
        stages.values(found, {"A": 1, "A_N": 0, "B": 1, "B_N": 1})
    with pytest.raises(StudyError, match="no route conducts"):
        stages.values(found, {"A": 1, "A_N": 0, "B": 0, "B_N": 0})


def test_the_rails_of_one_stage_cells_are_the_moving_pair():
    # a one-stage cell is timed from the rail of the moving pair that moves the node's way
    for name in CELLS:
        kind = lookup(name)
        pairs = netlist.pairs(kind.inputs)
        found = stages_of(name)
        if any(stage.depth > 1 for stage in found.values()):
            continue
        for event in edges(kind.inputs):
            up = event.pair if event.rising else pairs[event.pair]
            down = pairs[event.pair] if event.rising else event.pair
            for move in stages.moves(found, event.state(pairs), event.state(pairs, after=True)):
                assert move.rails == ((up,) if move.direction == "rise" else (down,)), (name, margins.label(event))


def test_transients_run_longer_for_each_stage():
    assert margins.transient_stop(1) == margins.STOP
    assert margins.transient_stop(4) == pytest.approx(margins.STOP + 3 * margins.STAGE)
    with pytest.raises(StudyError, match="depths start at 1"):
        margins.transient_stop(0)


def test_load_side_of_cells_with_gate_only_inputs():
    # B of npx_fa_ll and X2 of npx_cmp42 drive gates only, and the driven pins' own pairs select a route
    found = {name: load_side(netlist.read(ROOT / "cells" / f"{name}.spice"), lookup(name).inputs, list(lookup(name).outputs))
             for name in ("npx_fa_ll", "npx_cmp42")}
    assert found == {"npx_fa_ll": {"CI": 1, "CI_N": 0}, "npx_cmp42": {"X4": 1, "X4_N": 0, "CI": 1, "CI_N": 0}}


def stand_in(tmp_path, name, text=None):
    path = tmp_path / f"{name}.spice"
    path.write_text(text if text is not None else (ROOT / "cells" / f"{name}.spice").read_text())
    return path


def test_an_extraction_that_renames_an_internal_net_fails(tmp_path, typ):
    schematic = (ROOT / "cells" / "npx_fa_ll.spice").read_text()
    path = stand_in(tmp_path, "npx_fa_ll", re.sub(r"\bP\b", "n7", schematic))
    with pytest.raises(StudyError, match="npx_fa_ll: the extracted inverter driving n7 is not in the schematic"):
        Study("npx_fa_ll", project_setting(typ, Kit()), path, Kit())
    path = stand_in(tmp_path, "npx_fa_ll", re.sub(r"\bQP_N\b", "n8", schematic))
    with pytest.raises(StudyError, match="npx_fa_ll: the extracted inverter driving P has input n8, the schematic QP_N"):
        Study("npx_fa_ll", project_setting(typ, Kit()), path, Kit())


class ScriptedSession:
    """Stands in for ngspice: each values() call takes the next table of figures."""

    def __init__(self, *tables):
        self.tables = list(tables)
        self.commands = []

    def values(self, commands, names):
        self.commands += commands
        table = self.tables.pop(0)
        return {name: table[name] for name in names}

    def run(self, commands):
        self.commands += commands
        return []


def cmp42_edge(tmp_path, typ, text, settings=margins.SETTINGS.full()):
    study = Study("npx_cmp42", project_setting(typ, Kit()), stand_in(tmp_path, "npx_cmp42"), Kit(), settings=settings)
    plan, _ = study.plan()
    item = next(item for item in plan if margins.label(item[1]) == text)
    levels = {margins.state_key(state): {output: 1.0 for output in study.stages}
              for state in netlist.legal_states(study.kind.inputs)}
    return study, item, levels


EDGE = "X4 rises with X1 low, X2 low, X3 high, CI low"


def test_the_transient_of_a_deep_edge_and_its_readings(tmp_path, typ):
    study, item, levels = cmp42_edge(tmp_path, typ, EDGE)
    ends = {"e_x4": 1.2, "e_x4_n": 0.0, "e_x4b": 1.2, "e_x4b_n": 0.0, "e_p2": 0.0, "e_p2_n": 1.2}
    times = {"t_x4_rise": 0.125e-9, "t_x4_n_fall": 0.126e-9, "t_x4b_rise": 0.21e-9, "t_x4b_n_fall": 0.22e-9,
             "t_p2_fall": 0.31e-9, "t_p2_n_rise": 0.33e-9}
    readings = {f"at_{output.lower()}": 0.6 for output in study.stages}
    session = ScriptedSession(ends, times, readings)
    found = study.transients(session, levels, [item])[0]
    assert f"tran {margins.TRAN_STEP:.4g} {margins.transient_stop(4):.4g} 0 {study.settings.max_step:.4g}" in session.commands
    # QC rises through X4B and P2_N and is read 1 ns after the later of the two
    assert (found["moved"]["C_N"]["rail"], found["moved"]["C_N"]["time"]) == ("P2_N", 0.33e-9)
    assert "meas tran at_c_n find v(xdut.QC) at=1.33e-09" in session.commands
    assert (found["moved"]["C"]["rail"], found["moved"]["C"]["time"]) == ("P2", 0.31e-9)
    assert (found["moved"]["P2"]["rail"], found["moved"]["P2"]["time"]) == ("X4", 0.125e-9)


def test_a_rail_that_never_moves_fails(tmp_path, typ):
    study, item, levels = cmp42_edge(tmp_path, typ, EDGE)
    ends = {"e_x4": 1.2, "e_x4_n": 0.0, "e_x4b": 1.2, "e_x4b_n": 0.0, "e_p2": 1.2, "e_p2_n": 1.2}
    with pytest.raises(StudyError, match=re.escape(f"npx_cmp42: {EDGE}: P2 stands at 1.200 V at 3.35 ns, so it never "
                                                   "falls through VDD/2")):
        study.transients(ScriptedSession(ends), levels, [item])


def test_a_rail_that_has_not_moved_at_the_end_of_a_short_run_runs_again_before_it_fails(tmp_path, typ):
    study, item, levels = cmp42_edge(tmp_path, typ, EDGE, margins.SETTINGS)
    ends = {"e_x4": 1.2, "e_x4_n": 0.0, "e_x4b": 1.2, "e_x4b_n": 0.0, "e_p2": 1.2, "e_p2_n": 1.2}
    session = ScriptedSession(ends, ends)
    with pytest.raises(StudyError, match=re.escape("P2 stands at 1.200 V at 3.35 ns")):
        study.transients(session, levels, [item])
    assert [line.split()[2] for line in session.commands if line.startswith("tran ")] == ["2.85e-09", "3.35e-09"]


def test_a_rail_that_crosses_too_late_fails(tmp_path, typ):
    study, item, levels = cmp42_edge(tmp_path, typ, EDGE)
    ends = {"e_x4": 1.2, "e_x4_n": 0.0, "e_x4b": 1.2, "e_x4b_n": 0.0, "e_p2": 0.0, "e_p2_n": 1.2}
    # 2.35 ns leaves exactly 1 ns to the end of the transient, and 1 ps more is past it
    times = {"t_x4_rise": 0.125e-9, "t_x4_n_fall": 0.126e-9, "t_x4b_rise": 0.21e-9, "t_x4b_n_fall": 0.22e-9,
             "t_p2_fall": 0.31e-9, "t_p2_n_rise": 2.35e-9}
    readings = {f"at_{output.lower()}": 0.6 for output in study.stages}
    study.transients(ScriptedSession(ends, times, readings), levels, [item])
    times["t_p2_n_rise"] = 2.351e-9
    with pytest.raises(StudyError, match="moves P2_N through VDD/2 at 2.351 ns, too late to read QC 1 ns later within 3.35 ns"):
        study.transients(ScriptedSession(ends, times, readings), levels, [item])


def test_dc_levels_must_agree_with_the_schematic(tmp_path, typ):
    study = Study("npx_fa_ll", project_setting(typ, Kit()), stand_in(tmp_path, "npx_fa_ll"), Kit())
    levels = {}
    for state in netlist.legal_states(study.kind.inputs):
        logic = stages.values(study.stages, state)
        levels[margins.state_key(state)] = {output: 0.9 * logic[stage.node] for output, stage in study.stages.items()}
    study.check_levels(levels)
    state = {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "CI": 0, "CI_N": 1}
    levels[margins.state_key(state)]["CO"] = 0.129
    with pytest.raises(StudyError, match="npx_fa_ll: pass node QCO_N sits at 0.129 V at A=1 B=0 CI=0, where the schematic gives 1"):
        study.check_levels(levels)


def test_the_sum_stage_is_read_after_its_own_input_in_a_run(tmp_path):
    # the schematic stands in for the extracted netlist to keep the run short
    slow = corners.load()["slow"]
    study = Study("npx_fa_ll", project_setting(slow, Kit()), stand_in(tmp_path, "npx_fa_ll"), Kit())
    plan, total = study.plan()
    item = next(item for item in plan if margins.label(item[1]) == "B falls with A low, CI low")
    session = Session(tmp_path / "run", study.deck(), bench.init_lines(Kit()))
    try:
        levels = study.levels(session)
        study.check_levels(levels)
        found = study.transients(session, levels, [item])[0]
        cell_input = session.values(["meas tran t_b_n when v(b_n)=0.54 rise=1"], ["t_b_n"])["t_b_n"]
        early = session.values([f"meas tran early find v(xdut.QS_N) at={cell_input + margins.AFTER:.6g}"], ["early"])["early"]
    finally:
        session.close()
    assert total == 24 and len(plan) == 24
    moved = found["moved"]["S"]
    assert (moved["direction"], moved["rail"]) == ("rise", "P_N")
    # P_N crosses well after B_N, and a reading timed from B_N finds another level
    assert moved["time"] - cell_input > 0.1e-9
    assert abs(early - moved["level"]) > 0.005


def test_inverter_copy_renames_an_inner_net_spelt_in_lower_case():
    # the extraction spells the restored net P of npx_fa_ll as p, while the study names it as the schematic does
    devices = [netlist.Device("X6", "n", "p", "qp_n", "VSS", "VSS", 4.0, {"w": "4u"}),
               netlist.Device("X0", "p", "p", "qp_n", "VDD", "VDD", 1.0, {"w": "1u"})]
    inverter = margins.Inverter("P", "qp_n", devices[:1], devices[1:])
    lines = margins.inverter_lines(inverter)
    assert lines[1].split()[1:5] == ["out", "in", "VSS", "VSS"]
    assert lines[2].split()[1:5] == ["out", "in", "VDD", "VDD"]


def test_an_inverter_fed_straight_from_an_input_is_a_stage_of_its_own():
    found = stages.stages(netlist.read(ROOT / "tests" / "cases" / "series_buffer.spice"))
    assert {output: (stage.node, stage.depth) for output, stage in found.items()} == {
        "Z": ("A", 1), "Z_N": ("A_N", 1), "Y": ("Z_N", 2), "Y_N": ("Z", 2)}
    before, after = {"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}
    assert stages.values(found, after)["Y"] == 0
    moved = {move.output: move for move in stages.moves(found, before, after)}
    assert moved["Z"].direction == "rise" and moved["Z"].rails == ("A",)
    assert moved["Y"].direction == "rise" and moved["Y"].rails == ("Z_N",)


def test_a_two_level_stage_has_routes_through_both_levels_only():
    found = stages.stages(netlist.read(ROOT / "tests" / "cases" / "series_sum.spice"))
    stage = found["S_N"]
    assert stage.node == "QS" and stage.depth == 1
    assert sorted(stage.routes, key=lambda route: route.nets) == sorted([
        stages.Route(("CI_N", "B_N"), "A"), stages.Route(("CI_N", "B"), "A_N"),
        stages.Route(("CI", "B_N"), "A_N"), stages.Route(("CI", "B"), "A")], key=lambda route: route.nets)
    for values in ((0, 0, 0), (1, 0, 1), (1, 1, 0), (0, 1, 1)):
        state = {}
        for pin, value in zip(("A", "B", "CI"), values):
            state[pin], state[f"{pin}_N"] = value, 1 - value
        assert stages.values(found, state)["S"] == values[0] ^ values[1] ^ values[2]


class ScriptedBench:
    """A session in which every rail crosses VDD/2 at a given time and ends on its new side."""

    def __init__(self, vdd, directions, crossing):
        self.vdd, self.directions, self.crossing, self.stops = vdd, directions, crossing, []

    def values(self, commands, names):
        transient = [command for command in commands if command.startswith("tran ")]
        if transient:
            self.stops.append(float(transient[0].split()[2]))
            return {name: self.vdd if self.directions[name[2:]] == "rise" else 0.0 for name in names}
        if names[0].startswith("t_"):
            return {name: self.crossing for name in names}
        return {name: 0.7 for name in names}

    def run(self, commands):
        return []


def short_case(typ, tmp_path, late):
    netlist_path = tmp_path / "npx_and2.spice"
    shutil.copy(ROOT / "cells" / "npx_and2.spice", netlist_path)
    settings = margins.Settings(short=1.5e-9)
    study = Study("npx_and2", project_setting(typ, Kit()), netlist_path, Kit(), settings=settings)
    plan, _ = study.plan()
    entry = plan[0]
    directions = {bench.node(rail): move.direction for move in entry[2] for rail in move.rails}
    levels = {margins.state_key(state): {output: 0.0 for output in study.by_output}
              for state in netlist.legal_states(study.kind.inputs)}
    # the reading falls 1 ns after the crossing, so this puts it just past or just inside the short run
    session = ScriptedBench(typ.vdd, directions, 1.5e-9 - margins.AFTER + late)
    record = study.transients(session, levels, [entry])[0]
    return study, session, record


def test_a_reading_just_past_a_short_run_runs_the_edge_again_to_full_length(typ, tmp_path):
    study, session, record = short_case(typ, tmp_path, 1e-12)
    assert session.stops == pytest.approx([1.5e-9, margins.transient_stop(1)])
    assert study.lengthened == 1 and record["stop"] == pytest.approx(margins.transient_stop(1))


def test_a_reading_just_inside_a_short_run_is_taken(typ, tmp_path):
    study, session, record = short_case(typ, tmp_path, -1e-12)
    assert session.stops == pytest.approx([1.5e-9])
    assert study.lengthened == 0 and record["stop"] == pytest.approx(1.5e-9)


def test_a_reading_past_the_full_run_stops_the_bench(typ, tmp_path):
    with pytest.raises(StudyError, match="too late to read"):
        short_case(typ, tmp_path, margins.transient_stop(1) - 1.5e-9 + 1e-12)


def test_short_runs_grow_with_the_stages_that_an_edge_passes():
    settings = margins.Settings(short=1.5e-9)
    assert settings.stop([4, 4]) == pytest.approx(1.5e-9)
    assert settings.stop([1, 2, 4]) == pytest.approx(1.5e-9 + 3 * margins.STAGE)
    assert settings.stop([1]) == pytest.approx(1.5e-9)
    assert margins.Settings(short=3e-9).stop([1]) == pytest.approx(margins.transient_stop(1))
    assert margins.REFERENCE.stop([1, 4]) == pytest.approx(margins.transient_stop(4))
    assert margins.REFERENCE.options() == bench.OPTIONS
    assert margins.Settings(method="trap", gmin_first=True).options() == bench.OPTIONS.replace("gear", "trap") + " noopiter"
    with pytest.raises(ValueError, match="unknown integration method 'euler'"):
        margins.Settings(method="euler")
