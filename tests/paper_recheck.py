"""An independent re-check of the paper-method figures in reports/<cell>_paper.md.

Written apart from flow/paper_bench.py: it imports neither flow.paper_bench nor flow.spice
(run, netlist); only flow.kit (the kit's root and environment, the repo root), flow.cells (a
recipe's pin domains) and flow.extract (Magic, for the extracted kit cell, called as
paper_bench._extract_levelup calls it: the netlist is an input, not the bench). Its own
decks, stimulus, sources, raw-file reader, crossings, averages and arithmetic; its own
reader of the report's extracted section.

The method (Kursun/Secareanu/Friedman, Sec. 3): a 1 MHz 50 % square wave with 50 ps edges on
the input, swinging to its domain's supply; 1 pF on the output; VDD 1.2 V, VDDH 3.3 V, 27 C.
- delay: 50 % of the input's swing to 50 % of the output's; t_LH (output rising), t_HL
  (falling), delay their mean;
- power: the average of v * i of the cell's own VDD and VDDH sources over one full input
  cycle in steady state (here: from a quarter period before the second rising input edge to
  three quarters after it; the product's window starts at that edge: a full period of a
  periodic state gives the same average wherever it starts);
- P internal = P total - C * V_out^2 * f; efficiency = C * V_out^2 * f / P total;
- X low / high: the output a nanosecond before the falling input edge of that cycle (high)
  and at the end of the window, a quarter period after that edge (low).
One cell per deck, its own sources (the kit's LevelUp, the LevelDown core and the latch pair
each alone), so the kit rows that ls_up_x1's and ls_up_x4's reports share are one deck.
Gear integration (trapezoidal rings on the flat half periods); largest time step 0.1 ns for
an LH cell and the latch's paper deck, 0.02 ns for an HL cell (its internal power is a few %
of its total: see "measured differences").

The latch (recipe kind latch, ls_dlat_x1) and the kit pair sg13g2_dlhq_1 -> sg13g2_LevelUp
(stdcell and io SPICE; 1 pF on LevelUp's output; the pair's GATE on a 1.2 V clock, the
cell's CLK on its recipe domain), and the same pair with the Magic-extracted LevelUp:
- paper deck: the clock held high (a DC source, not in the power), D the square wave, Q in
  X's place; the pair's inner node (dlhq_1's Q) also read, for the section's "D to
  sg13g2_dlhq_1's own Q" sentence;
- CLK->Q: one instance: the clock high from t = 0 (D = 0 stored), falls at 4 ns, D rises at
  8 ns, the clock rises at 14 ns (Q rising), falls at 30 ns, D falls at 34 ns, the clock
  rises at 40 ns (Q falling); 50 % clock to 50 % Q; Q must start, hold and end on its rails
  (10 % of the swing); largest step 10 ps;
- setup / hold, the report's stated criterion (setup: the least s = t(CLK 50 %) - t(D 50 %)
  at which every observed output ends, 40 ns after the clock's falling edge, within 10 % of
  its swing of the new value's rail; hold: the least s = t(D 50 %) - t(CLK 50 %) at which
  every observed output never leaves its old rail by more than 10 % of its swing and ends
  there; observed: the cell's Q, the pair's dlhq_1 Q and LevelUp output). Not a bisection
  (13 decks a corner, minutes): the criterion is monotone in s (a later setup separation,
  a later hold separation, only helps, as the product's bisection also assumes), so a
  reported value r is right within a band b when the criterion fails at r - b and passes at
  r + b. Each (row, corner, case) is one deck of those two instances (clock falling at 5 ns,
  judged from 1 ns to 45 ns, largest step 10 ps); every verdict is kept, and a value is
  judged first from the verdicts already known (a twin's doubled setup is refuted by the
  pass found at r + b), simulating only what they leave open.

Tolerances (see "measured differences" for what they hold today):
- delays (t_LH, t_HL, delay, CLK->Q, dlhq_1's own Q): 2 % + 1 ps. The product states its 0.1
  ns step within ~1 % of a 0.05 ns run; 2 % passes a report from either step, and still
  fails a factor 2, t_LH and t_HL swapped (they differ by 8 % or more in every row), and
  another row's figure where rows differ by more;
- powers (P_VDD, P_VDDH, P total): 2 % + 0.003 uW (the floor for P_VDD, the input stage's
  ~0.01 uW, which moves by 0.0011 uW with the time step, and the HL cells' VDDH power, a
  leakage of pW); a factor 2 on the least P_VDD (ls_up_x4's 0.0060) is twice its band;
- P internal, a small difference of two large numbers: an absolute band of 2 % of the
  simulated P total + 0.003 uW (the power tolerance carried through the subtraction: 0.24
  uW for an LH cell, 0.033 uW for HL); it fails a factor 2 in every row (the least: the
  LevelDown core's 0.054 uW). The row's own arithmetic (below) pins it to its P total to
  the printed digit;
- efficiency: 2 % of itself (the P total tolerance carried through C V^2 f / P);
- X / Q low and high: 0.01 V;
- setup / hold: b = 2 % + 5 ps (the product bisects to 2.4 ps, the passing end given).
Arithmetic of each row, to the printed digits: delay = (t_LH + t_HL) / 2 (0.11 ps), CLK->Q
= (rise + fall) / 2, P total = P_VDD + P_VDDH (0.00016 uW), P internal = P total - C V^2 f
(0.00011 uW), efficiency = C V^2 f / P total (0.006 %-points).
The area table: every W x H against its source (build/lib/lef SIZE, the cell's GDS bbox,
the kit cell's GDS bbox or prBoundary, the stdcell LEF), area = W * H, the transistor
widths (sum of w * m) and device counts from the netlists, the pair's sums; the section's
device count and bench conditions; its mos_tt ratio sentence against the rows and areas it
is derived from (0.006).
Not re-checked: the latch section's run-time line (how long the product's decks ran) and
its method bullets' bisection brackets and resolution (they describe the product's
search, not a figure of a cell).

Measured differences, this bench against the committed reports (all four, every row, both
corners; 2026-12-18, commit e5ba1d7 with this module; `python tests/paper_recheck.py` prints
them again), largest |report - this bench| per column:
| column | largest difference | where |
|---|---|---|
| t_LH | 11.4 ps (0.43 %) | ls_up_x4's report, sg13g2_LevelUp, mos_tt |
| t_HL | 11.4 ps (0.41 %) | ls_dlat_x1 (extracted), mos_tt |
| delay | 10.4 ps (0.29 %) | ls_dlat_x1 (extracted), mos_ss |
| CLK->Q rise / fall / mean | 0.2 / 0.3 / 0.2 ps (0.01 %) | ls_dlat_x1 rows |
| D to dlhq_1's own Q | 3.0 ps (1.1 %) | the Magic-extracted pair, mos_ss, rise |
| P_VDD | 0.0014 uW (18 % of 0.0074) | ls_dlat_x1 (extracted), mos_tt |
| P_VDDH, P total | 0.0070 uW (0.06 %) | the Magic-extracted pair, mos_tt |
| P internal | 0.0069 uW (1.2 % at most, ls_up_x4's kit row) | the Magic-extracted pair, mos_tt |
| efficiency | 0.057 %-points (0.06 %) | ls_dn_x1 (extracted), mos_tt |
| X / Q low, high | below 0.0005 V | every row at its rails |
| setup / hold | see below | |
The rows that run alone in the product's decks too (the Magic-extracted LevelUp of the LH
reports, the LevelDown core) agree to 0.002 %: the differences are the time grid that the
other cells of a product deck impose (two or three cells a deck there, one here). P_VDD (the
input stage's charge, ~0.01 uW in the LH cells and the latch) is numerically soft: this
bench's own 0.1 and 0.05 ns runs differ by 0.0011 uW (ls_up_x1 and ls_dlat_x1, mos_tt),
hence its 0.003 uW floor. Delays and P internal move by up to 0.5 % and 1.5 % between this
bench's 0.1 and 0.05 ns runs (the product states ~1 % for its 0.1 ns step).
Setup / hold, probed once with a band of 1 ps instead of b: in 10 of the 24 (row, corner,
case) values the criterion fails at r - 1 ps and passes at r + 1 ps; in the other 14 it
already passes at r - 1 ps, as the product's bisection allows (its value is the passing
end of a 2.4 ps step); none fails at r + 1 ps.
Cost (2 cores, taskset -c 6,7, two runs): 48 decks, 195-207 s of CPU, 103-110 s wall for
the whole of tests/test_31_paper_recheck.py (its twins run no deck); the latch: its paper
and CLK->Q decks 45 s of CPU, its 24 setup/hold decks (two instances each) 86 s of CPU.
"""
from __future__ import annotations

import bisect
import hashlib
import re
import shutil
import subprocess
import threading
from array import array
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

if __name__ == "__main__":                 # python tests/paper_recheck.py
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import cells  # noqa: E402
from flow.kit import REPO, kit_env, kit_root  # noqa: E402

# ------------------------------------------------------------------ the method's conditions
VDD = 1.2
VDDH = 3.3
VOLTS = {"VDD": VDD, "VDDH": VDDH}
CLOAD = 1e-12
FREQ = 1e6
PERIOD = 1.0 / FREQ
EDGE = 50e-12
TEMP = 27
CORNERS = ("mos_tt", "mos_ss")
# paper deck: first rising input edge (start of its ramp); the second is the measured one
FIRST_RISE = 50e-9
RISE2 = FIRST_RISE + PERIOD
FALL2 = RISE2 + PERIOD / 2
WINDOW = (RISE2 - PERIOD / 4, RISE2 + 3 * PERIOD / 4)
PAPER_STOP = WINDOW[1] + 1e-9
TMAX = {"LH": 1e-10, "HL": 2e-11}
SHORT_TMAX = 1e-11
# CLK->Q deck (50 % instants)
KQ = {"clk_fall1": 4e-9, "d_rise": 8e-9, "clk_rise1": 14e-9, "clk_fall2": 30e-9,
      "d_fall": 34e-9, "clk_rise2": 40e-9, "stop": 56e-9}
# constraint decks
CN_EDGE, CN_FROM, CN_END = 5e-9, 1e-9, 45e-9
RAIL = 0.10
# ngspice-45 aborts a 10 ps-step transient ("Timestep too small") whose stop time is a whole
# number of steps (seen here on the CLK->Q deck at 56 ns): every short deck stops a little
# past its last instant.
TAIL = 3.7e-12

# ------------------------------------------------------------------ tolerances
REL = 0.02
ABS_PS = 1.0
ABS_UW = 0.003
LEVEL_V = 0.01
CONS_REL, CONS_PS = 0.02, 5.0
# arithmetic on printed digits
ARITH = {"delay": 0.11, "p_total": 0.00016, "p_internal": 0.00011, "efficiency": 0.006,
         "ratio": 0.006, "area": 0.006, "width": 0.006}

# ------------------------------------------------------------------ the report's form
SECTION_BEGIN = "<!-- extracted:begin (python -m flow.paper_bench --report) -->"
SECTION_END = "<!-- extracted:end -->"
SHIFT_COLUMNS = ["corner", "cell", "t_LH (ps)", "t_HL (ps)", "delay (ps)", "P_VDD (uW)",
                 "P_VDDH (uW)", "P total (uW)", "P internal (uW)", "efficiency",
                 "X low / high (V)"]
LATCH_COLUMNS = ["corner", "cell", "D->Q t_LH (ps)", "D->Q t_HL (ps)", "delay (ps)",
                 "CLK->Q rise (ps)", "CLK->Q fall (ps)", "CLK->Q (ps)", "setup D rise (ps)",
                 "setup D fall (ps)", "hold D rise (ps)", "hold D fall (ps)", "P_VDD (uW)",
                 "P_VDDH (uW)", "P total (uW)", "P internal (uW)", "Q low / high (V)"]
AREA_COLUMNS = ["cell", "outline", "W x H (um)", "area (um^2)", "total transistor W (um)"]
# column -> (figure key, kind): kind ps / uW / pct / levels
COLUMN_KEYS = {
    "t_LH (ps)": ("tlh", "ps"), "t_HL (ps)": ("thl", "ps"), "delay (ps)": ("delay", "ps"),
    "D->Q t_LH (ps)": ("tlh", "ps"), "D->Q t_HL (ps)": ("thl", "ps"),
    "CLK->Q rise (ps)": ("clkq_rise", "ps"), "CLK->Q fall (ps)": ("clkq_fall", "ps"),
    "CLK->Q (ps)": ("clkq", "ps"),
    "setup D rise (ps)": ("setup_rise", "cons"), "setup D fall (ps)": ("setup_fall", "cons"),
    "hold D rise (ps)": ("hold_rise", "cons"), "hold D fall (ps)": ("hold_fall", "cons"),
    "P_VDD (uW)": ("p_vdd", "uW"), "P_VDDH (uW)": ("p_vddh", "uW"),
    "P total (uW)": ("p_total", "uW"), "P internal (uW)": ("p_internal", "uW"),
    "efficiency": ("efficiency", "pct"),
    "X low / high (V)": ("levels", "levels"), "Q low / high (V)": ("levels", "levels"),
}
CONS_CASES = {"setup_rise": ("setup", 1), "setup_fall": ("setup", 0),
              "hold_rise": ("hold", 1), "hold_fall": ("hold", 0)}

LEVELUP = "sg13g2_LevelUp"
LEVELDOWN = "sg13g2_LevelDown"
DLHQ = "sg13g2_dlhq_1"
ROW_KIT_UP = LEVELUP
ROW_KIT_UP_EXT = "sg13g2_LevelUp (Magic-extracted)"
ROW_KIT_DN = "sg13g2_LevelDown core"
ROW_PAIR = "sg13g2_dlhq_1 + sg13g2_LevelUp"
ROW_PAIR_EXT = "sg13g2_dlhq_1 + sg13g2_LevelUp (Magic-extracted)"
RUN_ROOT = REPO / "runs" / "paper_recheck"


class ReportError(ValueError):
    """The report is not in the form this check reads (missing file, section, table, column
    or row; a row or a number it cannot parse)."""


class BenchError(RuntimeError):
    """ngspice failed, or the simulated cell did not do what the method needs."""


# ------------------------------------------------------------------ netlists


def io_spice() -> Path:
    return kit_root() / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"


def io_gds() -> Path:
    return kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def stdcell_spice() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stdcell_lef() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def ext_netlist(cell: str) -> Path:
    return REPO / "build" / "ext" / f"{cell}.spice"


def _lines(text: str) -> list:
    """Logical lines: '+' continuations joined, blanks and '*' comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


@lru_cache(maxsize=None)
def _subckt_block(path: Path, name: str, stamp: tuple) -> tuple:
    """(ports, body lines) of subckt `name` (case-insensitive) in a netlist file."""
    inside, ports, body = False, None, []
    for line in _lines(Path(path).read_text()):
        tok = line.split()
        if not inside and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            inside, ports = True, tuple(t for t in tok[2:] if "=" not in t)
        elif inside and tok[0].lower() == ".ends":
            return ports, tuple(body)
        elif inside:
            body.append(line)
    raise BenchError(f"no subckt {name} in {path}")


def subckt_block(path: Path, name: str) -> tuple:
    """(ports, body lines) of subckt `name` (case-insensitive) in a netlist file (read again
    when the file changes)."""
    st = Path(path).stat()
    return _subckt_block(Path(path), name, (st.st_mtime_ns, st.st_size))


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text: str) -> float:
    """A SPICE number: 0.3u, 420.00n, 1.12u, 0.45um (a trailing unit after the scale)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise BenchError(f"bad SPICE number {text!r}")
    return float(m.group(1)) * (_SI.get(m.group(2)[:1], 1.0) if m.group(2) else 1.0)


def devices(body) -> list:
    """[(nodes d g s b, model, {param: value})] of the body's transistor lines."""
    out = []
    for line in body:
        tok = line.split()
        if tok[0][0] in "XxMm" and len(tok) > 5 and tok[5].lower() in MOS:
            par = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
            out.append((tuple(tok[1:5]), tok[5].lower(), par))
    return out


def width_um(body) -> float:
    """Total transistor width: sum of w * m (w is a device's whole width; an extracted
    netlist lists each finger alone)."""
    return sum(_number(p["w"]) * float(p.get("m", "1")) for _, _, p in devices(body)) * 1e6


@dataclass(frozen=True)
class Part:
    """One subckt as a deck uses it: its definition text, name, and the role of each port
    (A X VDD VDDH VSS; D CLK Q; the pair's dlhq_1: M D CLK VDD VSS)."""
    defs: str
    name: str
    roles: tuple
    source: str

    def instance(self, inst: str, nets: dict) -> str:
        missing = [r for r in self.roles if r not in nets]
        if missing:
            raise BenchError(f"{self.name} ({self.source}): no net for {missing}")
        return f"{inst} " + " ".join(nets[r] for r in self.roles) + f" {self.name}"


def _copied(path: Path, name: str, deck_name: str, port_roles: dict) -> Part:
    """The kit's subckt `name` copied into the deck as `deck_name` (its ports' roles from
    port_roles, keyed by the kit's port names in lower case)."""
    ports, whole = subckt_block(path, name)
    unknown = [p for p in ports if p.lower() not in port_roles]
    if unknown:
        raise BenchError(f"{name} in {path}: ports {unknown} have no role here")
    text = (f".subckt {deck_name} {' '.join(ports)}\n" + "\n".join(whole)
            + f"\n.ends {deck_name}\n")
    return Part(text, deck_name, tuple(port_roles[p.lower()] for p in ports), f"{path}:{name}")


def _included(path: Path, name: str, want_roles) -> Part:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} missing (build/ext: `make views`)")
    ports, _ = subckt_block(path, name)
    roles = tuple(p.upper() for p in ports)
    if sorted(roles) != sorted(want_roles):
        raise BenchError(f"{name} in {path}: ports {ports}, expected {sorted(want_roles)}")
    return Part(f".include {path}\n", name, roles, str(path))


def ours(cell: str) -> Part:
    return _included(ext_netlist(cell), cell, cells.recipe(cell).ports)


def kit_levelup() -> Part:
    return _copied(io_spice(), LEVELUP, "rk_levelup",
                   {"vdd": "VDD", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "X"})


_extract_lock = threading.Lock()
_extracted = {}


def magic_levelup() -> Part:
    """sg13g2_LevelUp extracted from the kit GDS by flow.extract (Magic, devices + C), as
    flow.paper_bench._extract_levelup runs it (its own run folder here)."""
    with _extract_lock:
        if "path" not in _extracted:
            from flow.extract import extract
            root = kit_root()
            ex = extract(io_gds(), LEVELUP, ["A", "X", "VDD", "VDDH", "VSS"],
                         {"A": "i", "X": "o", "VDD": "vdd", "VDDH": "iovdd", "VSS": "vss"},
                         run_name="paper_recheck_extract_LevelUp",
                         schematic=root / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl")
            _extracted["path"] = ex.spice
    return _included(_extracted["path"], LEVELUP, ["A", "X", "VDD", "VDDH", "VSS"])


def leveldown_core_body() -> tuple:
    """sg13g2_LevelDown's four transistors (without its sg13g2_SecondaryProtection); checked:
    one protection instance dropped, four MOS lines kept, their nets vdd vss padres core and
    one inner net."""
    ports, body = subckt_block(io_spice(), LEVELDOWN)
    prot = [l for l in body if l.split()[-1] == "sg13g2_SecondaryProtection"]
    core = [l for l in body if l not in prot]
    devs = devices(core)
    if len(prot) != 1 or len(core) != 4 or len(devs) != 4:
        raise BenchError(f"{LEVELDOWN}: expected 4 transistors and one protection, got {body}")
    nets = {n for d in devs for n in d[0]}
    if not {"vdd", "vss", "padres", "core"} <= nets or len(nets - {"vdd", "vss", "padres", "core"}) != 1:
        raise BenchError(f"{LEVELDOWN} core nets {sorted(nets)}")
    return ports, tuple(core)


def kit_leveldown_core() -> Part:
    _, core = leveldown_core_body()
    text = ".subckt rk_leveldown_core vdd vss padres core\n" + "\n".join(core) + \
        "\n.ends rk_leveldown_core\n"
    return Part(text, "rk_leveldown_core", ("VDD", "VSS", "A", "X"), f"{io_spice()}:{LEVELDOWN}")


def kit_dlhq() -> Part:
    return _copied(stdcell_spice(), DLHQ, "rk_dlhq_1",
                   {"q": "M", "d": "D", "gate": "CLK", "vdd": "VDD", "vss": "VSS"})


# ------------------------------------------------------------------ units (what a row is)


@dataclass(frozen=True)
class Unit:
    """What one report row simulates: one part, or (a pair) dlhq_1 driving a LevelUp."""
    row: str
    parts: tuple            # (Part,) or (dlhq_1, LevelUp)
    inp: str                # input role (A or D)
    out: str                # output role (X or Q)
    v_in: float
    v_out: float
    clk_v: float = 0.0      # a latch: its clock's swing
    tmax: float = 1e-10

    @property
    def pair(self) -> bool:
        return len(self.parts) == 2

    def defs(self) -> str:
        return "".join(p.defs for p in self.parts)

    def place(self, s: str, nets: dict) -> str:
        """Instance lines on nets {role: net} (A/D, X/Q, CLK, VDD, VDDH; VSS is 0)."""
        nets = dict(nets, VSS="0")
        if not self.pair:
            return self.parts[0].instance(f"x{s}", nets) + "\n"
        dl, lu = self.parts
        inner = dict(nets, M=f"m_{s}")
        return (dl.instance(f"x{s}l", inner) + "\n"
                + lu.instance(f"x{s}u", {"A": f"m_{s}", "X": nets["Q"], "VDD": nets["VDD"],
                                        "VDDH": nets["VDDH"], "VSS": "0"}) + "\n")

    def observed(self, s: str) -> list:
        """[(node, swing)] judged by the latch criteria: Q, and the pair's dlhq_1 Q."""
        obs = [(f"q_{s}", self.v_out)]
        if self.pair:
            obs.append((f"m_{s}", VDD))
        return obs


def report_kind(cell: str) -> str:
    rec = cells.recipe(cell)
    if rec.kind == "latch":
        return "latch"
    if rec.level_shifter not in ("LH", "HL"):
        raise BenchError(f"{cell}: level_shifter {rec.level_shifter}, not LH or HL")
    return rec.level_shifter


def ext_row(cell: str) -> str:
    return f"{cell} (extracted)"


def units(cell: str) -> dict:
    """{row name: Unit} the report of `cell` must hold (per corner)."""
    rec = cells.recipe(cell)
    kind = report_kind(cell)
    if kind == "latch":
        d, clk, q = rec.latch["data_in"], rec.latch["enable"], rec.outputs[0]
        if (rec.pin(d).domain, rec.pin(q).domain) != ("VDD", "VDDH") or (d, clk, q) != ("D", "CLK", "Q"):
            raise BenchError(f"{cell}: the latch check needs D on VDD, CLK, Q on VDDH")
        lu_ext = magic_levelup()
        clk_v = VOLTS[rec.pin(clk).domain]
        t = TMAX["LH"]
        return {ext_row(cell): Unit(ext_row(cell), (ours(cell),), "D", "Q", VDD, VDDH, clk_v, t),
                ROW_PAIR: Unit(ROW_PAIR, (kit_dlhq(), kit_levelup()), "D", "Q", VDD, VDDH, VDD, t),
                ROW_PAIR_EXT: Unit(ROW_PAIR_EXT, (kit_dlhq(), lu_ext), "D", "Q", VDD, VDDH, VDD, t)}
    i, o = rec.pin(rec.inputs[0]), rec.pin(rec.outputs[0])
    if len(rec.inputs) != 1 or len(rec.outputs) != 1 or (i.name, o.name) != ("A", "X"):
        raise BenchError(f"{cell}: the shifter check needs one input A and one output X")
    v_in, v_out = VOLTS[i.domain], VOLTS[o.domain]
    if (kind == "LH") != (v_in < v_out):
        raise BenchError(f"{cell}: {kind} with A on {i.domain} and X on {o.domain}")
    tmax = TMAX[kind]
    u = lambda row, part: Unit(row, (part,), "A", "X", v_in, v_out, 0.0, tmax)
    if kind == "LH":
        return {ext_row(cell): u(ext_row(cell), ours(cell)), ROW_KIT_UP: u(ROW_KIT_UP, kit_levelup()),
                ROW_KIT_UP_EXT: u(ROW_KIT_UP_EXT, magic_levelup())}
    return {ext_row(cell): u(ext_row(cell), ours(cell)), ROW_KIT_DN: u(ROW_KIT_DN, kit_leveldown_core())}


# ------------------------------------------------------------------ decks


def _g(v: float) -> str:
    return f"{v:.9g}"


def _head(title: str, corner: str, defs: str) -> str:
    return (f"* paper_recheck: {title}, {corner}\n.lib cornerMOSlv.lib {corner}\n"
            f".lib cornerMOShv.lib {corner}\n.temp {TEMP}\n.option method=gear\n" + defs)


def _pwl(volts: float, start: int, edges) -> str:
    """A source at start (0/1) that takes each (50 % instant, value) with a linear EDGE."""
    pts, level = [(0.0, start * volts)], start * volts
    for t, value in edges:
        pts += [(t - EDGE / 2, level), (t + EDGE / 2, value * volts)]
        level = value * volts
    return "pwl(" + " ".join(f"{_g(t)} {_g(v)}" for t, v in pts) + ")"


def paper_deck(u: Unit, corner: str) -> str:
    nets = {u.inp: "in", u.out: "q_p", "VDD": "lo", "VDDH": "hi", "CLK": "clk"}
    lines = [_head(f"paper method, {u.row}", corner, u.defs()),
             f"vlo lo 0 {_g(VDD)}\n", f"vhi hi 0 {_g(VDDH)}\n",
             f"vin in 0 pulse(0 {_g(u.v_in)} {_g(FIRST_RISE)} {_g(EDGE)} {_g(EDGE)} "
             f"{_g(PERIOD / 2 - EDGE)} {_g(PERIOD)})\n"]
    if u.clk_v:
        lines.append(f"vclk clk 0 {_g(u.clk_v)}\n")
    lines += [u.place("p", nets), f"cload q_p 0 {_g(CLOAD)}\n",
              ".save v(in) v(q_p) i(vlo) i(vhi)" + (" v(m_p)" if u.pair else "") + "\n",
              f".tran 1p {_g(PAPER_STOP)} 0 {_g(u.tmax)}\n.end\n"]
    return "".join(lines)


def clkq_deck(u: Unit, corner: str) -> str:
    k = KQ
    d = _pwl(VDD, 0, [(k["d_rise"], 1), (k["d_fall"], 0)])
    c = _pwl(u.clk_v, 1, [(k["clk_fall1"], 0), (k["clk_rise1"], 1), (k["clk_fall2"], 0),
                          (k["clk_rise2"], 1)])
    nets = {"D": "d_k", "CLK": "c_k", "Q": "q_k", "VDD": "lo", "VDDH": "hi"}
    return "".join([_head(f"CLK->Q, {u.row}", corner, u.defs()),
                    f"vlo lo 0 {_g(VDD)}\n", f"vhi hi 0 {_g(VDDH)}\n",
                    f"vd d_k 0 {d}\n", f"vc c_k 0 {c}\n", u.place("k", nets),
                    f"cload q_k 0 {_g(CLOAD)}\n",
                    ".save v(c_k) v(q_k)" + (" v(m_k)" if u.pair else "") + "\n",
                    f".tran 1p {_g(k['stop'] + TAIL)} 0 {_g(SHORT_TMAX)}\n.end\n"])


def constraint_deck(u: Unit, corner: str, case: str, seps: tuple) -> str:
    """Instances i = 0, 1, ... at separations seps (seconds) of one case."""
    check, new = CONS_CASES[case]
    parts = [_head(f"{case} at {seps}, {u.row}", corner, u.defs()),
             f"vlo lo 0 {_g(VDD)}\n", f"vhi hi 0 {_g(VDDH)}\n"]
    saves = []
    for i, s in enumerate(seps):
        t_d = CN_EDGE - s if check == "setup" else CN_EDGE + s
        n = f"c{i}"
        parts += [f"vd_{n} d_{n} 0 {_pwl(VDD, 1 - new, [(t_d, new)])}\n",
                  f"vc_{n} c_{n} 0 {_pwl(u.clk_v, 1, [(CN_EDGE, 0)])}\n",
                  u.place(n, {"D": f"d_{n}", "CLK": f"c_{n}", "Q": f"q_{n}", "VDD": "lo",
                              "VDDH": "hi"}),
                  f"cload_{n} q_{n} 0 {_g(CLOAD)}\n"]
        saves += [f"v({node})" for node, _ in u.observed(n)]
    parts += [".save " + " ".join(saves) + "\n",
              f".tran 1p {_g(CN_END + TAIL)} 0 {_g(SHORT_TMAX)}\n.end\n"]
    return "".join(parts)


# ------------------------------------------------------------------ running and reading


def read_raw(path: Path) -> dict:
    """{vector (lower case): array} of an ngspice binary raw file (one real plot)."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = data[:mark].decode(errors="replace").splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    k = head.index("Variables:")
    names = [head[k + 1 + j].split()[1].lower() for j in range(nvar)]
    flat = array("d")
    body = data[mark + len(b"Binary:\n"):]
    n = len(body) // (8 * nvar)
    flat.frombytes(body[: 8 * nvar * n])
    if n < 2:
        raise BenchError(f"{path}: no points")
    return {name: flat[j::nvar] for j, name in enumerate(names)}


def run(deck: str) -> dict:
    """Run one deck (its own folder runs/paper_recheck/<hash>, a fresh one), ngspice -b -r,
    single-threaded (the kit's .spiceinit plus num_threads=1, OMP_NUM_THREADS=1); its
    vectors."""
    root = kit_root()
    d = RUN_ROOT / hashlib.sha1(deck.encode()).hexdigest()[:16]
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / ".spiceinit").write_text((root / "libs.tech/ngspice/.spiceinit").read_text()
                                  + "\nset num_threads=1\n")
    (d / "deck.cir").write_text(deck)
    env = kit_env()
    env["OMP_NUM_THREADS"] = "1"
    p = subprocess.run(["ngspice", "-b", "-r", "deck.raw", "deck.cir"], cwd=d, env=env,
                       capture_output=True, text=True, timeout=900)
    (d / "deck.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or not (d / "deck.raw").is_file():
        raise BenchError(f"ngspice failed ({p.returncode}) in {d}:\n{(p.stdout + p.stderr)[-2000:]}")
    vec = read_raw(d / "deck.raw")
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
    if vec["time"][-1] < stop * (1 - 1e-9):
        raise BenchError(f"{d}: the transient stopped at {vec['time'][-1]:.4g} s, not {stop:.4g}")
    vec["_dir"] = d
    return vec


def _at(t, y, x: float) -> float:
    j = bisect.bisect_left(t, x)
    if j <= 0:
        return y[0]
    if j >= len(t):
        return y[-1]
    if t[j] == x:
        return y[j]
    return y[j - 1] + (y[j] - y[j - 1]) * (x - t[j - 1]) / (t[j] - t[j - 1])


def crossing(t, y, level: float, rising: bool, after: float, before: float) -> float:
    """The first time in (after, before) at which y crosses level in the given direction
    (linear between points); BenchError when it does not."""
    j = max(bisect.bisect_right(t, after), 1)
    while j < len(t) and t[j - 1] < before:
        a, b = y[j - 1], y[j]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            x = t[j - 1] + (level - a) * (t[j] - t[j - 1]) / (b - a)
            if after < x < before:
                return x
        j += 1
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V "
                     f"between {after:.4g} and {before:.4g} s")


def average(t, y, t0: float, t1: float) -> float:
    """Trapezoidal mean of y over [t0, t1] (the ends interpolated)."""
    i0, i1 = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    xs = [t0] + list(t[i0:i1]) + [t1]
    ys = [_at(t, y, t0)] + list(y[i0:i1]) + [_at(t, y, t1)]
    area = sum((xs[k + 1] - xs[k]) * (ys[k] + ys[k + 1]) / 2 for k in range(len(xs) - 1))
    return area / (t1 - t0)


def load_power(u: Unit) -> float:
    return CLOAD * u.v_out ** 2 * FREQ


def paper_figures(u: Unit, vec: dict) -> dict:
    """Figures in report units: ps, uW, %, V."""
    t, a, x = vec["time"], vec["v(in)"], vec["v(q_p)"]
    half_in, half_out = u.v_in / 2, u.v_out / 2
    a_r = crossing(t, a, half_in, True, RISE2 - 1e-9, RISE2 + 1e-9)
    a_f = crossing(t, a, half_in, False, FALL2 - 1e-9, FALL2 + 1e-9)
    tlh = crossing(t, x, half_out, True, a_r, FALL2) - a_r
    thl = crossing(t, x, half_out, False, a_f, WINDOW[1]) - a_f
    p_vdd = -VDD * average(t, vec["i(vlo)"], *WINDOW)
    p_vddh = -VDDH * average(t, vec["i(vhi)"], *WINDOW)
    total = p_vdd + p_vddh
    f = {"tlh": tlh * 1e12, "thl": thl * 1e12, "delay": (tlh + thl) / 2 * 1e12,
         "p_vdd": p_vdd * 1e6, "p_vddh": p_vddh * 1e6, "p_total": total * 1e6,
         "p_internal": (total - load_power(u)) * 1e6,
         "efficiency": load_power(u) / total * 100,
         "levels": (_at(t, x, WINDOW[1]), _at(t, x, FALL2 - 1e-9))}
    if u.pair:
        m = vec["v(m_p)"]
        f["own_q"] = ((crossing(t, m, VDD / 2, True, a_r, FALL2) - a_r) * 1e12,
                      (crossing(t, m, VDD / 2, False, a_f, WINDOW[1]) - a_f) * 1e12)
    return f


def _on_rail(v: float, swing: float, value: int) -> bool:
    return abs(v - value * swing) <= RAIL * swing


def clkq_figures(u: Unit, vec: dict) -> dict:
    t, c = vec["time"], vec["v(c_k)"]
    k = KQ
    for node, swing in u.observed("k"):
        y = vec[f"v({node})"]
        for when, value, what in ((k["clk_fall1"] - 0.5e-9, 0, "start on"),
                                  (k["clk_rise1"] - 0.1e-9, 0, "hold"),
                                  (k["clk_fall2"] - 0.1e-9, 1, "take"),
                                  (k["clk_rise2"] - 0.1e-9, 1, "hold"),
                                  (k["stop"], 0, "end on")):
            v = _at(t, y, when)
            if not _on_rail(v, swing, value):
                raise BenchError(f"{u.row}: {node} did not {what} {value} in the CLK->Q deck "
                                 f"({v:.3f} V at {when * 1e9:.2f} ns, {vec['_dir']})")
    q = vec["v(q_k)"]
    out = {}
    for key, t_clk, rising in (("clkq_rise", k["clk_rise1"], True), ("clkq_fall", k["clk_rise2"], False)):
        t0 = crossing(t, c, u.clk_v / 2, True, t_clk - 1e-9, t_clk + 1e-9)
        out[key] = (crossing(t, q, u.v_out / 2, rising, t0, t0 + 12e-9) - t0) * 1e12
    out["clkq"] = (out["clkq_rise"] + out["clkq_fall"]) / 2
    return out


def constraint_verdicts(u: Unit, case: str, seps: tuple, vec: dict) -> list:
    """[passes] per instance, by the report's criterion; BenchError when an output did not
    start on its old value."""
    check, new = CONS_CASES[case]
    old = 1 - new
    t = vec["time"]
    out = []
    for i, _ in enumerate(seps):
        ok = True
        for node, swing in u.observed(f"c{i}"):
            y = vec[f"v({node})"]
            start, end = _at(t, y, CN_FROM), _at(t, y, CN_END)
            if not _on_rail(start, swing, old):
                raise BenchError(f"{u.row}: {node} starts at {start:.3f} V, not {old} ({case}, "
                                 f"{vec['_dir']})")
            if check == "setup":
                ok = ok and _on_rail(end, swing, new)
            else:
                i0, i1 = bisect.bisect_left(t, CN_FROM), bisect.bisect_right(t, CN_END)
                seg = y[i0:i1]
                far = max(seg) if old == 0 else swing - min(seg)
                ok = ok and _on_rail(end, swing, old) and far <= RAIL * swing
        out.append(ok)
    return out


class Bench:
    """Runs decks (at most `workers` ngspice at once), each distinct deck once; keeps every
    result, every row's figures and every constraint verdict."""

    def __init__(self, workers: int = 2):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.futures = {}
        self.lock = threading.Lock()
        self.verdicts = {}      # (row, corner, case) -> {separation ps: passes}
        self.figures = {}       # (deck, ...) -> figures

    def close(self):
        self.pool.shutdown(wait=True)

    @property
    def runs(self) -> int:
        return len(self.futures)

    def submit(self, deck: str):
        with self.lock:
            if deck not in self.futures:
                self.futures[deck] = self.pool.submit(run, deck)
            return self.futures[deck]

    def paper(self, u: Unit, corner: str):
        return self.submit(paper_deck(u, corner))

    def clkq(self, u: Unit, corner: str):
        return self.submit(clkq_deck(u, corner))

    def row_figures(self, u: Unit, corner: str) -> dict:
        """The row's figures (paper deck; a latch's CLK->Q deck too), computed once."""
        key = (paper_deck(u, corner), u)
        if key not in self.figures:
            f = paper_figures(u, self.paper(u, corner).result())
            if u.clk_v:
                f.update(clkq_figures(u, self.clkq(u, corner).result()))
            self.figures[key] = f
        return self.figures[key]

    def _bracket(self, u: Unit, corner: str, case: str, value_ps: float) -> tuple:
        """(verdict, separations still to simulate): verdict '' (the value stands), a
        mismatch text, or None (undecided by the verdicts known so far)."""
        b = CONS_REL * abs(value_ps) + CONS_PS
        lo, hi = round(value_ps - b, 3), round(value_ps + b, 3)
        with self.lock:
            known = dict(self.verdicts.get((u.row, corner, case), {}))
        passes = sorted(s for s, ok in known.items() if ok)
        fails = sorted(s for s, ok in known.items() if not ok)
        if passes and passes[0] <= lo:
            return (f"passes at {passes[0]:.1f} ps already (the value is at most that), below "
                    f"{value_ps:.1f} - {b:.1f} ps"), ()
        if fails and fails[-1] >= hi:
            return (f"still fails at {fails[-1]:.1f} ps (the value is above that), beyond "
                    f"{value_ps:.1f} + {b:.1f} ps"), ()
        need = tuple(x for x, must_pass in ((lo, False), (hi, True))
                     if not ((must_pass and passes and passes[0] <= x)
                             or (not must_pass and fails and fails[-1] >= x)))
        return ("" if not need else None), need

    def _constraint(self, u: Unit, corner: str, case: str, seps_ps: tuple):
        return self.submit(constraint_deck(u, corner, case, tuple(s * 1e-12 for s in seps_ps)))

    def prefetch_constraint(self, u: Unit, corner: str, case: str, value_ps: float):
        verdict, need = self._bracket(u, corner, case, value_ps)
        if verdict is None:
            self._constraint(u, corner, case, need)

    def judge_constraint(self, u: Unit, corner: str, case: str, value_ps: float) -> str:
        """'' when the criterion fails at value - b and passes at value + b (b: CONS_REL,
        CONS_PS), else what contradicts the value. The verdicts known (monotone in s) decide
        first; the separations they leave open are simulated (one deck)."""
        for _ in range(2):
            verdict, need = self._bracket(u, corner, case, value_ps)
            if verdict is not None:
                return verdict
            vec = self._constraint(u, corner, case, need).result()
            ok = constraint_verdicts(u, case, need, vec)
            with self.lock:
                self.verdicts.setdefault((u.row, corner, case), {}).update(zip(need, ok))
        raise BenchError(f"{u.row} {corner} {case}: undecided at {value_ps} ps")


# ------------------------------------------------------------------ the report


@dataclass
class Table:
    header: list
    rows: list                 # [[cell text, ...]]
    first_line: int


@dataclass
class Section:
    text: str
    tables: list = field(default_factory=list)


def read_section(path) -> Section:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    text = path.read_text()
    if text.count(SECTION_BEGIN) != 1 or text.count(SECTION_END) < 1:
        raise ReportError(f"{path}: no extracted section ({SECTION_BEGIN} ... {SECTION_END})")
    body = text.split(SECTION_BEGIN, 1)[1]
    if SECTION_END not in body:
        raise ReportError(f"{path}: the extracted section has no end marker")
    body = body.split(SECTION_END, 1)[0]
    sec = Section(body)
    cur = None
    for n, line in enumerate(body.splitlines()):
        if not line.startswith("|"):
            if line.lstrip().startswith("|"):
                raise ReportError(f"{path}: an indented table line: {line!r}")
            cur = None
            continue
        cells_ = [c.strip() for c in line.strip().removesuffix("|").split("|")[1:]]
        if not line.rstrip().endswith("|"):
            raise ReportError(f"{path}: table line without a closing '|': {line!r}")
        if cur is None:
            cur = Table(cells_, [], n)
            sec.tables.append(cur)
        elif not cur.rows and all(set(c) <= set("-:") and c for c in cells_) and len(cells_) == len(cur.header):
            cur.rows.append(None)          # the separator
        elif not cur.rows:
            raise ReportError(f"{path}: table {cur.header} has no separator line")
        else:
            if len(cells_) != len(cur.header):
                raise ReportError(f"{path}: row {line!r} has {len(cells_)} cells, its header "
                                  f"{len(cur.header)}")
            cur.rows.append(cells_)
    for t in sec.tables:
        if not t.rows or t.rows[0] is not None:
            raise ReportError(f"{path}: table {t.header} has no separator line")
        t.rows = t.rows[1:]
    return sec


_NUM = r"-?\d+\.\d+"


def parse_figure(text: str, kind: str, where: str):
    text = text.strip()
    if kind in ("ps", "uW", "cons"):
        if not re.fullmatch(_NUM, text):
            raise ReportError(f"{where}: {text!r} is not a number")
        return float(text)
    if kind == "pct":
        m = re.fullmatch(rf"({_NUM}) %", text)
        if not m:
            raise ReportError(f"{where}: {text!r} is not a percentage")
        return float(m.group(1))
    if kind == "levels":
        m = re.fullmatch(rf"({_NUM}) / ({_NUM})", text)
        if not m:
            raise ReportError(f"{where}: {text!r} is not 'low / high'")
        return (float(m.group(1)), float(m.group(2)))
    raise ReportError(f"{where}: unknown kind {kind}")


def figure_rows(path, sec: Section, cell: str) -> tuple:
    """({(corner, row): {column: value}}, columns) from the section's figure tables."""
    kind = report_kind(cell)
    want = LATCH_COLUMNS if kind == "latch" else SHIFT_COLUMNS
    tables = [t for t in sec.tables if t.header and t.header[0] == "corner"]
    others = [t for t in sec.tables
              if all(t is not f for f in tables) and t.header != AREA_COLUMNS]
    if others:
        raise ReportError(f"{path}: tables this check does not read: {[t.header for t in others]}")
    if not tables:
        raise ReportError(f"{path}: no figure table (header | corner | cell | ...)")
    rows = {}
    for t in tables:
        missing = [c for c in want if c not in t.header]
        extra = [c for c in t.header if c not in want]
        if missing or extra:
            raise ReportError(f"{path}: figure table columns: missing {missing}, unknown {extra}")
        if len(set(t.header)) != len(t.header):
            raise ReportError(f"{path}: a column twice in {t.header}")
        for r in t.rows:
            d = dict(zip(t.header, r))
            key = (d["corner"], d["cell"])
            if key in rows:
                raise ReportError(f"{path}: row {key} twice")
            vals = {}
            for col in want[2:]:
                vals[col] = parse_figure(d[col], COLUMN_KEYS[col][1], f"{path} {key} {col}")
            rows[key] = vals
    expect = {(c, r) for c in CORNERS for r in units_rows(cell)}
    missing = sorted(expect - set(rows))
    unknown = sorted(set(rows) - expect)
    if missing or unknown:
        raise ReportError(f"{path}: figure rows missing {missing}, unknown {unknown}")
    return rows, want[2:]


def units_rows(cell: str) -> list:
    kind = report_kind(cell)
    if kind == "latch":
        return [ext_row(cell), ROW_PAIR, ROW_PAIR_EXT]
    if kind == "LH":
        return [ext_row(cell), ROW_KIT_UP, ROW_KIT_UP_EXT]
    return [ext_row(cell), ROW_KIT_DN]


# ------------------------------------------------------------------ areas


def lef_size(path: Path, macro: str) -> tuple:
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                  Path(path).read_text(), re.S | re.M)
    s = m and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise BenchError(f"no SIZE of {macro} in {path}")
    return float(s.group(1)), float(s.group(2))


@lru_cache(maxsize=None)
def gds_outline(path: str, cell: str) -> dict:
    """{"bbox": (w, h), "prBoundary": (w, h) or None} of a GDS cell, in um."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(path)
    c = ly.cell(cell)
    if c is None:
        raise BenchError(f"no cell {cell} in {path}")
    size = lambda b: (round(b.width() * ly.dbu, 6), round(b.height() * ly.dbu, 6))
    li = ly.find_layer(189, 4)
    pr = c.bbox_per_layer(li) if li is not None else kdb.Box()
    return {"bbox": size(c.bbox()), "prBoundary": None if pr.empty() else size(pr)}


@lru_cache(maxsize=None)
def area_facts(cell: str) -> dict:
    """{(cell, outline): (w, h, area, transistor W or None, devices or None)} computed here."""
    kind = report_kind(cell)
    body = subckt_block(ext_netlist(cell), cell)[1]
    w, h = lef_size(REPO / "build/lib/lef" / f"{cell}.lef", cell)
    gw, gh = gds_outline(str(REPO / "build/lib/gds" / f"{cell}.gds"), cell)["bbox"]
    out = {(cell, "LEF SIZE (build/lib/lef)"): (w, h, w * h, width_um(body), len(devices(body))),
           (cell, "GDS bbox of all layers"): (gw, gh, gw * gh, None, None)}

    def kit_gds(name, wt, n):
        g = gds_outline(str(io_gds()), name)
        if g["prBoundary"]:
            (kw, kh), label = g["prBoundary"], "GDS prBoundary 189/4"
        else:
            (kw, kh), label = g["bbox"], "GDS bbox of all layers (it has no prBoundary)"
        out[(name, label)] = (kw, kh, kw * kh, wt, n)
        return kw * kh

    lu_body = subckt_block(io_spice(), LEVELUP)[1]
    if kind == "LH":
        kit_gds(LEVELUP, width_um(lu_body), len(devices(lu_body)))
    elif kind == "HL":
        core = leveldown_core_body()[1]
        kit_gds(LEVELDOWN, width_um(core), len(devices(core)))
    else:
        dl_body = subckt_block(stdcell_spice(), DLHQ)[1]
        dw, dh = lef_size(stdcell_lef(), DLHQ)
        out[(DLHQ, "kit LEF SIZE (sg13g2_stdcell.lef)")] = (dw, dh, dw * dh, width_um(dl_body),
                                                            len(devices(dl_body)))
        lu_area = kit_gds(LEVELUP, width_um(lu_body), len(devices(lu_body)))
        out[(ROW_PAIR, "sum of the two")] = (None, None, dw * dh + lu_area,
                                             width_um(dl_body) + width_um(lu_body), None)
    return out


def check_areas(path, sec: Section, cell: str) -> tuple:
    """(problems, {(cell, outline): (w, h, area, width)} as reported)."""
    tables = [t for t in sec.tables if t.header == AREA_COLUMNS]
    if len(tables) != 1:
        raise ReportError(f"{path}: {len(tables)} area tables (header {AREA_COLUMNS}), need 1")
    facts = area_facts(cell)
    got, bad = {}, []
    for r in tables[0].rows:
        key = (r[0], r[1])
        where = f"{path} area row {key}"
        if key not in facts:
            raise ReportError(f"{where}: not a row this check knows ({sorted(facts)})")
        if key in got:
            raise ReportError(f"{where}: twice")
        fw, fh, fa, fwt, fn = facts[key]
        wh = r[2]
        if fw is None:
            if wh:
                raise ReportError(f"{where}: W x H {wh!r} where none is stated")
            w = h = None
        else:
            m = re.fullmatch(rf"({_NUM}) x ({_NUM})", wh)
            if not m:
                raise ReportError(f"{where}: W x H {wh!r} not 'w x h'")
            w, h = float(m.group(1)), float(m.group(2))
            if abs(w - fw) > 0.0006 or abs(h - fh) > 0.0006:
                bad.append(f"{where} W x H (um): report {wh}, source {fw:.3f} x {fh:.3f}")
        a = parse_figure(r[3], "uW", f"{where} area")
        if abs(a - fa) > ARITH["area"] or (w is not None and abs(a - w * h) > ARITH["area"]):
            bad.append(f"{where} area (um^2): report {r[3]}, source {fa:.2f}")
        wt = None
        if fwt is None:
            if r[4]:
                raise ReportError(f"{where}: transistor W {r[4]!r} where none is stated")
        else:
            m = re.fullmatch(rf"({_NUM})(?: \((?:extracted|io SPICE|stdcell SPICE),(?: its)? (\d+)(?: core)? devices\))?", r[4])
            if not m or (fn is not None) != (m.group(2) is not None):
                raise ReportError(f"{where}: transistor W {r[4]!r} not in the form this check reads")
            wt = float(m.group(1))
            if abs(wt - fwt) > ARITH["width"]:
                bad.append(f"{where} total transistor W (um): report {m.group(1)}, netlist {fwt:.2f}")
            if fn is not None and int(m.group(2)) != fn:
                bad.append(f"{where} devices: report {m.group(2)}, netlist {fn}")
        got[key] = (w, h, a, wt)
    missing = sorted(set(facts) - set(got))
    if missing:
        raise ReportError(f"{path}: area rows missing: {missing}")
    return bad, got


# ------------------------------------------------------------------ the check


def band(col: str, sim, row_sim: dict) -> float:
    key, kind = COLUMN_KEYS[col]
    if kind == "ps":
        return REL * abs(sim) + ABS_PS
    if key == "p_internal":
        return REL * abs(row_sim["p_total"]) + ABS_UW
    if kind == "uW":
        return REL * abs(sim) + ABS_UW
    if kind == "pct":
        return REL * abs(sim)
    return LEVEL_V


def simulated(cell: str, bench: Bench) -> dict:
    """{(corner, row): figures} (report units), every deck through `bench` (all submitted
    before the first is waited for)."""
    us = submit_decks(cell, bench)
    return {(corner, row): bench.row_figures(u, corner) for corner in CORNERS
            for row, u in us.items()}


def submit_decks(cell: str, bench: Bench) -> dict:
    """Submit the paper deck (and a latch's CLK->Q deck) of every row unit of the cell at
    every corner to `bench`; the units {row: unit}."""
    us = units(cell)
    for corner in CORNERS:
        for u in us.values():
            bench.paper(u, corner)
            if u.clk_v:
                bench.clkq(u, corner)
    return us


def prepare(path, cell: str, bench: Bench) -> tuple:
    """Read the report and submit every deck its check needs; (section, rows, columns).
    ReportError when the report cannot be read."""
    path = Path(path)
    sec = read_section(path)
    rows, columns = figure_rows(path, sec, cell)
    us = submit_decks(cell, bench)
    for (corner, row), vals in rows.items():
        for col in columns:
            key, kind = COLUMN_KEYS[col]
            if kind == "cons":
                bench.prefetch_constraint(us[row], corner, key, vals[col])
    return sec, rows, columns


def recheck(path, cell: str, bench: Bench) -> list:
    """Every figure of the extracted section of report `path` (of registry cell `cell`)
    against this bench, its rows' arithmetic, its area table, conditions and ratio
    sentence; the list of mismatches ([] when all agree). ReportError when the report
    cannot be read (missing file, section, table, column or row; an unparsed row or
    number)."""
    path = Path(path)
    sec, rows, columns = prepare(path, cell, bench)
    units_ = units(cell)
    sim = simulated(cell, bench)
    bad = []
    for (corner, row), s in sorted(sim.items()):
        lo, hi = s["levels"]
        v_out = units_[row].v_out
        if not (lo <= 0.05 * v_out and hi >= 0.95 * v_out):
            bad.append(f"{corner} {row}: the simulated output does not swing full "
                       f"({lo:.3f} / {hi:.3f} V of {v_out} V)")
    for (corner, row), vals in sorted(rows.items()):
        u = units_[row]
        s = sim[(corner, row)]
        where = f"{corner} {row}"
        for col in columns:
            key, kind = COLUMN_KEYS[col]
            got = vals[col]
            if kind == "cons":
                why = bench.judge_constraint(u, corner, key, got)
                if why:
                    bad.append(f"{where} {col}: report {got:.1f}, simulated criterion {why}")
                continue
            want = s[key]
            b = band(col, want, s)
            if kind == "levels":
                if any(abs(g - w) > b for g, w in zip(got, want)):
                    bad.append(f"{where} {col}: report {got[0]:.3f} / {got[1]:.3f}, simulated "
                               f"{want[0]:.3f} / {want[1]:.3f} (band {b:g} V)")
            elif abs(got - want) > b:
                bad.append(f"{where} {col}: report {got:g}, simulated {want:.4f} (band {b:.4f})")
        bad += arithmetic(where, vals, load_power(u) * 1e6)
    bad += prose(path, sec, cell, rows, sim)
    area_bad, areas = check_areas(path, sec, cell)
    bad += area_bad
    bad += ratio_sentence(path, sec, cell, rows, areas)
    return bad


def arithmetic(where: str, v: dict, load_uw: float) -> list:
    bad = []
    tlh = v.get("t_LH (ps)", v.get("D->Q t_LH (ps)"))
    thl = v.get("t_HL (ps)", v.get("D->Q t_HL (ps)"))
    checks = [("delay (ps)", (tlh + thl) / 2, ARITH["delay"]),
              ("P total (uW)", v["P_VDD (uW)"] + v["P_VDDH (uW)"], ARITH["p_total"]),
              ("P internal (uW)", v["P total (uW)"] - load_uw, ARITH["p_internal"])]
    if "efficiency" in v:
        if v["P total (uW)"] <= 0:
            bad.append(f"{where} P total (uW): report {v['P total (uW)']:g}, no efficiency "
                       "can come from it")
        else:
            checks.append(("efficiency", load_uw / v["P total (uW)"] * 100, ARITH["efficiency"]))
    if "CLK->Q (ps)" in v:
        checks.append(("CLK->Q (ps)", (v["CLK->Q rise (ps)"] + v["CLK->Q fall (ps)"]) / 2,
                       ARITH["delay"]))
    for col, want, tol in checks:
        if abs(v[col] - want) > tol:
            bad.append(f"{where} {col}: report {v[col]:g}, its row's own figures give {want:.4f}")
    return bad


def prose(path, sec: Section, cell: str, rows: dict, sim: dict) -> list:
    """The section's device count and conditions; the latch's load power and "D to
    sg13g2_dlhq_1's own Q" figures."""
    bad = []
    text = " ".join(sec.text.split())
    kind = report_kind(cell)
    n = len(devices(subckt_block(ext_netlist(cell), cell)[1]))
    m = re.search(rf"`build/ext/{re.escape(cell)}\.spice` \(Magic, devices \+ C, (\d+) devices\)", text)
    if not m:
        raise ReportError(f"{path}: no 'build/ext/{cell}.spice (Magic, devices + C, N devices)'")
    if int(m.group(1)) != n:
        bad.append(f"{path}: the section says {m.group(1)} devices, build/ext/{cell}.spice has {n}")
    if kind == "latch":
        conds = ["VDD 1.2 V", "VDDH 3.3 V", "27 C", "1 pF on Q", "50 ps edges", "1 MHz square wave"]
    else:
        conds = ["1 MHz", "1 pF", "50 ps edges", "VDD 1.2 V", "VDDH 3.3 V", "27 C"]
    for c in conds:
        if c not in text:
            bad.append(f"{path}: the section does not state the method's '{c}'")
    if kind != "latch":
        return bad
    m = re.search(r"internal = total - C\*VDDH\^2\*f \(([0-9.]+) uW\)", text)
    if not m:
        raise ReportError(f"{path}: no 'internal = total - C*VDDH^2*f (N uW)'")
    if abs(float(m.group(1)) - CLOAD * VDDH ** 2 * FREQ * 1e6) > 0.006:
        bad.append(f"{path}: C*VDDH^2*f stated {m.group(1)} uW")
    found = re.findall(r"D to sg13g2_dlhq_1's own Q \(rise / fall, inside the pairs' D->Q "
                       r"delay\): (.*?)\.(?:\s|$)", text)
    if len(found) != len(CORNERS):
        raise ReportError(f"{path}: {len(found)} 'D to sg13g2_dlhq_1's own Q' sentences, "
                          f"need one per corner {CORNERS}")
    for corner, sentence in zip(CORNERS, found):
        parts = dict(re.findall(rf"(sg13g2_dlhq_1 \+ sg13g2_LevelUp(?: \(Magic-extracted\))?): "
                                rf"({_NUM} / {_NUM}) ps", sentence))
        if set(parts) != {ROW_PAIR, ROW_PAIR_EXT}:
            raise ReportError(f"{path}: {corner} own-Q sentence {sentence!r} does not give both pairs")
        for row, pair in parts.items():
            got = parse_figure(pair, "levels", f"{path} {corner} own Q")
            want = sim[(corner, row)]["own_q"]
            for g, w, edge in zip(got, want, ("rise", "fall")):
                if abs(g - w) > REL * abs(w) + ABS_PS:
                    bad.append(f"{corner} {row} D to dlhq_1's own Q {edge}: report {g:.1f}, "
                               f"simulated {w:.1f}")
    return bad


def ratio_sentence(path, sec: Section, cell: str, rows: dict, areas: dict) -> list:
    """The mos_tt sentence's ratios against the rows and area rows they come from."""
    text = " ".join(sec.text.split())
    kind = report_kind(cell)
    o = rows[("mos_tt", ext_row(cell))]
    x = r"([0-9]+\.[0-9]+)x"
    lef = areas[(cell, "LEF SIZE (build/lib/lef)")]
    if kind == "latch":
        pat = (rf"At mos_tt the extracted {re.escape(cell)} is {x} the kit pair's D->Q delay "
               rf"\(schematic SPICE\), {x} its CLK->Q delay and {x} its internal power, in {x} "
               rf"the two kit outlines' area and {x} their transistor width\.")
        r = rows[("mos_tt", ROW_PAIR)]
        pair = areas[(ROW_PAIR, "sum of the two")]
        want = [("delay", (o["delay (ps)"], r["delay (ps)"])),
                ("CLK->Q", (o["CLK->Q (ps)"], r["CLK->Q (ps)"])),
                ("internal power", (o["P internal (uW)"], r["P internal (uW)"])),
                ("area", (lef[2], pair[2])), ("transistor width", (lef[3], pair[3]))]
    else:
        kit = LEVELUP if kind == "LH" else LEVELDOWN
        area_words = "its area" if kind == "LH" else "the whole kit cell's area"
        pat = (rf"At mos_tt the extracted {re.escape(cell)} is {x} the kit cell's delay \(io "
               rf"SPICE\) and {x} its internal power, in {x} {area_words} \(LEF SIZE vs kit "
               rf"bbox\) and {x} its transistor width\.")
        r = rows[("mos_tt", ROW_KIT_UP if kind == "LH" else ROW_KIT_DN)]
        k = next(v for (c, _), v in areas.items() if c == kit)
        want = [("delay", (o["delay (ps)"], r["delay (ps)"])),
                ("internal power", (o["P internal (uW)"], r["P internal (uW)"])),
                ("area", (lef[2], k[2])), ("transistor width", (lef[3], k[3]))]
    m = re.search(pat, text)
    if not m:
        raise ReportError(f"{path}: no mos_tt ratio sentence of the form {pat!r}")
    bad = []
    for (what, (num, den)), g in zip(want, m.groups()):
        if den <= 0:
            bad.append(f"{path}: ratio sentence, {what}: {g}x, from a divisor of {den:g}")
        elif abs(float(g) - num / den) > ARITH["ratio"]:
            bad.append(f"{path}: ratio sentence, {what}: {g}x, the rows give {num / den:.3f}x")
    return bad


def report_path(cell: str) -> Path:
    return REPO / "reports" / f"{cell}_paper.md"


def report_cells() -> list:
    return sorted(p.name[: -len("_paper.md")] for p in (REPO / "reports").glob("*_paper.md"))


def differences(cell: str, bench: Bench, path=None) -> dict:
    """{column: (max |report - simulated|, max relative)} over the report's rows, for the
    module doc's table (not a check)."""
    path = Path(path or report_path(cell))
    rows, columns = figure_rows(path, read_section(path), cell)
    sim = simulated(cell, bench)
    out = {}
    for key, vals in rows.items():
        for col in columns:
            k, kind = COLUMN_KEYS[col]
            if kind == "cons":
                continue
            g, w = vals[col], sim[key][k]
            pairs = zip(g, w) if kind == "levels" else [(g, w)]
            for gg, ww in pairs:
                d = abs(gg - ww)
                rel = d / abs(ww) if abs(ww) > 1e-3 else 0.0     # not of a zero figure
                a, r = out.get(col, (0.0, 0.0))
                out[col] = (max(a, d), max(r, rel))
    return out


def _main() -> int:
    """Print the largest difference per column between each committed report and this
    bench (the module doc's table), and the mismatches."""
    b = Bench(2)
    try:
        for cell in report_cells():
            prepare(report_path(cell), cell, b)
        for cell in report_cells():
            print(f"{cell}:")
            for line in recheck(report_path(cell), cell, b) or ["(no mismatch)"]:
                print(f"  {line}")
            for col, (a, r) in differences(cell, b).items():
                print(f"  {col:18s} largest |report - bench| {a:.4f}, largest relative "
                      f"{r * 100:.3f} %")
    finally:
        b.close()
    return 0


if __name__ == "__main__":
    raise SystemExit(_main())
