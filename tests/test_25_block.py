"""Routed ls_block (5-bit 1.2 V counter + a column of six slices: four ls_up_x1 and one
ls_up_x4 driving the spec's x4 load, and one ls_dn_x1 bringing the 3.3 V input en_hv to the
counter's enable; the core as tall as the column) through ORFS ihp-sg13g2 and sign-off:
slice pins on routing tracks, route DRC 0, kit DRC clean, kit LVS match (transistor-level
slice CDL, fillers included), OpenSTA clean at every spec corner (setup and hold met, no
limit violated, every slice arc timed, the 3.3 V input's path through its slice timed).
Then what the run used, read by the tests' own code: the SDC the flow wrote (6_final.sdc,
what STA reads) equals the spec, each 3.3 V input got the spec's hv_input_transition_ns in
that SDC and in each corner's STA, whose worst setup path from it runs through the slice
pin it meets and on through the slice's output; each corner's STA read the spec's stdcell
Liberty and the slices' own of that corner, and the SPEF's RC model is the spec's. Long: a
few minutes with NUM_CORES=2.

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
from flow.kit import REPO, RUNS

SPEC = REPO / "spec/signoff.toml"
PLATFORM_LIB = "/opt/orfs/flow/platforms/ihp-sg13g2/lib"
CORNERS = [c["name"] for c in tomllib.loads(SPEC.read_text())["corner"]]
CHECKS = [
    "ORFS flow",
    "slice column placed",
    "slice pins on routing tracks",
    "detailed-route DRC",
    "top-level pin labels",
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
