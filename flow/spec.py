"""The sign-off spec (spec/signoff.toml, a copy of ../shared/spec/signoff.toml): supply
ranges, library corners, clock, IO, derates and limits. Every consumer reads it here.

    python -m flow.spec              # prints the corners and supply ranges
    python -m flow.spec --drift [COPY [SOURCE]]   # the copy against the shared spec: exit 1
                                                  # on any difference, naming key and values

The shared file is the spec; the project's file is only its copy (made by cp), read by every
step so that a run needs nothing outside the clone. drift() holds the copy to its source:
every key whose value differs, with both values, every key on one side only, and, where all
values agree, a copy whose bytes differ (a comment edited: not a cp). make_views runs it
before any cell, so no view is made from a drifted copy (test_02).

Edge cases: a missing file, a missing section or key, or a corner whose process is not a
kit MOS corner raise SpecError naming the file and the key; nothing falls back to a default.
A missing or unparsable shared spec is a SpecError too: the comparison cannot run, and that
is never a pass.
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow.kit import REPO, SHARED  # noqa: E402
from flow.spice.run import Corner  # noqa: E402

SPEC = REPO / "spec" / "signoff.toml"
SOURCE = SHARED / "spec" / "signoff.toml"     # what SPEC is a copy of
PROCESSES = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")


class SpecError(RuntimeError):
    pass


@dataclass(frozen=True)
class SupplyRange:
    domain: str       # VDD or VDDH: the recipe's supply domain
    vmin: float
    vnom: float
    vmax: float


def load(path: Path | str = SPEC) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no sign-off spec (cp ../shared/spec/signoff.toml spec/)")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: {err}") from None


def _get(table: dict, key: str, where: str):
    if key not in table:
        raise SpecError(f"{where}: no key {key!r}")
    return table[key]


def supply_ranges(path: Path | str = SPEC) -> dict:
    """{domain: SupplyRange} of the [supply] section (VDD and VDDH)."""
    sup = _get(load(path), "supply", str(path))
    where = f"{path} [supply]"
    return {dom: SupplyRange(dom, *(float(_get(sup, f"{key}_{lim}", where))
                                    for lim in ("min", "nom", "max")))
            for dom, key in (("VDD", "vdd"), ("VDDH", "vddh"))}


def corners(path: Path | str = SPEC) -> dict:
    """{name: flow.spice.run.Corner} of the [[corner]] tables, in the file's order."""
    out = {}
    for k, c in enumerate(_get(load(path), "corner", str(path))):
        where = f"{path} corner #{k}"
        name = _get(c, "name", where)
        process = _get(c, "process", where)
        if process not in PROCESSES:
            raise SpecError(f"{where}: process {process!r} is not a kit MOS corner {PROCESSES}")
        if name in out:
            raise SpecError(f"{where}: corner {name} twice")
        out[name] = Corner(name, process, float(_get(c, "vdd", where)),
                           float(_get(c, "vddh", where)), float(_get(c, "temperature", where)))
    return out


def limits(path: Path | str = SPEC) -> dict:
    """The [limits] section: max_transition_ns, max_capacitance_pf, max_fanout."""
    lim = _get(load(path), "limits", str(path))
    where = f"{path} [limits]"
    return {k: float(_get(lim, k, where))
            for k in ("max_transition_ns", "max_capacitance_pf", "max_fanout")}


@dataclass(frozen=True)
class Soa:
    """The [soa] section: the device ratings and the stress corner of the safe-operating
    check (flow.soa_check)."""
    lv_max_v: float          # thin-oxide (sg13_lv_*) devices
    hv_max_v: float          # thick-oxide (sg13_hv_*) devices
    process: str
    vdd: float
    vddh: float
    temperatures: tuple      # C, one run each

    def limit(self, oxide: str) -> float:
        """The limit of an oxide class, "lv" or "hv"."""
        return {"lv": self.lv_max_v, "hv": self.hv_max_v}[oxide]

    def corner(self, temp: float) -> Corner:
        """The stress corner at one of its temperatures (named soa_<temp>)."""
        return Corner(f"soa_{temp:g}", self.process, self.vdd, self.vddh, float(temp))


def soa(path: Path | str = SPEC) -> Soa:
    """The [soa] section; SpecError for a missing key, a process that is not a kit MOS
    corner, a limit that is not positive or no temperature."""
    sec = _get(load(path), "soa", str(path))
    where = f"{path} [soa]"
    process = _get(sec, "process", where)
    if process not in PROCESSES:
        raise SpecError(f"{where}: process {process!r} is not a kit MOS corner {PROCESSES}")
    temps = _get(sec, "temperatures", where)
    if not isinstance(temps, list) or not temps:
        raise SpecError(f"{where}: temperatures must be a non-empty list")
    out = Soa(float(_get(sec, "lv_max_v", where)), float(_get(sec, "hv_max_v", where)), process,
              float(_get(sec, "vdd", where)), float(_get(sec, "vddh", where)),
              tuple(float(t) for t in temps))
    if min(out.lv_max_v, out.hv_max_v, out.vdd, out.vddh) <= 0:
        raise SpecError(f"{where}: limits and supplies must be positive")
    return out


def corner_table(name: str, path: Path | str = SPEC) -> dict:
    """The whole [[corner]] table of one corner (libraries and RC model too)."""
    for c in _get(load(path), "corner", str(path)):
        if c.get("name") == name:
            return c
    raise SpecError(f"{path}: no corner {name!r}")


def _flat(value, key: str = "") -> dict:
    """{dotted key: value} of a parsed TOML document. A [[table]] array is keyed by each
    table's name where every table has a distinct one (corner[slow].vdd), else by index;
    any other array is one value."""
    if isinstance(value, dict):
        out = {}
        for k, v in value.items():
            out.update(_flat(v, f"{key}.{k}" if key else k))
        return out
    if isinstance(value, list) and value and all(isinstance(t, dict) for t in value):
        names = [t.get("name") for t in value]
        by_name = all(isinstance(n, str) for n in names) and len(set(names)) == len(names)
        out = {}
        for i, t in enumerate(value):
            out.update(_flat(t, f"{key}[{names[i] if by_name else i}]"))
        return out
    return {key: value}


def drift(copy: Path | str = SPEC, source: Path | str = SOURCE) -> list:
    """Lines naming where `copy` differs from `source` (module doc); [] when it is a true
    copy. SpecError when either file is missing or does not parse."""
    mine, theirs = _flat(load(copy)), _flat(load(source))
    out = []
    for k in sorted(set(mine) | set(theirs)):
        if k not in mine:
            out.append(f"{k}: {theirs[k]!r} in {source}, missing from {copy}")
        elif k not in theirs:
            out.append(f"{k}: {mine[k]!r} in {copy}, no such key in {source}")
        elif mine[k] != theirs[k] or type(mine[k]) is not type(theirs[k]):
            out.append(f"{k}: {theirs[k]!r} in {source}, {mine[k]!r} in {copy}")
    if not out and Path(copy).read_bytes() != Path(source).read_bytes():
        out.append(f"{copy} holds the values of {source} but not its text (comments or layout "
                   f"edited): copy it again with cp")
    return out


def _main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--drift"] and len(argv) <= 3:
        copy, source = argv[1] if len(argv) > 1 else SPEC, argv[2] if len(argv) > 2 else SOURCE
        try:
            lines = drift(copy, source)
        except SpecError as err:
            print(f"spec: FAIL {err}", file=sys.stderr)
            return 1
        for line in lines:
            print(f"spec: DRIFT {line}", file=sys.stderr)
        if lines:
            print(f"spec: FAIL {copy} is not a copy of {source} "
                  f"(cp {source} {copy})", file=sys.stderr)
            return 1
        print(f"spec: {copy} is a copy of {source}")
        return 0
    if argv:
        print(f"spec: FAIL unknown arguments {argv} (none, or --drift [COPY [SOURCE]])",
              file=sys.stderr)
        return 1
    try:
        for c in corners().values():
            print(f"corner {c.name}: {c.process} VDD {c.vdd} V, VDDH {c.vddh} V, {c.temp} C")
        for r in supply_ranges().values():
            print(f"supply {r.domain}: {r.vmin} .. {r.vmax} V (nominal {r.vnom})")
    except SpecError as err:
        print(f"spec: FAIL {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_main())
