"""Kit sign-off of the generated cells: DRC, abutment-array DRC, LVS, XOR against the kit,
and damaged copies that each check must catch, for every registry cell; and the made-up
cell of tests/cases (tst_inv2_x1: two inverters) and the stress cell (tst_stress_x2: two KSF
level shifters and an hv NAND2, 26 devices, 14 signal nets) through the generator, kit DRC and
kit LVS from nothing but their two files; and a mixed abutment array of all of them (every cell
stacked on and beside every other, right edges on one seam, array.build_mixed_array) with its twin.

The kit runs are independent, so a module fixture starts them all on a 2-worker pool
(each kit DRC/LVS and each bslice run is single-threaded: 2 at a time in this module, which
`make test` runs beside one other module); each test
waits for its own result. Inputs come from `make views` (build/lib/gds/<cell>.gds).
The damaged copies are the deliberate test bugs of tests/damage/ (tests/planted.py): a
patch to a copy of src/ whose generator draws the cell into a fresh run folder, or a KLayout
script applied to a copy of a GDS.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

import planted
from flow import array, bench, cells, drc, lvs, xor_check
from flow.kit import REPO, SHARED, fresh_run_dir, kit_root
from flow.make_views import BSLICE, bslice
from flow.spice.netlist import read_subckt
from unmet import miss

CELLS = cells.names()
CASES = Path(__file__).parent / "cases"
MADE_UP = "tst_inv2_x1"
STRESS = bench.STRESS  # tst_stress_x2: also a row of `make bench`
ROWS, COLS = 4, 2
SPACE_CUT = planted.script("gds_space_cut")
ONLY_CONTACT = planted.script("gds_only_contact_removed")
SEAM_OPENED = planted.script("gds_seam_opened")
HV_TIES_REMOVED = planted.script("gds_hv_ptaps_removed")
LABELS_SWAPPED = planted.script("gds_labels_swapped")
PORTS_SWAPPED = planted.script("net_ports_swapped")
SIZE_STEP = planted.script("net_device_size_step")
# The kit deck compares W and L with KLayout's default relative tolerance, 1e-6 (SG13G2 kit
# notes for boundary-slice, section LVS): a copy with one device's W or L twice that far off
# must fail LVS, one half that far must still match (the twin: the failure is the
# tolerance's, not the edit's).
LVS_REL_TOLERANCE = 1e-6
SIZE_STEPS = {"w_past": ("w", 2.0), "l_past": ("l", 2.0), "w_within": ("w", 0.5)}
LVS_ONLY = SHARED / "cases/c-lvs-only"
# The patches whose generator draws a device's drain open: a device of that name in the
# schematic is where each applies.
OPEN_DRAIN = {"MI1N": "src_mi1n_drain_open.diff"}


def gds_of(cell: str) -> Path:
    return REPO / "build" / "lib" / "gds" / f"{cell}.gds"


def run_dir(name: str) -> Path:
    return fresh_run_dir(f"test20_{name}_{os.getpid()}")


def has_device(cell: str, name: str) -> bool:
    return any(m.name == name for m in read_subckt(cells.files(cell)[1], cell).mos)


# The damaged generators stop after the width proof (a whole, placed and routed slice; the
# Metal2 length pass only shortens its wires): their faults are in what is drawn, not in how
# long its Metal2 is. The length pass is most of a latch run (54 of 57 s: test_10, which stops
# its NWell-gap run the same way); the three latch jobs took 115-150 s of wall time each with
# it (runs/test20_patched_ls_dlat_x1_*, commit e5ba1d7, 2026-12-18, their builds included).
WIDTH_PROOF_ONLY = ("--length-dtime", "0")


def patched_gds(cell: str, patch: str) -> Path:
    """The cell drawn by the generator built with `patch` (tests/damage/) into a fresh folder;
    the GDS it wrote as a view (a refusal fails the job)."""
    out = run_dir(f"patched_{cell}_{Path(patch).stem}")
    r = planted.run_generator(patch, cell, out, extra=WIDTH_PROOF_ONLY)
    if r.returncode != 0:
        raise AssertionError(f"the generator with {patch} refused {cell} (exit {r.returncode}): {r.stderr}")
    return out / "gds" / f"{cell}.gds"


def nwell_gap_rejected(cell: str) -> Path:
    """The cell drawn by the generator without the NWell gap (src_nwell_gap_dropped.diff):
    its own geometry check must reject it (exit 2, BS-401) and write the layout to rejected/
    only; that layout."""
    out = run_dir(f"patched_{cell}_nwell_gap_dropped")
    r = planted.run_generator("src_nwell_gap_dropped.diff", cell, out, extra=WIDTH_PROOF_ONLY)
    assert r.returncode == 2 and r.stderr.startswith("BS-401:"), f"exit {r.returncode}: {r.stderr}"
    rej = out / "rejected" / f"{cell}.gds"
    assert rej.is_file(), f"no rejected layout: {r.stderr}"
    assert not (out / "gds").exists(), "a rejected layout was also written as a view"
    return rej


def _array_drc(cell):
    out = run_dir(f"array_{cell}") / f"{cell}_array.gds"
    top = array.build_array(gds_of(cell), cell, out, rows=ROWS, cols=COLS)
    return out, top, drc.run_drc(out, top)


def has_hv_nwell(cell: str) -> bool:
    """A PMOS with its body on VDDH: the cell draws a 3.3 V NWell (to the right edge). A
    registry cell's schematic, else a case's (tests/cases)."""
    return "VDDH" in cells.pmos_bodies(cell, cells.CELLS_DIR if cell in CELLS else CASES)


def _nwell_gap_drc(cell):
    """Kit DRC of the layout drawn without the NWell gap. A cell without a 3.3 V NWell (ls_dn_x1)
    keeps its gap for a mirrored neighbour's 3.3 V NWell at the shared edge: its damaged
    layout alone has no second NWell to be near, so it is checked beside a mirrored
    registry cell that has one, as the column stands them."""
    bad = nwell_gap_rejected(cell)
    if has_hv_nwell(cell):
        return drc.run_drc(bad, cell)
    other = next(c for c in CELLS if has_hv_nwell(c))
    out = run_dir(f"nwell_gap_pair_{cell}") / f"{cell}_pair.gds"
    top = array.build_mixed_array({cell: bad, other: gds_of(other)}, [(cell, other)], out,
                                  top_name=f"{cell}_beside_{other}")
    return drc.run_drc(out, top)


def _m1_cut_drc(cell):
    out = run_dir(f"m1_cut_{cell}") / f"{cell}_m1_cut.gds"
    cut = SPACE_CUT.apply(gds_of(cell), cell, out, (8, 0), "M1.b")
    return cut, drc.run_drc(out, cell)


def _only_contact_lvs(cell):
    """The cell's GDS without the only contact of a node (gds_only_contact_removed.py),
    through kit LVS against the cell's schematic."""
    out = run_dir(f"only_contact_{cell}") / f"{cell}.gds"
    choice = ONLY_CONTACT.apply(gds_of(cell), cell, out)
    return choice, lvs.run_lvs(out, cell, cells.files(cell)[1])


def swapped_pair(cell: str) -> tuple:
    """The two signal pins the swap faults exchange: the first two in recipe order (a
    latch's data and enable, a shifter's input and output)."""
    rec = cells.recipe(cell)
    return tuple((rec.inputs + rec.outputs)[:2])


def _labels_swapped_lvs(cell):
    """The cell's GDS with its two pins' labels exchanged (gds_labels_swapped.py), through
    kit LVS against the cell's schematic."""
    a, b = swapped_pair(cell)
    out = run_dir(f"labels_swapped_{cell}") / f"{cell}.gds"
    renamed = LABELS_SWAPPED.apply(gds_of(cell), cell, out, a, b)
    return renamed, lvs.run_lvs(out, cell, cells.files(cell)[1])


def _ports_swapped_lvs(cell, form):
    """The cell's GDS through kit LVS against a copy of its written CDL with the two pins
    exchanged (net_ports_swapped.py, form `devices` or `order`)."""
    a, b = swapped_pair(cell)
    dest = run_dir(f"ports_swapped_{form}_{cell}") / f"{cell}.cdl"
    PORTS_SWAPPED.apply(REPO / "build" / "lib" / "cdl" / f"{cell}.cdl", cell, a, b, form, dest)
    return lvs.run_lvs(gds_of(cell), cell, dest)


def _size_step_lvs(cell, param, times):
    """The cell's GDS through LVS against a copy of its written CDL whose first device's W or
    L is `times` the LVS tolerance off (net_device_size_step.py): (device, old, new um, result)."""
    dest = run_dir(f"size_step_{param}_{times:g}_{cell}") / f"{cell}.cdl"
    src = REPO / "build" / "lib" / "cdl" / f"{cell}.cdl"
    device, old, new = SIZE_STEP.apply(src, cell, param, LVS_REL_TOLERANCE * times, dest)
    return device, old, new, lvs.run_lvs(gds_of(cell), cell, dest)


def _lvs_only_case():
    """The shared case c-lvs-only: its three schematics of ls_up_x1 through the LVS step's
    command line against ls_up_x1's GDS: {file: (exit code, output)}."""
    out = {}
    for name in ("ls_up_x1_reference.cdl", "ls_up_x1_w_step.cdl", "ls_up_x1_port_order.cdl"):
        path = LVS_ONLY / name
        if not path.is_file():
            out[name] = (None, f"{path} missing")
            continue
        r = subprocess.run([sys.executable, "-m", "flow.lvs", str(gds_of("ls_up_x1")), "ls_up_x1",
                            str(path)], cwd=REPO, capture_output=True, text=True, timeout=600)
        out[name] = (r.returncode, r.stdout + r.stderr)
    return out


def recipe_ports(recipe: Path, cdl: Path, cell: str) -> list:
    """A test cell's port order, as the LVS step takes a registry cell's: its recipe's pins."""
    return [p.name for p in cells.recipe_file(recipe, cdl, cell).pins]


def _made_up():
    """The made-up cell from its two files only: generator, then kit DRC and LVS against
    its own written CDL."""
    out = run_dir("made_up")
    r = bslice(MADE_UP, out=out, folder=CASES)
    gds = out / "gds" / f"{MADE_UP}.gds"
    drawn = (out / "cdl" / f"{MADE_UP}.cdl").read_text()
    files = (CASES / f"{MADE_UP}.recipe", CASES / f"{MADE_UP}.cdl")
    return r.stdout, drawn, drc.run_drc(gds, MADE_UP), lvs.run_lvs(gds, MADE_UP, files[1],
                                                                   ports=recipe_ports(*files, MADE_UP))


# The mixed array: every registry cell and the made-up cell (a second width while the registry
# holds one cell), rows from array.mixed_rows. The twin (gds_seam_opened.py) moves the mirrored
# column of a copy one 5 nm grid step off the seam: the 3.3 V NWells (drawn to the right edge)
# no longer merge, NW.b must fire.
MIXED_CELLS = CELLS + [MADE_UP]
SEAM_GAP_NM = 5


def _mixed():
    """The mixed array and its kit DRC; then a copy with the seam opened (gds_seam_opened.py)
    and its kit DRC: ((GDS, top, DRC result) of the array, the same of the copy)."""
    folder = run_dir("mixed")
    made_up = folder / "made_up"
    bslice(MADE_UP, out=made_up, folder=CASES)
    gds = {c: gds_of(c) for c in CELLS}
    gds[MADE_UP] = made_up / "gds" / f"{MADE_UP}.gds"
    out = folder / "mixed_array.gds"
    top = array.build_mixed_array(gds, array.mixed_rows(MIXED_CELLS), out)
    opened = folder / "mixed_array_open_seam.gds"
    SEAM_OPENED.apply(out, top, opened, SEAM_GAP_NM)
    return (out, top, drc.run_drc(out, top)), (opened, top, drc.run_drc(opened, top))


def _stress():
    """The stress cell from its two files: generator, kit DRC, kit LVS; then a copy of its GDS
    without its substrate ties in the ThickGateOx (gds_hv_ptaps_removed.py) through kit DRC,
    as (Activ shapes removed, DRC result). A bslice refusal is returned (its message), not
    raised, so the test names it."""
    out = run_dir("stress")
    try:
        r = bslice(STRESS, out=out, folder=CASES)
    except subprocess.CalledProcessError as err:
        return err, None, None, None, None
    gds = out / "gds" / f"{STRESS}.gds"
    drawn = (out / "cdl" / f"{STRESS}.cdl").read_text()
    bad = out / f"{STRESS}_no_hv_ties.gds"
    removed = HV_TIES_REMOVED.apply(gds, STRESS, bad)
    files = (CASES / f"{STRESS}.recipe", CASES / f"{STRESS}.cdl")
    return (r.stdout, drawn, drc.run_drc(gds, STRESS),
            lvs.run_lvs(gds, STRESS, files[1], ports=recipe_ports(*files, STRESS)),
            (removed, drc.run_drc(bad, STRESS)))


DOWN = "ls_dn_x1"  # a down shifter (HL), tests/cases/ls_dn_x1_ksf.{cdl,recipe}
DOWN_FILES = (CASES / "ls_dn_x1_ksf.recipe", CASES / "ls_dn_x1_ksf.cdl")


def _down():
    """The down shifter from its two files: generator, kit DRC, kit LVS against its CDL."""
    out = run_dir("down")
    r = subprocess.run(cells.command(*DOWN_FILES, DOWN, "--out", out), check=True, capture_output=True, text=True)
    gds = out / "gds" / f"{DOWN}.gds"
    return r.stdout, drc.run_drc(gds, DOWN), lvs.run_lvs(gds, DOWN, DOWN_FILES[1],
                                                         ports=recipe_ports(*DOWN_FILES, DOWN))


def cell_jobs(cell: str) -> dict:
    cdl = cells.files(cell)[1]
    return {
        "drc": lambda: drc.run_drc(gds_of(cell), cell),
        "array": lambda: _array_drc(cell),
        "nwell_gap": lambda: _nwell_gap_drc(cell),
        "m1_cut": lambda: _m1_cut_drc(cell),
        "lvs": lambda: lvs.run_lvs(gds_of(cell), cell, cdl),
        **{f"open_drain_{dev}": (lambda patch=patch: lvs.run_lvs(patched_gds(cell, patch), cell, cdl))
           for dev, patch in OPEN_DRAIN.items() if has_device(cell, dev)},
        "short": lambda: lvs.run_lvs(patched_gds(cell, "src_vddh_vdd_short.diff"), cell, cdl),
        "only_contact": lambda: _only_contact_lvs(cell),
        "labels_swapped": lambda: _labels_swapped_lvs(cell),
        "ports_swapped_devices": lambda: _ports_swapped_lvs(cell, "devices"),
        "ports_swapped_order": lambda: _ports_swapped_lvs(cell, "order"),
        **{f"size_{k}": (lambda p=p, t=t: _size_step_lvs(cell, p, t)) for k, (p, t) in SIZE_STEPS.items()},
        "xor": lambda: xor_check.equal_cells(gds_of(cell), cell),
    }


JOBS = {(cell, name): job for cell in CELLS for name, job in cell_jobs(cell).items()}
JOBS[(MADE_UP, "made_up")] = _made_up
JOBS[("ls_up_x1", "lvs_only_case")] = _lvs_only_case
JOBS[(DOWN, "down")] = _down
JOBS[("mixed", "array")] = _mixed
JOBS[(STRESS, "stress")] = _stress   # last: the longest solves
SECONDS = {}


def _timed(key):
    t0 = time.monotonic()
    try:
        return JOBS[key]()
    finally:
        SECONDS[key] = time.monotonic() - t0


@pytest.fixture(scope="module")
def jobs():
    kit_root()  # no kit -> `nokit`: every test here fails
    for path, made_by in [(gds_of(c), "make views") for c in CELLS] + [(BSLICE, "make generator")]:
        if not path.is_file():
            pytest.fail(f"{path} does not exist: run `{made_by}` first")
    pool = ThreadPoolExecutor(2)
    futures = {key: pool.submit(_timed, key) for key in JOBS}
    yield futures
    pool.shutdown(wait=True)
    print("\ntest_20 job seconds: " + ", ".join(f"{'/'.join(k)} {v:.1f}" for k, v in SECONDS.items()))


# ---- the real cells ------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(jobs, cell):
    res = jobs[(cell, "drc")].result()
    assert res.clean, f"{res.total} DRC markers: {dict(res.counts)} in {res.run_dir}"


@pytest.mark.parametrize("cell", CELLS)
def test_abutment_array_drc_clean(jobs, cell):
    out, top, res = jobs[(cell, "array")].result()
    ly = db.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [top]
    cell_box = array.pr_boundary(ly, ly.cell(cell))
    arr_box = array.pr_boundary(ly, ly.cell(top))
    # The slices touch (no gap, no overlap): the array is exactly COLS x ROWS boundaries.
    assert (arr_box.width(), arr_box.height()) == (COLS * cell_box.width(), ROWS * cell_box.height())
    insts = list(ly.cell(top).each_inst())
    assert len(insts) == ROWS * COLS
    assert sum(i.trans.is_mirror() for i in insts) == ROWS, "second column is not mirrored"
    assert res.clean, f"{res.total} DRC markers at the seams: {dict(res.counts)} in {res.run_dir}"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(jobs, cell):
    res = jobs[(cell, "lvs")].result()
    assert res.match, f"LVS: {res.reason} ({res.run_dir})"


@pytest.mark.parametrize("cell", CELLS)
def test_not_a_copy_of_a_kit_cell(jobs, cell):
    assert jobs[(cell, "xor")].result() == [], f"{cell} equals a kit cell on Activ/GatPoly/Metal1"


@pytest.mark.parametrize("cell", CELLS)
def test_xor_would_find_our_own_cell(cell):
    """The same comparison run against a library that holds the cell finds it, so the empty
    answer above is a measured one, not a function that cannot say 'equal'."""
    assert (cell, "R0") in xor_check.equal_cells(gds_of(cell), cell, libraries=[gds_of(cell)])


# ---- damaged layouts: each check must fail ---------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_drc_catches_m1_spacing_cut(jobs, cell):
    cut, res = jobs[(cell, "m1_cut")].result()
    assert cut.old_space_um >= cut.rule_um > cut.new_space_um
    assert res.counts["M1.b"] >= 1, f"M1.b not reported: {dict(res.counts)} in {res.run_dir}"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_catches_dropped_nwell_gap(jobs, cell):
    """The generator built with src_nwell_gap_dropped.diff draws the 1.2 V and 3.3 V NWells
    half NW.b apart (in a cell without a 3.3 V NWell, the 1.2 V NWell half NW.b from the edge,
    checked beside a mirrored neighbour's 3.3 V NWell: _nwell_gap_drc).
    The kit deck cannot fire NW.b1 (different-net NWells) here: it joins the two NWells
    into one net through device diffusion, so it sees same-net NWells, and its same-net
    rule NW.b (0.62 um) is the one that fires. bslice's own check names NW.b1 (test_10)."""
    res = jobs[(cell, "nwell_gap")].result()
    assert res.counts["NW.b"] >= 1, f"NW.b not reported: {dict(res.counts)} in {res.run_dir}"


def test_every_cell_has_an_open_drain_patch():
    """Each registry cell has a device that one of the open-drain patches opens."""
    assert all(any(has_device(c, dev) for dev in OPEN_DRAIN) for c in CELLS), CELLS


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("job", ["open_drain", "short"])
def test_lvs_catches_damage(jobs, cell, job):
    """The generator built with an open-drain patch (src_mi1n_drain_open.diff) or the
    VDDH-VDD short (src_vddh_vdd_short.diff) draws the cell: kit LVS must mismatch."""
    keys = [k for k in JOBS if k[0] == cell and k[1].startswith(job)]
    assert keys, f"no {job} job for {cell}"
    for key in keys:
        res = jobs[key].result()
        assert not res.match, f"LVS matched a damaged layout ({key[1]}): {res.reason} in {res.run_dir}"
        assert "don't match" in res.reason or "not matching" in res.reason, res.reason


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_only_contact_removed(jobs, cell):
    """The one Cont of a poly strap or diffusion that alone carries a transistor's terminal
    (chosen from the cell's own geometry and connectivity) removed: kit LVS must mismatch.
    test_30 runs the Magic extraction of the same damage against the Verilog model."""
    choice, res = jobs[(cell, "only_contact")].result()
    assert choice.lost and choice.candidates >= 1, choice
    assert not res.match, f"LVS matched without the contact {choice}: {res.reason} in {res.run_dir}"
    assert "don't match" in res.reason or "not matching" in res.reason, res.reason


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_swapped_pins(jobs, cell):
    """The cell's first two signal pins exchanged: in a copy of the layout's labels
    (gds_labels_swapped.py), and in a copy of the schematic where its devices connect
    (net_ports_swapped.py, form `devices`): kit LVS must mismatch both."""
    renamed, res = jobs[(cell, "labels_swapped")].result()
    assert renamed >= 2, renamed
    for what, r in (("labels", res), ("schematic", jobs[(cell, "ports_swapped_devices")].result())):
        assert not r.match, f"LVS matched with the {what} of {swapped_pair(cell)} swapped: {r.reason} in {r.run_dir}"
        assert "don't match" in r.reason or "not matching" in r.reason, r.reason


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_pin_order_swapped(jobs, cell):
    """The two pins exchanged in the .SUBCKT line only (net_ports_swapped.py, form `order`):
    the LVS step must mismatch. The copy is the same circuit under the same names, which the
    kit deck (pairing pins by name) matches; the step holds the .SUBCKT order to the cell's
    (its recipe's pin lines) and fails it on that alone."""
    res = jobs[(cell, "ports_swapped_order")].result()
    assert not res.match, f"LVS matched with the .SUBCKT order of {swapped_pair(cell)} swapped: {res.reason}"
    a, b = swapped_pair(cell)
    assert res.reason.startswith("pin order:") and f" {b} {a} " in res.reason, res.reason
    assert res.reason.endswith(" match (1 circuits)"), "the kit deck itself should match this copy"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("step", sorted(SIZE_STEPS))
def test_lvs_catches_size_step(jobs, cell, step):
    """The first device of the written CDL with its W or L twice the LVS tolerance off
    (net_device_size_step.py) must fail LVS; its twin, half the tolerance off, must match."""
    device, old, new, res = jobs[(cell, f"size_{step}")].result()
    param, times = SIZE_STEPS[step]
    assert new != old and abs(new - old) == pytest.approx(old * LVS_REL_TOLERANCE * times), (old, new)
    if times > 1:
        assert not res.match, f"LVS matched {device} {param} {old} -> {new} um: {res.reason} in {res.run_dir}"
        assert "don't match" in res.reason or "not matching" in res.reason, res.reason
    else:
        assert res.match, f"LVS failed {device} {param} {old} -> {new} um (within tolerance): {res.reason}"


def test_shared_case_lvs_only(jobs):
    """The shared case c-lvs-only through `python -m flow.lvs GDS ls_up_x1 FILE`: the paper's
    schematic matches (exit 0); MP1 0.90 -> 0.905 um and A/X exchanged in the .SUBCKT line
    each fail (exit 1), the latter on the pin order."""
    out = jobs[("ls_up_x1", "lvs_only_case")].result()
    for name, (rc, text) in out.items():
        assert rc is not None, text
    assert out["ls_up_x1_reference.cdl"][0] == 0 and "MATCH" in out["ls_up_x1_reference.cdl"][1]
    assert out["ls_up_x1_w_step.cdl"][0] == 1 and "MISMATCH" in out["ls_up_x1_w_step.cdl"][1]
    rc, text = out["ls_up_x1_port_order.cdl"]
    assert rc == 1 and "MISMATCH (pin order: the schematic's .SUBCKT ls_up_x1 X A VDD VDDH VSS, " \
        "the cell's A X VDD VDDH VSS" in text, text


# ---- a cell from two files ---------------------------------------------------------------

def test_made_up_cell_from_its_two_files(jobs):
    """tests/cases/tst_inv2_x1.{cdl,recipe}: no code knows this cell; the generator places
    it (folding MP2's 2 um finger), and the kit's DRC and LVS pass it."""
    out, drawn, drc_res, lvs_res = jobs[(MADE_UP, "made_up")].result()
    assert f"bslice: {MADE_UP} " in out, out
    folded = re.search(r"^MP2 .* w=2\.000u .* ng=(\d+)$", drawn, re.M)
    assert folded and int(folded.group(1)) > 1, drawn
    assert drc_res.clean, f"{drc_res.total} DRC markers: {dict(drc_res.counts)} in {drc_res.run_dir}"
    assert lvs_res.match, f"LVS: {lvs_res.reason} ({lvs_res.run_dir})"
    assert MADE_UP not in CELLS


def test_down_shifter_from_its_two_files(jobs):
    """tests/cases/ls_dn_x1_ksf.{cdl,recipe}: the KSF circuit turned around (3.3 V in on A
    over the ThickGateOx, 1.2 V out on X); the generator places it at its bound, 21 sites,
    and the kit's DRC (no marker) and LVS (match) pass it."""
    out, drc_res, lvs_res = jobs[(DOWN, "down")].result()
    assert f"bslice: {DOWN} 21 sites" in out, out
    assert drc_res.clean, f"{drc_res.total} DRC markers: {dict(drc_res.counts)} in {drc_res.run_dir}"
    assert lvs_res.match, f"LVS: {lvs_res.reason} ({lvs_res.run_dir})"
    # the registry's ls_dn_x1 is another circuit (the inverter pair): the case is not it
    assert cells.files(DOWN)[1].read_text() != DOWN_FILES[1].read_text()


# ---- mixed abutment array: every cell stacked on and beside every other ----------------

def _mixed_layout(out, top):
    """{row y: (left instance, right instance)} of the mixed array, each (cell, box, mirrored)."""
    ly = db.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [top]
    rows = {}
    for inst in ly.cell(top).each_inst():
        box = array.pr_boundary(ly, inst.cell).transformed(inst.trans)
        side = 1 if inst.trans.is_mirror() else 0
        rows.setdefault(box.bottom, [None, None])
        assert rows[box.bottom][side] is None, f"two {'mirrored' if side else 'R0'} slices in row y={box.bottom}"
        rows[box.bottom][side] = (inst.cell.name, box)
    return ly, rows


def test_mixed_array_drc_clean(jobs):
    """Every cell (registry + made-up) stacked on every other in both columns, and beside
    every other's mirror image, right edges on one straight seam: kit DRC clean."""
    (out, top, res), _ = jobs[("mixed", "array")].result()
    ly, rows = _mixed_layout(out, top)
    ys = sorted(rows)
    assert len(ys) == len(MIXED_CELLS) ** 2 + 1
    widths = {}
    seam = rows[ys[0]][0][1].right
    for k, y in enumerate(ys):
        (lname, lbox), (rname, rbox) = rows[y]
        assert lbox.height() == rbox.height() and (k == 0 or y == ys[k - 1] + lbox.height()), "rows do not abut"
        assert lbox.right == seam == rbox.left, f"row y={y}: {lname} | {rname} not on the seam x={seam}"
        widths[lname], widths[rname] = lbox.width(), rbox.width()
    assert set(widths) == set(MIXED_CELLS)
    assert len(set(widths.values())) >= 2, f"one width only {widths}: the seams are not mixed"
    left = [rows[y][0][0] for y in ys]
    right = [rows[y][1][0] for y in ys]
    pairs = {(a, b) for a in MIXED_CELLS for b in MIXED_CELLS}
    assert pairs <= set(zip(left, left[1:])), "a stacking (R0) is missing"
    assert pairs <= set(zip(right, right[1:])), "a stacking (MY) is missing"
    assert pairs <= set(zip(left, right)), "a side-by-side pair is missing"
    assert res.clean, f"{res.total} DRC markers at the seams: {dict(res.counts)} in {res.run_dir}"


def test_mixed_array_open_seam_caught(jobs):
    """Twin: a copy of the same array with the mirrored column 5 nm off the seam. Where both
    slices of a row draw a 3.3 V NWell to the seam, the two stop merging and stand 5 nm apart:
    the kit's same-net NWell space NW.b fires in every such row (a slice without a 3.3 V NWell,
    ls_dn_x1, keeps its core NWell NW.b1 from the seam: no NWell meets it there)."""
    _, (out, top, res) = jobs[("mixed", "array")].result()
    ly, rows = _mixed_layout(out, top)
    gaps = {rbox.left - lbox.right for (_, lbox), (_, rbox) in rows.values()}
    assert gaps == {round(SEAM_GAP_NM * 1e-3 / ly.dbu)}, gaps
    both = [y for y, ((a, _), (b, _)) in rows.items() if has_hv_nwell(a) and has_hv_nwell(b)]
    assert both, "no row with a 3.3 V NWell on both sides of the seam"
    assert res.counts["NW.b"] >= len(both), f"NW.b not reported per such row ({len(both)}): {dict(res.counts)} in {res.run_dir}"


def test_stress_cell_from_its_two_files(jobs):
    """tests/cases/tst_stress_x2.{cdl,recipe}: ls_up_x1's KSF circuit twice (A1 -> X1,
    A2 -> X2) and an hv NAND2 of X1, X2 giving Y (26 devices, 14 signal nets), within its
    recipe's 60 sites; the generator places and routes it and the kit's DRC (no marker) and
    LVS (match) pass it, and reports/bench.md's row states its solver figures. (An earlier
    placer, on z3, found no placement within 40 sites.)"""
    out, drawn, drc_res, lvs_res, _ = jobs[(STRESS, "stress")].result()
    if isinstance(out, subprocess.CalledProcessError):
        pytest.fail(f"bslice refused {STRESS} (exit {out.returncode}): {out.stderr[:800]}")
    stats = bench.parse_stats(out, STRESS)
    assert (stats["devices"], stats["nets"]) == (26, 14), stats
    assert stats["bound_sites"] <= stats["sites"] <= 60, stats
    # reports/bench.md's stress row is this commit's solver (test_15 holds the registry's rows)
    assert bench.solver_misses(bench.read_report()[STRESS], stats) == []
    assert len(re.findall(r"^M\S+ ", drawn, re.M)) == 26, drawn
    assert drc_res.clean, f"{drc_res.total} DRC markers: {dict(drc_res.counts)} in {drc_res.run_dir}"
    assert lvs_res.match, f"LVS: {lvs_res.reason} ({lvs_res.run_dir})"
    assert STRESS not in CELLS


def test_stress_cell_copy_without_hv_ties(jobs):
    """The copy of the stress cell the latch-up case checks: its ThickGateOx ties (one under
    each VSS rail) are gone, and the kit DRC ran on it."""
    out, _, _, _, no_ties = jobs[(STRESS, "stress")].result()
    if isinstance(out, subprocess.CalledProcessError):
        pytest.fail(f"bslice refused {STRESS} (exit {out.returncode}): {out.stderr[:800]}")
    removed, res = no_ties
    assert removed == 2, removed
    assert res.run_dir.is_dir()


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss("stress-latch-up"))
def test_stress_cell_without_hv_ties_breaks_latch_up_rule(jobs):
    """A copy of the stress cell without its substrate ties in the ThickGateOx must show LU.b
    at the kit DRC."""
    _, _, _, _, (_, res) = jobs[(STRESS, "stress")].result()
    assert res.counts["LU.b"] > 0, f"no LU.b without the ThickGateOx ties: {dict(res.counts)} in {res.run_dir}"
