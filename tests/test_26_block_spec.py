"""The block against the written spec (spec/signoff.toml), without running the flow: the SDC
the plan writes (flow/block/plan.py) and its STA corners, read by the tests' own code
(tests/sdc_spec.py), equal the spec; a twin spec with one value changed makes each
comparison fail, naming the value. test_25 compares what the routed run used (6_final.sdc,
each corner's STA log) the same way.
"""
import re
import tomllib
from pathlib import Path

import pytest

import sdc_spec
from flow import cells
from flow import liberty_check as lc
from flow.block import plan
from flow.kit import REPO

SPEC = REPO / "spec/signoff.toml"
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
        text = re.sub(r"//[^\n]*", "", verilog.read_text())
        insts = re.findall(r"^[ \t]*(ls_\w+)\s+\w+\s*\(", text, re.M)
        return [_lef_um(REPO / f"build/lib/lef/{c}.lef",
                        rf"MACRO\s+{c}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)") for c in insts]

    fp = plan.floorplan(PLATFORM)
    col = sizes(sdc_spec.BLOCK_V)
    x0, y0, x1, y1 = fp.core
    assert y1 - y0 == sum(h for _, h in col)
    assert fp.rows * site[1] == y1 - y0 and fp.rows == 12      # six two-row slices
    assert x1 - x0 > max(w for w, _ in col)
    assert all(v % site[0] == 0 for v in (x0, x1)) and all(v % site[1] == 0 for v in (y0, y1))
    assert fp.die[0] < x0 and fp.die[1] < y0 and fp.die[2] > x1 and fp.die[3] > y1
    # a seventh slice: one instance line, two more rows
    v = tmp_path / "ls_block.v"
    v.write_text(sdc_spec.BLOCK_V.read_text().replace(
        "endmodule", "  ls_up_x1 lsx (.A(cnt[0]), .X(q_hv[0]));\nendmodule"))
    fp7 = plan.floorplan(PLATFORM, v)
    assert fp7.core[3] - fp7.core[1] == sum(h for _, h in sizes(v)) == y1 - y0 + col[0][1]


def test_pins_follow_the_recipe_domains():
    """Ports on a slice pin of the VDDH domain (the 3.3 V output of an up shifter, the 3.3 V
    input of a down shifter) on the right and their nets dont_touch; the rest on the left."""
    ports, drivers, sinks = sdc_spec.design()
    hv = {p for p, d in ports.items() if d == "output" and p in drivers} | sdc_spec.hv_inputs()
    left, right, nets = plan.io_pins()
    assert set(right) == hv and "en_hv" in right
    assert set(left) == set(ports) - hv and "en" not in left + right
    assert hv <= set(nets) and "en" not in nets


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


def test_plan_refuses_an_instance_of_no_registry_cell():
    """ls_block.v's ls_dn_x1 with a registry that lacks it: the plan names it instead of
    dropping the slice and calling en_hv a 1.2 V input."""
    reg = [c for c in cells.names() if c != "ls_dn_x1"]
    for call in (lambda: plan.column(registry=reg), lambda: plan.sdc_text(SPEC, registry=reg),
                 lambda: plan.io_pins(registry=reg)):
        with pytest.raises(plan.PlanError, match=r"ls_en of ls_dn_x1, which is no registry cell"):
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
