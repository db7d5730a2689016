"""Functional check of a cell's netlist against its recipe: input patterns, outputs sampled per bit.

    python -m flow.func_check --netlist build/ext/ls_up_x1.spice --cell ls_up_x1 \
        [--corners typ ss_nom slow] [--bit-ns 4]
    python -m flow.func_check --netlist build/ext/ls_dlat_x1.spice --cell ls_dlat_x1 \
        [--verilog build/lib/verilog/ls_dlat_x1.v] [--char build/char/ls_dlat_x1_typ.char] \
        [--corners typ ss_nom] [--inside hold]
    python -m flow.func_check --netlist build/ext/ls_dlat_x1.spice --cell ls_dlat_x1 \
        --char build/char/ls_dlat_x1_slow.char --corners slow --annotate [--inside hold]

The inputs walk pattern(recipe): a single-input cell gets PATTERN, which holds 1,1 and 0,0
so a keeper must hold a state across a bit; a multi-input cell walks every input state in
Gray-code order (one input changes per bit), twice, so every state is entered from a
neighbour and every input switches both ways. Each output is sampled at the end of each bit
and compared with recipe.value(); a sample counts only at full swing of the output's domain:
high >= 95 %, low <= 5 % (flow.spice.run.FULL_SWING_HIGH / _LOW). Prints one table per corner; exit 1 on any mismatch.

A latch (recipe kind "latch") has no truth table: latch_sequence() writes a fixed-seed random
sequence of LATCH_SLOTS slots of SLOT_NS, one event kind a slot (module constants below):
  d       the data pin toggles (followed while the enable is high, ignored while it is low);
  en      the enable toggles;
  setup   (enable high) the data toggles, and the enable falls SETUP_FACTOR x the typ setup
          time of that data edge later: the new value is stored;
  hold    (enable high) the enable falls, and the data toggles HOLD_MARGIN_NS later than the
          typ hold time (negative: before the enable falls): the old value is kept;
  pulse   (enable low) the data toggles, then an enable-high pulse PULSE_FACTOR x the typ
          minimum pulse width, its fall at least SETUP_FACTOR x the setup time after the
          data edge: stores the data.
So every data edge lies outside its setup/hold window by at least the margin (the typ
windows from the typ .char: char_checks(), the middle point of the constraint tables, as the
Verilog model takes them). The output is sampled at each slot's end (SAMPLE_BEFORE_NS before
it), full swing as above, in ngspice and in the Verilog model (Icarus, flow.verilog_model),
and both are compared with latch_expected(), the recipe's latch semantics (transparent while
the enable is high; at its fall the data value from before the window is stored).
inside="hold" (the twin): the first hold slot's data edge lies at the middle of its window
instead; the model must flag it (its output goes x), so the comparison fails there.

The windows are one corner's. typ and ss_nom (LATCH_CORNERS) run on the typ .char's, which
are the model's own parameters. The slow corner (ANNOTATED: 1.08 / 3.0 V, 125 C, where the
setup times double and the holds move a further 0.4-0.9 ns before the close) runs on a
sequence drawn from the slow .char's windows (same seed and kinds; a slot stretched to fit
the longest setup, slot_ns()), against the model annotated with those windows (its check
parameters overridden on the instance, as an SDF of that corner would time it), and the
twin's data edge lies in the slow hold window.
"""
from __future__ import annotations

import argparse
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells  # noqa: E402
from flow.characterize import CORNERS, WORKERS  # noqa: E402
from flow.kit import fresh_run_dir  # noqa: E402
from flow.spice.netlist import prepare_netlist  # noqa: E402
from flow.spice.run import (Corner, SimError, assignment, bench_head, dut_line,  # noqa: E402
                            full_swing_high, full_swing_low, input_volts, measures, num,
                            run_deck)

PATTERN = (0, 1, 1, 0, 1, 0, 0, 1)
BIT_NS = 4.0
EDGE_NS = 0.1          # input 0-100 % ramp
SAMPLE_BEFORE_NS = 0.05
LOAD_PF = 0.02
FUNC_CORNERS = {
    "typ": CORNERS["typ"],
    # mos_ss devices at nominal 1.2/3.3 V, as the brief asks; "slow" adds low supply + 125 C.
    "ss_nom": Corner("ss_nom", "mos_ss", 1.2, 3.3, 25.0),
    "slow": CORNERS["slow"],
}


class Sample(NamedTuple):
    bit: int
    state: dict        # input values during the bit
    pin: str           # output sampled
    expect: int        # recipe.value(pin, state)
    volts: float
    level: object      # 1 / 0 at full swing, None in between
    ok: bool


def pattern(recipe) -> list:
    """Input states, one a bit (see module doc)."""
    if len(recipe.inputs) == 1:
        return [{recipe.inputs[0]: b} for b in PATTERN]
    n = len(recipe.inputs)
    gray = [i ^ (i >> 1) for i in range(1 << n)]
    return [{p: (g >> k) & 1 for k, p in enumerate(recipe.inputs)} for g in gray * 2]


def sample_times_ns(n_bits: int, bit_ns: float = BIT_NS) -> list:
    """The sampling instant of each bit: just before the next bit starts."""
    return [(k + 1) * bit_ns - SAMPLE_BEFORE_NS for k in range(n_bits)]


def input_pwl(recipe, corner: Corner, pin: str, states: list, bit_ns: float) -> str:
    """PWL of one input: its value per bit, each change a linear EDGE_NS ramp at bit start."""
    level = states[0][pin]
    pts = ["0", num(input_volts(recipe, corner, pin, level))]
    for k, st in enumerate(states[1:], start=1):
        if st[pin] != level:
            t = k * bit_ns
            pts += [f"{num(t)}n", num(input_volts(recipe, corner, pin, level)),
                    f"{num(t + EDGE_NS)}n", num(input_volts(recipe, corner, pin, st[pin]))]
            level = st[pin]
    return f"v{pin.lower()} {recipe.nodes()[pin]} 0 PWL({' '.join(pts)})\n"


def level(volts: float, vout: float):
    return 1 if full_swing_high(volts, vout) else 0 if full_swing_low(volts, vout) else None


def run_pattern(dut: Path, recipe, corner: Corner, run_dir: Path, states=None,
                bit_ns: float = BIT_NS, roles=()) -> list:
    """[Sample] per bit and output (bit order, then recipe output order) for one corner;
    dut is an ngspice copy of the netlist (flow.spice.netlist.prepare_netlist)."""
    states = states or pattern(recipe)
    nodes = recipe.nodes()
    t_end = len(states) * bit_ns
    deck = [bench_head(f"func {recipe.cell} {corner.name}", dut, recipe, corner)]
    deck += [input_pwl(recipe, corner, p, states, bit_ns) for p in recipe.inputs]
    deck.append(dut_line(dut, recipe, roles))
    deck += [f"CL{o.lower()} {nodes[o]} 0 {num(LOAD_PF)}p\n" for o in recipe.outputs]
    deck.append(f".tran 2p {num(t_end)}n 0 5p\n")
    names = {}
    for k, t in enumerate(sample_times_ns(len(states), bit_ns)):
        for o in recipe.outputs:
            names[(k, o)] = f"v{o.lower()}_{k}"
            deck.append(f".meas tran {names[(k, o)]} FIND v({nodes[o]}) AT={num(t)}n\n")
    deck.append(".end\n")
    m = measures(run_deck(run_dir, "".join(deck)), names.values(), run_dir)
    rows = []
    for (k, o), name in names.items():
        expect = recipe.value(o, states[k])
        lev = level(m[name], corner.volts(recipe.pin(o).domain))
        rows.append(Sample(k, states[k], o, expect, m[name], lev, lev == expect))
    return rows


def sequences(rows) -> dict:
    """{output: [level per bit]} of run_pattern's rows."""
    out = {}
    for r in rows:
        out.setdefault(r.pin, []).append(r.level)
    return out


def func_check(netlist, recipe, corners=("typ", "ss_nom", "slow"), run_name: str | None = None,
               bit_ns: float = BIT_NS, roles=()) -> dict:
    """{corner: [Sample]}; runs the corners WORKERS at a time, each in its own folder."""
    run_dir = fresh_run_dir(run_name or f"func_{recipe.cell}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {c: pool.submit(run_pattern, dut, recipe, FUNC_CORNERS[c], run_dir / c,
                                  None, bit_ns, roles) for c in corners}
        return {c: f.result() for c, f in futures.items()}


# ---------------------------------------------------------------- latch (recipe kind "latch")

LATCH_SEED = 20261217
LATCH_SLOTS = 64
SLOT_NS = 6.0
EVENT_NS = 0.5          # a slot's first event, after the slot's start
PULSE_DATA_NS = 0.2     # a pulse slot's data edge, after the slot's start
# The margins outside the typ windows (module doc). The setup side's is relative and wide:
# the setup time is mostly the converter's delay, which grows at mos_ss. A data edge after
# the window is kept out of the latch by that same delay, so the hold side's is narrow and
# keeps a negative hold's edges before the enable's fall, where the model's data path
# (its delay by -hold) is what tells the old value from the new.
SETUP_FACTOR = 1.5      # data edges at least 1.5 x the typ setup time before the close
HOLD_MARGIN_NS = 0.05   # and at least 50 ps after the typ hold limit
PULSE_FACTOR = 2.0      # enable pulses 2 x the typ minimum pulse width
SETTLE_NS = 2.5         # a slot's last event at least this long before its sample
LATCH_KINDS = ("d", "en", "setup", "hold", "pulse")
# The transient: Gear, reltol 1e-4 (the characteriser's arc decks'), steps of at most 5 ps.
# Trapezoidal at 5 ps (run_pattern's) aborted a latch deck on the draft extraction with
# "Timestep too small" at the corner of a data ramp, at mos_tt and mos_ss (runs/vw_conv,
# 2026-12-17, one core each); on the sized extraction the 64-slot sequence ran at mos_tt and
# mos_ss with Gear at 5 ps (34 s each), trapezoidal at 5 ps (33 s) and trapezoidal at 2 ps
# (81 s), every sample on its expected rail in all four (scratch script calling run_latch,
# 2026-12-17, one core each).
# minbreak 0.1 ps: at the slow corner the extracted latch's 64 slots aborted with "Timestep
# too small" (timestep 6.25e-24 s at 325.687 ns, the corner of a D ramp: the step had come
# to within rounding of that breakpoint); with breakpoints merged within 0.1 ps, or the ramp
# times rounded to 1 ps, the deck runs (45 s, every sample on its rail), as it did at a 2 ps
# step (113 s) (the slow deck of `python -m flow.func_check ... --corners slow --annotate`
# edited in runs/tsv, one option changed a copy, tree before commit db4c551, 2026-12-18, one
# core each).
LATCH_OPTIONS = ".options method=gear reltol=1e-4 minbreak=1e-13\n"
LATCH_MAX_STEP_PS = 5.0
# The sequence keeps out of the typ windows by margins sized for mos_ss at nominal supplies;
# the slow corner (low supplies, 125 C) widens the windows past them, so it runs on a sequence
# of its own: its windows from the slow .char, the model annotated with them (ANNOTATED).
LATCH_CORNERS = ("typ", "ss_nom")
ANNOTATED = ("slow",)   # corners run on their own .char's windows, the model annotated


class CheckError(RuntimeError):
    """A .char file without the latch checks this module needs, or with a malformed one."""


def char_checks(path, recipe) -> dict:
    """{setup_rise, setup_fall, hold_rise, hold_fall, mpw} in ns from a latch's .char file at
    the constraint axis' middle point (index_c[n // 2] on both axes of setup and hold, as the
    Verilog model takes them); rise/fall: the data pin rising/falling; mpw: the enable's high
    pulse. CheckError naming the file (and line) of what is missing or malformed."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no .char file {path}")
    index_c, tables = None, {}
    for no, line in enumerate(path.read_text().splitlines(), start=1):
        toks = line.split()
        if not toks or toks[0] not in ("index_c", "check"):
            continue
        try:
            values = [float(v) for v in toks[1:] if not v[0].isalpha()]
        except ValueError as err:
            raise CheckError(f"{path}:{no}: {err}") from err
        if toks[0] == "index_c":
            index_c = values
        elif len(toks) < 6:
            raise CheckError(f"{path}:{no}: a check is 'check TYPE PIN RELATED TABLE VALUES'")
        else:
            tables[tuple(toks[1:5])] = values
    if not index_c:
        raise CheckError(f"{path}: no index_c line")
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    want = {"setup_rise": ("setup_falling", d, en, "rise_constraint"),
            "setup_fall": ("setup_falling", d, en, "fall_constraint"),
            "hold_rise": ("hold_falling", d, en, "rise_constraint"),
            "hold_fall": ("hold_falling", d, en, "fall_constraint"),
            "mpw": ("min_pulse_width", en, en, "rise_constraint")}
    n, m = len(index_c), len(index_c) // 2
    out = {}
    for key, k in want.items():
        vals = tables.get(k)
        if vals is None:
            raise CheckError(f"{path}: no line 'check {' '.join(k)} ...'")
        if len(vals) != (n if key == "mpw" else n * n):
            raise CheckError(f"{path}: check {' '.join(k)} has {len(vals)} values, index_c {n}")
        out[key] = vals[m] if key == "mpw" else vals[m * n + m]
    return out


class LatchSequence(NamedTuple):
    start: dict          # {input: 0/1} at time 0
    events: list         # [(t ns at the 50 % point, input, 0/1)] in time order
    kinds: list          # the event kind of each slot
    samples: list        # the sampling instant of each slot, ns
    t_end: float         # ns
    inside: object       # the twin's slot (its data edge inside its window), else None
    checks: dict         # the check values the sequence keeps out of (char_checks)
    slot_ns: float = SLOT_NS


def slot_ns(checks: dict, hold_margin_ns: float = HOLD_MARGIN_NS) -> float:
    """A slot long enough for the checks: SLOT_NS, or where a slot's latest event (a setup
    slot's close, a pulse's fall, a hold slot's data edge) comes later than SETTLE_NS before
    its end, that event's time plus SETTLE_NS, rounded up to 0.5 ns. The typ and mos_ss
    windows fit SLOT_NS; the slow corner's longest setup (D falling, through the converter at
    1.08 V and 125 C) does not."""
    setup = max(checks["setup_rise"], checks["setup_fall"])
    hold = max(checks["hold_rise"], checks["hold_fall"])
    latest = max(EVENT_NS + SETUP_FACTOR * setup,
                 EVENT_NS + setup + max(0.0, hold + hold_margin_ns),
                 EVENT_NS + PULSE_FACTOR * checks["mpw"],
                 PULSE_DATA_NS + SETUP_FACTOR * setup)
    return max(SLOT_NS, math.ceil((latest + SETTLE_NS) / 0.5) * 0.5)


def _setup(checks, v):
    return checks["setup_rise" if v else "setup_fall"]


def _hold(checks, v):
    return checks["hold_rise" if v else "hold_fall"]


def latch_sequence(recipe, checks: dict, seed: int = LATCH_SEED, n_slots: int = LATCH_SLOTS,
                   inside: str | None = None, hold_margin_ns: float = HOLD_MARGIN_NS) -> LatchSequence:
    """The fixed-seed random sequence of the module doc; inside="hold": the twin, the first
    hold slot's data edge at the middle of its window. SimError when the checks do not fit a
    slot (an event later than SETTLE_NS before its sample) or no hold slot is drawn for the
    twin."""
    if inside not in (None, "hold"):
        raise ValueError(f"inside={inside!r}: only 'hold'")
    if min(checks[k] for k in ("setup_rise", "setup_fall", "mpw")) <= 0:
        raise SimError(f"checks {checks}: a setup time or the pulse width is not positive")
    rng = random.Random(seed)
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    start = {d: 0, en: 1}
    state = dict(start)
    events, kinds, twin = [], [], None
    slot = slot_ns(checks, hold_margin_ns)
    for k in range(n_slots):
        t0 = k * slot
        kind = rng.choice(("d", "en", "setup", "hold") if state[en] else ("d", "en", "pulse"))
        nd = 1 - state[d]
        if kind == "d":
            ev = [(t0 + EVENT_NS, d, nd)]
        elif kind == "en":
            ev = [(t0 + EVENT_NS, en, 1 - state[en])]
        elif kind == "setup":
            ev = [(t0 + EVENT_NS, d, nd),
                  (t0 + EVENT_NS + SETUP_FACTOR * _setup(checks, nd), en, 0)]
        elif kind == "hold":
            # late enough that a data edge anywhere in the window lies in the slot
            close = t0 + EVENT_NS + _setup(checks, nd)
            if inside and twin is None:
                twin = k
                at = close + (_hold(checks, nd) - _setup(checks, nd)) / 2
            else:
                at = close + _hold(checks, nd) + hold_margin_ns
            ev = [(close, en, 0), (at, d, nd)]
        else:
            rise = t0 + EVENT_NS
            fall = rise + PULSE_FACTOR * checks["mpw"]
            fall = max(fall, t0 + PULSE_DATA_NS + SETUP_FACTOR * _setup(checks, nd))
            ev = [(t0 + PULSE_DATA_NS, d, nd), (rise, en, 1), (fall, en, 0)]
        for t, pin, v in ev:
            if not t0 < t <= t0 + slot - SETTLE_NS:
                raise SimError(f"slot {k} ({kind}): an event at {t - t0:.3f} ns of a {slot} ns "
                               f"slot (checks {checks}): longer than a slot allows")
            state[pin] = v
        events += sorted(ev)
        kinds.append(kind)
    if inside and twin is None:
        raise SimError(f"seed {seed}, {n_slots} slots: no hold slot for the twin")
    samples = sample_times_ns(n_slots, slot)
    return LatchSequence(start, events, kinds, samples, n_slots * slot, twin, dict(checks), slot)


def latch_expected(recipe, seq: LatchSequence) -> dict:
    """{output: [0/1/None per slot]}: the recipe's latch semantics over the events, without
    timing: transparent while the enable is high; at its fall the stored value is the data's
    after its last edge before that edge's window [fall - setup, fall + hold]; a data edge
    inside a window, or an enable-high pulse narrower than mpw, stores None (unknown) until
    the enable opens again."""
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    c = seq.checks
    d_edges = [(t, v) for t, p, v in seq.events if p == d]
    value = dict(seq.start)
    stored = value[d] if value[en] else None
    t_open, out, evs, n = None, {o: [] for o in recipe.outputs}, seq.events, 0
    for ts in seq.samples:
        while n < len(evs) and evs[n][0] <= ts:
            t, pin, v = evs[n]
            n += 1
            if pin == en and v == 1 and value[en] == 0:
                t_open = t
            if pin == en and v == 0 and value[en] == 1:
                before = [(te, dv) for te, dv in d_edges if te < t - _setup(c, dv)]
                inside = any(t - _setup(c, dv) <= te <= t + _hold(c, dv) for te, dv in d_edges)
                narrow = t_open is not None and t - t_open < c["mpw"]
                start_d = seq.start[d]
                stored = None if inside or narrow else (before[-1][1] if before else start_d)
            value[pin] = v
        q = value[d] if value[en] else stored
        for o in recipe.outputs:
            out[o].append(None if q is None else recipe.latch_output(o, q))
    return out


def latch_pwl(recipe, corner: Corner, pin: str, seq: LatchSequence) -> str:
    """PWL of one input: each event a linear EDGE_NS ramp centred on its time."""
    level = seq.start[pin]
    pts = ["0", num(input_volts(recipe, corner, pin, level))]
    for t, p, v in seq.events:
        if p != pin or v == level:
            continue
        pts += [f"{num(t - EDGE_NS / 2)}n", num(input_volts(recipe, corner, pin, level)),
                f"{num(t + EDGE_NS / 2)}n", num(input_volts(recipe, corner, pin, v))]
        level = v
    return f"v{pin.lower()} {recipe.nodes()[pin]} 0 PWL({' '.join(pts)})\n"


class LatchSample(NamedTuple):
    slot: int
    kind: str
    pin: str           # output sampled
    expect: object     # latch_expected (None: unknown)
    volts: float
    level: object      # 1 / 0 at full swing, None in between


def run_latch(dut: Path, recipe, corner: Corner, run_dir: Path, seq: LatchSequence,
              roles=()) -> list:
    """[LatchSample] per slot and output of one ngspice run of the sequence; dut as
    run_pattern's."""
    nodes = recipe.nodes()
    deck = [bench_head(f"latch func {recipe.cell} {corner.name}", dut, recipe, corner), LATCH_OPTIONS]
    deck += [latch_pwl(recipe, corner, p, seq) for p in recipe.inputs]
    deck.append(dut_line(dut, recipe, roles))
    deck += [f"CL{o.lower()} {nodes[o]} 0 {num(LOAD_PF)}p\n" for o in recipe.outputs]
    deck.append(f".tran 2p {num(seq.t_end)}n 0 {num(LATCH_MAX_STEP_PS)}p\n")
    names = {}
    for k, t in enumerate(seq.samples):
        for o in recipe.outputs:
            names[(k, o)] = f"v{o.lower()}_{k}"
            deck.append(f".meas tran {names[(k, o)]} FIND v({nodes[o]}) AT={num(t)}n\n")
    deck.append(".end\n")
    m = measures(run_deck(run_dir, "".join(deck)), names.values(), run_dir)
    expect = latch_expected(recipe, seq)
    return [LatchSample(k, seq.kinds[k], o, expect[o][k], m[name],
                        level(m[name], corner.volts(recipe.pin(o).domain)))
            for (k, o), name in names.items()]


def latch_func_check(netlist, recipe, verilog, char, corners=LATCH_CORNERS,
                     run_name: str | None = None, roles=(), inside: str | None = None,
                     hold_margin_ns: float = HOLD_MARGIN_NS, annotate: bool = False,
                     n_slots: int = LATCH_SLOTS) -> dict:
    """The netlist at each corner against the Verilog model (Icarus) on latch_sequence (the
    checks from the .char `char`: the typ one for LATCH_CORNERS, a corner's own for that
    corner): {"sequence", "model": {output: [0/1/None]}, "expect", "spice": {corner:
    [LatchSample]}, "mismatches": [text], "pass"}. A sample passes when ngspice's full-swing
    level, the model's and latch_expected's are one value. annotate: the model's check
    parameters are `char`'s (the model as an SDF of that corner would time it: its own are
    the typ .char's), so that model, sequence and expectation take one set of windows.
    n_slots: the sequence's first slots only (a twin needs no more than its slot)."""
    from flow import verilog_model   # it imports this module
    checks = char_checks(char, recipe)
    seq = latch_sequence(recipe, checks, inside=inside, hold_margin_ns=hold_margin_ns,
                         n_slots=n_slots)
    run_dir = fresh_run_dir(run_name or f"func_{recipe.cell}")
    dut = prepare_netlist(netlist, run_dir / "dut.sp")
    params = {name: checks[key] for name, key in verilog_model.CHECK_PARAMS.items()} \
        if annotate else None
    model = verilog_model.simulate_events(verilog, recipe, seq.start, seq.events, seq.samples,
                                          run_name=f"{run_dir.name}_vmodel", params=params)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {c: pool.submit(run_latch, dut, recipe, FUNC_CORNERS[c], run_dir / c, seq,
                                  roles) for c in corners}
        spice = {c: f.result() for c, f in futures.items()}
    expect = latch_expected(recipe, seq)
    bad = [f"{o} slot {k} ({seq.kinds[k]}): model {model[o][k]}, expected {expect[o][k]}"
           for o in recipe.outputs for k in range(len(seq.samples))
           if model[o][k] is None or model[o][k] != expect[o][k]]
    for c, rows in spice.items():
        bad += [f"{c}: {r.pin} slot {r.slot} ({r.kind}): {r.volts:.3f} V (level {r.level}), "
                f"model {model[r.pin][r.slot]}" for r in rows
                if r.level is None or r.level != model[r.pin][r.slot]]
    return {"sequence": seq, "model": model, "expect": expect, "spice": spice,
            "mismatches": bad, "pass": not bad}


def latch_sequences(rows) -> dict:
    """{output: [level per slot]} of run_latch's rows."""
    out = {}
    for r in rows:
        out.setdefault(r.pin, []).append(r.level)
    return out


def format_table(recipe, results: dict) -> str:
    lines = []
    for name, rows in results.items():
        c = FUNC_CORNERS[name]
        lines.append(f"corner {name} ({c.process}, VDD {c.vdd} V, VDDH {c.vddh} V, {c.temp} C)")
        lines.append("  bit  inputs      out  expect  V       ok")
        for r in rows:
            lines.append(f"  {r.bit:3d}  {assignment(recipe, r.state):10s}  {r.pin:3s}  "
                         f"{r.expect:6d}  {r.volts:6.3f}  {'ok' if r.ok else 'MISMATCH'}")
    return "\n".join(lines)


def _latch_main(args, recipe) -> int:
    from flow.kit import REPO
    verilog = args.verilog or REPO / "build" / "lib" / "verilog" / f"{recipe.cell}.v"
    char = args.char or REPO / "build" / "char" / f"{recipe.cell}_typ.char"
    res = latch_func_check(args.netlist, recipe, verilog, char, args.corners or LATCH_CORNERS,
                           inside=args.inside, annotate=args.annotate)
    seq = res["sequence"]
    print(f"latch sequence: seed {LATCH_SEED}, {len(seq.kinds)} slots of {seq.slot_ns} ns, checks "
          f"{seq.checks}" + (f", data edge inside the window of slot {seq.inside}"
                             if seq.inside is not None else ""))
    show = lambda v: "x" if v is None else str(v)
    print("slot  kind   " + "  ".join(f"{h:>6s}" for h in ["expect", "model", *res["spice"]]))
    for o in recipe.outputs:
        for k, kind in enumerate(seq.kinds):
            cols = [res["expect"][o][k], res["model"][o][k],
                    *(rows[k * len(recipe.outputs) + recipe.outputs.index(o)].level
                      for rows in res["spice"].values())]
            print(f"{k:4d}  {kind:5s}  " + "  ".join(f"{show(v):>6s}" for v in cols))
    for m in res["mismatches"]:
        print("  " + m)
    bad = len(res["mismatches"])
    print(f"func_check: {'PASS' if res['pass'] else f'FAIL ({bad} mismatches)'}")
    return 0 if res["pass"] else 1


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--corners", nargs="+", choices=sorted(FUNC_CORNERS),
                    help="default typ ss_nom slow; a latch: typ ss_nom (LATCH_CORNERS)")
    ap.add_argument("--bit-ns", type=float, default=BIT_NS)
    ap.add_argument("--verilog", help="a latch: its model, default build/lib/verilog/<cell>.v")
    ap.add_argument("--char", help="a latch: its typ .char, default build/char/<cell>_typ.char")
    ap.add_argument("--inside", choices=["hold"], help="a latch: the twin sequence")
    ap.add_argument("--annotate", action="store_true",
                    help="a latch: the model timed with --char's windows (a corner other than typ)")
    args = ap.parse_args(argv)
    try:
        recipe = cells.recipe(args.cell)
        if recipe.kind == "latch":
            return _latch_main(args, recipe)
        results = func_check(args.netlist, recipe, args.corners or ("typ", "ss_nom", "slow"),
                             bit_ns=args.bit_ns)
    except (SimError, CheckError, cells.RecipeError, RuntimeError) as err:
        print(f"func_check: FAIL {err}", file=sys.stderr)
        return 1
    print(format_table(recipe, results))
    bad = sum(not r.ok for rows in results.values() for r in rows)
    print(f"func_check: {'PASS' if bad == 0 else f'FAIL ({bad} mismatches)'}")
    return 0 if bad == 0 else 1


if __name__ == "__main__":
    sys.exit(_main())
