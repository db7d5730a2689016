"""Routed ls_block: ORFS (ihp-sg13g2) with a column of slices, then sign-off at every corner
of the spec.

    python flow/block/run_block.py [--name block] [--verilog FILE]

1. The plan (flow/block/plan.py): the column is every instance of a registry cell in
   ls_block.v (or --verilog's file, run as ls_block.v), in file order, bottom to top (a cell
   joins the block with one instance line there); a registry cell with no instance fails
   the plan, named (the block signs off every cell); the SDC is written from spec/signoff.toml; each spec corner pairs the kit stdcell
   Liberty with the slices' own Liberty of that corner and the spec's RC rule file (the
   flow's RCX_RULES); DIE_AREA/CORE_AREA make the core as tall as the column; the pins
   and 3.3 V nets follow the recipes' pin domains (plan.io_pins). Slice views:
   build/lib/{gds,lef,lib} from `make views` and cells/<cell>.cdl; a missing one fails the
   run (there is no stand-in).
2. Copies this folder's config (and the plan's constraint.sdc) to runs/<name>/config and
   runs make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=runs/<name>/work NUM_CORES=2,
   the plan's areas, slices and pins in its environment.
3. Checks, each one a pass/fail line; exit 1 on any miss:
   - flow finished, 6_final.gds written, slices placed as a column at the core's right edge
     from its bottom edge to its top edge
   - every slice pin on a routing track (no DRT-0419 for a slice's terminal)
   - detailed-route DRC count 0 (5_2_route.json and 5_route_drc.rpt)
   - top-level pin labels on datatype 25 for every port and VDD/VDDH/VSS
   - kit DRC (run_drc.py --no_density --mp=2) on 6_final.gds: 0 violations
   - kit LVS (run_lvs.py --run_mode=deep) of 6_final.gds against write_cdl -include_fillers
     + kit stdcell CDL + the slices' transistor-level CDL: "Netlists match" (the script's exit
     code says nothing)
   - the routed netlist's 3.3 V nets (6_final.v): each joins exactly the slice pins of the
     VDDH domain that ls_block.v puts on it (and its port), no other cell: no 1.2 V buffer,
     clock buffer included, on an up shifter's output, a down shifter's input or the
     latches' 3.3 V clock
   - OpenSTA per spec corner on 6_final.v + 6_final.spef + 6_final.sdc + that corner's
     Liberty: no setup warnings, every slice arc on a timed max and min path with slack
     >= 0, setup and hold slack >= 0, no slew/cap/fanout violations; each 3.3 V input
     port (on a slice input of the VDDH domain) timed, its worst setup path entering that
     slice pin and leaving by the slice's output; each latch slice's checks of its recipe
     (setup_falling, hold_falling at D against its enable, min_pulse_width of the enable)
     timed with slack >= 0, the setup check against the enable's falling (closing) edge of
     the window that the launching rising edge opens, the hold check against a falling
     edge (sta.tcl's head says how OpenSTA's latch paths and time borrowing are read).
     The per-corner lines give setup and hold WNS, each 3.3 V input's path, slacks and
     input transition, and each latch's check and arc slacks.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from flow import cells, comments, spec  # noqa: E402
from flow.block import plan  # noqa: E402
from flow.kit import REPO, fresh_run_dir, kit_env, kit_python, kit_root  # noqa: E402

NUM_CORES = "2"
DESIGN = "ls_block"
SUPPLY_PORTS = ["VDD", "VDDH", "VSS"]
CONFIG_FILES = ["config.mk", "ls_block.v", "io.tcl", "macro_place.tcl",
                "tapcell.tcl", "pdn.tcl", "pre_floorplan.tcl", "make_tracks.tcl"]
VIEWS = {  # view -> path of a cell's file
    "gds": "build/lib/gds/{}.gds",
    "lef": "build/lib/lef/{}.lef",
    "cdl": "cells/{}.cdl",
}


def column(verilog: Path = HERE / "ls_block.v", registry=None) -> list:
    """[(instance, cell)] of the column (plan.column), bottom to top."""
    return [(sl.inst, sl.cell) for sl in plan.column(verilog, registry)]


def io_env(verilog: Path = HERE / "ls_block.v") -> dict:
    """io.tcl's and pre_floorplan.tcl's pins and nets (plan.io_pins): 1.2 V ports left,
    3.3 V ports right (a port on a slice pin of the VDDH domain, input or output), and the
    nets on slice pins of the VDDH domain."""
    left, right, hv_nets = plan.io_pins(verilog)
    return {"BLOCK_LEFT_PINS": " ".join(left), "BLOCK_RIGHT_PINS": " ".join(right),
            "BLOCK_HV_NETS": " ".join(hv_nets)}


def latches(verilog: Path = HERE / "ls_block.v") -> list:
    """[(instance, data pin, enable pin, [output pins], [Check])] of the column's latch
    slices (recipe kind latch)."""
    out = []
    for sl in plan.column(verilog):
        rec = cells.recipe(sl.cell)
        if rec.kind == "latch":
            out.append((sl.inst, rec.latch["data_in"], rec.latch["enable"], list(rec.outputs),
                        list(rec.checks)))
    return out


def hv_inputs(verilog: Path = HERE / "ls_block.v") -> dict:
    """{3.3 V input port: (instance, slice pin)}: input ports on a slice input of the VDDH
    domain (the recipe's pin domains)."""
    names = {p.name for p in plan.ports(verilog) if p.direction == "input"}
    out = {}
    for sl in plan.column(verilog):
        rec = cells.recipe(sl.cell)
        for pin, net in sl.pins:
            if net in names and rec.pin(pin).direction == "input" and rec.pin(pin).domain == "VDDH":
                out[net] = (sl.inst, pin)
    return out


class Report:
    def __init__(self):
        self.lines = []
        self.failed = False

    def check(self, ok: bool, what: str, detail: str = ""):
        line = f"{'PASS' if ok else 'FAIL'}  {what}" + (f": {detail}" if detail else "")
        print(line, flush=True)
        self.lines.append(line)
        if not ok:
            self.failed = True
        return ok

    def note(self, text: str):
        print(text, flush=True)
        self.lines.append(text)


def run(cmd, log: Path, env=None, cwd=None) -> tuple:
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT, env=env,
                           cwd=cwd)
    return p.returncode, time.monotonic() - t0


def slice_views(rep: Report, masters) -> dict:
    """{view: [path per cell]} of the column's cells; a missing one is a FAIL line and an
    empty answer."""
    views = {k: [REPO / v.format(c) for c in masters] for k, v in VIEWS.items()}
    missing = [str(p.relative_to(REPO)) for ps in views.values() for p in ps if not p.is_file()]
    if not rep.check(not missing, "real slice views", "missing " + " ".join(missing) if missing else ""):
        return {}
    rep.note("slice views: " + ", ".join(str(p.relative_to(REPO)) for ps in views.values() for p in ps))
    return views


def check_column(log: Path, fp, col: list, rep: Report):
    """The macro_place.tcl log lines: right edges on the core's right edge (within a site),
    y stepping by each slice's height from the core's bottom, in Verilog order, and the last
    slice's top on the core's top edge (the column runs the core's full height). `fp` is the
    plan's Floorplan (what the flow was given as CORE_AREA)."""
    text = log.read_text() if log.is_file() else ""
    pos = {m.group(1): (float(m.group(2)), float(m.group(3)))
           for m in re.finditer(r"ls_block: (\S+) at \(([\d.]+), ([\d.]+)\) R0", text)}
    core = [v / 1000 for v in fp.core]
    ok = [inst for inst, _ in col] == list(pos)
    y = core[1]
    sizes = {inst: (w / 1000, h / 1000) for inst, _, w, h in fp.slices}
    for inst, master in col:
        w, h = sizes[inst]
        x0, y0 = pos.get(inst, (-1.0, -1.0))
        ok = ok and abs(y0 - y) < 1e-3 and abs(x0 + w - core[2]) < 0.48 + 1e-3
        y += h
    ok = ok and abs(y - core[3]) < 1e-3
    rep.check(ok, "slice column placed (R0, abutted, core right edge, core bottom to top)",
              " ".join(f"{k}@{v}" for k, v in pos.items()) +
              f"; column top {y:.2f}, core {' '.join(f'{v:g}' for v in core)} ({fp.rows} rows)")


def route_drc(res_logs: Path, reports: Path, rep: Report):
    j = res_logs / "5_2_route.json"
    count = None
    if j.is_file():
        count = json.loads(j.read_text()).get("detailedroute__route__drc_errors")
    rpt = reports / "5_route_drc.rpt"
    rpt_items = None
    if rpt.is_file():
        rpt_items = sum(1 for ln in rpt.read_text().splitlines() if ln.strip().startswith("violation type"))
    rep.check(count == 0 and rpt_items == 0, "detailed-route DRC",
              f"{count} (json), {rpt_items} (5_route_drc.rpt)")


def kit_drc(kit: Path, gds: Path, rundir: Path, env: dict, rep: Report):
    d = rundir / "drc"
    log = rundir / "drc.log"
    rc, dt = run([kit_python(), kit / "libs.tech/klayout/tech/drc/run_drc.py", f"--path={gds}",
                  f"--topcell={DESIGN}", f"--run_dir={d}", "--no_density", "--mp=2"], log, env=env)
    text = log.read_text()
    # the verdict line, not "Number of DRC errors ...: N": with --mp the worker logs
    # interleave and that number can run into the next timestamp ("...: 02026-12-16 ...")
    passed = "DRC Check Passed" in text and "DRC Check Failed" not in text
    items = 0
    cats = {}
    for db_file in d.glob("*.lyrdb"):
        for it in ET.parse(db_file).getroot().iter("item"):
            items += 1
            c = (it.findtext("category") or "").strip("'")
            cats[c] = cats.get(c, 0) + 1
    ok = rc == 0 and items == 0 and passed
    rep.check(ok, "kit DRC (run_drc.py --no_density --mp=2)",
              f"exit {rc}, {items} markers {cats if cats else ''}, {dt:.0f} s".replace(" ,", ","))


def kit_lvs(kit: Path, res: Path, views: dict, col: list, rundir: Path, env: dict, rep: Report):
    stdcell_cdl = kit / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    top_cdl = rundir / "lvs_top.cdl"
    cenv = dict(env, CDL_ODB=str(res / "6_final.odb"), CDL_OUT=str(top_cdl),
                CDL_MASTERS=" ".join(str(p) for p in [stdcell_cdl] + views["cdl"]))
    rc, _ = run(["openroad", "-no_init", "-no_splash", "-exit", HERE / "cdl.tcl"],
                rundir / "cdl.log", env=cenv)
    if not rep.check(rc == 0 and top_cdl.is_file(), "write_cdl -include_fillers",
                     f"see {rundir / 'cdl.log'}"):
        return
    top = top_cdl.read_text()
    fillers = len(re.findall(r"^XFILLER", top, re.M))
    masters = "|".join(sorted({m for _, m in col}))
    slices = len(re.findall(rf"^X\S+ .* (?:{masters})$", top, re.M))
    netlist = rundir / "lvs_block.cdl"
    netlist.write_text("\n".join([top, stdcell_cdl.read_text()] + [p.read_text() for p in views["cdl"]]))
    d = rundir / "lvs"
    log = rundir / "lvs.log"
    rc, dt = run([kit_python(), kit / "libs.tech/klayout/tech/lvs/run_lvs.py",
                  f"--layout={res / '6_final.gds'}", f"--netlist={netlist}", f"--run_dir={d}",
                  f"--topcell={DESIGN}", "--run_mode=deep"], log, env=env)
    text = log.read_text()
    match = "Congratulations! Netlists match" in text and "PASS (netlists match)" in text
    fail = "FAIL" in text or "Netlists don't match" in text
    outcome = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", text)
    rep.check(match and not fail and slices == len(col), "kit LVS (run_lvs.py --run_mode=deep)",
              f"{outcome.group(1) if outcome else 'no verdict'}; {slices} slices, {fillers} fillers "
              f"in the schematic, {dt:.0f} s")


def latch_checks(text: str, checks: list, clock: str) -> tuple:
    """(all met, [detail]) of sta.tcl's STA-CHECK lines for `checks` ("type inst/pin
    inst/related"): each timed with slack >= 0; a setup_falling check's latch path met too
    (slack >= 0) and its window opened by `clock`'s rising edge; a hold_falling check against
    `clock`'s falling edge. A check without its line, or with a line not in sta.tcl's form,
    is not met."""
    got = dict(re.findall(r"^STA-CHECK (\S+ \S+ \S+): (.*)$", text, re.M))
    num = r"(-?[\d.]+(?:e-?\d+)?)"
    all_ok, detail = True, []
    for c in checks:
        kind, pin = c.split()[:2]
        line = got.get(c, "untimed")
        if kind == "setup_falling":
            m = re.fullmatch(rf"slack {num} path_slack {num} borrow {num} max_borrow {num} "
                             rf"open_edge (\S+) (\S) {num}", line)
            ok = bool(m) and float(m.group(1)) >= 0 and float(m.group(2)) >= 0 \
                and m.group(5) == clock and m.group(6) == "^"
            what = (f"{float(m.group(1)):.3f} to the closing edge (latch path "
                    f"{float(m.group(2)):.3f}, borrow {float(m.group(3)):.3f} of "
                    f"{float(m.group(4)):.3f}, opened by {m.group(5)} {m.group(6)})") if m else line
        elif kind == "hold_falling":
            m = re.fullmatch(rf"slack {num} edge (\S+) (\S) {num}", line)
            ok = bool(m) and float(m.group(1)) >= 0 and m.group(2) == clock and m.group(3) == "v"
            what = f"{float(m.group(1)):.3f} (against {m.group(2)} {m.group(3)})" if m else line
        else:
            m = re.fullmatch(rf"slack {num}", line)
            ok = bool(m) and float(m.group(1)) >= 0
            what = f"{float(m.group(1)):.3f}" if m else line
        all_ok = all_ok and ok
        detail.append(f"{pin} {kind} {what}")
    return all_ok, detail


def sta(corner, res: Path, col: list, rundir: Path, env: dict, rep: Report,
        verilog: Path = HERE / "ls_block.v"):
    """OpenSTA of the routed block at one plan corner (plan.StaCorner): setup and hold met,
    no limit violated, every slice arc on a timed max and min path, each 3.3 V input
    port's worst setup path through the slice pin it meets and on through that slice's arc,
    and every check of every latch slice timed with slack >= 0 (the setup check's margin to
    the closing edge, its latch path's slack too; opened by a rising edge, the hold check
    against a falling one)."""
    libs = [corner.stdcell_lib] + list(corner.slice_libs)
    arcs = [f"{inst}/{a.related}:{inst}/{a.pin}" for inst, master in col
            for a in cells.recipe(master).arcs]
    hv_in = hv_inputs(verilog)
    lats = latches(verilog)
    checks = [f"{c.type} {inst}/{c.pin} {inst}/{c.related}" for inst, _, _, _, cs in lats
              for c in cs]
    senv = dict(env, STA_LIBS=" ".join(str(x) for x in libs), STA_DIR=str(res),
                STA_SLICE_ARCS=" ".join(arcs), STA_HV_INPUTS=" ".join(hv_in),
                STA_LATCHES=" ".join(f"{inst}/{d}:{inst}/{en}:{inst}/{q}"
                                     for inst, d, en, outs, _ in lats for q in outs),
                STA_CELL_EARLY=str(spec.load()["derate"]["cell_early"]))
    log = rundir / f"sta_{corner.name}.log"
    rc, _ = run(["sta", "-no_init", "-no_splash", "-exit", HERE / "sta.tcl"], log, env=senv)
    text = log.read_text()
    setup = re.search(r"== check_setup\n(.*?)== end check_setup", text, re.S)
    setup_txt = setup.group(1).strip() if setup else "no check_setup output"
    warn = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    summ = dict(re.findall(r"STA-SUMMARY (\S+) (\S+)", text))
    untimed = re.findall(r"STA-ARC (\S+): untimed", text)
    timed = re.findall(r"STA-ARC (\S+): slack (\S+) hold_slack (\S+)", text)
    read = re.findall(r"STA-LIB (\S+)", text)
    try:
        wmax, wmin = float(summ["wns_max"]), float(summ["wns_min"])
        viol = sum(int(summ[k]) for k in ("slew_violations", "cap_violations", "fanout_violations"))
        arc_ok = all(float(s) >= 0 and float(h) >= 0 for _, s, h in timed)
    except (KeyError, ValueError):
        wmax = wmin = float("-inf")
        viol = -1
        arc_ok = False
    check_ok, check_detail = latch_checks(text, checks, spec.load()["clock"]["name"])
    # 3.3 V inputs: timed, and the setup path goes port -> slice pin -> that slice's output
    hv_detail, hv_ok = [], True
    for port, (inst, pin) in hv_in.items():
        m = re.search(rf"STA-HVIN {re.escape(port)}: (.*?) slack (\S+) to (\S+) "
                      rf"hold_slack (\S+) to (\S+)$", text, re.M)
        path = re.search(rf"STA-HVIN-PATH {re.escape(port)}: (.*)$", text, re.M)
        outs = [f"{inst}/{a.pin}" for a in cells.recipe(dict(col)[inst]).arcs if a.related == pin]
        pins = path.group(1).split() if path else []
        through = (len(pins) > 2 and pins[0] == port and pins[1] == f"{inst}/{pin}"
                   and pins[2] in outs and pins[-1] != port)
        if not m or not through or float(m.group(2)) < 0 or float(m.group(4)) < 0:
            hv_ok = False
            hv_detail.append(f"{port}: " + (f"path {' '.join(pins)}" if m else "untimed"))
            continue
        slews = dict(zip(m.group(1).split()[::2], m.group(1).split()[1::2]))
        hv_detail.append(f"{port} -> {' -> '.join(pins[1:3])} -> {m.group(3)} slack "
                         f"{float(m.group(2)):.3f} ns, hold {float(m.group(4)):.3f} ns "
                         f"(to {m.group(5)}), input transition "
                         f"{'/'.join(sorted(set(slews.values())))} ns")
    ok = (rc == 0 and not setup_txt and not warn and not untimed and len(timed) == len(arcs)
          and arc_ok and hv_ok and check_ok and wmax >= 0 and wmin >= 0 and viol == 0
          and read == [str(x) for x in libs])
    detail = (f"setup WNS {wmax * 1e9:.3f} ns, hold WNS {wmin * 1e9:.3f} ns, "
              f"{viol} slew/cap/fanout violations, slice arcs timed {len(timed)}/{len(arcs)}"
              f"{'' if arc_ok else ' (one with negative slack)'}, "
              f"libs {' '.join(Path(x).name for x in read)}, RC {corner.rc.name}")
    if hv_detail:
        detail += "; 3.3 V inputs: " + "; ".join(hv_detail)
    if checks:
        lat_arcs = {a: (s, h) for a, s, h in timed if a.split("/")[0] in {x[0] for x in lats}}
        detail += (f"; latch checks (ns): {', '.join(check_detail)}; latch arcs (setup/hold "
                   f"slack, ns): " + ", ".join(f"{a} {float(s):.3f}/{float(h):.3f}"
                                               for a, (s, h) in lat_arcs.items()))
    if setup_txt:
        detail += f"; check_setup: {setup_txt[:200]}"
    if warn:
        detail += f"; {len(warn)} warning/error lines, first: {warn[0][:160]}"
    rep.check(ok, f"OpenSTA {corner.name} (6_final.v + SPEF + 6_final.sdc)", detail)


def netlist_pins(text: str, where: str = "<netlist>") -> list:
    """[(master, instance, pin, net)] of a flat gate-level Verilog netlist with named
    connections (ORFS's 6_final.v); escaped names (\\cnt[0] ) keep their form; comments removed
    by flow.comments (`where` names the file in its error)."""
    body = comments.strip(text, where)
    out = []
    for master, inst, conns in re.findall(r"^[ \t]*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body,
                                          re.M | re.S):
        if master in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", conns):
            out.append((master, inst, pin, net.strip()))
    return out


def hv_nets_unbuffered(netlist: Path, col: list, rep: Report,
                       verilog: Path = HERE / "ls_block.v"):
    """Every 3.3 V net of ls_block.v (a net on a slice pin of the VDDH domain) joins, in the
    routed netlist, exactly the slice pins that ls_block.v puts on it and no other cell pin:
    a 1.2 V buffer (a clock buffer on the latches' clock among them) splits it or sits on it."""
    conns = netlist_pins(netlist.read_text(), str(netlist)) if netlist.is_file() else []
    on_net, routed = {}, {}
    insts = {inst for inst, _ in col}
    for master, inst, pin, net in conns:
        on_net.setdefault(net, set()).add(f"{inst}/{pin}")
        if inst in insts:
            routed[f"{inst}/{pin}"] = net
    design = {}
    for sl in plan.column(verilog):
        rec = cells.recipe(sl.cell)
        for pin, net in sl.pins:
            if rec.pin(pin).domain == "VDDH":
                design.setdefault(net, set()).add(f"{sl.inst}/{pin}")
    bad = []
    for net, want in sorted(design.items()):
        nets = sorted({str(routed.get(p)) for p in want})
        got = on_net.get(nets[0], set()) if len(nets) == 1 else set()
        if got != want:
            bad.append(f"{net}: ls_block.v {' '.join(sorted(want))}; routed on "
                       f"{' '.join(nets)}: {' '.join(sorted(got)) or '-'}")
    rep.check(bool(conns) and bool(design) and not bad,
              "3.3 V nets unbuffered (6_final.v: only their slice VDDH pins)",
              "; ".join(bad) if bad else
              ", ".join(f"{n}: {' '.join(sorted(w))}" for n, w in sorted(design.items())))


def rc_model(logs: Path, rc: Path, rep: Report):
    """The SPEF every corner's STA reads was extracted with the spec's RC rule file (the
    platform sets RCX_RULES; OpenRCX names the file it read in 6_report.log)."""
    log = logs / "6_report.log"
    read = re.findall(r"RCX-0435\] Reading extraction model file (\S+)",
                      log.read_text() if log.is_file() else "")
    rep.check(read == [str(rc)], "RC model of 6_final.spef (spec's rc)",
              f"read {read}, spec {rc}")


def pins_on_tracks(logs: Path, col: list, rep: Report):
    """No DRT-0419 ("No routing tracks pass through the center of Term ...") for a slice
    terminal in the global- and detailed-route logs."""
    insts = {inst for inst, _ in col}
    text = "".join(f.read_text() for f in sorted(logs.glob("5_*.log")))
    off = sorted({m for m in re.findall(r"DRT-0419\] No routing tracks pass through the center "
                                        r"of Term (\S+)", text) if m.split("/")[0] in insts})
    rep.check(bool(text) and not off, "slice pins on routing tracks (no DRT-0419)",
              " ".join(off) if off else f"{len(insts)} slices")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--name", default="block", help="run folder name under runs/")
    ap.add_argument("--verilog", default=str(HERE / "ls_block.v"),
                    help="the block's Verilog, run as ls_block.v (default flow/block/ls_block.v)")
    args = ap.parse_args(argv)
    verilog = Path(args.verilog).resolve()

    kit = kit_root()
    env = kit_env()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms/ihp-sg13g2"
    rundir = fresh_run_dir(args.name)
    rep = Report()
    rep.note(f"run folder: {rundir}")

    try:
        col = column(verilog)
        corners = plan.sta_corners(platform, verilog=verilog)
        sdc = plan.sdc_text(verilog=verilog)
        fp = plan.floorplan(platform, verilog)
    except (plan.PlanError, spec.SpecError, cells.RecipeError) as err:
        rep.check(False, "block plan (flow/block/plan.py)", str(err))
        return finish(rep, rundir)
    masters = sorted({m for _, m in col})
    if not rep.check(bool(col), "slice column in ls_block.v", f"{len(col)} instances of {masters}"):
        return finish(rep, rundir)
    views = slice_views(rep, masters)
    if not views:
        return finish(rep, rundir)

    cfg = rundir / "config"
    cfg.mkdir()
    for f in CONFIG_FILES:
        shutil.copy(verilog if f == "ls_block.v" else HERE / f, cfg / f)
    (cfg / "constraint.sdc").write_text(sdc)
    work = rundir / "work"
    join = lambda paths: " ".join(str(p) for p in paths)
    by_corner = {c.name: c for c in corners}
    fenv = dict(env, FLOW_HOME=str(flow_home), SLICE_CELLS=" ".join(masters),
                SLICE_INSTANCES=" ".join(inst for inst, _ in col),
                SLICE_LEFS=join(views["lef"]), SLICE_GDS=join(views["gds"]),
                DIE_AREA=fp.text(fp.die), CORE_AREA=fp.text(fp.core), **io_env(verilog))
    rep.note(f"floorplan: DIE_AREA {fp.text(fp.die)}, CORE_AREA {fp.text(fp.core)} "
             f"({fp.rows} rows = the column's {len(col)} slices)")
    # ORFS's own timing-driven steps read one library per corner name it knows.
    for name, var in (("typ", "SLICE_LIBS_TYP"), ("slow", "SLICE_LIBS_SLOW"),
                      ("fast", "SLICE_LIBS_FAST")):
        if name in by_corner:
            fenv[var] = join(by_corner[name].slice_libs)
    rc, dt = run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={cfg / 'config.mk'}",
                  f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"], rundir / "flow.log", env=fenv)
    res = work / "results/ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports/ihp-sg13g2" / DESIGN / "base"
    gds = res / "6_final.gds"
    if not rep.check(rc == 0 and gds.is_file(), f"ORFS flow (NUM_CORES={NUM_CORES})",
                     f"exit {rc}, {dt:.0f} s, log {rundir / 'flow.log'}"):
        return finish(rep, rundir)

    check_column(logs / "2_2_floorplan_macro.log", fp, col, rep)
    pins_on_tracks(logs, col, rep)
    route_drc(logs, reports, rep)
    ports = [p.name for p in plan.ports(verilog)] + SUPPLY_PORTS
    rc, _ = run([kit_python(), HERE / "gds_pins.py", gds, DESIGN] + ports, rundir / "pins.log",
                env=env)
    rep.check(rc == 0, "top-level pin labels (datatype 25)", f"see {rundir / 'pins.log'}")
    hv_nets_unbuffered(res / "6_final.v", col, rep, verilog)
    kit_drc(kit, gds, rundir, env, rep)
    kit_lvs(kit, res, views, col, rundir, env, rep)
    rc_model(logs, corners[0].rc, rep)
    for corner in corners:
        sta(corner, res, col, rundir, env, rep, verilog)
    return finish(rep, rundir)


def finish(rep: Report, rundir: Path) -> int:
    verdict = "FAIL" if rep.failed else "PASS"
    rep.note(f"ls_block: {verdict}")
    (rundir / "summary.txt").write_text("\n".join(rep.lines) + "\n")
    return 1 if rep.failed else 0


if __name__ == "__main__":
    sys.exit(main())
