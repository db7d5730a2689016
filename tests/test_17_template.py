"""A written slice against its template (flow.template_check): the GDS, LEF and datasheet of
every registry cell state the template's pitch, whole sites, Metal1 rails, VDDH track, pin
tracks, NWell gap and taps; the shared case c-template-geometry (a LEF whose VDDH track is
0.30 um where the template says 0.38, passing kit DRC, LVS and the LEF check) is refused
naming that width.

Twins, each one item of ls_up_x1's GDS moved just past the template (10 nm, on each side
where there are two) in a copy made here with klayout.db: each fails naming its item, and
the unchanged copy (every item exactly at the template's number: the just-inside case)
passes. A template with the VDDH width changed fails the real GDS and passes a GDS drawn to
it, and the other way round. Garbled inputs (a file missing, a template key missing, a
template line that does not read, a GDS without the cell) fail naming file, line and key,
never pass. Reads GDS and text only: a few seconds.
"""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from flow import cells
from flow import template_check as tc
from flow.kit import REPO, SHARED

TEMPLATE = cells.TEMPLATE
LIB = REPO / "build" / "lib"
CELL = "ls_up_x1"           # has a 3.3 V NWell (test_real_cells_have_the_wells_the_twins_move)
NO_HV = "ls_dn_x1"          # has none: its 1.2 V NWell faces the right edge
CASE = SHARED / "cases" / "c-template-geometry"
T = tc.read_template(TEMPLATE)
H, VDDH_Y, VDDH_W, RAIL_W = (T.nm(k) for k in ("pitch_um", "vddh_track_y_um", "vddh_width_um", "rail_width_um"))


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` first")
    return path


def gds(cell=CELL):
    return need(LIB / "gds" / f"{cell}.gds")


def lef(cell=CELL):
    return need(LIB / "lef" / f"{cell}.lef")


def doc(cell=CELL):
    return need(LIB / "doc" / f"{cell}.md")


def width(cell=CELL) -> int:
    ly = db.Layout()
    ly.read(str(gds(cell)))
    return ly.cell(cell).bbox_per_layer(ly.layer(*tc.PR_BOUNDARY)).width()


def band(y, w, x1=None):
    return db.Box(0, y - w // 2, width() if x1 is None else x1, y - w // 2 + w)


def boxes(ly, top, layer):
    return [s for s in top.shapes(ly.layer(*layer)).each() if s.is_box()]


def replace(ly, top, layers, old, new):
    """Every box `old` on `layers` becomes `new`; at least one per layer is asserted."""
    for layer in layers:
        hit = [s for s in boxes(ly, top, layer) if s.box == old]
        assert hit, f"no box {old} on {layer}"
        for s in hit:
            s.box = new


def edited(tmp_path, name, edit=None, cell=CELL):
    """A copy of the cell's GDS with `edit(ly, top)` applied."""
    ly = db.Layout()
    ly.read(str(gds(cell)))
    if edit is not None:
        edit(ly, ly.cell(cell))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def template_with(tmp_path, key, new):
    """The template with the line of `key` replaced by `new` (None: removed); (path, line)."""
    lines = TEMPLATE.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.split() and l.split()[0] == key)
    if new is None:
        del lines[k]
    else:
        lines[k] = new
    out = tmp_path / TEMPLATE.name
    out.write_text("\n".join(lines) + "\n")
    return out, k + 1


# ---- the registry's views and the shared case ---------------------------------------------

def test_registry_cell_views_pass(recipe):
    """Every registry cell's GDS, LEF and datasheet in build/lib are drawn and stated as the
    template says (a view missing fails: `make views` writes all three)."""
    cell = recipe.cell
    assert tc.check(TEMPLATE, cell, gds=gds(cell), lef=lef(cell), datasheet=doc(cell)) == []


def test_real_cells_have_the_wells_the_twins_move():
    """ls_up_x1 has a 3.3 V NWell, ls_dn_x1 none (so the NWell twins below test both forms)."""
    assert tc.gds_misses(T, CELL, gds())[2] is True
    assert tc.gds_misses(T, NO_HV, gds(NO_HV))[2] is False


def test_shared_case_lef_refused_naming_the_vddh_width():
    """c-template-geometry's LEF (VDDH RECT 0.30 um tall) fails on that item alone, with 0.300
    found and the template's 0.38; by the CLI too (exit 1, FAIL). Its README names a GDS that
    the folder does not hold: the LEF is what is checked, and its absence fails."""
    case = need(CASE / "ls_up_x1_vddh_0p30.lef")
    misses = tc.check(TEMPLATE, CELL, lef=case)
    assert len(misses) == 1 and "VDDH track" in misses[0], misses
    assert "3.630..3.930 um (0.300 um wide)" in misses[0] and "vddh_width_um 0.38" in misses[0], misses
    r = subprocess.run([sys.executable, "-m", "flow.template_check", "--cell", CELL, "--lef", str(case)],
                       capture_output=True, text=True, cwd=REPO, timeout=60)
    assert r.returncode == 1 and f"template_check {CELL}: FAIL" in r.stdout, r.stdout + r.stderr
    assert "0.300 um wide" in r.stdout, r.stdout


def test_cli_passes_a_real_cell():
    """The CLI on ls_up_x1's three views: exit 0, PASS."""
    r = subprocess.run([sys.executable, "-m", "flow.template_check", "--cell", CELL, "--gds", str(gds()),
                        "--lef", str(lef()), "--datasheet", str(doc())],
                       capture_output=True, text=True, cwd=REPO, timeout=60)
    assert r.returncode == 0 and r.stdout.strip() == f"template_check {CELL}: PASS", r.stdout + r.stderr


# ---- GDS twins: one item just past the template -------------------------------------------

def _vddh(new):
    return lambda ly, top: replace(ly, top, [(30, 0), (30, 2)], band(VDDH_Y, VDDH_W), new)


def _rail(y, w):
    return lambda ly, top: replace(ly, top, [(8, 0), (8, 2)], band(y, RAIL_W), band(y, w))


def _boundary(dx):
    return lambda ly, top: replace(ly, top, [tc.PR_BOUNDARY], db.Box(0, 0, width(), H),
                                   db.Box(0, 0, width() + dx, H))


def _pin(dx):
    def edit(ly, top):
        (s,) = [s for s in boxes(ly, top, (10, 2)) if any(
            t.text_string == "A" for t in top.shapes(ly.layer(10, 25)).each_touching(s.box))]
        s.box = s.box.moved(dx, 0)
        for t in top.shapes(ly.layer(10, 25)).each():
            if t.text_string == "A":
                t.text = t.text.moved(dx, 0)
    return edit


def _nwell(side, dx):
    """Moves the right edge of the NWell box at the left edge ('lv') or at the right ('hv')."""
    def edit(ly, top):
        (s,) = [s for s in boxes(ly, top, tc.NWELL)
                if (s.box.left == 0 if side == "lv" else s.box.right == width())]
        b = s.box
        s.box = db.Box(b.left, b.bottom, b.right + dx, b.top)
    return edit


def _taps(which):
    """Removes every ptap (Activ under a VSS rail: slice_builder's) or every ntap (Activ
    touching neither pSD nor GatPoly)."""
    def edit(ly, top):
        psd, poly = (db.Region(top.begin_shapes_rec(ly.layer(*l))) for l in (tc.PSD, tc.GATPOLY))
        gone = []
        for s in boxes(ly, top, tc.ACTIV):
            r = db.Region(s.box)
            if (s.box.center().y in (0, H) if which == "ptap" else
                    r.not_overlapping(psd).not_overlapping(poly).count() == 1):
                gone.append(s)
        assert gone, which
        for s in gone:
            top.shapes(ly.layer(*tc.ACTIV)).erase(s)
    return edit


W = width()
TWINS = {   # name: (edit, substrings of the miss; every miss names the first)
    "vddh_narrower": (_vddh(band(VDDH_Y, VDDH_W - 10)), ["VDDH track", "0.370 um wide"]),
    "vddh_wider": (_vddh(band(VDDH_Y, VDDH_W + 10)), ["VDDH track", "0.390 um wide"]),
    "vddh_up": (_vddh(band(VDDH_Y + 10, VDDH_W)), ["VDDH track", "y 3.600..3.980"]),
    "vddh_down": (_vddh(band(VDDH_Y - 10, VDDH_W)), ["VDDH track", "y 3.580..3.960"]),
    "vddh_short": (_vddh(band(VDDH_Y, VDDH_W, W - 10)), ["VDDH track", f"x 0.000..{(W - 10) / 1000:.3f}"]),
    "vss_narrower": (_rail(0, RAIL_W - 10), ["VSS rail at y=0", "0.430 um wide"]),
    "vss_wider": (_rail(0, RAIL_W + 10), ["VSS rail at y=0", "0.450 um wide"]),
    "vss_top_narrower": (_rail(H, RAIL_W - 10), ["VSS rail at y=pitch", "0.430 um wide"]),
    "vdd_narrower": (_rail(H // 2, RAIL_W - 10), ["VDD rail", "0.430 um wide"]),
    "vdd_wider": (_rail(H // 2, RAIL_W + 10), ["VDD rail", "0.450 um wide"]),
    "boundary_off_site": (_boundary(10), ["prBoundary", "not a whole number", "site_width_um 0.48"]),
    # UNMET.md's copy-boundary-narrower (no check caught it before this one)
    "boundary_5nm_narrower": (_boundary(-5), ["prBoundary", "not a whole number", "site_width_um 0.48"]),
    "pin_right": (_pin(10), ["pin A", "x=0.4900", "nearest x=0.480"]),
    "pin_left": (_pin(-10), ["pin A", "x=0.4700", "nearest x=0.480"]),
    "hv_nwell_inside": (_nwell("hv", -10), ["3.3 V NWell right edge", "hv_nwell_edge_um 0.0"]),
    "nwell_gap_less": (_nwell("lv", 10), ["NWell gap", "1.790 um", "nwell_gap_um 1.80"]),
    # UNMET.md's copy-nwell-gap-written: kit DRC fires only below NW.b (0.62 um)
    "nwell_gap_1795": (_nwell("lv", 5), ["NWell gap", "1.795 um", "nwell_gap_um 1.80"]),
    "nwell_gap_1000": (_nwell("lv", 800), ["NWell gap", "1.000 um", "nwell_gap_um 1.80"]),
    "no_ptap": (_taps("ptap"), ["taps: no ptap", "ptap1"]),
    "no_ntap": (_taps("ntap"), ["taps: no ntap", "ntap1"]),
}


@pytest.mark.parametrize("name", sorted(TWINS))
def test_gds_twin_just_past_the_template_fails(name, tmp_path):
    """The item moved 10 nm past the template fails, naming it and what was found; every other
    miss is the same item's (its pin and drawn shapes), except for the boundary, whose wider
    cell leaves the rails short of its edge."""
    edit, says = TWINS[name]
    misses = tc.check(TEMPLATE, CELL, gds=edited(tmp_path, name, edit))
    assert any(all(s in m for s in says) for m in misses), misses
    if not name.startswith("boundary"):
        assert all(says[0] in m for m in misses), misses


def test_gds_unchanged_copy_passes(tmp_path):
    """The copy written back untouched (every item exactly at the template: just inside)."""
    assert tc.check(TEMPLATE, CELL, gds=edited(tmp_path, "same")) == []


def test_nwell_without_hv_well_at_the_limit(tmp_path):
    """ls_dn_x1 (no 3.3 V NWell): its 1.2 V NWell ending exactly nwell_gap - hv_nwell_edge from
    the right edge passes, 10 nm further right fails naming the gap."""
    w, least = width(NO_HV), T.nm("nwell_gap_um") - T.nm("hv_nwell_edge_um")

    def to(x1):
        def edit(ly, top):
            (s,) = [s for s in boxes(ly, top, tc.NWELL) if s.box.left == 0]
            s.box = db.Box(0, s.box.bottom, x1, s.box.top)
        return edit
    assert tc.check(TEMPLATE, NO_HV, gds=edited(tmp_path, "at", to(w - least), NO_HV)) == []
    misses = tc.check(TEMPLATE, NO_HV, gds=edited(tmp_path, "past", to(w - least + 10), NO_HV))
    assert misses and all("NWell gap" in m and "1.790 um from the right edge" in m for m in misses), misses


def test_template_vddh_width_twins_both_orders(tmp_path):
    """A template saying 0.30 fails the real (0.38) GDS and LEF and passes a GDS with a 0.30
    track and the shared case's LEF; the real template the other way round."""
    thin_tmpl, _ = template_with(tmp_path, "vddh_width_um", "vddh_width_um 0.30")
    thin_gds = edited(tmp_path, "thin", _vddh(band(VDDH_Y, 300)))
    assert tc.check(TEMPLATE, CELL, gds=gds(), lef=lef()) == []
    assert tc.check(thin_tmpl, CELL, gds=thin_gds, lef=need(CASE / "ls_up_x1_vddh_0p30.lef")) == []
    for tmpl, g, found, says in ((TEMPLATE, thin_gds, "0.300 um wide", "vddh_width_um 0.38"),
                                 (thin_tmpl, gds(), "0.380 um wide", "vddh_width_um 0.30")):
        misses = tc.check(tmpl, CELL, gds=g)
        assert misses and all("VDDH track" in m and found in m and says in m for m in misses), misses
    misses = tc.check(thin_tmpl, CELL, lef=lef())
    assert len(misses) == 1 and "0.380 um wide" in misses[0] and "vddh_width_um 0.30" in misses[0], misses


# ---- LEF twins ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_lef_vddh_rect_narrowed_fails(edge, tmp_path):
    """The real LEF with its VDDH RECT 10 nm narrower (either edge) fails naming the track;
    the unchanged copy passes."""
    text = lef().read_text()
    w = f"{W / 1000:.3f}"
    old = f"RECT 0.000 3.590 {w} 3.970 ;"
    assert text.count(old) == 1, old
    new = f"RECT 0.000 3.600 {w} 3.970 ;" if edge == "bottom" else f"RECT 0.000 3.590 {w} 3.960 ;"
    same, bad = tmp_path / "same.lef", tmp_path / "bad.lef"
    same.write_text(text)
    bad.write_text(text.replace(old, new))
    assert tc.check(TEMPLATE, CELL, lef=same) == []
    misses = tc.check(TEMPLATE, CELL, lef=bad)
    assert len(misses) == 1 and "VDDH track" in misses[0] and "0.370 um wide" in misses[0], misses


def test_lef_size_5nm_narrower_fails(tmp_path):
    """UNMET.md's copy-boundary-narrower, the LEF half: SIZE 5 nm narrower than the written
    one fails (not a whole number of sites); the unchanged copy passes."""
    text = lef().read_text()
    w = f"{W / 1000:.3f}"
    old = f"SIZE {w} BY 7.560 ;"
    assert text.count(old) == 1, old
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace(old, f"SIZE {(W - 5) / 1000:.3f} BY 7.560 ;"))
    misses = tc.check(TEMPLATE, CELL, lef=bad)
    assert misses and any("SIZE" in m and "site" in m for m in misses), misses


# ---- garbled inputs: a failure naming what, never a pass ----------------------------------

def test_missing_files_fail(tmp_path):
    """A GDS, LEF, datasheet or template that is not there, a GDS that is no GDS, no GDS and
    no LEF: each an InputError naming the file; the CLI exits 1 with FAIL."""
    gone = tmp_path / "gone"
    for kw, what in ((dict(gds=gone.with_suffix(".gds")), "GDS"), (dict(lef=gone.with_suffix(".lef")), "LEF"),
                     (dict(gds=gds(), datasheet=gone.with_suffix(".md")), "datasheet")):
        with pytest.raises(tc.InputError, match=f"{what} {re.escape(str(gone))}"):
            tc.check(TEMPLATE, CELL, **kw)
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS file at all\n" * 10)
    with pytest.raises(tc.InputError, match=re.escape(str(junk))):
        tc.check(TEMPLATE, CELL, gds=junk)
    with pytest.raises(tc.InputError, match=f"template {re.escape(str(gone))}: cannot read"):
        tc.check(gone, CELL, gds=gds())
    with pytest.raises(tc.InputError, match="GDS or a LEF"):
        tc.check(TEMPLATE, CELL)
    for args in (["--gds", str(gone)], []):
        r = subprocess.run([sys.executable, "-m", "flow.template_check", "--cell", CELL, *args],
                           capture_output=True, text=True, cwd=REPO, timeout=60)
        assert r.returncode == 1 and f"template_check {CELL}: FAIL" in r.stdout, r.stdout + r.stderr


def test_gds_without_the_cell_fails(tmp_path):
    """A GDS whose cell is renamed: InputError naming the file and the cell."""
    def rename(ly, top):
        top.name = "other_cell"
    g = edited(tmp_path, "renamed", rename)
    with pytest.raises(tc.InputError, match=rf"{re.escape(str(g))}: no cell {CELL}"):
        tc.check(TEMPLATE, CELL, gds=g)


@pytest.mark.parametrize("key", sorted(tc.USED))
def test_template_key_missing_fails(key, tmp_path):
    """Each key the check reads, removed: InputError naming the template and the key."""
    tmpl, _ = template_with(tmp_path, key, None)
    with pytest.raises(tc.InputError, match=rf"{re.escape(str(tmpl))}: missing key '{key}'"):
        tc.check(tmpl, CELL, gds=gds())


GARBLED = {   # name: (key whose line is replaced, the new line)
    "length_with_unit": ("vddh_width_um", "vddh_width_um 0.38um"),
    "length_word": ("rail_width_um", "rail_width_um wide"),
    "length_off_nm_grid": ("vddh_track_y_um", "vddh_track_y_um 3.7805"),
    "two_values": ("vddh_width_um", "vddh_width_um 0.38 0.40"),
    "no_value": ("nwell_gap_um", "nwell_gap_um"),
    "unknown_key": ("signal_track_pitch_um", "nwell_spare_um 1.0"),
    "unknown_layer": ("rail_layer", "rail_layer Metal9"),
    "unknown_tap": ("taps", "taps ntap1 ptap2"),
    "rows_word": ("rows", "rows two"),
    "zero_pitch": ("pin_track_pitch_um", "pin_track_pitch_um 0"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_template_line_that_does_not_read_fails(name, tmp_path):
    """A template line not of its key's form: InputError naming file, line and key; the CLI
    prints it and exits 1."""
    key, new = GARBLED[name]
    tmpl, no = template_with(tmp_path, key, new)
    want = f"{tmpl}:{no}: key '{new.split()[0]}'"
    with pytest.raises(tc.InputError, match=re.escape(want)):
        tc.check(tmpl, CELL, gds=gds())
    if name == "length_with_unit":
        r = subprocess.run([sys.executable, "-m", "flow.template_check", "--cell", CELL, "--gds", str(gds()),
                            "--template", str(tmpl)], capture_output=True, text=True, cwd=REPO, timeout=60)
        assert r.returncode == 1 and want in r.stderr and "FAIL" in r.stdout, r.stdout + r.stderr


# ---- datasheet twins ------------------------------------------------------------------------

DOC_TWINS = {   # name: (row edit: old -> new, None removes the row; substrings of the miss)
    "vddh_0p300": (("0.380 um wide", "0.300 um wide"), ["(VDDH)", "width 0.300 um", "vddh_width_um 0.38"]),
    "vddh_removed": (None, ["no row 'VDDH'"]),
    "width_other": (("22 sites of 0.480 um = 10.560 um", "21 sites of 0.480 um = 10.080 um"),
                    ["(width)", "10.080 um", "want 10.560 um"]),
    "no_hv_well_form": (("1.800 um between the 1.2 V and the 3.3 V NWell (NW.b1); the 3.3 V NWell runs to the "
                         "right edge and merges with the mirrored neighbour's (both VDDH)",
                         "no 3.3 V NWell (no PMOS body is VDDH); the 1.2 V NWell ends at least 1.800 um from "
                         "the right edge, 1.800 um (NW.b1) from a mirrored neighbour's 3.3 V NWell"),
                        ["(NWell gap)", "no 3.3 V NWell, the GDS has one"]),
}


@pytest.mark.parametrize("name", sorted(DOC_TWINS))
def test_datasheet_twin_fails(name, tmp_path):
    """ls_up_x1's datasheet with one Template row edited or removed fails naming the row;
    the unchanged copy passes."""
    edit, says = DOC_TWINS[name]
    lines = doc().read_text().splitlines()
    row = "| VDDH |" if edit is None else next(l for l in lines if edit[0] in l)
    k = next(i for i, l in enumerate(lines) if l.startswith(row))
    same, bad = tmp_path / "same.md", tmp_path / "bad.md"
    same.write_text("\n".join(lines) + "\n")
    if edit is None:
        del lines[k]
    else:
        lines[k] = lines[k].replace(*edit)
    bad.write_text("\n".join(lines) + "\n")
    assert tc.check(TEMPLATE, CELL, gds=gds(), datasheet=same) == []
    misses = tc.check(TEMPLATE, CELL, gds=gds(), datasheet=bad)
    assert len(misses) == 1 and all(s in misses[0] for s in says), misses
