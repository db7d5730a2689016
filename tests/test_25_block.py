"""Routed ls_block (5-bit 1.2 V counter + a column of five slices, four ls_up_x1 and one ls_up_x4
driving the spec's x4 load, filling the core height) through ORFS ihp-sg13g2 and sign-off:
slice pins on routing tracks, route DRC 0, kit DRC clean, kit LVS match (transistor-level
slice CDL, fillers included), OpenSTA clean at every spec corner (setup and hold met, no
limit violated, every slice arc timed). Then what the run used, read by the tests' own code:
the SDC the flow wrote (6_final.sdc, what STA reads) equals the spec, each corner's STA read
the spec's stdcell Liberty and the slices' own of that corner, and the SPEF's RC model is
the spec's. Long: a few minutes with NUM_CORES=2.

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
    masters = sorted(set(sdc_spec.design()[1].values()))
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
