import errno
import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from flupa import ROOT
from flupa.rules import Kit


@pytest.fixture(autouse=True)
def elsewhere(tmp_path, monkeypatch):
    # every test runs in a scratch folder, so a path taken from the working folder fails
    monkeypatch.chdir(tmp_path)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def drawings(kit):
    from flupa.library import CELLS
    return {name: kind.generate(kit) for name, kind in CELLS.items()}


# the sizing sweep's grid in um: pass W, inverter Wn, inverter Wp
SWEEP = [(width, wn, wp) for width in (0.5, 1.0, 2.0) for wn in (1.0, 2.0, 4.0) for wp in (0.15, 0.3, 0.6, 1.0)]
SWEEP_CORNERS = [(0.5, 1.0, 0.15), (2.0, 4.0, 1.0), (2.0, 1.0, 0.15), (0.5, 4.0, 1.0)]


def sized(width, wn, wp):
    return {"pass": width, "inverter_n": wn, "inverter_p": wp}


@pytest.fixture(scope="session")
def corner_drawings(kit):
    """Every module cell at the corners of the sweep, keyed by cell and point."""
    from flupa import module
    return {(name, point): module.generate(kit, name, sizes=sized(*point))
            for name in module.CONFIGS for point in SWEEP_CORNERS}


@pytest.fixture
def build(tmp_path):
    """A build folder whose extracted netlist of npx_and2 is its schematic, to keep the runs short."""
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True)
    (folder / "lef").mkdir()
    shutil.copy(ROOT / "cells" / "npx_and2.spice", folder / "extracted" / "npx_and2.spice")
    shutil.copy(ROOT / "lef" / "npx_and2.lef", folder / "lef" / "npx_and2.lef")
    return folder


@pytest.fixture
def tool():
    """A script of tools/, loaded as a module."""
    def load(name):
        spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture
def refuse_folders(monkeypatch):
    """Make every mkdir at or under a folder fail as a read-only folder would, which root cannot see otherwise."""
    def refuse(under):
        real = Path.mkdir

        def mkdir(self, *args, **kwargs):
            if self == under or under in self.parents:
                raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(self))
            return real(self, *args, **kwargs)

        monkeypatch.setattr(Path, "mkdir", mkdir)
    return refuse
