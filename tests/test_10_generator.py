"""bslice itself: deterministic output, numbered template errors, no lost files, its own
check rejecting what a generator patched to break a rule draws (tests/damage/), dog-bone
fingers (narrower than one contact's Activ), committed views up to date for every registry
cell; the views read whole:
- LEF (flow.lef_check): every statement read and checked against the GDS and the recipe;
  twins: each statement kind changed (a RECT edge, SIZE, ORIGIN or FOREIGN by 1 nm; CLASS,
  USE, DIRECTION, SHAPE, LAYER, names, END lines) or an unknown statement added fails.
- Verilog (flow.verilog_model): its statements are the recipe's; under Icarus it computes
  the recipe's function and its delays are the typ Liberty's middle table point within 1 ps,
  with and without USE_POWER_PINS; twins: a delay 2 ps longer, rise and fall swapped, and
  one change each of module name, ports, timescale, assign, specify path fail.

Runs the generator only (it reads the kit's rule file, tech LEF and model files, so no kit
-> `nokit`); no kit DRC/LVS here. The two good runs go in parallel (2 cores), everything
else is short. Recipe and schematic refusals are test_12's.
"""
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

import planted
from flow import cells, lef_check, verilog_model
from flow import liberty_check as lc
from flow.kit import REPO, fresh_run_dir, kit_env, kit_root, rule_um
from unmet import miss

BSLICE = cells.BSLICE
TEMPLATE = cells.TEMPLATE
CASES = Path(__file__).parent / "cases"
BUILD_LIB = REPO / "build" / "lib"
CELL = "ls_up_x1"        # the cell the template, patched-generator and dog-bone cases are drawn from
RECIPE, CDL = cells.files(CELL)


def _need(path: Path, made_by: str = "make views") -> Path:
    if not path.exists():
        pytest.fail(f"{path} does not exist: run `{made_by}` first")
    return path


def bslice(out, template=TEMPLATE, cell=CELL, kit=None, extra=(), cdl=CDL, recipe=RECIPE):
    """Run the generator; CompletedProcess with stdout/stderr text."""
    _need(BSLICE, "make generator")
    cmd = [str(BSLICE), "--template", str(template), "--cdl", str(cdl), "--recipe", str(recipe),
           "--cell", cell, "--out", str(out), "--kit", str(kit if kit is not None else kit_root())]
    return subprocess.run(cmd + list(extra), capture_output=True, text=True, env=kit_env(),
                          timeout=300)


def snapshot(folder: Path) -> dict:
    """{relative path: bytes} of every file under folder (hidden ones included)."""
    return {str(p.relative_to(folder)): p.read_bytes()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def run_dir(name: str) -> Path:
    return fresh_run_dir(f"test10_{name}_{os.getpid()}")


@pytest.fixture(scope="module", params=cells.names())
def runs(request):
    """Per registry cell: two good runs (A, B) in parallel; then into B, already full: a
    bad-template run and, separately, a run of the generator built with
    src_nwell_gap_dropped.diff (tests/damage/). Snapshots of B before and after each."""
    kit_root()  # no kit -> `nokit`, the module fails
    cell = request.param
    recipe, cdl = cells.files(cell)
    run = lambda d, **kw: bslice(d, cell=cell, cdl=cdl, recipe=recipe, **kw)
    a, b = run_dir(f"good_a_{cell}"), run_dir(f"good_b_{cell}")
    with ThreadPoolExecutor(2) as pool:
        ra, rb = pool.map(run, (a, b))
    for name, r in (("A", ra), ("B", rb)):
        assert r.returncode == 0, f"good run {name} of {cell} failed: {r.stderr}"
    res = {"cell": cell, "a": a, "b": b, "snap_a": snapshot(a), "snap_b": snapshot(b)}
    res["bad_tmpl"] = run(b, template=CASES / "bad_nwell_gap.tmpl")
    res["snap_b_bad_tmpl"] = snapshot(b)
    # The fault is in the width model's NWell spacing; the damaged run stops after the width
    # proof (--length-dtime 0): the Metal2 length pass took 54 of its 57 s on ls_dlat_x1
    # (that generator run on the cell with and without the option, one core, tree of commit
    # db4c551, 2026-12-18).
    res["no_gap"] = planted.run_generator("src_nwell_gap_dropped.diff", cell, b,
                                          extra=("--length-dtime", "0"))
    res["snap_b_no_gap"] = snapshot(b)
    return res


# ---- determinism -----------------------------------------------------------------------

def test_two_runs_byte_identical(runs):
    sa, sb, cell = runs["snap_a"], runs["snap_b"], runs["cell"]
    for view in (f"gds/{cell}.gds", f"lef/{cell}.lef", f"cdl/{cell}.cdl"):
        assert view in sa and view in sb, f"{view} not written: A {sorted(sa)}, B {sorted(sb)}"
        assert len(sa[view]) > 0
        assert sa[view] == sb[view], f"{view} differs between two runs of the same inputs"
    assert sorted(sa) == sorted(sb)


# ---- template and command-line errors --------------------------------------------------

def _template_keys(path: Path) -> dict:
    keys = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            keys[words[0]] = words[1:]
    return keys


# case file -> (how it differs from the real template, message number, words the message names)
TEMPLATE_CASES = {
    "bad_nwell_gap.tmpl": (("changed", "nwell_gap_um"), "BS-128", ["nwell_gap_um", "NW.b1"]),
    "bad_pitch_off_grid.tmpl": (("changed", "pitch_um"), "BS-119", ["pitch_um"]),
    "bad_missing_key.tmpl": (("removed", "vddh_width_um"), "BS-112", ["vddh_width_um"]),
    "bad_unknown_key.tmpl": (("added", "nwell_spare_um"), "BS-132", ["nwell_spare_um"]),
    # pins midway between the kit's Metal2 tracks (tech LEF PITCH 0.48 OFFSET 0): the block's
    # router finds no track through them (DRT-0419)
    "bad_pin_offset_off_track.tmpl": (("changed", "pin_track_offset_um"), "BS-133",
                                      ["pin_track_offset_um", "0.24", "OFFSET 0"]),
    # hv_nwell_edge_um: 0 (the mirrored slices' 3.3 V NWells merge) or >= NW.b/2 = 0.31 (they
    # keep NW.b); the twins one 5 nm grid step past each limit. At-limit twins: GOOD_TEMPLATE_CASES.
    "bad_hv_nwell_edge.tmpl": (("changed", "hv_nwell_edge_um"), "BS-129", ["hv_nwell_edge_um", "0.305", "NW.b = 0.62"]),
    "bad_hv_nwell_edge_near_zero.tmpl": (("changed", "hv_nwell_edge_um"), "BS-129",
                                         ["hv_nwell_edge_um", "0.005", "NW.b = 0.62"]),
}

# case file -> (key it changes, the 3.3 V NWell's distance from the right edge it must draw, um).
# The real template (0: the wells merge) is the other at-limit twin, drawn by every good run.
GOOD_TEMPLATE_CASES = {
    "ok_hv_nwell_edge_half_nw_b.tmpl": ("hv_nwell_edge_um", 0.31),
}


@pytest.mark.parametrize("case", sorted(TEMPLATE_CASES) + sorted(GOOD_TEMPLATE_CASES))
def test_template_case_differs_in_one_key(case):
    """Each case is today's template with exactly its one key changed, so the error it
    provokes (or the run it lets through) is that key's and not a stale copy's."""
    if case in GOOD_TEMPLATE_CASES:
        how, key = "changed", GOOD_TEMPLATE_CASES[case][0]
    else:
        (how, key), _, _ = TEMPLATE_CASES[case]
    real, bad = _template_keys(TEMPLATE), _template_keys(CASES / case)
    diff = sorted(k for k in set(real) | set(bad) if real.get(k) != bad.get(k))
    assert diff == [key], f"{case} differs from {TEMPLATE.name} in {diff}, want only {key}"
    assert (key in real, key in bad) == {"changed": (True, True), "removed": (True, False),
                                         "added": (False, True)}[how]


@pytest.mark.parametrize("case", sorted(TEMPLATE_CASES))
def test_template_error(case):
    _, number, words = TEMPLATE_CASES[case]
    out = run_dir(f"tmpl_{case.split('.')[0]}")
    r = bslice(out, template=CASES / case)
    assert r.returncode == 2, f"exit {r.returncode}: {r.stderr}"
    assert r.stderr.startswith(number + ":"), r.stderr
    for w in words:
        assert w in r.stderr, f"message does not name {w}: {r.stderr}"
    assert snapshot(out) == {}, "a failed run wrote files"


def _hv_nwell_edge_gap_um(gds: Path, cell: str) -> float:
    """Distance from the prBoundary's right edge to the nearest NWell right edge (um)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    pr = top.bbox_per_layer(ly.find_layer(189, 4))
    nwell = db.Region(top.begin_shapes_rec(ly.find_layer(31, 0))).merged()
    assert not pr.empty() and not nwell.is_empty(), f"{gds}: no prBoundary or no NWell"
    return round((pr.right - max(p.bbox().right for p in nwell.each())) * ly.dbu, 3)


@pytest.mark.parametrize("case", sorted(GOOD_TEMPLATE_CASES))
def test_template_at_limit_accepted(case):
    """The at-limit twin of the BS-129 refusals: hv_nwell_edge_um = NW.b/2 passes the
    template check, and the slice's 3.3 V NWell ends exactly there."""
    key, edge = GOOD_TEMPLATE_CASES[case]
    assert float(_template_keys(CASES / case)[key][0]) == edge == rule_um("NW.b") / 2
    out = run_dir(f"tmpl_{case.split('.')[0]}")
    # The inset costs width: the recipe's area guard (fitted to the real template) is lifted.
    roomy = out / f"{CELL}.recipe"
    roomy.write_text(re.sub(r"^max_sites .*$", "max_sites      40", RECIPE.read_text(), flags=re.M))
    r = bslice(out, template=CASES / case, recipe=roomy)
    assert r.returncode == 0, f"exit {r.returncode}: {r.stderr}"
    assert _hv_nwell_edge_gap_um(out / "gds" / f"{CELL}.gds", CELL) == edge


def test_template_hv_nwell_reaches_the_right_edge(runs):
    """The real template's hv_nwell_edge_um (0, the other at-limit twin): the 3.3 V NWell
    of every cell that has one runs to the right edge, where it merges with the mirrored
    neighbour's (the array DRC is test_20's)."""
    cell = runs["cell"]
    assert float(_template_keys(TEMPLATE)["hv_nwell_edge_um"][0]) == 0
    gap = _hv_nwell_edge_gap_um(runs["a"] / "gds" / f"{cell}.gds", cell)
    if "VDDH" in cells.pmos_bodies(cell):
        assert gap == 0
    else:
        # no 3.3 V NWell (ls_dn_x1): the core NWell keeps NW.b1 from the edge, where a
        # mirrored neighbour's 3.3 V NWell may end
        assert gap >= rule_um("NW.b1"), gap


@pytest.fixture(scope="module")
def narrow():
    """ls_up_x1 with MI1N a 0.15 um lv finger (the lv model's least width, below one
    contact's Activ), drawn as it is and by the generator built with
    src_dog_bone_ears_dropped.diff, on 2 workers."""
    kit_root()
    out, no_ears = run_dir("narrow_mi1n"), run_dir("narrow_mi1n_no_ears")
    cdl = CASES / "ls_up_x1_narrow_mi1n.cdl"
    planted.patched_generator("src_dog_bone_ears_dropped.diff")    # built before the pool's runs
    with ThreadPoolExecutor(2) as pool:
        r = pool.submit(bslice, out, cdl=cdl)
        rd = pool.submit(planted.run_generator, "src_dog_bone_ears_dropped.diff", CELL, no_ears, cdl=cdl)
        return {"out": out, "r": r.result(), "no_ears": no_ears, "r_no_ears": rd.result()}


def test_narrow_finger_drawn_as_dog_bone(narrow):
    """A 0.15 um finger (one contact needs Cnt.a + 2 Cnt.c = 0.30 um of Activ) is drawn as
    a dog-bone: its channel stays 0.15 um wide, every Cont sits Cnt.c inside Activ (or Cnt.d
    inside GatPoly), and the widened Activ keeps Gat.d from the gate fingers."""
    out, r = narrow["out"], narrow["r"]
    assert r.returncode == 0, f"exit {r.returncode}: {r.stderr}"
    gds = out / "gds" / f"{CELL}.gds"
    assert gds.is_file() and (out / "lef" / f"{CELL}.lef").is_file()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    dbu = lambda rule: round(rule_um(rule) / ly.dbu)  # a rule in database units
    region = lambda l: db.Region(top.begin_shapes_rec(ly.layer(l, 0))).merged()
    act, poly, cont = region(1), region(5), region(6)
    # MI1N's channel: a 0.13 um long gate over Activ 0.15 um wide.
    gates = [p.bbox() for p in (act & poly).each()]
    narrow_gate = [b for b in gates if b.height() == dbu("Act.a") and b.width() == round(0.13 / ly.dbu)]
    assert narrow_gate, f"no 0.15 x 0.13 um channel among the gates {gates}"
    # Every Cont enclosed by Activ (Cnt.c) or GatPoly (Cnt.d): none left outside both.
    assert cont.count() > 0
    inside = cont.inside(act.sized(-dbu("Cnt.c"))) + cont.inside(poly.sized(-dbu("Cnt.d")))
    loose = cont - inside
    assert loose.is_empty(), f"{loose.count()} Cont not enclosed: {[p.bbox().center() for p in loose.each()]}"
    # Gat.d: GatPoly to Activ space, as the kit deck measures it.
    near = poly.separation_check(act, dbu("Gat.d"))
    assert near.is_empty(), f"GatPoly closer than Gat.d to Activ at {[e.bbox().center() for e in near.each()]}"
    # Ears: the finger's Activ is wider than its channel where it is contacted.
    assert any(p.num_points() > 4 for p in act.each()), "no dog-bone Activ polygon"


def test_dog_bone_without_ears_rejected(narrow):
    """The same dog-bone drawn without its ears (src_dog_bone_ears_dropped.diff) leaves the
    finger's Cont half outside Activ; bslice's own check must reject it (BS-401, Cnt.g) and
    write no view."""
    out, r = narrow["no_ears"], narrow["r_no_ears"]
    assert r.returncode == 2, f"exit {r.returncode}: {r.stderr}"
    assert r.stderr.startswith("BS-401:"), r.stderr
    assert "Cnt.g" in r.stderr, r.stderr
    assert (out / "rejected" / f"{CELL}.gds").is_file()
    assert not (out / "gds").exists(), "a rejected layout was also written as a view"


def test_kit_not_sg13g2():
    empty = run_dir("empty_kit")          # an existing folder with no kit in it
    out = run_dir("empty_kit_out")
    r = bslice(out, kit=empty)
    assert r.returncode == 3, f"exit {r.returncode}: {r.stderr}"
    assert "nokit" in r.stderr, r.stderr
    assert snapshot(out) == {}


def test_template_states_the_core_cells_psd_reach():
    """core_psd_reach_um is what the kit's own cells draw: the farthest any sg13g2_stdcell
    cell's pSD reaches past the left or right edge of its prBoundary (the placer keeps our
    PMOS pSD either over it or pSD.b from it)."""
    ly = db.Layout()
    ly.read(str(kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    psd, pr = ly.find_layer(14, 0), ly.find_layer(189, 4)
    reach = 0
    for c in ly.each_cell():
        b, p = c.bbox_per_layer(pr), c.bbox_per_layer(psd)
        if not b.empty() and not p.empty():
            reach = max(reach, b.left - p.left, p.right - b.right)
    assert reach > 0, "no stdcell pSD reaches past its boundary: nothing measured"
    stated = float(_template_keys(TEMPLATE)["core_psd_reach_um"][0])
    assert round(reach * ly.dbu, 3) == stated, (reach * ly.dbu, stated)


# ---- nothing already written is lost ---------------------------------------------------

def _stray(folder: Path):
    return [str(p.relative_to(folder)) for p in folder.rglob("*")
            if p.name.startswith(".") or p.name.endswith(".tmp")]


def test_bad_template_keeps_existing_views(runs):
    r, cell = runs["bad_tmpl"], runs["cell"]
    assert r.returncode == 2 and r.stderr.startswith("BS-128:"), r.stderr
    before, after = runs["snap_b"], runs["snap_b_bad_tmpl"]
    assert f"gds/{cell}.gds" in before
    assert after == before, "a failed run changed, removed or added files"


def test_rejected_run_keeps_existing_views(runs):
    r, cell = runs["no_gap"], runs["cell"]
    assert r.returncode == 2, r.stderr
    before, after = runs["snap_b"], runs["snap_b_no_gap"]
    for path, data in before.items():
        assert path in after, f"{path} was removed"
        assert after[path] == data, f"{path} was changed"
    assert sorted(set(after) - set(before)) == [f"rejected/{cell}.gds"]
    assert _stray(runs["b"]) == []


def nwell_gap_um(gds: Path, cell: str) -> float:
    """The PWell the layout leaves between its 1.2 V and 3.3 V NWells; in a cell with one
    NWell, between it and where a mirrored neighbour's 3.3 V NWell begins (hv_nwell_edge_um
    past the right edge)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    wells = sorted((p.bbox() for p in db.Region(top.begin_shapes_rec(ly.layer(31, 0))).merged().each()),
                   key=lambda b: b.left)
    if len(wells) == 2:
        return (wells[1].left - wells[0].right) * ly.dbu
    assert len(wells) == 1, wells
    edge = float(_template_keys(TEMPLATE)["hv_nwell_edge_um"][0])
    width = top.bbox_per_layer(ly.layer(189, 4)).right * ly.dbu      # prBoundary
    return round(width + edge - wells[0].right * ly.dbu, 3)


def test_nwell_gap_dropped_rejected(runs):
    """The generator built with src_nwell_gap_dropped.diff writes the NWells half NW.b apart
    (shown on the layout it rejects); its own check names NW.b1 (BS-401) and writes the
    layout to rejected/ only. The kit DRC of that layout is test_20's."""
    r, cell = runs["no_gap"], runs["cell"]
    assert r.returncode == 2, r.stderr
    assert r.stderr.startswith("BS-401:"), r.stderr
    assert "NW.b1" in r.stderr, r.stderr
    rej = runs["b"] / "rejected" / f"{cell}.gds"
    assert rej.is_file() and rej.stat().st_size > 0
    assert str(rej) in r.stderr, "message does not say where the rejected layout is"
    assert runs["snap_b_no_gap"][f"rejected/{cell}.gds"] != runs["snap_b"][f"gds/{cell}.gds"]
    assert nwell_gap_um(rej, cell) == pytest.approx(rule_um("NW.b") / 2, abs=1e-6)
    assert nwell_gap_um(runs["b"] / "gds" / f"{cell}.gds", cell) >= rule_um("NW.b1")


# ---- committed views -------------------------------------------------------------------

_FIGURE = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def doc_differences(committed: str, built: str) -> list:
    """Where a committed datasheet differs from the regenerated one: its words byte for byte,
    its figures within the Liberty compare's relative tolerance (flow.liberty_check.REL_TOL,
    1 %). The datasheet restates simulated figures, and a transient's last printed digit
    differs between runs: ls_dlat_x1's held-state leakage D=0,CLK=1,Q=0 read 0.0213 nW in
    the working tree's run and 0.021299 nW in a fresh-clone CI (its VDDH current
    -2.052135e-12 against -2.052104e-12 A, commit ef691ee, 2026-12-17)."""
    words = (_FIGURE.split(committed), _FIGURE.split(built))
    if words[0] != words[1]:
        diff = next(k for k, (a, b) in enumerate(zip(*words)) if a != b) \
            if any(a != b for a, b in zip(*words)) else min(map(len, words))
        return [f"text differs at piece {diff}: {words[0][diff:diff + 1]} vs {words[1][diff:diff + 1]}"]
    out = []
    for k, (a, b) in enumerate(zip(_FIGURE.findall(committed), _FIGURE.findall(built))):
        x, y = float(a), float(b)
        if abs(x - y) > lc.REL_TOL * max(abs(x), abs(y)):
            out.append(f"figure {k}: committed {a}, regenerated {b}")
    return out


@pytest.mark.parametrize("cell", cells.names())
@pytest.mark.parametrize("view", ["lef", "verilog", "doc"])
def test_committed_view_is_current(view, cell):
    """The committed LEF and Verilog equal the regenerated ones byte for byte, the datasheet
    in its words and within 1 % in its figures (doc_differences; the Liberty files are
    compared figure by figure in test_40)."""
    name = {"lef": f"{cell}.lef", "verilog": f"{cell}.v", "doc": f"{cell}.md"}[view]
    built = _need(BUILD_LIB / view / name)
    committed = _need(REPO / "lib" / view / name, "git checkout lib/")
    if view == "doc":
        assert doc_differences(committed.read_text(), built.read_text()) == [], \
            f"{committed} differs from the regenerated {built}: copy it and commit"
        return
    assert committed.read_bytes() == built.read_bytes(), \
        f"{committed} differs from the regenerated {built}: copy it and commit"


@pytest.mark.parametrize("edit,differs", [
    (lambda t: t.replace("0.021178 nW", "0.021305 nW", 1), False),   # 0.6 %: within
    (lambda t: t.replace("0.021178 nW", "0.021405 nW", 1), True),    # 1.07 %: past
    (lambda t: t.replace("0.021178 nW", "0.020965 nW", 1), True),    # 1.01 % low: past
    (lambda t: t.replace("Leakage D=0,CLK=0,Q=0", "Leakage D=0,CLK=0,Q=1", 1), True),   # a word
    (lambda t: t.replace("ls_dlat_x1", "ls_dlat_x2", 1), True),
    (lambda t: t + "| extra |\n", True),
])
def test_doc_comparison_twins(edit, differs):
    """doc_differences on edited copies of the latch's committed datasheet: a figure 0.6 %
    off passes, 1.01 % under or 1.07 % over fails; a word changed or a line added fails."""
    text = (REPO / "lib" / "doc" / "ls_dlat_x1.md").read_text()
    assert "0.021178 nW" in text
    assert bool(doc_differences(text, edit(text))) == differs


_NUM = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"


# ---- Verilog model: statements, function and delays under Icarus (flow/verilog_model.py) --

POWER_PINS = [False, True]
POWER_IDS = ["no_power_pins", "USE_POWER_PINS"]


def _model(cell: str) -> Path:
    return _need(BUILD_LIB / "verilog" / f"{cell}.v")


def _typ_lib(cell: str) -> Path:
    return _need(BUILD_LIB / "lib" / f"{cell}_typ.lib")


@pytest.mark.parametrize("power_pins", POWER_PINS, ids=POWER_IDS)
@pytest.mark.parametrize("cell", cells.names())
def test_verilog_model(cell, power_pins):
    """The model's statements are the recipe's (module, ports and directions, one assign per
    output, one specify path per arc); under Icarus it computes the recipe's function (a
    latch: flow.verilog_model.latch_misses, its sequence, checks and window twins), and
    every arc's rise and fall delay is the typ Liberty's middle table point within 1 ps;
    with and without USE_POWER_PINS (then VDD, VDDH, VSS tied to 1, 1, 0)."""
    model, lib, rec = _model(cell), _typ_lib(cell), cells.recipe(cell)
    tag = f"{cell}_{POWER_IDS[power_pins]}_{os.getpid()}"
    assert verilog_model.statement_misses(model, rec) == []
    if rec.kind == "latch":
        # A latch has no truth table: its sequence, check values and window twins instead.
        char = _need(REPO / "build" / "char" / f"{cell}_typ.char")
        assert verilog_model.latch_misses(model, rec, char, lib, power_pins,
                                          run_name=f"test10_vlatch_{tag}") == []
    else:
        got = verilog_model.simulate(model, rec, run_name=f"test10_vfunc_{tag}", power_pins=power_pins)
        assert got == verilog_model.expected(rec), got
    delays, edge_misses = verilog_model.measure_delays(model, rec, power_pins,
                                                       run_name=f"test10_vdelay_{tag}")
    assert edge_misses == []
    assert {k: sorted(d) for k, d in delays.items()} == \
        {k: ["cell_fall", "cell_rise"] for k in range(len(rec.arcs))}, delays
    assert verilog_model.delay_misses(model, lib, rec, power_pins,
                                      run_name=f"test10_vdelay_{tag}") == []


_SPECIFY = r"(\({related} [-+]?=> {pin}\) = \()([-+.\d]+), ([-+.\d]+)(\);)"


def _first_path(text: str, rec) -> re.Match:
    arc = rec.arcs[0]
    m = re.search(_SPECIFY.format(related=arc.related, pin=arc.pin), text)
    assert m, f"no specify path ({arc.related} => {arc.pin})"
    return m


def _rise_plus_2ps(text, rec):
    m = _first_path(text, rec)
    return text[:m.start(2)] + f"{float(m.group(2)) + 0.002:.4f}" + text[m.end(2):]


def _rise_fall_swapped(text, rec):
    m = _first_path(text, rec)
    return text[:m.start(2)] + f"{m.group(3)}, {m.group(2)}" + text[m.end(3):]


# damage -> (edit of the model text, the tables every miss must name one of)
DELAY_DAMAGES = {"rise_plus_2ps": (_rise_plus_2ps, ("cell_rise",)),
                 "rise_fall_swapped": (_rise_fall_swapped, ("cell_rise", "cell_fall"))}


@pytest.mark.parametrize("damage", sorted(DELAY_DAMAGES))
@pytest.mark.parametrize("power_pins", POWER_PINS, ids=POWER_IDS)
@pytest.mark.parametrize("cell", cells.names())
def test_verilog_delay_damage_is_caught(cell, power_pins, damage, tmp_path):
    """Twins of test_verilog_model: the first arc's rise delay 2 ps longer (Icarus keeps it to
    1 ps, so 1.5 to 2.5 ps off), or its rise and fall delays swapped, fail the delay check
    and no other; the statements stay clean."""
    edit, tables = DELAY_DAMAGES[damage]
    rec = cells.recipe(cell)
    bad = tmp_path / f"{cell}.v"
    bad.write_text(edit(_model(cell).read_text(), rec))
    assert verilog_model.statement_misses(bad, rec) == []
    misses = verilog_model.delay_misses(bad, _typ_lib(cell), rec, power_pins,
                                        run_name=f"test10_vdelay_{damage}_{cell}_{power_pins}_{os.getpid()}")
    arc = rec.arcs[0]
    assert len(misses) == len(tables), misses
    for miss, table in zip(sorted(misses), sorted(tables)):
        assert miss.startswith(f"{arc.related} -> {arc.pin} {table}:"), misses


# damage -> (old text -> new text, a word the misses must name)
def _statement_damages(rec) -> dict:
    sig_in, sig_out = rec.inputs[0], rec.outputs[0]
    supply = rec.supplies()[-1]
    return {
        "module name": (f"module {rec.cell} (", f"module {rec.cell}_x (", "module"),
        "input direction": (f"  input {sig_in}", f"  output {sig_in}", "ports"),
        "port removed": (f"  input {sig_in},\n", "", "ports"),
        "supply outside the ifdef": (f"  inout {supply},\n`endif\n", f"`endif\n  inout {supply},\n",
                                     "USE_POWER_PINS"),
        "timescale": ("`timescale 1ns/1ps", "`timescale 1ns/10ps", "directive"),
        "unknown statement": ("  specify\n", "  wire spare;\n  specify\n", "unknown module item"),
        "assign removed": (f"  assign {sig_out} =", f"  // assign {sig_out} =", "assign"),
        "specify path removed": ("  specify\n    (", "  specify\n    // (", "specify paths"),
        "polarity": (f"({sig_in} => {sig_out})",
                     f"({sig_in} {'-=>' if rec.arcs[0].sense == 'positive_unate' else '+=>'} {sig_out})",
                     "polarity"),
    }


@pytest.mark.parametrize("damage", sorted(_statement_damages(cells.recipe(CELL))))
@pytest.mark.parametrize("cell", cells.names())
def test_verilog_statement_damage_is_caught(cell, damage, tmp_path):
    rec = cells.recipe(cell)
    old, new, word = _statement_damages(rec)[damage]
    text = _model(cell).read_text()
    assert old in text, f"{old!r} not in {cell}.v"
    bad = tmp_path / f"{cell}.v"
    bad.write_text(text.replace(old, new, 1))
    misses = verilog_model.statement_misses(bad, rec)
    assert misses and any(word in m for m in misses), misses


# ---- LEF against GDS and recipe, statement by statement (flow/lef_check.py) -------------

def _lef_gds(cell: str) -> tuple:
    return _need(BUILD_LIB / "lef" / f"{cell}.lef"), _need(BUILD_LIB / "gds" / f"{cell}.gds")


@pytest.mark.parametrize("cell", cells.names())
def test_lef_matches_gds(cell):
    lef, gds = _lef_gds(cell)
    cdl = cells.files(cell)[1]
    misses = lef_check.check(lef, gds, cell, cdl=cdl, recipe=cells.recipe(cell))
    assert misses == [], "LEF does not describe the GDS:\n  " + "\n  ".join(misses)


def _block(text: str, head: str, end: str) -> tuple:
    """(start, end) of the text from `head` to the line `end` (both included)."""
    start = text.index(head)
    return start, text.index(end, start) + len(end)


def _nudge_rect(text: str, start: int, stop: int, coord: int = 0, by: float = 0.001) -> str:
    """The first RECT in text[start:stop] with coordinate `coord` moved by `by` um."""
    m = re.compile(rf"RECT ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM}) ;").search(text, start, stop)
    assert m, "no RECT there"
    return text[:m.start(coord + 1)] + f"{float(m.group(coord + 1)) + by:.4f}".rstrip("0") + \
        text[m.end(coord + 1):]


def _pin_rect(text, cell, rec):
    return _nudge_rect(text, *_block(text, f"PIN {rec.inputs[0]}\n", f"END {rec.inputs[0]}\n"))


def _obs_rect(text, cell, rec):
    return _nudge_rect(text, *_block(text, "  OBS\n", "\n  END\n"), coord=3)


def _size(text, cell, rec):
    m = re.search(rf"SIZE ({_NUM}) BY", text)
    return text[:m.start(1)] + f"{float(m.group(1)) + 0.001:.3f}" + text[m.end(1):]


def _off_grid(text, cell, rec):
    return _nudge_rect(text, *_block(text, f"PIN {rec.inputs[0]}\n", f"END {rec.inputs[0]}\n"),
                       by=0.0004)


def _obs_rect_inside_another(text, cell, rec):
    """An OBS RECT lying inside another of its layer shrunk by 1 nm: the union of the OBS
    stays the same; the shape-for-shape comparison still sees it."""
    lef = lef_check.read_lef(_lef_gds(cell)[0])
    obs = lef.macros[cell].obs
    for layer, r, line in obs:
        if any(l2 == layer and (r2 != r or l2n != line) and r2[0] <= r[0] and r2[1] <= r[1]
               and r[2] <= r2[2] and r[3] < r2[3] for l2, r2, l2n in obs):
            lines = text.split("\n")
            lines[line - 1] = lines[line - 1].replace(f"{r[3]:.3f} ;", f"{r[3] - 0.001:.3f} ;")
            return "\n".join(lines)
    pytest.fail(f"{cell}: no OBS RECT inside another of its layer with room above it")


def _replace(old, new):
    def edit(text, cell, rec):
        o, n = old.format(cell=cell, inp=rec.inputs[0]), new.format(cell=cell, inp=rec.inputs[0])
        assert o in text, f"{o!r} not in the LEF"
        return text.replace(o, n, 1)
    return edit


# damage -> (edit of the LEF text, a word one of the misses must name)
LEF_DAMAGES = {
    "VERSION": (_replace("VERSION 5.8 ;", "VERSION 5.7 ;"), "VERSION"),
    "BUSBITCHARS": (_replace('BUSBITCHARS "[]" ;', 'BUSBITCHARS "<>" ;'), "BUSBITCHARS"),
    "DIVIDERCHAR": (_replace('DIVIDERCHAR "/" ;', 'DIVIDERCHAR "|" ;'), "DIVIDERCHAR"),
    "UNITS": (_replace("\nMACRO", "UNITS\n  DATABASE MICRONS 2000 ;\nEND UNITS\n\nMACRO"),
              "DATABASE MICRONS"),
    "MACRO name": (_replace("MACRO {cell}\n", "MACRO {cell}_x\n"), "MACRO"),
    "CLASS": (_replace("CLASS BLOCK ;", "CLASS CORE ;"), "CLASS"),
    "ORIGIN": (_replace("ORIGIN 0 0 ;", "ORIGIN 0.001 0 ;"), "ORIGIN"),
    "FOREIGN point": (_replace("FOREIGN {cell} 0 0 ;", "FOREIGN {cell} 0 0.001 ;"), "FOREIGN"),
    "FOREIGN name": (_replace("FOREIGN {cell} 0 0 ;", "FOREIGN {cell}_x 0 0 ;"), "FOREIGN"),
    "SIZE": (_size, "SIZE"),
    "SIZE twice": (_replace("  SYMMETRY", "  SIZE 1 BY 1 ;\n  SYMMETRY"), "twice"),
    "no semicolon": (_replace("SYMMETRY X Y ;", "SYMMETRY X Y"), "SYMMETRY"),
    "SYMMETRY": (_replace("SYMMETRY X Y ;", "SYMMETRY X ;"), "SYMMETRY"),
    "SITE": (_replace("  SYMMETRY", "  SITE CoreSite ;\n  SYMMETRY"), "SITE"),
    "pin RECT": (_pin_rect, "pin {inp} Metal"),
    "pin RECT off grid": (_off_grid, "grid"),
    "pin LAYER": (_replace("PIN {inp}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;",
                           "PIN {inp}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal3 ;"),
                  "pin {inp} Metal3"),
    "pin DIRECTION": (_replace("PIN {inp}\n    DIRECTION INPUT ;", "PIN {inp}\n    DIRECTION OUTPUT ;"),
                      "DIRECTION"),
    "pin USE": (_replace("PIN {inp}\n    DIRECTION INPUT ;\n    USE SIGNAL ;",
                         "PIN {inp}\n    DIRECTION INPUT ;\n    USE ANALOG ;"), "USE"),
    "pin SHAPE": (_replace("    SHAPE ABUTMENT ;\n", ""), "SHAPE"),
    "pin name": (_replace("PIN {inp}\n", "PIN {inp}Z\n"), "END {inp}"),
    "pin END": (_replace("  END {inp}\n", "  END {inp}Z\n"), "END {inp}Z"),
    "unknown pin statement": (_replace("PIN {inp}\n", "PIN {inp}\n    ANTENNAGATEAREA 0.1 ;\n"),
                              "ANTENNAGATEAREA"),
    "unknown macro statement": (_replace("  SYMMETRY", "  PROPERTY spare 1 ;\n  SYMMETRY"), "PROPERTY"),
    "OBS RECT": (_obs_rect, "OBS Metal"),
    "OBS LAYER": (_replace("  OBS\n    LAYER Metal1 ;", "  OBS\n    LAYER Metal4 ;"), "OBS Metal"),
    "OBS unknown statement": (_replace("  OBS\n", "  OBS\n    SPACING 0.2 ;\n"), "SPACING"),
    "MACRO END": (_replace("END {cell}\n", "END {cell}_x\n"), "END {cell}_x"),
    "END LIBRARY": (_replace("END LIBRARY", ""), "END LIBRARY"),
    "after END LIBRARY": (_replace("END LIBRARY\n", "END LIBRARY\nVERSION 5.8 ;\n"), "after END LIBRARY"),
}


@pytest.mark.parametrize("damage", sorted(LEF_DAMAGES))
@pytest.mark.parametrize("cell", cells.names())
def test_lef_damage_is_caught(cell, damage, tmp_path):
    """Twins of test_lef_matches_gds: each kind of statement changed (a coordinate by 1 nm)
    or an unknown statement added fails with a miss naming it."""
    lef, gds = _lef_gds(cell)
    rec = cells.recipe(cell)
    edit, word = LEF_DAMAGES[damage]
    text = lef.read_text()
    changed = edit(text, cell, rec)
    assert changed != text
    bad = tmp_path / lef.name
    bad.write_text(changed)
    misses = lef_check.check(bad, gds, cell, cdl=cells.files(cell)[1], recipe=rec)
    word = word.format(inp=rec.inputs[0], cell=cell)
    assert misses and any(word in m for m in misses), misses


def test_lef_obs_rect_inside_another_is_caught(tmp_path):
    """An OBS RECT lying inside another of its layer (ls_up_x1 has such Metal2 straps), its
    top edge moved down by 1 nm: the union of the OBS is unchanged, the check still fails."""
    lef, gds = _lef_gds(CELL)
    rec = cells.recipe(CELL)
    bad = tmp_path / lef.name
    bad.write_text(_obs_rect_inside_another(lef.read_text(), CELL, rec))
    misses = lef_check.check(bad, gds, CELL, cdl=CDL, recipe=rec)
    assert misses and all(m.startswith("OBS Metal") for m in misses), misses


def test_lef_units_on_the_gds_grid_pass(tmp_path):
    """The good twin of the UNITS damage: DATABASE MICRONS 1000 (the GDS's 1 nm) is read
    and passes."""
    lef, gds = _lef_gds(CELL)
    bad = tmp_path / lef.name
    bad.write_text(lef.read_text().replace("\nMACRO", "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\nMACRO", 1))
    assert lef_check.read_lef(bad).database_microns == 1000
    assert lef_check.check(bad, gds, CELL, cdl=CDL, recipe=cells.recipe(CELL)) == []


# ---- one solve per cell: the placement file ----------------------------------------------

def test_placement_redrawn_byte_identical(runs):
    """`make` solves once: bslice --placement draws the kept placement without solving (dtime
    0), and the views equal the solving run's byte for byte."""
    cell, a = runs["cell"], runs["a"]
    recipe, cdl = cells.files(cell)
    place = a / "place" / f"{cell}.place"
    assert place.is_file(), sorted(runs["snap_a"])
    out = run_dir(f"replace_{cell}")
    r = bslice(out, cell=cell, cdl=cdl, recipe=recipe, extra=["--placement", place])
    assert r.returncode == 0, r.stderr
    assert " dtime=0.000 " in r.stdout, r.stdout
    redrawn = snapshot(out)
    for view in (f"gds/{cell}.gds", f"lef/{cell}.lef", f"cdl/{cell}.cdl", f"place/{cell}.place"):
        assert redrawn[view] == runs["snap_a"][view], f"{view} differs when drawn from the kept placement"


def test_placement_of_another_plan_refused(runs, tmp_path):
    """A placement kept for another plan (here: the schematic with one device narrower) is
    refused with BS-311, and a malformed line with BS-312; nothing is written."""
    cell, a = runs["cell"], runs["a"]
    recipe, cdl = cells.files(cell)
    place = a / "place" / f"{cell}.place"
    text = cdl.read_text()
    narrower = tmp_path / cdl.name
    # the first device that bslice still accepts 50 nm narrower (ls_dn_x1's MI1N is at the
    # hv model's least width)
    for m in re.finditer(r"^(M\S+ .* w=)(\d+\.\d+)u", text, re.M):
        narrower.write_text(text.replace(m.group(0), f"{m.group(1)}{float(m.group(2)) - 0.05:.2f}u", 1))
        if bslice(tmp_path / "describe", cell=cell, cdl=narrower, recipe=recipe,
                  extra=["--describe"]).returncode == 0:
            break
    else:
        pytest.fail(f"no device of {cdl} can be 50 nm narrower")
    out = tmp_path / "out"
    r = bslice(out, cell=cell, cdl=narrower, recipe=recipe, extra=["--placement", place])
    assert r.returncode == 2 and r.stderr.startswith("BS-311:"), r.stderr
    bad = tmp_path / "bad.place"
    bad.write_text(place.read_text().replace("\nsites ", "\nsites x"))
    r = bslice(out, cell=cell, cdl=cdl, recipe=recipe, extra=["--placement", bad])
    assert r.returncode == 2 and r.stderr.startswith("BS-312:"), r.stderr
    r = bslice(out, cell=cell, cdl=cdl, recipe=recipe, extra=["--placement", tmp_path / "none.place"])
    assert r.returncode == 2 and r.stderr.startswith("BS-310:"), r.stderr
    assert not out.exists() or not any(out.rglob("*.gds")), "a refused run wrote views"


def test_width_and_bound_stated(runs):
    """bslice states the width it found and the planner's lower bound; the width is never
    below the bound."""
    cell, a = runs["cell"], runs["a"]
    lef = (a / "lef" / f"{cell}.lef").read_text()
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", lef)
    assert size, lef
    recipe, cdl = cells.files(cell)
    r = bslice(run_dir(f"stats_{cell}"), cell=cell, cdl=cdl, recipe=recipe,
               extra=["--placement", a / "place" / f"{cell}.place"])
    m = re.search(r"^bslice-stats: cell=(\S+) devices=(\d+) terminals=(\d+) nets=(\d+) sites=(\d+) bound_sites=(\d+) ", r.stdout, re.M)
    assert m and m.group(1) == cell, r.stdout
    sites, bound = int(m.group(5)), int(m.group(6))
    assert bound <= sites
    assert abs(sites * 0.48 - float(size.group(1))) < 1e-6, (sites, size.group(1))


# ---- a down shifter (HL): the up shifter turned around ---------------------------------

DOWN = "ls_dn_x1"
DOWN_RECIPE, DOWN_CDL = CASES / "ls_dn_x1_ksf.recipe", CASES / "ls_dn_x1_ksf.cdl"


def test_down_shifter_places():
    """tests/cases/ls_dn_x1_ksf: lv PMOS in the 1.2 V NWell on the left, the hv input stage
    (MI1P: 0.6 um at L 0.40 folded into two 0.30 um fingers, n1 | A | VDDH | A | n1) in the
    3.3 V NWell on the right. Its gate pad A is boxed in by the three via columns of its strip
    (780 nm apart, M2.b wants 820); the VDDH vias at the rail end of their bars let A's
    column pass below (before: BS-301 at any width). It places at its lower bound, 21 sites.
    And its lv PMOS pSD (MI2P, 0.40 um in a 1.0 um NMOS frame) ends within pSD.b of the VDD
    rail's centre line but is not drawn to it: no pSD lies on the core ntap under the rail
    (before: pSD.e, NW.c, Cnt.g1/g2 at the kit DRC)."""
    out = run_dir("down_shifter")
    r = bslice(out, cell=DOWN, cdl=DOWN_CDL, recipe=DOWN_RECIPE)
    assert r.returncode == 0, r.stderr
    m = re.search(r"^bslice-stats: cell=ls_dn_x1 .* sites=(\d+) bound_sites=(\d+) ", r.stdout, re.M)
    assert m and (int(m.group(1)), int(m.group(2))) == (21, 21), r.stdout
    ly = db.Layout()
    ly.read(str(out / "gds" / f"{DOWN}.gds"))
    top = ly.top_cell()
    region = lambda l, d=0: db.Region(top.begin_shapes_rec(ly.layer(l, d)))
    mid = round(7.56 / 2 / ly.dbu)
    core_ntap = region(1).interacting(db.Region(db.Box(0, mid - 1, round(1.0 / ly.dbu), mid + 1)))
    assert not core_ntap.is_empty(), "no core ntap on the VDD rail's centre line"
    assert (region(14) & core_ntap).is_empty(), "pSD drawn over the core ntap"


LATCH = "ls_dlat_x1"


@pytest.mark.parametrize("max_sites", [36, 37])
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss("generator-latch-max-sites"))
def test_latch_places_clean_under_a_tighter_guard(max_sites):
    """ls_dlat_x1 places at 36 sites under its recipe's guard of 38; with the guard at 36 or 37
    the generator must draw a clean slice too. It places at 36 and its own check refuses the
    layout (BS-401: a Metal2 space under M2.b at 36, VDDH touching qi at 37): the placement
    model lets through what the geometry check then finds."""
    out = run_dir(f"latch_guard_{max_sites}")
    recipe = out / f"{LATCH}.recipe"
    text = cells.files(LATCH)[0].read_text()
    assert re.search(r"^max_sites\s+38$", text, re.M), "the recipe's guard is no longer 38"
    recipe.write_text(re.sub(r"^max_sites\s+38$", f"max_sites {max_sites}", text, flags=re.M))
    r = bslice(out / "views", cell=LATCH, cdl=cells.files(LATCH)[1], recipe=recipe)
    assert r.returncode == 0, r.stderr
