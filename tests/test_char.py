import dataclasses
import json
import os
import re
import shutil
import signal
import stat
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from flupa import ROOT
from flupa.char import CharError, bench, corners, run
from flupa.char.bench import Event
from flupa.char.cell import (SHARE, Arc, Characteriser, choose, contenders, edge_energy, energy_shares, events, finalists,
                             full_search, leader, pin_capacitance, pin_power, quiet_events, scaled, search, settled, slowest,
                             supply_energy, when)
from flupa.char.session import Session
from flupa.cli import main

SMALL = {"slews": (0.05e-9, 0.2e-9), "loads": (2e-15, 8e-15)}


@pytest.fixture(scope="module")
def typ():
    return corners.load()["typ"]


def test_slowest_in_both_orders():
    assert slowest([("first", 1.0e-10), ("second", 2.0e-10)]) == "second"
    assert slowest([("second", 2.0e-10), ("first", 1.0e-10)]) == "second"
    assert slowest([("first", 1.0e-10), ("second", 1.0e-10)]) == "first"
    with pytest.raises(CharError):
        slowest([])


def figures(delay, drawn):
    return {"outputs": {"Y": {"delay": delay, "slew": 1e-10}}, "energy": 1e-14, "drawn": drawn}


def test_choice_takes_the_slower_side_state_in_both_orders():
    early = Event("A", True, (("B", 1),), "dc")
    late = Event("A", True, (("B", 1),), "own")
    for order in ((early, late), (late, early)):
        delays = {early: 1.5e-10, late: 1.6e-10}
        middle = {event: ({"Y": "rise"}, figures(delays[event], {})) for event in order}
        assert choose(middle) == {Arc("A", "Y", "rise"): late}


def test_capacitance_is_the_greatest_in_both_orders():
    pairs = {"A": "A_N"}
    low = Event("A", True, (), "dc")
    high = Event("A", False, (), "dc")
    charges = {low: {"A": 1.2e-15, "A_N": -2.4e-15}, high: {"A": -6.0e-15, "A_N": 3.6e-15}}
    for order in ((low, high), (high, low)):
        middle = {event: ({"Y": "rise"}, figures(1e-10, charges[event])) for event in order}
        found = pin_capacitance(middle, ["A", "A_N"], pairs, 1.2)
        assert found == pytest.approx({"A": 0.005, "A_N": 0.003})


def test_capacitance_needs_an_edge_on_every_pin():
    middle = {Event("A", True, (), "dc"): ({"Y": "rise"}, figures(1e-10, {"A": 1e-15, "A_N": 1e-15}))}
    with pytest.raises(CharError, match="no edge measured on B, B_N"):
        pin_capacitance(middle, ["A", "A_N", "B", "B_N"], {"A": "A_N", "B": "B_N"}, 1.2)


def test_history_edges_come_early_and_the_energy_window_starts_at_two_nanoseconds():
    pairs = {"A": "A_N", "B": "B_N"}
    event = Event("A", True, (("B", 1),), "B")
    timing = bench.waveforms(event, pairs, 1.2, 0.06e-9)
    assert timing.points["B"][0] == (0.0, 0.0)
    assert timing.points["B"][-1] == (1.0, 1.2)
    assert timing.points["A"][1] == (bench.START + bench.HISTORY, 0.0)
    own = bench.waveforms(Event("A", False, (("B", 0),), "own"), pairs, 1.2, 0.06e-9)
    assert [level for _, level in own.points["A"]] == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    assert own.stop == pytest.approx(bench.START + bench.HISTORY + 0.05e-9 + bench.SETTLE)
    assert own.window == pytest.approx((bench.START + bench.HISTORY, bench.START + bench.HISTORY + 0.05e-9 + 2e-9))


def test_unknown_corner(capsys):
    with pytest.raises(CharError, match="unknown corner 'nocorner' \\(corners: typ, slow\\)"):
        corners.select("typ,nocorner", corners.load())
    assert main(["char", "npx_and2", "--corner", "nocorner"]) == 2
    error = capsys.readouterr().err.strip()
    assert error == "flupa: unknown corner 'nocorner' (corners: typ, slow)"


def test_garbled_configuration(tmp_path):
    config = tmp_path / "npcpl.toml"
    config.write_text("[[corner]\nname = 'typ'\n")
    with pytest.raises(CharError, match="garbled configuration"):
        corners.load(config)
    config.write_text("[[corner]]\nname = 'typ'\nvdd = 1.2\nlib = ['lib/typ.lib']\n")
    with pytest.raises(CharError, match="lacks 'process'"):
        corners.load(config)


def test_missing_extracted_netlist(build, typ, capsys):
    (build / "extracted" / "npx_and2.spice").unlink()
    with pytest.raises(CharError, match="no extracted netlist .*npx_and2.spice \\(run signoff extract first\\)"):
        Characteriser("npx_and2", typ, build)
    assert main(["char", "and2", "--corner", "typ", "--build", str(build)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_netlist_without_subcircuit(build, typ):
    (build / "extracted" / "npx_and2.spice").write_text("* cut off\nX0 VDD q Y_N VDD sg13_lv_pmos w=0.3u l=0.13u\n")
    with pytest.raises(CharError, match="no .subckt"):
        Characteriser("npx_and2", typ, build)


def test_netlist_with_other_ports(build, typ):
    (build / "extracted" / "npx_and2.spice").write_text(".subckt npx_and2 A B Y VDD VSS\n.ends npx_and2\n")
    with pytest.raises(CharError, match="has ports A B Y VDD VSS"):
        Characteriser("npx_and2", typ, build)


def test_garbled_netlist_stops_ngspice(build, typ, tmp_path):
    path = build / "extracted" / "npx_and2.spice"
    path.write_text(path.read_text().replace("w=2u", "w=2u l=", 1))
    with pytest.raises(CharError, match="ngspice"):
        Characteriser("npx_and2", typ, build, **SMALL).run(tmp_path / "run")


def test_missing_lef(build, typ):
    (build / "lef" / "npx_and2.lef").unlink()
    with pytest.raises(CharError, match="no LEF"):
        Characteriser("npx_and2", typ, build)


def test_session_stops_on_an_error_line(build, typ, tmp_path):
    session = Characteriser("npx_and2", typ, build).session(tmp_path / "run")
    try:
        with pytest.raises(CharError, match="no such command"):
            session.run(["nosuchcommand"])
        with pytest.raises(CharError, match="gave no value for missing|checkvalid"):
            session.values(["op"], ["missing"])
    finally:
        session.close()


def test_one_cell_runs_but_leaves_the_library_alone(build, typ):
    results, written, lacking, _ = run.timed(["npx_and2"], [typ], build, jobs=1, grid=SMALL)
    assert written == []
    assert lacking == {"typ": ["npx_or2", "npx_xor2", "npx_fa_ll", "npx_cmp42"]}
    result = results[0]
    assert result["seconds"] > 0
    arcs = {(arc["related"], output): arc for output, view in result["outputs"].items() for arc in view["arcs"]}
    assert set(arcs) == {("A_N", "Y"), ("B", "Y"), ("A", "Y_N"), ("B", "Y_N")}
    for arc in arcs.values():
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for row in arc[table]:
                assert row[1] > row[0]

    # every deck of the run uses one ngspice thread from its start
    folder = build / "char" / "npx_and2" / "typ"
    assert (folder / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
    first_block = (folder / "commands.txt").read_text().split("echo @@end 1")[0]
    assert "set num_threads=1" in first_block and "tran" not in first_block and "op" not in first_block.split()


def second_route(characteriser, folder):
    """Slew and energy of tests/cases/energy_and2.sp, whose inputs are driven by inverters."""
    models = characteriser.kit.path / "libs.tech" / "ngspice" / "models"
    text = (ROOT / "tests" / "cases" / "energy_and2.sp").read_text()
    text = text.replace("@MODELS@", str(models)).replace("@NETLIST@", str(characteriser.extracted.resolve()))
    folder.mkdir()
    (folder / "energy.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(bench.init_lines(characteriser.kit)) + "\n")
    output = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(line.split(" = ") for line in output.splitlines() if line.startswith(("slew = ", "energy = ", "supply = ")))
    assert set(found) == {"slew", "energy", "supply"}, output
    return float(found["slew"]), float(found["energy"]), float(found["supply"])


def driver_waves(folder, vdd, start=0.3e-9, span=1.2e-9, step=4e-12):
    """The drivers' outputs of the second route as PWL points for A, A_N, B and B_N, and their 50% time on A."""
    rows = [[float(value) for value in line.split()] for line in (folder / "waves.txt").read_text().splitlines()]
    times = [row[0] for row in rows]
    middle = next(time for time, row in zip(times, rows) if time > start and row[1] > vdd / 2)
    points = {pin: [] for pin in ("A", "A_N", "B", "B_N")}
    index = 0
    for sample in range(round(span / step) + 1):
        at = start - 50e-12 + sample * step
        while times[index + 1] < at:
            index += 1
        share = (at - times[index]) / (times[index + 1] - times[index])
        for column, pin in enumerate(points, start=1):
            level = rows[index][column] + share * (rows[index + 1][column] - rows[index][column])
            points[pin].append((at, level))
    for pin, wave in points.items():
        wave.insert(0, (0.0, wave[0][1]))
        wave.append((1.0, wave[-1][1]))
    return points, middle


def coupled_and2(build, typ):
    """The characteriser of npx_and2 whose B_N couples to Q_N by 1 fF.

    The extraction has 0.34 fF there; with 1 fF, B_N held at 0 V gives the cell a charge that no
    driver draws from VDD.
    """
    path = build / "extracted" / "npx_and2.spice"
    path.write_text(path.read_text().replace(".ends", "Cc1 B_N Q_N 1f\n.ends"))
    return Characteriser("npx_and2", typ, build)


def measured_edge(characteriser, folder, slew):
    """The characteriser's figures of the second route's edge: A rises with B high, 4 fF on each output."""
    session = characteriser.session(folder)
    try:
        leakage = characteriser.leakage(session)
        event = Event("A", True, (("B", 1),), "dc")
        return characteriser.measure(session, event, {"Y": "rise", "Y_N": "fall"}, slew, 4e-15, leakage)
    finally:
        session.close()


@pytest.mark.xfail(reason="listed miss: at the chosen sizing (pass 2 um, Wn/Wp 4/1 um) the characteriser's total gives "
                          "36.69 fJ against 37.60 fJ from inverter drivers, 2.4% apart; on the extracted cell the input "
                          "charges agree within 0.1 fC and the cell's own VDD charge differs by 0.45 fC, so the wide "
                          "restoring inverters' short-circuit charge follows the shape of the input edge (doc/cells.rst)")
def test_energy_against_a_second_route(build, typ, tmp_path):
    characteriser = coupled_and2(build, typ)
    slew, energy, _ = second_route(characteriser, tmp_path / "second")
    measured = measured_edge(characteriser, tmp_path / "run", slew)
    assert measured["total"] == pytest.approx(energy, rel=0.01, abs=0)

    # B_N sits at 0 V, so its charge counted at VDD would put the figure outside the bound
    wrong = measured["total"] + typ.vdd * measured["drawn"]["B_N"]
    assert wrong != pytest.approx(energy, rel=0.01, abs=0)


def test_energy_against_a_second_route_on_its_own_waveforms(build, typ, tmp_path, monkeypatch):
    # the characteriser replays the drivers' own output waveforms, so that only the counting differs
    characteriser = coupled_and2(build, typ)
    slew, energy, supply = second_route(characteriser, tmp_path / "second")
    points, middle = driver_waves(tmp_path / "second", typ.vdd)
    # the second route sets the edge at 0.3 ns, and its window ends 2 ns after A falls through VDD/2
    full = 2 * (middle - 0.3e-9)
    timing = bench.Timing(0.3e-9, full, middle + bench.SETTLE, points)
    monkeypatch.setattr(bench, "waveforms", lambda *args: timing)
    measured = measured_edge(characteriser, tmp_path / "run", slew)
    assert measured["total"] == pytest.approx(energy, rel=0.01, abs=0)

    # B_N sits at 0 V, so its charge counted at VDD would put the figure outside the bound
    wrong = measured["total"] + typ.vdd * measured["drawn"]["B_N"]
    assert wrong != pytest.approx(energy, rel=0.01, abs=0)

    # the Liberty figure is the cell's own supply alone; A's charge counted in it would put it far out
    assert measured["energy"] == pytest.approx(supply, rel=0.01, abs=0)
    assert measured["energy"] + typ.vdd * measured["drawn"]["A"] != pytest.approx(supply, rel=0.5, abs=0)


def test_supply_energy_leaves_the_inputs_to_their_drivers():
    vdd = 1.2
    expected = vdd * 13.3e-15 - 0.01e-15 - 4e-15 * vdd ** 2
    assert supply_energy(vdd, 13.3e-15, 0.01e-15, 4e-15) == pytest.approx(expected, rel=1e-12, abs=0)
    # the total adds exactly the charge of the pins that are high or rising
    after = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    drawn = {"A": 6.6e-15, "A_N": -7.5e-15, "B": 0.07e-15, "B_N": 0.36e-15}
    total = edge_energy(vdd, 13.3e-15, drawn, after, 0.01e-15, 4e-15)
    assert total - supply_energy(vdd, 13.3e-15, 0.01e-15, 4e-15) == pytest.approx(vdd * 6.67e-15, rel=1e-12, abs=0)


def test_energy_counts_input_charge_only_from_pins_high_or_rising():
    vdd = 1.2
    after = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    drawn = {"A": 6.6e-15, "A_N": -7.5e-15, "B": 0.07e-15, "B_N": 0.36e-15}
    expected = vdd * (13.3e-15 + 6.6e-15 + 0.07e-15) - 0.01e-15 - 4e-15 * vdd ** 2
    for order in (list(drawn), list(drawn)[::-1]):
        found = edge_energy(vdd, 13.3e-15, {pin: drawn[pin] for pin in order}, after, 0.01e-15, 4e-15)
        assert found == pytest.approx(expected, rel=1e-12, abs=0)

    # charge on a pin held at 0 V counts none, in either order of two pins
    for pins in (("A", "B_N"), ("B_N", "A")):
        charges = {"A": 1e-15, "B_N": 2e-15}
        found = edge_energy(vdd, 0.0, {pin: charges[pin] for pin in pins}, {"A": 1, "B_N": 0}, 0.0, 0.0)
        assert found == pytest.approx(vdd * 1e-15, rel=1e-12, abs=0)

    # a falling pin counts none, a rising one counts what it gives and nothing that it takes back
    assert edge_energy(vdd, 0.0, {"A": 2e-15}, {"A": 0}, 0.0, 0.0) == 0.0
    assert edge_energy(vdd, 0.0, {"A": -2e-15}, {"A": 1}, 0.0, 0.0) == 0.0


def thread_count(pid):
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except FileNotFoundError:
        return 0
    return int(next(line.split()[1] for line in status.splitlines() if line.startswith("Threads:")))


def busy_threads(pid, work):
    counts = []
    done = threading.Event()

    def watch():
        while not done.is_set():
            counts.append(thread_count(pid))
            time.sleep(0.01)

    watcher = threading.Thread(target=watch)
    watcher.start()
    try:
        work()
    finally:
        done.set()
        watcher.join()
    return counts


PULSES = "alter @va[pwl] = [ " + " ".join(f"{index * 1e-9:g} {1.2 * (index % 2)}" for index in range(40)) + " ]"


def test_characteriser_ngspice_runs_one_thread(build, typ, tmp_path):
    characteriser = Characteriser("npx_and2", typ, build)
    session = characteriser.session(tmp_path / "run")
    try:
        counts = busy_threads(session.process.pid, lambda: session.run([PULSES, "tran 1p 40n"]))
    finally:
        session.close()
    assert len(counts) > 5
    assert max(counts) == 1


def test_thread_probe_sees_a_second_thread(build, typ, tmp_path):
    # the same deck without the setting runs two threads, so the probe above can tell them apart
    characteriser = Characteriser("npx_and2", typ, build)
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / "deck.cir").write_text(characteriser.deck().replace(".end\n", f".control\n{PULSES}\ntran 1p 40n\n.endc\n.end\n"))
    (folder / ".spiceinit").write_text("\n".join(bench.init_lines(characteriser.kit)[1:]) + "\n")
    process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL, env=dict(os.environ, HOME=str(folder)))
    counts = busy_threads(process.pid, process.wait)
    assert max(counts) >= 2


def test_an_output_must_stand_at_its_rail_when_the_edge_starts():
    edges = {"Y": "rise", "Y_N": "fall"}
    assert settled(edges, {"Y": 0.119, "Y_N": 1.081}, 1.2) == ""
    assert settled(edges, {"Y": 0.121, "Y_N": 1.081}, 1.2) == "Y is at 0.121 V"
    assert settled(edges, {"Y": 0.119, "Y_N": 1.079}, 1.2) == "Y_N is at 1.079 V"
    assert settled(dict(reversed(edges.items())), {"Y": 0.6, "Y_N": 0.6}, 1.2) == "Y_N is at 0.600 V, Y is at 0.600 V"


def test_an_output_must_stand_at_its_new_rail_when_the_run_ends():
    edges = {"Y": "rise", "Y_N": "fall"}
    assert settled(edges, {"Y": 1.081, "Y_N": 0.119}, 1.2, final=True) == ""
    assert settled(edges, {"Y": 1.079, "Y_N": 0.119}, 1.2, final=True) == "Y is at 1.079 V"
    assert settled(edges, {"Y": 1.081, "Y_N": 0.121}, 1.2, final=True) == "Y_N is at 0.121 V"
    assert settled(dict(reversed(edges.items())), {"Y": 0.6, "Y_N": 0.6}, 1.2, final=True) == "Y_N is at 0.600 V, Y is at 0.600 V"


# a build folder that cannot be written

def test_run_folder_in_the_way(build, capsys):
    (build / "char").write_text("not a folder")
    assert main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error == f"flupa: cannot write to {build / 'char' / 'npx_and2' / 'typ'}: Not a directory\n"


def test_read_only_build_folder(build, capsys, refuse_folders):
    refuse_folders(build / "char")
    assert main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error == f"flupa: cannot write to {build / 'char' / 'npx_and2' / 'typ'}: Permission denied\n"


def test_library_folder_in_the_way(build, capsys):
    (build / "lib").write_text("not a folder")
    assert main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    assert capsys.readouterr().err == f"flupa: cannot write to {build / 'lib'}: Not a directory\n"
    assert not (build / "char").exists()


def test_result_in_the_way(build, typ):
    folder = build / "char" / "npx_and2" / "typ"
    (folder / "result.json").mkdir(parents=True)
    with pytest.raises(CharError, match=re.escape(f"cannot write to {folder}: Is a directory")):
        run._store({"cell": "npx_and2", "corner": "typ"}, folder)
    assert [path.name for path in folder.iterdir()] == ["result.json"]


@pytest.mark.parametrize(("umask", "mode"), [(0o022, 0o644), (0o077, 0o600)], ids=["022", "077"])
def test_result_takes_the_umask(build, typ, umask, mode):
    folder = build / "char" / "npx_and2" / "typ"
    folder.mkdir(parents=True)
    old = os.umask(umask)
    try:
        run._store({"cell": "npx_and2", "corner": "typ"}, folder)
    finally:
        os.umask(old)
    path = build / "char" / "npx_and2" / "typ" / "result.json"
    assert json.loads(path.read_text()) == {"cell": "npx_and2", "corner": "typ"}
    assert stat.S_IMODE(path.stat().st_mode) == mode


# netlists that the reader or ngspice refuses

def insert(build, line):
    path = build / "extracted" / "npx_and2.spice"
    lines = path.read_text().splitlines()
    # line 6 of the netlist, inside the subcircuit
    lines.insert(5, line)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line", ["this is garbage", "%%%% cut", "M5 Q B A VSS nomodel w=1u l=0.13u", "R7 Q VSS"])
def test_garbled_line_is_named(build, typ, capsys, line):
    # ngspice runs on past the second, and past the last with only a warning
    path = insert(build, line)
    with pytest.raises(CharError, match=re.escape(f"{path}: unreadable line: {line}")):
        Characteriser("npx_and2", typ, build)
    assert main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    assert capsys.readouterr().err == f"flupa: {path}: unreadable line: {line}\n"


REFUSED = {
    "unknown model": ("R1 Q VSS nomodel", "Error on line 6 or its substitute: r.xdut.r1 xdut.q vss nomodel / unknown parameter (nomodel)"),
    "value that is not a number": ("C1 Q VSS abc", "Error on line 6 or its substitute: c.xdut.c1 xdut.q vss abc / unknown parameter (abc)"),
    "undefined parameter": ("XMQ5 Q B A VSS sg13_lv_nmos w=0.5u l=abc", "Netlist line no. 6: Undefined parameter [abc]"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_card_that_ngspice_refuses(build, typ, tmp_path, case):
    line, cause = REFUSED[case]
    path = insert(build, line)
    characteriser = Characteriser("npx_and2", typ, build, **SMALL)
    folder = tmp_path / "run"
    message = f"ngspice could not load {folder / 'deck.cir'} with {path.resolve()}: {cause}"
    with pytest.raises(CharError) as caught:
        characteriser.run(folder)
    assert str(caught.value) == message


def test_card_that_ngspice_refuses_on_the_command_line(build, capsys):
    line, cause = REFUSED["unknown model"]
    path = insert(build, line)
    assert main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--jobs", "1"]) == 2
    deck = build / "char" / "npx_and2" / "typ" / "deck.cir"
    assert capsys.readouterr().err == f"flupa: npx_and2 at typ: ngspice could not load {deck} with {path.resolve()}: {cause}\n"
    assert not (deck.parent / "result.json").exists()


def test_bench_that_ngspice_refuses(build, typ, tmp_path):
    # a corner whose process section the model library lacks ends ngspice at once
    characteriser = Characteriser("npx_and2", dataclasses.replace(typ, process="nocorner"), build, **SMALL)
    models = characteriser.kit.path / "libs.tech" / "ngspice" / "models"
    folder = tmp_path / "run"
    with pytest.raises(CharError) as caught:
        characteriser.run(folder)
    assert str(caught.value) == (
        f"ngspice could not load {folder / 'deck.cir'} with {characteriser.extracted.resolve()}: "
        f"ERROR, library file {models / 'cornerMOSlv.lib'}, section definition mos_nocorner not found / "
        "ERROR: fatal error in ngspice, exit(1)")


def test_ngspice_that_asks(build, typ, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    # like ngspice, it takes the commands that follow as answers, and it ends after the three of the first
    # block, so that a missed question fails the test rather than hanging it
    fake.write_text("#!/bin/sh\necho $$ > pid\necho 'Circuit: * npx_and2'\n"
                    "printf 'Numparam expansion errors: Run Spice anyway? (y/n) ? '\nexec head -n 3 > /dev/null\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    with pytest.raises(CharError) as caught:
        Characteriser("npx_and2", typ, build).session(folder)
    assert str(caught.value) == ("ngspice stopped to ask: Numparam expansion errors: Run Spice anyway? (y/n) ?; "
                                 f"see {folder / 'ngspice.log'}")
    assert not Path(f"/proc/{(folder / 'pid').read_text().strip()}").exists()


# two rails of each input pair

def test_pair_of_each_rail(build, typ):
    characteriser = Characteriser("npx_and2", typ, build)
    assert [characteriser.pair_of(pin) for pin in ("B_N", "A", "B", "A_N")] == ["B", "A", "B", "A"]
    with pytest.raises(CharError, match="npx_and2: input C has no complement"):
        characteriser.pair_of("C")


# an interrupt

POLLS = 600


def descendants(pid):
    parents = {}
    for entry in Path("/proc").iterdir():
        try:
            parents[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (ValueError, OSError):
            continue
    found, frontier = [], {pid}
    while frontier:
        frontier = {child for child, parent in parents.items() if parent in frontier}
        found += sorted(frontier)
    return found


def command_name(pid):
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return None


@pytest.mark.parametrize(("command", "folder"), [("char", "char"), ("nm", "study")])
def test_interrupt_leaves_nothing_behind(build, command, folder):
    arguments = [sys.executable, "-m", "flupa.cli", command, "npx_and2", "--corner", "typ", "--build", str(build)]
    process = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    commands = build / folder / "npx_and2" / "typ" / "commands.txt"
    try:
        for _ in range(POLLS):
            if commands.is_file() and "\ntran " in commands.read_text():
                break
            time.sleep(0.05)
        else:
            pytest.fail("no transient started")
        below = descendants(process.pid)
        assert "ngspice" in [command_name(pid) for pid in below]
        os.killpg(process.pid, signal.SIGINT)
        for _ in range(POLLS):
            if process.poll() is not None:
                break
            time.sleep(0.05)
        else:
            pytest.fail(f"flupa {command} did not stop")
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    output, error = process.communicate()
    assert (error, process.returncode) == ("flupa: interrupted\n", 130)
    assert [pid for pid in below if command_name(pid) is not None] == []
    assert not (build / "lib").exists()
    assert not (commands.parent / "result.json").exists()
    assert [path.name for path in build.rglob(".*")] == [".spiceinit"]


def test_session_refuses_a_vector_that_ngspice_would_drop(tmp_path, kit):
    deck = "* vector\nvin a 0 pwl(0 0 1 0)\nrin a 0 1k\n.end\n"
    session = Session(tmp_path / "run", deck, bench.init_lines(kit))

    def ramp(points):
        return "alter @vin[pwl] = [ " + " ".join(f"{index * 1e-12:g} {index * 1e-3:g}" for index in range(points)) + " ]"
    try:
        # 990 values are taken whole: the ramp reaches 0.4 V at 400 ps
        values = session.values([ramp(495), "tran 1p 0.45n", "meas tran level find v(a) at=0.4n"], ["level"])
        assert values["level"] == pytest.approx(0.4)
        with pytest.raises(CharError, match="@vin\\[pwl\\] sets 992 values, more than the 990"):
            session.run([ramp(496)])
    finally:
        session.close()


# the reduced side-state search

def side_event(pair, rising, side, history="dc"):
    return Event(pair, rising, tuple(side), history)


def scripted(delays):
    measured = []

    def measure(event, edges):
        measured.append(event)
        return {"outputs": {"Y": {"delay": delays[event], "slew": 1e-10}}, "energy": 1e-14, "drawn": {}}
    return measure, measured


def search_case():
    slow_side, fast_side = (("B", 1),), (("B", 0),)
    delays = {
        side_event("A", True, fast_side): 1.0e-10, side_event("A", True, fast_side, "own"): 3.0e-10,
        side_event("A", True, fast_side, "B"): 1.1e-10,
        side_event("A", True, slow_side): 2.0e-10, side_event("A", True, slow_side, "own"): 2.2e-10,
        side_event("A", True, slow_side, "B"): 2.4e-10,
    }
    return delays, side_event("A", True, slow_side, "B"), fast_side


def test_reduced_search_takes_the_slowest_side_state_then_its_slowest_history_in_both_orders():
    delays, slowest_event, fast_side = search_case()
    every = [(event, {"Y": "rise"}) for event in delays]
    for order in (every, every[::-1]):
        measure, measured = scripted(delays)
        middle = search(order, measure, full=False)
        assert choose(middle) == {Arc("A", "Y", "rise"): slowest_event}
        # the histories of the faster side state are never run, although one of them is the slowest edge of all
        assert sorted(event.label() for event in measured) == sorted(
            event.label() for event in delays if event.history == "dc" or event.side != fast_side)


def test_full_search_finds_the_slowest_history_in_any_side_state():
    delays, _, fast_side = search_case()
    every = [(event, {"Y": "rise"}) for event in delays]
    for order in (every, every[::-1]):
        measure, measured = scripted(delays)
        assert choose(search(order, measure, full=True)) == {Arc("A", "Y", "rise"): side_event("A", True, fast_side, "own")}
        assert len(measured) == len(delays)


def test_search_is_full_up_to_its_limit():
    delays, _, _ = search_case()
    every = [(event, {"Y": "rise"}) for event in delays]
    assert full_search(every, None, limit=len(every))
    assert not full_search(every, None, limit=len(every) - 1)
    assert full_search(every, "full", limit=0)
    assert not full_search(every, "reduced", limit=len(every))


def test_reduced_search_needs_edges_from_dc():
    delays, _, _ = search_case()
    every = [(event, {"Y": "rise"}) for event in delays if event.history != "dc"]
    with pytest.raises(CharError, match="no edge from DC"):
        search(every, scripted(delays)[0], full=False)


def test_unknown_search(build, typ, capsys):
    with pytest.raises(CharError, match=r"unknown search 'fast' \(searches: full, reduced, dc\)"):
        Characteriser("npx_and2", typ, build, search="fast")
    with pytest.raises(SystemExit):
        main(["char", "npx_and2", "--corner", "typ", "--build", str(build), "--search", "fast"])
    assert "invalid choice: 'fast'" in capsys.readouterr().err


def test_char_report_names_each_run():
    def result(cell, corner, seconds, kind):
        measured = 66 if kind == "reduced" else 96
        return {"cell": cell, "corner": corner, "seconds": seconds,
                "search": {"kind": kind, "events": 96, "measured": measured, "screened": 30, "swept": 16},
                "runs": {"transients": measured + 30 * 4 + 16 * 20, "points": 8, "lengthened": 0}}
    lines = run.report([result("npx_fa_ll", "typ", 150.0, "reduced"), result("npx_fa_ll", "slow", 102.0, "full")], [], {}, 80.0)
    assert lines == [
        "char: npx_fa_ll at typ: reduced search, 66 of 96 edges at the middle point, 30 at the corners, 16 swept, "
        "506 transients, 2.50 core-minutes",
        "char: npx_fa_ll at slow: full search, 96 of 96 edges at the middle point, 30 at the corners, 16 swept, "
        "536 transients, 1.70 core-minutes",
        "char: 2 cell and corner runs, 1042 transients, 4.20 core-minutes, 80 s wall"]


# cells of two stages

@pytest.mark.parametrize(("name", "output", "rails"), [
    ("npx_fa_ll", "S", {"A", "A_N", "B", "B_N", "CI", "CI_N"}),
    ("npx_fa_ll", "CO", {"A", "A_N", "B", "B_N", "CI_N"}),
    ("npx_fa_ll", "CO_N", {"A", "A_N", "B", "B_N", "CI"}),
    ("npx_cmp42", "S", {"X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI", "CI_N"}),
    ("npx_cmp42", "C", {"X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI_N"}),
    ("npx_cmp42", "C_N", {"X1", "X1_N", "X2", "X2_N", "X3", "X3_N", "X4", "X4_N", "CI"}),
    ("npx_cmp42", "CO", {"X1", "X1_N", "X2", "X2_N", "X3_N"}),
    ("npx_cmp42", "CO_N", {"X1", "X1_N", "X2", "X2_N", "X3"}),
])
def test_arcs_of_two_stage_cells_start_on_the_driving_rails(tmp_path, typ, name, output, rails):
    # S is restored from CI through P, so both rails of every pair drive it; CO of npx_cmp42 never sees CI
    characteriser = Characteriser(name, typ, stand_in(tmp_path, name))
    assert set(characteriser.functions[output].pins()) == rails
    switched = {found for event, edges in events(characteriser.functions, characteriser.pairs) if event.pair == "CI"
                for found in edges}
    assert ("CO" in switched) == (name == "npx_fa_ll")


def stand_in(tmp_path, name):
    """A build folder whose extraction of a cell is its schematic, with a LEF of its size alone."""
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True, exist_ok=True)
    (folder / "lef").mkdir(exist_ok=True)
    shutil.copy(ROOT / "cells" / f"{name}.spice", folder / "extracted" / f"{name}.spice")
    (folder / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 9.6 BY 15.12 ;\nEND {name}\n")
    return folder


@pytest.mark.parametrize(("name", "count", "full"), [("npx_xor2", 24, True), ("npx_fa_ll", 96, True), ("npx_cmp42", 960, False)])
def test_the_search_of_each_cell(tmp_path, typ, name, count, full):
    characteriser = Characteriser(name, typ, stand_in(tmp_path, name))
    every = events(characteriser.functions, characteriser.pairs)
    assert (len(every), full_search(every, None)) == (count, full)


# sweeps shared out over the workers

@pytest.mark.parametrize(("count", "sizes"), [(8, [8]), (9, [8, 1]), (17, [8, 8, 1]), (0, [])])
def test_kept_edges_go_out_in_fixed_shares(count, sizes):
    kept = [f"edge {index}" for index in range(count)]
    found = run.shares(kept)
    assert [len(share) for share in found] == sizes
    assert [edge for share in found for edge in share] == kept


def test_a_result_needs_the_tables_of_every_kept_edge(build, typ):
    characteriser = Characteriser("npx_and2", typ, build)
    first, second = Event("A", True, (("B", 1),)), Event("B", True, (("A", 1),))
    plan = {"middle": {}, "choice": {}, "kept": [first, second], "leakage": {}, "full": True, "events": 2}
    with pytest.raises(CharError, match=re.escape("npx_and2: no tables for B rises, A=1, from DC")):
        characteriser.result(plan, {first: {}}, 0.0)


class ScriptedSession:
    """A session that settles each switching output at a given time and measures whatever is asked.

    ends gives the level of Y and Y_N at the end of a run that reaches settle_at, entered the time at
    which each enters its band, and starts their levels as the edge begins.
    """

    def __init__(self, vdd, settle_at, ends=None, entered=None, starts=None):
        self.vdd, self.settle_at, self.stops, self.windows = vdd, settle_at, [], []
        self.ends = ends or {"e_y": vdd, "e_y_n": 0.0}
        self.entered = entered or {}
        self.starts = starts or {"v_y": 0.0, "v_y_n": vdd}

    def values(self, commands, names):
        transient = [command for command in commands if command.startswith("tran ")]
        if transient:
            stop = float(transient[0].split()[2])
            self.stops.append(stop)
            # Y rises and Y_N falls in the edge below
            if stop >= self.settle_at:
                return dict(self.ends)
            return {"e_y": 0.8 * self.vdd, "e_y_n": 0.2 * self.vdd}
        charges = [command for command in commands if " integ " in command]
        if charges:
            self.windows.append(float(charges[0].rsplit("to=", 1)[1]))
            return {name: -1e-15 if name == "q_vdd" else 0.0 for name in names}
        return {name: self.entered.get(name, self.starts.get(name, 1e-10)) for name in names}


def settle_case(build, typ, settle_after, **levels):
    settings = dataclasses.replace(bench.REFERENCE, settle=2.2e-9)
    characteriser = Characteriser("npx_and2", typ, build, settings=settings)
    event = Event("A", True, (("B", 1),))
    timing = bench.waveforms(event, characteriser.pairs, typ.vdd, 0.12e-9, settings)
    session = ScriptedSession(typ.vdd, timing.stop + settle_after, **levels)
    leakage = {when(event.state(characteriser.pairs), characteriser.inputs): 0.0}
    measured = characteriser.measure(session, event, {"Y": "rise", "Y_N": "fall"}, 0.12e-9, 12e-15, leakage)
    return characteriser, timing, session, measured


def test_a_short_run_whose_output_settles_just_after_it_runs_again_to_full_length(build, typ):
    characteriser, timing, session, measured = settle_case(build, typ, 1e-12)
    assert session.stops == pytest.approx([timing.stop, timing.middle + bench.LATEST])
    assert characteriser.lengthened == 1
    assert measured["outputs"]["Y"]["delay"] == 1e-10


def test_a_short_run_whose_output_settles_just_before_its_end_is_measured(build, typ):
    characteriser, timing, session, _ = settle_case(build, typ, -1e-12)
    assert session.stops == pytest.approx([timing.stop])
    assert characteriser.lengthened == 0


def test_an_output_that_never_settles_stops_the_run(build, typ):
    with pytest.raises(CharError, match=r"npx_and2: Y is at 0\.960 V, Y_N is at 0\.240 V 10 ns after A rises, B=1, "
                                        r"from DC, at 0\.12 ns and 12 fF; the edge has not settled"):
        settle_case(build, typ, 10e-9)


@pytest.mark.parametrize("late", ["Y", "Y_N"])
def test_an_output_just_outside_the_band_at_the_longest_run_stops_it(build, typ, late):
    # at the longest run one output stands 2.01% of VDD from its rail and the other 1.99%
    vdd = typ.vdd
    inside = {"e_y": vdd * (1 - 0.0199), "e_y_n": vdd * 0.0199}
    outside = {"e_y": vdd * (1 - 0.0201), "e_y_n": vdd * 0.0201}
    ends = {name: (outside if name == f"e_{late.lower()}" else inside)[name] for name in inside}
    with pytest.raises(CharError, match=rf"npx_and2: {late} is at [\d.]+ V 10 ns after A rises, B=1, from DC"):
        settle_case(build, typ, 5e-9, ends=ends)
    # both just inside at the longest run are measured, whichever was the later
    _, timing, session, _ = settle_case(build, typ, 5e-9, ends=inside)
    assert session.stops == pytest.approx([timing.stop, timing.middle + bench.LATEST])


@pytest.mark.parametrize("order", [("t_y", "t_y_n"), ("t_y_n", "t_y")])
def test_the_energy_window_closes_on_the_later_output_or_at_two_nanoseconds(build, typ, order):
    early, late = order
    _, timing, session, measured = settle_case(build, typ, -1e-12)
    assert session.windows == pytest.approx([timing.middle + bench.WINDOW])
    assert measured["closes"] == pytest.approx(bench.WINDOW)
    entered = {early: timing.middle + 1.5e-9, late: timing.middle + 3.1e-9}
    _, timing, session, measured = settle_case(build, typ, 5e-9, entered=entered)
    assert session.windows == pytest.approx([timing.middle + 3.1e-9])
    assert measured["closes"] == pytest.approx(3.1e-9)
    # the leakage and the supply are taken over the same window
    assert measured["energy"] == pytest.approx(typ.vdd * 1e-15 - 12e-15 * typ.vdd ** 2)


def test_an_edge_that_starts_unsettled_is_refused_with_its_edge_and_point(build, typ):
    starts = {"v_y": 0.15 * typ.vdd, "v_y_n": typ.vdd}
    with pytest.raises(CharError, match=r"^npx_and2: Y is at 0\.180 V when A rises, B=1, from DC starts, at 0\.12 ns "
                                        r"and 12 fF; the earlier edge has not settled$"):
        settle_case(build, typ, -1e-12, starts=starts)


def test_settings_keep_the_energy_window_inside_every_run():
    for settle in (bench.WINDOW - 1e-12, bench.LATEST + 1e-12):
        with pytest.raises(ValueError, match="must go on 2 to 10 ns past the 50% point"):
            bench.Settings(settle=settle)
    assert bench.Settings(settle=bench.WINDOW).settle == bench.WINDOW
    assert bench.Settings(settle=bench.LATEST).settle == bench.LATEST
    with pytest.raises(ValueError, match="unknown integration method 'euler'"):
        bench.Settings(method="euler")


def test_options_of_the_reference_are_those_of_the_first_characteriser():
    assert bench.REFERENCE.options() == bench.OPTIONS
    faster = dataclasses.replace(bench.REFERENCE, method="trap", gmin_first=True, max_step=200e-12)
    assert faster.options() == ".option klu method=trap reltol=1e-4 abstol=1e-12 chgtol=1e-17 noinit noopiter"
    assert faster.step_limit(1.7e-12) == 200e-12
    assert bench.REFERENCE.step_limit(1.7e-12) == pytest.approx(8.5e-12)
    assert bench.REFERENCE.step_limit(50e-12) == 20e-12


RC_DECK = """* rc low-pass
v1 a 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 a b 1k
c1 b 0 1p
.end
"""


def test_newton_iterations_of_a_linear_transient_against_a_hand_count(tmp_path):
    # a linear circuit converges in one solve and one confirming iteration, so 10 ns in 10 ps steps is about
    # 1000 time points and 2000 iterations
    session = Session(tmp_path / "run", RC_DECK, ["set num_threads=1"])
    try:
        start = session.iterations()
        session.run(["tran 10p 10n 0 10p"])
        spent = session.iterations() - start
    finally:
        session.close()
    assert spent == pytest.approx(2 * 10e-9 / 10e-12, rel=0.05)


def test_a_session_without_a_count_of_iterations_fails(tmp_path, monkeypatch):
    session = Session(tmp_path / "run", RC_DECK, ["set num_threads=1"])
    try:
        monkeypatch.setattr(session, "run", lambda commands: ["Total iterations = many"])
        with pytest.raises(CharError, match="ngspice printed no count of iterations"):
            session.iterations()
    finally:
        session.close()


# energy of edges that switch several outputs, or none

def energy_case(energies):
    """Middle-point figures of A edges that make Y rise, from DC, with the outputs that each switches."""
    middle = {}
    for side, (outputs, energy) in energies.items():
        edges = {output: "rise" if output in ("Y", "CO") else "fall" for output in outputs}
        middle[side_event("A", True, side)] = (edges, {"energy": energy})
    return middle


def test_each_side_state_takes_its_edge_shared_among_the_outputs_it_switches():
    # two outputs switched in one side state and four in the other, as an A edge of npx_fa_ll does
    energies = {(("B", 0),): (["Y", "Y_N"], 60e-15), (("B", 1),): (["Y", "Y_N", "CO", "CO_N"], 100e-15)}
    for order in (list(energies.items()), list(energies.items())[::-1]):
        shares = energy_shares(energy_case(dict(order)))
        assert shares[Arc("A", "Y", "rise")] == {(("B", 0),): pytest.approx(30e-15), (("B", 1),): pytest.approx(25e-15)}
        assert list(shares[Arc("A", "Y_N", "fall")]) == [(("B", 0),), (("B", 1),)]
        # CO switches in one side state alone
        assert shares[Arc("A", "CO", "rise")] == {(("B", 1),): pytest.approx(25e-15)}


def test_shares_come_from_the_edges_that_leave_dc():
    middle = energy_case({(("B", 0),): (["Y", "Y_N"], 40e-15)})
    middle[side_event("A", True, (("B", 0),), "own")] = ({"Y": "rise", "Y_N": "fall"}, {"energy": 400e-15})
    assert energy_shares(middle)[Arc("A", "Y", "rise")] == {(("B", 0),): pytest.approx(20e-15)}


def test_the_grid_follows_the_kept_edge_scaled_to_the_mean_share():
    grid = {(0, 0): {"energy": 10e-15}, (1, 1): {"energy": 40e-15}, (2, 2): {"energy": 80e-15}}
    found = scaled(grid, 20e-15, "npx_and2 A to Y rise", (1, 1))
    assert found == pytest.approx({(0, 0): 5e-15, (1, 1): 20e-15, (2, 2): 40e-15})
    for reference in (0.0, -1e-15):
        with pytest.raises(CharError, match="npx_and2 A to Y rise: the kept edge gives -?[\\d.]+ fJ at the middle point"):
            scaled({(1, 1): {"energy": reference}}, 20e-15, "npx_and2 A to Y rise", (1, 1))


def test_an_edge_that_switches_no_output_goes_to_its_pins(tmp_path, typ):
    characteriser = Characteriser("npx_and2", typ, stand_in(tmp_path, "npx_and2"))
    quiet = quiet_events(characteriser.functions, characteriser.pairs)
    assert sorted(event.label() for event in quiet) == [
        "A falls, B=0, from DC", "A rises, B=0, from DC", "B falls, A=0, from DC", "B rises, A=0, from DC"]
    energies = {event: [(3e-15 if event.rising else 1e-15) * (1 + index) for index in range(2)] for event in quiet}
    power = pin_power(energies, characteriser.pairs, characteriser.inputs)
    assert power["A"] == {"when": "!B & B_N", "rise": pytest.approx([1.5e-15, 3e-15]), "fall": pytest.approx([0.5e-15, 1e-15])}
    # a rise of A is a fall of A_N, and a power analysis counts both halves
    assert power["A_N"] == {"when": "!B & B_N", "rise": pytest.approx([0.5e-15, 1e-15]), "fall": pytest.approx([1.5e-15, 3e-15])}
    assert power["B"]["when"] == "!A & A_N"


def test_input_power_takes_the_mean_over_its_side_states_in_both_orders():
    pairs, inputs = {"A": "A_N", "B": "B_N", "C": "C_N"}, ["A", "A_N", "B", "B_N", "C", "C_N"]
    quiet = {side_event("A", rising, side): [energy] for side, energy in (((("B", 0), ("C", 0)), 2e-15),
                                                                           ((("B", 0), ("C", 1)), 6e-15))
             for rising in (True, False)}
    for order in (list(quiet.items()), list(quiet.items())[::-1]):
        power = pin_power(dict(order), pairs, inputs)
        assert power["A"]["rise"] == pytest.approx([2e-15])
        assert power["A"]["when"] == "(!B & B_N & !C & C_N) | (!B & B_N & C & !C_N)"
    del quiet[side_event("A", False, (("B", 0), ("C", 1)))]
    with pytest.raises(CharError, match="A switches no output in other side states when it rises than when it falls"):
        pin_power(quiet, pairs, inputs)


def test_an_output_switching_cell_has_no_quiet_edge(tmp_path, typ):
    characteriser = Characteriser("npx_xor2", typ, stand_in(tmp_path, "npx_xor2"))
    assert quiet_events(characteriser.functions, characteriser.pairs) == []
    assert pin_power({}, characteriser.pairs, characteriser.inputs) == {}


class PlanSession:
    runs = {"tran": 0, "op": 0}

    def close(self):
        return 0.0


def test_a_plan_that_keeps_one_share_sweeps_in_its_own_process(tmp_path, typ, monkeypatch):
    characteriser = Characteriser("npx_and2", typ, stand_in(tmp_path, "npx_and2"))
    measured = []
    order = {}

    def measure(session, event, edges, slew, load_value, leakage):
        measured.append((event, slew, load_value))
        # every edge a tenth slower than the one before, so that each arc has one contender
        delay = 1e-10 * (1 + 0.1 * order.setdefault(event, len(order)))
        return {"outputs": {output: {"delay": delay, "slew": 1e-10} for output in edges}, "energy": 1e-14, "drawn": {}}

    monkeypatch.setattr(characteriser, "session", lambda folder: PlanSession())
    monkeypatch.setattr(characteriser, "leakage", lambda session: {})
    monkeypatch.setattr(characteriser, "measure", measure)
    plan = characteriser.plan(tmp_path / "run")
    assert 0 < len(plan["kept"]) <= SHARE
    assert plan["screened"] == plan["kept"]
    assert set(plan["tables"]) == set(plan["kept"])
    grid = len(characteriser.slews) * len(characteriser.loads)
    assert all(len(tables) == grid for tables in plan["tables"].values())
    # and the four edges that switch nothing are measured at every slew
    assert len(plan["quiet"]) == 4
    assert all(len(energies) == len(characteriser.slews) for energies in plan["quiet"].values())


# the slowest edge of every grid point

def point(delay_ps, slew_ps=100.0, output="Y"):
    return {"outputs": {output: {"delay": delay_ps * 1e-12, "slew": slew_ps * 1e-12}}, "energy": 1e-14}


def test_contenders_lie_within_one_percent_in_either_order():
    first, second, third = (side_event("A", True, (("B", value),), history) for value, history in ((0, "dc"), (1, "dc"), (1, "own")))
    delays = {first: 100.0, second: 99.1, third: 98.9}
    for order in ((first, second, third), (third, second, first)):
        middle = {event: ({"Y": "rise"}, point(delays[event])) for event in order}
        assert contenders(middle) == {Arc("A", "Y", "rise"): [first, second]}


def cover_case():
    """A kept edge, two edges that each lead at one corner, one within 0.4 ps of both and one 0.6 ps behind both."""
    kept, first, second, both, behind = (side_event("A", True, (("B", value),), history)
                                         for value, history in ((0, "dc"), (1, "dc"), (0, "own"), (1, "own"), (0, "B")))
    grids = {
        kept: {(1, 1): point(100), (0, 0): point(50), (2, 2): point(300)},
        first: {(1, 1): point(99.5), (0, 0): point(52), (2, 2): point(290)},
        second: {(1, 1): point(99.4), (0, 0): point(40), (2, 2): point(305)},
        both: {(1, 1): point(99.3), (0, 0): point(51.6), (2, 2): point(304.6)},
        behind: {(1, 1): point(99.2), (0, 0): point(51.4), (2, 2): point(304.4)},
    }
    return kept, first, second, both, behind, grids


POINTS = [(1, 1), (0, 0), (2, 2)]


def test_finalists_take_the_fewest_edges_within_half_a_picosecond():
    arc = Arc("A", "Y", "rise")
    kept, first, second, both, behind, grids = cover_case()
    for order in ([kept, first, second, both, behind], [behind, both, second, first, kept]):
        found = finalists({arc: order}, grids, POINTS, kept=[kept])
        assert found == {arc: [event for event in order if event in (kept, both)]}


def test_an_edge_past_the_tie_serves_no_point():
    arc = Arc("A", "Y", "rise")
    kept, first, second, both, behind, grids = cover_case()
    for order in ([kept, first, second, behind], [behind, second, first, kept]):
        found = finalists({arc: order}, grids, POINTS, kept=[kept])
        assert found == {arc: [event for event in order if event in (kept, first, second)]}


def test_of_edges_that_serve_alike_the_first_in_contest_is_swept():
    arc = Arc("A", "Y", "rise")
    kept, first, _, both, _, grids = cover_case()
    # both serves the lightest corner alone once the heaviest is the kept edge's
    grids[kept][2, 2] = point(310)
    for order in ([kept, first, both], [kept, both, first]):
        found = finalists({arc: order}, grids, POINTS, kept=[kept])
        assert found == {arc: [kept, order[1]]}


def test_kept_edges_are_swept_where_they_lead_nowhere():
    arc = Arc("A", "Y", "rise")
    kept, first, second, _, _, grids = cover_case()
    grids[kept] = {point_index: point(10) for point_index in POINTS}
    grids[first][1, 1] = point(101)
    for order in ([kept, first, second], [second, first, kept]):
        found = finalists({arc: order}, grids, POINTS, kept=[kept])
        assert found == {arc: [event for event in order if event in (kept, first, second)]}


def test_leader_in_both_orders_and_the_first_of_equals():
    arc = Arc("A", "Y", "rise")
    early, late = side_event("A", True, (("B", 0),)), side_event("A", True, (("B", 1),))
    grids = {early: {(0, 0): point(50), (1, 1): point(100)}, late: {(0, 0): point(52), (1, 1): point(100)}}
    for order in ([early, late], [late, early]):
        assert leader(arc, order, grids, (0, 0)) is late
        assert leader(arc, order, grids, (1, 1)) is order[0]


def test_each_entry_follows_the_slowest_finalist_there(tmp_path, typ):
    characteriser = Characteriser("npx_and2", typ, stand_in(tmp_path, "npx_and2"), slews=(0.05e-9, 0.2e-9),
                                  loads=(2e-15, 8e-15))
    middle_point = characteriser.middle_point
    assert middle_point == (1, 1)
    assert characteriser.corner_points == [(0, 0), (0, 1), (1, 0)]
    arcs = {}
    for output in characteriser.outputs:
        function = characteriser.functions[output]
        for pin in function.pins():
            for edge in ("rise", "fall"):
                arcs[Arc(characteriser.pair_of(pin), output, edge)] = None
    tables, finals, choice = {}, {}, {}
    for number, arc in enumerate(arcs):
        slow, fast = side_event(arc.pair, True, (("X", number),)), side_event(arc.pair, True, (("X", number), ("Z", 1)))
        # the kept edge leads at the middle, the other at the fastest slew and lightest load, with a longer transition
        tables[slow] = {(i, j): point(200 + 10 * i + j, 100, arc.output) for i in range(2) for j in range(2)}
        tables[fast] = {(i, j): point(190 + 30 * (i == 0 and j == 0), 140, arc.output) for i in range(2) for j in range(2)}
        tables[slow][1, 1]["energy"] = 4e-14
        finals[arc], choice[arc] = [slow, fast], slow
    shares = {arc: {(("X", 1),): 2e-14} for arc in arcs}
    views = characteriser.output_views(choice, finals, tables, shares)
    arc = views["Y"]["arcs"][0]
    assert [value for row in arc["cell_rise"] for value in row] == pytest.approx([0.22, 0.201, 0.21, 0.211])
    assert [value for row in arc["rise_transition"] for value in row] == pytest.approx([0.14, 0.1, 0.1, 0.1])
    # the energy follows the kept edge, scaled to the mean share, in one group with no when
    (group,) = arc["power"]
    assert group["when"] is None
    assert group["rise_power"][1][1] == pytest.approx(0.02)
    assert group["rise_power"][0][0] == pytest.approx(0.005)

    # an arc of two side states takes a group and a when for each, with that state's share at the middle point
    pair = characteriser.pair_of(arc["related"])
    shares[Arc(pair, "Y", "rise")] = {(("B", 0),): 1e-14, (("B", 1),): 3e-14}
    shares[Arc(pair, "Y", "fall")] = {(("B", 0),): 2e-14, (("B", 1),): 5e-14}
    groups = characteriser.output_views(choice, finals, tables, shares)["Y"]["arcs"][0]["power"]
    assert [group["when"] for group in groups] == ["!B & B_N", "B & !B_N"]
    assert [group["rise_power"][1][1] for group in groups] == pytest.approx([0.01, 0.03])
    assert [group["fall_power"][1][1] for group in groups] == pytest.approx([0.02, 0.05])

    # a fall in other side states than the rise has no group to share
    shares[Arc(pair, "Y", "fall")] = {(("B", 0),): 1e-14}
    with pytest.raises(CharError, match="npx_and2: .* switches Y in other side states when it rises than when it falls"):
        characteriser.output_views(choice, finals, tables, shares)
