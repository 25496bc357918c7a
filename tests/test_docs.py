from flupa import ROOT
from flupa.char import liberty


def test_cell_figures_follow_the_committed_liberty(tool):
    celltable = tool("celltable")
    source = "lib/npcpl_typ_1p20V_25C.lib"
    expected = celltable.figures(liberty.parse((ROOT / source).read_text(), source), source)
    assert (ROOT / "doc" / "cell_figures.rst").read_text() == expected


def test_cell_figures_without_a_liberty(tmp_path, capsys, tool):
    celltable = tool("celltable")
    assert celltable.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out.rst")]) == 2
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
