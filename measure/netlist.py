import re
from pathlib import Path

from .waves import MeasureError


class NetlistError(MeasureError):
    pass


# READING

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, subcircuit) of an x line; parameters are dropped."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if words and words[-1].lower() == "params:":
        words.pop()
    if len(words) < 3:
        raise NetlistError(f"instance without nodes: {line}")
    return words[0], words[1:-1], words[-1]


def subcircuits(text):
    """{name: (ports, [instance lines])} for every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            words = [part for part in line.split()[1:] if "=" not in part and part.lower() != "params:"]
            current = words[0].lower()
            found[current] = (words[1:], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and word.startswith("x"):
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


# DEVICES

def devices(text, top, model="npn13g2"):
    """Each instance of model below the top instance lines, as (path, {port: vector}).

    Vectors are ngspice node names: a net inside instance xa of xtop is xtop.xa.net.
    """
    library, model = subcircuits(text), model.lower()
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, cell = instance(line)
            path = f"{prefix}{name}".lower()
            nets = [node if node == "0" else mapping.get(node.lower(), f"{prefix}{node}".lower()) for node in nodes]
            if cell.lower() == model:
                found.append((path, dict(zip(("c", "b", "e", "bn"), nets))))
                continue
            if cell.lower() not in library:
                continue
            ports, body = library[cell.lower()]
            if len(ports) != len(nets):
                raise NetlistError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {cell}")
            walk(body, path + ".", {port.lower(): net for port, net in zip(ports, nets)})

    walk(top, "", {})
    return found


def vce_expressions(text, top):
    """ngspice expressions of every HBT's collector-emitter voltage, by instance path."""
    found = devices(text, top)
    if not found:
        raise NetlistError("no npn13G2 in the circuit")
    return {path: f"v({ports['c']})-v({ports['e']})" for path, ports in found}


def top_instances(text):
    """The x lines of a deck outside any subcircuit."""
    inside, found = 0, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        inside += word == ".subckt"
        inside -= word == ".ends"
        if not inside and word.startswith("x"):
            found.append(line)
    return found


def included(deck):
    """The files that a deck includes by relative path, resolved from its folder."""
    deck = Path(deck)
    names = re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", deck.read_text())
    return [(deck.parent / name).resolve() for name in names if not Path(name).is_absolute()]


def read(*paths):
    return "\n".join(Path(path).read_text() for path in paths)


# WIRE LOADS

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")

# The core's TP and TN are the VCO's tank wiring. A buffer bench stands in for the tank with its
# 100 ohm source, so these nets are never mapped, and a capacitor from one of them to a buffer net
# goes to ground on the buffer side.
TANK = {"tp", "tn"}


def number(word):
    """Value of a SPICE number such as 1.99453e-15 or 2.5f."""
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise NetlistError(f"unreadable number {word}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def elements(text, name):
    """Every element line inside subcircuit name."""
    inside, found = False, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, found = True, []
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append(line)
    if found is None:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return found


def inner_nets(text, cell):
    """Nets of a schematic subcircuit that are not its ports, lower case."""
    library = subcircuits(text)
    if cell.lower() not in library:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, body = library[cell.lower()]
    nets = {node.lower() for line in body for node in instance(line)[1]}
    return nets - {port.lower() for port in ports}


def wire_loads(text, name, ports, block="xbuffer", top="core", schematic="buffer"):
    """Wire capacitors of the extracted top cell that touch block, as (element, node, node, farads) on
    the nodes of a bench that holds the schematic as instance name.

    Ports maps ports of the top cell to bench nodes, and a flat net block_NET becomes name.net. A
    capacitor between two mapped nets stays between them, and one from a mapped net to any other net
    goes to ground. One whose two ends land on the same node holds no charge and is left out.
    """
    library = subcircuits(text)
    if top.lower() not in library:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    known = {port.lower() for port in library[top.lower()][0]}
    mapping = {port.lower(): node.lower() for port, node in ports.items()}
    if tank := sorted(mapping.keys() & TANK):
        raise NetlistError(f"{', '.join(tank)}: the VCO tank's nets are not mapped")
    if unknown := sorted(mapping.keys() - known):
        raise NetlistError(f"{top} has no port {', '.join(unknown)}")
    nets, prefix = inner_nets(text, schematic), f"{block.lower()}_"

    def node(net):
        net = net.lower()
        if net in mapping:
            return mapping[net]
        if net.startswith(prefix):
            if net[len(prefix):] not in nets:
                raise NetlistError(f"{net} of {top} is no net of the {schematic} schematic")
            return f"{name.lower()}.{net[len(prefix):]}"
        return None

    loads = []
    for line in elements(text, top):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"unreadable capacitor line: {line}")
        farads = number(words[3])
        if not farads > 0:
            raise NetlistError(f"capacitor of {farads:g} F: {line}")
        ends = [node(net) for net in words[1:3]]
        if ends == [None, None]:
            continue
        first, second = sorted((end or "0" for end in ends), key=lambda end: end == "0")
        if first != second:
            loads.append((f"{words[0]}_{name}".lower(), first, second, farads))
    if not loads:
        raise NetlistError(f"no capacitor of {top} touches the nets of {block}")
    return loads


def node_totals(loads):
    """Capacitance on each node other than ground, in farads."""
    totals = {}
    for _, first, second, farads in loads:
        for node in (first, second):
            if node != "0":
                totals[node] = totals.get(node, 0.0) + farads
    return totals


def write_loads(path, loads):
    """An include file of capacitor lines for ngspice."""
    lines = ["* wire loads from the extracted core", *(f"{element} {first} {second} {farads:.6g}" for element, first, second, farads in loads)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
