"""Checks of a cell's Liberty files against its recipe: OpenSTA reads them, two files agree,
attributes say what the recipe says, one arc re-simulates.

    python -m flow.liberty_check sta FILE... [--cell NAME]
    python -m flow.liberty_check compare COMMITTED FRESH
    python -m flow.liberty_check arc FILE NETLIST [--cell NAME] [--arc 0] [--kind cell_fall]
        [--i 2] [--j 2]
    python -m flow.liberty_check attrs FILE [--cell NAME]
(--cell: a registry cell, cells/<cell>.recipe; default the library's only cell.)

- sta: OpenSTA (`sta`) runs read_liberty + report_lib_cell; any line with "Error" or
  "Warning", a non-zero exit, or a report that does not show the cell, every arc of the
  recipe (related pin -> pin, unconditional, OpenSTA's role for it and exactly the edges its
  sense implies) and every check of a latch (setup, hold, width, with their edges), and no
  other arc, fails.
- compare (compare()): both files are read with parse() and walked group by group; every
  statement is compared: simple attributes (name : value), complex attributes (name (args)),
  groups (kind (args) { ... }), in the order written. Within a group the statements are
  aligned by their key (an attribute's name; a complex attribute whose first argument is a
  name, such as voltage_map (VDD, 1.2), by name and that argument; a group by kind and
  arguments), keeping their order (difflib); a statement of one file with no partner in the
  other is a difference naming it ("X in fresh, not in committed"), and so is one whose
  partner stands elsewhere in the group order (the writer's order is fixed, so a moved
  statement is a change of the writer, worth a look). Partnered statements agree when
  every value does: a number (a value or list element that float() reads) within REL_TOL of
  the fresh one, or within TIME_ABS_PS when that is larger for the `values` of a timing
  table (cell_rise, cell_fall, rise_transition, fall_transition; converted to the library's
  time unit); the numbers of units (*_unit) and of voltage_map exactly; everything else
  (units, names, `when`, timing_sense, timing_type, function, related pins, pg pins,
  level-shifter attributes, group arguments) as written, quotes included. A list of another
  length, an argument count or a group kind that differs is a difference. Comments are not
  statements and are not compared.
- arc: one timing table point of one arc (default the first arc's cell_fall at the middle
  index) re-simulated on a netlist with flow.characterize's bench (4x finer time step,
  fresh run folder) under the corner named by the library (<cell>_<corner>); its voltages
  and temperature are checked against the library's voltage_map and nom_temperature first.
  Within 5 % or 2 ps.
- attrs (attr_problems): pg_pins are the recipe's supply pins, each with a voltage_map entry;
  a level shifter (recipe.level_shifter LH or HL) has is_level_shifter, level_shifter_type,
  its inputs level_shifter_data_pin and input_signal_level = their domain, and its input
  domains below (LH) or above (HL) its output domains; a cell that is none does not claim to
  be one; every signal pin has its direction, related_power_pin = its domain and
  related_ground_pin = the recipe's ground; each output's function is the recipe's; each arc
  has one timing() group (related_pin, timing_sense, timing_type, no `when`: an arc is unate,
  and a condition would hide it under the other side-input states that also sensitise it;
  the recipe's `when` is only the bench's side-input state) and one internal_power() group;
  leakage_power groups cover every input state once (a latch: every held state, its output
  named); a latch (recipe kind latch) has one `latch (IQ, IQN)` group whose enable and
  data_in are the recipe's, its enable alone is `clock : true`, its enable arc is
  `rising_edge` / non_unate, each recipe check is one timing() group on its pin (setup_falling
  and hold_falling with rise and fall constraints, min_pulse_width with a rise constraint),
  and a level shifter's data pins are those of the domain it shifts from (a latch's clock, in
  the output's domain, claims neither level_shifter_data_pin nor input_signal_level); a
  combinational cell has no latch or ff group; and against spec/signoff.toml (flow.spec):
  input/output_voltage_range (cell and pins) are the spec's supply range of the domain, the
  same in every corner's file; std_cell_main_rail is on VDD alone (the slice's Metal1 rails);
  cell_leakage_power is the mean of the states; default_max_transition is within the spec's
  max_transition and the tables' last slew; each output's max_capacitance within the spec's
  limit and the tables' last load, and its rise/fall transition there (bilinear, at every
  tabled slew up to the max transition) within default_max_transition.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from difflib import SequenceMatcher
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, comments, spec  # noqa: E402
from flow.kit import fresh_run_dir  # noqa: E402

REL_TOL = 0.01
TIME_ABS_PS = 0.5
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_REL, ARC_ABS_PS = 0.05, 2.0


class LibertyError(RuntimeError):
    pass


# ---------------------------------------------------------------- parser

@dataclass
class Stmt:
    """One statement of a group, as written: kind "simple" (name : value), "complex"
    (name (args);) or "group" (name (args) { ... }); raw holds the value or the arguments
    as tokens, quotes kept."""
    kind: str
    name: str
    raw: list
    line: int
    group: "Group | None" = None


@dataclass
class Group:
    kind: str                     # e.g. library, cell, pin, timing, cell_rise
    args: list                    # group arguments, strings
    simple: dict = field(default_factory=dict)      # name -> value (str)
    complex: list = field(default_factory=list)     # (name, [args])
    groups: list = field(default_factory=list)      # child Groups
    line: int = 0
    stmts: list = field(default_factory=list)       # every Stmt in file order

    def find(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and
                (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): expected one "
                               f"{kind}({name or ''}) group, found {len(found)}")
        return found[0]

    def complex_attr(self, name: str) -> list:
        return [a for n, a in self.complex if n == name]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str):
    """(token, line) pairs; comments (flow.comments) and line-continuation backslashes
    removed. LibertyError on a block comment that never ends."""
    try:
        text = comments.strip(text, "Liberty")
    except comments.CommentError as err:
        raise LibertyError(str(err)) from None
    text = re.sub(r"\\\s*\n", " \n", text)
    out = []
    for lineno, line in enumerate(text.split("\n"), start=1):
        for m in _TOKEN.finditer(line):
            out.append((m.group(0), lineno))
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1] if len(tok) >= 2 and tok[0] == tok[-1] == '"' else tok


def parse_text(text: str) -> Group:
    """The top library group of a Liberty text; LibertyError on a syntax error."""
    toks = _tokens(text)
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos][0] != t:
            got = toks[pos] if pos < len(toks) else ("EOF", toks[-1][1] if toks else 0)
            raise LibertyError(f"line {got[1]}: expected {t!r}, got {got[0]!r}")
        pos += 1

    def parse_statements(group: Group):
        nonlocal pos
        while pos < len(toks) and toks[pos][0] != "}":
            name, line = toks[pos]
            pos += 1
            if pos >= len(toks):
                raise LibertyError(f"line {line}: unexpected end after {name!r}")
            t = toks[pos][0]
            if t == ":":
                pos += 1
                val = []
                while pos < len(toks) and toks[pos][0] != ";":
                    val.append(toks[pos][0])
                    pos += 1
                expect(";")
                if len(val) != 1:
                    raise LibertyError(f"line {line}: attribute {name} value {val}")
                group.simple[name] = _unquote(val[0])
                group.stmts.append(Stmt("simple", name, val, line))
            elif t == "(":
                pos += 1
                raw = []
                while pos < len(toks) and toks[pos][0] != ")":
                    if toks[pos][0] != ",":
                        raw.append(toks[pos][0])
                    pos += 1
                expect(")")
                args = [_unquote(a) for a in raw]
                if pos < len(toks) and toks[pos][0] == "{":
                    pos += 1
                    child = Group(name, args, line=line)
                    parse_statements(child)
                    expect("}")
                    group.groups.append(child)
                    group.stmts.append(Stmt("group", name, raw, line, child))
                else:
                    expect(";")
                    group.complex.append((name, args))
                    group.stmts.append(Stmt("complex", name, raw, line))
            else:
                raise LibertyError(f"line {line}: unexpected {t!r} after {name!r}")

    top = Group("<file>", [])
    parse_statements(top)
    if pos != len(toks):
        raise LibertyError(f"line {toks[pos][1]}: unmatched {toks[pos][0]!r}")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.simple or top.complex:
        raise LibertyError("expected exactly one library group")
    return top.groups[0]


def parse(path) -> Group:
    try:
        return parse_text(Path(path).read_text())
    except LibertyError as err:
        raise LibertyError(f"{path}: {err}") from None


def numbers(args: list) -> list:
    """Numbers of a complex attribute's arguments ("0.1, 0.2" strings split on commas)."""
    out = []
    for a in args:
        for part in a.split(","):
            part = part.strip()
            if part:
                out.append(float(part))
    return out


def time_unit_ns(lib: Group) -> float:
    """The library's time_unit in ns (1ps, 10ps, 100ps, 1ns); LibertyError otherwise."""
    unit = lib.simple.get("time_unit", "")
    m = re.fullmatch(r"(1|10|100)(ns|ps)", unit)
    if not m:
        raise LibertyError(f"unsupported time_unit {unit!r}")
    return int(m.group(1)) * (1.0 if m.group(2) == "ns" else 1e-3)


# ---------------------------------------------------------------- compare

EXACT_NUMBERS = ("voltage_map",)      # and every *_unit: definitions, not measurements


def _exact(name: str) -> bool:
    return name.endswith("_unit") or name in EXACT_NUMBERS


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _number_list(tok: str):
    """The numbers of one token ("0.1, 0.2" -> [0.1, 0.2], "3.3" -> [3.3]); None when any
    part is not a number (float() alone would also read names such as inf or nan)."""
    parts = [p.strip() for p in _unquote(tok).split(",")]
    if not all(_NUMBER.fullmatch(p) for p in parts):
        return None
    return [float(p) for p in parts]


def _key(st: Stmt) -> tuple:
    """What pairs a statement with its partner in the other file (see module doc)."""
    if st.kind == "group":
        return ("group", st.name, tuple(_unquote(a) for a in st.raw))
    if st.kind == "complex" and st.raw and _number_list(st.raw[0]) is None:
        return ("complex", st.name, _unquote(st.raw[0]))
    return (st.kind, st.name)


def _label(st: Stmt) -> str:
    if st.kind == "group":
        return f"group {st.name}({', '.join(_unquote(a) for a in st.raw)})"
    if st.kind == "complex":
        return f"{st.name} ({', '.join(st.raw)})"
    return f"{st.name} : {st.raw[0]}"


class _Comparison:
    """One compare() run: the time floor and the differences found."""

    def __init__(self, a: Group, b: Group, counts: dict):
        self.bad = []
        self.counts = counts
        # The floor in the fresh file's unit (the limits are the fresh figure's); an unknown
        # unit in either file is a difference, and the floor then is the 1 ns unit's.
        self.floor = TIME_ABS_PS * 1e-3
        for name, lib in (("committed", a), ("fresh", b)):
            try:
                unit = time_unit_ns(lib)
            except LibertyError as err:
                self.bad.append(f"{name}: {err}")
            else:
                if lib is b:
                    self.floor = TIME_ABS_PS * 1e-3 / unit

    def numbers_agree(self, where: str, name: str, attr: str, ta: str, tb: str,
                      time_values: bool) -> None:
        """One argument or value `name` of attribute `attr`: token ta (committed) against
        tb (fresh)."""
        la, lb = _number_list(ta), _number_list(tb)
        if la is None or lb is None:
            if ta != tb:
                self.bad.append(f"{where}: {name}: committed {ta} vs fresh {tb}")
            self.counts["exact"] = self.counts.get("exact", 0) + 1
            return
        if len(la) != len(lb):
            self.bad.append(f"{where}: {name}: {len(la)} numbers in committed, {len(lb)} in fresh")
            return
        for k, (va, vb) in enumerate(zip(la, lb)):
            if _exact(attr):
                lim, kind = 0.0, "exact"
            elif time_values:
                lim, kind = max(REL_TOL * abs(vb), self.floor), "time"
            else:
                lim, kind = REL_TOL * abs(vb), "number"
            self.counts[kind] = self.counts.get(kind, 0) + 1
            if abs(va - vb) > lim:
                at = f"[{k}]" if len(la) > 1 else ""
                self.bad.append(f"{where}: {name}{at}: committed {va:g} vs fresh {vb:g} "
                                f"(limit {lim:g})")

    def attributes(self, where: str, sa: Stmt, sb: Stmt, in_time_table: bool) -> None:
        key = _key(sa)
        name = f"{sa.name}({key[2]})" if len(key) > 2 else sa.name
        if len(sa.raw) != len(sb.raw):
            self.bad.append(f"{where}: {name}: {len(sa.raw)} arguments in committed, "
                            f"{len(sb.raw)} in fresh")
            return
        time_values = in_time_table and sa.name == "values"
        for k, (ta, tb) in enumerate(zip(sa.raw, sb.raw)):
            at = f"{name}[{k}]" if len(sa.raw) > 1 else name
            self.numbers_agree(where, at, sa.name, ta, tb, time_values)

    def group(self, where: str, a: Group, b: Group) -> None:
        in_time = a.kind in TIME_TABLES
        ka, kb = [_key(st) for st in a.stmts], [_key(st) for st in b.stmts]
        pairs, only_a, only_b = [], [], []
        for op, i1, i2, j1, j2 in SequenceMatcher(None, ka, kb, autojunk=False).get_opcodes():
            if op == "equal":
                pairs += [(i1 + k, j1 + k) for k in range(i2 - i1)]
            else:
                only_a += range(i1, i2)
                only_b += range(j1, j2)
        for i in list(only_a):         # a statement found at another place in the order
            j = next((j for j in only_b if kb[j] == ka[i]), None)
            if j is not None:
                only_a.remove(i)
                only_b.remove(j)
                pairs.append((i, j))
                self.bad.append(f"{where}: {_label(a.stmts[i])} is statement {i + 1} in "
                                f"committed (line {a.stmts[i].line}), {j + 1} in fresh "
                                f"(line {b.stmts[j].line})")
        for i in only_a:
            self.bad.append(f"{where}: {_label(a.stmts[i])} in committed (line "
                            f"{a.stmts[i].line}), not in fresh")
        for j in only_b:
            self.bad.append(f"{where}: {_label(b.stmts[j])} in fresh (line {b.stmts[j].line}), "
                            f"not in committed")
        seen = {}
        for i, j in sorted(pairs):
            sa, sb = a.stmts[i], b.stmts[j]
            if sa.kind != "group":
                self.attributes(where, sa, sb, in_time)
                continue
            # repeated groups (timing, leakage_power, ...) are told apart by their order
            k = seen[ka[i]] = seen.get(ka[i], -1) + 1
            nth = f"[{k}]" if ka.count(ka[i]) > 1 else ""
            self.group(f"{where}/{sa.name}({','.join(sa.group.args)}){nth}", sa.group, sb.group)


def compare(committed, fresh, counts: dict | None = None) -> list:
    """Differences between two Liberty files, each naming where and what (empty list =
    agree); see module doc. `counts`, when given, is filled with how many values were
    compared by rule: {"time", "number", "exact"}."""
    a, b = parse(committed), parse(fresh)
    run = _Comparison(a, b, counts if counts is not None else {})
    if a.args != b.args:
        run.bad.append(f"group library({','.join(a.args)}) in committed, library"
                       f"({','.join(b.args)}) in fresh")
    run.group(f"library({','.join(a.args)})", a, b)
    return run.bad


# ---------------------------------------------------------------- OpenSTA

def when_literals(expr: str):
    """{pin: 0/1} of a conjunction of literals such as "!A&B" (spaces ignored; & or * as
    AND); None when the expression is not one."""
    out = {}
    for lit in re.split(r"[&*]", expr.replace(" ", "")):
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", lit)
        if not m or m.group(2) in out:
            return None
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


EDGES = {"positive_unate": {"^ -> ^", "v -> v"}, "negative_unate": {"^ -> v", "v -> ^"},
         "non_unate": {"^ -> ^", "^ -> v"}}   # non_unate: a latch's enable rising, either way
# report_lib_cell's role line of a latch's arcs (OpenSTA's names) and of each timing check,
# with the edges (related -> constrained) the check implies: setup and hold of both data
# edges against the enable falling, the width of the enable's high pulse.
LATCH_ROLES = {"combinational": "Latch D to Q", "rising_edge": "Latch En to Q"}
CHECK_ROLES = {"setup_falling": ("setup", {"v -> ^", "v -> v"}),
               "hold_falling": ("hold", {"v -> ^", "v -> v"}),
               "min_pulse_width": ("width", {"^ -> v"})}


def sta_arcs(report: str) -> list:
    """[(related, pin, when {pin: 0/1} or {} , {edges}, role)] of report_lib_cell's timing
    arcs; role is OpenSTA's line under the arc (combinational, setup, Latch D to Q, ...)."""
    arcs = []
    for line in report.split("Timing arcs", 1)[-1].splitlines():
        head = re.fullmatch(r" (\S+) -> (\S+)", line)
        if head:
            arcs.append((head.group(1), head.group(2), {}, set(), []))
        elif arcs and line.startswith("  "):
            text = line.strip()
            if text.startswith("when "):
                arcs[-1][2].update(when_literals(text[5:]) or {"?": text})
            elif re.fullmatch(r"[\^v] -> [\^v]", text):
                arcs[-1][3].add(text)
            else:
                arcs[-1][4].append(text)
    return [(r, p, w, e, " / ".join(role)) for r, p, w, e, role in arcs]


def sta_role(recipe, arc) -> str:
    """The role report_lib_cell shows for a recipe arc."""
    return LATCH_ROLES[arc.type] if recipe.kind == "latch" else "combinational"


def sta_read(lib_path, recipe, run_name: str | None = None) -> tuple:
    """(ok, problems, output) of OpenSTA reading the file and reporting the recipe's cell."""
    if shutil.which("sta") is None:
        raise LibertyError("OpenSTA `sta` not on PATH")
    lib_path = Path(lib_path).resolve()
    lib_name = parse(lib_path).args[0]
    cell = recipe.cell
    run_dir = fresh_run_dir(run_name or f"sta_{lib_path.stem}")
    script = run_dir / "read.tcl"
    script.write_text(f"read_liberty {{{lib_path}}}\n"
                      f"report_lib_cell {lib_name}/{cell}\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=run_dir, capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    (run_dir / "sta.out").write_text(out)
    problems = [l for l in out.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
    if proc.returncode != 0:
        problems.append(f"sta exit code {proc.returncode}")
    if not re.search(rf"^Cell {re.escape(cell)}$", out, re.M):
        problems.append(f"report_lib_cell did not show the cell {cell}")
    shown = sta_arcs(out)
    for arc in recipe.arcs:
        want = (arc.related, arc.pin, {}, sta_role(recipe, arc))
        if not any((r, p, w, role) == want and EDGES[arc.sense] == e for r, p, w, e, role in shown):
            problems.append(f"report_lib_cell did not show the unconditional arc {arc.related} -> "
                            f"{arc.pin} {arc.sense} ({want[3]}) (shown: {shown})")
    for chk in recipe.checks:
        role, edges = CHECK_ROLES[chk.type]
        if not any((r, p, w, ro, e) == (chk.related, chk.pin, {}, role, edges)
                   for r, p, w, e, ro in shown):
            problems.append(f"report_lib_cell did not show the {role} check {chk.related} -> "
                            f"{chk.pin} {sorted(edges)} (shown: {shown})")
    if len(shown) != len(recipe.arcs) + len(recipe.checks):
        problems.append(f"report_lib_cell shows {len(shown)} arcs, the recipe has "
                        f"{len(recipe.arcs)} and {len(recipe.checks)} checks")
    return not problems, problems, out


# ---------------------------------------------------------------- level-shifter attributes

PG_TYPE = {"power": "primary_power", "ground": "primary_ground"}


def arc_groups(pin: Group, kind: str, arc) -> list:
    """The `kind` (timing / internal_power) groups of an output pin that belong to the arc:
    related_pin is the arc's input, and no `when` (see attrs above)."""
    return [g for g in pin.find(kind)
            if g.simple.get("related_pin") == arc.related and "when" not in g.simple]


def arc_timing(pin: Group, arc) -> Group:
    """The one unconditional timing() group of the arc in its output pin's group;
    LibertyError otherwise."""
    found = arc_groups(pin, "timing", arc)
    if len(found) != 1:
        raise LibertyError(f"pin {arc.pin}: {len(found)} unconditional timing() groups for the "
                           f"arc {arc.related} -> {arc.pin}")
    return found[0]


def _supply_problems(lib: Group, c: Group, recipe) -> list:
    bad = []
    vmap = {a[0]: float(a[1]) for a in lib.complex_attr("voltage_map") if len(a) == 2}
    pg = {g.args[0]: g for g in c.find("pg_pin") if g.args}
    for name in recipe.supplies():
        typ = PG_TYPE[recipe.pin(name).direction]
        g = pg.get(name)
        if g is None:
            bad.append(f"pg_pin({name}) missing")
            continue
        if g.simple.get("pg_type") != typ:
            bad.append(f"pg_pin({name}) pg_type {g.simple.get('pg_type')} != {typ}")
        vn = g.simple.get("voltage_name")
        if vn not in vmap:
            bad.append(f"pg_pin({name}) voltage_name {vn} not in voltage_map {vmap}")
    if set(pg) != set(recipe.supplies()):
        bad.append(f"pg_pins {sorted(pg)} != {sorted(recipe.supplies())}")
    return bad


def data_pins(recipe) -> list:
    """A level shifter's data inputs: those of the domain it shifts from (LH: VDD)."""
    if recipe.level_shifter == "none":
        return []
    source = "VDD" if recipe.level_shifter == "LH" else "VDDH"
    return [p for p in recipe.inputs if recipe.pin(p).domain == source]


def _level_shifter_problems(lib: Group, c: Group, pins: dict, recipe) -> list:
    if recipe.level_shifter == "none":
        return (["is_level_shifter is true for a cell that is not a level shifter"]
                if c.simple.get("is_level_shifter") == "true" else [])
    bad = []
    if c.simple.get("is_level_shifter") != "true":
        bad.append("is_level_shifter is not true")
    if c.simple.get("level_shifter_type") != recipe.level_shifter:
        bad.append(f"level_shifter_type {c.simple.get('level_shifter_type')} != "
                   f"{recipe.level_shifter}")
    data = data_pins(recipe)
    for name in recipe.inputs:
        p, domain = pins.get(name), recipe.pin(name).domain
        if p is None:
            continue
        if name not in data:
            # A latch's clock swings in the output's domain: not shifted, not a data pin.
            if domain != recipe.pin(recipe.outputs[0]).domain:
                bad.append(f"{name}: on {domain}, neither the domain shifted from nor the output's")
            if "level_shifter_data_pin" in p.simple or "input_signal_level" in p.simple:
                bad.append(f"{name}: a pin of the output's domain claims level_shifter_data_pin "
                           f"or input_signal_level")
            continue
        if p.simple.get("level_shifter_data_pin") != "true":
            bad.append(f"{name}: level_shifter_data_pin is not true")
        if p.simple.get("input_signal_level") != domain:
            bad.append(f"{name}: input_signal_level {p.simple.get('input_signal_level')} "
                       f"!= {domain}")
    vmap = {a[0]: float(a[1]) for a in lib.complex_attr("voltage_map") if len(a) == 2}
    for i in data:
        for o in recipe.outputs:
            vi, vo = vmap.get(recipe.pin(i).domain), vmap.get(recipe.pin(o).domain)
            if vi is None or vo is None:
                bad.append(f"voltage_map lacks the domain of {i} or {o}")
            elif (vi < vo) != (recipe.level_shifter == "LH"):
                bad.append(f"{recipe.level_shifter}: {i} at {vi} V, {o} at {vo} V")
    return bad


def _pin_problems(pins: dict, recipe) -> list:
    bad = []
    signals = recipe.inputs + recipe.outputs
    if set(pins) != set(signals):
        bad.append(f"pins {sorted(pins)} != {sorted(signals)}")
    grounds = [p.name for p in recipe.pins if p.direction == "ground"]
    for name in signals:
        p = pins.get(name)
        if p is None:
            continue
        pin = recipe.pin(name)
        if p.simple.get("direction") != pin.direction:
            bad.append(f"{name}: direction {p.simple.get('direction')} != {pin.direction}")
        if p.simple.get("related_power_pin") != pin.domain:
            bad.append(f"{name}: related_power_pin {p.simple.get('related_power_pin')} "
                       f"!= {pin.domain}")
        if p.simple.get("related_ground_pin") not in grounds:
            bad.append(f"{name}: related_ground_pin {p.simple.get('related_ground_pin')} "
                       f"not in {grounds}")
    for name in recipe.outputs:
        p = pins.get(name)
        if p is None:
            continue
        got = p.simple.get("function", "").replace(" ", "")
        if got != recipe.functions[name].replace(" ", ""):
            bad.append(f"{name}: function {p.simple.get('function')!r} != "
                       f"{recipe.functions[name]!r}")
    return bad


def _arc_problems(pins: dict, recipe) -> list:
    bad = []
    for arc in recipe.arcs:
        pin = pins.get(arc.pin)
        if pin is None:
            continue
        name = f"arc {arc.related} -> {arc.pin}"
        try:
            t = arc_timing(pin, arc)
        except LibertyError as err:
            bad.append(str(err))
        else:
            if t.simple.get("timing_sense") != arc.sense:
                bad.append(f"{name}: timing_sense {t.simple.get('timing_sense')} != {arc.sense}")
            if t.simple.get("timing_type") != arc.type:
                bad.append(f"{name}: timing_type {t.simple.get('timing_type')} != {arc.type}")
        if not arc_groups(pin, "internal_power", arc):
            bad.append(f"{name}: no internal_power() group")
    for name, pin in pins.items():
        n_arcs = sum(a.pin == name for a in recipe.arcs)
        n_checks = sum(k.pin == name for k in recipe.checks)
        if len(pin.find("timing")) != n_arcs + n_checks:
            bad.append(f"{name}: {len(pin.find('timing'))} timing() groups for {n_arcs} arcs "
                       f"and {n_checks} checks")
        if len(pin.find("internal_power")) != n_arcs:
            bad.append(f"{name}: {len(pin.find('internal_power'))} internal_power() groups for "
                       f"{n_arcs} arcs")
    return bad


def _check_problems(c: Group, pins: dict, recipe) -> list:
    """A latch: its latch (IQ, IQN) group names the recipe's enable and data pins, the enable
    is a clock, and each recipe check is one timing() group on its pin (related pin, type) with
    its tables (a pulse width: rise_constraint, a high pulse; setup and hold: both)."""
    latches = c.find("latch") + c.find("ff")
    if recipe.kind != "latch":
        return [f"a {recipe.kind} cell with a {g.kind} group" for g in latches]
    bad = []
    if len(latches) != 1 or latches[0].kind != "latch" or latches[0].args != ["IQ", "IQN"]:
        return [f"latch groups {[(g.kind, g.args) for g in latches]}, want one latch (IQ, IQN)"]
    g = latches[0]
    for attr in ("enable", "data_in"):
        if g.simple.get(attr) != recipe.latch[attr]:
            bad.append(f"latch {attr} {g.simple.get(attr)!r} != {recipe.latch[attr]!r}")
    for name in recipe.inputs:
        clock = pins.get(name) is not None and pins[name].simple.get("clock") == "true"
        if clock != (name == recipe.latch["enable"]):
            bad.append(f"{name}: clock is {'true' if clock else 'not true'}")
    for chk in recipe.checks:
        pin = pins.get(chk.pin)
        if pin is None:
            continue
        found = [t for t in pin.find("timing") if t.simple.get("timing_type") == chk.type]
        if len(found) != 1 or found[0].simple.get("related_pin") != chk.related:
            bad.append(f"{chk.pin}: {len(found)} {chk.type} timing() groups against {chk.related}")
            continue
        want = ["rise_constraint"] + ([] if chk.type == "min_pulse_width" else ["fall_constraint"])
        for kind in want:
            if len(found[0].find(kind)) != 1:
                bad.append(f"{chk.pin} {chk.type}: {len(found[0].find(kind))} {kind} tables")
    return bad


def _leakage_problems(c: Group, recipe) -> list:
    seen = []
    for g in c.find("leakage_power"):
        lits = when_literals(g.simple.get("when", ""))
        names = recipe.inputs + (recipe.outputs if recipe.kind == "latch" else [])
        if lits is None or set(lits) != set(names) or "value" not in g.simple:
            return [f"leakage_power when {g.simple.get('when')!r}: not one full state of "
                    f"{names} with a value"]
        seen.append(lits)
    key = lambda states: sorted(tuple(sorted(st.items())) for st in states)
    want = recipe.held_states() if recipe.kind == "latch" else recipe.states()
    if key(seen) != key(want) or len(seen) != len(want):
        return [f"leakage_power states {seen} != every {'held' if recipe.kind == 'latch' else 'input'} "
                f"state {want}"]
    return []


def _range(args: list) -> tuple | None:
    try:
        vals = numbers(args)
    except ValueError:
        return None
    return tuple(vals) if len(vals) == 2 else None


def _rating_problems(c: Group, pins: dict, recipe, spec_path) -> list:
    """Voltage ranges = the spec's supply ranges (the same in every corner's file), the main
    rail = VDD (the slice's Metal1 rails), cell_leakage_power = the mean of the states."""
    bad = []
    ranges = {d: (r.vmin, r.vmax) for d, r in spec.supply_ranges(spec_path).items()}

    def check(where: str, group: Group, name: str, domain: str):
        got = group.complex_attr(name)
        want = ranges.get(domain)
        if len(got) != 1 or _range(got[0]) != want:
            bad.append(f"{where}: {name} {got} != the spec's {domain} range {want}")

    if recipe.level_shifter != "none":
        # The cell's input range is its data pins' (a latch's clock is in the output's domain).
        domains = {d: sorted({recipe.pin(p).domain for p in ps})
                   for d, ps in (("input", data_pins(recipe)), ("output", recipe.outputs))}
        for kind, doms in domains.items():
            if len(doms) == 1:
                check(f"cell {recipe.cell}", c, f"{kind}_voltage_range", doms[0])
        for name in data_pins(recipe) + recipe.outputs:
            if name in pins:
                kind = "input" if name in recipe.inputs else "output"
                check(f"pin {name}", pins[name], f"{kind}_voltage_range", recipe.pin(name).domain)
    mains = [g.args[0] for g in c.find("pg_pin") if g.simple.get("std_cell_main_rail") == "true"]
    if mains != ["VDD"]:
        bad.append(f"std_cell_main_rail on {mains}, want ['VDD'] (the slice's Metal1 rails)")
    leaks = [float(g.simple["value"]) for g in c.find("leakage_power") if "value" in g.simple]
    if "cell_leakage_power" not in c.simple:
        bad.append("no cell_leakage_power")
    elif leaks:
        mean = sum(leaks) / len(leaks)
        got = float(c.simple["cell_leakage_power"])
        if abs(got - mean) > 1e-4 * abs(mean):
            bad.append(f"cell_leakage_power {got:g} != the mean of the states {mean:.5g}")
    return bad


def bilinear(x1: list, x2: list, vals: list, a: float, b: float) -> float:
    """A table (row-major over x1 x x2) at (a, b), linear between points and beyond the ends
    (as STA reads it)."""
    def seg(axis, v):
        k = max(0, min(len(axis) - 2, sum(1 for u in axis[1:-1] if u <= v)))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    (i, fa), (j, fb) = seg(x1, a), seg(x2, b)
    n2 = len(x2)
    at = lambda r, s: vals[r * n2 + s]
    return ((1 - fa) * (1 - fb) * at(i, j) + fa * (1 - fb) * at(i + 1, j)
            + (1 - fa) * fb * at(i, j + 1) + fa * fb * at(i + 1, j + 1))


def _limit_problems(lib: Group, pins: dict, recipe, spec_path) -> list:
    """default_max_transition and each output's max_capacitance within the spec's limits and
    the tables; every transition at max_capacitance (any tabled slew) within max transition."""
    bad = []
    lim = spec.limits(spec_path)
    tu = time_unit_ns(lib)
    if "default_max_transition" not in lib.simple:
        return ["no default_max_transition"]
    max_tr = float(lib.simple["default_max_transition"]) * tu
    if max_tr > lim["max_transition_ns"] + 1e-9:
        bad.append(f"default_max_transition {max_tr} ns over the spec's {lim['max_transition_ns']} ns")
    for arc in recipe.arcs:
        pin = pins.get(arc.pin)
        if pin is None:
            continue
        if "max_capacitance" not in pin.simple:
            bad.append(f"{arc.pin}: no max_capacitance")
            continue
        cap = float(pin.simple["max_capacitance"])
        if cap > lim["max_capacitance_pf"] + 1e-12:
            bad.append(f"{arc.pin}: max_capacitance {cap} pF over the spec's "
                       f"{lim['max_capacitance_pf']} pF")
        try:
            timing = arc_timing(pin, arc)
        except LibertyError:
            continue          # _arc_problems names it
        for kind in ("rise_transition", "fall_transition", "cell_rise", "cell_fall"):
            tabs = timing.find(kind)
            if len(tabs) != 1:
                continue
            tab = tabs[0]
            tmpl = lib.one("lu_table_template", tab.args[0])
            ax = {n: numbers((tab.complex_attr(f"index_{n}") or tmpl.complex_attr(f"index_{n}"))[0])
                  for n in (1, 2)}
            if ax[1][-1] * tu < max_tr - 1e-9:
                bad.append(f"{arc.related}->{arc.pin} {kind}: default_max_transition {max_tr} ns "
                           f"beyond the last slew {ax[1][-1] * tu} ns")
            if cap > ax[2][-1] + 1e-12:
                bad.append(f"{arc.related}->{arc.pin} {kind}: max_capacitance {cap} pF beyond "
                           f"the last load {ax[2][-1]} pF")
            if not kind.endswith("transition"):
                continue
            vals = numbers(tab.complex_attr("values")[0])
            worst = max(bilinear(ax[1], ax[2], vals, s, cap) for s in ax[1] if s * tu <= max_tr + 1e-9)
            if worst * tu > max_tr + 1e-9:
                bad.append(f"{arc.related}->{arc.pin} {kind} at max_capacitance {cap} pF is "
                           f"{worst * tu:.5g} ns, over default_max_transition {max_tr} ns")
    return bad


def attr_problems(path, recipe, spec_path=None) -> list:
    """What is missing or wrong among the cell's attributes against its recipe and the spec
    (module doc)."""
    spec_path = spec_path or spec.SPEC
    lib = parse(path)
    try:
        c = lib.one("cell", recipe.cell)
    except LibertyError as err:
        return [str(err)]
    pins = {g.args[0]: g for g in c.find("pin") if g.args}
    return (_supply_problems(lib, c, recipe) + _level_shifter_problems(lib, c, pins, recipe)
            + _pin_problems(pins, recipe) + _arc_problems(pins, recipe)
            + _check_problems(c, pins, recipe) + _leakage_problems(c, recipe) + _rating_problems(c, pins, recipe, spec_path)
            + _limit_problems(lib, pins, recipe, spec_path))


# ---------------------------------------------------------------- one arc re-simulated

def _table(path, kind: str, recipe, arc) -> tuple:
    """(values, index_1, index_2) of an arc's timing table `kind`, in ns and pF (a table's
    own index_n before its template's); LibertyError unless the template's axes are input
    slew (variable_1) and output load (variable_2)."""
    lib = parse(path)
    if lib.simple.get("capacitive_load_unit") is None and \
            lib.complex_attr("capacitive_load_unit") != [["1", "pf"]]:
        raise LibertyError(f"{path}: capacitive_load_unit is not (1, pf)")
    tu = time_unit_ns(lib)
    tab = arc_timing(lib.one("cell", recipe.cell).one("pin", arc.pin), arc).one(kind)
    tmpl = lib.one("lu_table_template", tab.args[0])
    axes = (tmpl.simple.get("variable_1"), tmpl.simple.get("variable_2"))
    if axes != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{path}: template {tab.args[0]} has the axes {axes}, want input "
                           f"slew then output load")
    idx1 = numbers(tab.complex_attr("index_1")[0] if tab.complex_attr("index_1")
                   else tmpl.complex_attr("index_1")[0])
    idx2 = numbers(tab.complex_attr("index_2")[0] if tab.complex_attr("index_2")
                   else tmpl.complex_attr("index_2")[0])
    vals = numbers(tab.complex_attr("values")[0])
    if len(vals) != len(idx1) * len(idx2):
        raise LibertyError(f"{kind}: {len(vals)} values for {len(idx1)}x{len(idx2)} axes")
    return [v * tu for v in vals], [v * tu for v in idx1], idx2


def table_value(path, kind: str, i: int, j: int, recipe, arc) -> tuple:
    """(value in ns, index_1 slew ns, index_2 load pF) of one point of an arc's table."""
    vals, idx1, idx2 = _table(path, kind, recipe, arc)
    return vals[i * len(idx2) + j], idx1[i], idx2[j]


def middle_value(path, kind: str, recipe, arc) -> tuple:
    """table_value at the table's middle point, index_1[n1 // 2] and index_2[n2 // 2]
    (the point the Verilog model's delays are taken from)."""
    _, idx1, idx2 = _table(path, kind, recipe, arc)
    return table_value(path, kind, len(idx1) // 2, len(idx2) // 2, recipe, arc)


def check_arc(lib_path, netlist, recipe, arc, kind: str = "cell_fall", i: int = 2, j: int = 2,
              run_name: str | None = None) -> tuple:
    """Re-simulate one table point of `arc` (one of recipe.arcs); (liberty ns, simulated
    ns, ok)."""
    from flow import characterize as ch
    lib = parse(lib_path)
    name = lib.args[0]
    corner_name = name.rsplit("_", 1)[-1]
    if corner_name not in ch.CORNERS:
        raise LibertyError(f"library {name}: corner {corner_name} unknown")
    corner = ch.CORNERS[corner_name]
    vmap = {a[0]: float(a[1]) for a in lib.complex_attr("voltage_map") if len(a) == 2}
    domains = sorted({recipe.pin(p).domain for p in recipe.supplies()})
    want = {d: corner.volts(d) for d in domains}
    if {d: vmap.get(d) for d in domains} != want or \
            float(lib.simple.get("nom_temperature", "nan")) != corner.temp:
        raise LibertyError(f"{lib_path}: voltage_map {vmap} / nom_temperature do not match "
                           f"corner {corner}")
    tabled, slew, load = table_value(lib_path, kind, i, j, recipe, arc)
    k = recipe.arcs.index(arc)
    run_dir = fresh_run_dir(run_name or f"libarc_{name}_{k}_{kind}_{i}_{j}")
    dut = ch.prepare_netlist(netlist, run_dir / "dut.sp")
    job = ch.ArcJob(dut, recipe, arc, corner, slew, load, run_dir / "arc", step_div=4.0)
    sim = ch.simulate_point(job)[kind]     # a latch's enable arc has its own bench
    ok = abs(sim - tabled) <= max(ARC_REL * abs(tabled), ARC_ABS_PS * 1e-3)
    return tabled, sim, ok


# ---------------------------------------------------------------- CLI

def _recipe(lib_path, cell: str | None):
    """The registry recipe of `cell`, or of the library's only cell."""
    if cell is None:
        found = [g.args[0] for g in parse(lib_path).find("cell") if g.args]
        if len(found) != 1:
            raise LibertyError(f"{lib_path}: cells {found}; name one with --cell")
        cell = found[0]
    return cells.recipe(cell)


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sta")
    s.add_argument("files", nargs="+")
    s.add_argument("--cell")
    c = sub.add_parser("compare")
    c.add_argument("committed")
    c.add_argument("fresh")
    a = sub.add_parser("arc")
    a.add_argument("file")
    a.add_argument("netlist")
    a.add_argument("--cell")
    a.add_argument("--arc", type=int, default=0, help="arc number in the recipe")
    a.add_argument("--kind", default="cell_fall", choices=TIME_TABLES)
    a.add_argument("--i", type=int, default=2)
    a.add_argument("--j", type=int, default=2)
    t = sub.add_parser("attrs")
    t.add_argument("file")
    t.add_argument("--cell")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "sta":
            bad = 0
            for f in args.files:
                ok, problems, _ = sta_read(f, _recipe(f, args.cell))
                print(f"sta {f}: {'PASS' if ok else 'FAIL'}")
                for p in problems:
                    print("  " + p)
                bad += not ok
            return 1 if bad else 0
        if args.cmd == "compare":
            diffs = compare(args.committed, args.fresh)
            for d in diffs:
                print("  " + d)
            print(f"compare: {'PASS' if not diffs else f'FAIL ({len(diffs)})'}")
            return 1 if diffs else 0
        if args.cmd == "attrs":
            bad = attr_problems(args.file, _recipe(args.file, args.cell))
            for b in bad:
                print("  " + b)
            print(f"attrs: {'PASS' if not bad else 'FAIL'}")
            return 1 if bad else 0
        recipe = _recipe(args.file, args.cell)
        arc = recipe.arcs[args.arc]
        tabled, sim, ok = check_arc(args.file, args.netlist, recipe, arc, args.kind,
                                    args.i, args.j)
        print(f"arc {arc.related}->{arc.pin} {args.kind}[{args.i},{args.j}]: liberty "
              f"{tabled*1e3:.2f} ps, re-simulated {sim*1e3:.2f} ps: {'PASS' if ok else 'FAIL'}")
        return 0 if ok else 1
    except (LibertyError, cells.RecipeError) as err:
        print(f"liberty_check: FAIL {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(_main())
