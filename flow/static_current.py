"""Static current of a cell in each held input state, against its off-device leakage.

For every input state of the recipe (recipe.states()), each reached by real transitions of
every input (each input toggles 0->1->0 at its own time, then goes to the state's value,
and the state is held for T_HOLD after the last edge), one transient in its own run folder
gives, at the end of the hold:
- the currents drawn from the cell's supply sources (one per power pin of the recipe, at its
  domain's voltage) and, for the record, from each input source;
- the drain current of every transistor, read from 0 V ammeters in series with both channel
  terminals: in the held state the source is the lower of the two for nmos, the higher for
  pmos, and the drain the other one, whatever the netlist calls them (an extractor names the
  two ends of a symmetric device arbitrarily, and the drain carries the junction leakage);
  a device is off when its gate-source voltage is below VGS_OFF; the off-device leakage is
  the sum of |Id| over the off devices.
Check, per state: the sum of |I| over the supplies <= 10 x summed off leakage, and every
output at the rail recipe.value() names (>= 95 % of its domain's voltage for 1, <= 5 % for 0:
flow.spice.run.FULL_SWING_HIGH / _LOW).
A DC path through on devices (a fight, a half-on output stage) makes the supply current
exceed the off-device sum, and fails.
A latch (recipe kind "latch") is checked in each of recipe.held_states() (its inputs and its
output): with the enable low it is bistable, so the state is set by a sequence
(latch_sources): after each input's toggle as above, the enable rises at T_LAST with the
data at the stored value (written), falls STAGGER later when the state holds it low, and the
data goes to the state's value STAGGER after that (far outside the setup/hold window: the
latch is closed); every output is then checked at the rail of its value in the state.
Works on the schematic CDL or on an extracted netlist (any netlist of the recipe's cell;
roles give the pin of each subckt port when the ports are not named as the recipe's pins);
only the cell's own transistors are probed (flatten an extracted netlist first).

Usage: python -m flow.static_current NETLIST --cell ls_up_x1 [--pins ...] [--corner mos_tt]
"""
import argparse
import json
import sys
from pathlib import Path

from flow import cells
from flow.kit import fresh_run_dir, kit_root
from flow.spice.netlist import (instance_line, ngspice_netlist, port_map, probe_name,
                                read_subckt)
from flow.spice.run import (Corner, SimError, assignment, full_swing_high, full_swing_low,
                            input_volts, model_header, read_ascii_raw, run_deck,
                            supply_sources)

VDD = 1.2
VDDH = 3.3
TEMP = 27.0
VGS_OFF = 0.3          # V; gates sit at a rail in a held state, so on/off is unambiguous
RATIO_LIMIT = 10.0
T_HOLD = 20e-6         # hold after the last edge of any input
EDGE = 50e-12
T_RISE, T_FALL, T_LAST = 10e-9, 100e-9, 200e-9   # first input's edges
STAGGER = 20e-9        # each further input's edges come this much later


def corner_of(process: str) -> Corner:
    """Nominal supplies and temperature with the kit's `process` MOS corner."""
    return Corner(process, process, VDD, VDDH, TEMP)


def input_sources(recipe, corner: Corner, state: dict) -> tuple:
    """(PWL source lines, time the last input goes to its value): input k rises at
    T_RISE + k*STAGGER, falls at T_FALL + k*STAGGER and at T_LAST + k*STAGGER goes to its
    value in `state`, so the held state follows real transitions of every input."""
    lines, last = [], 0.0
    nodes = recipe.nodes()
    for k, p in enumerate(recipe.inputs):
        v = input_volts(recipe, corner, p, 1)
        dt = k * STAGGER
        pts = [(0, 0), (T_RISE + dt, 0), (T_RISE + dt + EDGE, v), (T_FALL + dt, v),
               (T_FALL + dt + EDGE, 0), (T_LAST + dt, 0)]
        if state[p]:
            pts.append((T_LAST + dt + EDGE, v))
        last = max(last, T_LAST + dt)
        lines.append(f"v{p.lower()} {nodes[p]} 0 pwl("
                     + " ".join(f"{t:.6g} {u:.6g}" for t, u in pts) + ")\n")
    return "".join(lines), last


def latch_sources(recipe, corner: Corner, state: dict) -> tuple:
    """(PWL source lines, time of the last input edge) that leave a latch in the held state
    `state` {input and output: 0/1} (module doc)."""
    en, d = recipe.latch["enable"], recipe.latch["data_in"]
    stored = next(v for o, v in state.items() if o in recipe.outputs)
    # IQ from the first output (its function is IQ or its complement, its own inverse)
    stored = recipe.latch_output(recipe.outputs[0], stored)
    pts = {}
    for k, p in enumerate(recipe.inputs):
        dt = k * STAGGER
        pts[p] = [(0, 0), (T_RISE + dt, 0), (T_RISE + dt + EDGE, 1), (T_FALL + dt, 1),
                  (T_FALL + dt + EDGE, 0)]
    t_write = T_LAST + len(recipe.inputs) * STAGGER
    steps = [(t_write - STAGGER, d, stored), (t_write, en, 1)]
    if state[en] == 0:
        steps.append((t_write + STAGGER, en, 0))
    steps.append((t_write + 2 * STAGGER, d, state[d]))
    for t, p, v in steps:
        level = pts[p][-1][1]
        pts[p] += [(t, level), (t + EDGE, v)]
    last = max(t for t, _, _ in steps)
    nodes = recipe.nodes()
    lines = [f"v{p.lower()} {nodes[p]} 0 pwl(" + " ".join(
        f"{t:.6g} {u * input_volts(recipe, corner, p, 1):.6g}" for t, u in pts[p]) + ")\n"
        for p in recipe.inputs]
    return "".join(lines), last


def build_deck(netlist: Path, sub, recipe, roles, corner: Corner, state: dict) -> tuple:
    """(deck, end time) of the transient that holds `state`."""
    sources, last = (latch_sources if recipe.kind == "latch" else input_sources)(
        recipe, corner, state)
    supplies, _ = supply_sources(recipe, corner)
    t_end = last + T_HOLD
    deck = "".join([
        f"* static current: {sub.name}, {assignment(recipe, state)}, corner {corner.process}\n",
        model_header(corner.process), f".temp {TEMP:g}\n",
        # Gear integration: trapezoidal rings on the long flat hold with large steps.
        ".option method=gear\n",
        ngspice_netlist(netlist, probe=sub.name),
        sources, supplies,
        instance_line("xdut", sub, roles, recipe.nodes()) + "\n",
        f".tran 1n {t_end:.6g} 0 {t_end / 200:.6g}\n",
        ".control\nrun\nset filetype=ascii\nwrite static.raw\n.endc\n.end\n"])
    return deck, last


def _vec(raw: dict, name: str):
    for k in (name, f"v({name})", f"i({name})"):
        if k in raw:
            return raw[k]
    raise KeyError(name)


def analyse(raw: dict, sub, recipe, roles, corner: Corner, state: dict, t_last: float) -> dict:
    pm = port_map(sub, roles)
    outer = {p.upper(): n for p, n in recipe.nodes().items()}
    port_net = {sub.ports[i].lower(): outer[r] for r, i in pm.items()}
    t = raw["time"]
    n = len(t) - 1
    # the sample nearest 80 % of the hold, to see that the currents have settled
    t_ref = t_last + 0.8 * T_HOLD
    k = min(range(len(t)), key=lambda j: abs(t[j] - t_ref))

    def volt(net: str, idx=n) -> float:
        net = net.lower()
        if net in ("0", "gnd", "vss!", "gnd!", "sub!"):
            return 0.0
        if net in port_net:
            net = port_net[net]
            return 0.0 if net == "0" else _vec(raw, net)[idx]
        return _vec(raw, f"xdut.{net}")[idx]

    devices = []
    off_sum = 0.0
    for m in sub.mos:
        vd, vg, vs = volt(m.d), volt(m.g), volt(m.s)
        if m.is_pmos:
            src = max(vd, vs)
            vgs_eff = src - vg
            drain_is_written_d = vd <= vs
        else:
            src = min(vd, vs)
            vgs_eff = vg - src
            drain_is_written_d = vd >= vs
        probe = "v_id_" if drain_is_written_d else "v_is_"
        idrain = _vec(raw, f"v.xdut.{probe}{probe_name(m)}")[n]
        off = vgs_eff < VGS_OFF
        if off:
            off_sum += abs(idrain)
        devices.append({"name": m.name, "model": m.model, "vgs_on_dir_v": vgs_eff,
                        "vds_v": abs(vd - vs), "id_a": idrain, "off": off})
    _, supplies = supply_sources(recipe, corner)
    i_supply = {s: _vec(raw, s)[n] for s in supplies}
    static = sum(abs(i) for i in i_supply.values())
    static_ref = sum(abs(_vec(raw, s)[k]) for s in supplies)
    nodes = recipe.nodes()
    outputs_v = {o: _vec(raw, nodes[o])[n] for o in recipe.outputs}
    at_rail = {}
    for o, v in outputs_v.items():
        vout = corner.volts(recipe.pin(o).domain)
        want = state[o] if recipe.kind == "latch" else recipe.value(o, state)
        at_rail[o] = full_swing_high(v, vout) if want else full_swing_low(v, vout)
    return {"state": dict(state), "t_end_s": t[n], "outputs_v": outputs_v,
            "at_rail": all(at_rail.values()), "output_at_rail": at_rail,
            "i_supply_a": i_supply,
            "i_input_a": {p: _vec(raw, f"v{p.lower()}")[n] for p in recipe.inputs},
            "static_a": static, "static_at_80pct_hold_a": static_ref,
            "off_leakage_sum_a": off_sum,
            "ratio": static / off_sum if off_sum > 0 else float("inf"),
            "pass": bool(all(at_rail.values()) and off_sum > 0
                         and static <= RATIO_LIMIT * off_sum),
            "devices": devices}


def held_states(recipe) -> list:
    """The states checked: every input state, or a latch's held states (inputs and output)."""
    return recipe.held_states() if recipe.kind == "latch" else recipe.states()


def run_static(netlist, recipe, roles=None, corner="mos_tt", tag=None) -> dict:
    """Every state of the recipe checked on `netlist` (subckt recipe.cell) at the kit
    process corner `corner`; {"states": [...], "pass": all passed, ...}."""
    kit_root()
    netlist = Path(netlist).resolve()
    sub = read_subckt(netlist, recipe.cell)
    roles = roles or []
    c = corner_of(corner)
    result = {"netlist": str(netlist), "subckt": recipe.cell, "corner": corner,
              "method": f"per state: sum of |I| of the supplies after {T_HOLD*1e6:g} us hold vs "
                        f"sum of |Id| (0 V ammeters at the drain of the held state) of devices "
                        f"with Vgs < {VGS_OFF} V; limit {RATIO_LIMIT:g}x", "states": []}
    for state in held_states(recipe):
        name = "_".join(f"{p.lower()}{v}" for p, v in state.items())
        run_dir = fresh_run_dir(f"{tag or 'static_' + recipe.cell + '_' + corner}_{name}")
        deck, t_last = build_deck(netlist, sub, recipe, roles, c, state)
        run_deck(run_dir, deck, "static")
        try:
            raw = read_ascii_raw(run_dir / "static.raw")
        except FileNotFoundError as err:
            raise SimError(f"no static.raw in {run_dir}") from err
        res = analyse(raw, sub, recipe, roles, c, state, t_last)
        res["run_dir"] = str(run_dir)
        result["states"].append(res)
    result["pass"] = all(s["pass"] for s in result["states"])
    return result


def summary(result: dict) -> str:
    rows = [f"{result['subckt']} {result['corner']}: {result['method']}",
            "| state | outputs (V) | supply currents (A) | static (A) | off-device sum (A) "
            "| ratio | pass |",
            "|---|---|---|---|---|---|---|"]
    for s in result["states"]:
        state = ",".join(f"{p}={v}" for p, v in s["state"].items())
        outs = " ".join(f"{o}={v:.3f}" for o, v in s["outputs_v"].items())
        cur = " ".join(f"{k}={v:.3e}" for k, v in s["i_supply_a"].items())
        rows.append(f"| {state} | {outs} | {cur} | {s['static_a']:.3e} | "
                    f"{s['off_leakage_sum_a']:.3e} | {s['ratio']:.2f} | {s['pass']} |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--cell", required=True, help="a registry cell (cells/<cell>.recipe)")
    ap.add_argument("--pins", default="", help="pin of each subckt port, in port order")
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--tag", default=None)
    a = ap.parse_args(argv)
    res = run_static(a.netlist, cells.recipe(a.cell), a.pins.split(), a.corner, a.tag)
    print(summary(res))
    print(json.dumps(res, indent=2))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
