"""The cell registry: every `cells/<cell>.recipe` beside its `cells/<cell>.cdl` is a cell.

`make`, every test (parametrised over names()) and the block read the registry here; adding
a cell is adding its two files. The recipe is read by one reader only, bslice's (C++):
`bslice --describe` checks the recipe against the schematic and the kit models and prints the
parsed cell as JSON, which recipe() turns into a Recipe. Python never parses a recipe file.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from flow.kit import REPO, kit_env, kit_root

CELLS_DIR = REPO / "cells"
BSLICE = REPO / "build" / "bin" / "bslice"
TEMPLATE = REPO / "templates" / "sg13g2_slice.tmpl"
SUPPLY_NODES = {"VDD": "vdd", "VDDH": "vddh", "VSS": "0"}


class RecipeError(RuntimeError):
    """bslice refused the recipe; the text is its numbered message."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str   # input, output, power, ground
    domain: str      # VDD or VDDH for signals; the pin itself for supplies


@dataclass(frozen=True)
class Arc:
    related: str      # input pin
    pin: str          # output pin
    sense: str        # positive_unate, negative_unate or non_unate (a latch's enable arc)
    when: tuple = ()  # ((side input, 0/1), ...) held while the arc is measured
    type: str = "combinational"   # Liberty timing_type: combinational or rising_edge


@dataclass(frozen=True)
class Check:
    type: str         # setup_falling, hold_falling or min_pulse_width (Liberty timing_type)
    pin: str          # the constrained pin
    related: str      # the clock it is checked against


@dataclass
class Recipe:
    cell: str
    kind: str
    level_shifter: str               # LH, HL or none
    ports: list                      # the schematic's port order
    pins: list                       # [Pin] in recipe order
    inputs: list                     # signal inputs, recipe order (truth-table bit order)
    outputs: list
    functions: dict                  # output -> Liberty expression
    truth: dict                      # output -> [0/1] indexed by sum(bit_k << k) over inputs
                                     # (a latch: {}, its outputs follow its state)
    arcs: list                       # [Arc]
    slews_ns: list
    loads_pf: list
    recipe_path: Path = None
    cdl_path: Path = None
    latch: dict = None               # kind latch: {"enable": pin, "data_in": pin}
    checks: list = ()                # [Check] (kind latch)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.cell} has no pin {name}")

    def supplies(self) -> list:
        return [p.name for p in self.pins if p.direction in ("power", "ground")]

    def value(self, output: str, state: dict) -> int:
        """The output's logic value for input values {pin: 0/1} (every input given); a
        latch's outputs have none (they follow its state: held_states())."""
        if self.kind == "latch":
            raise ValueError(f"{self.cell} is a latch: its outputs follow its state, not its inputs")
        index = sum(int(state[name]) << k for k, name in enumerate(self.inputs))
        return self.truth[output][index]

    def states(self) -> list:
        """Every input assignment, as {pin: 0/1}, in truth-table order."""
        if self.kind == "latch":
            raise ValueError(f"{self.cell} is a latch: its states are held_states()")
        return [{name: (i >> k) & 1 for k, name in enumerate(self.inputs)}
                for i in range(1 << len(self.inputs))]

    def held_states(self) -> list:
        """A latch's states as {pin: 0/1} over its inputs and outputs, in the kit's order (the
        sg13g2_dlhq_1 leakage groups): with the enable low every data value with every
        stored value, with it high the outputs following the data."""
        if self.kind != "latch":
            raise ValueError(f"{self.cell} is not a latch")
        en, d = self.latch["enable"], self.latch["data_in"]
        out = []
        for dv in (0, 1):
            for ev in (0, 1):
                for q in ((0, 1) if ev == 0 else (dv,)):
                    out.append({d: dv, en: ev, **{o: self.latch_output(o, q) for o in self.outputs}})
        return out

    def latch_output(self, output: str, stored: int) -> int:
        """A latch output's value when the latch holds `stored` (IQ)."""
        expr = self.functions[output].replace(" ", "")
        if expr in ("IQ", "!IQN", "IQN'"):
            return stored
        if expr in ("IQN", "!IQ", "IQ'"):
            return 1 - stored
        raise ValueError(f"{self.cell}: function {expr} of {output} is not IQ or IQN")

    def nodes(self) -> dict:
        """Bench node of every port: supplies on the bench's supply nodes (VSS is 0),
        signals on their lower-case names."""
        return {p: SUPPLY_NODES.get(p, p.lower()) for p in self.ports}


def names(folder: Path = CELLS_DIR) -> list:
    """The registry: stems of <folder>/*.recipe, sorted (each must have its .cdl)."""
    return sorted(p.stem for p in Path(folder).glob("*.recipe"))


def from_json(data: dict) -> Recipe:
    pins = [Pin(p["name"], p["direction"], p["domain"]) for p in data["pins"]]
    arcs = [Arc(a["related"], a["pin"], a["sense"], tuple(sorted(a.get("when", {}).items())),
                a["type"]) for a in data["arcs"]]
    return Recipe(cell=data["cell"], kind=data["kind"], level_shifter=data["level_shifter"],
                  ports=list(data["ports"]), pins=pins, inputs=list(data["inputs"]),
                  outputs=list(data["outputs"]),
                  functions={o: f["expr"] for o, f in data["functions"].items()},
                  truth={o: list(f["truth"]) for o, f in data["functions"].items()
                         if f["truth"] is not None},
                  arcs=arcs, slews_ns=list(data["slews_ns"]), loads_pf=list(data["loads_pf"]),
                  recipe_path=Path(data["recipe"]), cdl_path=Path(data["cdl"]),
                  latch=data["latch"],
                  checks=[Check(c["type"], c["pin"], c["related"]) for c in data["checks"]])


def files(cell: str, folder: Path = CELLS_DIR) -> tuple:
    """(recipe, cdl) paths of a registry cell."""
    folder = Path(folder)
    return folder / f"{cell}.recipe", folder / f"{cell}.cdl"


def command(recipe: Path, cdl: Path, cell: str, *extra) -> list:
    """The bslice command line for one cell (the project's template, this machine's kit);
    `extra` adds --out DIR, --describe, --char FILE ... ."""
    return [str(BSLICE), "--template", str(TEMPLATE), "--recipe", str(recipe), "--cdl", str(cdl),
            "--cell", cell, "--kit", str(kit_root())] + [str(e) for e in extra]


@lru_cache(maxsize=None)
def _describe(recipe: Path, cdl: Path, cell: str) -> str:
    if not BSLICE.is_file():
        raise RecipeError(f"{BSLICE} missing: run `make generator` first")
    proc = subprocess.run(command(recipe, cdl, cell, "--describe"), capture_output=True, text=True,
                          env=kit_env(), timeout=120)
    if proc.returncode != 0:
        raise RecipeError(proc.stderr.strip())
    return proc.stdout


def recipe(cell: str, folder: Path = CELLS_DIR) -> Recipe:
    """The cell as bslice reads it (recipe checked against its schematic and the kit)."""
    rec, cdl = files(cell, folder)
    return recipe_file(rec, cdl, cell)


def recipe_file(rec: Path, cdl: Path, cell: str) -> Recipe:
    """A recipe file outside the registry (a test case, a candidate) as bslice reads it,
    checked against the schematic `cdl` whose subckt is `cell`."""
    return from_json(json.loads(_describe(Path(rec).resolve(), Path(cdl).resolve(), cell)))


def pmos_bodies(cell: str, folder: Path = CELLS_DIR) -> set:
    """The nets its schematic puts PMOS bodies on: the NWells the slice draws (VDDH: a 3.3 V
    NWell to the right edge; a down shifter's VDDH is none)."""
    from flow.spice.netlist import read_subckt
    return {m.b.upper() for m in read_subckt(files(cell, folder)[1], cell).mos if m.is_pmos}
