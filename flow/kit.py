"""Locate the IHP SG13G2 kit, the shared folder and the run folders; the one place that says
`nokit`.

Every kit-dependent driver calls kit_root() first. With no kit, or a kit that is not
SG13G2, it prints `nokit: ...` and raises NoKit, so the step fails and never passes.
"""
import json
import os
import re
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
RUNS = REPO / "runs"
# The project's shared folder beside the clone (as CI lays it): the sign-off spec that
# spec/signoff.toml copies, and the cases the issues name. BSLICE_SHARED moves it.
SHARED = Path(os.environ.get("BSLICE_SHARED") or REPO.parent / "shared")


class NoKit(RuntimeError):
    pass


def kit_root() -> Path:
    """The ihp-sg13g2 folder under $PDK_ROOT; NoKit when absent or unknown."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        print("nokit: PDK_ROOT is not set", file=sys.stderr)
        raise NoKit("PDK_ROOT is not set")
    root = Path(pdk_root) / "ihp-sg13g2"
    marker = root / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not marker.is_file():
        print(f"nokit: no SG13G2 kit at {root}", file=sys.stderr)
        raise NoKit(f"no SG13G2 kit at {root}")
    return root


def kit_env() -> dict:
    """Environment for kit tools: PDK must name this kit (the machine sets sky130A)."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(kit_root().parent)
    return env


def kit_python() -> str:
    """Python with the klayout module for the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return shutil.which("python3") or sys.executable


def rules_json() -> Path:
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def rule_um(rule_id: str) -> float:
    """Rule value (um) from the kit's default rule json, as bslice reads it (ids there use
    '_' for '.'; Metal2..Metal5 and Via2..Via4 are stated once as "Mn" and "Vn", as the
    deck's 5.17/5.20 tables apply them); KeyError for an id the kit does not have."""
    rules = json.loads(rules_json().read_text())["drc_rules"]
    key = rule_id.replace(".", "_")
    if key not in rules and len(key) > 2 and key[0] in "MV" and key[1] in "2345" and key[2] == "_":
        key = key[0] + "n" + key[2:]
    return float(rules[key])


def rule_nm(rule_id: str) -> int:
    """rule_um in whole nanometres (the layouts' database unit)."""
    return round(rule_um(rule_id) * 1000)


def grid_nm() -> int:
    """The kit's drawing grid (nm), from the deck's offgrid table (3.1: `GRID = 5.nm`); every
    drawn coordinate must lie on it, or the main deck reports <layer>_Offgrid."""
    deck = kit_root() / "libs.tech/klayout/tech/drc/rule_decks/geometry/3_1_offgrid.drc"
    m = re.search(r"^\s*GRID\s*=\s*(\d+)\.nm\b", deck.read_text(), re.M)
    if not m:
        raise KeyError(f"no GRID = N.nm in {deck}")
    return int(m.group(1))


def run_stamp(command: str) -> str:
    """How a report names the run that made it: the command, the commit (-dirty when tracked
    files have changes), the date and the machine's cores."""
    import datetime
    import subprocess
    git = lambda *a: subprocess.run(["git", *a], cwd=REPO, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += "-dirty"
    return (f"`{command}`, commit {commit}, {datetime.date.today().isoformat()}, "
            f"{os.cpu_count()} cores")


def fresh_run_dir(name: str) -> Path:
    """A new, empty run folder runs/<name>; an old one of that name is removed first,
    so a stale verdict can never be read (kit-notes: reused LVS folders show old PASS)."""
    d = RUNS / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d
