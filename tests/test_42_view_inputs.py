"""bslice's view inputs: the .char files (with the spec's supply ranges and limits) and the
independent bench's summaries. Each broken input gets its numbered message and leaves the
views already written untouched; a good bench summary is restated in the datasheet.

Runs bslice on a solved placement (build/lib/place, from `make views`) with build/char's
files, so no solve and no simulation: a few seconds.
"""
import os
import re
import subprocess

import pytest

from flow import cells
from flow.kit import REPO, fresh_run_dir, kit_env, kit_root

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
