"""The tests' own reading of an SDC and of the block's design, and its comparison with the
sign-off spec (test_25 on the SDC the flow wrote, test_26 on the plan's and on twin specs).
Written apart from flow/block/plan.py, which writes the SDC: it parses the Tcl commands
(either plan.py's form or OpenSTA's write_sdc form) and derives what each port must get
from spec/signoff.toml and ls_block.v by itself.
"""
import re
import tomllib
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BLOCK_V = REPO / "flow/block/ls_block.v"
sys.path.insert(0, str(REPO))
from flow import comments  # noqa: E402  the one reader of Verilog comments (Verilog's rules)


def _words(line: str) -> list:
    """Tcl words of one command: {...} and [...] kept whole (nesting counted), braces
    stripped from a braced word."""
    out, i, n = [], 0, len(line)
    while i < n:
        if line[i].isspace():
            i += 1
            continue
        if line[i] in "{[":
            open_, close = line[i], "}" if line[i] == "{" else "]"
            depth, j = 0, i
            while j < n:
                if line[j] == open_:
                    depth += 1
                elif line[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            word = line[i:j + 1]
            out.append(word[1:-1] if open_ == "{" else word)
            i = j + 1
        else:
            j = i
            while j < n and not line[j].isspace():
                j += 1
            out.append(line[i:j])
            i = j
    return out


def _objects(word: str) -> list:
    """Names in [get_ports {a b}] / [get_clocks clk] / [current_design]."""
    m = re.fullmatch(r"\[(\w+)\s*(.*)\]", word.strip())
    if not m:
        return [word]
    if m.group(1) == "current_design":
        return ["<design>"]
    inner = _words(m.group(2))
    names = [w for w in inner if not w.startswith("-")]
    return " ".join(names).split()


def read_sdc(text: str) -> dict:
    """{what: value} of the constraints the spec sets; a repeated value for one object that
    differs is kept as a list so the comparison sees it; any other command is kept as
    ("command", name) (set_propagated_clock, which the flow adds, and current_design aside)."""
    got = {}

    def put(key, value):
        if key in got and got[key] != value:
            value = sorted({str(got[key]), str(value)})
        got[key] = value

    for raw in text.splitlines():
        line = raw.split(";#")[0].strip()
        if not line or line.startswith("#"):
            continue
        w = _words(line)
        cmd, args = w[0], w[1:]
        opts, pos = {}, []
        k = 0
        while k < len(args):
            a = args[k]
            if a.startswith("-") and not re.fullmatch(r"-?[\d.]+", a):
                flag_only = a in ("-setup", "-hold", "-early", "-late", "-cell_delay",
                                  "-net_delay", "-add_delay", "-max", "-min", "-rise", "-fall",
                                  "-pin_load", "-wire_load", "-data", "-clock_fall")
                if flag_only:
                    opts[a] = True
                    k += 1
                else:
                    opts[a] = args[k + 1]
                    k += 2
            else:
                pos.append(a)
                k += 1
        if cmd == "create_clock":
            for port in _objects(pos[-1]):
                put(("clock", opts["-name"]), (float(opts["-period"]), port))
        elif cmd == "set_clock_uncertainty":
            kinds = [k for k in ("-setup", "-hold") if k in opts] or ["-setup", "-hold"]
            for kind in kinds:
                for clk in _objects(pos[-1]):
                    put(("uncertainty", kind[1:], clk), float(pos[0]))
        elif cmd in ("set_input_delay", "set_output_delay"):
            clk = _objects(opts["-clock"])[0]
            for port in _objects(pos[-1]):
                put((cmd[4:], port), (float(pos[0]), clk))
        elif cmd == "set_load":
            for port in _objects(pos[-1]):
                put(("load", port), float(pos[0]))
        elif cmd == "set_driving_cell":
            for port in _objects(pos[-1]):
                put(("driving_cell", port), opts["-lib_cell"])
        elif cmd == "set_input_transition":
            for port in _objects(pos[-1]):
                put(("input_transition", port), float(pos[0]))
        elif cmd == "set_timing_derate":
            edge = "early" if "-early" in opts else "late"
            kinds = [k[1:-6] for k in ("-cell_delay", "-net_delay") if k in opts] or ["cell", "net"]
            for kind in kinds:
                put(("derate", kind, edge), float(pos[0]))
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            for obj in _objects(pos[-1]):
                put((cmd[8:], obj), float(pos[0]))
        elif cmd not in ("set_propagated_clock", "current_design"):
            # anything else (a multicycle path, a time-borrow limit on the latches, a false
            # path) has no spec value: kept so that the comparison names it
            put(("command", cmd), line)
    return got


def design(verilog: Path = BLOCK_V) -> tuple:
    """(ports {name: direction} bit by bit, {output port: driving slice cell}, {input port:
    (slice cell, pin) it drives}) from the block's Verilog."""
    text = comments.strip(verilog.read_text(), str(verilog))
    head = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S).group(1)
    ports = {}
    for d, rng, name in re.findall(r"(input|output)\s+wire\s+(\[\d+:\d+\]\s*)?(\w+)", head):
        if rng:
            hi, lo = map(int, re.findall(r"\d+", rng))
            for i in range(min(hi, lo), max(hi, lo) + 1):
                ports[f"{name}[{i}]"] = d
        else:
            ports[name] = d
    drivers, sinks = {}, {}
    for cell, inst, body in re.findall(r"^[ \t]*(ls_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", body):
            if net in ports:
                if ports[net] == "output":
                    drivers[net] = cell
                else:
                    sinks[net] = (cell, pin)
    return ports, drivers, sinks


def slice_cells(verilog: Path = BLOCK_V) -> list:
    """Every slice cell the block instantiates, sorted: up shifters (which drive an output
    port) and down shifters (which an input port drives) alike."""
    text = comments.strip(verilog.read_text(), str(verilog))
    return sorted(set(re.findall(r"^[ \t]*(ls_\w+)\s+\w+\s*\([^;]*\)\s*;", text, re.M)))


def hv_inputs(verilog: Path = BLOCK_V) -> set:
    """Input ports on a slice pin of the VDDH domain (the recipe says): 3.3 V inputs."""
    from flow import cells
    _, _, sinks = design(verilog)
    return {p for p, (cell, pin) in sinks.items() if cells.recipe(cell).pin(pin).domain == "VDDH"}


def expected(spec_path, verilog: Path = BLOCK_V) -> dict:
    """What the spec says each constraint must be, for this block (same keys as read_sdc)."""
    s = tomllib.loads(Path(spec_path).read_text())
    clk, io, der, lim = s["clock"], s["io"], s["derate"], s["limits"]
    ports, drivers, _ = design(verilog)
    hv_in = hv_inputs(verilog)
    want = {("clock", clk["name"]): (clk["period_ns"], clk["name"]),
            ("uncertainty", "setup", clk["name"]): clk["setup_uncertainty_ns"],
            ("uncertainty", "hold", clk["name"]): clk["hold_uncertainty_ns"]}
    for port, d in ports.items():
        if d == "input" and port != clk["name"]:
            want[("input_delay", port)] = (io["input_delay_ns"], clk["name"])
            if port in hv_in:
                want[("input_transition", port)] = io["hv_input_transition_ns"]
            else:
                want[("driving_cell", port)] = io["driving_cell"]
        elif d == "output":
            want[("output_delay", port)] = (io["output_delay_ns"], clk["name"])
            drive = int(re.search(r"_x(\d+)$", drivers[port]).group(1))
            want[("load", port)] = io["hv_output_load_pf" if drive == 1 else
                                      f"hv_output_load_x{drive}_pf"]
    for kind in ("cell", "net"):
        for edge in ("early", "late"):
            want[("derate", kind, edge)] = der[f"{kind}_{edge}"]
    want[("transition", "<design>")] = lim["max_transition_ns"]
    want[("capacitance", "<design>")] = lim["max_capacitance_pf"]
    want[("fanout", "<design>")] = lim["max_fanout"]
    return want


def sdc_misses(sdc_text: str, spec_path, verilog: Path = BLOCK_V) -> list:
    """Every constraint that differs from the spec, is missing, or is there without a spec
    value (the SDC sets nothing the spec does not)."""
    got, want = read_sdc(sdc_text), expected(spec_path, verilog)
    misses = []
    for key, w in want.items():
        g = got.get(key)
        same = (g is not None and (abs(g - w) <= 1e-9 * max(1.0, abs(w)) if isinstance(w, float)
                                   else (g[1] == w[1] and abs(g[0] - w[0]) <= 1e-9)
                                   if isinstance(w, tuple) and isinstance(g, tuple) else g == w))
        if not same:
            misses.append(f"{key}: SDC {g!r}, spec {w!r}")
    for key in got:
        if key not in want:
            misses.append(f"{key}: SDC {got[key]!r} has no spec value")
    return misses


def _instances(verilog: Path = BLOCK_V) -> list:
    """[(cell, instance, [(pin, net)])] of the slice instances in the block's Verilog."""
    text = comments.strip(Path(verilog).read_text(), str(verilog))
    return [(cell, inst, re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", body))
            for cell, inst, body in re.findall(r"^[ \t]*(ls_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;",
                                               text, re.M)]


def hv_nets(verilog: Path = BLOCK_V) -> dict:
    """{net: {instance/pin}}: every net on a slice pin of the VDDH domain (the recipe says)
    with the slice pins ls_block.v puts on it: 3.3 V nets, the latches' clock among them."""
    from flow import cells
    out = {}
    for cell, inst, pins in _instances(verilog):
        rec = cells.recipe(cell)
        for pin, net in pins:
            if rec.pin(pin).domain == "VDDH":
                out.setdefault(net, set()).add(f"{inst}/{pin}")
    return out


def latch_slices(verilog: Path = BLOCK_V) -> list:
    """[(instance, data pin, enable pin, output pin, [checks])] of the block's latch slices
    (recipe kind latch): what every corner's STA must time."""
    from flow import cells
    out = []
    for cell, inst, _ in _instances(verilog):
        rec = cells.recipe(cell)
        if rec.kind == "latch":
            out.append((inst, rec.latch["data_in"], rec.latch["enable"], rec.outputs[0],
                        [(c.type, c.pin, c.related) for c in rec.checks]))
    return out


def netlist_connections(text: str) -> list:
    """[(master, instance, pin, net)] of a flat gate-level Verilog netlist (one statement a
    cell, named connections; Verilog escaped names keep their backslash)."""
    body = comments.strip(text, "netlist")
    body = body[body.index(";") + 1:] if "module" in body else body      # past the header
    out = []
    for stmt in body.split(";"):
        m = re.fullmatch(r"\s*(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*", stmt, re.S)
        if not m or m.group(1) in ("input", "output", "inout", "wire", "assign"):
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+|[^()\s]+)\s*\)", m.group(3)):
            out.append((m.group(1), m.group(2), pin, net))
    return out


def netlist_hv_misses(netlist_text: str, verilog: Path = BLOCK_V) -> list:
    """Each 3.3 V net of the block whose routed net (the net on its slice pins in the
    netlist) is split or carries any other cell pin: a 1.2 V buffer on a 3.3 V net, a clock
    buffer on the latches' clock."""
    conns = netlist_connections(netlist_text)
    if not conns:
        return ["netlist: no cell connections read"]
    at, on = {}, {}
    for master, inst, pin, net in conns:
        at[f"{inst}/{pin}"] = net
        on.setdefault(net, set()).add(f"{inst}/{pin}")
    misses = []
    for net, pins in sorted(hv_nets(verilog).items()):
        routed = {at.get(p) for p in pins}
        if len(routed) != 1 or None in routed:
            misses.append(f"{net}: its slice pins {sorted(pins)} lie on {sorted(map(str, routed))}")
        elif on[routed.pop()] != pins:
            misses.append(f"{net}: {sorted(on[at[next(iter(pins))]])}, ls_block.v {sorted(pins)}")
    return misses
