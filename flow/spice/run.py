"""The flow's one ngspice runner, and the deck pieces every bench shares.

Every bench (characterisation, functional check, static current, paper bench) writes its
deck and calls run_deck(): one ngspice, one thread, in the bench's own run folder, so runs
can go side by side (a caller's pool decides how many) without sharing files. Supplies and
input levels come from the cell's recipe (flow.cells.Recipe): each power pin gets a source
V<PIN> on its bench node (recipe.nodes(), VSS is node 0) at its corner voltage, so a cell
with one supply or three is benched the same way.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from flow.kit import kit_env, kit_root
from flow.spice.netlist import instance_line, read_subckt

TIMEOUT_S = 900
# Full swing of an output, as fractions of its domain's voltage: a high level at or above
# FULL_SWING_HIGH, a low level at or below FULL_SWING_LOW. The one threshold of every bench
# that reads logic levels (functional check, static current, paper bench) and of their tests.
FULL_SWING_HIGH = 0.95
FULL_SWING_LOW = 0.05
_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b",
                   re.I)


class SimError(RuntimeError):
    """ngspice failed, a measure is missing, or a bench saw the cell misbehave."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str      # kit MOS corner: mos_tt, mos_ss, mos_ff, ...
    vdd: float
    vddh: float
    temp: float

    def volts(self, domain: str) -> float:
        """Voltage of a supply domain (a pin's `domain` in the recipe) at this corner."""
        levels = {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}
        if domain not in levels:
            raise SimError(f"no voltage for domain {domain} (known: {sorted(levels)})")
        return levels[domain]


def num(v: float) -> str:
    """Deck number: short and exact enough (ngspice reads 2.97, not 2.9699999999999998)."""
    return f"{v:.9g}"


def model_header(process: str) -> str:
    """The kit's MOS corner libraries; process is mos_tt, mos_ss, mos_ff, mos_sf or mos_fs."""
    return (f".lib cornerMOSlv.lib {process}\n"
            f".lib cornerMOShv.lib {process}\n")


def supply_sources(recipe, corner: Corner) -> tuple:
    """(deck lines, {source name: volts}) for the recipe's supplies not on node 0.

    Source names are v<pin> (lower case): benches read their currents as i(v<pin>)."""
    nodes = recipe.nodes()
    lines, volts = [], {}
    for name in recipe.supplies():
        if nodes[name] == "0":
            continue
        pin = recipe.pin(name)
        v = 0.0 if pin.direction == "ground" else corner.volts(pin.domain)
        src = f"v{name.lower()}"
        lines.append(f"{src} {nodes[name]} 0 {num(v)}\n")
        volts[src] = v
    return "".join(lines), volts


def assignment(recipe, values: dict) -> str:
    """`A=0,B=1` in recipe input order, then the outputs a latch's held state names
    (`D=0,CLK=0,Q=1`): the .char file's and the Liberty writer's form."""
    return ",".join(f"{n}={int(values[n])}" for n in recipe.inputs + recipe.outputs if n in values)


def full_swing_high(volts: float, vout: float) -> bool:
    return volts >= FULL_SWING_HIGH * vout


def full_swing_low(volts: float, vout: float) -> bool:
    return volts <= FULL_SWING_LOW * vout


def input_volts(recipe, corner: Corner, pin: str, value: int) -> float:
    """An input's voltage for a logic value: 0 or its domain's voltage."""
    return value * corner.volts(recipe.pin(pin).domain)


def dc_inputs(recipe, corner: Corner, values: dict) -> str:
    """Sources v<pin> holding inputs at logic values (their domain's voltage for 1)."""
    nodes = recipe.nodes()
    return "".join(f"v{p.lower()} {nodes[p]} 0 {num(input_volts(recipe, corner, p, v))}\n"
                   for p, v in values.items())


def dut_line(netlist: Path, recipe, roles=()) -> str:
    """Xdut on the bench nodes; roles as flow.spice.netlist.port_map (empty: by port name)."""
    sub = read_subckt(netlist, recipe.cell)
    return instance_line("Xdut", sub, list(roles), recipe.nodes()) + "\n"


def bench_head(title: str, netlist: Path, recipe, corner: Corner) -> str:
    """What every bench on an .include'd DUT starts with: title, kit models at the corner's
    process, the DUT file, temperature and the recipe's supplies."""
    supplies, _ = supply_sources(recipe, corner)
    return (f"* {title}\n" + model_header(corner.process) + f".include {netlist}\n"
            f".temp {num(corner.temp)}\n" + supplies)


def run_deck(run_dir, deck: str, name: str = "deck") -> str:
    """Write deck to run_dir/<name>.cir, run `ngspice -b` there single-threaded; return its
    output (also kept as <name>.out). SimError on a non-zero exit."""
    root = kit_root()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit plus one thread: ngspice's spinit otherwise runs OpenMP threads
    # for the OSDI (PSP) model evaluation, and OMP_NUM_THREADS alone does not stop it.
    init = (root / "libs.tech/ngspice/.spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    env = kit_env()
    env["OMP_NUM_THREADS"] = "1"
    proc = subprocess.run(["ngspice", "-b", cir.name], cwd=run_dir, env=env,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    out = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (run_dir / f"{name}.out").write_text(out)
    if proc.returncode != 0:
        raise SimError(f"ngspice failed ({proc.returncode}) in {run_dir}:\n" + out[-3000:])
    return out


def measures(out: str, need=(), where="") -> dict:
    """{measure: value} of every .meas that gave a number (failed ones are absent);
    SimError naming those of `need` that are missing (and `where`, the run folder)."""
    found = {}
    for line in out.splitlines():
        m = _MEAS.match(line)
        if m and "failed" not in line.lower():
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in need if n not in found]
    if missing:
        raise SimError(f"measurement(s) failed: {missing} {where}".rstrip())
    return found


def read_ascii_raw(path: Path) -> dict:
    """Vectors of an ngspice ASCII raw file (one real plot): {name (lower case): [values]}."""
    lines = Path(path).read_text().splitlines()
    nvars = npts = None
    i = 0
    names = []
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for k in range(nvars):
                names.append(lines[i + 1 + k].split()[1].lower())
            i += nvars
        elif line.startswith("Values:"):
            i += 1
            break
        i += 1
    flat = []
    for line in lines[i:]:
        toks = line.split()
        if not toks:
            continue
        flat.append(float(toks[-1]))   # first line of each point carries the point index
    if nvars is None or len(flat) < nvars:
        raise SimError(f"no data in {path}")
    npts = min(npts or 0, len(flat) // nvars) or len(flat) // nvars
    return {n: [flat[p * nvars + k] for p in range(npts)] for k, n in enumerate(names)}
