"""Netlist handling shared by the ngspice benches: CDL/extracted netlist -> ngspice text.

The kit's CDL form writes transistors as M-lines (`MN1 d g s b sg13_hv_nmos m=1 w=.. l=.. ng=..`);
in ngspice the SG13G2 transistors are subcircuits, so such lines must become X-lines.
Extracted netlists (Magic ext2spice, klayout-pex) may already use X-lines; both are accepted.
CDL-only lines (subcircuit calls written `X.. a b / ptap1 ..`) are dropped and the CDL global
substrate `sub!` becomes ground (VSS is node 0 in every bench). This is the flow's one
netlist converter: every bench simulates what ngspice_netlist() writes.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND_NETS = ("sub!",)   # CDL global substrate: node 0 in a bench
SI_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si_value(text: str) -> float:
    """A SPICE number with an optional scale letter (f, p, n, u, m), as Magic and our CDL
    write them: "0.30u" -> 3e-07, "450.00n" -> 4.5e-07. ValueError for anything else."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"bad number {text!r}")
    return float(m.group(1)) * SI_SCALE[m.group(2)]


@dataclass
class Mos:
    name: str          # instance name as written, prefix included (MN1, X0)
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def is_pmos(self) -> bool:
        return self.model.endswith("pmos")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list        # body lines (logical lines, continuations joined)
    mos: list          # Mos devices found in the body


def logical_lines(text: str) -> list:
    """Join '+' continuation lines; drop blank lines."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def _parse_params(tokens):
    params = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
    return params


def parse_mos(line: str):
    """A transistor line (M.. or X..) with one of the SG13G2 MOS models, else None."""
    toks = line.split()
    if len(toks) < 6 or toks[0][0].upper() not in "MX":
        return None
    # The model is the first token after the four nodes that is not key=value.
    model = toks[5]
    if model.lower() not in MOS_MODELS:
        return None
    return Mos(toks[0], toks[1], toks[2], toks[3], toks[4], model.lower(),
               _parse_params(toks[6:]))


def read_subckts(path: Path) -> list:
    """All subcircuits of a netlist file, in file order."""
    found = []
    inside = None
    for line in logical_lines(Path(path).read_text()):
        toks = line.split()
        key = toks[0].lower()
        if key == ".subckt":
            inside = Subckt(toks[1], [t for t in toks[2:] if "=" not in t], [], [])
            continue
        if inside is not None:
            if key == ".ends":
                found.append(inside)
                inside = None
                continue
            inside.lines.append(line)
            m = parse_mos(line)
            if m:
                inside.mos.append(m)
    return found


def read_subckt(path: Path, name: str) -> Subckt:
    """The subcircuit `name` (case-insensitive) from a netlist file."""
    for sub in read_subckts(path):
        if sub.name.lower() == name.lower():
            return sub
    raise ValueError(f"subckt {name} not found in {path}")


def ngspice_netlist(path: Path, probe: str = "") -> str:
    """Every subckt of the file (an extracted netlist may call its own sub-cells) as
    ngspice text; only the transistors of subckt `probe` (if named) get channel probes."""
    return "".join(ngspice_subckt(sub, bool(probe) and sub.name.lower() == probe.lower())
                   for sub in read_subckts(path))


def prepare_netlist(path, dest: Path) -> Path:
    """ngspice_netlist(path) written to dest, for decks that .include one shared copy."""
    dest = Path(dest)
    dest.write_text(ngspice_netlist(Path(path)))
    return dest


def _node(net: str) -> str:
    return "0" if net.lower() in GROUND_NETS else net


def ngspice_subckt(sub: Subckt, probe_channel: bool = False, rename: str = "") -> str:
    """The subcircuit as ngspice text: transistors as X-lines on the kit model subcircuits.

    probe_channel: put a 0 V source in series with both channel terminals of every
    transistor (V_id_<inst> on the written drain, V_is_<inst> on the written source), so a
    bench can read the current at whichever terminal is the drain in a given state (an
    extractor names drain and source of a symmetric device arbitrarily); the ammeters add
    no element to the circuit.
    """
    name = rename or sub.name
    out = [f".subckt {name} " + " ".join(sub.ports)]
    for line in sub.lines:
        if line.lstrip().startswith("*") or " / " in f" {line} ":
            continue
        m = parse_mos(line)
        if m is None:
            out.append(" ".join(_node(t) for t in line.split()))
            continue
        inst = probe_name(m)
        d, s = _node(m.d), _node(m.s)
        if probe_channel:
            out.append(f"V_id_{inst} {d} id_{inst} 0")
            out.append(f"V_is_{inst} {s} is_{inst} 0")
            d, s = f"id_{inst}", f"is_{inst}"
        keep = {k: v for k, v in m.params.items() if k in
                ("w", "l", "ng", "m", "as", "ad", "ps", "pd", "nf")}
        if "nf" in keep and "ng" not in keep:
            keep["ng"] = keep.pop("nf")
        else:
            keep.pop("nf", None)
        par = " ".join(f"{k}={v}" for k, v in keep.items())
        out.append(f"X{inst} {d} {_node(m.g)} {s} {_node(m.b)} {m.model} {par}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def probe_name(m: Mos) -> str:
    """Instance name usable in ngspice names: the written name, lower case, [a-z0-9_]."""
    return re.sub(r"[^a-z0-9_]", "_", m.name.lower())


def port_map(sub: Subckt, roles: list) -> dict:
    """Role (a pin name of the cell, upper case) -> position in the subckt port list.

    roles: the role of each subckt port, in port order (as the caller states it; an
    extracted netlist may list its ports in another order than the schematic);
    empty -> ports are matched to roles by name.
    """
    if roles:
        if len(roles) != len(sub.ports):
            raise ValueError(f"pin order {roles} does not match ports {sub.ports}")
        return {r.upper(): i for i, r in enumerate(roles)}
    return {p.upper(): i for i, p in enumerate(sub.ports)}


def instance_line(inst: str, sub: Subckt, roles: list, nets: dict, name: str = "") -> str:
    """X-line for the DUT: nets[role] on each port. Every port needs a role in nets and
    every role in nets a port, so a bench never drives a node the cell does not have."""
    pm = port_map(sub, roles)
    nets = {r.upper(): n for r, n in nets.items()}
    by_pos = {i: r for r, i in pm.items()}
    conn = []
    for i, _ in enumerate(sub.ports):
        role = by_pos.get(i)
        if role not in nets:
            raise ValueError(f"port {sub.ports[i]} has no role in {list(nets)}")
        conn.append(nets[role])
    unused = sorted(set(nets) - set(pm))
    if unused:
        raise ValueError(f"subckt {sub.name} ports {sub.ports} lack {unused}")
    return f"{inst} " + " ".join(conn) + f" {name or sub.name}"


def schematic_devices(ext: Subckt, sch: Subckt) -> dict:
    """{device of `ext`: the device(s) of `sch` it is, "/"-joined}: an extracted netlist's
    fingers (Magic names them X0, X1 ... and internal nets by position) named by their
    schematic devices. Nets are matched by colour refinement on both netlists at once: ports
    start coloured by name, internal nets alike; a net's next colour is its colour and the
    set of (terminal role, device signature) it touches, a device's signature its model, gate
    colour, source/drain colours (either order) and body colour; until the number of colours
    stops growing. Sets, not counts, so a device drawn as several fingers matches its one
    schematic line. A finger then names every schematic device with its model and mapped
    nets (parallel twins such as MI2Na/MI2Nb both). ValueError when the ports differ, an
    internal net of `ext` matches no or several schematic nets, or a finger no device."""
    from collections import defaultdict

    ports = {p.lower() for p in ext.ports}
    if ports != {p.lower() for p in sch.ports}:
        raise ValueError(f"ports {ext.ports} of {ext.name} are not those of {sch.name} {sch.ports}")

    def devs(sub):
        return [(m.name, m.model.lower(), _node(m.d).lower(), _node(m.g).lower(),
                 _node(m.s).lower(), _node(m.b).lower()) for m in sub.mos]

    sides = {"e": devs(ext), "s": devs(sch)}
    nets = {(side, n) for side, ds in sides.items() for d in ds for n in d[2:]}
    colour = {(side, n): (f"port {n}" if n in ports or n == "0" else "internal")
              for side, n in nets}
    ids: dict = {}

    def sig(side, d):
        c = lambda n: colour[(side, n)]
        return (d[1], c(d[3]), tuple(sorted((c(d[2]), c(d[4])), key=repr)), c(d[5]))

    count = len(set(colour.values()))
    while True:
        touch = defaultdict(set)
        for side, ds in sides.items():
            for d in ds:
                s = sig(side, d)
                for role, n in (("sd", d[2]), ("g", d[3]), ("sd", d[4]), ("b", d[5])):
                    touch[(side, n)].add((role, s))
        colour = {n: ids.setdefault((colour[n], tuple(sorted(touch[n], key=repr))), len(ids))
                  for n in nets}
        new = len(set(colour.values()))
        if new == count:
            break
        count = new
    by_colour = defaultdict(list)
    for (side, n), c in colour.items():
        if side == "s":
            by_colour[c].append(n)
    net_map = {}
    for (side, n), c in colour.items():
        if side == "e":
            if len(by_colour[c]) != 1:
                raise ValueError(f"net {n} of {ext.name} matches schematic nets "
                                 f"{sorted(by_colour[c])} of {sch.name}")
            net_map[n] = by_colour[c][0]
    sch_sig = defaultdict(list)
    for d in sides["s"]:
        sch_sig[(d[1], d[3], tuple(sorted((d[2], d[4]))), d[5])].append(d[0])
    out = {}
    for d in sides["e"]:
        m = lambda n: net_map[n]
        key = (d[1], m(d[3]), tuple(sorted((m(d[2]), m(d[4])))), m(d[5]))
        if key not in sch_sig:
            raise ValueError(f"device {d[0]} of {ext.name} ({d[1]}) is no device of {sch.name}")
        out[d[0]] = "/".join(sorted(sch_sig[key]))
    return out
