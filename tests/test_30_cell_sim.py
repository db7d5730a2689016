"""Post-extraction simulation of every registry cell (build/ext/<cell>.spice, from `make views`).

- Function: ngspice (flow.func_check.run_pattern, func_check's input pattern for the recipe)
  on the extracted netlist at mos_tt and mos_ss, 1.2 / 3.3 V; each sample of each output is
  read as 1 at >= 95 % of its domain's voltage, 0 at <= 5 %, else None (not full swing). The
  sequences must equal the Verilog model's (build/lib/verilog/<cell>.v under Icarus,
  flow.verilog_model, same pattern and instants), and the model's must be the recipe's function.
- A latch (recipe kind "latch"): the same comparison on flow.func_check.latch_sequence, a
  fixed-seed random sequence of data and enable events that keeps every data edge outside
  the typ setup/hold windows (build/char/<cell>_typ.char) by the module's stated margins, the
  output sampled at the end of each slot in ngspice (mos_tt, mos_ss) and in the model, both
  equal to flow.func_check.latch_expected. Twins: the sequence with one data edge inside a
  hold window, which the model must flag (x) and the comparison then fails; and a copy of
  the extracted netlist with D and CLK swapped in its subckt port order, instantiated in the
  recipe's port order, which must fail the comparison. At the spec's slow corner (1.08 /
  3.0 V, 125 C) the same on a sequence drawn from the slow .char's windows, against the
  model annotated with them (func_check.ANNOTATED); its twin puts one data edge inside the
  slow hold window and must fail.
- Static current (flow.static_current): per input state of the recipe (a latch: per held
  state, set by a sequence), reached by real edges of every input and held 20 us, static = sum of |I| of the supplies at the end of the hold;
  the off-device leakage is the sum of |Id| (0 V ammeters on both channel ends; the drain is
  the higher end of an nmos, the lower of a pmos) over the transistors whose gate-source
  voltage (source = the other end) is below 0.3 V, from the same transient. Check: static
  <= 10 x that sum, and every output at the state's rail.
- Static-current twins: the extracted netlist with a resistor from its output's supply to
  VSS that puts the tightest state at 10.5x / 9.5x the off-device leakage measured without
  it (tests/damage/net_supply_shunt.py, on a copy): 10.5x must fail, 9.5x pass.
- Damaged (every KSF cell, ls_up_x1 and ls_up_x4): the generator built with
  tests/damage/src_mn3_drain_open.diff (MN3's drain n4 left open) draws the cell into a run
  folder, Magic-extracted (flow.extract): X cannot fall after A falls, so the same comparison
  (and the static check at A=0) fails.
- Damaged (every registry cell): the only contact of a node removed from the cell's GDS
  (tests/damage/gds_only_contact_removed.py: the one Cont of a poly strap or diffusion that alone
  carries a transistor's terminal), Magic-extracted: the same comparison fails, or, for a
  floating gate whose stage still switches, the static-current check (test_20 has its kit
  LVS).
- Paper reports (reports/<cell>_paper.md; every LH and HL registry cell has one): the LEF
  SIZE row of the extracted section is the committed LEF's. Every figure of those sections
  is re-simulated by an independent bench in tests/test_31_paper_recheck.py (this module
  no longer re-runs flow.paper_bench for the two figures it held to 1 %).
Missing build files or kit: the test fails with a message (never skips).
"""
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import planted
from flow import cells, paper_bench, static_current, verilog_model
from flow.extract import extract
from flow import func_check
from flow.func_check import FUNC_CORNERS, pattern, run_pattern, sequences
from flow.kit import REPO, SHARED, NoKit, fresh_run_dir, kit_root
from flow.spice.netlist import prepare_netlist

# Cells with a paper-bench report (python -m flow.paper_bench --report --cell CELL).
PAPER = sorted(p.name[: -len("_paper.md")] for p in (REPO / "reports").glob("*_paper.md"))
CORNERS = {"mos_tt": "typ", "mos_ss": "ss_nom"}     # func_check corners at 1.2 / 3.3 V
SHUNT = planted.script("net_supply_shunt")
ONLY_CONTACT = planted.script("gds_only_contact_removed")


def need_kit():
    try:
        return kit_root()
    except NoKit as err:
        pytest.fail(f"nokit: {err}")


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` before the tests")
    return path


def ext(cell):
    return need(REPO / f"build/ext/{cell}.spice")


def verilog(cell):
    return need(REPO / f"build/lib/verilog/{cell}.v")


def typ_char(cell):
    return need(REPO / f"build/char/{cell}_typ.char")


# A damaged latch copy must fail on the sequence's first DAMAGE_SLOTS slots, which hold every
# event kind at least twice (test_latch_sequence_covers_every_kind): the model's and the
# expected samples there are the full sequence's first ones (the same draws, and neither
# looks ahead), and a quarter of the slots cost the twin a quarter of the transient.
DAMAGE_SLOTS = 24


def latch_seq(recipe, inside=None, n_slots=func_check.LATCH_SLOTS):
    """The latch's sequence, its windows from the typ .char (flow.func_check module doc)."""
    checks = func_check.char_checks(typ_char(recipe.cell), recipe)
    return func_check.latch_sequence(recipe, checks, inside=inside, n_slots=n_slots)


def first(samples: dict, n: int) -> dict:
    """{output: the first n samples}."""
    return {o: v[:n] for o, v in samples.items()}


def spice_samples(netlist, recipe, tag: str, roles=(), n_slots=func_check.LATCH_SLOTS) -> dict:
    """{process: {output: sampled logic sequence}} at mos_tt and mos_ss, two ngspice at a time
    (a latch: on latch_seq, its first n_slots slots; roles: the pin of each subckt port,
    empty: by name)."""
    run_dir = fresh_run_dir(tag)
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        if recipe.kind == "latch":
            seq = latch_seq(recipe, n_slots=n_slots)
            futs = {p: pool.submit(func_check.run_latch, dut, recipe, FUNC_CORNERS[c],
                                   run_dir / c, seq, roles) for p, c in CORNERS.items()}
            return {p: func_check.latch_sequences(f.result()) for p, f in futs.items()}
        futs = {p: pool.submit(run_pattern, dut, recipe, FUNC_CORNERS[c], run_dir / c, None,
                               func_check.BIT_NS, roles)
                for p, c in CORNERS.items()}
        return {p: sequences(f.result()) for p, f in futs.items()}


def simulate_model(path, recipe, run_name: str) -> dict:
    """The model's samples on the pattern the spice runs see (a latch: latch_seq)."""
    if recipe.kind == "latch":
        seq = latch_seq(recipe)
        return verilog_model.simulate_events(path, recipe, seq.start, seq.events, seq.samples,
                                             run_name=run_name)
    return verilog_model.simulate(path, recipe, run_name=run_name)


def expected(recipe) -> dict:
    if recipe.kind == "latch":
        return func_check.latch_expected(recipe, latch_seq(recipe))
    return verilog_model.expected(recipe)


@pytest.fixture(scope="module")
def cell(recipe):
    return recipe


@pytest.fixture(scope="module")
def model_samples(cell):
    samples = simulate_model(verilog(cell.cell), cell, f"test30_vmodel_{cell.cell}")
    # the model itself must follow the recipe, or the comparison below would prove nothing
    assert samples == expected(cell), samples
    return samples


def specify_path(arc) -> str:
    """The regex of an arc's specify path statement as bslice writes it, up to its delays."""
    if arc.type == "rising_edge":
        return rf"(\(posedge {arc.related} => \({arc.pin} [-+]: \w+\)\) = )\([^)]*\);"
    return rf"(\({arc.related} [-+]?=> {arc.pin}\) = )\([^)]*\);"


def test_verilog_model_delay_is_honoured(cell, tmp_path):
    """The Icarus run sees the model's specify delays: a copy whose every arc's delay
    exceeds a bit period (a latch: twice a slot) gives wrong samples."""
    slow = tmp_path / f"{cell.cell}.v"
    text = verilog(cell.cell).read_text()
    late = 2 * func_check.SLOT_NS if cell.kind == "latch" else 5.0
    for arc in cell.arcs:
        text, n = re.subn(specify_path(arc), rf"\g<1>({late}, {late});", text)
        same = sum((a.related, a.pin) == (arc.related, arc.pin) for a in cell.arcs)
        assert n == same, f"specify path ({arc.related} => {arc.pin}) found {n} times"
    slow.write_text(text)
    got = simulate_model(slow, cell, f"test30_vmodel_slow_{cell.cell}")
    assert got != expected(cell), got


def test_extracted_matches_verilog_model(cell, model_samples):
    need_kit()
    got = spice_samples(ext(cell.cell), cell, f"test30_func_ext_{cell.cell}")
    for process, samples in got.items():
        assert samples == model_samples, (process, samples, model_samples)


@pytest.fixture(scope="module")
def extracted_static():
    """get(recipe, corner): run_static of the cell's extracted netlist, each (cell, corner)
    run once, so the ratio twins add their resistor to the figures checked below."""
    runs = {}

    def get(recipe, corner):
        key = (recipe.cell, corner)
        if key not in runs:
            need_kit()
            runs[key] = static_current.run_static(ext(recipe.cell), recipe, [], corner,
                                                  tag=f"test30_static_{recipe.cell}_{corner}")
        return runs[key]
    return get


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss"])
def test_extracted_static_current(cell, corner, extracted_static):
    res = extracted_static(cell, corner)
    assert [s["state"] for s in res["states"]] == static_current.held_states(cell)
    for s in res["states"]:
        assert s["at_rail"], (s["state"], s["outputs_v"])
        assert s["off_leakage_sum_a"] > 0 and any(d["off"] for d in s["devices"])
        assert s["static_a"] <= static_current.RATIO_LIMIT * s["off_leakage_sum_a"], \
            (s["state"], s["static_a"], s["off_leakage_sum_a"])
    assert res["pass"]


@pytest.mark.parametrize("ratio", SHUNT.TWIN_RATIOS)
def test_extracted_static_current_ratio_twin(cell, ratio, extracted_static, check_ratio_twin):
    """build/ext/<cell>.spice with a resistor drawing the output supply's current up to
    `ratio` x the off-device leakage in the tightest state: 10.5x must fail, 9.5x pass."""
    measured = extracted_static(cell, "mos_tt")
    assert measured["pass"], static_current.summary(measured)
    _, twin = SHUNT.apply(ext(cell.cell), cell, measured, ratio,
                                            f"test30_static_twin_{cell.cell}_{ratio:g}x")
    check_ratio_twin(measured, twin, ratio)


# ------------------------------------------------------- the only contact of a node removed

@pytest.fixture(scope="module")
def only_contact_netlist(cell):
    """(what was removed, Magic extraction of the cell's GDS without it)."""
    need_kit()
    c = cell.cell
    run_dir = fresh_run_dir(f"test30_only_contact_{c}")
    gds = run_dir / f"{c}.gds"
    choice = ONLY_CONTACT.apply(need(REPO / f"build/lib/gds/{c}.gds"), c, gds)
    ex = extract(gds, c, list(cell.ports), run_name=f"test30_only_contact_extract_{c}")
    return choice, ex.spice


def test_only_contact_removed_fails_the_comparison(cell, model_samples, only_contact_netlist):
    """The comparison of test_extracted_matches_verilog_model fails on the cell without the
    only contact of a node (a transistor's whole gate or diffusion cut off its net). A gate
    cut off its net floats, and ngspice holds it near 0 V (gmin): a PMOS so cut stays on, and
    where an NMOS wins against it (ls_dn_x1's MI1P against MI1N, gate A at 3.3 V) the outputs
    still follow the inputs; the static-current check must then fail (the two fight in the
    state where the NMOS is on)."""
    choice, netlist = only_contact_netlist
    assert choice.lost, choice
    n = DAMAGE_SLOTS if cell.kind == "latch" else len(pattern(cell))
    got = spice_samples(netlist, cell, f"test30_func_only_contact_{cell.cell}", n_slots=n)
    if all(samples != first(model_samples, n) for samples in got.values()):
        return
    assert choice.piece == "gate", (choice, got)
    res = static_current.run_static(netlist, cell, [], "mos_tt",
                                    tag=f"test30_static_only_contact_{cell.cell}")
    assert not res["pass"], static_current.summary(res)


# ------------------------------------------------------- the KSF circuit (ls_up_x1, ls_up_x4)
# Registry cells drawn from the KSF circuit (they have its MN3, the n4 pull-down).
# (a latch drawn from it, ls_dlat_x1, has its own damaged copies below: the open-n4 checks
# read a combinational function)
KSF = [c for c in cells.names() if re.search(r"^MN3 ", cells.files(c)[1].read_text(), re.M)
       and cells.recipe(c).kind == "combinational"]


@pytest.fixture(scope="module", params=KSF)
def ksf(request):
    return cells.recipe(request.param)


def open_n4_extraction(recipe, tag: str):
    """The cell drawn by the generator built with src_mn3_drain_open.diff (MN3's drain, n4,
    open), extracted by Magic; the netlist's path."""
    need_kit()
    c = recipe.cell
    run_dir = fresh_run_dir(f"{tag}_{c}")
    r = planted.run_generator("src_mn3_drain_open.diff", c, run_dir / "views")
    assert r.returncode == 0, f"the generator with src_mn3_drain_open.diff refused {c}: {r.stderr}"
    ex = extract(run_dir / "views/gds" / f"{c}.gds", c, list(recipe.ports),
                 run_name=f"{tag}_extract_{c}")
    return ex.spice


@pytest.fixture(scope="module")
def open_n4_netlist(ksf):
    return open_n4_extraction(ksf, "test30_open_n4")


def test_ksf_cells_found():
    assert {"ls_up_x1", "ls_up_x4"} <= set(KSF), KSF


def test_open_n4_fails_the_comparison(ksf, open_n4_netlist):
    """The comparison of test_extracted_matches_verilog_model (whose model samples equal
    verilog_model.expected) fails on the damaged cell."""
    got = spice_samples(open_n4_netlist, ksf, f"test30_func_open_n4_{ksf.cell}")
    a = [st["A"] for st in pattern(ksf)]
    falls = [k for k in range(1, len(a)) if a[k - 1] == 1 and a[k] == 0]
    for process, samples in got.items():
        assert samples != verilog_model.expected(ksf), process
        # X cannot fall: wherever the model has X low after a falling A, X stays high
        assert falls and all(samples["X"][k] == 1 for k in falls), (process, samples)


def test_open_n4_fails_the_static_check(ksf, open_n4_netlist):
    res = static_current.run_static(open_n4_netlist, ksf, [], "mos_tt",
                                    tag=f"test30_static_open_n4_{ksf.cell}")
    a0 = res["states"][0]
    assert a0["state"] == {"A": 0} and not a0["at_rail"], a0["outputs_v"]
    assert not res["pass"]


def test_every_level_shifter_has_a_paper_report():
    shifters = [c for c in cells.names() if cells.recipe(c).level_shifter in ("LH", "HL")]
    assert shifters and set(shifters) <= set(PAPER), (shifters, PAPER)


@pytest.mark.parametrize("cell", PAPER)
def test_report_area_is_the_lef_size(cell):
    """The report's area is the committed LEF's SIZE (regenerate after a change)."""
    report = need(paper_bench.report_path(cell))
    w, h = paper_bench.lef_size_um(need(REPO / f"lib/lef/{cell}.lef"), cell)
    text = report.read_text().split(paper_bench.SECTION_BEGIN, 1)[-1]
    m = re.search(rf"^\| {cell} \| LEF SIZE[^|]*\| ([0-9.]+) x ([0-9.]+) \| ([0-9.]+) \|",
                  text, re.M)
    assert m, f"{report}: no LEF SIZE row in the extracted section"
    assert (float(m.group(1)), float(m.group(2))) == (w, h)
    assert abs(float(m.group(3)) - w * h) <= 0.01


# ------------------------------------------------------- latches (recipe kind "latch")
LATCHES = [c for c in cells.names() if cells.recipe(c).kind == "latch"]


@pytest.fixture(scope="module", params=LATCHES)
def latch(request):
    return cells.recipe(request.param)


def test_latches_found():
    assert "ls_dlat_x1" in LATCHES, LATCHES


def test_latch_sequence_covers_every_kind(latch):
    """The fixed-seed sequence has at least five slots of every event kind, and its hold
    slots put the data edge before the enable's fall when the typ hold is negative (the case
    a zero-delay latch would get wrong)."""
    seq = latch_seq(latch)
    counts = {k: seq.kinds.count(k) for k in func_check.LATCH_KINDS}
    assert all(n >= 5 for n in counts.values()), counts
    early = {k: seq.kinds[:DAMAGE_SLOTS].count(k) for k in func_check.LATCH_KINDS}
    assert all(n >= 2 for n in early.values()), early
    short = latch_seq(latch, n_slots=DAMAGE_SLOTS)
    assert short.kinds == seq.kinds[:DAMAGE_SLOTS] and short.samples == seq.samples[:DAMAGE_SLOTS]
    assert [e for e in seq.events if e[0] < short.t_end] == short.events
    assert seq == latch_seq(latch), "the sequence is not repeatable"
    d, en = latch.latch["data_in"], latch.latch["enable"]
    for k in (k for k, kind in enumerate(seq.kinds) if kind == "hold"):
        slot = [e for e in seq.events if k * func_check.SLOT_NS < e[0] <= (k + 1) * func_check.SLOT_NS]
        (t_close,), ((t_d, v),) = [t for t, p, _ in slot if p == en], [(t, v) for t, p, v in slot if p == d]
        hold = func_check._hold(seq.checks, v)
        assert t_d == pytest.approx(t_close + hold + func_check.HOLD_MARGIN_NS), slot
        if hold + func_check.HOLD_MARGIN_NS < 0:
            assert t_d < t_close, slot


def test_latch_model_checks(latch):
    """The model's statements, its check values (typ .char and Liberty), its function on the
    sequence and the window twins, and its delays (flow.verilog_model)."""
    model, c = verilog(latch.cell), latch.cell
    lib = need(REPO / f"build/lib/lib/{c}_typ.lib")
    assert verilog_model.statement_misses(model, latch) == []
    assert verilog_model.latch_misses(model, latch, typ_char(c), lib,
                                      run_name=f"test30_vlatch_{c}") == []
    assert verilog_model.delay_misses(model, lib, latch, run_name=f"test30_vdelay_{c}") == []


def test_latch_hold_window_twin_fails_the_comparison(latch):
    """The sequence with one data edge in the middle of a hold window (flow.func_check,
    inside="hold"): the model flags it (x from that slot until the enable opens again) and
    the comparison with the extracted netlist at mos_tt fails there and only there."""
    c = latch.cell
    k = latch_seq(latch, inside="hold").inside
    res = func_check.latch_func_check(ext(c), latch, verilog(c), typ_char(c), corners=("typ",),
                                      run_name=f"test30_latch_twin_{c}", inside="hold",
                                      n_slots=k + 1)
    k = res["sequence"].inside
    assert k is not None and res["sequence"].kinds[k] == "hold"
    for o in latch.outputs:
        assert res["model"][o][k] is None and res["expect"][o][k] is None, res["model"][o]
        flagged = [j for j, v in enumerate(res["model"][o]) if v is None]
        assert flagged == [j for j, v in enumerate(res["expect"][o]) if v is None], flagged
        assert flagged and flagged[0] == k, flagged
    assert not res["pass"]
    slots = {int(re.search(r" slot (\d+) ", m).group(1)) for m in res["mismatches"]}
    assert k in slots and slots <= set(flagged), res["mismatches"]


def slow_char(cell):
    return need(REPO / f"build/char/{cell}_slow.char")


def test_slow_is_the_spec_corner():
    """The annotated corner is the shared spec's slow corner (mos_ss, 1.08 / 3.0 V, 125 C)."""
    assert func_check.ANNOTATED == ("slow",)
    want = tomllib.loads((SHARED / "spec/signoff.toml").read_text())["corner"]
    slow = next(c for c in want if c["name"] == "slow")
    got = func_check.FUNC_CORNERS["slow"]
    assert (got.process, got.vdd, got.vddh, got.temp) == \
        (slow["process"], slow["vdd"], slow["vddh"], slow["temperature"])


def test_latch_slow_sequence_from_slow_windows(latch):
    """The slow sequence: the same seed and kinds as the typ one, its windows the slow
    .char's (wider: every setup longer, every hold earlier, than typ's), its slot stretched
    to fit them, every data edge outside those windows by the stated margins."""
    typ = latch_seq(latch)
    checks = func_check.char_checks(slow_char(latch.cell), latch)
    seq = func_check.latch_sequence(latch, checks)
    assert seq.checks == checks and seq.kinds == typ.kinds
    assert all(checks[k] > typ.checks[k] for k in ("setup_rise", "setup_fall", "mpw")), checks
    assert all(checks[k] < typ.checks[k] for k in ("hold_rise", "hold_fall")), checks
    assert seq.slot_ns == func_check.slot_ns(checks) >= func_check.SLOT_NS
    d, en = latch.latch["data_in"], latch.latch["enable"]
    closes = [t for t, p, v in seq.events if p == en and v == 0]
    for t, p, v in seq.events:
        if p == d:
            near = min(closes, key=lambda c: abs(c - t))
            assert not near - func_check._setup(checks, v) <= t <= near + func_check._hold(checks, v), (t, near)


@pytest.mark.parametrize("order", ["rise_longer", "fall_longer"])
def test_slot_takes_the_longest_window(order):
    """slot_ns sizes a slot by the longer setup and the later hold, in either order of the
    rise and fall values: a setup of 2.4 ns (0.5 + 1.5 x 2.4 + 2.5 = 6.6 -> 7.0 ns; the
    shorter 0.5 ns would give SLOT_NS), and a hold of 3.0 ns past the close (0.5 + 0.2 +
    3.05 + 2.5 = 6.25 -> 6.5 ns; the earlier -1.0 ns would give SLOT_NS)."""
    def checks(setup, hold):
        rise_first = order == "rise_longer"
        return {"setup_rise": setup[0] if rise_first else setup[1],
                "setup_fall": setup[1] if rise_first else setup[0],
                "hold_rise": hold[0] if rise_first else hold[1],
                "hold_fall": hold[1] if rise_first else hold[0], "mpw": 0.1}
    assert func_check.slot_ns(checks((2.4, 0.5), (-1.0, -1.0))) == 7.0
    assert func_check.slot_ns(checks((0.2, 0.2), (3.0, -1.0))) == 6.5
    assert func_check.slot_ns(checks((0.5, 0.5), (-1.0, -1.0))) == func_check.SLOT_NS


def test_latch_matches_model_at_slow(latch):
    """The extracted netlist at the spec's slow corner against the model annotated with the
    slow .char's windows, on the sequence drawn from them: every slot of every output
    agrees with the model and with latch_expected."""
    c = latch.cell
    res = func_check.latch_func_check(ext(c), latch, verilog(c), slow_char(c),
                                      corners=func_check.ANNOTATED, annotate=True,
                                      run_name=f"test30_latch_slow_{c}")
    assert res["pass"], res["mismatches"]
    assert all(v is not None for o in latch.outputs for v in res["model"][o]), res["model"]
    assert res["model"] == res["expect"]


def test_latch_slow_hold_window_twin_fails(latch):
    """The slow sequence up to and including its first hold slot, that slot's data edge in
    the middle of the slow hold window: the annotated model flags it, and the comparison at
    slow fails there and only there. The same slots with the model as written (typ windows,
    not annotated) do not flag it: the twin tests the slow windows, not the typ ones."""
    c = latch.cell
    checks = func_check.char_checks(slow_char(c), latch)
    k = func_check.latch_sequence(latch, checks, inside="hold").inside
    res = func_check.latch_func_check(ext(c), latch, verilog(c), slow_char(c),
                                      corners=func_check.ANNOTATED, annotate=True,
                                      inside="hold", n_slots=k + 1,
                                      run_name=f"test30_latch_slow_twin_{c}")
    assert res["sequence"].inside == k and res["sequence"].kinds[k] == "hold"
    for o in latch.outputs:
        flagged = [j for j, v in enumerate(res["model"][o]) if v is None]
        assert flagged == [k], res["model"][o]
    assert not res["pass"]
    slots = {int(re.search(r" slot (\d+) ", m).group(1)) for m in res["mismatches"]}
    assert slots == {k}, res["mismatches"]
    seq = res["sequence"]
    plain = verilog_model.simulate_events(verilog(c), latch, seq.start, seq.events, seq.samples,
                                          run_name=f"test30_latch_slow_twin_plain_{c}")
    assert all(v[k] is not None for v in plain.values()), plain


PORTS_SWAPPED = planted.script("net_ports_swapped")
LABELS_SWAPPED = planted.script("gds_labels_swapped")


@pytest.mark.parametrize("where", ["subckt order", "layout labels"])
def test_latch_data_enable_swapped_fails_the_comparison(latch, where, tmp_path):
    """The comparison of test_extracted_matches_verilog_model fails with the data and enable
    pins swapped: in a copy of the extracted netlist's .SUBCKT line (net_ports_swapped.py,
    form `order`; the bench instantiates it in the recipe's port order, as a netlist by
    position would: kit LVS cannot see this copy, test_20), and in a copy of the layout's
    labels (gds_labels_swapped.py), extracted and driven by name."""
    d, en = latch.latch["data_in"], latch.latch["enable"]
    c = latch.cell
    if where == "subckt order":
        bad = PORTS_SWAPPED.apply(ext(c), c, d, en, "order", tmp_path / f"{c}_swapped.spice")
        assert bad.read_text() != ext(c).read_text()
        roles = list(latch.ports)
    else:
        need_kit()
        gds = tmp_path / f"{c}.gds"
        assert LABELS_SWAPPED.apply(need(REPO / f"build/lib/gds/{c}.gds"), c, gds, d, en) >= 2
        bad = extract(gds, c, list(latch.ports), run_name=f"test30_labels_swapped_extract_{c}").spice
        roles = []
    got = spice_samples(bad, latch, f"test30_func_swapped_{c}_{where.split()[1]}", roles=roles,
                        n_slots=DAMAGE_SLOTS)
    want = first(expected(latch), DAMAGE_SLOTS)
    for process, samples in got.items():
        assert samples != want, process


# damage of the latch model -> (old text, new text, the twins whose misses it must cause)
def _latch_model_damages(recipe) -> dict:
    d = recipe.latch["data_in"]
    return {
        # a zero-delay latch stores a data edge between close + hold and the close
        "zero-delay data": (f"  assign #(LATE_RISE, LATE_FALL) {d}_late = {d};\n",
                            f"  assign {d}_late = {d};\n", {"hold_outside_0", "hold_outside_1"}),
        # no procedural check flags a window or a narrow pulse
        "no flag": ("      IQ <= 1'bx;\n", "      IQ <= IQ;\n",
                    {"hold_inside_0", "hold_inside_1", "setup_inside_0", "setup_inside_1",
                     "mpw_inside"}),
    }


@pytest.mark.parametrize("damage", ["zero-delay data", "no flag"])
def test_latch_model_damage_is_caught(latch, damage, tmp_path):
    """Twins of the window twins (flow.verilog_model.twin_misses) on damaged copies of the
    model: each fails exactly the twins it must."""
    old, new, names = _latch_model_damages(latch)[damage]
    text = verilog(latch.cell).read_text()
    assert text.count(old) == 1, old
    bad = tmp_path / f"{latch.cell}.v"
    bad.write_text(text.replace(old, new))
    checks = func_check.char_checks(typ_char(latch.cell), latch)
    misses = verilog_model.twin_misses(bad, latch, checks,
                                       run_name=f"test30_vtwin_{damage.replace(' ', '_')}")
    assert {m.split()[1].rstrip(":") for m in misses} == names, misses


# The latches drawn from the KSF circuit (its MN3, the n4 pull-down): src_mn3_drain_open.diff
# on them too.
LATCH_KSF = [c for c in LATCHES if re.search(r"^MN3 ", cells.files(c)[1].read_text(), re.M)]


@pytest.fixture(scope="module", params=LATCH_KSF)
def latch_ksf(request):
    return cells.recipe(request.param)


def test_latch_open_n4_fails_the_comparison(latch_ksf):
    """The generator built with src_mn3_drain_open.diff draws the latch with MN3's drain (n4)
    open: the converter's x cannot fall, so the latch never stores a falling D. Its
    extraction on the latch's sequence at mos_tt and mos_ss must differ from the model's."""
    c = latch_ksf.cell
    netlist = open_n4_extraction(latch_ksf, "test30_latch_open_n4")
    want = simulate_model(verilog(c), latch_ksf, f"test30_vmodel_open_n4_{c}")
    assert want == expected(latch_ksf), want
    got = spice_samples(netlist, latch_ksf, f"test30_func_latch_open_n4_{c}",
                        n_slots=DAMAGE_SLOTS)
    for process, samples in got.items():
        assert samples != first(want, DAMAGE_SLOTS), process
