"""Run the kit's KLayout LVS (run_lvs.py) on one cell against a CDL and read its verdict.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the outputs: a match needs
both the deck's log line "Congratulations! Netlists match." (written only when the strict
port check also passes) and every circuit pair of the .lvsdb cross-reference being Match.
Pin-name swaps show up only in the log (the lvsdb circuit status still says Match), device
changes in both; anything missing or unreadable is a mismatch.

No extra flags are needed for pins labelled on X/25: the deck attaches X/25 labels to the
X/0 drawing (not to X/2 pin shapes), so each label must sit on drawn metal.

The deck pairs the top cell's pins by name, so a schematic whose .SUBCKT line lists two ports
the other way round still matches it, though every positional instance of the cell (the
block, the benches, the Verilog model's port list) then connects the wrong pins. The port
order is part of the cell: the recipe's pin lines give it (bslice refuses a registry
schematic in another order, BS-258), and this step holds the schematic's .SUBCKT line to it.
A match needs that order too. The order to hold it to: `ports` where given (a cell outside
the registry: a test case, a kit cell), else the registry recipe's; a cell with neither has
no order to compare and is an error, never a pass.
"""
import argparse
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from flow import cells
from flow.drc import unique_run_dir
from flow.kit import kit_env, kit_python, kit_root
from flow.spice.netlist import read_subckt

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"


@dataclass
class LvsResult:
    match: bool
    reason: str
    run_dir: Path
    seconds: float


def _lvsdb_pairs(path: Path):
    """[(layout circuit, schematic circuit, status name)] from a .lvsdb."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return []
    pairs = []
    for p in xref.each_circuit_pair():
        a, b = p.first(), p.second()
        pairs.append((a.name if a else None, b.name if b else None, str(p.status())))
    return pairs


def verdict(run_dir: Path, layout_stem: str):
    """(match, reason) from the log and lvsdb that run_lvs.py left in run_dir."""
    log = run_dir / f"{layout_stem}.log"
    lvsdb = run_dir / f"{layout_stem}.lvsdb"
    if not log.is_file() or not lvsdb.is_file():
        return False, f"missing {log.name} or {lvsdb.name}"
    text = log.read_text(errors="replace")
    if MISMATCH_LINE in text:
        return False, "log: netlists don't match"
    if MATCH_LINE not in text:
        return False, "log: no match verdict"
    pairs = _lvsdb_pairs(lvsdb)
    if not pairs:
        return False, "lvsdb: no circuit cross-reference"
    bad = [p for p in pairs if not p[2].startswith("Match")]
    if bad:
        return False, f"lvsdb: circuits not matching {bad}"
    return True, f"match ({len(pairs)} circuits)"


class LvsError(RuntimeError):
    pass


def cell_ports(cell: str) -> list:
    """The registry cell's port order: its recipe's pin lines (module doc)."""
    if cell not in cells.names():
        raise LvsError(f"{cell} is no registry cell (no cells/{cell}.recipe): give the port "
                       f"order to hold its schematic to (--ports)")
    return [p.name for p in cells.recipe(cell).pins]


def order_verdict(cdl, cell: str, ports: list) -> tuple:
    """(match, reason) of the schematic's .SUBCKT port order against `ports`."""
    try:
        got = read_subckt(Path(cdl), cell).ports
    except ValueError as err:
        return False, f"pin order: {err}"
    if list(got) != list(ports):
        return False, (f"pin order: the schematic's .SUBCKT {cell} {' '.join(got)}, the cell's "
                       f"{' '.join(ports)}")
    return True, "pin order as the cell's"


def run_lvs(gds, cell: str, cdl, run_dir: Path = None, run_mode: str = None,
            ports=None) -> LvsResult:
    """The kit's LVS of `cell` in `gds` against `cdl`, and the .SUBCKT port order against
    `ports` (default: the registry recipe's; LvsError for a cell outside the registry
    without them). Both must hold for a match."""
    root = kit_root()
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise FileNotFoundError(f)
    ports = list(ports) if ports is not None else cell_ports(cell)
    run_dir = run_dir or unique_run_dir("lvs", cell)
    script = root / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={cell}", f"--run_dir={run_dir}"]
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, env=kit_env(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(proc.stdout)
    match, reason = verdict(run_dir, gds.name.split(".")[0])
    if proc.returncode != 0:
        match, reason = False, f"run_lvs.py exit {proc.returncode}; {reason}"
    in_order, why = order_verdict(cdl, cell, ports)
    if not in_order:
        match, reason = False, f"{why}; {reason}"
    return LvsResult(match, reason, run_dir, seconds)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Kit LVS of one cell against a CDL netlist.")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("cdl")
    ap.add_argument("--run_mode", choices=["flat", "deep"])
    ap.add_argument("--ports", nargs="+", help="the cell's port order (default: its recipe's)")
    a = ap.parse_args(argv)
    try:
        res = run_lvs(a.gds, a.cell, a.cdl, run_mode=a.run_mode, ports=a.ports)
    except Exception as exc:  # NoKit, missing inputs: a failed check
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 1
    print(f"LVS {a.cell}: {'MATCH' if res.match else 'MISMATCH'} ({res.reason}), "
          f"{res.seconds:.1f} s, {res.run_dir}")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
