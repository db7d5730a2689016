"""What the block flow is asked to do, from the design, the registry and the sign-off spec:
the ls_block ports and slice column, the SDC and the STA corners. run_block.py runs exactly
this plan; test_26 compares it with spec/signoff.toml through its own reading.

    python -m flow.block.plan [--spec FILE] [--verilog FILE]   # prints the SDC and the corners

- Column: every instance of a registry cell (flow.cells) in ls_block.v, in file order
  (bottom to top), with its pin connections; every registry cell has at least one.
- SDC (sdc_text): the spec's [clock] on the port of that name (period, setup and hold
  uncertainty), [io] input delay on every input but the clock that is not a 3.3 V input,
  output delay on every output; the driving cell on the 1.2 V inputs and, on a 3.3 V input
  (a port on a slice input of the VDDH domain), the spec's hv_input_transition_ns instead;
  on each 3.3 V output the load of the slice that drives it: hv_output_load_pf for an x1
  slice, hv_output_load_x<N>_pf for an xN one (the drive is the cell name's _x<N>);
  [derate] early/late on cells and nets; [limits] on the design. A latch slice needs no
  exception: its enable is clk through the clock slice (a combinational up shifter, so the
  clock propagates through it), and OpenSTA captures the counter's data, launched at clk's
  rising edge, in the window the same edge opens at the enable and the falling edge closes
  (time borrowing up to the closing edge less the setup_falling check); the hold_falling
  check is against the falling edge. A multicycle path would move the capture to another
  window than the one the latch holds from clk's fall (sta.tcl's head).
- STA corners (sta_corners): per spec corner, the kit stdcell Liberty and the slices' own
  Liberty of that corner, and the RC rule file; the platform makes one SPEF per run, so all
  corners must name one RC file (PlanError otherwise).
- Floorplan (floorplan): the core is exactly as tall as the column (the sum of the slices'
  LEF heights, a whole number of the kit's CoreSite rows), so the column runs from the
  core's bottom edge to its top; it is as wide as the widest slice plus CORE_SITES_BESIDE
  sites of standard-cell rows; the die adds MARGIN_SITES / MARGIN_ROWS on each side for the
  power ring. A new slice in ls_block.v adds its rows by itself.
- Pins (io_pins): ports on a slice pin of the VDDH domain (3.3 V inputs and outputs) on
  the right, next to the column, the others on the left; the nets on a slice's VDDH pin
  (dont_touch: no 1.2 V buffer), the latches' 3.3 V clock among them (clock slice X to the
  latch enables, a net with no port: ORFS's clock tree synthesis takes the clock slice's A
  as a macro sink of clk and builds nothing behind it).
Edge cases: an instance of a master that is no registry cell, a registry cell with no
instance, a port the spec gives no
value for (a 1.2 V output, an output driven by no slice, a drive without its load key), a
missing Liberty or LEF, a slice not a whole number
of rows or sites, or a column cell whose name has no drive raise PlanError naming it;
nothing falls back to a default.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from flow import cells, comments, spec  # noqa: E402
from flow.kit import REPO  # noqa: E402

HERE = Path(__file__).resolve().parent
VERILOG = HERE / "ls_block.v"
SLICE_LIB = "build/lib/lib/{cell}_{corner}.lib"
SLICE_LEF = "build/lib/lef/{cell}.lef"
STDCELL_LEF = "lef/sg13g2_stdcell.lef"    # in the platform folder: its CoreSite makes the rows
CORE_SITES_BESIDE = 45   # standard-cell sites of each row beside the column (the counter at 0.55)
MARGIN_SITES = 32        # die edge to core edge, x (15.36 um: the power ring takes ~12 um)
MARGIN_ROWS = 4          # die edge to core edge, y (15.12 um)


class PlanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Port:
    name: str          # bit name: q_hv[3]
    direction: str     # input / output


@dataclass(frozen=True)
class Slice:
    inst: str
    cell: str
    pins: tuple        # ((pin, net), ...)

    def net(self, pin: str) -> str | None:
        return dict(self.pins).get(pin)


def _text(verilog: Path) -> str:
    """The Verilog without its comments (flow.comments: Verilog's rules, // and /* */ read
    left to right): an instance commented out is not in the block, and must not count as one
    of the registry's. An unterminated /* is a PlanError naming its line."""
    try:
        return comments.strip(Path(verilog).read_text(), str(verilog))
    except comments.CommentError as err:
        raise PlanError(str(err)) from None


def ports(verilog: Path = VERILOG) -> list:
    """The module's ports bit by bit, in declaration order (ANSI header)."""
    head = re.search(r"module\s+\w+\s*\((.*?)\);", _text(verilog), re.S)
    if not head:
        raise PlanError(f"{verilog}: no ANSI module header")
    out = []
    for d, msb, lsb, name in re.findall(
            r"\b(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", head.group(1)):
        if msb:
            lo, hi = sorted((int(msb), int(lsb)))
            out += [Port(f"{name}[{i}]", d) for i in range(lo, hi + 1)]
        else:
            out.append(Port(name, d))
    return out


def column(verilog: Path = VERILOG, registry=None) -> list:
    """[Slice] of every instance of a registry cell, in file order (bottom to top). An
    instance (named connections) of any other master is refused: the block instantiates
    only slices, and a slice whose cell is not (yet) in cells/ must not drop out of the
    column silently, its ports turning 1.2 V. A registry cell with no instance is refused
    too, each such cell named: the block signs off every cell, so a cell left out of
    ls_block.v (or added to cells/ without its line) must not leave the block passing."""
    registry = set(registry if registry is not None else cells.names())
    out = []
    for master, inst, body in re.findall(r"^[ \t]*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", _text(verilog),
                                         re.M):
        if master in registry:
            pins = tuple(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", body))
            out.append(Slice(inst, master, pins))
        elif body.lstrip().startswith("."):
            raise PlanError(f"{verilog}: instance {inst} of {master}, which is no registry cell "
                            f"(no cells/{master}.recipe)")
    unused = sorted(registry - {sl.cell for sl in out})
    if unused:
        raise PlanError(f"{verilog}: registry cell{'s' if len(unused) > 1 else ''} "
                        f"{', '.join(unused)} with no instance in the column (the routed block "
                        f"must use every cell of cells/*.recipe)")
    return out


def drive(cell: str) -> int:
    m = re.search(r"_x(\d+)$", cell)
    if not m:
        raise PlanError(f"column cell {cell}: no drive (_x<N>) in its name for the spec's load")
    return int(m.group(1))


def load_key(cell: str) -> str:
    n = drive(cell)
    return "hv_output_load_pf" if n == 1 else f"hv_output_load_x{n}_pf"


def _fmt(v: float) -> str:
    return f"{v:g}"


def sdc_text(spec_path=spec.SPEC, verilog: Path = VERILOG, registry=None) -> str:
    """The block's SDC (module doc)."""
    s = spec.load(spec_path)
    try:
        clk, io, der, lim = s["clock"], s["io"], s["derate"], s["limits"]
        period, su, hu = clk["period_ns"], clk["setup_uncertainty_ns"], clk["hold_uncertainty_ns"]
        in_delay, out_delay, driver = io["input_delay_ns"], io["output_delay_ns"], io["driving_cell"]
        hv_in_tr = io["hv_input_transition_ns"]
    except KeyError as err:
        raise PlanError(f"{spec_path}: no key {err}") from None
    plist = ports(verilog)
    names = [p.name for p in plist]
    if clk["name"] not in names:
        raise PlanError(f"{verilog}: no port {clk['name']} for the spec's clock")
    col = column(verilog, registry)
    # which slice pin each port meets
    at = {}
    for sl in col:
        for pin, net in sl.pins:
            if net in names:
                at[net] = (sl, pin)
    hv_in, lv_in, loads = [], [], []
    for p in plist:
        if p.direction == "input" and p.name != clk["name"]:
            sl_pin = at.get(p.name)
            domain = cells.recipe(sl_pin[0].cell).pin(sl_pin[1]).domain if sl_pin else "VDD"
            (hv_in if domain == "VDDH" else lv_in).append(p.name)
        elif p.direction == "output":
            sl_pin = at.get(p.name)
            if not sl_pin:
                raise PlanError(f"output {p.name} is driven by no slice: the spec gives no load")
            sl, pin = sl_pin
            if cells.recipe(sl.cell).pin(pin).domain != "VDDH":
                raise PlanError(f"output {p.name} ({sl.inst}/{pin}) is not a 3.3 V output: the "
                                f"spec gives no load")
            key = load_key(sl.cell)
            if key not in io:
                raise PlanError(f"{spec_path} [io]: no {key} for {p.name} ({sl.inst}, {sl.cell})")
            loads.append((p.name, io[key], sl.inst))
    outs = [p.name for p in plist if p.direction == "output"]
    q = lambda names: "{" + " ".join(names) + "}"
    lines = [
        f"# ls_block constraints, written by flow/block/plan.py from {Path(spec_path).name}; "
        "edit the spec, not this file.",
        f"create_clock -name {clk['name']} -period {_fmt(period)} [get_ports {clk['name']}]",
        f"set_clock_uncertainty -setup {_fmt(su)} [get_clocks {clk['name']}]",
        f"set_clock_uncertainty -hold {_fmt(hu)} [get_clocks {clk['name']}]",
    ]
    if lv_in:
        lines += [f"set_input_delay {_fmt(in_delay)} -clock {clk['name']} [get_ports {q(lv_in)}]",
                  f"set_driving_cell -lib_cell {driver} [get_ports {q(lv_in)}]"]
    if hv_in:
        lines += [f"set_input_delay {_fmt(in_delay)} -clock {clk['name']} [get_ports {q(hv_in)}]",
                  f"set_input_transition {_fmt(hv_in_tr)} [get_ports {q(hv_in)}]"]
    if outs:
        lines.append(f"set_output_delay {_fmt(out_delay)} -clock {clk['name']} "
                     f"[get_ports {q(outs)}]")
    lines += [f"set_load {_fmt(v)} [get_ports {q([n])}]  ;# {inst}" for n, v, inst in loads]
    lines += [
        f"set_timing_derate -early -cell_delay {_fmt(der['cell_early'])}",
        f"set_timing_derate -late -cell_delay {_fmt(der['cell_late'])}",
        f"set_timing_derate -early -net_delay {_fmt(der['net_early'])}",
        f"set_timing_derate -late -net_delay {_fmt(der['net_late'])}",
        f"set_max_transition {_fmt(lim['max_transition_ns'])} [current_design]",
        f"set_max_capacitance {_fmt(lim['max_capacitance_pf'])} [current_design]",
        f"set_max_fanout {_fmt(lim['max_fanout'])} [current_design]",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class StaCorner:
    name: str
    stdcell_lib: Path
    slice_libs: tuple
    rc: Path


def sta_corners(platform: Path, spec_path=spec.SPEC, verilog: Path = VERILOG,
                registry=None, repo: Path = REPO) -> list:
    """[StaCorner] per spec corner (module doc)."""
    masters = sorted({sl.cell for sl in column(verilog, registry)})
    out = []
    for name in spec.corners(spec_path):
        c = spec.corner_table(name, spec_path)
        std = platform / "lib" / f"{c['stdcell_lib']}.lib"
        rc = platform / c["rc"]
        libs = tuple(repo / SLICE_LIB.format(cell=m, corner=name) for m in masters)
        for p in (std, rc) + libs:
            if not p.is_file():
                raise PlanError(f"corner {name}: {p} missing")
        out.append(StaCorner(name, std, libs, rc))
    if len({c.rc for c in out}) != 1:
        raise PlanError(f"{spec_path}: corners name RC files {sorted({str(c.rc) for c in out})}; "
                        "the flow writes one SPEF per run")
    return out


def io_pins(verilog: Path = VERILOG, registry=None) -> tuple:
    """(left ports, right ports, 3.3 V nets) of the module doc's Pins, ports in declaration
    order, nets sorted."""
    hv_nets = set()
    for sl in column(verilog, registry):
        rec = cells.recipe(sl.cell)
        hv_nets |= {net for pin, net in sl.pins if rec.pin(pin).domain == "VDDH"}
    left, right = [], []
    for p in ports(verilog):
        (right if p.name in hv_nets else left).append(p.name)
    return left, right, sorted(hv_nets)


def _nm(um: str) -> int:
    return round(float(um) * 1000)


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def _lef_size(path: Path, pattern: str) -> tuple:
    if not Path(path).is_file():
        raise PlanError(f"{path} missing")
    m = re.search(pattern, Path(path).read_text(), re.S)
    if not m:
        raise PlanError(f"{path}: no {pattern}")
    return _nm(m.group(1)), _nm(m.group(2))


@dataclass(frozen=True)
class Floorplan:
    site: tuple        # CoreSite (width, height), nm
    core: tuple        # (x0, y0, x1, y1), nm
    die: tuple
    rows: int          # core rows, = the column's
    slices: tuple      # ((inst, cell, width, height), ...) nm, bottom to top

    @staticmethod
    def text(box: tuple) -> str:
        """ORFS's DIE_AREA / CORE_AREA form: x0 y0 x1 y1 in um."""
        return " ".join(_um(v) for v in box)


def floorplan(platform: Path, verilog: Path = VERILOG, registry=None,
              repo: Path = REPO) -> Floorplan:
    """Die and core from the column (module doc)."""
    site_w, site_h = _lef_size(Path(platform) / STDCELL_LEF,
                               r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)")
    col = column(verilog, registry)
    if not col:
        raise PlanError(f"{verilog}: no slice in the column")
    sizes = {}
    for cell in sorted({sl.cell for sl in col}):
        w, h = _lef_size(repo / SLICE_LEF.format(cell=cell),
                         rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)")
        if w % site_w or h % site_h:
            raise PlanError(f"{cell}: {_um(w)} x {_um(h)} um is not whole sites x rows of "
                            f"CoreSite {_um(site_w)} x {_um(site_h)}")
        sizes[cell] = (w, h)
    rows = sum(sizes[sl.cell][1] for sl in col) // site_h
    sites = max(w for w, _ in sizes.values()) // site_w + CORE_SITES_BESIDE
    x0, y0 = MARGIN_SITES * site_w, MARGIN_ROWS * site_h
    core = (x0, y0, x0 + sites * site_w, y0 + rows * site_h)
    die = (0, 0, core[2] + x0, core[3] + y0)
    return Floorplan((site_w, site_h), core, die, rows,
                     tuple((sl.inst, sl.cell) + sizes[sl.cell] for sl in col))


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=str(spec.SPEC))
    ap.add_argument("--platform", default="/opt/orfs/flow/platforms/ihp-sg13g2")
    ap.add_argument("--verilog", default=str(VERILOG), help="the block (default ls_block.v)")
    args = ap.parse_args(argv)
    v = Path(args.verilog)
    try:
        print(sdc_text(args.spec, v), end="")
        for c in sta_corners(Path(args.platform), args.spec, v):
            print(f"# corner {c.name}: {c.stdcell_lib.name} + "
                  f"{' '.join(p.name for p in c.slice_libs)}, RC {c.rc.name}")
        fp = floorplan(Path(args.platform), v)
        print(f"# floorplan: DIE_AREA {fp.text(fp.die)}, CORE_AREA {fp.text(fp.core)} "
              f"({fp.rows} rows, column {' '.join(s[0] for s in fp.slices)})")
        left, right, hv = io_pins(v)
        print(f"# pins: left {' '.join(left)}; right {' '.join(right)}; 3.3 V nets {' '.join(hv)}")
    except (PlanError, spec.SpecError) as err:
        print(f"plan: FAIL {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_main())
