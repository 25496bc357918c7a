import json
import resource
import subprocess
import sys

import pytest

from flupa import ROOT, usage
from flupa.library import CELLS

CONFIG = """\
name = "npcpl"

[[corner]]
name = "typ"

[[corner]]
name = "slow"

[[bench]]
name = "nm_and2"

[[bench]]
name = "latch_fa_ll"

[[bench]]
name = "power_fa_ll"
"""

# seconds of a run within every budget: 32 core-minutes in all
TIMES = {"install": 30, "test": 30, "extract": 60, "char": 600, "signoff": 1200}
BENCH_SECONDS = 30
POWER_SECONDS = 15
CHAR_RUNS = 7
BENCH_RUNS = 3
POWER_RUNS = 1

BUILD = "install, unit tests and building every cell and slice"
TESTS = "  install and unit tests"
EXTRACT = "  drawing and extraction"
CHAR = "characterisation of every cell at both corners"
BENCHES = "benches of signoff's spec rows (noise margins, switching points, latch, Liberty grid)"
POWER = "power benches of the energy tables"
SIGNOFF = "signoff's own checks and the planted faults"
WHOLE = "whole CI"


@pytest.fixture
def budget(tool):
    return tool("budget")


def write_time(run, name, text):
    (run / "times" / name).write_text(text)


def record_path(run, bench, corner):
    return run / "build" / "signoff" / "npcpl" / "spec" / bench / corner / usage.NAME


def char_runs(transients, points=0):
    return {"transients": transients, "points": points, "lengthened": 0}


@pytest.fixture
def run(tmp_path):
    """A CI run whose every step is within its budget."""
    (tmp_path / "times").mkdir()
    for name, spent in TIMES.items():
        write_time(tmp_path, name, f"{spent - 0.5:.2f} 0.50\n")
    for cell in CELLS:
        for corner in ("typ", "slow"):
            folder = tmp_path / "build" / "char" / cell / corner
            folder.mkdir(parents=True)
            (folder / "result.json").write_text(json.dumps({"cell": cell, "runs": char_runs(CHAR_RUNS)}))
    for bench, spent, runs in (("nm_and2", BENCH_SECONDS, BENCH_RUNS), ("latch_fa_ll", BENCH_SECONDS, BENCH_RUNS),
                               ("power_fa_ll", POWER_SECONDS, POWER_RUNS)):
        for corner in ("typ", "slow"):
            path = record_path(tmp_path, bench, corner)
            path.parent.mkdir(parents=True)
            path.write_text(json.dumps({"user": spent - 1, "system": 1, "runs": runs}))
    (tmp_path / "npcpl.toml").write_text(CONFIG)
    return tmp_path


def printed(budget, run, capsys):
    """The exit status and the table's rows by step, each as its fields after the step."""
    status = budget.main(["--times", str(run / "times"), "--build", str(run / "build"),
                          "--config", str(run / "npcpl.toml")])
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("budget: ") for line in lines)
    width = max(len(text) for text, _, _ in budget.ROWS)
    rows = {line[8:8 + width].rstrip(): line[8 + width:].split() for line in lines[1:len(budget.ROWS) + 1]}
    assert list(rows) == [text for text, _, _ in budget.ROWS]
    return status, rows, lines


def test_every_step_within_its_budget(budget, run, capsys):
    status, rows, lines = printed(budget, run, capsys)
    assert status == 0
    assert lines[0].split() == ["budget:", "step", "core-minutes", "budget", "runs"]
    assert rows[BUILD] == ["2.00", "3", "-"]
    assert rows[TESTS] == ["1.00", "-"]
    assert rows[EXTRACT] == ["1.00", "-"]
    assert rows[CHAR] == ["10.00", "20", str(CHAR_RUNS * len(CELLS) * 2)]
    assert rows[BENCHES] == ["2.00", "3", str(BENCH_RUNS * 4)]
    assert rows[POWER] == ["0.50", "2", str(POWER_RUNS * 2)]
    assert rows[SIGNOFF] == ["17.50", "28", "-"]
    assert rows["comparison with the kit's cells"] == ["-", "4", "-", "not", "built"]
    assert rows[WHOLE] == ["32.00", "100", "-"]
    assert len(lines) == len(budget.ROWS) + 1


def test_whole_ci_is_the_sum_of_the_steps(budget, run, capsys):
    write_time(run, "char", "733.17 4.05\n")
    write_time(run, "signoff", "Command exited with non-zero status 1\n1412.80 9.33\n")
    _, rows, _ = printed(budget, run, capsys)
    steps = sum(float(rows[text][0]) for text in (BUILD, CHAR, BENCHES, POWER, SIGNOFF))
    assert float(rows[WHOLE][0]) == pytest.approx(steps, abs=0.02)
    assert float(rows[WHOLE][0]) == pytest.approx((sum(TIMES.values()) - TIMES["char"] - TIMES["signoff"]
                                                   + 733.17 + 4.05 + 1412.80 + 9.33) / 60, abs=0.005)


def test_budgets_add_up_to_the_whole(budget):
    budgets = [allowed for text, allowed, _ in budget.ROWS if allowed is not None and text != WHOLE]
    assert sum(budgets) == dict((text, allowed) for text, allowed, _ in budget.ROWS)[WHOLE]


@pytest.mark.parametrize("spent, over", [(1200.6, True), (1199.4, False), (1200.0, False), (1200.2, False)])
def test_a_step_just_past_its_budget_is_over(budget, run, capsys, spent, over):
    write_time(run, "char", f"{spent:.2f} 0.00\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 0
    assert (rows[CHAR][-1] == "over") == over
    assert rows[CHAR][0] == f"{spent / 60:.2f}"


@pytest.mark.parametrize("char, signoff", [(1500, 1900), (1300, 2100)])
def test_two_steps_over(budget, run, capsys, char, signoff):
    write_time(run, "char", f"{char}.00 0.00\n")
    write_time(run, "signoff", f"{signoff + 2 * 2 * BENCH_SECONDS + 2 * POWER_SECONDS}.00 0.00\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 0
    assert rows[CHAR][-1] == rows[SIGNOFF][-1] == "over"
    assert rows[CHAR][0] == f"{char / 60:.2f}" and rows[SIGNOFF][0] == f"{signoff / 60:.2f}"
    assert "over" not in rows[BUILD] + rows[BENCHES] + rows[WHOLE]


def test_the_whole_over_its_budget(budget, run, capsys):
    write_time(run, "signoff", "6000.00 0.00\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 0
    assert rows[WHOLE][-1] == rows[SIGNOFF][-1] == "over"


@pytest.mark.parametrize("name, steps", [
    ("install", [TESTS, BUILD]),
    ("test", [TESTS, BUILD]),
    ("extract", [EXTRACT, BUILD]),
    ("char", [CHAR]),
    ("signoff", [SIGNOFF]),
])
def test_a_missing_time_file_is_unknown(budget, run, capsys, name, steps):
    (run / "times" / name).unlink()
    status, rows, lines = printed(budget, run, capsys)
    assert status == 1
    unknown = [text for text, fields in rows.items() if fields[-1] == "unknown"]
    assert unknown == [text for text, _, _ in budget.ROWS if text in steps + [WHOLE]]
    assert rows[WHOLE][0] == "?"
    assert lines[-1] == f"budget: unknown: no time file {run / 'times' / name}"


@pytest.mark.parametrize("text", [
    "",
    "\n",
    "12.34\n",
    "12.34 0.56 7.00\n",
    "-1.00 0.56\n",
    "12.34 -0.56\n",
    "abc 0.56\n",
    "nan 0.56\n",
    "12.34,0.56\n",
    "12.34 0.56\n12.34 0.56\n",
    "Command exited with non-zero status 1\n",
    "Command exited with status 1\n12.34 0.56\n",
    "command exited with non-zero status 1\n12.34 0.56\n",
    "Command terminated by signal 9\nCommand exited with non-zero status 1\n12.34 0.56\n",
    "time: cannot run make: No such file or directory\nCommand exited with non-zero status 127\n0.00 0.00\n",
])
def test_a_garbled_time_file_is_unknown(budget, run, capsys, text):
    write_time(run, "char", text)
    status, rows, lines = printed(budget, run, capsys)
    assert status == 1
    assert rows[CHAR][0] == "?" and rows[CHAR][-1] == "unknown"
    assert rows[WHOLE][-1] == "unknown"
    assert any(line.startswith("budget: unknown: garbled time file") for line in lines)


def test_unreadable_bytes_in_a_time_file(budget, run, capsys):
    (run / "times" / "char").write_bytes(b"\xff\xfe 0.56\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 1 and rows[CHAR][-1] == "unknown"


@pytest.mark.parametrize("prefix", ["Command exited with non-zero status 2\n", "Command terminated by signal 9\n"])
def test_a_failed_command_still_has_its_time(budget, run, capsys, prefix):
    write_time(run, "extract", f"{prefix}90.00 30.00\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 0
    assert rows[EXTRACT] == ["2.00", "-"]


@pytest.mark.parametrize("bench, corner, row, other", [
    ("latch_fa_ll", "slow", BENCHES, (POWER, ["0.50", "2", "2"])),
    ("power_fa_ll", "typ", POWER, (BENCHES, ["2.00", "3", str(BENCH_RUNS * 4)])),
])
def test_a_missing_bench_record_is_unknown(budget, run, capsys, bench, corner, row, other):
    missing = record_path(run, bench, corner)
    missing.unlink()
    status, rows, lines = printed(budget, run, capsys)
    assert status == 1
    assert rows[row] == ["?", str(dict((text, allowed) for text, allowed, _ in budget.ROWS)[row]), "?", "unknown"]
    assert rows[other[0]] == other[1]
    assert rows[SIGNOFF] == ["?", "28", "-", "unknown"]
    assert rows[WHOLE] == ["32.00", "100", "-"]
    assert f"budget: unknown: no usage record {missing}" in lines


@pytest.mark.parametrize("seconds, over", [(60.6, True), (59.4, False)])
def test_power_benches_just_past_their_budget(budget, run, capsys, seconds, over):
    for corner in ("typ", "slow"):
        record_path(run, "power_fa_ll", corner).write_text(json.dumps({"user": seconds - 1, "system": 1, "runs": 1}))
    write_time(run, "signoff", "1300.00 0.00\n")
    status, rows, _ = printed(budget, run, capsys)
    assert status == 0
    assert rows[POWER][0] == f"{2 * seconds / 60:.2f}"
    assert (rows[POWER][-1] == "over") == over
    assert rows[BENCHES][-1] != "over"


def test_every_missing_bench_record_is_counted(budget, run, capsys):
    for bench in ("nm_and2", "latch_fa_ll"):
        record_path(run, bench, "typ").unlink()
    _, _, lines = printed(budget, run, capsys)
    assert lines[-1].endswith("(and 1 more)")


@pytest.mark.parametrize("text", [
    "",
    "not json",
    "[1, 2, 3]",
    '{"user": 1, "system": 1}',
    '{"user": 1, "system": 1, "runs": 3, "wall": 2}',
    '{"user": -1, "system": 1, "runs": 3}',
    '{"user": "1", "system": 1, "runs": 3}',
    '{"user": NaN, "system": 1, "runs": 3}',
    '{"user": 1, "system": 1, "runs": 2.5}',
    '{"user": 1, "system": 1, "runs": -1}',
    '{"user": 1, "system": 1, "runs": true}',
])
def test_a_garbled_bench_record_is_unknown(budget, run, capsys, text):
    record_path(run, "nm_and2", "typ").write_text(text)
    status, rows, lines = printed(budget, run, capsys)
    assert status == 1
    assert rows[BENCHES][-1] == rows[SIGNOFF][-1] == "unknown"
    assert any(line.startswith("budget: unknown: garbled usage record") for line in lines)


@pytest.mark.parametrize("signoff, problem", [(149.99, True), (150.0, False)])
def test_benches_longer_than_signoff_are_unknown(budget, run, capsys, signoff, problem):
    write_time(run, "signoff", f"{signoff:.2f} 0.00\n")
    status, rows, lines = printed(budget, run, capsys)
    assert status == int(problem)
    assert rows[BENCHES] == ["2.00", "3", str(BENCH_RUNS * 4)]
    if problem:
        assert rows[SIGNOFF] == ["?", "28", "-", "unknown"]
        assert lines[-1] == "budget: unknown: the benches' 150.00 s exceed the 149.99 s of the whole signoff run"
    else:
        assert rows[SIGNOFF] == ["0.00", "28", "-"]


@pytest.mark.parametrize("result", [None, "", "{", '{"cell": "npx_xor2"}', '{"runs": 7}', '{"runs": {"transients": 7}}',
                                    '{"runs": {"transients": "7", "points": 0}}', '{"runs": {"transients": 7.0, "points": 0}}',
                                    '{"runs": {"transients": 7, "points": -1}}', '{"runs": {"transients": true, "points": 0}}',
                                    '{"runs": null}', "[7]"])
def test_characterisation_runs_unreadable(budget, run, capsys, result):
    path = run / "build" / "char" / "npx_xor2" / "slow" / "result.json"
    if result is None:
        path.unlink()
    else:
        path.write_text(result)
    status, rows, _ = printed(budget, run, capsys)
    assert status == 1
    assert rows[CHAR] == ["10.00", "20", "?", "unknown"]
    assert rows[WHOLE] == ["32.00", "100", "-"]


def test_characterisation_runs_are_summed(budget, run, capsys):
    (run / "build" / "char" / "npx_cmp42" / "typ" / "result.json").write_text(json.dumps({"runs": char_runs(990, 10)}))
    _, rows, _ = printed(budget, run, capsys)
    assert rows[CHAR][2] == str(CHAR_RUNS * (len(CELLS) * 2 - 1) + 1000)


@pytest.mark.parametrize("config", [None, "name = ", 'name = "npcpl"\n', CONFIG.replace('name = "slow"', "cells = 1")])
def test_an_unreadable_configuration_is_unknown(budget, run, capsys, config):
    if config is None:
        (run / "npcpl.toml").unlink()
    else:
        (run / "npcpl.toml").write_text(config)
    status, rows, _ = printed(budget, run, capsys)
    assert status == 1
    assert [rows[text][-1] for text in (CHAR, BENCHES, SIGNOFF)] == ["unknown"] * 3
    assert rows[BUILD] == ["2.00", "3", "-"]


def test_the_project_configuration(budget):
    name, corners, benches = budget.configuration(ROOT / "signoff" / "npcpl.toml")
    assert name == "npcpl"
    assert corners == ["typ", "slow"]
    assert "nm_and2" in benches and "latch_cmp42" in benches


def test_the_script_runs_from_the_project(run):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "budget.py"), "--times", str(run / "times"),
                             "--build", str(run / "build"), "--config", str(run / "npcpl.toml")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    (run / "times" / "char").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "budget.py"), "--times", str(run / "times"),
                             "--build", str(run / "build"), "--config", str(run / "npcpl.toml")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("budget: unknown: no time file")


def test_usage_written_then_read(tmp_path):
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    path = usage.record(tmp_path, 12)
    assert path == tmp_path / usage.NAME
    record = usage.read(path)
    assert record["runs"] == 12
    assert record["user"] >= sum(rusage.ru_utime for rusage in before)
    assert record["system"] >= sum(rusage.ru_stime for rusage in before)


@pytest.mark.parametrize("runs", [-1, 2.0, True, None])
def test_usage_refuses_a_bad_run_count(tmp_path, runs):
    with pytest.raises(usage.UsageError, match="runs"):
        usage.record(tmp_path, runs)
    assert not (tmp_path / usage.NAME).exists()


def test_usage_missing(tmp_path):
    with pytest.raises(usage.UsageError, match="no usage record"):
        usage.read(tmp_path / usage.NAME)


@pytest.mark.parametrize("text", ["", "{", '{"user": 1, "system": 1}', '{"user": 1, "system": "1", "runs": 0}',
                                  '{"user": Infinity, "system": 1, "runs": 0}'])
def test_usage_garbled(tmp_path, text):
    (tmp_path / usage.NAME).write_text(text)
    with pytest.raises(usage.UsageError, match="garbled usage record"):
        usage.read(tmp_path / usage.NAME)


def test_usage_unwritable(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    with pytest.raises(usage.UsageError, match="cannot write"):
        usage.record(blocker, 1)


BURN = """
import subprocess, sys
from pathlib import Path
from flupa import usage
subprocess.run([sys.executable, "-c", "n = 0\\nfor i in range(6000000): n += i"], check=True)
usage.record(Path(sys.argv[1]), 1)
"""


def test_a_usage_record_agrees_with_gnu_time(tmp_path):
    # the same process tree timed twice: by its own record and by GNU time, as CI times a step
    result = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(tmp_path / "time"), sys.executable, "-c", BURN,
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    user, system = (float(word) for word in (tmp_path / "time").read_text().split())
    record = usage.read(tmp_path / usage.NAME)
    assert record["user"] + record["system"] == pytest.approx(user + system, rel=0.15, abs=0.05)
    assert user + system > 0.2
