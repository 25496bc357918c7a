import json
import os
import shutil
import signal
import stat

import pytest

from flupa.build import build_cells
from flupa.cli import main


def test_cell_writes_four_views(tmp_path, capsys):
    assert main(["cell", "xor2", "--out", str(tmp_path)]) == 0
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["cdl/npx_xor2.cdl", "gds/npx_xor2.gds", "lef/npx_xor2.lef", "verilog/npx_xor2.v"]


def test_unknown_cell(tmp_path, capsys):
    assert main(["cell", "xor9", "--out", str(tmp_path / "out")]) != 0
    error = capsys.readouterr().err.strip()
    assert error.startswith("flupa: unknown cell 'xor9'") and "\n" not in error
    assert not (tmp_path / "out").exists()


def test_unwritable_out(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    assert main(["cell", "and2", "--out", str(blocker / "out")]) != 0
    error = capsys.readouterr().err.strip()
    assert error.startswith("flupa: cannot write to") and "\n" not in error
    assert blocker.read_text() == "not a folder"


def third_rename_raises(monkeypatch, error):
    import flupa.build as build
    calls = []
    real = build.os.replace

    def replace(source, target):
        calls.append(target)
        if len(calls) == 3:
            raise error
        return real(source, target)

    monkeypatch.setattr(build.os, "replace", replace)


def failing_third_rename(monkeypatch):
    third_rename_raises(monkeypatch, OSError(28, "No space left on device"))


def test_failed_write_leaves_nothing(tmp_path, capsys, monkeypatch):
    failing_third_rename(monkeypatch)
    assert main(["cell", "or2", "--out", str(tmp_path)]) != 0
    assert "No space left on device" in capsys.readouterr().err
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_failed_write_keeps_the_old_views(tmp_path, capsys, monkeypatch):
    assert main(["cell", "or2", "--out", str(tmp_path)]) == 0
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    (tmp_path / "lef" / "npx_or2.lef").write_text("old view")
    before[tmp_path / "lef" / "npx_or2.lef"] = b"old view"
    failing_third_rename(monkeypatch)
    assert main(["cell", "or2", "--out", str(tmp_path)]) != 0
    after = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    assert after == before


def test_missing_kit_file(tmp_path, capsys, monkeypatch):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert main(["cell", "and2", "--out", str(tmp_path / "out")]) != 0
    error = capsys.readouterr().err.strip()
    assert error.startswith("flupa: missing kit file") and "\n" not in error
    assert not (tmp_path / "out").exists()


def test_wrong_kit(tmp_path, capsys):
    assert main(["cell", "and2", "--kit", "nokit", "--out", str(tmp_path / "out")]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_check_passes_signoff_through(monkeypatch):
    import flupa.cli as cli
    seen = []
    monkeypatch.setattr(cli.subprocess, "call", lambda command: seen.append(command) or 3)
    assert main(["check", "somewhere"]) == 3
    assert seen == [["signoff", "run", "signoff/npcpl.toml", "--only", "drawn", "-D", "build=somewhere",
                     "--out", "somewhere/signoff/drawn"]]


def test_rule_table_under_which_the_column_cannot_be_drawn(kit, tmp_path, capsys, monkeypatch):
    # a copy of the kit's three files with pSD.i raised to 2.5 um, which pushes pSD past the ntap1 strip
    root = tmp_path / "pdk"
    for source in (kit.rule_file, kit.layer_file, kit.lef_file):
        target = root / "ihp-sg13g2" / source.relative_to(kit.path)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    rule_file = root / "ihp-sg13g2" / kit.rule_file.relative_to(kit.path)
    table = json.loads(rule_file.read_text())
    table["drc_rules"]["pSD_i"] = 2.5
    rule_file.write_text(json.dumps(table))
    monkeypatch.setenv("PDK_ROOT", str(root))

    assert main(["cell", "and2", "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("flupa: pSD edge too close to the ntap1 strip") and "\n" not in error
    assert "pSD.i of 2.5 um" in error
    assert not (tmp_path / "out").exists()


def interrupted_third_rename(monkeypatch):
    third_rename_raises(monkeypatch, KeyboardInterrupt())


def test_interrupted_write_leaves_nothing(tmp_path, monkeypatch):
    interrupted_third_rename(monkeypatch)
    with pytest.raises(KeyboardInterrupt):
        build_cells(["or2"], tmp_path)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_interrupted_write_keeps_the_old_views(tmp_path, capsys, monkeypatch):
    assert main(["cell", "or2", "--out", str(tmp_path)]) == 0
    (tmp_path / "lef" / "npx_or2.lef").write_text("old view")
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    interrupted_third_rename(monkeypatch)
    handler = signal.getsignal(signal.SIGINT)
    try:
        assert main(["cell", "or2", "--out", str(tmp_path)]) == 130
    finally:
        signal.signal(signal.SIGINT, handler)
    assert capsys.readouterr().err.endswith("flupa: interrupted\n")
    assert {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()} == before


@pytest.mark.parametrize(("umask", "mode"), [(0o022, 0o644), (0o077, 0o600)], ids=["022", "077"])
def test_views_take_the_umask(tmp_path, umask, mode):
    old = os.umask(umask)
    try:
        written = build_cells(["xor2"], tmp_path)
    finally:
        os.umask(old)
    assert {path.name: stat.S_IMODE(path.stat().st_mode) for path in written} == {path.name: mode for path in written}
