"""Shared fixtures: `recipe`, each registry cell's Recipe (flow.cells), so a test that takes it
runs once per cell (an empty registry fails those tests instead of leaving them uncollected);
`check_ratio_twin`, the verdict of a static-current ratio twin (test_80 on the schematics,
test_30 on the extracted netlists)."""
import pytest

from flow import cells, static_current

NO_CELL = "<no cells/*.recipe>"


@pytest.fixture(scope="module", params=cells.names() or [NO_CELL])
def recipe(request):
    if request.param == NO_CELL:
        pytest.fail(f"the registry is empty: no *.recipe in {cells.CELLS_DIR}")
    return cells.recipe(request.param)


@pytest.fixture(scope="session")
def check_ratio_twin():
    """check(measured, twin, ratio): `twin` is run_static on the netlist `measured` came from
    with tests/damage/net_supply_shunt.py's resistor for `ratio`. Its off-device leakage is the
    measured one (the resistor touches no device), every output is still at its rail, its
    tightest state sits at `ratio` (1 %), and the verdict is RATIO_LIMIT's alone."""
    def check(measured: dict, twin: dict, ratio: float):
        ratios = []
        for m, s in zip(measured["states"], twin["states"], strict=True):
            assert s["state"] == m["state"] and s["at_rail"], s
            assert s["off_leakage_sum_a"] == pytest.approx(m["off_leakage_sum_a"], rel=1e-3), (s, m)
            ratios.append(s["ratio"])
        assert max(ratios) == pytest.approx(ratio, rel=0.01), ratios
        assert twin["pass"] is (ratio <= static_current.RATIO_LIMIT), ratios
    return check
