"""Run the kit's KLayout DRC (main deck + sg13g2_maximal deck, no density) on one cell.

run_drc.py merges the two decks' reports into <gds>_<top>_full.lyrdb and deletes the parts,
so the deck coverage is proven from the per-deck logs; the counts come from every lyrdb in
the run folder. Missing reports, a deck that did not finish, or an exit code that disagrees
with the counts raise DrcError: the check fails, never passes by default.
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from flow.kit import fresh_run_dir, kit_env, kit_python, kit_root

# One thread a deck. With 2, KLayout 0.30.8 crashed (signal 11 in DeepShapeStore's destructor,
# after the deck had written its report) in 3 of 60 runs of the kit's sg13g2_maximal deck on the
# mixed abutment array (6 runs at a time on 8 cores), and once in a CI run; with 1, in none of
# 150. run_drc then fails (its exit disagrees with the report), as a run that crashed must.
THREADS = 1
# Per-deck log suffix -> line that deck writes when it has finished.
DECK_DONE = {
    "main": "KLayout DRC run for tables 'main' completed",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed",
}
_run_serial = itertools.count()


class DrcError(RuntimeError):
    pass


def unique_run_dir(kind: str, cell: str) -> Path:
    """A new runs/<kind>_<cell>_<time>_<pid>_<n>: parallel workers never share a folder."""
    stamp = time.strftime("%Y%m%d-%H%M%S")
    return fresh_run_dir(f"{kind}_{cell}_{stamp}_{os.getpid()}_{next(_run_serial)}")


@dataclass(frozen=True)
class Marker:
    category: str
    bbox_um: tuple     # (left, bottom, right, top) of the marker's points, um


@dataclass
class DrcResult:
    counts: Counter = field(default_factory=Counter)   # rule category -> marker count
    run_dir: Path = None
    seconds: float = 0.0
    markers: list = field(default_factory=list)        # [Marker], where each one lies

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0


def count_lyrdb(path: Path) -> Counter:
    """<item>s per <category> of one KLayout report database."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        raise DrcError(f"{path}: no <items> section")
    counts = Counter()
    for item in items.findall("item"):
        cat = item.findtext("category", default="").strip().strip("'")
        counts[cat or "?"] += 1
    return counts


_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?),(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", re.I)


def read_markers(path: Path) -> list:
    """[Marker] of one KLayout report database: each item's category and the bounding box of
    every point in its values (edge pairs, polygons, boxes alike), so a test can tell which
    structure fired which rule."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        raise DrcError(f"{path}: no <items> section")
    out = []
    for item in items.findall("item"):
        cat = item.findtext("category", default="").strip().strip("'") or "?"
        pts = [(float(x), float(y)) for v in item.iter("value") for x, y in _POINT.findall(v.text or "")]
        if not pts:
            raise DrcError(f"{path}: a {cat} marker without coordinates")
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        out.append(Marker(cat, (min(xs), min(ys), max(xs), max(ys))))
    return out


def run_drc(gds, topcell: str, run_dir: Path = None) -> DrcResult:
    root = kit_root()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"no GDS at {gds}")
    run_dir = run_dir or unique_run_dir("drc", topcell)
    script = root / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [kit_python(), str(script), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={THREADS}"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, env=kit_env(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - t0
    (run_dir / "run_drc.out").write_text(proc.stdout)

    for deck, done in DECK_DONE.items():
        logs = list(run_dir.glob(f"*_{deck}.log"))
        if not logs or done not in logs[0].read_text(errors="replace"):
            raise DrcError(f"deck {deck} did not finish (see {run_dir}); exit {proc.returncode}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"no .lyrdb in {run_dir}; exit {proc.returncode}")
    counts, markers = Counter(), []
    for rep in reports:
        counts += count_lyrdb(rep)
        markers += read_markers(rep)
    result = DrcResult(counts, run_dir, seconds, markers)
    # run_drc.py exits 1 on violations and 0 when clean; any other pairing means we misread.
    if (proc.returncode == 0) != result.clean:
        raise DrcError(f"exit {proc.returncode} disagrees with {result.total} markers in {run_dir}")
    return result


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Kit DRC (main + maximal decks, no density).")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    a = ap.parse_args(argv)
    try:
        res = run_drc(a.gds, a.topcell)
    except Exception as exc:  # NoKit, DrcError: a failed check, never a pass
        print(f"DRC ERROR: {exc}", file=sys.stderr)
        return 1
    for cat, n in sorted(res.counts.items()):
        print(f"{cat}\t{n}")
    print(f"DRC {a.topcell}: {res.total} markers in {len(res.counts)} rules, "
          f"{res.seconds:.1f} s, {res.run_dir}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
