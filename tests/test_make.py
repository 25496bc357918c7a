import os
import re
import shlex
import subprocess
import time

import pytest

from flupa import ROOT
from flupa.rules import Kit

STEPS = ["flupa.cli library", "signoff extract", "flupa.cli char"]


@pytest.fixture
def venv(tmp_path):
    folder = tmp_path / "venv"
    folder.mkdir()
    for name in ("installed", "study"):
        (folder / name).touch()
        os.utime(folder / name, (time.time() - 3,) * 2)
    return folder


@pytest.fixture
def built(tmp_path, venv):
    """A build folder whose stamps are newer than every source, each step newer than the one before."""
    build = tmp_path / "build"
    (build / "stamps").mkdir(parents=True)
    for age, name in enumerate(["char-typ-slow", "extracted", "drawn"]):
        (build / "stamps" / name).touch()
        os.utime(build / "stamps" / name, (time.time() - age,) * 2)
    return build


def dry_run(venv, build, *words):
    # a make above this test must not lend its flags or jobs
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-C", str(ROOT), "--no-print-directory", "-n", f"VENV={venv}", f"BUILD={build}", *words]
    return subprocess.run(command, env=environment, capture_output=True, text=True)


def dry(venv, build, *words):
    """What make would run in the project, with continued lines joined."""
    result = dry_run(venv, build, *words)
    assert result.returncode == 0, result.stderr
    return result.stdout.replace("\\\n", " ")


def ran(output):
    return [step for step in STEPS if step in output]


@pytest.mark.parametrize("target", ["all", "cells", "extract", "char"])
def test_second_make_runs_nothing(venv, built, target):
    output = dry(venv, built, target)
    assert ran(output) == [] and f"Nothing to be done for '{target}'" in output


@pytest.mark.parametrize("changed", [
    "cells/npx_or2.spice", "flupa/module.py", "flupa/char/bench.py", "lib/npcpl_typ_1p20V_25C.lib",
    "pyproject.toml", "signoff/npcpl.toml", "rule_file", "layer_file", "lef_file",
])
def test_changed_source_redoes_every_step(venv, built, changed):
    if changed.endswith("_file"):
        changed = str(getattr(Kit(), changed))
    assert ran(dry(venv, built, "-W", changed)) == STEPS


@pytest.mark.parametrize("changed", ["README.md", "tools/picture.py", "tests/test_cli.py"])
def test_other_files_redo_nothing(venv, built, changed):
    assert ran(dry(venv, built, "-W", changed)) == []


def test_every_step_uses_the_build_folder(tmp_path, venv):
    build = tmp_path / "elsewhere"
    lines = dry(venv, build, "all", "study", "check").splitlines()
    commands = [line for line in lines if re.search(r"flupa\.cli|signoff |study_figures", line)]
    assert len(commands) == 7
    for line in commands:
        assert str(build) in line, line
        assert not re.search(r"(^|[ =])build(/|\s|$)", line), line


def signoff_line(output):
    lines = [shlex.split(line) for line in output.splitlines() if "signoff run" in line]
    assert len(lines) == 1
    words = lines[0]
    return words, words[words.index("-D") + 1].removeprefix("build=")


def test_signoff_judges_a_build_inside_the_project(venv):
    words, judged = signoff_line(dry(venv, ROOT / "build", "signoff"))
    assert judged == "build" and "BUILD=build" in words
    assert "MAKEFLAGS" in words


def test_signoff_refuses_a_build_outside_the_project(tmp_path, venv):
    result = dry_run(venv, tmp_path / "elsewhere", "signoff")
    assert result.returncode != 0
    assert f"make signoff judges a build inside the project, where its faults can be rebuilt; {tmp_path / 'elsewhere'} is outside" in result.stderr


def test_tests_follow_the_series_count_and_the_extraction(venv, tmp_path):
    build = tmp_path / "build"
    lines = [line for line in dry(venv, build, "test").splitlines() if " -m " in line or line.startswith("signoff ")]
    assert [line.split(" -m ")[1] if " -m " in line else line.split()[1] for line in lines] == [
        "flupa.cli series", f"flupa.cli library --out {build}", "extract", "pytest -q"]
    assert lines[-1].startswith(f"FLUPA_BUILD={build} ")
