import errno
import importlib.util
import os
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
