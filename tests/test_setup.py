import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_spiceinit_runs_one_thread():
    lines = (ROOT / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in [line.strip() for line in lines]


def test_signoff_spice_runs_one_thread():
    text = (ROOT / "signoff" / "npcpl.toml").read_text()
    block = re.search(r"(?s)^\[spice\](.*?)(^\[|\Z)", text, re.M).group(1)
    assert re.search(r'init\s*=\s*\[[^\]]*"set num_threads=1"', block)
