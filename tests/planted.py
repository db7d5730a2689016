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

Builds share one cmake tree per state of the source (runs/patched_tree_<hash of src/,
CMakeLists.txt and the OR-Tools prefix>), under a file lock, so that every pytest worker and
every patch uses it: a patch is applied there, the tree is built (make recompiles the files
the patch touched and relinks), the binary is kept as runs/patched_tree_<hash>/bin/<patch>_
<hash of the diff>/bslice, and the patch is reversed. A patch is built once a session however
many workers ask for it. (A full copy of src/ built per patch and per worker took 50-60 s a
build with 2 jobs, ten builds in a `make test`: runs/patched_src_*, commit e5ba1d7,
2026-12-18.) A patch that does not apply (patch --dry-run) leaves the tree untouched.
"""
import fcntl
import hashlib
import importlib.util
import re
import shutil
import subprocess
import threading
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from flow import cells
from flow.kit import REPO, RUNS, kit_env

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


def _source_key() -> str:
    """Hash of what a patched build compiles besides the patch: src/, CMakeLists.txt and the
    OR-Tools prefix."""
    h = hashlib.sha256(_prefix_path().encode())
    files = [REPO / "CMakeLists.txt"] + sorted(p for p in (REPO / "src").rglob("*") if p.is_file())
    for f in files:
        h.update(str(f.relative_to(REPO)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def shared_tree() -> Path:
    """The cmake tree the patched builds of this source share (module doc)."""
    return RUNS / f"patched_tree_{_source_key()}"


@contextmanager
def _tree_lock(path: Path):
    """An exclusive lock across processes (pytest-xdist workers) on path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _run(cmd, what: str) -> None:
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"{what}: {' '.join(map(str, cmd[:3]))} failed: {r.stdout[-2000:]}{r.stderr[-2000:]}")


@lru_cache(maxsize=None)
def build_patched(diff: Path) -> Path:
    """bslice built from the source with the diff applied (any path: test_95's twins pass a
    garbled copy), in the shared tree (module doc); the test fails if it does not apply or
    build."""
    patch = diff.name
    tree = shared_tree()
    digest = hashlib.sha256(diff.read_bytes()).hexdigest()[:12]
    binary = tree / "bin" / f"{diff.stem}_{digest}" / "bslice"
    build = tree / "build"
    with _tree_lock(tree.with_name(tree.name + ".lock")):
        if binary.is_file():
            return binary
        if not (build / "CMakeCache.txt").is_file():
            if tree.exists():
                shutil.rmtree(tree)
            tree.mkdir(parents=True)
            _run(["cp", "-r", str(REPO / "src"), str(REPO / "CMakeLists.txt"), str(tree)], patch)
            _run(["cmake", "-S", str(tree), "-B", str(build), f"-DCMAKE_PREFIX_PATH={_prefix_path()}",
                  "-Wno-dev"], patch)
        base = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(tree), "-i", str(diff)]
        dry = subprocess.run(base + ["--dry-run"], capture_output=True, text=True)
        if dry.returncode != 0:
            pytest.fail(f"{patch} does not apply to src/: {dry.stdout}{dry.stderr}")
        _run(base, patch)
        try:
            r = subprocess.run(["cmake", "--build", str(build), "-j", "2"], capture_output=True, text=True)
            built = build / "bin" / "bslice"
            if r.returncode == 0 and built.is_file():
                binary.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(built, binary)
        finally:
            # the tree back to the source (make sees the restored files as newer and
            # recompiles them for the next patch)
            _run(["patch", "-p1", "-R", "--batch", "--fuzz=0", "-d", str(tree), "-i", str(diff)],
                 f"{patch} (reversing it)")
        if r.returncode != 0:
            pytest.fail(f"{patch}: cmake --build failed: {r.stdout[-2000:]}{r.stderr[-2000:]}")
        if not binary.is_file():
            pytest.fail(f"{patch}: the build wrote no {build / 'bin' / 'bslice'}")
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
