"""Shared fixtures."""

import pytest

from deltanoise import spice


@pytest.fixture
def fresh_parses():
    """Parse the package's sources anew, because a test that reads them through a patched reader must not
    meet, or leave, a parse of the other text under the same file stamp."""
    spice._parsed_at.cache_clear()
    yield spice._parsed_at.cache_clear
    spice._parsed_at.cache_clear()


# Tests that take these fixtures simulate extracted cells with the kit's models in ngspice
CELL_FIXTURES = {"cells", "models"}


def pytest_collection_modifyitems(items):
    for item in items:
        if CELL_FIXTURES & set(getattr(item, "fixturenames", ())):
            item.add_marker(pytest.mark.cells)
