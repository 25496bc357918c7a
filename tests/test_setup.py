import re
import subprocess

import pytest

from flupa import ROOT


def test_spiceinit_runs_one_thread():
    lines = (ROOT / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in [line.strip() for line in lines]


def test_signoff_spice_runs_one_thread():
    text = (ROOT / "signoff" / "npcpl.toml").read_text()
    block = re.search(r"(?s)^\[spice\](.*?)(^\[|\Z)", text, re.M).group(1)
    assert re.search(r'init\s*=\s*\[[^\]]*"set num_threads=1"', block)


def missing_packages(tmp_path, tools, time="runs"):
    """What .ci/packages asks for on a machine whose PATH holds only the given tools, each exiting as given.

    GNU time runs, is a file that cannot run, or is missing.
    """
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for name, status in tools.items():
        stub = stubs / name
        stub.write_text(f"#!/bin/sh\nexit {status}\n")
        stub.chmod(0o755)
    gnu_time = tmp_path / "time"
    if time != "missing":
        gnu_time.write_text("#!/bin/sh\n")
        gnu_time.chmod(0o755 if time == "runs" else 0o644)
    result = subprocess.run(["/bin/bash", str(ROOT / ".ci" / "packages")],
                            env={"PATH": str(stubs), "GNU_TIME": str(gnu_time)}, capture_output=True, text=True, check=True)
    return result.stdout.split()


@pytest.mark.parametrize("tools, time, expected", [
    ({"make": 0, "python3": 0}, "runs", []),
    ({"make": 0, "python3": 1}, "runs", ["python3-venv"]),
    ({"python3": 0}, "runs", ["make"]),
    ({}, "runs", ["make", "python3", "python3-venv"]),
    ({"make": 0, "python3": 0}, "missing", ["time"]),
    ({"make": 0, "python3": 0}, "cannot run", ["time"]),
    ({}, "missing", ["make", "python3", "python3-venv", "time"]),
])
def test_ci_installs_what_is_missing(tmp_path, tools, time, expected):
    assert missing_packages(tmp_path, tools, time) == expected
