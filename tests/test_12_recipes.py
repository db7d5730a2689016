"""Cells as data: the registry, bslice's recipe reader and its numbered refusals.

- Every registry cell (cells/*.recipe beside cells/*.cdl) is described by bslice --describe
  the way the schematic and recipe say: pins equal the CDL's ports, each output has a
  function and arcs, the Liberty axes are the recipe's.
- Bad input (tests/cases: a broken recipe or schematic) is refused with its own numbered
  message naming the file, the line and the key (or device), and nothing already written
  in the output folder is lost or half-overwritten.
- One message number, one call site: every `Error(N, ...)` in src/ has a number no other
  call site uses.
Generator only (it reads the kit's rule file, tech LEF and model files: no kit -> nokit).
"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flow import cells
from flow.kit import REPO, fresh_run_dir, kit_env, kit_root

CASES = Path(__file__).parent / "cases"
REAL_RECIPE, REAL_CDL = cells.files("ls_up_x1")


def bslice(out, recipe, cdl, cell="ls_up_x1", extra=()):
    if not cells.BSLICE.is_file():
        pytest.fail(f"{cells.BSLICE} missing: run `make generator` first")
    cmd = cells.command(recipe, cdl, cell, "--out", out, *extra)
    return subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=600)


def snapshot(folder: Path) -> dict:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


# ---- the registry -----------------------------------------------------------------------

def test_registry_holds_the_release_cells():
    names = cells.names()
    assert "ls_up_x1" in names, names
    for n in names:
        recipe, cdl = cells.files(n)
        assert cdl.is_file(), f"{recipe} has no schematic {cdl}"


@pytest.mark.parametrize("cell", cells.names())
def test_describe_matches_schematic(cell):
    r = cells.recipe(cell)
    cdl_ports = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", r.cdl_path.read_text(), re.M | re.I).group(1).split()
    assert r.ports == cdl_ports
    assert sorted(p.name for p in r.pins) == sorted(cdl_ports)
    assert r.inputs and r.outputs and set(r.functions) == set(r.outputs)
    assert {a.pin for a in r.arcs} == set(r.outputs), r.arcs
    for out in r.outputs:
        # A latch's outputs follow its state: no truth table over its inputs.
        assert len(r.truth.get(out, [])) == (0 if r.kind == "latch" else 2 ** len(r.inputs))
    assert {"VDD", "VDDH", "VSS"} <= set(r.supplies())
    assert r.slews_ns == sorted(r.slews_ns) and r.loads_pf == sorted(r.loads_pf)


def test_describe_two_input_function(tmp_path):
    """The function, truth table and arcs of a two-input cell, as the drivers will read them:
    Y = !(A & B) is negative unate in both inputs, each arc holding the other input at 1."""
    cdl = tmp_path / "tst_nand2.cdl"
    cdl.write_text(".SUBCKT tst_nand2 A B Y VDD VDDH VSS\n"
                   "MN1 Y A m VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1\n"
                   "MN2 m B VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1\n"
                   "MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1\n"
                   "MP2 Y B VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1\n"
                   "MP3 VDDH VDDH VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1\n.ENDS\n")
    rec = tmp_path / "tst_nand2.recipe"
    rec.write_text("cell tst_nand2\nkind combinational\nlevel_shifter none\npin A input VDD\npin B input VDD\n"
                   "pin Y output VDD\npin VDD power\npin VDDH power\npin VSS ground\nfunction Y !(A&B)\n"
                   "slews_ns 0.1 0.3\nloads_pf 0.01 0.02\n")
    r = cells.from_json(json.loads(subprocess.run(
        cells.command(rec, cdl, "tst_nand2", "--describe"), capture_output=True, text=True, check=True).stdout))
    assert r.inputs == ["A", "B"] and r.truth["Y"] == [1, 1, 1, 0]
    assert [(a.related, a.sense, a.when) for a in r.arcs] == [("A", "negative_unate", (("B", 1),)),
                                                            ("B", "negative_unate", (("A", 1),))]
    assert r.value("Y", {"A": 1, "B": 1}) == 0 and r.value("Y", {"A": 0, "B": 1}) == 1


def test_describe_latch():
    """A latch as the drivers read it: the transparent data arc (the enable held high), the
    enable's rising_edge arc, setup and hold of the data against the enable falling, the
    enable's pulse width, and the kit's six held states (sg13g2_dlhq_1's leakage states)."""
    r = cells.recipe("ls_dlat_x1")
    assert r.kind == "latch" and r.latch == {"enable": "CLK", "data_in": "D"} and r.truth == {}
    assert [(a.related, a.pin, a.sense, a.when, a.type) for a in r.arcs] == [
        ("D", "Q", "positive_unate", (("CLK", 1),), "combinational"),
        ("CLK", "Q", "non_unate", (), "rising_edge")]
    assert [(c.type, c.pin, c.related) for c in r.checks] == [
        ("setup_falling", "D", "CLK"), ("hold_falling", "D", "CLK"), ("min_pulse_width", "CLK", "CLK")]
    assert [(s["D"], s["CLK"], s["Q"]) for s in r.held_states()] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    with pytest.raises(ValueError):
        r.value("Q", {"D": 1, "CLK": 1})


# ---- bad input ----------------------------------------------------------------------------

# case -> (recipe, cdl, message number, words the message must hold). A recipe case names
# its recipe file and line; a schematic case its CDL file and line.
R, C = REAL_RECIPE, REAL_CDL
X4_CDL = cells.files("ls_up_x4")[1]
DLAT_CDL = cells.files("ls_dlat_x1")[1]
BAD = {
    "recipe unknown key": (CASES / "bad_recipe_unknown_key.recipe", C, 221, ["bad_recipe_unknown_key.recipe:", "pin_pitch_um", "unknown key"]),
    "recipe missing key": (CASES / "bad_recipe_missing_key.recipe", C, 224, ["bad_recipe_missing_key.recipe", "loads_pf", "missing key"]),
    "recipe kind not built": (CASES / "bad_recipe_kind_clock_gate.recipe", DLAT_CDL, 227, ["bad_recipe_kind_clock_gate.recipe:", "'kind'", "clock_gate"]),
    "latch kind without latch line": (CASES / "bad_recipe_kind_latch.recipe", C, 253, ["bad_recipe_kind_latch.recipe:", "'kind'", "latch enable PIN data_in PIN"]),
    "latch line in combinational": (CASES / "bad_recipe_latch_in_combinational.recipe", C, 253, ["bad_recipe_latch_in_combinational.recipe:10:", "'latch'", "combinational"]),
    "latch line malformed": (CASES / "bad_recipe_latch_malformed.recipe", DLAT_CDL, 252, ["bad_recipe_latch_malformed.recipe:11:", "'latch'"]),
    "latch enable not an input": (CASES / "bad_recipe_latch_enable_output.recipe", DLAT_CDL, 254, ["bad_recipe_latch_enable_output.recipe:11:", "'latch'", "Q is not an input"]),
    "latch enable is data": (CASES / "bad_recipe_latch_one_pin.recipe", DLAT_CDL, 257, ["bad_recipe_latch_one_pin.recipe:11:", "'latch'", "one pin"]),
    "latch third input": (CASES / "bad_recipe_latch_third_input.recipe", DLAT_CDL, 255, ["bad_recipe_latch_third_input.recipe:12:", "'latch'"]),
    "latch function of an input": (CASES / "bad_recipe_latch_function_input.recipe", DLAT_CDL, 244, ["bad_recipe_latch_function_input.recipe:12:", "'function'", "IQ or IQN"]),
    "latch function constant": (CASES / "bad_recipe_latch_function_constant.recipe", DLAT_CDL, 256, ["bad_recipe_latch_function_constant.recipe:12:", "'function'", "neither IQ nor IQN"]),
    "recipe function pin": (CASES / "bad_recipe_function_pin.recipe", C, 244, ["bad_recipe_function_pin.recipe:", "'function'", "EN"]),
    "recipe pin not in cdl": (CASES / "bad_recipe_pin_not_in_cdl.recipe", C, 246, ["bad_recipe_pin_not_in_cdl.recipe:", "'pin'", " B "]),
    "cdl port not in recipe": (R, CASES / "ls_up_x1_port_not_in_recipe.cdl", 247, ["ls_up_x1_port_not_in_recipe.cdl:", "port B", "'pin'"]),
    "cdl port order not the recipe's": (R, CASES / "ls_up_x1_ports_reordered.cdl", 258, ["ls_up_x1_ports_reordered.cdl:11:", "X A VDD VDDH VSS", "A X VDD VDDH VSS", "'pin'"]),
    "model not a kit device": (R, CASES / "ls_up_x1_model_not_kit.cdl", 210, ["ls_up_x1_model_not_kit.cdl:", "MN2", "nokit_nmos"]),
    "finger width outside model": (R, CASES / "ls_up_x1_mp3_below_model_w.cdl", 211, ["ls_up_x1_mp3_below_model_w.cdl:", "MP3", "0.295", "0.300", "sg13g2_moshv_parm.lib"]),
    "length outside model": (R, CASES / "ls_up_x1_mn2_below_model_l.cdl", 212, ["ls_up_x1_mn2_below_model_l.cdl:", "MN2", "0.445", "0.450", "sg13g2_moshv_parm.lib"]),
    "signal port on no device": (R, CASES / "ls_up_x1_port_on_no_device.cdl", 214, ["ls_up_x1_port_on_no_device.cdl:", "signal port A", "no device"]),
    "net with one terminal": (R, CASES / "ls_up_x1_single_terminal.cdl", 213, ["ls_up_x1_single_terminal.cdl:", "net m ", "single terminal"]),
    "device fits no lane": (R, CASES / "ls_up_x1_nmos_body_vdd.cdl", 261, ["ls_up_x1_nmos_body_vdd.cdl:", "MN2", "fits no lane"]),
    "strip beyond the slice": (CASES / "bad_recipe_strip_too_long.recipe", C, 269, ["ls_up_x1.cdl:", "MI2N_MN1", "fits no lane", "bad_recipe_strip_too_long.recipe:", "'max_sites'"]),
    "cell beyond site bound": (CASES / "bad_recipe_max_sites.recipe", C, 270, ["bad_recipe_max_sites.recipe:", "'max_sites'", "21 sites"]),
    "cell beyond site limit": (CASES / "bad_recipe_x4_max_sites_48.recipe", X4_CDL, 301, ["no placement of ls_up_x4 within 48 sites", "conflict", "Metal2 spacing (M2.b)"]),
    "no recipe for the cell": (CASES / "ls_foo.recipe", C, 220, ["ls_foo.recipe", "ls_foo"]),
}


@pytest.fixture(scope="module")
def written():
    """A folder holding a complete set of views (copied from build/lib), to see that a
    refused run leaves it as it was."""
    kit_root()
    lib = REPO / "build" / "lib"
    if not (lib / "gds" / "ls_up_x1.gds").is_file():
        pytest.fail(f"{lib} has no views: run `make views` first")
    out = fresh_run_dir("test12_written")
    shutil.copytree(lib, out, dirs_exist_ok=True)
    return out, snapshot(out)


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_refused(case, written):
    recipe, cdl, number, words = BAD[case]
    out, before = written
    # a registry schematic names its cell; the cases' schematics are ls_up_x1 variants
    cell = "ls_foo" if "ls_foo" in recipe.name else cdl.stem if cdl.parent == cells.CELLS_DIR else "ls_up_x1"
    r = bslice(out, recipe, cdl, cell=cell)
    assert r.returncode == 2, f"exit {r.returncode}: {r.stderr}"
    assert r.stderr.startswith(f"BS-{number}:"), r.stderr
    for w in words:
        assert w in r.stderr, f"message does not name {w!r}: {r.stderr}"
    if number not in (220, 224, 301):   # a missing file or key has no line; the solver names rules
        assert re.search(r"\.(recipe|cdl):\d+: ", r.stderr), f"no file:line in {r.stderr}"
    assert snapshot(out) == before, "a refused run changed the output folder"


# The model-range twins: the same schematics with the one value moved 5 nm back onto the
# limit pass bslice's checks (so the refusal above is the limit's, not something else's).
TWINS = {
    "ls_up_x1_mp3_below_model_w.cdl": ("w=0.295u", "w=0.300u"),
    "ls_up_x1_mn2_below_model_l.cdl": ("l=445.00n", "l=450.00n"),
}


@pytest.mark.parametrize("case", sorted(TWINS))
def test_model_limit_twin_passes(case, tmp_path):
    outside, at = TWINS[case]
    text = (CASES / case).read_text()
    assert text.count(outside) == 1, f"{case} does not hold {outside} once"
    twin = tmp_path / case
    twin.write_text(text.replace(outside, at))
    r = subprocess.run(cells.command(REAL_RECIPE, twin, "ls_up_x1", "--describe"),
                       capture_output=True, text=True, env=kit_env(), timeout=120)
    assert r.returncode == 0, r.stderr
    assert json.loads(r.stdout)["cell"] == "ls_up_x1"


# The site-limit twins: one site more than each refusal above passes that check. ls_up_x1
# without hints at its lower bound (22 sites) is placed there; the strip case then meets the
# planner's bound (BS-270). ls_up_x4 at its recipe's 49 sites is placed by every `make`.
SITE_TWINS = {"bad_recipe_max_sites.recipe": (21, 22, None), "bad_recipe_strip_too_long.recipe": (14, 15, 270)}


@pytest.mark.parametrize("case", sorted(SITE_TWINS))
def test_site_limit_twin(case, tmp_path):
    refused, twin, number = SITE_TWINS[case]
    text = (CASES / case).read_text()
    assert f"max_sites      {refused} " in text
    rec = tmp_path / "ls_up_x1.recipe"
    rec.write_text(text.replace(f"max_sites      {refused} ", f"max_sites      {twin} "))
    r = bslice(tmp_path / "out", rec, REAL_CDL)
    if number is None:
        assert r.returncode == 0, r.stderr
        assert f"sites={twin} bound_sites={twin} " in r.stdout, r.stdout
    else:
        assert r.returncode == 2 and r.stderr.startswith(f"BS-{number}:"), r.stderr
        assert f"within {twin} sites" in r.stderr


def test_recipe_area_guard():
    assert "max_sites      22\n" in REAL_RECIPE.read_text()
    assert "max_sites      21 " in (CASES / "bad_recipe_max_sites.recipe").read_text()
    assert "max_sites      49\n" in cells.files("ls_up_x4")[0].read_text()
    assert "max_sites      48 " in (CASES / "bad_recipe_x4_max_sites_48.recipe").read_text()


def test_supply_port_on_no_device_accepted(tmp_path):
    """The twin of BS-214: a supply port (here VDDH: ls_up_x1's output stage moved to VDD,
    an hv inverter on the core supply) touching no device is accepted; its track runs through."""
    text = REAL_CDL.read_text().replace(" VDDH VDDH ", " VDD VDD ")
    assert " VDDH " not in text.split(".SUBCKT", 1)[1].split("\n", 1)[1]
    cdl = tmp_path / "ls_up_x1.cdl"
    cdl.write_text(text)
    r = subprocess.run(cells.command(REAL_RECIPE, cdl, "ls_up_x1", "--describe"),
                       capture_output=True, text=True, env=kit_env(), timeout=120)
    assert r.returncode == 0, r.stderr
    assert "VDDH" in json.loads(r.stdout)["ports"]


def test_bad_cases_are_checked_cases():
    """Each case file in BAD exists (or is meant to be missing: the unknown cell)."""
    for recipe, cdl, _, _ in BAD.values():
        assert cdl.is_file(), cdl
        assert recipe.is_file() or recipe.name == "ls_foo.recipe", recipe
    assert not (CASES / "ls_foo.recipe").exists()


# ---- a device line read whole ---------------------------------------------------------------

# MP1's line of ls_up_x1's schematic, one edit each -> (message number, words it must hold).
# A word that is not PARAMETER=VALUE, an unknown parameter, one given twice or a value not
# read whole is refused on MP1's line: drawn as if absent (or as its numeric prefix), it
# would make a layout of another circuit than the one written.
MP1 = "MP1 n2 n4 VDDH VDDH sg13_hv_pmos m=1 w=0.90u l=450.00n ng=1"
CDL_EDITS = {
    "unknown parameter": (MP1 + " foo=bar", 208, ["MP1", "unknown parameter 'foo'"]),
    "area parameter": (MP1 + " ad=0.1p", 208, ["MP1", "'ad'"]),
    "word not key=value": (MP1 + " bar", 215, ["MP1", "'bar'"]),
    "empty parameter name": (MP1 + " =3", 215, ["MP1", "'=3'"]),
    "parameter twice": (MP1 + " w=0.95u", 216, ["MP1", "'w' given twice"]),
    "ng and nf": (MP1 + " nf=1", 216, ["MP1", "'nf' given twice"]),
    "w numeric prefix": (MP1.replace("w=0.90u", "w=0.90ux"), 204, ["w=0.90ux"]),
    "w unit word": (MP1.replace("w=0.90u", "w=0.90um"), 204, ["w=0.90um"]),
    "l garbled": (MP1.replace("l=450.00n", "l=450.0.0n"), 204, ["l=450.0.0n"]),
    "w no number": (MP1.replace("w=0.90u", "w=u"), 204, ["w=u"]),
    "ng numeric prefix": (MP1.replace("ng=1", "ng=1x"), 204, ["ng=1x"]),
    "ng not whole": (MP1.replace("ng=1", "ng=1.0"), 204, ["ng=1.0"]),
    "m garbled": (MP1.replace("m=1", "m=1e0"), 204, ["m=1e0"]),
}
# Twins read as the line means: the same values in other accepted forms (metres with an
# exponent, upper-case names, nf for ng) describe the same device.
CDL_SAME = {
    "exponent metres": MP1.replace("w=0.90u", "w=9e-7"),
    "upper-case names": MP1.replace("w=0.90u", "W=0.90U").replace("ng=1", "NG=1"),
    "nf for ng": MP1.replace("ng=1", "nf=1"),
}


def _edited_cdl(tmp_path, line):
    text = REAL_CDL.read_text()
    assert text.count(MP1 + "\n") == 1, "MP1's line changed: update MP1"
    cdl = tmp_path / "ls_up_x1.cdl"
    cdl.write_text(text.replace(MP1 + "\n", line + "\n"))
    return cdl, text.splitlines().index(MP1) + 1


@pytest.mark.parametrize("case", sorted(CDL_EDITS))
def test_device_line_read_whole(case, tmp_path, written):
    line, number, words = CDL_EDITS[case]
    cdl, no = _edited_cdl(tmp_path, line)
    out, before = written
    r = bslice(out, REAL_RECIPE, cdl)
    assert r.returncode == 2 and r.stderr.startswith(f"BS-{number}:"), r.stderr
    assert f"{cdl}:{no}: " in r.stderr, f"no file:line in {r.stderr}"
    for w in words:
        assert w in r.stderr, f"message does not name {w!r}: {r.stderr}"
    assert snapshot(out) == before, "a refused run changed the output folder"


@pytest.mark.parametrize("case", sorted(CDL_SAME))
def test_device_line_other_forms_same_device(case, tmp_path):
    """The CDL bslice writes (the schematic as drawn: w, l and fingers of every device) is
    the same as from the registry's line."""
    cdl, _ = _edited_cdl(tmp_path, CDL_SAME[case])
    drawn = {}
    for name, path in (("real", REAL_CDL), ("twin", cdl)):
        r = bslice(tmp_path / name, REAL_RECIPE, path)
        assert r.returncode == 0, r.stderr
        drawn[name] = (tmp_path / name / "cdl/ls_up_x1.cdl").read_text()
    assert drawn["twin"] == drawn["real"]


# ---- one number, one call site -------------------------------------------------------------

def test_message_numbers_unique():
    sites = {}
    for path in sorted((REPO / "src").rglob("*.[ch]*")):
        for k, line in enumerate(path.read_text().splitlines(), start=1):
            for m in re.finditer(r"\bError\((\d+),", line):
                sites.setdefault(int(m.group(1)), []).append(f"{path.relative_to(REPO)}:{k}")
    assert len(sites) > 80, f"only {len(sites)} numbered call sites found"
    twice = {n: s for n, s in sites.items() if len(s) > 1}
    assert not twice, f"numbers used at more than one call site: {twice}"
    # every number this file expects is a real call site
    assert {b[2] for b in BAD.values()} <= set(sites)
