"""Routed ls_block (5-bit 1.2 V counter + a column of nine slices: four ls_up_x1 and one
ls_up_x4 driving the spec's x4 load, one ls_dn_x1 bringing the 3.3 V input en_hv to the
counter's enable, and one ls_up_x4 making the 3.3 V clock clk_hv of two ls_dlat_x1 that latch
counter bits 0 and 1 to q_lat_hv; the core as tall as the column) through ORFS ihp-sg13g2
and sign-off:
slice pins on routing tracks, route DRC 0, kit DRC clean, kit LVS match (transistor-level
slice CDL, fillers included), OpenSTA clean at every spec corner (setup and hold met, no
limit violated, every slice arc timed, the 3.3 V input's path through its slice timed, every
latch check timed), the routed netlist's 3.3 V nets free of any other cell.
Then what the run used, read by the tests' own code: the SDC the flow wrote (6_final.sdc,
what STA reads) equals the spec, each 3.3 V input got the spec's hv_input_transition_ns in
that SDC and in each corner's STA, whose worst setup path from it runs through the slice
pin it meets and on through the slice's output; each corner's STA read the spec's stdcell
Liberty and the slices' own of that corner, and the SPEF's RC model is the spec's. The
latches: at every corner each check of the recipe (setup_falling and hold_falling at D,
min_pulse_width of the enable) is timed with slack >= 0, the setup check in the window that
clk's rising edge opens (time 0) and its falling edge closes, the hold check against the
falling edge (half a period), D->Q and CLK->Q on timed max and min paths, and the clock
slice's arc timed through the latch checks' clock paths with the least of their slacks.
The routed 6_final.v passes the tests' own 3.3 V net check (sdc_spec.netlist_hv_misses);
its copy with a clock buffer splitting clk_hv fails it. Long: a few minutes with NUM_CORES=2.

Never skips: without the kit, the slice views or any tool, run_block.py exits non-zero and
this test fails. Uses the slice views that `make views` wrote (build/lib/..., cells/<cell>.cdl);
there is no stand-in.
"""
import re
import subprocess
import sys
import tomllib

import pytest

import sdc_spec
from flow.kit import REPO, RUNS, SHARED

# What the run used is compared with the shared spec, not with the project's copy the run read
# (test_02 holds the copy to it): an edited copy fails here too.
SPEC = SHARED / "spec/signoff.toml"
PLATFORM_LIB = "/opt/orfs/flow/platforms/ihp-sg13g2/lib"
CORNERS = [c["name"] for c in tomllib.loads(SPEC.read_text())["corner"]]
CHECKS = [
    "ORFS flow",
    "slice column placed",
    "slice pins on routing tracks",
    "detailed-route DRC",
    "top-level pin labels",
    "3.3 V nets unbuffered",
    "kit DRC",
    "write_cdl -include_fillers",
    "kit LVS",
    "RC model of 6_final.spef",
] + [f"OpenSTA {c} " for c in CORNERS]


@pytest.fixture(scope="module")
def block():
    p = subprocess.run([sys.executable, str(REPO / "flow/block/run_block.py")], cwd=REPO,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    print(out)
    return p, out, RUNS / "block"


def test_block_routed_and_signed_off(block):
    p, out, _ = block
    assert p.returncode == 0, out[-4000:]
    assert "ls_block: PASS" in p.stdout, out[-4000:]
    for name in CHECKS:
        assert f"PASS  {name}" in p.stdout, f"check '{name}' did not pass:\n{out[-4000:]}"
    assert "FAIL" not in p.stdout, out[-4000:]
    for c in CORNERS:
        line = re.search(rf"PASS  OpenSTA {c} .*setup WNS (\S+) ns, hold WNS (\S+) ns", p.stdout)
        assert line and float(line.group(1)) >= 0 and float(line.group(2)) >= 0, c


def test_run_used_the_spec(block):
    _, out, run = block
    res = run / "work/results/ihp-sg13g2/ls_block/base"
    sdc = res / "6_final.sdc"
    assert sdc.is_file(), out[-2000:]
    assert sdc_spec.sdc_misses(sdc.read_text(), SPEC) == []
    spec = tomllib.loads(SPEC.read_text())
    masters = sdc_spec.slice_cells()
    for c in spec["corner"]:
        log = (run / f"sta_{c['name']}.log").read_text()
        read = re.findall(r"^STA-LIB (\S+)$", log, re.M)
        want = [f"{PLATFORM_LIB}/{c['stdcell_lib']}.lib"] + \
            [str(REPO / f"build/lib/lib/{m}_{c['name']}.lib") for m in masters]
        assert read == want, (c["name"], read, want)
        assert re.search(r"^STA-SUMMARY wns_max", log, re.M), c["name"]
    rc = re.findall(r"RCX-0435\] Reading extraction model file (\S+)",
                    (run / "work/logs/ihp-sg13g2/ls_block/base/6_report.log").read_text())
    assert [r.rsplit("/", 1)[-1] for r in rc] == list({c["rc"] for c in spec["corner"]})


def test_run_timed_the_hv_inputs(block):
    """Each 3.3 V input port (on a slice input of the VDDH domain): 6_final.sdc gives it the
    spec's hv_input_transition_ns and input delay, every corner's STA saw that transition on
    the port, and its worst setup path enters the slice it meets and leaves by the slice's
    output, with setup and hold slack >= 0."""
    _, out, run = block
    spec = tomllib.loads(SPEC.read_text())
    tr, delay = spec["io"]["hv_input_transition_ns"], spec["io"]["input_delay_ns"]
    hv = sdc_spec.hv_inputs()
    assert hv, "ls_block.v has no 3.3 V input"
    got = sdc_spec.read_sdc(
        (run / "work/results/ihp-sg13g2/ls_block/base/6_final.sdc").read_text())
    _, _, sinks = sdc_spec.design()
    for port in sorted(hv):
        assert got[("input_transition", port)] == pytest.approx(tr, abs=1e-9), port
        assert got[("input_delay", port)] == (pytest.approx(delay, abs=1e-9), spec["clock"]["name"])
        cell, pin = sinks[port]
        for c in spec["corner"]:
            log = (run / f"sta_{c['name']}.log").read_text()
            m = re.search(rf"^STA-HVIN {re.escape(port)}: (.*?) slack (\S+) to (\S+) "
                          rf"hold_slack (\S+) to (\S+)$", log, re.M)
            assert m, (c["name"], port, out[-2000:])
            words = m.group(1).split()
            slews = dict(zip(words[::2], map(float, words[1::2])))
            assert len(slews) == 4 and all(v == pytest.approx(tr, abs=1e-6)
                                           for v in slews.values()), (c["name"], slews)
            assert float(m.group(2)) >= 0 and float(m.group(4)) >= 0, (c["name"], m.group(0))
            pins = re.search(rf"^STA-HVIN-PATH {re.escape(port)}: (.*)$", log, re.M).group(1).split()
            inst = pins[1].split("/")[0]
            assert pins[0] == port and pins[1] == f"{inst}/{pin}", (c["name"], pins)
            assert pins[2].startswith(f"{inst}/") and pins[2] != pins[1], (c["name"], pins)
            assert re.search(rf"^STA-ARC {re.escape(pins[1])}:{re.escape(pins[2])}: slack \S+ "
                             rf"hold_slack \S+$", log, re.M), (c["name"], pins)


def test_routed_hv_nets_unbuffered(block):
    """The routed netlist's 3.3 V nets (the latches' clock among them) join only the slice
    pins ls_block.v puts on them; the same netlist with a clock buffer splitting clk_hv fails."""
    _, out, run = block
    text = (run / "work/results/ihp-sg13g2/ls_block/base/6_final.v").read_text()
    assert sdc_spec.netlist_hv_misses(text) == [], out[-2000:]
    n = len(re.findall(r"\.CLK\(clk_hv\)", text))
    assert n == len(sdc_spec.latch_slices()), n
    twin = text.replace(".CLK(clk_hv)", ".CLK(clk_hv_buf)", 1).replace(
        "endmodule", " sg13g2_buf_4 clkbuf_hv (.A(clk_hv),\n    .X(clk_hv_buf));\nendmodule")
    misses = sdc_spec.netlist_hv_misses(twin)
    assert len(misses) == 1 and misses[0].startswith("clk_hv:"), misses


def test_run_timed_the_latches(block):
    """Every corner's STA log, read here: each latch check timed with slack >= 0 (setup: the
    margin to the closing edge is the latch path's slack + max borrow - borrow, the window
    opened by clk's rising edge at 0; hold: against clk's falling edge at half the period),
    D->Q and CLK->Q timed (D->Q's min side the bound sta.tcl states, recomputed here from its
    figures: the least D->Q and the largest CLK->Q of the unequal rise/fall arc delays), the
    latch's capture clock path runs through the clock slice, whose arc carries the least
    setup and hold slack of the latch checks."""
    _, out, run = block
    spec = tomllib.loads(SPEC.read_text())
    clk, half = spec["clock"]["name"], spec["clock"]["period_ns"] / 2
    latches = sdc_spec.latch_slices()
    assert latches, "ls_block.v has no latch slice"
    # the clock slice: the slice pin of the VDDH domain on the latches' enable net that is
    # no latch pin (ls_clk/X), and its arc from its input
    enables = {f"{inst}/{en}" for inst, _, en, _, _ in latches}
    (net, pins), = [(n, p) for n, p in sdc_spec.hv_nets().items() if p & enables]
    (drv,) = pins - enables
    inst = drv.split("/")[0]
    (src,) = [f"{inst}/{p}" for c, i, ps in sdc_spec._instances() if i == inst for p, _ in ps
              if f"{inst}/{p}" != drv]
    num = r"(-?[\d.]+(?:e-?\d+)?)"
    for c in spec["corner"]:
        log = (run / f"sta_{c['name']}.log").read_text()
        setup, hold = [], []
        for lat, d, en, q, checks in latches:
            for kind, pin, rel in checks:
                m = re.search(rf"^STA-CHECK {kind} {lat}/{pin} {lat}/{rel}: slack {num}(.*)$",
                              log, re.M)
                assert m and float(m.group(1)) >= 0, (c["name"], lat, kind, out[-2000:])
                if kind == "setup_falling":
                    e = re.fullmatch(rf" path_slack {num} borrow {num} max_borrow {num} "
                                     rf"open_edge {clk} \^ {num}", m.group(2))
                    assert e and float(e.group(1)) >= 0 and float(e.group(4)) == 0, (c["name"], m.group(0))
                    # the margin to the closing edge: path slack + max borrow - borrow
                    assert float(m.group(1)) == pytest.approx(
                        float(e.group(1)) + float(e.group(3)) - float(e.group(2)), abs=2e-6)
                    setup.append(float(m.group(1)))
                elif kind == "hold_falling":
                    e = re.fullmatch(rf" edge {clk} v {num}", m.group(2))
                    assert e and float(e.group(1)) == pytest.approx(half, abs=1e-6), m.group(0)
                    hold.append(float(m.group(1)))
            for a in (f"{lat}/{d}:{lat}/{q}", f"{lat}/{en}:{lat}/{q}"):
                m = re.search(rf"^STA-ARC {re.escape(a)}: slack {num} hold_slack {num}$", log, re.M)
                assert m and float(m.group(1)) >= 0 and float(m.group(2)) >= 0, (c["name"], a)
            # D->Q's min side: CLK->Q's min path with the least D->Q arc delay in place of the
            # largest CLK->Q one (early derated), and its STA-ARC hold slack is that bound
            dq_arc = f"{lat}/{d}:{lat}/{q}"
            m = re.search(rf"^STA-DQMIN {re.escape(dq_arc)}: hold_slack {num} CLK->Q hold_slack "
                          rf"{num} D->Q min {num} of (\S+) CLK->Q max {num} of (\S+) early {num}$",
                          log, re.M)
            assert m, (c["name"], dq_arc)
            dqs, cqs = [float(v) for v in m.group(4).split(",")], [float(v) for v in m.group(6).split(",")]
            assert len(dqs) == len(cqs) == 2, m.group(0)          # the rise and the fall arc
            assert float(m.group(3)) == min(dqs) and float(m.group(5)) == max(cqs), m.group(0)
            assert float(m.group(7)) == spec["derate"]["cell_early"]
            bound = float(m.group(2)) + float(m.group(7)) * (min(dqs) - max(cqs))
            assert float(m.group(1)) == pytest.approx(bound, abs=2e-6), m.group(0)
            arc = re.search(rf"^STA-ARC {re.escape(dq_arc)}: slack {num} hold_slack {num}$", log, re.M)
            assert float(arc.group(2)) == float(m.group(1)), (arc.group(0), m.group(0))
            m = re.search(rf"^STA-CLKPATH setup {lat}/{d}: (.*)$", log, re.M)
            assert m and [src, drv] == [p for p in m.group(1).split() if p in (src, drv)][::-1], \
                (c["name"], lat, m and m.group(1))
        # the clock slice's arc: on the latch checks' clock paths, their least slacks
        m = re.search(rf"^STA-ARC {re.escape(src)}:{re.escape(drv)}: slack {num} hold_slack {num}$",
                      log, re.M)
        assert m, (c["name"], src, drv)
        assert float(m.group(1)) == pytest.approx(min(setup), abs=1e-6), (c["name"], m.group(0), setup)
        assert float(m.group(2)) == pytest.approx(min(hold), abs=1e-6), (c["name"], m.group(0), hold)
        assert re.search(rf"^STA-ARC-VIA {re.escape(src)}:{re.escape(drv)}: clock path of the latch "
                         rf"checks", log, re.M), c["name"]
