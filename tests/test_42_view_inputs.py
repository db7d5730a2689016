"""bslice's view inputs: the .char files (with the spec's supply ranges and limits) and the
independent bench's summaries. Each broken input gets its numbered message and leaves the
views already written untouched; a good bench summary is restated in the datasheet. A
garbled .char line (a value not all a number, a line with too few or too many values, a
key or item twice, an unknown key) is refused naming file, line and key, never read as 0 or
as a numeric prefix; the shared case c-char-garbled runs as its command gives it.

Runs bslice on a solved placement (build/lib/place, from `make views`) with build/char's
files, so no solve and no simulation: a few seconds.
"""
import os
import re
import subprocess

import pytest

from flow import cells
from flow.kit import REPO, SHARED, fresh_run_dir, kit_env, kit_root

CELL = "ls_up_x1"
LATCH = "ls_dlat_x1"
CASES = REPO / "tests" / "cases"
CHAR = REPO / "build" / "char"


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` first")
    return path


def snapshot(folder):
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*"))
            if p.is_file()}


@pytest.fixture(scope="module")
def good():
    """A full set of views of CELL in a fresh folder; (folder, chars, run)."""
    return views_of(CELL)


@pytest.fixture(scope="module")
def good_latch():
    """The same for the latch, whose .char adds its checks, edge arc and held states."""
    return views_of(LATCH)


def views_of(CELL):
    kit_root()
    recipe, cdl = cells.files(CELL)
    chars = [need(CHAR / f"{CELL}_{c}.char") for c in ("typ", "slow", "fast")]
    place = need(REPO / "build/lib/place" / f"{CELL}.place")
    out = fresh_run_dir(f"test42_views_{os.getpid()}")

    def run(chars=chars, benches=()):
        cmd = cells.command(recipe, cdl, CELL, "--out", out, "--placement", place)
        for c in chars:
            cmd += ["--char", str(c)]
        for b in benches:
            cmd += ["--bench", str(b)]
        return subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=120)

    r = run()
    assert r.returncode == 0, r.stderr
    return out, chars, run


def damaged_char(src, dest, drop=None, replace=None):
    lines = src.read_text().splitlines()
    if drop:
        assert any(l.startswith(drop) for l in lines), drop
        lines = [l for l in lines if not l.startswith(drop)]
    if replace:
        old, new = replace
        assert any(l.startswith(old) for l in lines), old
        lines = [new if l.startswith(old) else l for l in lines]
    dest.write_text("\n".join(lines) + "\n")
    return dest


CHAR_CASES = {
    "no_range_vddh": (dict(drop="range VDDH"), "BS-527"),
    "range_reversed": (dict(replace=("range VDD ", "range VDD 1.32 1.08")), "BS-526"),
    "no_limit_max_capacitance": (dict(drop="limit max_capacitance"), "BS-528"),
    # a limit no load of the table meets: the first load's transition is over it
    "max_transition_below_table": (dict(replace=("limit max_transition", "limit max_transition 0.01")),
                                   "BS-529"),
}


def refused_views_kept(views, which: int, kw: dict, code: str, tmp_path):
    """bslice with the corner `which` of the views' .char files damaged (damaged_char(**kw))
    stops with message `code` naming that file and leaves the views as they were."""
    out, chars, run = views
    before = snapshot(out)
    bad = damaged_char(chars[which], tmp_path / chars[which].name, **kw)
    r = run(chars=[bad if k == which else c for k, c in enumerate(chars)])
    assert r.returncode != 0 and r.stderr.startswith(code + ":"), r.stderr
    assert str(bad) in r.stderr, "the message does not name the file"
    assert snapshot(out) == before


@pytest.mark.parametrize("case", sorted(CHAR_CASES))
def test_bad_char_refused_views_kept(good, case, tmp_path):
    refused_views_kept(good, 1, *CHAR_CASES[case], tmp_path)


# A latch's .char: its checks over index_c, its enable arc's type, its held states.
LATCH_CHAR_CASES = {
    "no_hold_check": (dict(drop="check hold_falling"), "BS-554"),
    "no_setup_fall": (dict(drop="check setup_falling D CLK fall_constraint"), "BS-554"),
    "setup_row_short": (dict(replace=("check setup_falling D CLK rise_constraint",
                                      "check setup_falling D CLK rise_constraint 0.1 0.2")), "BS-552"),
    "check_of_no_kind": (dict(replace=("check min_pulse_width", "check min_period CLK CLK rise_constraint 1 1 1")),
                         "BS-551"),
    "index_c_other_slews": (dict(replace=("index_c", "index_c 0.02 0.3 1")), "BS-555"),
    "edge_arc_as_combinational": (dict(replace=("arc CLK Q", "arc CLK Q non_unate")), "BS-553"),
    "arc_word_unknown": (dict(replace=("arc CLK Q", "arc CLK Q non_unate falling_edge")), "BS-550"),
    "held_state_missing": (dict(drop="leakage D=0,CLK=0,Q=1"), "BS-525"),
    "held_state_extra": (dict(replace=("leakage D=1,CLK=1,Q=1",
                                       "leakage D=1,CLK=1,Q=1 1\nleakage D=1,CLK=1,Q=0 1")), "BS-556"),
    # a hold so negative that D would reach the model's latch only after its D -> Q delay:
    # the Verilog model cannot follow its checks
    "hold_past_the_data_delay": (dict(replace=("check hold_falling D CLK rise_constraint",
                                               "check hold_falling D CLK rise_constraint" + " -5" * 9)),
                                 "BS-560"),
}


@pytest.mark.parametrize("case", sorted(LATCH_CHAR_CASES))
def test_bad_latch_char_refused_views_kept(good_latch, case, tmp_path):
    refused_views_kept(good_latch, 0, *LATCH_CHAR_CASES[case], tmp_path)


# Garbled lines: each value read whole, each line of its key's form, nothing given twice, no
# unknown key. (line prefix, its replacement, message, key the message names); the message
# names the file, the line and the key, and the views stay as they were.
GARBLED = {
    "pin_cap word": ("pin_cap A ", "pin_cap A abc", "BS-511", "pin_cap"),
    "pin_cap no value": ("pin_cap A ", "pin_cap A", "BS-557", "pin_cap"),
    "pin_cap two values": ("pin_cap A ", "pin_cap A 0.012 0.013", "BS-557", "pin_cap"),
    "table value suffix": ("table cell_rise ", "table cell_rise 0.4486x3" + " 0.5" * 24, "BS-511", "table"),
    "table value comma": ("table fall_power ", "table fall_power 0.47," + " 0.5" * 24, "BS-511", "table"),
    "table value nan": ("table rise_transition ", "table rise_transition nan" + " 0.5" * 24, "BS-511", "table"),
    "table no values": ("table cell_fall ", "table cell_fall", "BS-557", "table"),
    "table twice": ("table fall_transition ", None, "BS-559", "table"),
    "leakage no value": ("leakage A=1 ", "leakage A=1", "BS-557", "leakage"),
    "leakage hex": ("leakage A=1 ", "leakage A=1 0x1p-5", "BS-511", "leakage"),
    "leakage twice": ("leakage A=0 ", None, "BS-559", "leakage"),
    "vdd trailing word": ("vdd ", "vdd 1.08 V", "BS-557", "vdd"),
    "vdd twice": ("vdd ", None, "BS-559", "vdd"),
    "temp garbled": ("temp ", "temp 125C", "BS-511", "temp"),
    "index_1 garbled": ("index_1 ", "index_1 0.02 0.05 0.1 0.3 1.0.0", "BS-511", "index_1"),
    "range garbled": ("range VDDH ", "range VDDH 3 3.6V", "BS-511", "range"),
    "limit garbled": ("limit max_capacitance ", "limit max_capacitance 0.3pf", "BS-511", "limit"),
    "limit no value": ("limit max_transition ", "limit max_transition", "BS-557", "limit"),
    "unknown key": ("limit max_transition ", "max_fanout 8", "BS-558", "max_fanout"),
    "cell two names": ("cell ", "cell ls_up_x1 ls_up_x4", "BS-557", "cell"),
}


def garbled_char(src, dest, prefix, new):
    """`src` with the first line starting with `prefix` replaced by `new` (None: that line
    given twice); returns (dest, the line's number)."""
    lines = src.read_text().splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    if new is None:
        lines.insert(k + 1, lines[k])
        k += 1
    else:
        lines[k] = new
    dest.write_text("\n".join(lines) + "\n")
    return dest, k + 1


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_char_refused_naming_line_and_key(good, case, tmp_path):
    """A garbled line in the slow .char of ls_up_x1, the typ and fast files good: refused with
    its number, naming file, line and key; the views kept (none of the three read as 0)."""
    out, chars, run = good
    prefix, new, code, key = GARBLED[case]
    before = snapshot(out)
    bad, no = garbled_char(chars[1], tmp_path / chars[1].name, prefix, new)
    r = run(chars=[chars[0], bad, chars[2]])
    assert r.returncode == 2 and r.stderr.startswith(code + ":"), r.stderr
    assert f"{bad}:{no}: key '{key}'" in r.stderr, r.stderr
    assert snapshot(out) == before


LATCH_GARBLED = {
    "check value garbled": ("check setup_falling D CLK rise_constraint ",
                            "check setup_falling D CLK rise_constraint 0.4x" + " 0.5" * 8, "BS-511", "check"),
    "check twice": ("check hold_falling D CLK fall_constraint ", None, "BS-559", "check"),
    "index_c garbled": ("index_c ", "index_c 0.05 0.3 one", "BS-511", "index_c"),
    "held state no value": ("leakage D=0,CLK=0,Q=1 ", "leakage D=0,CLK=0,Q=1", "BS-557", "leakage"),
    "arc twice": ("arc CLK Q ", None, "BS-559", "arc"),
}


@pytest.mark.parametrize("case", sorted(LATCH_GARBLED))
def test_garbled_latch_char_refused_naming_line_and_key(good_latch, case, tmp_path):
    out, chars, run = good_latch
    prefix, new, code, key = LATCH_GARBLED[case]
    before = snapshot(out)
    bad, no = garbled_char(chars[0], tmp_path / chars[0].name, prefix, new)
    r = run(chars=[bad, chars[1], chars[2]])
    assert r.returncode == 2 and r.stderr.startswith(code + ":"), r.stderr
    assert f"{bad}:{no}: key '{key}'" in r.stderr, r.stderr
    assert snapshot(out) == before


SHARED_CHAR = SHARED / "cases/c-char-garbled"
SHARED_GARBLED = {"ls_up_x1_typ_pin_cap_word.char": ("BS-511", 16, "pin_cap", "'abc'"),
                  "ls_up_x1_typ_number_suffix.char": ("BS-511", 10, "table", "'0.4486x3'"),
                  "ls_up_x1_typ_value_missing.char": ("BS-557", 18, "leakage", "1 values")}


@pytest.mark.parametrize("name", sorted(SHARED_GARBLED))
def test_shared_case_char_garbled(name, tmp_path):
    """The shared case c-char-garbled, as its command runs it (bslice solves the cell and
    writes into a new OUT): each garbled file exits non-zero with its message naming file,
    line and key, and OUT is not made; the reference file beside them writes the views."""
    recipe, cdl = cells.files(CELL)
    def run(char, out):
        return subprocess.run(cells.command(recipe, cdl, CELL, "--out", out, "--char", char),
                              capture_output=True, text=True, env=kit_env(), timeout=300)
    ref = SHARED_CHAR / "ls_up_x1_typ_reference.char"
    assert ref.is_file(), f"{ref} missing"
    r = run(ref, tmp_path / "ref")
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "ref/lib/ls_up_x1_typ.lib").is_file()
    code, no, key, what = SHARED_GARBLED[name]
    bad = SHARED_CHAR / name
    r = run(bad, tmp_path / "out")
    assert r.returncode == 2 and r.stderr.startswith(f"{code}: {bad}:{no}: key '{key}'"), r.stderr
    assert what in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()


BENCH_CASES = {
    "bad_bench_unknown_entry": "BS-536",
    "bad_bench_out_of_order": "BS-532",
    "bad_bench_ratio_zero": "BS-535",
    "bad_bench_no_corner": "BS-538",
    "bad_bench_unknown_line": "BS-537",
    "bad_bench_cell_two_names": "BS-531",
    "bad_bench_other_cell": "BS-533",
    "bad_bench_corner_not_charred": "BS-534",
    "missing": "BS-530",
}


@pytest.mark.parametrize("case", sorted(BENCH_CASES))
def test_bad_bench_refused_views_kept(good, case):
    out, chars, run = good
    before = snapshot(out)
    path = CASES / f"{case}.bench"
    assert path.is_file() == (case != "missing"), path
    r = run(benches=[path])
    assert r.returncode != 0 and r.stderr.startswith(BENCH_CASES[case] + ":"), r.stderr
    assert snapshot(out) == before


def test_bench_summary_restated_in_datasheet(good):
    out, chars, run = good
    r = run(benches=[CASES / "ok_bench_typ.bench"])
    assert r.returncode == 0, r.stderr
    doc = (out / "doc" / f"{CELL}.md").read_text()
    assert "| entry | typ |" in doc
    rows = dict(re.findall(r"^\| (\w+) \| ([-0-9.]+) \|$", doc, re.M))
    assert rows == {"cell_rise": "1.0123", "fall_power": "0.9871",
                    "cell_leakage_power": "1.0004"}, rows


# ---------------------------------------------------------------- the safe-operating summary

OK_SOA = CASES / "ok_soa_ls_up_x1.soa"


def damaged_soa(dest, edit):
    text = OK_SOA.read_text()
    new = edit(text)
    assert new != text, "the damage changed nothing"
    dest.write_text(new)
    return dest


def _sub(old, new):
    return lambda t: t.replace(old, new)


SOA_CASES = {
    "supply one value": (_sub("supply 1.32 3.6", "supply 1.32"), "BS-541"),
    "temperature not a number": (_sub("temperatures -40 125", "temperatures -40 hot"), "BS-541"),
    "worst line short": (_sub("worst hv MP2 gs 3.8734 125 0", "worst hv MP2 gs 3.8734 125"), "BS-541"),
    "peak not a number": (_sub("worst lv MI1N ds 1.4662", "worst lv MI1N ds 1.4x62"), "BS-541"),
    "unknown line": (lambda t: t + "margin lv 0.18\n", "BS-542"),
    "limit twice": (lambda t: t + "limit lv 1.70\n", "BS-543"),
    "worst class twice": (lambda t: t + "worst hv MP1 gd 3.80 -40 0.1\n", "BS-543"),
    "cell twice": (lambda t: t + "cell ls_up_x1\n", "BS-543"),
    "unknown class": (_sub("worst lv MI1N", "worst mv MI1N"), "BS-544"),
    "unknown pair": (_sub("MI1N ds", "MI1N db"), "BS-548"),
    "no limit hv": (_sub("limit hv 3.96\n", ""), "BS-545"),
    "no worst line": (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("worst")) + "\n",
                      "BS-549"),
    "another cell": (_sub("cell ls_up_x1", "cell ls_up_x4"), "BS-546"),
}


def run_soa_input(good, path, chars=True):
    out, all_chars, run = good
    recipe, cdl = cells.files(CELL)
    cmd = cells.command(recipe, cdl, CELL, "--out", out, "--placement",
                        REPO / "build/lib/place" / f"{CELL}.place", "--soa", path)
    for c in (all_chars if chars else []):
        cmd += ["--char", str(c)]
    return subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=120)


@pytest.mark.parametrize("case", sorted(SOA_CASES))
def test_bad_soa_summary_refused_views_kept(good, case, tmp_path):
    out = good[0]
    edit, code = SOA_CASES[case]
    before = snapshot(out)
    bad = damaged_soa(tmp_path / OK_SOA.name, edit)
    r = run_soa_input(good, bad)
    assert r.returncode != 0 and r.stderr.startswith(code + ":"), r.stderr
    assert str(bad) in r.stderr, "the message does not name the file"
    assert snapshot(out) == before


def test_missing_soa_summary_refused(good, tmp_path):
    before = snapshot(good[0])
    r = run_soa_input(good, tmp_path / "none.soa")
    assert r.returncode != 0 and r.stderr.startswith("BS-540:"), r.stderr
    assert snapshot(good[0]) == before


def test_soa_summary_needs_the_liberty_run(good):
    before = snapshot(good[0])
    r = run_soa_input(good, OK_SOA, chars=False)
    assert r.returncode != 0 and r.stderr.startswith("BS-547:"), r.stderr
    assert snapshot(good[0]) == before


def test_soa_summary_restated_in_datasheet(good):
    r = run_soa_input(good, OK_SOA)
    assert r.returncode == 0, r.stderr
    doc = (good[0] / "doc" / f"{CELL}.md").read_text()
    rows = re.findall(r"^\| (thin|thick) oxide \(sg13_(lv|hv)\) \| ([0-9.]+) V \| (\S+) \| (V\w\w) \| "
                      r"([0-9.]+) V \| ([-+0-9.]+) V \| (.*) \|$", doc, re.M)
    assert rows == [("thin", "lv", "1.65", "MI1N", "Vds", "1.466", "+0.184", "-40 C, load 0.1 pF"),
                    ("thick", "hv", "3.96", "MP2", "Vgs", "3.873", "+0.087", "125 C, load 0 pF")], rows
    assert "mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C and 125 C" in doc
