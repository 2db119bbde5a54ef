import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
PORTS = ("inp", "inn", "cp", "cn", "rp", "rn", "clk", "vdd", "vss")


@dataclass(frozen=True)
class Device:
    path: str       # instance path inside the slice, e.g. xcmp.xm1 or x40
    kind: str       # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def channel(self):
        return {self.drain, self.source}

    def probe(self, instance):
        """ngspice's name of the kit's inner device, e.g. m.xarr.xs8.x40.msky130_fd_pr__nfet_01v8."""
        return f"m.{instance}.{self.path}.m{self.model}"


@dataclass(frozen=True)
class SliceDevices:
    nets: dict      # role (gp gn tail dp dn op on) to the net's name inside the slice
    groups: dict    # group name to its devices


# ---- NETLIST ---------------------------------------------------------------------------------

def read(path, depth=0):
    """A netlist's text with its .include files put in place, relative paths from the including file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as missing:
        raise MeasureError(f"netlist {path} can't be read: {missing.strerror}") from None
    out = []
    for line in lines:
        included = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.I)
        if not included:
            out.append(line)
        elif depth >= 8:
            raise MeasureError(f"{path} nests .include more than 8 deep")
        else:
            out.append(read(path.parent / included[1], depth + 1))
    return "\n".join(out) + "\n"


def statements(text):
    """The lines of a SPICE netlist in lower case, with comments dropped and continuations joined."""
    out = []
    for raw in text.lower().splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError("the netlist begins with a continuation line")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return [" ".join(re.sub(r"\s*=\s*", "=", line).split()) for line in out]


def subcircuits(text):
    """Every subcircuit of a netlist by name: its ports and its element lines."""
    cells, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("the netlist has an .ends without a .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return cells


def flatten(cells, name, nets=None, prefix=""):
    """The kit MOS devices of a subcircuit, its own subcircuits opened, with nets named as ngspice
    names them inside an instance of it (xcmp.tail)."""
    ports, lines = cells[name]
    nets = nets or {p: p for p in ports}
    devices = []
    for words in lines:
        element = words[0]
        if element[0] == "m":
            raise MeasureError(f"{prefix}{element} is a bare M element: the kit's MOS are subcircuits")
        if element[0] != "x":
            continue
        nodes = [w for w in words[1:] if "=" not in w and w != "params:"]
        if len(nodes) < 2:
            raise MeasureError(f"instance {prefix}{element} names no nodes and subcircuit")
        model, nodes = nodes[-1], [nets.get(n, n if n == "0" else f"{prefix}{n}") for n in nodes[:-1]]
        path = prefix + element
        if model in cells:
            inner = cells[model][0]
            if len(inner) != len(nodes):
                raise MeasureError(f"instance {path} gives {len(nodes)} nodes to {model} of {len(inner)} ports")
            devices += flatten(cells, model, dict(zip(inner, nodes)), path + ".")
        elif MOS.fullmatch(model):
            if len(nodes) != 4:
                raise MeasureError(f"MOS {path} has {len(nodes)} nodes, not drain, gate, source and body")
            devices.append(Device(path, MOS.fullmatch(model)[1], model, *nodes))
    return devices


# ---- CLASSIFICATION ----------------------------------------------------------------------------

def one(nets, what):
    if len(nets) != 1:
        raise MeasureError(f"{what}: found {', '.join(sorted(nets)) or 'no net'}")
    return next(iter(nets))


def beyond(devices, net):
    """The nets on the far side of the channels that touch a net."""
    return {n for d in devices if net in d.channel() for n in d.channel() - {net}}


def needed(group, devices):
    if not devices:
        raise MeasureError(f"the slice has no {group}")
    return sorted(devices, key=lambda d: d.path)


def find(text, cell="slice"):
    """The slice's inner nets and device groups, found by their connections alone."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    missing = [p for p in PORTS if p not in cells[cell][0]]
    if missing:
        raise MeasureError(f"subcircuit {cell} has no port {', '.join(missing)}")
    devices = flatten(cells, cell)
    nmos = [d for d in devices if d.kind == "n"]
    pmos = [d for d in devices if d.kind == "p"]

    # Comparator gates, through insel
    gp = one(beyond(devices, "inp"), "gp, the net that inp is switched to")
    gn = one(beyond(devices, "inn"), "gn, the net that inn is switched to")
    if beyond(devices, "cp") != {gp} or beyond(devices, "cn") != {gn}:
        raise MeasureError(f"cp and cn are not switched to the nets of inp and inn ({gp}, {gn})")

    # Input pairs and their common source
    pairs = {}
    for group, gate in (("signal pair on gp", gp), ("signal pair on gn", gn),
                        ("reference pair on rp", "rp"), ("reference pair on rn", "rn")):
        pairs[gate] = needed(group, [d for d in nmos if d.gate == gate and d.drain != d.source])
    tail = one(set.intersection(*(d.channel() for ds in pairs.values() for d in ds)),
               "tail, the common source of the input pairs")
    dp = one(beyond(pairs[gp], tail), "dp, the drain of the signal pair on gp")
    dn = one(beyond(pairs[gn], tail), "dn, the drain of the signal pair on gn")
    if beyond(pairs["rn"], tail) != {dp} or beyond(pairs["rp"], tail) != {dn}:
        raise MeasureError("the reference pair does not drain to dp (gate rn) and dn (gate rp)")
    pair = [d for ds in pairs.values() for d in ds]

    # Cross-coupled latch
    latch_p_side = needed("latch NMOS on dp", [d for d in nmos if dp in d.channel() and d not in pair])
    latch_n_side = needed("latch NMOS on dn", [d for d in nmos if dn in d.channel() and d not in pair])
    op = one({d.gate for d in latch_p_side}, "op, the gate of the latch NMOS on dp")
    on = one({d.gate for d in latch_n_side}, "on, the gate of the latch NMOS on dn")
    if beyond(latch_p_side, dp) != {on} or beyond(latch_n_side, dn) != {op}:
        raise MeasureError(f"the latch NMOS on dp and dn are not cross-coupled between {op} and {on}")
    latch_p = [d for d in pmos if (d.gate == op and on in d.channel()) or (d.gate == on and op in d.channel())]

    # Tail switch and reset
    tail_devices = [d for d in devices if tail in d.channel() and d not in pair]
    if not any(d.kind == "n" and d.gate == "clk" for d in tail_devices):
        raise MeasureError(f"the slice has no tail switch: no nfet with its gate on clk and its channel on {tail}")

    # Input selection: the switches on the comparator's gates and whatever drives their inner gates
    ports = set(cells[cell][0])
    insel = [d for d in devices if d.channel() & {"inp", "inn", "cp", "cn", gp, gn}]
    while True:
        drives = {d.gate for d in insel} - ports
        more = [d for d in devices if d.channel() & drives and d not in insel]
        if not more:
            break
        insel += more

    # Switch gates: the PMOS from inp conducts at cal = 0, so its gate is cali and the NMOS's is calb
    cali = one({d.gate for d in pmos if "inp" in d.channel()}, "cali, the gate of the PMOS switch on inp")
    calb = one({d.gate for d in nmos if "inp" in d.channel()}, "calb, the gate of the NMOS switch on inp")
    if {d.gate for d in pmos if "cp" in d.channel()} != {calb} or {d.gate for d in nmos if "cp" in d.channel()} != {cali}:
        raise MeasureError(f"the switches on cp are not gated by calb (PMOS) and cali (NMOS), {calb} and {cali}")

    groups = {"signal_pair": needed("signal pair", pairs[gp] + pairs[gn]),
              "reference_pair": needed("reference pair", pairs["rp"] + pairs["rn"]),
              "tail": needed("tail devices", tail_devices),
              "insel": needed("insel", insel),
              "latch_nmos": needed("latch NMOS", latch_p_side + latch_n_side),
              "latch_pmos": needed("latch PMOS: pfets with their gate on op or on and their channel on the other", latch_p)}
    seen = {}
    for group, members in groups.items():
        for d in members:
            if d.path in seen:
                raise MeasureError(f"device {d.path} falls in groups {seen[d.path]} and {group}")
            seen[d.path] = group
    nets = {"gp": gp, "gn": gn, "tail": tail, "dp": dp, "dn": dn, "op": op, "on": on, "cali": cali, "calb": calb}
    return SliceDevices(nets, groups)
