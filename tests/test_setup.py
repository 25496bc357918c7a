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


def missing_packages(tmp_path, tools):
    """What .ci/packages asks for on a machine whose PATH holds only the given tools, each exiting as given."""
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for name, status in tools.items():
        stub = stubs / name
        stub.write_text(f"#!/bin/sh\nexit {status}\n")
        stub.chmod(0o755)
    result = subprocess.run(["/bin/bash", str(ROOT / ".ci" / "packages")], env={"PATH": str(stubs)},
                            capture_output=True, text=True, check=True)
    return result.stdout.split()


@pytest.mark.parametrize("tools, expected", [
    ({"make": 0, "python3": 0}, []),
    ({"make": 0, "python3": 1}, ["python3-venv"]),
    ({"python3": 0}, ["make"]),
    ({}, ["make", "python3", "python3-venv"]),
])
def test_ci_installs_what_is_missing(tmp_path, tools, expected):
    assert missing_packages(tmp_path, tools) == expected
