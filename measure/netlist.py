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
