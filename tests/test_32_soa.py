"""The safe-operating check (flow/soa_check.py) against the spec's device ratings
(spec/signoff.toml [soa]).

- Every registry cell's extracted netlist (build/ext, from `make views`) passes, its worst
  device per class is the one its datasheet states, and the worst peaks agree with ngspice's
  own .meas of the same pair in a deck of their own (an independent measurement of the
  figure the datasheet gives).
- Twins: a copy of each registry cell's schematic with its most stressed hv device made lv
  fails on that device. Stand-ins (a behavioural level shifter with one lv and one hv
  device whose terminals follow A through B-sources) put one item 1 mV past its class's
  limit (must fail on that item alone) or 1 mV inside it (must pass), for each class, each
  pair and each temperature, every other item at half its limit.
- Min and max: the worst device and the failures on unequal peaks in both orders.
- Bad input: no devices, no Liberty, a Liberty without tables, a stimulus that does not
  switch the output, a spec without [soa] or with a process that is no kit corner.
- Device names of an extracted netlist: every finger named by its schematic device, the
  finger counts those of the CDL as drawn; a schematic that is not the layout's is refused.
"""
import re

import pytest

from flow import cells, soa_check, spec
from flow.kit import REPO
from flow.spice.netlist import read_subckt, schematic_devices
from flow.spice.run import model_header, num, run_deck

EXT = REPO / "build" / "ext"
LIB = REPO / "build" / "lib"
SOA = spec.soa()
FAST = next(c.name for c in spec.corners().values() if c.process == SOA.process)
# the stand-ins borrow this registry cell's recipe (A in on VDD, X out on VDDH) and Liberty
STAND_IN_CELL = "ls_up_x1"


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} missing: run `make views` first")
    return path


@pytest.fixture(scope="module")
def checked(recipe):
    """The check of the cell's extracted netlist: make's saved result (build/soa/<cell>.json)
    when it names exactly these files and spec values, else run afresh."""
    cell = recipe.cell
    net, lib = need(EXT / f"{cell}.spice"), need(LIB / "lib" / f"{cell}_{FAST}.lib")
    sch = need(LIB / "cdl" / f"{cell}.cdl")
    res = soa_check.load_result(soa_check.SOA_DIR / f"{cell}.json", net, lib, sch)
    if res is None:
        res = soa_check.run_soa(net, recipe, lib, schematic=sch, tag=f"test32_{cell}")
    return recipe, res


def test_saved_result_reused_only_for_its_own_inputs(checked, tmp_path):
    """A saved result names its inputs: another netlist, Liberty or spec value is not it."""
    recipe, res = checked
    path = soa_check.write_summary(res, tmp_path / f"{recipe.cell}.soa").with_suffix(".json")
    net, lib, sch = (EXT / f"{recipe.cell}.spice", LIB / "lib" / f"{recipe.cell}_{FAST}.lib",
                     LIB / "cdl" / f"{recipe.cell}.cdl")
    back = soa_check.load_result(path, net, lib, sch)
    assert back is not None and soa_check.summary(back) == soa_check.summary(res)
    other = tmp_path / "other.spice"
    other.write_text(net.read_text() + "* changed\n")
    assert soa_check.load_result(path, other, lib, sch) is None
    assert soa_check.load_result(path, net, LIB / "lib" / f"{recipe.cell}_typ.lib", sch) is None
    from dataclasses import replace
    assert soa_check.load_result(path, net, lib, sch, replace(SOA, hv_max_v=SOA.hv_max_v + 0.01)) is None


def test_registry_cell_passes(checked):
    recipe, res = checked
    assert res.ok, soa_check.table(res)
    assert res.stim.slew_s == pytest.approx(min(recipe.slews_ns) * 1e-9)
    assert res.stim.load_f == pytest.approx(max(recipe.loads_pf) * 1e-12)
    assert {d.oxide for d in res.devices} <= {"lv", "hv"}


def test_datasheet_states_the_worst_devices(checked):
    """The datasheet make wrote (build/lib/doc) gives each class's worst device, pair, peak
    and margin as the check finds them now."""
    recipe, res = checked
    doc = need(LIB / "doc" / f"{recipe.cell}.md").read_text()
    for ox, cls in (("lv", "thin oxide"), ("hv", "thick oxide")):
        w = res.worst(ox)
        row = re.search(rf"^\| {cls} \(sg13_{ox}\) \| ([0-9.]+) V \| (\S+) \| V(\w\w) \| ([0-9.]+) V \| ([-+0-9.]+) V \|",
                        doc, re.M)
        if w is None:
            assert re.search(rf"^\| {cls} \(sg13_{ox}\) \| [0-9.]+ V \| none in this cell", doc, re.M), doc
            continue
        assert row, f"no {cls} row in the datasheet"
        d, pair, p = w
        assert (row.group(2), row.group(3)) == (d.schematic, pair)
        assert float(row.group(4)) == pytest.approx(p.value, abs=1.5e-3)
        assert float(row.group(5)) == pytest.approx(SOA.limit(ox) - p.value, abs=1.5e-3)


def meas_deck(res, recipe, temp: float, worst: list) -> str:
    """The check's own stimulus deck at one temperature, holding only the instances of the
    loads in `worst` ((name, device, pair, load) each), with ngspice .meas of each worst
    pair's greatest and least difference on the instance of its load; no Python peak code."""
    sub = read_subckt(res.netlist, res.subckt)
    deck, _, nodes = soa_check.build_deck(sub, (), recipe, SOA.corner(temp), res.stim,
                                          loads={load for _, _, _, load in worst})
    v = lambda n: "0" if n == "0" else f"v({n})"
    meas = ""
    for name, device, pair, load in worst:
        k = soa_check.LOADS.index(load)
        m = next(m for m in sub.mos if m.name == device)
        term = {"g": m.g, "s": m.s, "d": m.d}
        a, b = (nodes[k][term[pair[0]].lower()], nodes[k][term[pair[1]].lower()])
        meas += (f".meas tran {name}_max max par('{v(a)}-{v(b)}')\n"
                 f".meas tran {name}_min min par('{v(a)}-{v(b)}')\n")
    control = deck[deck.index(".control"):]
    return deck[:deck.index(".control")] + meas + control.replace("write soa.raw", "* write")


def test_worst_peaks_agree_with_ngspice_meas(checked, tmp_path):
    """Each class's worst peak against ngspice's .meas max/min of the same pair in a deck of
    its own (one deck per temperature), within 1 mV."""
    recipe, res = checked
    by_temp = {}
    for ox in ("lv", "hv"):
        w = res.worst(ox)
        if w:
            by_temp.setdefault(w[2].temp, []).append((ox, w))
    assert by_temp, "no device"
    for temp, items in by_temp.items():
        deck = meas_deck(res, recipe, temp, [(ox, d.name, pair, p.load) for ox, (d, pair, p) in items])
        out = run_deck(tmp_path / f"{temp:g}C", deck, "meas")
        got = dict(re.findall(r"^(\w+_(?:max|min))\s*=\s*([-+0-9.eE]+)", out, re.M))
        for ox, (d, pair, p) in items:
            peak = max(abs(float(got[f"{ox}_max"])), abs(float(got[f"{ox}_min"])))
            assert peak == pytest.approx(p.value, abs=1e-3), (ox, d.name, pair, got, p)


# ---------------------------------------------------------------- twins: an hv device made lv

def test_hv_device_made_lv_fails(checked, tmp_path):
    """A copy of the schematic with its most stressed hv device (the check's hv worst) drawn
    as the lv model of its type must fail, on that device."""
    recipe, res = checked
    d, pair, p = res.worst("hv")
    name = d.schematic.split("/")[0]
    text = recipe.cdl_path.read_text()
    line = next(l for l in text.splitlines() if l.split() and l.split()[0] == name)
    twin = tmp_path / f"{recipe.cell}.cdl"
    twin.write_text(text.replace(line, line.replace("sg13_hv_", "sg13_lv_")))
    r = soa_check.run_soa(twin, recipe, LIB / "lib" / f"{recipe.cell}_{FAST}.lib",
                          tag=f"test32_lv_{recipe.cell}")
    assert not r.ok
    assert name in {f[0] for f in r.failures()}, r.failures()
    assert [d.oxide for d in r.devices if d.name == name] == ["lv"]


# ---------------------------------------------------------------- twins: stand-ins at each limit

def stand_in(path, target_ox: str, target_pair: str, target_temp: float, delta: float):
    """A netlist of subckt STAND_IN_CELL (ports A X VDD VDDH VSS): X follows A at VDDH (a
    B-source); an lv and an hv NMOS whose terminals are B-sources scaled by u = v(A)/v(VDD)
    (0 .. 1 with A). The target device's target pair reaches its class limit + delta at the
    target temperature; every other item stays at half its limit."""
    warm = target_temp > 0
    other = min(SOA.temperatures) if warm else max(SOA.temperatures)
    split = (target_temp + other) / 2
    lines = [f".subckt {STAND_IN_CELL} A X VDD VDDH VSS",
             "BX X VSS V = v(VDDH)*0.5*(1+tanh(40*(v(A)-0.5*v(VDD))))"]
    for ox in ("lv", "hv"):
        lim = SOA.limit(ox)
        half = {"g": lim / 2, "s": 0.0, "d": 0.0}     # gs = gd = lim/2, ds = 0
        past = dict(half)
        if ox == target_ox:
            v = lim + delta
            past = {"gs": {"g": v, "s": 0.0, "d": v / 2},
                    "gd": {"g": v, "d": 0.0, "s": v / 2},
                    "ds": {"d": v, "s": 0.0, "g": v / 2}}[target_pair]
        for t in ("g", "s", "d"):
            hot, cold = (past[t], half[t]) if warm else (half[t], past[t])
            expr = f"(temper > {split:g}) ? {num(hot)} : {num(cold)}"
            lines.append(f"B{t}{ox} {t}{ox} VSS V = ({expr})*v(A)/v(VDD)")
        lines.append(f"M{ox} d{ox} g{ox} s{ox} VSS sg13_{ox}_nmos w=1u l={'0.13u' if ox == 'lv' else '0.45u'}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


STAND_INS = [(ox, pair, temp, side) for ox in ("lv", "hv") for pair in soa_check.PAIRS
             for temp in SOA.temperatures for side in ("past", "inside")]


@pytest.mark.parametrize("ox,pair,temp,side", STAND_INS,
                         ids=[f"{o}-{p}-{t:g}C-{s}" for o, p, t, s in STAND_INS])
def test_stand_in_at_the_limit(ox, pair, temp, side, tmp_path):
    rec = cells.recipe(STAND_IN_CELL)
    delta = 1e-3 if side == "past" else -1e-3
    net = stand_in(tmp_path / "stand_in.sp", ox, pair, temp, delta)
    r = soa_check.run_soa(net, rec, need(LIB / "lib" / f"{STAND_IN_CELL}_{FAST}.lib"),
                          tag=f"test32_standin_{ox}_{pair}_{temp:g}_{side}")
    lim = SOA.limit(ox)
    dev = next(d for d in r.devices if d.oxide == ox)
    assert dev.peaks[pair].value == pytest.approx(lim + delta, abs=1e-6)
    assert dev.peaks[pair].temp == temp
    others = [(d.name, q, d.peaks[q].value, SOA.limit(d.oxide)) for d in r.devices
              for q in soa_check.PAIRS if (d.oxide, q) != (ox, pair)]
    assert all(v <= 0.5 * (lim_o + 1e-3) + 1e-6 for _, _, v, lim_o in others), others
    if side == "past":
        assert not r.ok and r.failures() == [(dev.name, pair, dev.peaks[pair].value, lim)]
    else:
        assert r.ok, r.failures()


# ---------------------------------------------------------------- min and max

def _dev(name, ox, gs, gd, ds):
    d = soa_check.DevicePeaks(name, f"sg13_{ox}_nmos", ox, name)
    for pair, v in zip(soa_check.PAIRS, (gs, gd, ds)):
        d.peaks[pair] = soa_check.Peak(v, 25.0, "none", 0.0)
    return d


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_is_the_greatest_peak(order):
    a = _dev("MA", "hv", 3.0, 3.5, 1.0)
    b = _dev("MB", "hv", 3.9, 0.5, 2.0)
    c = _dev("MC", "lv", 1.2, 1.6, 0.1)
    devs = [a, b, c] if order == "ab" else [c, b, a]
    d, pair, p = soa_check.worst_of(devs, "hv")
    assert (d.name, pair, p.value) == ("MB", "gs", 3.9)
    d, pair, p = soa_check.worst_of(devs, "lv")
    assert (d.name, pair, p.value) == ("MC", "gd", 1.6)
    assert soa_check.worst_of([a, b], "lv") is None


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_failures_are_the_pairs_above_the_limit(order):
    a = _dev("MA", "hv", SOA.hv_max_v + 0.01, SOA.hv_max_v, 1.0)
    b = _dev("MB", "lv", 1.0, SOA.lv_max_v - 0.01, SOA.lv_max_v + 0.02)
    devs = [a, b] if order == "ab" else [b, a]
    got = sorted(soa_check.failures_of(devs, SOA))
    assert got == sorted([("MA", "gs", SOA.hv_max_v + 0.01, SOA.hv_max_v),
                          ("MB", "ds", SOA.lv_max_v + 0.02, SOA.lv_max_v)])


def test_oxide_class_of_models():
    assert soa_check.oxide("sg13_lv_pmos") == "lv" and soa_check.oxide("sg13_hv_nmos") == "hv"
    with pytest.raises(soa_check.SoaError, match="no oxide class"):
        soa_check.oxide("nokit_nmos")


def test_sequence_walks_every_state_twice():
    seq = soa_check.sequence(["A", "B"])
    assert seq[0] == seq[-1] == {"A": 0, "B": 0}
    for s in ({"A": a, "B": b} for a in (0, 1) for b in (0, 1)):
        assert sum(x == s for x in seq[1:]) == 2, seq
    assert all(sum(seq[k][p] != seq[k + 1][p] for p in "AB") == 1 for k in range(len(seq) - 1))


def test_latch_sequence_starts_transparent():
    """A latch's stimulus: the same Gray cycle, rotated to start with the enable high (its
    state is written before it holds), every input state twice, one input a step; the
    outputs wanted follow the data while the enable is high and hold while it is low."""
    rec = cells.recipe("ls_dlat_x1")
    seq = soa_check.cell_sequence(rec)
    assert seq[0]["CLK"] == 1 and seq[0] == seq[-1]
    for s in ({"D": d, "CLK": c} for d in (0, 1) for c in (0, 1)):
        assert sum(x == s for x in seq[1:]) == 2, seq
    assert all(sum(seq[k][p] != seq[k + 1][p] for p in ("D", "CLK")) == 1 for k in range(len(seq) - 1))
    want = soa_check.wanted(rec, seq)
    stored = None
    for st, w in zip(seq, want):
        stored = st["D"] if st["CLK"] else stored
        assert w == {"Q": stored}, (st, w)
    # Held before any write: no wanted value, so the check cannot run.
    with pytest.raises(soa_check.SoaError, match="before it has been written"):
        soa_check.wanted(rec, [{"D": 0, "CLK": 0}] + seq)


# ---------------------------------------------------------------- bad input fails

def _fast_lib():
    return need(LIB / "lib" / f"{STAND_IN_CELL}_{FAST}.lib")


def test_netlist_without_devices_refused(tmp_path):
    net = tmp_path / "empty.sp"
    net.write_text(f".subckt {STAND_IN_CELL} A X VDD VDDH VSS\nRX A X 1k\n.ends\n")
    with pytest.raises(soa_check.SoaError, match="no kit MOS"):
        soa_check.run_soa(net, cells.recipe(STAND_IN_CELL), _fast_lib(), tag="test32_empty")


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(soa_check.SoaError):
        soa_check.stimulus(tmp_path / "none.lib", STAND_IN_CELL)


def test_liberty_without_tables_refused(tmp_path):
    text = _fast_lib().read_text()
    cut = re.sub(r"(?s)\n( *)(timing|internal_power) \(\) \{.*?\n\1\}(?=\n)", "", text)
    assert "cell_rise" not in cut and "rise_power" not in cut
    lib = tmp_path / _fast_lib().name
    lib.write_text(cut)
    with pytest.raises(soa_check.SoaError, match="no table"):
        soa_check.stimulus(lib, STAND_IN_CELL)


def test_stimulus_that_does_not_switch_fails(tmp_path):
    """A stand-in whose X stays low: no verdict (SoaError), never a pass."""
    net = stand_in(tmp_path / "stuck.sp", "lv", "gs", SOA.temperatures[0], -0.1)
    net.write_text(net.read_text().replace("BX X VSS V = v(VDDH)", "BX X VSS V = 0*v(VDDH)"))
    with pytest.raises(soa_check.SoaError, match="did not switch"):
        soa_check.run_soa(net, cells.recipe(STAND_IN_CELL), _fast_lib(), tag="test32_stuck")


@pytest.mark.parametrize("edit,word", [
    (lambda t: t.replace("[soa]", "[soa_off]"), "no key 'soa'"),
    (lambda t: t.replace('process      = "mos_ff"', 'process      = "nokit_ff"'), "not a kit MOS corner"),
    (lambda t: re.sub(r"(?m)^hv_max_v.*$", "", t), "hv_max_v"),
    (lambda t: re.sub(r"(?m)^temperatures.*$", "temperatures = []", t), "temperatures"),
])
def test_spec_soa_section_refused(tmp_path, edit, word):
    path = tmp_path / "signoff.toml"
    path.write_text(edit(spec.SPEC.read_text()))
    with pytest.raises(spec.SpecError, match=word):
        spec.soa(path)


# ---------------------------------------------------------------- naming extracted devices

def test_extracted_fingers_named_by_the_schematic(recipe):
    ext = read_subckt(need(EXT / f"{recipe.cell}.spice"), recipe.cell)
    sch = read_subckt(need(LIB / "cdl" / f"{recipe.cell}.cdl"), recipe.cell)
    names = schematic_devices(ext, sch)
    fingers = {}
    for n in names.values():
        for s in n.split("/"):
            fingers[s] = fingers.get(s, 0) + 1 / len(n.split("/"))
    want = {m.name: int(m.params.get("ng", 1)) for m in sch.mos}
    assert fingers == pytest.approx(want), (fingers, want)


def test_schematic_not_the_layouts_refused(recipe, tmp_path):
    """The CDL with two devices' gates exchanged (a wrong schematic) names no finger."""
    cdl = need(LIB / "cdl" / f"{recipe.cell}.cdl")
    sch = read_subckt(cdl, recipe.cell)
    pairs = [(a, b) for a in sch.mos for b in sch.mos if a.g != b.g]
    # two devices of one model where the cell has them (ls_dn_x1 has one device a model)
    a, b = next(((a, b) for a, b in pairs if a.model == b.model), pairs[0])
    text = cdl.read_text().splitlines()
    out = []
    for line in text:
        toks = line.split()
        if toks and toks[0] in (a.name, b.name):
            toks[2] = b.g if toks[0] == a.name else a.g
            line = " ".join(toks)
        out.append(line)
    bad = tmp_path / cdl.name
    bad.write_text("\n".join(out) + "\n")
    ext = read_subckt(need(EXT / f"{recipe.cell}.spice"), recipe.cell)
    with pytest.raises(ValueError):
        schematic_devices(ext, read_subckt(bad, recipe.cell))


# ---------------------------------------------------------------- one load past, the other inside

def _raw_two_instances(v_none: float, v_largest: float) -> tuple:
    """A made-up run (as read_ascii_raw gives it) of a one-device cell MLV (lv NMOS, gate on
    net g, source VSS, drain on net d) in both instances: |Vgs| peaks at v_none in the
    unloaded instance and at v_largest in the loaded one; every other pair stays low."""
    from flow.spice.netlist import Mos, Subckt
    sub = Subckt("standin", ["A", "X", "VDD", "VDDH", "VSS"], [],
                 [Mos("MLV", "d", "g", "VSS", "VSS", "sg13_lv_nmos", {})])
    nodes = {k: {"d": f"xsoa{k}.d", "g": f"xsoa{k}.g", "vss": "0"} for k in range(2)}
    raw = {"time": [0.0, 1e-9, 2e-9],
           "v(xsoa0.g)": [0.0, v_none, 0.0], "v(xsoa0.d)": [0.0, v_none / 2, 0.0],
           "v(xsoa1.g)": [0.0, v_largest, 0.0], "v(xsoa1.d)": [0.0, v_largest / 2, 0.0]}
    return sub, nodes, raw


@pytest.mark.parametrize("load", soa_check.LOADS)
@pytest.mark.parametrize("side", ["past", "inside"])
def test_one_load_past_the_limit(load, side):
    """The fold over the two instances (device_peaks): the item of one load 1 mV past the lv
    limit, the other load's well inside: the verdict fails on that load alone; 1 mV inside
    passes. Both orders of the two loads."""
    lim = SOA.lv_max_v
    v = lim + (1e-3 if side == "past" else -1e-3)
    low = 0.5 * lim
    sub, nodes, raw = _raw_two_instances(v if load == "none" else low, v if load == "largest" else low)
    found = {"MLV": soa_check.DevicePeaks("MLV", "sg13_lv_nmos", "lv", "MLV")}
    for k, name in enumerate(soa_check.LOADS):
        soa_check.device_peaks(raw, sub, nodes[k], 25.0, name, found, "made-up run")
    d = found["MLV"]
    assert d.peaks["gs"].value == pytest.approx(v) and d.peaks["gs"].load == load
    assert d.peaks["gd"].value == pytest.approx(v / 2) and d.peaks["ds"].value == pytest.approx(v / 2)
    fails = soa_check.failures_of([d], SOA)
    assert fails == ([("MLV", "gs", pytest.approx(v), lim)] if side == "past" else [])


# ---------------------------------------------------------------- the kit cells' report

@pytest.fixture(scope="module")
def kit_fresh():
    for name, (_, _, _, ours) in soa_check.kit_cells().items():
        need(LIB / "lib" / f"{ours}_{FAST}.lib")
    return soa_check.kit_results()


def report_mismatches(path, fresh) -> list:
    """Peaks of the report that differ from a fresh run by more than 1 mV, and cells or
    devices the one has and the other not."""
    got = soa_check.read_report(path)
    bad = []
    if set(got) != set(fresh):
        bad.append(f"cells {sorted(got)} vs {sorted(fresh)}")
    for name, (r, _, _) in fresh.items():
        rows = got.get(name, {})
        if set(rows) != {d.name for d in r.devices}:
            bad.append(f"{name}: devices {sorted(rows)}")
        for d in r.devices:
            for pair in soa_check.PAIRS:
                v = rows.get(d.name, {}).get(pair)
                if v is None or abs(v - d.peaks[pair].value) > 1e-3:
                    bad.append(f"{name} {d.name} {pair}: report {v} vs fresh {d.peaks[pair].value:.4f}")
    return bad


def test_kit_report_reproduces(kit_fresh):
    """reports/soa_kit.md (python -m flow.soa_check --report) holds the figures a fresh run
    gives, within 1 mV."""
    assert report_mismatches(REPO / "reports" / "soa_kit.md", kit_fresh) == []


def test_kit_report_check_catches_a_stale_figure(kit_fresh, tmp_path):
    text = (REPO / "reports" / "soa_kit.md").read_text()
    row = next(l for l in text.splitlines() if l.startswith("| ") and " | hv | " in l)
    cols = row.split("|")
    cols[5] = f" {float(cols[5]) + 0.002:.3f} "
    stale = tmp_path / "soa_kit.md"
    stale.write_text(text.replace(row, "|".join(cols), 1))
    bad = report_mismatches(stale, kit_fresh)
    assert len(bad) == 1 and " gs: " in bad[0], bad


# ---------------------------------------------------------------- the stimulus: least slew, greatest load

@pytest.mark.parametrize("where", ["cell_rise", "fall_power"])
def test_stimulus_takes_the_least_slew_and_greatest_load(where, tmp_path):
    """One table of the Liberty gets its own index_1 (a slew below the template's least) and
    index_2 (a load above its greatest): the stimulus takes them, whichever table it is (a
    delay table or a power table, first or last of the arc), not the template's axis."""
    text = _fast_lib().read_text()
    head = next(l for l in text.splitlines() if l.strip().startswith(f"{where} ("))
    ind = head[: len(head) - len(head.lstrip())] + "  "
    new = (head + f"\n{ind}index_1 (\"0.015, 0.05, 0.1, 0.3, 1\");"
                  f"\n{ind}index_2 (\"0.001, 0.005, 0.02, 0.05, 0.12\");")
    lib = tmp_path / _fast_lib().name
    lib.write_text(text.replace(head, new, 1))
    st = soa_check.stimulus(lib, STAND_IN_CELL)
    assert st.slew_s == pytest.approx(0.015e-9) and st.load_f == pytest.approx(0.12e-12)
    base = soa_check.stimulus(_fast_lib(), STAND_IN_CELL)
    assert base.slew_s == pytest.approx(0.02e-9) and base.load_f == pytest.approx(0.1e-12)
