"""Safe operating area: the peak |Vgs|, |Vgd| and |Vds| of every device of a cell's netlist
under the spec's stress stimulus, against the limit of its oxide class (spec/signoff.toml
[soa], read by flow.spec.soa()).

    python -m flow.soa_check --cell ls_up_x1 --netlist build/ext/ls_up_x1.spice \
        --lib build/lib/lib/ls_up_x1_fast.lib [--schematic build/lib/cdl/ls_up_x1.cdl] \
        [--out build/soa/ls_up_x1.soa]
    python -m flow.soa_check --report      # the kit's level shifters: reports/soa_kit.md

What is run (one ngspice deck per temperature of the section, at its MOS process, VDD and
VDDH; one thread each, WORKERS at a time, each in its own run folder):
- stimulus: every input walks every input state twice, one input edge at a time (a Gray-code
  cycle through all states, twice round, back to the all-0 state it starts from; one input:
  0 1 0 1 0; a latch's cycle starts at its first state with the enable high, so that its
  state is set before it holds). Each edge is a linear full-swing ramp of the input's domain whose slew
  (lower to upper slew threshold, x slew_derate_from_library) is the fastest slew of the
  cell's Liberty slew axis: the thresholds and the axis are read from the Liberty file given
  (the one source of the trip points; the least index_1 value of all its tables).
  Each state is held HOLD_S + HOLD_S_PER_F x load.
- loads: two instances of the cell in the deck, on the same inputs and supplies: one with
  every output unloaded, one with every output at the largest load of its tables (the
  greatest index_2 value of all the output's tables).
- measurement: the node voltages of every device terminal of both instances, saved by
  ngspice at every time point (time step at most STEP_S, and ramp / RAMP_POINTS inside a
  ramp: every ramp is written as flow.liberty_bench's RAMP_POINTS segments, each corner a
  breakpoint); per device the greatest |Vg - Vs|, |Vg - Vd| and |Vd - Vs| over the run,
  over both instances and every temperature (the pair's peak, with the temperature and load
  where it happened).
  STEP_S 5 ps: on ls_up_x1 extracted the greatest peak is 0.5 mV under a 1 ps run's (3.8730
  against 3.8735 V; 20 ps: 6 mV under), at a fifth of its cost.
- the stimulus must have worked: at the end of every hold every output of both instances is
  at the rail its function gives (flow.spice.run full-swing thresholds), else SoaError: a
  check whose stimulus did not switch the cell says nothing, so it fails.
Verdict: a device passes when each of its three peaks is at most the limit of its class
(lv: sg13_lv_* models, limit lv_max_v; hv: sg13_hv_*, hv_max_v); a peak equal to the limit
passes, one above it fails. The cell passes when every device does. A netlist without kit
MOS devices, a model of no known class, a missing vector or a failed run is SoaError.

Device names: on an extracted netlist (Magic names fingers X0, X1 ... and internal nets by
position) each finger is named by the schematic devices it belongs to (`--schematic`, the CDL
as drawn), found by matching nets (flow.spice.netlist.schematic_devices); the summary and the
datasheet give schematic names.

The summary file (`--out`, read by bslice --soa for the datasheet):
    cell NAME / process P / supply VDD VDDH / temperatures T... / slew_ns S / load_pf C /
    limit lv V / limit hv V / then per class with devices
    `worst <lv|hv> <device> <gs|gd|ds> <peak V> <temperature C> <load pF>`.
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, spec  # noqa: E402
from flow.kit import REPO, fresh_run_dir, kit_root, run_stamp  # noqa: E402
from flow.liberty_bench import BenchError, file_sha256, ramp_points, read_cell  # noqa: E402
from flow.liberty_check import LibertyError  # noqa: E402
from flow.spice.netlist import (instance_line, ngspice_subckt, port_map,  # noqa: E402
                                read_subckt, schematic_devices)
from flow.spice.run import (SimError, full_swing_high, full_swing_low, model_header,  # noqa: E402
                            num, read_ascii_raw, run_deck, supply_sources)

PAIRS = ("gs", "gd", "ds")
WORKERS = 2
STEP_S = 5e-12            # largest time step outside the ramps (module doc)
T0_S = 1e-9               # first edge; the operating point holds before it
HOLD_S = 10e-9            # a state's hold: base + per farad of the largest load
HOLD_S_PER_F = 25e3       # 25 ns per pF
SOA_DIR = REPO / "build" / "soa"
LOADS = ("none", "largest")   # instance 0: outputs unloaded; instance 1: the largest load


class SoaError(RuntimeError):
    """The check cannot give a verdict: bad input, a failed run, or a stimulus that did not
    switch the cell."""


def oxide(model: str) -> str:
    """The oxide class of a kit MOS model: lv (thin) or hv (thick)."""
    m = model.lower()
    if m.startswith("sg13_lv_"):
        return "lv"
    if m.startswith("sg13_hv_"):
        return "hv"
    raise SoaError(f"model {model}: no oxide class (sg13_lv_* or sg13_hv_*)")


# ---------------------------------------------------------------- stimulus

@dataclass(frozen=True)
class Stimulus:
    slew_s: float              # the Liberty's fastest slew (threshold time)
    ramp_rise_s: float         # full-swing ramp of a rising / falling input
    ramp_fall_s: float
    loads_f: dict              # output -> the largest load of its tables (F)
    lib: str

    @property
    def load_f(self) -> float:
        return max(self.loads_f.values(), default=0.0)

    def hold_s(self) -> float:
        return HOLD_S + HOLD_S_PER_F * self.load_f


def stimulus(lib_path, cell: str) -> Stimulus:
    """The fastest slew, its ramps and the largest loads, from the cell's Liberty file."""
    try:
        lc = read_cell(lib_path, cell)
    except (BenchError, LibertyError, OSError) as err:
        raise SoaError(f"{lib_path}: {err}") from None
    slews, loads = [], {}
    for arc in lc.arcs:
        for tab in lc.tables(arc).values():
            slews.append(min(tab.slews_s))
            loads[arc.pin] = max(loads.get(arc.pin, 0.0), max(tab.loads_f))
    if not slews:
        raise SoaError(f"{lib_path}: cell {cell} has no table: no slew axis to take the "
                       f"fastest slew from")
    th = lc.defs.thresholds
    ramps = []
    for e in ("rise", "fall"):
        span = th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"]
        if span <= 0:
            raise SoaError(f"{lib_path}: slew thresholds of the {e} span {span} %")
        ramps.append(min(slews) * th["slew_derate_from_library"] / (span / 100.0))
    return Stimulus(min(slews), ramps[0], ramps[1], loads, str(lib_path))


def sequence(inputs: list) -> list:
    """The input states in order: a Gray-code cycle through every state, twice round, then
    the all-0 state it starts from; each step changes one input."""
    n = len(inputs)
    codes = [k ^ (k >> 1) for k in range(1 << n)] * 2 + [0]
    return [{p: (c >> b) & 1 for b, p in enumerate(inputs)} for c in codes]


def cell_sequence(recipe) -> list:
    """sequence() of the recipe's inputs; a latch's cycle starts at its first state with the
    enable high (the same cycle, rotated), so that its state is set from the first hold."""
    seq = sequence(recipe.inputs)
    if recipe.kind != "latch":
        return seq
    cycle = seq[:len(seq) // 2]
    k = next(i for i, st in enumerate(cycle) if st[recipe.latch["enable"]])
    cycle = cycle[k:] + cycle[:k]
    return cycle * 2 + [cycle[0]]


def wanted(recipe, seq: list) -> list:
    """Each state's output values: the function's; a latch's outputs follow its data while the
    enable is high and hold while it is low (the sequence starts with it high)."""
    if recipe.kind != "latch":
        return [{o: recipe.value(o, st) for o in recipe.outputs} for st in seq]
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    out, stored = [], None
    for st in seq:
        if st[en]:
            stored = st[d]
        if stored is None:
            raise SoaError(f"{recipe.cell}: the stimulus holds the latch before it has been written")
        out.append({o: recipe.latch_output(o, stored) for o in recipe.outputs})
    return out


def input_sources(recipe, corner, stim: Stimulus) -> tuple:
    """(PWL source lines, [(time the state is reached + hold, state, {output: value})]): the
    sequence's edges, one every hold, starting at T0_S."""
    seq = cell_sequence(recipe)
    want = wanted(recipe, seq)
    hold = stim.hold_s()
    nodes = recipe.nodes()
    pts = {p: [(0.0, corner.volts(recipe.pin(p).domain) * seq[0][p])] for p in recipe.inputs}
    checks = [(T0_S, seq[0], want[0])]
    for k in range(1, len(seq)):
        t = T0_S + (k - 1) * hold
        for p in recipe.inputs:
            if seq[k][p] != seq[k - 1][p]:
                v = corner.volts(recipe.pin(p).domain)
                v0, v1 = (0.0, v) if seq[k][p] else (v, 0.0)
                ramp = stim.ramp_rise_s if seq[k][p] else stim.ramp_fall_s
                pts[p] += ramp_points(t, ramp, v0, v1)
        checks.append((t + hold, seq[k], want[k]))
    lines = "".join(f"vin_{p.lower()} {nodes[p]} 0 PWL("
                    + " ".join(f"{num(t)} {num(v)}" for t, v in pts[p]) + ")\n"
                    for p in recipe.inputs)
    return lines, checks


# ---------------------------------------------------------------- deck

def _inst(k: int) -> str:
    return f"xsoa{k}"


def out_node(o: str, k: int) -> str:
    return f"{o.lower()}_l{k}"


def instance_nets(recipe, k: int) -> dict:
    """Bench nets of instance k: shared inputs and supplies, its own outputs."""
    nets = recipe.nodes()
    return {p: (out_node(p, k) if p in recipe.outputs else n) for p, n in nets.items()}


def terminal_nodes(sub, roles, recipe, k: int) -> dict:
    """{subckt net (lower case): bench vector name} of instance k, for every net a device
    terminal touches: ports on the bench nets, internal nets as xsoa<k>.<net>."""
    pm = port_map(sub, list(roles))
    nets = {r.upper(): n for r, n in instance_nets(recipe, k).items()}
    ports = {sub.ports[i].lower(): nets[r] for r, i in pm.items() if r in nets}
    out = {}
    for m in sub.mos:
        for net in (m.d, m.g, m.s):
            key = net.lower()
            if key in ports:
                out[key] = ports[key]
            elif key in ("0", "gnd", "sub!"):
                out[key] = "0"
            else:
                out[key] = f"{_inst(k)}.{key}"
    return out


def build_deck(sub, roles, recipe, corner, stim: Stimulus, step_s: float = STEP_S,
               loads=LOADS) -> tuple:
    """(deck, checks, {instance: terminal_nodes}) of one temperature; `loads`: the instances
    it holds (the check runs both; an instance keeps its LOADS index as its number)."""
    sources, checks = input_sources(recipe, corner, stim)
    supplies, _ = supply_sources(recipe, corner)
    t_end = checks[-1][0]
    lines = [f"* soa_check {recipe.cell} ({sub.name}): {corner.process} VDD {corner.vdd} V "
             f"VDDH {corner.vddh} V {corner.temp:g} C, slew {stim.slew_s:.4g} s\n",
             model_header(corner.process), f".temp {num(corner.temp)}\n",
             ".options method=gear reltol=1e-4\n", ngspice_subckt(sub), sources, supplies]
    nodes = {}
    vecs = set()
    for k, load in enumerate(LOADS):
        if load not in loads:
            continue
        lines.append(instance_line(_inst(k), sub, list(roles), instance_nets(recipe, k)) + "\n")
        if load == "largest":
            for o in recipe.outputs:
                lines.append(f"cl_{o.lower()}_{k} {out_node(o, k)} 0 {num(stim.loads_f[o])}\n")
        nodes[k] = terminal_nodes(sub, roles, recipe, k)
        vecs |= {v for v in nodes[k].values() if v != "0"}
        vecs |= {out_node(o, k) for o in recipe.outputs}
    vecs = sorted(vecs)
    lines.append(f".control\ntran {num(step_s)} {num(t_end)} 0 {num(step_s)}\n"
                 "set filetype=ascii\nwrite soa.raw " + " ".join(f"v({v})" for v in vecs)
                 + "\n.endc\n.end\n")
    return "".join(lines), checks, nodes


# ---------------------------------------------------------------- peaks

@dataclass
class Peak:
    value: float = 0.0
    temp: float = 0.0
    load: str = "none"
    time_s: float = 0.0


@dataclass
class DevicePeaks:
    name: str                  # as in the netlist simulated
    model: str
    oxide: str
    schematic: str             # schematic device(s) it belongs to (the name itself on a schematic)
    peaks: dict = field(default_factory=lambda: {p: Peak() for p in PAIRS})


def _series(raw: dict, node: str, where: str) -> list:
    if node == "0":
        return None
    for k in (f"v({node})", node):
        if k in raw:
            return raw[k]
    raise SoaError(f"{where}: no vector {node} in the raw file")


def device_peaks(raw: dict, sub, nodes: dict, temp: float, load: str, found: dict,
                 where: str) -> None:
    """Fold one instance's run into found[device name]: the greatest |Vgs|, |Vgd|, |Vds|."""
    t = raw["time"]
    zero = [0.0] * len(t)
    for m in sub.mos:
        dp = found[m.name]
        vd, vg, vs = (_series(raw, nodes[n.lower()], where) or zero for n in (m.d, m.g, m.s))
        for pair, (a, b) in (("gs", (vg, vs)), ("gd", (vg, vd)), ("ds", (vd, vs))):
            best, at = max((abs(x - y), i) for i, (x, y) in enumerate(zip(a, b)))
            if best > dp.peaks[pair].value:
                dp.peaks[pair] = Peak(best, temp, load, t[at])


def check_levels(raw: dict, recipe, corner, checks: list, where: str) -> None:
    """Every output of both instances at its function's rail at the end of every hold."""
    t = raw["time"]
    for t_check, state, values in checks:
        i = min(range(len(t)), key=lambda j: abs(t[j] - t_check))
        for k in range(len(LOADS)):
            for o in recipe.outputs:
                v = _series(raw, out_node(o, k), where)[i]
                vout = corner.volts(recipe.pin(o).domain)
                want = values[o]
                ok = full_swing_high(v, vout) if want else full_swing_low(v, vout)
                if not ok:
                    raise SoaError(f"{where}: {o} of the {LOADS[k]}-load instance is "
                                   f"{v:.3f} V at {t[i]:.4g} s, not at its rail for "
                                   f"{state} (want {want}): the stimulus did not switch the cell")


# ---------------------------------------------------------------- the check

@dataclass
class Result:
    cell: str
    subckt: str
    netlist: str
    soa: spec.Soa
    stim: Stimulus
    devices: list              # [DevicePeaks], netlist order
    run_dirs: list
    inputs: dict = None        # inputs_key(): the files and spec values it was made from

    def worst(self, ox: str):
        """(device, pair, Peak) of the greatest peak of the class; None without devices."""
        return worst_of(self.devices, ox)

    def failures(self) -> list:
        return failures_of(self.devices, self.soa)

    @property
    def ok(self) -> bool:
        return not self.failures()


def worst_of(devices: list, ox: str):
    """(DevicePeaks, pair, Peak) with the greatest peak over the devices of class `ox` and
    their three pairs (the first such in device and PAIRS order on a tie); None when the
    class has no device."""
    best = None
    for d in devices:
        if d.oxide != ox:
            continue
        for pair in PAIRS:
            p = d.peaks[pair]
            if best is None or p.value > best[2].value:
                best = (d, pair, p)
    return best


def failures_of(devices: list, soa: spec.Soa) -> list:
    """[(device, pair, peak, limit)] of every pair whose peak is above its class's limit."""
    return [(d.name, pair, d.peaks[pair].value, soa.limit(d.oxide))
            for d in devices for pair in PAIRS if d.peaks[pair].value > soa.limit(d.oxide)]


def _names(sub, schematic, recipe) -> dict:
    try:
        return schematic_devices(sub, read_subckt(Path(schematic), recipe.cell))
    except ValueError as err:
        raise SoaError(f"{schematic}: cannot name the devices of {sub.name}: {err}") from None


def run_soa(netlist, recipe, lib, roles=(), subckt: str | None = None, schematic=None,
            soa: spec.Soa | None = None, tag: str | None = None,
            step_s: float = STEP_S) -> Result:
    """The check of subckt `subckt` (default recipe.cell) of `netlist` under the stimulus of
    the Liberty file `lib`; roles as flow.spice.netlist.port_map (empty: ports by name).
    schematic: a CDL whose devices name the netlist's (an extracted netlist's fingers)."""
    kit_root()
    soa = soa or spec.soa()
    netlist = Path(netlist).resolve()
    sub = read_subckt(netlist, subckt or recipe.cell)
    if not sub.mos:
        raise SoaError(f"{netlist}: subckt {sub.name} has no kit MOS device")
    names = ({m.name: m.name for m in sub.mos} if schematic is None else
             _names(sub, schematic, recipe))
    found = {m.name: DevicePeaks(m.name, m.model, oxide(m.model), names[m.name]) for m in sub.mos}
    stim = stimulus(lib, recipe.cell)
    missing = [o for o in recipe.outputs if o not in stim.loads_f]
    if missing:
        raise SoaError(f"{lib}: no table loads output(s) {missing}")
    tag = tag or f"soa_{sub.name}"

    def one(temp: float):
        corner = soa.corner(temp)
        run_dir = fresh_run_dir(f"{tag}_{temp:g}C")
        deck, checks, nodes = build_deck(sub, roles, recipe, corner, stim, step_s)
        try:
            run_deck(run_dir, deck, "soa")
            raw = read_ascii_raw(run_dir / "soa.raw")
        except (SimError, OSError) as err:
            raise SoaError(f"{run_dir}: {err}") from None
        check_levels(raw, recipe, corner, checks, str(run_dir))
        return temp, raw, nodes, run_dir

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(one, soa.temperatures))
    for temp, raw, nodes, run_dir in runs:   # in the spec's temperature order
        for k, load in enumerate(LOADS):
            device_peaks(raw, sub, nodes[k], temp, load, found, str(run_dir))
    key = inputs_key(netlist, lib, schematic, soa)
    key["soa"]["temperatures"] = list(key["soa"]["temperatures"])
    return Result(recipe.cell, sub.name, str(netlist), soa, stim,
                  [found[m.name] for m in sub.mos], [str(r[3]) for r in runs], key)


# ---------------------------------------------------------------- summary and table

def _load_pf(r: Result, p: Peak) -> float:
    return 0.0 if p.load == "none" else r.stim.load_f * 1e12


def summary(r: Result) -> str:
    """The summary file bslice --soa reads (module doc)."""
    lines = ["# safe-operating summary (flow/soa_check.py): worst peak per oxide class",
             f"cell {r.cell}", f"process {r.soa.process}",
             f"supply {num(r.soa.vdd)} {num(r.soa.vddh)}",
             "temperatures " + " ".join(f"{t:g}" for t in r.soa.temperatures),
             f"slew_ns {r.stim.slew_s * 1e9:.6g}", f"load_pf {r.stim.load_f * 1e12:.6g}",
             f"limit lv {num(r.soa.lv_max_v)}", f"limit hv {num(r.soa.hv_max_v)}"]
    for ox in ("lv", "hv"):
        w = r.worst(ox)
        if w:
            d, pair, p = w
            lines.append(f"worst {ox} {d.schematic} {pair} {p.value:.4f} {p.temp:g} "
                         f"{_load_pf(r, p):.6g}")
    return "\n".join(lines) + "\n"


def write_summary(r: Result, out: Path | None = None) -> Path:
    """The summary (`out`, default build/soa/<cell>.soa) and beside it the whole result as
    JSON (<stem>.json, load_result), naming the files it was made from by their hashes."""
    out = Path(out or SOA_DIR / f"{r.cell}.soa")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(summary(r))
    out.with_suffix(".json").write_text(json.dumps(to_json(r), indent=1) + "\n")
    return out


def inputs_key(netlist, lib, schematic, soa: spec.Soa) -> dict:
    """What a result depends on: the three files' hashes and the spec's [soa] values."""
    h = lambda p: None if p is None else file_sha256(p)
    return {"netlist_sha256": h(netlist), "lib_sha256": h(lib), "schematic_sha256": h(schematic),
            "soa": asdict(soa)}


def to_json(r: Result) -> dict:
    return {"check": "flow.soa_check", "cell": r.cell, "subckt": r.subckt, "netlist": r.netlist,
            "inputs": r.inputs, "stimulus": asdict(r.stim), "run_dirs": r.run_dirs,
            "devices": [asdict(d) for d in r.devices]}


def load_result(path, netlist, lib, schematic, soa: spec.Soa | None = None):
    """The Result saved at `path` when it was made from exactly these files and spec values;
    None otherwise (or when there is none)."""
    soa = soa or spec.soa()
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError):
        return None
    key = inputs_key(netlist, lib, schematic, soa)
    key["soa"]["temperatures"] = list(key["soa"]["temperatures"])
    if data.get("inputs") != key:
        return None
    devs = [DevicePeaks(d["name"], d["model"], d["oxide"], d["schematic"],
                        {p: Peak(**v) for p, v in d["peaks"].items()}) for d in data["devices"]]
    st = data["stimulus"]
    return Result(data["cell"], data["subckt"], data["netlist"], soa,
                  Stimulus(st["slew_s"], st["ramp_rise_s"], st["ramp_fall_s"], st["loads_f"], st["lib"]),
                  devs, data["run_dirs"], data["inputs"])


def table(r: Result) -> str:
    """Markdown: every device, its three peaks and the margin of its worst to its limit."""
    rows = [f"{r.cell} ({r.subckt}, {Path(r.netlist).name}): {r.soa.process}, VDD {r.soa.vdd} V, "
            f"VDDH {r.soa.vddh} V, " + " / ".join(f"{t:g} C" for t in r.soa.temperatures)
            + f"; input slew {r.stim.slew_s * 1e12:.4g} ps (full ramp "
            f"{r.stim.ramp_rise_s * 1e12:.4g} ps); loads 0 and {r.stim.load_f * 1e12:.4g} pF",
            "", "| device | schematic | class | limit (V) | gs (V) | gd (V) | ds (V) | worst at | margin (V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for d in r.devices:
        lim = r.soa.limit(d.oxide)
        pair = max(PAIRS, key=lambda q: d.peaks[q].value)
        p = d.peaks[pair]
        rows.append(f"| {d.name} | {d.schematic} | {d.oxide} | {lim:g} | "
                    + " | ".join(f"{d.peaks[q].value:.3f}" for q in PAIRS)
                    + f" | {pair}, {p.temp:g} C, load {_load_pf(r, p):g} pF | {lim - p.value:+.3f} |")
    return "\n".join(rows) + "\n"


def worst_text(r: Result) -> str:
    out = []
    for ox in ("lv", "hv"):
        w = r.worst(ox)
        if w:
            d, pair, p = w
            out.append(f"{ox} {d.schematic} |V{pair}| {p.value:.3f} V (limit "
                       f"{r.soa.limit(ox):g}, margin {r.soa.limit(ox) - p.value:+.3f} V)")
    return "; ".join(out)


# ---------------------------------------------------------------- the kit's level shifters

def kit_cells() -> dict:
    """{name: (netlist, subckt, roles, our registry cell whose stimulus it takes)} of the
    kit's level shifters as the report runs them: the paper bench's kit cell of each
    level-shifter type (flow.paper_bench.KIT_REFS: sg13g2_LevelUp; the four transistors of
    sg13g2_LevelDown without its secondary protection, driven on its inner net padres),
    written from the kit at run time into a run folder, each with the stimulus of the first
    combinational registry cell of its type (the kit cells are one-input shifters; a latch's
    inputs are not theirs)."""
    from flow import paper_bench
    run = fresh_run_dir("soa_kit_netlists")
    out = {}
    for kind, ref in paper_bench.KIT_REFS.items():
        ours = next((c for c in cells.names() if cells.recipe(c).level_shifter == kind
                     and cells.recipe(c).kind == "combinational"), None)
        if ours is None:
            raise SoaError(f"no registry cell of level-shifter type {kind} to take the stimulus of "
                           f"{ref.name} from")
        sub = ref.subckt()
        path = run / f"{ref.deck_name}.spi"
        path.write_text(f"* {ref.name}, from the kit ({paper_bench.ref_netlist()})\n"
                        f".subckt {ref.deck_name} {' '.join(sub.ports)}\n"
                        + "\n".join(sub.lines) + "\n.ends\n")
        out[ref.name] = (path, ref.deck_name, list(ref.roles), ours)
    return out


REPORT = REPO / "reports" / "soa_kit.md"


def kit_results(lib_dir: Path = REPO / "build" / "lib" / "lib") -> dict:
    """{kit cell: (Result, our cell, its Liberty)} under the stimulus of our cell of its kind."""
    soa = spec.soa()
    fast = next(c.name for c in spec.corners().values() if c.process == soa.process)
    out = {}
    for name, (netlist, sub, roles, ours) in kit_cells().items():
        lib = lib_dir / f"{ours}_{fast}.lib"
        out[name] = (run_soa(netlist, cells.recipe(ours), lib, roles, sub, tag=f"soa_kit_{sub}"),
                     ours, lib)
    return out


def report(results: dict) -> str:
    parts = ["# Safe operating area of the kit's level shifters\n",
             f"Written by {run_stamp('python -m flow.soa_check --report')} (two ngspice at "
             "once); the module's doc says what is run. Each kit cell is "
             "driven with the stimulus of the registry cell of its kind (the fastest slew and "
             "largest load of that cell's Liberty), from the kit's io SPICE (no layout "
             "parasitics). Our cells' own figures, on their extracted netlists, are in their "
             "datasheets (lib/doc). Limits: spec/signoff.toml [soa].\n"]
    for name, (r, ours, lib) in results.items():
        parts += [f"## {name} (stimulus of {ours}, {lib.name})\n", table(r),
                  f"\nWorst: {worst_text(r)}. Verdict against the spec's limits: "
                  f"{'pass' if r.ok else 'fail'}.\n"]
    return "\n".join(parts)


def read_report(path) -> dict:
    """{kit cell: {device: {pair: peak V}}} of a report's tables."""
    out, cell = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("## "):
            cell = line[3:].split(" (stimulus", 1)[0]
            out[cell] = {}
        elif cell and line.startswith("| ") and not line.startswith(("| device", "|---")):
            cols = [c.strip() for c in line.strip("|").split("|")]
            out[cell][cols[0]] = {p: float(v) for p, v in zip(PAIRS, cols[4:7])}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell")
    ap.add_argument("--netlist")
    ap.add_argument("--lib")
    ap.add_argument("--schematic")
    ap.add_argument("--out")
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args(argv)
    try:
        if a.report:
            REPORT.write_text(report(kit_results()))
            print(REPORT.read_text())
            return 0
        if not (a.cell and a.netlist and a.lib):
            ap.error("--cell, --netlist and --lib (or --report)")
        r = run_soa(a.netlist, cells.recipe(a.cell), a.lib, schematic=a.schematic)
    except (SoaError, spec.SpecError, cells.RecipeError) as err:
        print(f"soa_check: FAIL {err}", file=sys.stderr)
        return 1
    print(table(r))
    if a.out:
        write_summary(r, a.out)
    for name, pair, v, lim in r.failures():
        print(f"soa_check: {name} |V{pair}| {v:.4f} V > {lim:g} V", file=sys.stderr)
    print(f"soa_check: {r.cell} {'PASS' if r.ok else 'FAIL'}: {worst_text(r)}")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
