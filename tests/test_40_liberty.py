"""Liberty views of every registry cell (flow.liberty_check), against its recipe.

- OpenSTA reads every committed lib/lib/<cell>_*.lib (read_liberty, report_lib_cell) with
  no "Error"/"Warning" line and shows every arc of the recipe; a copy with a dangling
  related_pin fails.
- Every figure of each committed Liberty (tables, capacitance, leakage, ...) is within 1 %
  (or 0.5 ps for timing tables) of the fresh build/lib/lib one; a copy with one delay halved
  fails.
- cell_fall at the middle table point of every arc of build/lib/lib/<cell>_typ.lib
  re-simulated on build/ext/<cell>.spice within 5 % or 2 ps; a copy with that delay halved
  fails.
- Parsed attributes against the recipe (pg_pins, level-shifter attributes, related pins,
  functions, one timing() and internal_power() per arc, leakage per input state); a copy
  without is_level_shifter and with a wrong input_signal_level fails (for a cell that is not
  a level shifter: a wrong related_power_pin).
Missing build files, committed views or kit: the test fails with a message (never skips).
"""
import re

import pytest

from flow import cells
from flow import liberty_check as lc
from flow.kit import REPO, NoKit, kit_root

NAMES = cells.names()
COMMITTED = [(c, p) for c in NAMES for p in sorted((REPO / "lib/lib").glob(f"{c}_*.lib"))]
KIND, I, J = "cell_fall", 2, 2


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` before the tests")
    return path


def fresh(committed):
    return need(REPO / "build/lib/lib" / committed.name)


def typ(cell):
    return need(REPO / f"lib/lib/{cell}_typ.lib")


def halve(src, dest, recipe, arc, kind=KIND, i=I, j=J):
    """Copy of a Liberty with point (i, j) of the arc's `kind` table halved."""
    text = src.read_text()
    value_ns = lc.table_value(src, kind, i, j, recipe, arc)[0]
    lib = lc.parse(src)
    pin = lib.one("cell", recipe.cell).one("pin", arc.pin)
    tab = lc.arc_timing(pin, arc).one(kind)
    row = tab.complex_attr("values")[0][i]
    vals = [v.strip() for v in row.split(",")]
    assert float(vals[j]) == pytest.approx(value_ns)
    vals[j] = f"{float(vals[j]) / 2:.5g}"
    start = sum(len(l) + 1 for l in text.split("\n")[:tab.line - 1])   # the group's line
    pos = text.index(f'"{row}"', start)
    dest.write_text(text[:pos] + '"' + ", ".join(vals) + '"' + text[pos + len(row) + 2:])
    return dest


def test_committed_libs_exist():
    assert NAMES, f"no cells/*.recipe in {cells.CELLS_DIR}"
    names = {p.name for _, p in COMMITTED}
    missing = [c for c in NAMES if f"{c}_typ.lib" not in names]
    assert not missing, f"no committed typ Liberty for {missing} in {REPO / 'lib/lib'}"


@pytest.mark.parametrize("cell,lib", COMMITTED, ids=lambda v: getattr(v, "stem", v))
def test_opensta_reads_without_warning(cell, lib):
    recipe = cells.recipe(cell)
    ok, problems, out = lc.sta_read(lib, recipe, run_name=f"test40_sta_{lib.stem}")
    assert ok, problems
    for name in recipe.supplies():
        kind = "power" if recipe.pin(name).direction == "power" else "ground"
        assert f" {name} {kind}" in out, (name, kind)


def test_opensta_check_fails_on_a_warning(recipe, tmp_path):
    src = typ(recipe.cell)
    bad = tmp_path / src.name
    text = src.read_text()
    related = f'related_pin : "{recipe.arcs[0].related}";'
    assert related in text
    bad.write_text(text.replace(related, 'related_pin : "NOPIN";'))
    ok, problems, _ = lc.sta_read(bad, recipe, run_name=f"test40_sta_damaged_{recipe.cell}")
    assert not ok and any("Warning" in p for p in problems), problems


@pytest.mark.parametrize("cell,lib", COMMITTED, ids=lambda v: getattr(v, "stem", v))
def test_committed_figures_match_fresh_build(cell, lib):
    recipe = cells.recipe(cell)
    figs, _ = lc.figures(lc.parse(lib))
    points = len(recipe.slews_ns) * len(recipe.loads_pf)
    # four timing tables of every arc compared
    assert sum(is_time for _, is_time in figs) >= 4 * points * len(recipe.arcs)
    assert lc.compare(lib, fresh(lib)) == []


def test_compare_catches_a_halved_delay(recipe, tmp_path):
    src = typ(recipe.cell)
    bad = halve(src, tmp_path / src.name, recipe, recipe.arcs[0])
    diffs = lc.compare(bad, fresh(src))
    assert len(diffs) == 1 and KIND in diffs[0], diffs


def test_parser_reads_the_structure(recipe):
    lib = lc.parse(typ(recipe.cell))
    cell = lib.one("cell", recipe.cell)
    for arc in recipe.arcs:
        timing = lc.arc_timing(cell.one("pin", arc.pin), arc)
        assert timing.simple["related_pin"] == arc.related
        assert {g.kind for g in timing.groups} == set(lc.TIME_TABLES)
    with pytest.raises(lc.LibertyError):
        lc.parse_text("library (x) { cell (y) { area : 1; }")


@pytest.mark.parametrize("cell,lib", COMMITTED, ids=lambda v: getattr(v, "stem", v))
def test_cell_attributes(cell, lib):
    assert lc.attr_problems(lib, cells.recipe(cell)) == []


def test_attribute_check_fails_on_damage(recipe, tmp_path):
    src = typ(recipe.cell)
    bad = tmp_path / src.name
    text = src.read_text()
    if recipe.level_shifter != "none":
        text, n = re.subn(r"\n\s*is_level_shifter\s*:\s*true\s*;", "", text)
        assert n == 1
        first = recipe.inputs[0]
        level = f"input_signal_level : {recipe.pin(first).domain};"
        assert level in text
        text = text.replace(level, "input_signal_level : VSS;", 1)
        expect = ("is_level_shifter", "input_signal_level")
    else:
        power = f"related_power_pin : {recipe.pin(recipe.inputs[0]).domain};"
        assert power in text
        text = text.replace(power, "related_power_pin : VSS;", 1)
        expect = ("related_power_pin",)
    bad.write_text(text)
    problems = lc.attr_problems(bad, recipe)
    for word in expect:
        assert any(word in p for p in problems), (word, problems)


def test_attribute_check_fails_on_a_wrong_function(recipe, tmp_path):
    src = typ(recipe.cell)
    out = recipe.outputs[0]
    text = src.read_text()
    func = f'function : "{recipe.functions[out]}";'
    assert func in text
    bad = tmp_path / src.name
    bad.write_text(text.replace(func, f'function : "!({recipe.functions[out]})";', 1))
    problems = lc.attr_problems(bad, recipe)
    assert any(p.startswith(f"{out}: function") for p in problems), problems


@pytest.fixture(scope="module")
def kit():
    try:
        return kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")


def ext(cell):
    return need(REPO / f"build/ext/{cell}.spice")


def test_every_arc_resimulates(kit, recipe):
    lib = fresh(typ(recipe.cell))
    for k, arc in enumerate(recipe.arcs):
        tabled, sim, ok = lc.check_arc(lib, ext(recipe.cell), recipe, arc, KIND, I, J,
                                       run_name=f"test40_arc_{recipe.cell}_{k}")
        assert ok, (arc, tabled, sim)
        assert tabled > 0


def test_arc_check_fails_on_halved_delay(kit, recipe, tmp_path):
    lib = fresh(typ(recipe.cell))
    arc = recipe.arcs[0]
    bad = halve(lib, tmp_path / lib.name, recipe, arc)
    tabled, sim, ok = lc.check_arc(bad, ext(recipe.cell), recipe, arc, KIND, I, J,
                                   run_name=f"test40_arc_halved_{recipe.cell}")
    assert tabled == pytest.approx(lc.table_value(lib, KIND, I, J, recipe, arc)[0] / 2, rel=1e-4)
    assert not ok, (tabled, sim)


# ---- ratings and limits against the spec ---------------------------------------------------

def _edit(src, dest, old, new, count=1):
    text = src.read_text()
    assert text.count(old) >= count, (old, src)
    dest.write_text(text.replace(old, new, count))
    return dest


def test_ratings_are_the_spec_in_every_corner(recipe):
    """The voltage ranges are the spec's supply ranges and identical in every corner file."""
    from flow import spec
    ranges = {d: (r.vmin, r.vmax) for d, r in spec.supply_ranges().items()}
    seen = set()
    for lib in sorted((REPO / "lib/lib").glob(f"{recipe.cell}_*.lib")):
        cell = lc.parse(lib).one("cell", recipe.cell)
        got = tuple((n, tuple(lc.numbers(a))) for n, a in cell.complex
                    if n.endswith("_voltage_range"))
        seen.add(got)
        if recipe.level_shifter != "none":
            assert dict(got) == {"input_voltage_range": ranges[recipe.pin(recipe.inputs[0]).domain],
                                 "output_voltage_range": ranges[recipe.pin(recipe.outputs[0]).domain]}
    assert len(seen) == 1, seen


@pytest.mark.parametrize("damage", ["range", "main_rail", "no_cell_leakage", "cell_leakage_min",
                                    "max_cap_up"])
def test_rating_check_fails_on_damage(recipe, damage, tmp_path):
    """Each rating or limit moved off the spec or off the tables fails, naming it; the
    slow file is used (its max_capacitance is where the transition limit bites)."""
    src = need(REPO / f"lib/lib/{recipe.cell}_slow.lib")
    assert lc.attr_problems(src, recipe) == []
    lib = lc.parse(src)
    cell = lib.one("cell", recipe.cell)
    bad = tmp_path / src.name
    if damage == "range":
        # the old way: the corner's own rail +-10 %, not the spec's range
        rng = cell.complex_attr("output_voltage_range")[0]
        _edit(src, bad, f"output_voltage_range ({rng[0]}, {rng[1]})", "output_voltage_range (2.7, 3.3)")
        word = "output_voltage_range"
    elif damage == "main_rail":
        text = src.read_text()
        text = text.replace("      std_cell_main_rail : true;\n", "", 1)
        text = text.replace("voltage_name : VDDH;\n", "voltage_name : VDDH;\n      std_cell_main_rail : true;\n", 1)
        bad.write_text(text)
        word = "std_cell_main_rail"
    elif damage == "no_cell_leakage":
        _edit(src, bad, f"    cell_leakage_power : {cell.simple['cell_leakage_power']};\n", "")
        word = "cell_leakage_power"
    elif damage == "cell_leakage_min":
        low = min(float(g.simple["value"]) for g in cell.find("leakage_power"))
        _edit(src, bad, f"cell_leakage_power : {cell.simple['cell_leakage_power']};",
              f"cell_leakage_power : {low:.5g};")
        word = "cell_leakage_power"
    else:
        pin = recipe.outputs[0]
        cap = cell.one("pin", pin).simple["max_capacitance"]
        _edit(src, bad, f"max_capacitance : {cap};", f"max_capacitance : {float(cap) * 1.01:.5g};")
        word = "max_capacitance"
    problems = lc.attr_problems(bad, recipe)
    assert problems and all(word in p for p in problems), problems


def test_transition_limit_check_at_its_edge(tmp_path):
    """The transition at max_capacitance: a library whose table reaches exactly the max
    transition there passes; 1 % more load fails (tests/cases/lib_limit_edge.lib)."""
    from flow.cells import Arc, Pin, Recipe
    rec = Recipe(cell="tst_buf", kind="combinational", level_shifter="none",
                 ports=["A", "X", "VDD", "VSS"],
                 pins=[Pin("A", "input", "VDD"), Pin("X", "output", "VDD"),
                       Pin("VDD", "power", "VDD"), Pin("VSS", "ground", "VSS")],
                 inputs=["A"], outputs=["X"], functions={"X": "A"}, truth={"X": [0, 1]},
                 arcs=[Arc("A", "X", "positive_unate")], slews_ns=[0.1, 1.0],
                 loads_pf=[0.01, 0.2])
    src = REPO / "tests/cases/lib_limit_edge.lib"
    assert lc.attr_problems(src, rec) == []
    over = _edit(src, tmp_path / "over.lib", "max_capacitance : 0.1;", "max_capacitance : 0.101;")
    problems = lc.attr_problems(over, rec)
    assert len(problems) == 1 and "rise_transition at max_capacitance" in problems[0], problems
