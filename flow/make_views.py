"""The main job: every view of every registry cell into build/lib/{gds,lef,lib,verilog,cdl,doc}.

    python -m flow.make_views [--cells ls_up_x1 ...] [--corners typ slow fast]

Per cell (flow.cells: cells/<cell>.cdl + cells/<cell>.recipe): bslice solves the placement
and draws GDS + LEF + the CDL as drawn, keeping the placement in build/lib/place/ (and that
run's `bslice-stats:` line, <cell>.stats); Magic
extracts the GDS (devices + C); ngspice characterises every arc of the extracted netlist per
corner; bslice runs again with the tables and that placement (solved once per cell) and
writes Liberty, Verilog and the datasheet; the independent bench (flow.liberty_bench) checks
each corner's Liberty on the extracted netlist (a failure stops `make`); the safe-operating
check (flow.soa_check) runs the extracted netlist under the spec's stress stimulus (a failing
cell stops `make`: it is not shipped); a last bslice run restates the bench's worst ratios
and the check's worst devices in the datasheet (build/bench/<cell>_<corner>.bench,
build/soa/<cell>.soa); then the written GDS, LEF and datasheet are read against the slice
template (flow.template_check: pitch, sites, rails, VDDH track, pin tracks, NWell gap, taps;
a miss stops `make`). Before any cell, spec/signoff.toml must be a true copy of the shared
spec (flow.spec.drift): a drifted copy stops `make` naming each key. bslice stages its files and replaces nothing unless all were
written, so a failing step leaves the previous views intact.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow.kit import REPO, kit_root  # noqa: E402
from flow import (bench, cells, characterize, extract, liberty_bench, soa_check, spec,  # noqa: E402
                  template_check)

BSLICE = cells.BSLICE
OUT = REPO / "build" / "lib"
CHAR = REPO / "build" / "char"
EXT = REPO / "build" / "ext"
BENCH = liberty_bench.BENCH_DIR


class BenchFailed(RuntimeError):
    pass


def bslice(cell: str, out: Path = OUT, chars=(), extra=(), folder: Path = cells.CELLS_DIR) -> subprocess.CompletedProcess:
    """Run the generator on a registry cell (or one in `folder`); raises CalledProcessError
    with its numbered message on failure."""
    cmd = cells.command(*cells.files(cell, folder), cell, "--out", out)
    for c in chars:
        cmd += ["--char", str(c)]
    cmd += list(extra)
    return subprocess.run(cmd, check=True, capture_output=True, text=True)


def extracted_netlist(rec: cells.Recipe) -> Path:
    """Extract build/lib/gds/<cell>.gds with Magic (C) and keep it as build/ext/<cell>.spice;
    its devices per model must equal the drawn CDL's fingers."""
    cell = rec.cell
    ex = extract.extract(OUT / "gds" / f"{cell}.gds", cell, rec.ports, run_name=f"views_extract_{cell}",
                         schematic=OUT / "cdl" / f"{cell}.cdl")
    EXT.mkdir(parents=True, exist_ok=True)
    dest = EXT / f"{cell}.spice"
    shutil.copyfile(ex.spice, dest)
    return dest


def make_cell(cell: str, corners) -> None:
    rec = cells.recipe(cell)
    r = bslice(cell)
    print(r.stdout.strip())
    # The solving run's stats (the later runs reuse its placement): reports/bench.md's
    # solver columns are held to them (test_15).
    (OUT / "place" / f"{cell}.stats").write_text(
        "".join(ln + "\n" for ln in r.stdout.splitlines() if ln.startswith(bench.STATS_PREFIX)))
    netlist = extracted_netlist(rec)
    CHAR.mkdir(parents=True, exist_ok=True)
    # Corners one after another: each runs its own 2 ngspice workers.
    chars = []
    for corner in corners:
        out = CHAR / f"{cell}_{corner}.char"
        characterize.characterize(netlist, rec, corner, out=out, run_name=f"views_char_{cell}_{corner}")
        chars.append(out)
        print(f"make_views: {cell} {corner} -> {out}")
    place = ["--placement", OUT / "place" / f"{cell}.place"]
    r = bslice(cell, chars=chars, extra=place)
    print(r.stdout.strip())
    bench_views(cell, corners, netlist, chars)


def bench_views(cell: str, corners, netlist: Path, chars) -> None:
    """The independent bench of each corner's fresh Liberty (a failure stops here), then the
    datasheet with its worst ratios (bslice once more on the same placement)."""
    benches = []
    for corner in corners:
        lib = OUT / "lib" / f"{cell}_{corner}.lib"
        measured = liberty_bench.measure(lib, netlist, cell, liberty_bench.recipe_when(cell),
                                         out=BENCH / f"{cell}_{corner}.json",
                                         run_name=f"views_bench_{cell}_{corner}")
        cmp = liberty_bench.compare(lib, measured, cell)
        benches.append(liberty_bench.write_summary(cmp, BENCH))
        print(f"make_views: {cell} {corner} independent bench "
              f"{'PASS' if cmp.ok else 'FAIL'} ({measured['seconds']} s)")
        if not cmp.ok:
            raise BenchFailed(f"{lib} against the independent bench:\n"
                              + liberty_bench.table_text(cmp))
    soa = soa_summary(cell, corners, netlist)
    place = ["--placement", OUT / "place" / f"{cell}.place"]
    r = bslice(cell, chars=chars, extra=place + [a for b in benches for a in ("--bench", b)]
               + ["--soa", soa])
    print(r.stdout.strip())
    template_views(cell)


def template_views(cell: str) -> None:
    """The written GDS, LEF and datasheet against the slice template (flow.template_check):
    a slice drawn or stated other than its template stops here, each miss named."""
    misses = template_check.check(cells.TEMPLATE, cell, gds=OUT / "gds" / f"{cell}.gds",
                                  lef=OUT / "lef" / f"{cell}.lef",
                                  datasheet=OUT / "doc" / f"{cell}.md")
    print(f"make_views: {cell} against {cells.TEMPLATE.name} {'FAIL' if misses else 'PASS'}")
    if misses:
        raise BenchFailed(f"{cell} is not drawn as its template says:\n" + "\n".join(misses))


def soa_summary(cell: str, corners, netlist: Path) -> Path:
    """The safe-operating check of the extracted netlist (the stimulus from the Liberty of the
    corner at the check's process, else the first corner made); build/soa/<cell>.soa. A
    failing cell stops here."""
    process = spec.soa().process
    made = [c for c in corners if characterize.CORNERS[c].process == process] or list(corners)
    lib = OUT / "lib" / f"{cell}_{made[0]}.lib"
    res = soa_check.run_soa(netlist, cells.recipe(cell), lib, schematic=OUT / "cdl" / f"{cell}.cdl",
                            tag=f"views_soa_{cell}")
    out = soa_check.write_summary(res)
    print(f"make_views: {cell} safe operating area {'PASS' if res.ok else 'FAIL'}: "
          f"{soa_check.worst_text(res)}")
    if not res.ok:
        raise BenchFailed(f"{cell} fails the safe-operating check:\n" + soa_check.table(res))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=cells.names())
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    args = ap.parse_args(argv)
    kit_root()
    try:
        drifted = spec.drift(spec.SPEC, spec.SOURCE)
    except spec.SpecError as err:
        print(f"make_views: FAIL {err}", file=sys.stderr)
        return 1
    if drifted:
        for line in drifted:
            print(f"make_views: spec drift: {line}", file=sys.stderr)
        print(f"make_views: FAIL {spec.SPEC} is not a copy of {spec.SOURCE}: no view is made "
              f"from it (cp {spec.SOURCE} {spec.SPEC})", file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            make_cell(cell, args.corners)
        except (subprocess.CalledProcessError, cells.RecipeError, BenchFailed,
                liberty_bench.BenchError, soa_check.SoaError, template_check.InputError) as err:
            print(getattr(err, "stderr", None) or str(err), file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
