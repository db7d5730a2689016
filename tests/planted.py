"""Deliberate test bugs, applied to copies: the faults live in tests/damage/, one file each,
and nothing of them is in the product (src/, flow/).

A fault file is one of three kinds, by its name:
- src_*.diff: a unified diff of src/. patched_generator() applies it (patch -p1, no fuzz)
  to a copy of src/ and CMakeLists.txt in a run folder of its own and builds that copy there
  with cmake, as `make generator` configures it (the OR-Tools prefix is read from
  build/cmake/CMakeCache.txt); run_generator() runs that generator on a cell.
- gds_*.py: a script of KLayout's Python API that edits a copy of a GDS (its `apply`).
- net_*.py: a script that edits a copy of a SPICE netlist (its `apply`).
Each file's first line says that it is a deliberate test bug; the comments after it say what
it breaks (test_95 checks both, and that every fault file is planted by some test).

Builds are made once a test session (per patch, under a lock: test_20's two workers may ask
for the same one) with 2 jobs, the cores a test session has.
"""
import importlib.util
import os
import re
import subprocess
import threading
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from flow import cells
from flow.kit import REPO, fresh_run_dir, kit_env

FAULTS = Path(__file__).parent / "damage"
HEADER = "DELIBERATE TEST BUG"   # the first line of every fault file says so
MAIN_CACHE = REPO / "build" / "cmake" / "CMakeCache.txt"

# The kit's layers the GDS faults edit (sg13g2.map): drawing X/0, label X/25, the via above
# each metal, and the front end.
METALS = [8, 10, 30, 50, 67]          # Metal1..Metal5
VIAS_ABOVE = [19, 29, 49, 66]         # Via1..Via4 (Via k joins METALS[k] and METALS[k+1])
LABEL_DATATYPES = (25, 0)
ACTIV, GATPOLY, CONT, PSD, THICKGATEOX = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)


def fault(name: str) -> Path:
    """The fault file tests/damage/<name>; the test fails if it is missing."""
    path = FAULTS / name
    if not path.is_file():
        pytest.fail(f"no fault file {path}")
    return path


def script(name: str):
    """The fault script tests/damage/<name>.py, loaded as a module."""
    path = fault(f"{name}.py")
    spec = importlib.util.spec_from_file_location(f"damage_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _prefix_path() -> str:
    """CMAKE_PREFIX_PATH as `make generator` gave it (OR-Tools)."""
    if not MAIN_CACHE.is_file():
        pytest.fail(f"{MAIN_CACHE} does not exist: run `make generator` first")
    m = re.search(r"^CMAKE_PREFIX_PATH:\w+=(.*)$", MAIN_CACHE.read_text(), re.M)
    if not m:
        pytest.fail(f"{MAIN_CACHE} names no CMAKE_PREFIX_PATH")
    return m.group(1)


_LOCKS: dict = {}
_LOCKS_GUARD = threading.Lock()


def patched_generator(patch: str) -> Path:
    """bslice built from a copy of the source with tests/damage/<patch> applied."""
    with _LOCKS_GUARD:
        lock = _LOCKS.setdefault(patch, threading.Lock())
    with lock:
        return build_patched(fault(patch))


@lru_cache(maxsize=None)
def build_patched(diff: Path) -> Path:
    """bslice built from a copy of src/ and CMakeLists.txt with the diff applied (any path:
    test_95's twins pass a garbled copy); the test fails if it does not apply or build."""
    patch = diff.name
    root = fresh_run_dir(f"patched_{diff.stem}_{os.getpid()}")
    subprocess.run(["cp", "-r", str(REPO / "src"), str(REPO / "CMakeLists.txt"), str(root)], check=True)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(root), "-i", str(diff)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{patch} does not apply to src/: {applied.stdout}{applied.stderr}")
    build = root / "build"
    for cmd in (["cmake", "-S", str(root), "-B", str(build), f"-DCMAKE_PREFIX_PATH={_prefix_path()}", "-Wno-dev"],
                ["cmake", "--build", str(build), "-j", "2"]):
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            pytest.fail(f"{patch}: {' '.join(cmd[:2])} failed: {r.stdout[-2000:]}{r.stderr[-2000:]}")
    binary = build / "bin" / "bslice"
    if not binary.is_file():
        pytest.fail(f"{patch}: the build wrote no {binary}")
    return binary


def run_generator(patch: str, cell: str, out: Path, folder: Path = cells.CELLS_DIR, cdl: Path = None,
                  extra=()) -> subprocess.CompletedProcess:
    """The patched generator on one cell (a registry cell, or one in `folder`; `cdl` replaces
    its schematic), writing to out; the CompletedProcess, whatever its exit code."""
    recipe, own_cdl = cells.files(cell, folder)
    cmd = cells.command(recipe, cdl or own_cdl, cell, "--out", out, *extra)
    cmd[0] = str(patched_generator(patch))
    return subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), timeout=600)


def flat_copy(src_gds: Path, cell_name: str):
    """(layout, cell): a layout holding only a flattened copy of cell_name, every shape editable."""
    src = db.Layout()
    src.read(str(src_gds))
    if not src.has_cell(cell_name):
        raise KeyError(f"{cell_name} not in {src_gds}")
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell_name)
    top.copy_tree(src.cell(cell_name))
    top.flatten(True)
    return ly, top
