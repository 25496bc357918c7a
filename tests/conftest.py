import pytest

from flupa.rules import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def drawings(kit):
    from flupa.library import CELLS
    return {name: kind.generate(kit) for name, kind in CELLS.items()}
