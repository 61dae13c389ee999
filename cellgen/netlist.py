# ----------------------------------------------------------------------------
# netlist.py  reader for a cell's SPICE schematic
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace
from pathlib import Path

MODELS   = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SCALE    = {"": 1e9, "u": 1e3, "n": 1.0, "p": 1e-3, "m": 1e6}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    w:      int
    l:      int
    ng:     int


@dataclass(frozen=True)
class Netlist:
    name:    str
    ports:   tuple
    devices: tuple

    @property
    def signals(self):
        return tuple(p for p in self.ports if p not in SUPPLIES)


def length_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    return int(round(float(match.group(1)) * SCALE[match.group(2)]))


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_device(number, fields, where):
    if len(fields) < 6:
        raise NetlistError(f"{where} line {number}: a transistor needs four nodes and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    if model not in MODELS:
        raise NetlistError(f"{where} line {number}: unknown device model {model}")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"{where} line {number}: cannot read {item!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where} line {number}: {name} has no {key}")
    ng = params.get("ng", "1")
    if not ng.isdigit() or int(ng) < 1:
        raise NetlistError(f"{where} line {number}: bad ng {ng!r}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"{where} line {number}: m other than 1 is not drawn; use ng")
    return Device(name=name, kind=MODELS[model], drain=drain, gate=gate,
                  source=source, bulk=bulk, w=length_nm(params["w"], where),
                  l=length_nm(params["l"], where), ng=int(ng))


def parse_netlist(text, where="netlist"):
    name, ports, devices, ended, lines = None, None, [], False, {}
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{where} line {number}: one subcircuit per file")
            if len(fields) < 2:
                raise NetlistError(f"{where} line {number}: .subckt has no name")
            name, ports = fields[1], tuple(fields[2:])
        elif head == ".ends":
            ended = True
        elif head in (".end",):
            continue
        elif head[0] in "xm" and name is not None and not ended:
            device = parse_device(number, fields, where)
            first = lines.setdefault(device.name.lower(), number)
            if first != number:
                raise NetlistError(f"{where} line {number}: device {device.name} is named "
                                   f"twice, first at line {first}")
            devices.append(device)
        else:
            raise NetlistError(f"{where} line {number}: cannot read {line.strip()!r}")
    if name is None or not ended:
        raise NetlistError(f"{where}: no complete .subckt")
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{where}: port {supply} is missing from {name}")
    if len({port.lower() for port in ports}) != len(ports):
        raise NetlistError(f"{where}: a port of {name} is listed twice")
    devices = spelled(devices, ports)
    nets = {n for d in devices for n in (d.drain, d.gate, d.source, d.bulk)}
    for port in ports:
        if port not in SUPPLIES and port not in nets:
            raise NetlistError(f"{where}: port {port} of {name} connects to no device")
    for device in devices:
        expected = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != expected:
            raise NetlistError(f"{where}: bulk of {device.name} must be {expected}")
    undriven(devices, ports, where)
    return Netlist(name=name, ports=ports, devices=tuple(devices))


def spelled(devices, ports):
    """The devices with every net spelt as its port, or else as its first
    use, since SPICE reads names without case."""
    names = {port.lower(): port for port in ports}
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            names.setdefault(net.lower(), net)
    return [replace(device, **{role: names[getattr(device, role).lower()]
                               for role in ("drain", "gate", "source", "bulk")})
            for device in devices]


def undriven(devices, ports, where):
    """An internal net must join two terminals or more, and a net on a gate
    must reach a port or a supply through the channels of the devices, or
    nothing drives that gate."""
    terminals = {}
    for device in devices:
        for role in ("drain", "gate", "source"):
            terminals.setdefault(getattr(device, role), []).append((role, device.name))
    for net, seen in terminals.items():
        if net not in ports and len(seen) == 1:
            role, device = seen[0]
            raise NetlistError(f"{where}: net {net} reaches only the {role} of {device}")

    # nets joined through a channel, each group under its first net
    owner = {net: net for net in terminals}
    first = {net: index for index, net in enumerate(terminals)}

    def root(net):
        while owner[net] != net:
            owner[net] = owner[owner[net]]
            net = owner[net]
        return net

    for device in devices:
        a, b = sorted((root(device.drain), root(device.source)), key=first.get)
        owner[b] = a
    groups = {}
    for net in terminals:
        groups.setdefault(root(net), []).append(net)
    for group in groups.values():
        gates = [d.name for d in devices if d.gate in group]
        if not gates or any(net in ports for net in group):
            continue
        nets = ", ".join(group)
        raise NetlistError(f"{where}: net{'s' if len(group) > 1 else ''} {nets} reach"
                           f"{'' if len(group) > 1 else 'es'} no port or supply through a "
                           f"channel, so nothing drives the gates of {', '.join(gates)}")


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    netlist = parse_netlist(text, where=str(path))
    if netlist.name != path.stem:
        raise NetlistError(f"{path}: the subcircuit {netlist.name} is not named as its file, "
                           f"so its views and its outcome file would not match")
    return netlist
