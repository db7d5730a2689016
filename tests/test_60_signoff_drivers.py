"""The sign-off drivers must pass good kit cells and catch broken ones (DRC, LVS, XOR); and the
kit DRC gate's twins: Metal1 and Metal2 line pairs exactly at their width and space rules
(clean) and one kit grid step (5 nm) under each (that rule, at that pair, and nothing else)."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

import planted
from flow import array, drc, lvs, xor_check
from flow.kit import fresh_run_dir, grid_nm, kit_root, rule_nm, rule_um
from flow.spice.netlist import read_subckt

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_inv_1"
# Deliberate test bugs (tests/damage/), each applied to a copy of the kit cell's GDS.
SHORT = planted.script("gds_nets_shorted")
PORTS_SWAPPED = planted.script("net_ports_swapped")
SPACE_CUT = planted.script("gds_space_cut")
ONLY_CONTACT = planted.script("gds_only_contact_removed")


@pytest.fixture(scope="module")
def work():
    return fresh_run_dir(f"test_signoff_drivers_{os.getpid()}")


@pytest.fixture(scope="module")
def stdcell_gds():
    return kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def inv_gds(work, stdcell_gds):
    """The kit's inverter alone in its own GDS."""
    ly = db.Layout()
    ly.read(str(stdcell_gds))
    out = work / f"{CELL}.gds"
    ly.cell(CELL).write(str(out))
    return out


@pytest.fixture(scope="module")
def inv_cdl(work):
    """The kit's own CDL subcircuit of the inverter (the correct schematic)."""
    text = (kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", text, re.M | re.S | re.I)
    out = work / f"{CELL}.cdl"
    out.write_text(m.group(0) + "\n")
    return out


@pytest.fixture(scope="module")
def inv_ports():
    """The inverter's port order as the kit's library netlist gives it: the order the LVS
    step holds a schematic's .SUBCKT line to (the kit cell has no recipe)."""
    ports = read_subckt(kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl", CELL).ports
    assert sorted(ports) == ["A", "VDD", "VSS", "Y"], ports
    return ports


# ---- LVS: both directions -------------------------------------------------------------

def test_lvs_kit_cell_matches(inv_gds, inv_cdl, inv_ports):
    res = lvs.run_lvs(inv_gds, CELL, inv_cdl, ports=inv_ports)
    assert res.match, res.reason


def test_lvs_pin_order_swapped_mismatches(work, inv_gds, inv_cdl, inv_ports):
    """A and Y exchanged in the .SUBCKT line only (net_ports_swapped.py, form `order`): the
    kit deck matches it (pins paired by name), the LVS step fails it on the order; the same
    order given as the cell's (the twin) matches, so the verdict is the order's alone."""
    dest = work / "inv_order_swapped.cdl"
    PORTS_SWAPPED.apply(inv_cdl, CELL, "A", "Y", "order", dest)
    res = lvs.run_lvs(inv_gds, CELL, dest, ports=inv_ports)
    assert not res.match and res.reason.startswith("pin order:"), res.reason
    assert res.reason.endswith("match (1 circuits)"), res.reason
    swapped = read_subckt(dest, CELL).ports
    assert lvs.run_lvs(inv_gds, CELL, dest, ports=swapped).match


def test_lvs_without_a_port_order_cannot_pass(inv_gds, inv_cdl):
    """A cell outside the registry with no port order given: an error, never a match."""
    with pytest.raises(lvs.LvsError, match="no registry cell"):
        lvs.run_lvs(inv_gds, CELL, inv_cdl)
    assert lvs.main([str(inv_gds), CELL, str(inv_cdl)]) == 1


@pytest.mark.parametrize("case", ["sg13g2_inv_1_pins_swapped.cdl",
                                  "sg13g2_inv_1_device_removed.cdl"])
def test_lvs_wrong_schematic_mismatches(inv_gds, inv_ports, case):
    res = lvs.run_lvs(inv_gds, CELL, CASES / case, ports=inv_ports)
    assert not res.match
    assert "don't match" in res.reason


def test_lvs_layout_short_mismatches(work, inv_gds, inv_cdl, inv_ports):
    shorted = work / "inv_short_A_Y.gds"
    assert SHORT.apply(inv_gds, CELL, shorted, "A", "Y") == 10  # Metal2 route
    res = lvs.run_lvs(shorted, CELL, inv_cdl, ports=inv_ports)
    assert not res.match, res.reason


def test_lvs_cli_exit_codes(inv_gds, inv_cdl, inv_ports):
    assert lvs.main([str(inv_gds), CELL, str(CASES / "sg13g2_inv_1_device_removed.cdl"),
                     "--ports", *inv_ports]) == 1


# ---- DRC ------------------------------------------------------------------------------

def test_drc_finds_spacing_cut(work, inv_gds):
    cut_gds = work / "inv_m1_cut.gds"
    cut = SPACE_CUT.apply(inv_gds, CELL, cut_gds, (8, 0), "M1.b")
    assert cut.old_space_um >= cut.rule_um > cut.new_space_um
    assert cut.new_space_um == pytest.approx(cut.rule_um / 2, abs=0.001)
    res = drc.run_drc(cut_gds, CELL)
    assert res.counts["M1.b"] >= 1, res.counts
    assert not res.clean
    assert res.run_dir.is_dir() and list(res.run_dir.glob("*.lyrdb"))


def test_drc_missing_cell_is_an_error_not_a_pass(inv_gds):
    with pytest.raises(drc.DrcError):
        drc.run_drc(inv_gds, "no_such_cell")
    assert drc.main([str(inv_gds.with_name("absent.gds")), CELL]) == 1


def test_drc_run_that_exits_wrong_fails(work, inv_gds, monkeypatch):
    """A run whose decks finish and write a clean report but whose process then exits 1 (as
    KLayout's crash at exit does: signal 11 after the report is written) gives no verdict: the
    driver raises, it does not pass the layout."""
    wrapper = work / "python_then_exit_1.sh"
    wrapper.write_text(f'#!/bin/sh\n"{drc.kit_python()}" "$@"\nexit 1\n')
    wrapper.chmod(0o755)
    monkeypatch.setattr(drc, "kit_python", lambda: str(wrapper))
    with pytest.raises(drc.DrcError, match="exit 1 disagrees with 0 markers"):
        drc.run_drc(inv_gds, CELL)


def test_array_of_kit_cell_tiles_drc_clean(work, stdcell_gds):
    out = work / "inv_array.gds"
    top = array.build_array(stdcell_gds, CELL, out, rows=3, cols=2, flip_rows=True)
    ly = db.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [top]
    cell_box = array.pr_boundary(ly, ly.cell(CELL))
    arr_box = array.pr_boundary(ly, ly.cell(top))
    # Boundaries touch: no gap, no overlap.
    assert (arr_box.width(), arr_box.height()) == (2 * cell_box.width(), 3 * cell_box.height())
    assert len(list(ly.cell(top).each_inst())) == 6
    res = drc.run_drc(out, top)
    assert res.clean, res.counts


# ---- XOR against the kit --------------------------------------------------------------

def test_xor_finds_kit_cell_itself(inv_gds):
    assert (CELL, "R0") in xor_check.equal_cells(inv_gds, CELL)
    assert xor_check.main([str(inv_gds), CELL]) == 1


def test_xor_finds_mirrored_copy(work, inv_gds):
    ly = db.Layout()
    ly.read(str(inv_gds))
    ly.cell(CELL).transform(db.Trans(12345, -678) * db.Trans.M90)
    mirrored = work / "inv_mirrored.gds"
    ly.write(str(mirrored))
    assert CELL in [name for name, _ in xor_check.equal_cells(mirrored, CELL)]


def test_xor_damaged_copy_is_not_equal(work, inv_gds):
    cut_gds = work / "inv_m1_cut_for_xor.gds"
    SPACE_CUT.apply(inv_gds, CELL, cut_gds, (8, 0), "M1.b")
    assert xor_check.equal_cells(cut_gds, CELL) == []
    assert xor_check.main([str(cut_gds), CELL]) == 0


def test_short_joins_metal1_rail_to_metal3_track():
    """The slice's case: VDD on a Metal1 rail, VDDH on a Metal3 track over it."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("slice")
    m1, m3 = ly.layer(8, 0), ly.layer(30, 0)
    top.shapes(m1).insert(db.Box(0, 3560, 4800, 4000))
    top.shapes(m3).insert(db.Box(0, 3570, 4800, 3990))
    top.shapes(ly.layer(8, 25)).insert(db.Text("VDD", db.Trans(600, 3780)))
    top.shapes(ly.layer(30, 25)).insert(db.Text("VDDH", db.Trans(4000, 3780)))

    def net_count():
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        regions = {n: l2n.make_layer(ly.layer(n, 0), str(n)) for n in (8, 19, 10, 29, 30)}
        for n in regions.values():
            l2n.connect(n)
        for a, v, b in ((8, 19, 10), (10, 29, 30)):
            l2n.connect(regions[a], regions[v])
            l2n.connect(regions[v], regions[b])
        l2n.extract_netlist()
        return len(list(l2n.netlist().circuit_by_name("slice").each_net()))

    assert net_count() == 2
    assert SHORT.short_nets(ly, top, "VDD", "VDDH") == 30
    assert net_count() == 1


# ---- DRC twins: width and space rules at the limit (clean) and one grid step under ----------
# Per layer (deck tables 5.16 Metal1, 5.17 Metaln): width rule, space rule, least area rule.
RULE_LAYERS = [((8, 0), "M1.a", "M1.b", "M1.d"), ((10, 0), "M2.a", "M2.b", "M2.d")]
# Pairs stand this far apart: twice the widest space rule of these layers (M1.f / M2.f, which
# applies only to lines wider than 10 um), so no rule sees two pairs together.
APART_RULES = ("M1.f", "M2.f")


@dataclass(frozen=True)
class LinePair:
    """Two parallel vertical lines on one layer: the left `left_nm` wide, the right `right_nm`,
    `space_nm` apart, both `length_nm` long."""
    layer: tuple
    left_nm: int
    right_nm: int
    space_nm: int
    length_nm: int


def draw_line_pairs(out_gds, top_name: str, pairs: list, apart_nm: int) -> list:
    """One cell holding the pairs left to right, `apart_nm` between neighbours; returns each
    pair's bounding box in um (left, bottom, right, top), in the pairs' order. Integer nm."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    x, boxes = 0, []
    for p in pairs:
        li = ly.layer(*p.layer)
        top.shapes(li).insert(db.Box(x, 0, x + p.left_nm, p.length_nm))
        x2 = x + p.left_nm + p.space_nm
        top.shapes(li).insert(db.Box(x2, 0, x2 + p.right_nm, p.length_nm))
        boxes.append((x * ly.dbu, 0.0, (x2 + p.right_nm) * ly.dbu, p.length_nm * ly.dbu))
        x = x2 + p.right_nm + apart_nm
    ly.write(str(out_gds))
    return boxes


def _ceil_to(value: int, step: int) -> int:
    return -(-value // step) * step


def rule_twin_pairs(under: bool) -> list:
    """[(rule id, LinePair)], one width and one space slot per layer. All at their rules; with
    `under`, each slot one grid step under its own rule (the width slot's left line, the space
    slot's gap). Lines are twice the least area (M1.d / M2.d) long at the narrowest width."""
    g = grid_nm()
    out = []
    for layer, width, space, area in RULE_LAYERS:
        a, b = rule_nm(width), rule_nm(space)
        area_nm2 = round(rule_um(area) * 1e6)
        length = _ceil_to(-(-2 * area_nm2 // (a - g)), g)
        out.append((width, LinePair(layer, a - g if under else a, a, b, length)))
        out.append((space, LinePair(layer, a, a, b - g if under else b, length)))
    return out


def _rule_twin_drc(under: bool, work):
    pairs = rule_twin_pairs(under)
    gds = work / f"rule_twins_{'under' if under else 'at'}.gds"
    apart = 2 * max(rule_nm(r) for r in APART_RULES)
    boxes = draw_line_pairs(gds, "rule_twins", [p for _, p in pairs], apart)
    return pairs, boxes, drc.run_drc(gds, "rule_twins")


@pytest.fixture(scope="module")
def rule_twins(work):
    """Both kit DRC runs (at and under) side by side: 2 workers."""
    kit_root()
    with ThreadPoolExecutor(2) as pool:
        jobs = {under: pool.submit(_rule_twin_drc, under, work) for under in (False, True)}
        return {under: f.result() for under, f in jobs.items()}


def test_rule_twin_dimensions():
    """The twins are what they claim: integer nm on the kit grid, the at-layout exactly at each
    rule, the under-layout one grid step (5 nm) under the slot's own rule and at every other."""
    g = grid_nm()
    assert g == 5
    at, under = rule_twin_pairs(False), rule_twin_pairs(True)
    assert [r for r, _ in at] == ["M1.a", "M1.b", "M2.a", "M2.b"]
    for (rule, p), (_, q) in zip(at, under):
        layer, width, space, _ = next(x for x in RULE_LAYERS if rule in x)
        assert (p.left_nm, p.right_nm, p.space_nm) == (rule_nm(width), rule_nm(width), rule_nm(space))
        for v in (q.left_nm, q.right_nm, q.space_nm, q.length_nm):
            assert isinstance(v, int) and v % g == 0
        if rule == width:
            assert (q.left_nm, q.right_nm, q.space_nm) == (p.left_nm - g, p.right_nm, p.space_nm)
        else:
            assert (q.left_nm, q.right_nm, q.space_nm) == (p.left_nm, p.right_nm, p.space_nm - g)


def test_drc_rule_twins_at_the_limit_are_clean(rule_twins):
    pairs, boxes, res = rule_twins[False]
    assert len(boxes) == len(pairs) == 4
    assert res.clean, f"{res.total} markers at the limit: {dict(res.counts)} in {res.run_dir}"


def test_drc_rule_twins_under_the_limit_name_their_rule(rule_twins):
    """One marker per slot, of the slot's own rule, lying on that slot's pair."""
    pairs, boxes, res = rule_twins[True]
    assert res.counts == {rule: 1 for rule, _ in pairs}, f"{dict(res.counts)} in {res.run_dir}"
    eps = 1e-6
    for (rule, _), (l, b, r, t) in zip(pairs, boxes):
        on_slot = [m for m in res.markers if m.category == rule and
                   l - eps <= m.bbox_um[0] and m.bbox_um[2] <= r + eps and
                   b - eps <= m.bbox_um[1] and m.bbox_um[3] <= t + eps]
        assert len(on_slot) == 1, (rule, (l, b, r, t), res.markers)


# ---- the only-contact fault's choice, on a drawn three-transistor layout -------------------

def _nmos(top, ly, x: int, nets: dict):
    """One thin-oxide NMOS finger at x (nm): Activ 1000 x 400, a GatPoly finger with a pad
    above it, one Cont each on source, drain and pad, each under its own labelled Metal1."""
    box = lambda l, b, r, t: db.Box(x + l, b, x + r, t)
    top.shapes(ly.layer(*planted.ACTIV)).insert(box(0, 0, 1000, 400))
    top.shapes(ly.layer(*planted.GATPOLY)).insert(box(435, -180, 565, 600))
    top.shapes(ly.layer(*planted.GATPOLY)).insert(box(400, 600, 600, 900))
    for term, (l, b) in {"S": (100, 120), "D": (740, 120), "G": (420, 670)}.items():
        top.shapes(ly.layer(*planted.CONT)).insert(box(l, b, l + 160, b + 160))
        top.shapes(ly.layer(8, 0)).insert(box(l - 40, b - 40, l + 200, b + 200))
        top.shapes(ly.layer(8, 25)).insert(db.Text(nets[term], db.Trans(x + l + 80, b + 80)))


def test_only_contact_skips_fingers_in_parallel():
    """Two fingers in parallel (same gate, source and drain nets) and a third transistor of its
    own: every Cont is the only one of its piece, but removing one of the pair's leaves its
    twin doing the job, so only the third transistor's three contacts are candidates; of
    those (equal gate area) the lowest, then leftmost goes: its source contact."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("three")
    _nmos(top, ly, 0, {"S": "VSS", "D": "Y", "G": "A"})
    _nmos(top, ly, 2000, {"S": "VSS", "D": "Y", "G": "A"})
    _nmos(top, ly, 4000, {"S": "VSS", "D": "Z", "G": "B"})
    choice = ONLY_CONTACT.only_contact(ly, top)
    assert choice.candidates == 3, choice
    assert choice.lost == [("nlv", "B", ("VSS", "Z"))], choice
    assert (choice.piece, choice.net, choice.contact) == ("diffusion", "VSS", db.Box(4100, 120, 4260, 280))
    n_cont = top.shapes(ly.layer(*planted.CONT)).size()
    ONLY_CONTACT.drop_only_contact(ly, top)
    assert top.shapes(ly.layer(*planted.CONT)).size() == n_cont - 1
