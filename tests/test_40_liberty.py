"""Liberty views of every registry cell (flow.liberty_check), against its recipe.

- OpenSTA reads every committed lib/lib/<cell>_*.lib (read_liberty, report_lib_cell) with
  no "Error"/"Warning" line and shows every arc of the recipe; a copy with a dangling
  related_pin fails.
- Each committed Liberty agrees with the fresh build/lib/lib one statement by statement
  (flow.liberty_check.compare: every group and attribute in order; numbers within 1 %, or
  0.5 ps for timing-table values; units, voltage_map and every name or expression equal).
  Twins, each a damaged copy of the committed typ file compared with the file itself: a
  number scaled by 1.0105 fails and by 1.0095 passes (an area, a delay); a delay of 20 ps
  moved by 0.6 ps fails and by 0.4 ps passes (1 % of it is below the 0.5 ps floor), and
  with time_unit 1ps the same figures in ps do the same while in ns 0.4 fails; one delay
  halved fails; one change each of a unit, a voltage_map, a `when`, timing_sense,
  timing_type, function, related_pin, level_shifter_type, pg pin, group argument, the
  statement order, a list's length, a removed and an added attribute fails with a message
  naming it.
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
def test_committed_lib_matches_fresh_build(cell, lib):
    recipe = cells.recipe(cell)
    counts = {}
    assert lc.compare(lib, fresh(lib), counts) == []
    # the four timing tables of every arc were compared value by value
    points = len(recipe.slews_ns) * len(recipe.loads_pf)
    assert counts.get("time", 0) == 4 * points * len(recipe.arcs), counts


def test_compare_catches_a_halved_delay(recipe, tmp_path):
    src = typ(recipe.cell)
    bad = halve(src, tmp_path / src.name, recipe, recipe.arcs[0])
    diffs = lc.compare(bad, fresh(src))
    assert len(diffs) == 1 and KIND in diffs[0], diffs


def edited(src, dest, old, new, count=1):
    """Copy of a Liberty text with the first `count` occurrences of `old` replaced."""
    text = src.read_text() if hasattr(src, "read_text") else src
    assert text.count(old) >= count, f"{old!r} not in the file {count} times"
    dest.write_text(text.replace(old, new, count))
    return dest


def table_point_text(src, recipe, arc, kind, i, j):
    """(text, start, end) of point (i, j) of the arc's `kind` table in the file's text."""
    text = src.read_text()
    lib = lc.parse(src)
    tab = lc.arc_timing(lib.one("cell", recipe.cell).one("pin", arc.pin), arc).one(kind)
    row = tab.complex_attr("values")[0][i]
    start = sum(len(l) + 1 for l in text.split("\n")[:tab.line - 1])   # the group's line
    pos = text.index(f'"{row}"', start) + 1
    for _ in range(j):
        pos = text.index(",", pos) + 1
    while text[pos] == " ":
        pos += 1
    end = pos
    while text[end] not in ',"':
        end += 1
    return text, pos, end


def with_point(src, dest, recipe, arc, value: str, kind="cell_rise", i=I, j=J):
    text, pos, end = table_point_text(src, recipe, arc, kind, i, j)
    dest.write_text(text[:pos] + value + text[end:])
    return dest


@pytest.mark.parametrize("factor,agree", [(1.0105, False), (1.0095, True)])
def test_compare_relative_limit(recipe, tmp_path, factor, agree):
    """1 % of the fresh figure: a number scaled by 1.0105 fails, by 1.0095 passes; an area
    (not a time) and a cell_rise point, whose 1 % is above the 0.5 ps floor."""
    src = typ(recipe.cell)
    area = lc.parse(src).one("cell", recipe.cell).simple["area"]
    bad = edited(src, tmp_path / "area.lib", f"area : {area};",
                 f"area : {float(area) * factor:.8g};")
    diffs = lc.compare(bad, src)
    assert (diffs == []) == agree and all("area" in d for d in diffs), diffs
    arc = recipe.arcs[0]
    text, pos, end = table_point_text(src, recipe, arc, "cell_rise", I, J)
    value = float(text[pos:end])
    assert rel_limit_above_floor(value), value
    bad = with_point(src, tmp_path / "rise.lib", recipe, arc, f"{value * factor:.8g}")
    diffs = lc.compare(bad, src)
    assert (diffs == []) == agree and all("cell_rise" in d for d in diffs), diffs


def rel_limit_above_floor(value_ns):
    """Is 1 % of a delay (ns) above the 0.5 ps floor?"""
    return lc.REL_TOL * value_ns > lc.TIME_ABS_PS * 1e-3


@pytest.mark.parametrize("unit,base,moved,agree", [
    ("1ns", "0.020", "0.0206", False), ("1ns", "0.020", "0.0204", True),
    ("1ps", "20.0", "20.6", False), ("1ps", "20.0", "20.4", True),
    ("1ns", "20.0", "20.4", False)])
def test_compare_time_floor(recipe, tmp_path, unit, base, moved, agree):
    """The 0.5 ps floor where 1 % of a delay is below it: one cell_rise point set to 20 ps in
    both copies (1 % = 0.2 ps), one copy's moved by 0.6 ps fails and by 0.4 ps passes; in a
    library whose time_unit is 1ps the floor is 0.5 units, in ns 0.0005 (20.4 ns vs 20.0 ns
    fails)."""
    src = typ(recipe.cell)
    assert 'time_unit : "1ns";' in src.read_text()
    arc = recipe.arcs[0]
    ref = edited(src, tmp_path / "ref.lib", 'time_unit : "1ns";', f'time_unit : "{unit}";')
    ref = with_point(ref, ref, recipe, arc, base)
    bad = with_point(ref, tmp_path / "bad.lib", recipe, arc, moved)
    if agree:      # it passes by the floor, not by the 1 %
        assert not rel_limit_above_floor(float(base) * lc.time_unit_ns(lc.parse(ref)))
    diffs = lc.compare(bad, ref)
    assert (diffs == []) == agree and all("cell_rise" in d for d in diffs), diffs


def _negate_first(text, attr):
    m = re.search(rf'{attr} : "([^"]*)";', text)
    assert m, f"no {attr} in the file"
    return m.group(0), f'{attr} : "!({m.group(1)})";'


def _flip_sense(text):
    m = re.search(r"timing_sense : (\w+);", text)
    assert m, "no timing_sense"
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[m.group(1)]
    return m.group(0), f"timing_sense : {other};"


def _related_pin(text):
    m = re.search(r'related_pin : "(\w+)";', text)
    assert m, "no related_pin"
    return m.group(0), 'related_pin : "NOPIN";'


def _ls_type(text):
    m = re.search(r"level_shifter_type : (\w+);", text)
    assert m, "no level_shifter_type (the registry's cells are level shifters)"
    return m.group(0), f"level_shifter_type : {'HL' if m.group(1) == 'LH' else 'LH'};"


def _swap_first_two(text):
    """The first input pin's direction and capacitance lines swapped (order only)."""
    m = re.search(r"(\n\s*direction : input;)(\n\s*capacitance : [^;]*;)", text)
    assert m, "no input pin with direction then capacitance"
    return m.group(0), m.group(2) + m.group(1)


def _last_group_kind(text):
    """The cell's last internal_power group renamed (with its related_pin line, so the edit
    is that group's: a latch's output has two, and the first renamed would pair the second
    with the fresh file's first)."""
    m = re.compile(r'internal_power \(\) \{\n\s*related_pin : "\w+";').match(
        text, text.rindex("internal_power ()"))
    assert m, "no internal_power group with its related_pin"
    return m.group(0), m.group(0).replace("internal_power ()", "internal_powerx ()")


def _short_row(text):
    m = re.search(r'"([^",]+), ', text[text.index("values ("):])
    assert m, "no table row"
    return m.group(0), '"'


# damage name -> (old -> new text of the first occurrence, word every message must name)
DAMAGES = {
    "time_unit": (lambda t: ('time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit"),
    "current_unit": (lambda t: ('current_unit : "1mA";', 'current_unit : "1uA";'), "current_unit"),
    "capacitive_load_unit": (lambda t: ("capacitive_load_unit (1, pf);",
                                        "capacitive_load_unit (1, ff);"), "capacitive_load_unit"),
    # 0.3 %: within the 1 % of a measured figure, but a voltage_map is a definition
    "voltage_map value": (lambda t: ("voltage_map (VDDH, 3.3);", "voltage_map (VDDH, 3.31);"),
                          "voltage_map(VDDH)"),
    "voltage_map name": (lambda t: ("voltage_map (VDD, 1.2);", "voltage_map (VDDL, 1.2);"),
                         "voltage_map (VDD"),
    "when": (lambda t: _negate_first(t, "when"), "when"),
    "timing_sense": (_flip_sense, "timing_sense"),
    "timing_type": (lambda t: ("timing_type : combinational;",
                               "timing_type : combinational_rise;"), "timing_type"),
    "function": (lambda t: _negate_first(t, "function"), "function"),
    "related_pin": (_related_pin, "related_pin"),
    "level_shifter_type": (_ls_type, "level_shifter_type"),
    "is_level_shifter": (lambda t: ("is_level_shifter : true;", "is_level_shifter : false;"),
                         "is_level_shifter"),
    "input_signal_level": (lambda t: ("input_signal_level : VDD;", "input_signal_level : VDDH;")
                           if "input_signal_level : VDD;" in t else
                           ("input_signal_level : VDDH;", "input_signal_level : VDD;"),
                           "input_signal_level"),
    "pg_type": (lambda t: ("pg_type : primary_ground;", "pg_type : backup_ground;"), "pg_type"),
    "pg_pin argument": (lambda t: ("pg_pin (VSS)", "pg_pin (GND)"), "group pg_pin("),
    "group kind": (_last_group_kind, "group internal_power"),
    "removed attribute": (lambda t: ("\n      related_ground_pin : VSS;", ""), "related_ground_pin"),
    "added attribute": (lambda t: ("direction : input;", "direction : input;\n      clock : false;"),
                        "clock : false in committed"),
    "order": (_swap_first_two, "is statement"),
    "list length": (_short_row, "numbers in committed"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_compare_catches_each_damage(recipe, tmp_path, damage):
    """One change of the committed typ file against the file itself: compare fails, and
    every message names what changed."""
    src = typ(recipe.cell)
    make, word = DAMAGES[damage]
    old, new = make(src.read_text())
    bad = edited(src, tmp_path / src.name, old, new)
    assert lc.compare(src, src) == []
    diffs = lc.compare(bad, src)
    assert diffs and all(word in d for d in diffs), (damage, diffs)


def test_table_axes_must_be_slew_then_load(recipe, tmp_path):
    """table_value/middle_value read index_1 as the input slew and index_2 as the output
    load: a template with its two variables swapped is refused, not read the wrong way."""
    src = typ(recipe.cell)
    arc = recipe.arcs[0]
    assert lc.middle_value(src, "cell_rise", recipe, arc)[1:] == \
        (recipe.slews_ns[len(recipe.slews_ns) // 2], recipe.loads_pf[len(recipe.loads_pf) // 2])
    text = src.read_text()
    v1, v2 = "variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;"
    assert v1 in text and v2 in text
    bad = tmp_path / src.name
    bad.write_text(text.replace(v1, "variable_1 : total_output_net_capacitance;", 1)
                   .replace(v2, "variable_2 : input_net_transition;", 1))
    with pytest.raises(lc.LibertyError, match="axes"):
        lc.middle_value(bad, "cell_rise", recipe, arc)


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


LATCH = "ls_dlat_x1"
# edit of the latch's typ Liberty -> a word the attribute check must name
LATCH_DAMAGES = {
    "enable and data swapped": (('enable : "CLK";', 'enable : "D";'), "latch enable"),
    "clock attribute dropped": (("clock : true;", ""), "clock is not true"),
    "enable arc falling": (("timing_type : rising_edge;", "timing_type : falling_edge;"),
                           "timing_type falling_edge != rising_edge"),
    "hold group retyped": (("timing_type : hold_falling;", "timing_type : hold_rising;"),
                           "hold_falling timing() groups"),
    "clock as a data pin": (("clock : true;", "clock : true;\n      level_shifter_data_pin : true;"),
                            "claims level_shifter_data_pin"),
    "held state dropped": (('when : "D&!CLK&Q";', 'when : "D&!CLK&!Q";'), "leakage_power states"),
}


@pytest.mark.parametrize("damage", sorted(LATCH_DAMAGES))
def test_latch_attribute_check_fails_on_damage(damage, tmp_path):
    """Twins of test_cell_attributes for the latch: each edit of a copy of its typ Liberty
    is named by the attribute check."""
    (old, new), word = LATCH_DAMAGES[damage]
    src = typ(LATCH)
    text = src.read_text()
    assert old in text, old
    bad = tmp_path / src.name
    bad.write_text(text.replace(old, new, 1))
    problems = lc.attr_problems(bad, cells.recipe(LATCH))
    assert any(word in p for p in problems), (word, problems)


def test_latch_sta_roles():
    """OpenSTA shows the latch's arcs in its roles (Latch D to Q, Latch En to Q) and its
    three checks; a copy whose setup group is dropped is refused (a check missing)."""
    rec = cells.recipe(LATCH)
    ok, problems, out = lc.sta_read(typ(LATCH), rec, run_name=f"test40_sta_{LATCH}")
    assert ok, problems
    roles = {(r, p, role) for r, p, _, _, role in lc.sta_arcs(out)}
    assert {("D", "Q", "Latch D to Q"), ("CLK", "Q", "Latch En to Q"), ("CLK", "D", "setup"),
            ("CLK", "D", "hold"), ("CLK", "CLK", "width")} == roles


def test_latch_sta_check_missing_fails(tmp_path):
    rec = cells.recipe(LATCH)
    text = typ(LATCH).read_text()
    start = text.index("timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_falling;")
    end = text.index("timing () {", start + 10)
    bad = tmp_path / f"{LATCH}_typ.lib"
    bad.write_text(text[:start] + text[end:])
    ok, problems, _ = lc.sta_read(bad, rec, run_name=f"test40_sta_nosetup_{LATCH}")
    assert not ok and any("setup check" in p for p in problems), problems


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
