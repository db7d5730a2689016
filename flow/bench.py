"""Benchmark: what the solver did and what it cost, per cell; and the characterisation time.

    python -m flow.bench [--cells ls_up_x1 tst_stress_x2 ...] [--no-char] [--report FILE]
    make bench           # every registry cell and the stress netlist, all three corners

Per cell (the registry, flow.cells.names(), and the stress netlist tests/cases/tst_stress_x2)
bslice runs once into its own folder runs/bench_<cell>; its figures come from the one
machine-readable line it prints on success,

    bslice-stats: cell=ls_up_x1 devices=11 terminals=22 nets=6 sites=24 bound_sites=22 dtime=1.234 m2_um=54.820

(devices: schematic devices; terminals: Metal2 columns the model routes; nets: in-slice signal
nets; sites: the width found, proven least; bound_sites: the planner's lower bound; dtime:
CP-SAT's deterministic time the solve used, a count of work, not seconds), and its cost is the CPU seconds of the bslice process
(user + system, from getrusage(RUSAGE_CHILDREN) before and after; not wall time). A bslice
without that line, or with a malformed one, fails the bench: nothing is guessed from other
output. Per registry cell and corner (typ, slow, fast) flow.characterize runs on the extracted
netlist build/ext/<cell>.spice that `make views` leaves (runs/bench_char_<cell>_<corner>),
timed as wall seconds and CPU seconds of its ngspice children (it runs
characterize.WORKERS at a time); --no-char leaves it out.

The table (markdown) is printed and written to reports/bench.md with the machine's core count,
the date and the commit of the tree it ran on (`git describe --always --dirty`); a failed cell
is reported on stderr, the exit status is 1 and the report is not written. Speed figures live
here, never in a test. The report is a record of that run: its solver columns (devices ..
m2_um: counts and CP-SAT's deterministic time, the same on every machine for one source) are
held to the commit that carries the report by test_15 (every registry cell, against the
stats `make views` keeps in build/lib/place/<cell>.stats) and test_20 (the stress cell); its
seconds are the named run's and are not re-measured (README, "Benchmark").
"""
from __future__ import annotations

import argparse
import datetime
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells, characterize  # noqa: E402
from flow.kit import REPO, fresh_run_dir, kit_env, kit_root  # noqa: E402

STATS_PREFIX = "bslice-stats:"
# key -> type, in the order bslice prints them (and the table shows them)
STATS_KEYS = {"cell": str, "devices": int, "terminals": int, "nets": int, "sites": int,
              "bound_sites": int, "dtime": float, "m2_um": float}
_VALUE = {str: re.compile(r"[A-Za-z_][A-Za-z0-9_]*"), int: re.compile(r"\d+"),
          float: re.compile(r"\d+(\.\d+)?")}
STRESS = "tst_stress_x2"
CASES = REPO / "tests" / "cases"
EXT = REPO / "build" / "ext"
REPORT = REPO / "reports" / "bench.md"
CORNERS = ("typ", "slow", "fast")
COLUMNS = ["cell", "devices", "terminals", "nets", "sites", "bound_sites", "dtime", "m2_um",
           "bslice cpu s", "width cpu s"] + [f"char {c} s wall/cpu" for c in CORNERS]


class BenchError(RuntimeError):
    """A bench step failed; the text says which cell and why."""


def parse_stats(stdout: str, cell: str | None = None) -> dict:
    """The fields of bslice's one `bslice-stats:` line in `stdout`, typed as STATS_KEYS;
    BenchError when the line is missing, repeated or malformed (a token that is not
    key=value, a key unknown, repeated or missing, a value not of its type), names another
    cell than `cell`, or has a lower bound above the width found."""
    lines = [ln for ln in stdout.splitlines() if ln.startswith(STATS_PREFIX)]
    if not lines:
        shown = stdout.strip() or "<empty>"
        raise BenchError(f"no '{STATS_PREFIX}' line in bslice's output (a bslice from before the "
                         f"solver rewrite prints none); its stdout was: {shown}")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{STATS_PREFIX}' lines, expected one: {lines}")
    line = lines[0]
    fields: dict = {}
    for token in line[len(STATS_PREFIX):].split():
        key, sep, value = token.partition("=")
        if not sep or not key:
            raise BenchError(f"'{token}' is not key=value in: {line}")
        if key not in STATS_KEYS:
            raise BenchError(f"unknown key '{key}' in: {line}")
        if key in fields:
            raise BenchError(f"key '{key}' given twice in: {line}")
        kind = STATS_KEYS[key]
        if not _VALUE[kind].fullmatch(value):
            raise BenchError(f"{key}={value!r} is not a {kind.__name__} in: {line}")
        fields[key] = kind(value)
    missing = [k for k in STATS_KEYS if k not in fields]
    if missing:
        raise BenchError(f"missing {', '.join(missing)} in: {line}")
    if cell is not None and fields["cell"] != cell:
        raise BenchError(f"stats name cell {fields['cell']}, the run was {cell}: {line}")
    if fields["bound_sites"] > fields["sites"]:
        raise BenchError(f"lower bound {fields['bound_sites']} sites above the width found "
                         f"{fields['sites']}: {line}")
    return fields


@dataclass
class Row:
    stats: dict                                  # parse_stats() of the bslice run
    cpu_s: float                                 # bslice's user + system seconds
    char_s: dict = field(default_factory=dict)   # corner -> (wall s, cpu s)
    width_cpu_s: float | None = None             # the same for the width proof alone (--length-dtime 0)


def format_row(row: Row) -> list:
    s = row.stats
    cells_ = [s["cell"], str(s["devices"]), str(s["terminals"]), str(s["nets"]), str(s["sites"]),
              str(s["bound_sites"]), f"{s['dtime']:.3f}", f"{s['m2_um']:.3f}", f"{row.cpu_s:.2f}",
              "-" if row.width_cpu_s is None else f"{row.width_cpu_s:.2f}"]
    for corner in CORNERS:
        if corner in row.char_s:
            wall, cpu = row.char_s[corner]
            cells_.append(f"{wall:.1f} / {cpu:.1f}")
        else:
            cells_.append("-")
    return cells_


def format_table(rows: list) -> str:
    """A markdown table, one line per Row, columns COLUMNS; '-' where a corner was not run."""
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "|".join("---" for _ in COLUMNS) + "|"]
    lines += ["| " + " | ".join(format_row(r)) + " |" for r in rows]
    return "\n".join(lines) + "\n"


def tree_commit() -> str:
    """The commit of the tree the bench runs on, `-dirty` when it has uncommitted changes."""
    r = subprocess.run(["git", "-C", str(REPO), "describe", "--always", "--dirty", "--abbrev=7"],
                       capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        raise BenchError(f"git describe failed in {REPO}: {r.stderr.strip()}")
    return r.stdout.strip()


SOLVER_COLUMNS = COLUMNS[1:8]     # devices .. m2_um: bslice-stats, machine-independent


def read_report(path: Path = REPORT) -> dict:
    """{cell: {column: text}} of the report's table (format_table's form); BenchError on a
    missing file, no table, a header other than COLUMNS, a row of another width or a cell
    given twice."""
    if not Path(path).is_file():
        raise BenchError(f"{path} does not exist (make bench writes it)")
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.startswith("|")]
    head = "| " + " | ".join(COLUMNS) + " |"
    if not lines or lines[0] != head:
        raise BenchError(f"{path}: no table with the columns {COLUMNS}")
    rows = {}
    for n, ln in enumerate(lines[2:], 3):
        vals = [v.strip() for v in ln.strip().strip("|").split("|")]
        if len(vals) != len(COLUMNS):
            raise BenchError(f"{path}: table row {n} has {len(vals)} columns, not {len(COLUMNS)}: {ln}")
        if vals[0] in rows:
            raise BenchError(f"{path}: cell {vals[0]} twice")
        rows[vals[0]] = dict(zip(COLUMNS, vals))
    return rows


def solver_misses(row: dict, stats: dict) -> list:
    """The solver columns of a report row (read_report) that differ from bslice's stats
    (parse_stats), as format_row writes them."""
    want = dict(zip(COLUMNS, format_row(Row(stats, 0.0))))
    return [f"{stats['cell']} {c}: report {row.get(c)}, bslice {want[c]}"
            for c in SOLVER_COLUMNS if row.get(c) != want[c]]


def format_report(rows: list, cores: int, date: str, char: bool, commit: str = "") -> str:
    how = ("characterisation per corner: wall / CPU seconds of flow.characterize on build/ext/<cell>.spice "
           f"({characterize.WORKERS} ngspice at a time)" if char else "characterisation not run (--no-char)")
    return (f"# Benchmark (`make bench`, flow/bench.py)\n\n"
            f"{date}, machine with {cores} cores"
            + (f", tree of commit {commit}" if commit else "") + ". bslice cpu s: user + system seconds of one bslice run "
            f"(width proof, then Metal2 length); width cpu s: of a second run that stops after the width "
            f"proof (--length-dtime 0); "
            f"{how}. The other columns are bslice's `bslice-stats:` line.\n\n" + format_table(rows))


def cpu_children() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def folder_of(cell: str) -> Path:
    if cell in cells.names():
        return cells.CELLS_DIR
    if cell == STRESS:
        return CASES
    raise BenchError(f"{cell} is neither a registry cell ({', '.join(cells.names())}) nor {STRESS}")


def run_bslice(cell: str, width_only: bool = False) -> Row:
    """bslice on one cell into runs/bench_<cell> (runs/bench_width_<cell> for the width proof
    alone); its stats and CPU seconds."""
    if not cells.BSLICE.is_file():
        raise BenchError(f"{cells.BSLICE} missing: run `make generator` first")
    out = fresh_run_dir(f"bench_{'width_' if width_only else ''}{cell}")
    cmd = cells.command(*cells.files(cell, folder_of(cell)), cell, "--out", out)
    if width_only:
        cmd += ["--length-dtime", "0"]
    before = cpu_children()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit_env())
    cpu = cpu_children() - before
    (out / "bslice.stdout").write_text(proc.stdout)
    (out / "bslice.stderr").write_text(proc.stderr)
    if proc.returncode != 0:
        text = proc.stderr.strip()
        if len(text) > 600:
            text = text[:600] + f" ... (all of it in {out / 'bslice.stderr'})"
        raise BenchError(f"bslice failed on {cell} (exit {proc.returncode}, {cpu:.1f} CPU s): {text}")
    try:
        stats = parse_stats(proc.stdout, cell)
    except BenchError as err:
        raise BenchError(f"{cell}: {err}") from None
    return Row(stats, cpu)


def time_char(cell: str, corner: str) -> tuple:
    """(wall s, CPU s of its ngspice children) of characterising build/ext/<cell>.spice."""
    netlist = EXT / f"{cell}.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} does not exist: run `make views` first")
    rec = cells.recipe(cell)
    before, t0 = cpu_children(), time.monotonic()
    characterize.characterize(netlist, rec, corner, run_name=f"bench_char_{cell}_{corner}")
    return time.monotonic() - t0, cpu_children() - before


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=cells.names() + [STRESS],
                    help=f"registry cells and/or {STRESS} (default: all of them)")
    ap.add_argument("--no-char", action="store_true", help="solver only: no characterisation")
    ap.add_argument("--report", type=Path, default=REPORT, help="markdown report (default reports/bench.md)")
    args = ap.parse_args(argv)
    kit_root()
    rows, failed = [], []
    for cell in args.cells:
        try:
            row = run_bslice(cell)
            width = run_bslice(cell, width_only=True)
            if width.stats["sites"] != row.stats["sites"]:
                raise BenchError(f"{cell}: the width proof alone gave {width.stats['sites']} sites, the full run {row.stats['sites']}")
            row.width_cpu_s = width.cpu_s
            if not args.no_char and cell in cells.names():
                for corner in CORNERS:
                    row.char_s[corner] = time_char(cell, corner)
            rows.append(row)
        except (BenchError, cells.RecipeError, characterize.SimError) as err:
            failed.append(cell)
            print(f"bench: {err}", file=sys.stderr)
    print(format_table(rows), end="")
    if failed:
        print(f"bench: FAILED for {', '.join(failed)}; {args.report} not written", file=sys.stderr)
        return 1
    date = datetime.date.today().isoformat()
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(format_report(rows, os.cpu_count() or 0, date, not args.no_char,
                                         tree_commit()))
    print(f"bench: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
