import math
import re
from pathlib import Path

from . import netlist
from . import straps as estimate
from .waves import MeasureError

CORNER_CAPS = "cornercap.lib"
WIRE = re.compile(r"(?i)cw\w*")
NAME = re.compile(r"\w+")
AREAS = ("as", "ad", "ps", "pd")


# CORNER FACTOR

def cap_factor(header):
    """(cap_cpara, section) of the cornerCAP.lib section that a corner header selects."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header}: no such header")
    found = [(match[1], match[2]) for match in re.finditer(r"(?im)^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+(\w+)\s*$", header.read_text())
             if Path(match[1]).name.lower() == CORNER_CAPS]
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} sections of cornerCAP.lib, expected one")
    library, section = header.parent / found[0][0], found[0][1]
    if not library.is_file():
        raise MeasureError(f"{library}: no such model library")
    body = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", library.read_text())
    if not body:
        raise MeasureError(f"{library} has no section {section}")
    values = re.findall(r"(?im)^\s*\.param\s+cap_cpara\s*=\s*(\S+)\s*$", body[1])
    if len(values) != 1:
        raise MeasureError(f"section {section} of {library} sets cap_cpara {len(values)} times, expected once")
    factor = netlist.number(values[0])
    if not 0.5 < factor < 2:
        raise MeasureError(f"cap_cpara of {factor:g} in section {section} of {library}")
    return factor, section


# NETLIST

def statements(lines):
    """Physical lines grouped as statements, each with the continuation lines that follow it."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def joined(statement):
    """The statement as one logical line, or None for a comment or a blank line."""
    found = netlist.logical_lines("\n".join(statement))
    return found[0] if found else None


def span(grouped, cell):
    """Indices of the .subckt statement of cell and of its .ends."""
    start = None
    for index, statement in enumerate(grouped):
        words = (joined(statement) or "").lower().split()
        if start is None and words[:2] == [".subckt", cell.lower()]:
            start = index
        elif start is not None and words[:1] == [".ends"]:
            return start, index
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    raise MeasureError(f"subcircuit {cell} has no .ends")


def scaled(line, factor):
    words = line.split()
    try:
        if len(words) != 4:
            raise ValueError
        farads = netlist.number(words[3])
    except (ValueError, MeasureError):
        raise MeasureError(f"unreadable wire capacitor: {line}") from None
    if not 0 < farads < 1e-9:
        raise MeasureError(f"wire capacitor of {farads:g} F: {line}")
    return f"{words[0]} {words[1]} {words[2]} {farads * factor:.6g}"


# PARALLEL FINGERS

def parameters(line):
    """{name: value} of the key=value words of an instance line, names in lower case."""
    found = {}
    for word in re.sub(r"\s*=\s*", "=", line).split()[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise MeasureError(f"unreadable parameter {word!r}: {line}")
            found[name.lower()] = value
    return found


def merged(body):
    """body with each set of MOS fingers that share all four nets, the model and every parameter
    but the junction areas written as one instance with m, in place of the first of them.

    The extraction writes every finger as a device of its own, and the kit's model is
    evaluated once an instance, so the varactor's 88 fingers cost 88 evaluations. Parallel
    fingers on the same nets are one device: PSP multiplies its currents, charges and
    junctions by m, and its junctions are linear in their areas and perimeters, so m fingers
    with the mean of their areas are exact. The kit computes the areas itself where as is 0,
    from w and ng alone, so such fingers are merged only with each other and keep as=0.
    Under the kit's mismatch models a merged device draws one sample, with the kit's sigma
    for m fingers.
    """
    groups, order = {}, []
    for position, statement in enumerate(body):
        line = joined(statement)
        if line is None or not line.lower().startswith("x"):
            continue
        name, nodes, model = netlist.instance(line)
        if model.lower() not in netlist.KIT_MOS:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"MOS instance without four nets: {line}")
        values = parameters(line)
        try:
            count = netlist.number(values.pop("m", "1"))
            areas = {key: netlist.number(values.pop(key, "0")) for key in AREAS}
        except netlist.NetlistError as error:
            raise MeasureError(f"{error}: {line}") from None
        if count <= 0 or count != round(count):
            raise MeasureError(f"m of {count:g}: {line}")
        explicit = areas["as"] > 1e-50
        key = (tuple(node.lower() for node in nodes), model.lower(), tuple(sorted(values.items())), explicit)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((position, name, nodes, model, values, int(count), areas))
    fingers = 0
    for key in order:
        members = groups[key]
        if len(members) == 1:
            continue
        position, name, nodes, model, values, _, _ = members[0]
        count = sum(member[5] for member in members)
        words = [name, *nodes, model, *(f"{item}={value}" for item, value in values.items()), f"m={count}"]
        if key[3]:
            words += [f"{item}={sum(member[5] * member[6][item] for member in members) / count:.6g}" for item in AREAS]
        else:
            words.append("as=0")
        body[position] = [" ".join(words)]
        for member in members[1:]:
            body[member[0]] = []
        fingers += len(members)
    return [statement for statement in body if statement], fingers, sum(len(members) > 1 for members in groups.values())


def check(strap):
    if not NAME.fullmatch(strap.name):
        raise MeasureError(f"strap name {strap.name!r} is not one word")
    for quantity, value in (("inductance", strap.inductance), ("resistance", strap.resistance)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"strap {strap.name}: {quantity} of {value!r}")
    if not strap.terminals:
        raise MeasureError(f"strap {strap.name} moves no terminal")


def prepare(netlist_path, header, folder, straps, cell="core"):
    """Write the netlist with each strap inserted in cell, cell's wire capacitors at the corner's
    cap_cpara and its parallel MOS fingers merged, and return the path of the new file.

    A strap moves its terminals off strap.net onto a node of its own, joined back to the net
    through the strap's resistance and then its inductance. Nothing outside cell changes.
    """
    factor, section = cap_factor(header)
    path = Path(netlist_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    grouped = statements(path.read_text().splitlines())
    start, stop = span(grouped, cell)
    body = grouped[start + 1:stop]

    # NAMES IN USE
    taken = {word.lower() for statement in grouped[start:stop] for word in (joined(statement) or "").split()}
    moves, added = {}, []
    for strap in straps:
        check(strap)
        node, middle = f"strap_{strap.name}", f"strap_{strap.name}_rl"
        resistor, inductor = f"rstrap_{strap.name}", f"lstrap_{strap.name}"
        if clash := sorted({node, middle, resistor, inductor} & taken):
            raise MeasureError(f"strap {strap.name}: {clash[0]} is already a name in {cell}")
        taken |= {node, middle, resistor, inductor}
        for instance, index in strap.terminals:
            moves.setdefault(instance.lower(), []).append((index, strap, node))
        added += [f"{resistor} {node} {middle} {strap.resistance:.6g}", f"{inductor} {middle} {strap.net} {strap.inductance:.6g}"]

    # REWRITE
    wires = 0
    for position, statement in enumerate(body):
        line = joined(statement)
        if line is None:
            continue
        name = line.split()[0]
        if WIRE.fullmatch(name):
            body[position], wires = [scaled(line, factor)], wires + 1
        elif name.lower() in moves:
            words = line.split()
            nodes = netlist.instance(line)[1]
            for index, strap, node in moves.pop(name.lower()):
                if not (isinstance(index, int) and 0 <= index < len(nodes)):
                    raise MeasureError(f"strap {strap.name}: {name} has no terminal {index}")
                if words[1 + index].lower() != strap.net.lower():
                    raise MeasureError(f"strap {strap.name}: terminal {index} of {name} is on {words[1 + index]}, not {strap.net}")
                words[1 + index] = node
            body[position] = [" ".join(words)]
    if moves:
        raise MeasureError(f"{cell} has no instance {sorted(moves)[0]}")
    if not wires:
        raise MeasureError(f"{cell} has no wire capacitor")
    body, fingers, devices = merged(body)

    print(f"cap_cpara = {factor:g}")
    print(f"* {wires} wire capacitors of {cell} scaled by cap_cpara of {section}")
    for strap in straps:
        print(f"* strap {strap.name}: {strap.inductance * 1e12:.3f} pH, {strap.resistance * 1e3:.2f} mohm to {strap.net}")
    print(f"* {fingers} parallel MOS instances of {cell} written as {devices} devices with m")

    lines = [f"* {path.name} with the straps, cap_cpara {factor:g} and merged fingers in {cell}, written by measure.extracted"]
    for statement in [*grouped[:start + 1], *body]:
        lines += statement
    lines += added
    for statement in grouped[stop:]:
        lines += statement
    written = Path(folder) / f"{path.stem}_straps.spice"
    written.write_text("\n".join(lines) + "\n")
    return written


def for_bench(header, netlist_path, folder, cell="core"):
    """prepare() with the straps that `make gds` estimated from the current layout."""
    return prepare(netlist_path, header, folder, estimate.read(estimate.default_path()), cell)
