"""The block against the written spec (spec/signoff.toml), without running the flow: the SDC
the plan writes (flow/block/plan.py) and its STA corners, read by the tests' own code
(tests/sdc_spec.py), equal the spec; a twin spec with one value changed makes each
comparison fail, naming the value. test_25 compares what the routed run used (6_final.sdc,
each corner's STA log) the same way.

The latches' 3.3 V clock (clk_hv: ls_clk's X on the ls_dlat_x1 enables) is a 3.3 V net like
the slices' 3.3 V ports: the plan marks it dont_touch, and the tests' own netlist check
(sdc_spec.netlist_hv_misses, which test_25 runs on the routed 6_final.v) passes a netlist
with the block's slice connections and a 1.2 V clock buffer on clk, and fails its twins: a
clock buffer splitting clk_hv, a buffer hanging on it, a buffer on a latch's 3.3 V output.

The block uses every registry cell: ls_block.v uses each; a copy without one cell's
instances, a registry with one cell more, and the shared case c-block-every-cell (ls_up_x1's
instances made ls_up_x4; run_block.py stops at the plan) are refused, each missing cell named.
"""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import sdc_spec
from flow import cells, comments
from flow import liberty_check as lc
from flow.block import plan, run_block
from flow.kit import REPO, SHARED

SPEC = REPO / "spec/signoff.toml"
SOURCE = SHARED / "spec/signoff.toml"   # the spec SPEC copies (test_02)
PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")


def twin(tmp_path, section, key, value, corner=None):
    """A copy of the spec with one value changed (in [section], or in the [[corner]] named
    `corner`); the text is edited, the rest of the file kept as it is."""
    text = SPEC.read_text()
    if corner:
        start = text.index(f'name        = "{corner}"')
        end = text.find("[[corner]]", start)
        end = len(text) if end < 0 else end
        block = text[start:end]
        new = re.sub(rf"^{key}\s*=.*$", f"{key} = {value}", block, count=1, flags=re.M)
        text = text[:start] + new + text[end:]
    else:
        start = text.index(f"[{section}]")
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end
        block = text[start:end]
        new = re.sub(rf"^{key}\s*=.*$", f"{key} = {value}", block, count=1, flags=re.M)
        text = text[:start] + new + text[end:]
    assert new != block, (section, corner, key)
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    tomllib.loads(text)
    return path


def test_plan_sdc_is_the_spec():
    text = plan.sdc_text(SPEC)
    assert sdc_spec.sdc_misses(text, SPEC) == []
    # what the plan writes by default (from the project's copy) against the shared spec
    assert sdc_spec.sdc_misses(plan.sdc_text(), SOURCE) == []
    got = sdc_spec.read_sdc(text)
    ports, drivers, _ = sdc_spec.design()
    # every output has its load, every non-clock input its delay: nothing is left out
    assert {k[1] for k in got if k[0] == "load"} == {p for p, d in ports.items() if d == "output"}
    assert len(drivers) == len([p for p, d in ports.items() if d == "output"])
    # the 3.3 V input (a port on ls_dn_x1's A, a VDDH pin): the spec's transition and input
    # delay, no 1.2 V driving cell
    spec = tomllib.loads(SPEC.read_text())
    assert sdc_spec.hv_inputs() == {"en_hv"}
    assert got[("input_transition", "en_hv")] == spec["io"]["hv_input_transition_ns"]
    assert got[("input_delay", "en_hv")] == (spec["io"]["input_delay_ns"], spec["clock"]["name"])
    assert ("driving_cell", "en_hv") not in got
    # the latches' 3.3 V outputs (ls_dlat_x1, an x1 drive): the x1 load and the output delay
    for port in ("q_lat_hv[0]", "q_lat_hv[1]"):
        assert got[("load", port)] == spec["io"]["hv_output_load_pf"], port
        assert got[("output_delay", port)] == (spec["io"]["output_delay_ns"], spec["clock"]["name"])


# ---- floorplan and pins -----------------------------------------------------------------

def _lef_um(path: Path, pattern: str) -> tuple:
    m = re.search(pattern, path.read_text(), re.S)
    assert m, (path, pattern)
    return round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000)


def test_floorplan_core_is_the_column(tmp_path):
    """The core is as tall as the column (the slices' LEF heights summed, read here): the
    column runs the core's full height; its edges lie on the CoreSite grid, and it is wider
    than the widest slice. One more instance line in ls_block.v adds that slice's rows."""
    site = _lef_um(PLATFORM / "lef/sg13g2_stdcell.lef",
                   r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)")

    def sizes(verilog):
        text = comments.strip(verilog.read_text(), str(verilog))
        insts = re.findall(r"^[ \t]*(ls_\w+)\s+\w+\s*\(", text, re.M)
        return [_lef_um(REPO / f"build/lib/lef/{c}.lef",
                        rf"MACRO\s+{c}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)") for c in insts]

    fp = plan.floorplan(PLATFORM)
    col = sizes(sdc_spec.BLOCK_V)
    x0, y0, x1, y1 = fp.core
    assert y1 - y0 == sum(h for _, h in col)
    assert fp.rows * site[1] == y1 - y0 and fp.rows == 18      # nine two-row slices
    assert x1 - x0 > max(w for w, _ in col)
    assert all(v % site[0] == 0 for v in (x0, x1)) and all(v % site[1] == 0 for v in (y0, y1))
    assert fp.die[0] < x0 and fp.die[1] < y0 and fp.die[2] > x1 and fp.die[3] > y1
    # a tenth slice: one instance line, two more rows
    v = tmp_path / "ls_block.v"
    v.write_text(sdc_spec.BLOCK_V.read_text().replace(
        "endmodule", "  ls_up_x1 lsx (.A(cnt[0]), .X(q_hv[0]));\nendmodule"))
    fp10 = plan.floorplan(PLATFORM, v)
    assert fp10.core[3] - fp10.core[1] == sum(h for _, h in sizes(v)) == y1 - y0 + col[0][1]


def test_pins_follow_the_recipe_domains():
    """Ports on a slice pin of the VDDH domain (the 3.3 V output of an up shifter or a
    latch, the 3.3 V input of a down shifter) on the right and their nets dont_touch; the
    rest on the left; the latches' 3.3 V clock (no port) dont_touch, the core clock not."""
    ports, drivers, sinks = sdc_spec.design()
    hv = {p for p, d in ports.items() if d == "output" and p in drivers} | sdc_spec.hv_inputs()
    left, right, nets = plan.io_pins()
    assert set(right) == hv and {"en_hv", "q_lat_hv[0]", "q_lat_hv[1]"} <= set(right)
    assert set(left) == set(ports) - hv and "en" not in left + right and "clk" in left
    assert hv <= set(nets) and "en" not in nets and "clk" not in nets
    assert set(nets) == set(sdc_spec.hv_nets()) and "clk_hv" in nets


SDC_TWINS = [
    ("clock", "period_ns", "10.5", "('clock', 'clk')"),
    ("clock", "setup_uncertainty_ns", "0.11", "'setup'"),
    ("clock", "hold_uncertainty_ns", "0.06", "'hold'"),
    ("io", "input_delay_ns", "2.1", "'input_delay'"),
    ("io", "output_delay_ns", "1.9", "'output_delay'"),
    ("io", "driving_cell", '"sg13g2_buf_2"', "'driving_cell'"),
    ("io", "hv_output_load_pf", "0.021", "'load'"),
    ("io", "hv_output_load_x4_pf", "0.19", "'load', 'q_hv[4]'"),
    ("io", "hv_input_transition_ns", "0.45", "'input_transition', 'en_hv'"),
    ("derate", "cell_early", "0.94", "'cell', 'early'"),
    ("derate", "cell_late", "1.06", "'cell', 'late'"),
    ("derate", "net_early", "0.96", "'net', 'early'"),
    ("derate", "net_late", "1.04", "'net', 'late'"),
    ("limits", "max_transition_ns", "0.9", "'transition'"),
    ("limits", "max_capacitance_pf", "0.25", "'capacitance'"),
    ("limits", "max_fanout", "9", "'fanout'"),
]


@pytest.mark.parametrize("section,key,value,word", SDC_TWINS,
                         ids=[f"{s}.{k}" for s, k, _, _ in SDC_TWINS])
def test_sdc_twin_spec_fails(tmp_path, section, key, value, word):
    """The SDC written from the real spec, held against a spec with one value changed, fails
    on that value alone; the SDC written from the twin passes against the twin."""
    path = twin(tmp_path, section, key, value)
    misses = sdc_spec.sdc_misses(plan.sdc_text(SPEC), path)
    assert misses and all(word in m for m in misses), misses
    assert sdc_spec.sdc_misses(plan.sdc_text(path), path) == []


@pytest.mark.parametrize("line", [
    "set_multicycle_path 0 -setup -to [get_pins {lat0/D}]",
    "set_max_time_borrow 0.5 [get_pins {lat0/D lat1/D}]",
    "set_false_path -to [get_ports {q_lat_hv[0]}]",
])
def test_sdc_with_an_exception_fails(line):
    """The spec gives the latches no exception (the capture window is the one clk's rising
    edge opens and its falling edge closes, as OpenSTA takes it by default): an SDC with a
    multicycle path, a time-borrow limit or a false path added fails, naming the command."""
    misses = sdc_spec.sdc_misses(plan.sdc_text(SPEC) + line + "\n", SPEC)
    assert len(misses) == 1 and f"'command', '{line.split()[0]}'" in misses[0], misses


def test_sdc_reader_reads_write_sdc_form():
    """OpenSTA's write_sdc form (what the flow hands to STA as 6_final.sdc) reads the same."""
    ours = plan.sdc_text(SPEC)
    theirs = "\n".join([
        "create_clock -name clk -period 10.0000 [get_ports {clk}]",
        "set_propagated_clock [get_clocks {clk}]",
        "set_clock_uncertainty -setup 0.1000 [get_clocks {clk}]",
        "set_clock_uncertainty -hold 0.0500 [get_clocks {clk}]",
        "set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]",
        "set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_hv}]",
        "set_load -pin_load 0.2000 [get_ports {q_hv[4]}]",
        "set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 "
        "-input_transition_fall 0.0000 [get_ports {rst_n}]",
        "set_input_transition 0.5000 [get_ports {en_hv}]",
        "set_timing_derate -early 0.9500",
        "set_max_fanout 8.0000 [current_design]",
    ])
    a, b = sdc_spec.read_sdc(ours), sdc_spec.read_sdc(theirs)
    for key in b:
        if key[0] == "derate":
            continue              # without -cell_delay/-net_delay: both kinds
        assert a[key] == b[key], (key, a[key], b[key])
    assert b[("derate", "cell", "early")] == b[("derate", "net", "early")] == 0.95


# ---- corner / library / RC pairs -------------------------------------------------------

def header(path: Path, key: str) -> float:
    """A library-level simple attribute read from the head of a (large) Liberty file."""
    with open(path) as f:
        head = f.read(20000)
    m = re.search(rf"^\s*{key}\s*:\s*([-\d.]+)\s*;", head, re.M)
    assert m, (path, key)
    return float(m.group(1))


def corner_misses(corners, spec_path) -> list:
    s = tomllib.loads(Path(spec_path).read_text())
    want = {c["name"]: c for c in s["corner"]}
    misses = []
    if [c.name for c in corners] != list(want):
        misses.append(f"corners {[c.name for c in corners]} != spec {list(want)}")
    masters = sdc_spec.slice_cells()
    for c in corners:
        w = want.get(c.name)
        if w is None:
            continue
        if c.stdcell_lib.name != f"{w['stdcell_lib']}.lib":
            misses.append(f"{c.name}: stdcell {c.stdcell_lib.name}, spec {w['stdcell_lib']}")
        if c.rc.name != w["rc"]:
            misses.append(f"{c.name}: RC {c.rc.name}, spec {w['rc']}")
        if header(c.stdcell_lib, "nom_voltage") != w["vdd"] or \
                header(c.stdcell_lib, "nom_temperature") != w["temperature"]:
            misses.append(f"{c.name}: {c.stdcell_lib.name} is not at {w['vdd']} V {w['temperature']} C")
        if sorted(p.name for p in c.slice_libs) != [f"{m}_{c.name}.lib" for m in masters]:
            misses.append(f"{c.name}: slice libs {[p.name for p in c.slice_libs]}")
        for p in c.slice_libs:
            lib = lc.parse(p)
            vmap = {a[0]: float(a[1]) for a in lib.complex_attr("voltage_map")}
            if (vmap.get("VDD"), vmap.get("VDDH"), float(lib.simple["nom_temperature"])) != \
                    (w["vdd"], w["vddh"], w["temperature"]):
                misses.append(f"{c.name}: {p.name} is at {vmap} {lib.simple['nom_temperature']} C")
    return misses


def test_sta_corners_are_the_spec():
    corners = plan.sta_corners(PLATFORM, SPEC)
    assert corner_misses(corners, SPEC) == []
    assert corner_misses(plan.sta_corners(PLATFORM), SOURCE) == []
    assert all(str(p).startswith(str(REPO / "build/lib/lib")) for c in corners for p in c.slice_libs)


CORNER_TWINS = [
    ("slow", "stdcell_lib", '"sg13g2_stdcell_slow_1p35V_125C"', "stdcell"),
    ("fast", "temperature", "-55.0", "fast"),
    ("typ", "vddh", "3.0", "typ"),
    ("typ", "rc", '"IHP_rcx_patterns.rules"', "RC"),
]


@pytest.mark.parametrize("corner,key,value,word", CORNER_TWINS,
                         ids=[f"{c}.{k}" for c, k, _, _ in CORNER_TWINS])
def test_corner_twin_spec_fails(tmp_path, corner, key, value, word):
    path = twin(tmp_path, None, key, value, corner=corner)
    misses = corner_misses(plan.sta_corners(PLATFORM, SPEC), path)
    assert misses and all(word in m for m in misses), misses


@pytest.mark.parametrize("cell,inst", [("ls_dn_x1", "ls_en"), ("ls_dlat_x1", "lat0")])
def test_plan_refuses_an_instance_of_no_registry_cell(cell, inst):
    """ls_block.v's ls_dn_x1 (or ls_dlat_x1) with a registry that lacks it: the plan names it
    instead of dropping the slice and calling en_hv a 1.2 V input (q_lat_hv an output of no
    slice)."""
    reg = [c for c in cells.names() if c != cell]
    for call in (lambda: plan.column(registry=reg), lambda: plan.sdc_text(SPEC, registry=reg),
                 lambda: plan.io_pins(registry=reg)):
        with pytest.raises(plan.PlanError, match=rf"{inst} of {cell}, which is no registry cell"):
            call()


def test_plan_refuses_what_the_spec_does_not_give(tmp_path):
    """A drive with no load key in the spec, and corners naming two RC files, are errors."""
    text = SPEC.read_text().replace("hv_output_load_x4_pf", "hv_output_load_x8_pf")
    path = tmp_path / "no_x4.toml"
    path.write_text(text)
    with pytest.raises(plan.PlanError, match="hv_output_load_x4_pf"):
        plan.sdc_text(path)
    two_rc = twin(tmp_path, None, "rc", '"IHP_rcx_patterns.rules"', corner="fast")
    with pytest.raises(plan.PlanError, match="one SPEF"):
        plan.sta_corners(PLATFORM, two_rc)


# ---- the 3.3 V nets in a netlist: no 1.2 V cell, no clock buffer -------------------------

def slice_netlist(extra: str = "", edit=None) -> str:
    """A gate-level netlist with the block's slice connections (from ls_block.v), the core
    clock buffered by a 1.2 V clock buffer on its way to ls_clk's A (allowed: clk is a 1.2 V
    net), plus `extra` cells; `edit` (old, new) changes one connection text."""
    lines = ["module ls_block (clk);", " input clk;",
             " sg13g2_buf_2 clkbuf_0_clk (.A(clk), .X(clknet_0_clk));"]
    for cell, inst, pins in sdc_spec._instances():
        conn = ", ".join(f".{p}({'clknet_0_clk' if (cell, p, n) == ('ls_up_x4', 'A', 'clk') else n})"
                         for p, n in pins)
        lines.append(f" {cell} {inst} ({conn});")
    text = "\n".join(lines + [extra, "endmodule", ""])
    if edit:
        assert edit[0] in text, edit
        text = text.replace(edit[0], edit[1], 1)
    return text


def test_netlist_hv_check_passes_the_block_connections():
    text = slice_netlist()
    assert "clknet_0_clk" in text and "clk_hv" in text
    assert sdc_spec.netlist_hv_misses(text) == []
    # a 1.2 V buffer on a counter bit is no 3.3 V net's business
    assert sdc_spec.netlist_hv_misses(slice_netlist(
        " sg13g2_buf_1 place3 (.A(cnt[1]), .X(net3));",
        (".D(cnt[1])", ".D(net3)"))) == []


HV_NET_TWINS = [
    ("clock buffer splitting clk_hv", " sg13g2_buf_4 clkbuf_hv (.A(clk_hv), .X(clk_hv_buf));",
     (".CLK(clk_hv)", ".CLK(clk_hv_buf)"), "clk_hv"),
    ("buffer hanging on clk_hv", " sg13g2_buf_1 load_hv (.A(clk_hv), .X(n9));", None, "clk_hv"),
    ("buffer on a latch output", " sg13g2_buf_1 obuf (.A(q_lat_hv_0), .X(q_lat_hv[0]));",
     (".Q(q_lat_hv[0])", ".Q(q_lat_hv_0)"), "q_lat_hv[0]"),
]


@pytest.mark.parametrize("what,extra,edit,net", HV_NET_TWINS, ids=[w for w, *_ in HV_NET_TWINS])
def test_netlist_hv_check_fails_a_buffer_on_a_hv_net(what, extra, edit, net):
    misses = sdc_spec.netlist_hv_misses(slice_netlist(extra, edit))
    assert len(misses) == 1 and misses[0].startswith(f"{net}:"), misses


def test_netlist_hv_check_fails_an_unread_netlist():
    assert sdc_spec.netlist_hv_misses("module ls_block (clk);\nendmodule\n")


# ---- run_block's judgement of the latch checks and the 3.3 V nets -------------------------

LATCH_LOG = """\
STA-CHECK setup_falling lat0/D lat0/CLK: slack 5.244227 path_slack 0.049599 borrow 0.000000 max_borrow 5.194628 open_edge clk ^ 0.000000
STA-CHECK hold_falling lat0/D lat0/CLK: slack 4.230550 edge clk v 5.000000
STA-CHECK min_pulse_width lat0/CLK lat0/CLK: slack 5.12
"""
LATCH_CHECKS = ["setup_falling lat0/D lat0/CLK", "hold_falling lat0/D lat0/CLK",
                "min_pulse_width lat0/CLK lat0/CLK"]
LATCH_TWINS = [
    ("setup margin just past", "slack 5.244227 path", "slack -0.000001 path", False),
    ("setup margin just inside", "slack 5.244227 path", "slack 0.000000 path", True),
    ("latch path just past", "path_slack 0.049599", "path_slack -0.000001", False),
    ("latch path just inside", "path_slack 0.049599", "path_slack 0.000000", True),
    ("window opened by the falling edge", "open_edge clk ^", "open_edge clk v", False),
    ("window opened by another clock", "open_edge clk ^", "open_edge clk_hv ^", False),
    ("hold just past", "slack 4.230550 edge", "slack -0.000001 edge", False),
    ("hold just inside", "slack 4.230550 edge", "slack 0.000000 edge", True),
    ("hold against the rising edge", "edge clk v", "edge clk ^", False),
    ("pulse width just past", "slack 5.12\n", "slack -0.01\n", False),
    ("pulse width just inside", "slack 5.12\n", "slack 0.0\n", True),
    ("setup untimed", "STA-CHECK setup_falling lat0/D lat0/CLK: slack 5.244227",
     "STA-CHECK setup_falling lat0/D lat0/CLK: untimed X", False),
    ("hold line missing", "STA-CHECK hold_falling", "STA-CHECKX hold_falling", False),
]


def test_run_block_latch_checks_pass_the_log():
    ok, detail = run_block.latch_checks(LATCH_LOG, LATCH_CHECKS, "clk")
    assert ok and len(detail) == 3, detail
    assert detail[0].startswith("lat0/D setup_falling 5.244 to the closing edge"), detail


@pytest.mark.parametrize("what,old,new,passes", LATCH_TWINS, ids=[w for w, *_ in LATCH_TWINS])
def test_run_block_latch_checks_twins(what, old, new, passes):
    assert old in LATCH_LOG, old
    ok, detail = run_block.latch_checks(LATCH_LOG.replace(old, new, 1), LATCH_CHECKS, "clk")
    assert ok is passes, (what, detail)


def test_run_block_hv_net_check(tmp_path):
    """run_block's own check of the routed netlist's 3.3 V nets passes the block's slice
    connections and fails each buffer twin (the tests' netlist check sees the same)."""
    col = run_block.column()
    good = tmp_path / "good.v"
    good.write_text(slice_netlist())
    rep = run_block.Report()
    run_block.hv_nets_unbuffered(good, col, rep)
    assert not rep.failed, rep.lines
    for what, extra, edit, net in HV_NET_TWINS:
        bad = tmp_path / "bad.v"
        bad.write_text(slice_netlist(extra, edit))
        rep = run_block.Report()
        run_block.hv_nets_unbuffered(bad, col, rep)
        assert rep.failed and "FAIL  3.3 V nets unbuffered" in rep.lines[-1], what
        assert f" {net}: ls_block.v" in rep.lines[-1] or f": {net}: ls_block.v" in rep.lines[-1], \
            (what, rep.lines)
    rep = run_block.Report()
    run_block.hv_nets_unbuffered(tmp_path / "missing.v", col, rep)
    assert rep.failed


# ---- the block uses every registry cell --------------------------------------------------

def _without(cell: str, tmp_path) -> Path:
    """ls_block.v with every instance of `cell` deleted (its nets left dangling: the plan
    must refuse the block before it reads them)."""
    text = plan.VERILOG.read_text()
    new, n = re.subn(rf"^[ \t]*{cell}\s+\w+\s*\([^;]*\)\s*;[ \t]*\n", "", text, flags=re.M)
    assert n >= 1, cell
    path = tmp_path / f"ls_block_no_{cell}.v"
    path.write_text(new)
    return path


def test_every_registry_cell_has_an_instance():
    col = plan.column()
    assert {sl.cell for sl in col} == set(cells.names())


@pytest.mark.parametrize("cell", cells.names())
def test_plan_refuses_a_block_without_a_registry_cell(tmp_path, cell):
    """ls_block.v with one registry cell's instances deleted: the plan names that cell, and
    only it, in column, sdc_text, io_pins and floorplan."""
    v = _without(cell, tmp_path)
    for call in (lambda: plan.column(v), lambda: plan.sdc_text(SPEC, v),
                 lambda: plan.io_pins(v), lambda: plan.floorplan(PLATFORM, v)):
        with pytest.raises(plan.PlanError, match=rf"registry cell {cell} with no instance") as e:
            call()
        assert not any(c in str(e.value) for c in cells.names() if c != cell), e.value


@pytest.mark.parametrize("comment", ["//", "/*"])
def test_commented_out_instance_is_not_in_the_block(tmp_path, comment):
    """Every ls_up_x1 instance commented out (line comments, or one block comment around
    each): the plan names ls_up_x1, as when the lines are gone."""
    text = plan.VERILOG.read_text()
    pat = re.compile(r"^([ \t]*ls_up_x1\s+\w+\s*\([^;]*\)\s*;)", re.M)
    if comment == "//":
        new, n = pat.subn(lambda m: "\n".join("// " + l for l in m.group(1).split("\n")), text)
    else:
        new, n = pat.subn(lambda m: "/* " + m.group(1) + " */", text)
    assert n >= 1
    v = tmp_path / "ls_block.v"
    v.write_text(new)
    with pytest.raises(plan.PlanError, match="registry cell ls_up_x1 with no instance"):
        plan.column(v)


def test_shared_case_block_comment_names_only_the_cell_commented_out():
    """The shared case c-block-comment: only the ls_dn_x1 line in /* */, below a line comment
    that holds "cells/*.recipe". Verilog's rules (flow.comments): that `/*` opens nothing, so
    the plan names ls_dn_x1 alone; a missing case file fails (no skip)."""
    case = SHARED / "cases/c-block-comment/ls_block_dn_in_block_comment.v"
    assert case.is_file(), f"{case} missing"
    with pytest.raises(plan.PlanError, match="registry cell ls_dn_x1 with no instance") as e:
        plan.column(case)
    assert "ls_up_x1" not in str(e.value), e.value


# The comment rules on every instance: what each block holds (the column's instance names).
# Each text: the demo's instance lines kept, one comment form put around or before them.
COMMENT_FORMS = {
    # a line comment holding "/*": opens nothing, every instance stays
    "slash_star_in_line_comment": ("// see cells/*.recipe\n", "", None),
    # a line comment holding "*/" then a block comment: the block comment still ends at its own */
    "star_slash_in_line_comment": ("// a */ b\n/* gone\n", " */\n", "all"),
    # a block comment holding "//": the line after the block comment is not commented out
    "line_comment_in_block_comment": ("/* a // b */\n", "", None),
}


@pytest.mark.parametrize("form", sorted(COMMENT_FORMS))
def test_plan_reads_comments_as_verilog_does(tmp_path, form):
    """Each form around the whole column: the plan keeps every instance (None) or none
    ("all", every registry cell named)."""
    before, after, gone = COMMENT_FORMS[form]
    text = plan.VERILOG.read_text()
    pat = re.compile(r"^[ \t]*\w+\s+\w+\s*\(\s*\.[^;]*\)\s*;", re.M)
    found = list(pat.finditer(text))
    assert found
    a, b = found[0].start(), found[-1].end()
    v = tmp_path / "ls_block.v"
    v.write_text(text[:a] + before + text[a:b] + after + text[b:])
    if gone is None:
        assert [s.inst for s in plan.column(v)] == [s.inst for s in plan.column()]
    else:
        with pytest.raises(plan.PlanError, match="with no instance") as e:
            plan.column(v)
        assert all(c in str(e.value) for c in cells.names()), e.value


def test_plan_refuses_an_unterminated_block_comment(tmp_path):
    """A /* with no */ after it: a PlanError naming the file and the line it opens on, not a
    block that silently ends there."""
    text = plan.VERILOG.read_text()
    lines = text.splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if l.lstrip().startswith("ls_dn_x1"))
    v = tmp_path / "ls_block.v"
    v.write_text("".join(lines[:k]) + "/* never closed\n" + "".join(lines[k:]).replace("*/", ""))
    with pytest.raises(plan.PlanError, match=rf"ls_block.v:{k + 1}: a block comment"):
        plan.column(v)


def test_plan_names_every_registry_cell_left_out(tmp_path):
    """Two cells left out (one of them only in a registry the block has never heard of):
    both named, in order."""
    reg = cells.names() + ["ls_up_x1b"]
    a = sorted(reg)[0]
    v = _without(a, tmp_path)
    with pytest.raises(plan.PlanError,
                       match=rf"registry cells {', '.join(sorted([a, 'ls_up_x1b']))} with no"):
        plan.column(v, reg)
    with pytest.raises(plan.PlanError, match="registry cell ls_up_x1b with no instance"):
        plan.column(registry=reg)


def test_shared_case_block_without_ls_up_x1(tmp_path):
    """The shared case c-block-every-cell: the demo block with its ls_up_x1 instances made
    ls_up_x4. run_block.py refuses it at the plan, naming ls_up_x1, before ORFS runs; a
    missing case file fails (no skip)."""
    case = SHARED / "cases/c-block-every-cell/ls_block_no_ls_up_x1.v"
    assert case.is_file(), f"{case} missing"
    with pytest.raises(plan.PlanError, match="registry cell ls_up_x1 with no instance"):
        plan.column(case)
    p = subprocess.run([sys.executable, str(REPO / "flow/block/run_block.py"), "--verilog",
                        str(case), "--name", "block_every_cell_case"], cwd=REPO,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"^FAIL  block plan .*registry cell ls_up_x1 with no instance", p.stdout,
                     re.M), p.stdout
    assert "ORFS flow" not in p.stdout and "ls_block: FAIL" in p.stdout, p.stdout
