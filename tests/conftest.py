"""Shared fixture: `recipe`, each registry cell's Recipe (flow.cells), so a test that takes it
runs once per cell. An empty registry fails those tests instead of leaving them uncollected."""
import pytest

from flow import cells

NO_CELL = "<no cells/*.recipe>"


@pytest.fixture(scope="module", params=cells.names() or [NO_CELL])
def recipe(request):
    if request.param == NO_CELL:
        pytest.fail(f"the registry is empty: no *.recipe in {cells.CELLS_DIR}")
    return cells.recipe(request.param)
