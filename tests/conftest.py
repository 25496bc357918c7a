import pytest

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
