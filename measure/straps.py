import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.waves import MeasureError, command

FREQUENCY = 38.5e9
MU0 = 4e-7 * math.pi

# SHEET RESISTANCE
# Ohm per square and thickness in um, typical, from the kit's parasitic stack
# (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ and THICKNESS of each CONDUCTOR).
METALS = {
    "m1": (0.110, 0.42), "m2": (0.088, 0.49), "m3": (0.088, 0.49), "m4": (0.088, 0.49),
    "m5": (0.088, 0.49), "tm1": (0.018, 2.0), "tm2": (0.011, 3.0),
}


@dataclass(frozen=True)
class Strap:
    name: str
    net: str
    terminals: tuple
    inductance: float
    resistance: float


@dataclass(frozen=True)
class Piece:
    layer: str
    length: float  # um
    width: float  # um
    self_inductance: float  # H
    mutual: float  # H, signed: positive where the mirror's current opposes
    resistance: float  # ohm at FREQUENCY


@dataclass(frozen=True)
class Drop:
    name: str
    tail: str
    current: float  # A along the bar
    resistance: float  # ohm, layers in parallel
    layers: tuple

    @property
    def volts(self):
        return self.current * self.resistance


# BARS
def self_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight bar, sizes in um (Grover)."""
    if min(length, width, thickness) <= 0:
        raise MeasureError(f"bar {length} x {width} x {thickness} um is not a bar")
    l = length * 1e-3
    wt = (width + thickness) * 1e-3
    return 0.2 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l)) * 1e-9


def mutual_inductance(length, distance):
    """Mutual inductance in H of two parallel bars of equal length, centres distance apart, in um."""
    if length <= 0 or distance <= 0:
        raise MeasureError(f"bars {length} um long at {distance} um are not a pair")
    ratio = length / distance
    return 0.2 * length * 1e-3 * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                  - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio) * 1e-9


def skin_depth(layer, frequency=FREQUENCY):
    sheet, thickness = METALS[layer]
    resistivity = sheet * thickness * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6


def resistance(layer, length, width, frequency=FREQUENCY):
    """Ohm of a bar, carrying current only within one skin depth of its surface."""
    if layer not in METALS:
        raise MeasureError(f"unknown layer {layer!r}")
    if length <= 0 or width <= 0:
        raise MeasureError(f"bar {length} x {width} um is not a bar")
    sheet, thickness = METALS[layer]
    depth = skin_depth(layer, frequency) if frequency > 0 else math.inf
    area = width * thickness - max(0.0, width - 2 * depth) * max(0.0, thickness - 2 * depth)
    return sheet * length * thickness / area


def piece(segment):
    try:
        layer = segment["layer"]
        length = float(segment["length_um"])
        width = float(segment["width_um"])
        thickness = float(segment["thickness_um"])
        mirror = segment["mirror_um"]
        sense = segment["mirror_sense"]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"segment {segment!r}: {error}") from None
    if layer not in METALS:
        raise MeasureError(f"segment on unknown layer {layer!r}")
    if sense not in ("opposed", "aiding"):
        raise MeasureError(f"segment sense {sense!r}")
    mutual = 0.0
    if mirror is not None:
        mutual = mutual_inductance(length, float(mirror)) * (1 if sense == "opposed" else -1)
    return Piece(layer, length, width, self_inductance(length, width, thickness), mutual,
                 resistance(layer, length, width))


# REPORT
def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no strap report")
    try:
        report = json.loads(path.read_text())
        straps = report["straps"]
        ground = report["ground"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable strap report ({error})") from None
    if not straps or not ground:
        raise MeasureError(f"{path}: no straps or no ground paths")
    return report


def pieces(entry):
    try:
        segments = entry["segments"]
    except (KeyError, TypeError):
        raise MeasureError(f"strap {entry!r} has no segments") from None
    if not segments:
        raise MeasureError(f"strap {entry.get('name')} has no segments")
    return [piece(segment) for segment in segments]


def strap(entry):
    parts = pieces(entry)
    try:
        terminals = tuple((str(name), int(index)) for name, index in entry["terminals"])
        name, net = str(entry["name"]), str(entry["net"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"strap {entry!r}: {error}") from None
    if not terminals:
        raise MeasureError(f"strap {name} feeds no terminal")
    inductance = sum(part.self_inductance - part.mutual for part in parts)
    return Strap(name, net, terminals, inductance, sum(part.resistance for part in parts))


def drop(entry):
    try:
        name, tail, current = str(entry["name"]), str(entry["tail"]), float(entry["current_a"])
        segments = entry["segments"]
        bars = [(segment["layer"], float(segment["length_um"]), float(segment["width_um"])) for segment in segments]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"ground path {entry!r}: {error}") from None
    if not bars or current <= 0:
        raise MeasureError(f"ground path {name} has no bar or no current")
    conductance = sum(1 / resistance(layer, length, width, 0.0) for layer, length, width in bars)
    return Drop(name, tail, current, 1 / conductance, tuple(layer for layer, _, _ in bars))


def read(path):
    """Every strap of a strap report, with its inductance (L - M a side) and resistance."""
    return [strap(entry) for entry in load(path)["straps"]]


def drops(path):
    return [drop(entry) for entry in load(path)["ground"]]


def default_path():
    return Path(__file__).resolve().parent.parent / "build" / "gds" / "core_straps.json"


# TABLE
def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def document(path):
    report = load(path)
    width, height = report["core_um"]
    rows = [["strap", "net", "layer", "length (um)", "width (um)", "L (pH)", "M (pH)", "L - M (pH)", "R (mohm)"]]
    for entry in report["straps"]:
        result = strap(entry)
        for k, part in enumerate(pieces(entry)):
            first = k == 0
            rows.append([result.name if first else "", result.net if first else "", part.layer,
                         f"{part.length:.1f}", f"{part.width:.1f}", f"{part.self_inductance * 1e12:.2f}",
                         f"{part.mutual * 1e12:.2f}", f"{(part.self_inductance - part.mutual) * 1e12:.2f}",
                         f"{part.resistance * 1e3:.1f}"])
        if len(entry["segments"]) > 1:
            rows.append(["", "", "total", "", "", "", "", f"{result.inductance * 1e12:.2f}",
                         f"{result.resistance * 1e3:.1f}"])
    ground = [["path", "tail", "layers", "current (mA)", "R (mohm)", "drop (mV)"]]
    for path_drop in drops(path):
        ground.append([path_drop.name, path_drop.tail, " ".join(path_drop.layers), f"{path_drop.current * 1e3:.2f}",
                       f"{path_drop.resistance * 1e3:.1f}", f"{path_drop.volts * 1e3:.3f}"])
    lines = [
        "Core straps",
        "===========",
        "",
        ".. This file is generated by `make straps` (python3 -m measure.straps build/gds/core_straps.json)",
        "   from the geometry that layout/core.py writes beside the GDS. Do not edit it by hand.",
        "",
        f"The drawn core is {width:.1f} um wide and {height:.1f} um tall. Magic extracts neither inductance nor wire",
        "resistance, so every RF strap is estimated here from its drawn bars at 38.5 GHz. Each bar's partial",
        "self-inductance L follows Grover, and M is the mutual inductance of the other side's mirror image.",
        "Where the mirror carries the opposite current, the per-side inductance is L - M (loop 2 (L - M)).",
        "Where the two sides' bars cross over the axis and carry the same current, M is entered negative, so",
        "that L - M adds it. A bar whose mirror is in line with it gets no M.",
        "",
        "Each strap is inserted in the extracted core between its net and the npn terminals that it feeds.",
        "The extraction renames the caps and keeps the npn names, so a strap in series with a coupling cap",
        "(the VCO and cross-pair couplings, and the buffer's input feed with its base riser) is entered at",
        "the base, on the far side of the cap, where the series branch is the same.",
        "",
        "The VCO collector strap runs on the tank plate from the collector strip, along and then across, by",
        "the area-weighted mean distance of the trim, band and varactor caps' centres. The trim cap sits below",
        "the strip and the others above it, so this is longer than the path to their area-weighted centre,",
        "and it overstates the path to the nearer caps. The buffer's input feed lands on the same plate below",
        "the strip, so its estimate starts with the plate from the strip to that landing.",
        "Resistance takes the kit's typical sheet resistance and only the metal within one skin depth of the",
        "surface (about 0.47 um in TopMetal2 at 38.5 GHz). We aim for at most 3.5 pH a side on the VCO",
        "collector strap and 4 pH on any buffer path.",
        "",
        "Straps",
        "------",
        "",
        *table(rows),
        "",
        "Ground drop",
        "-----------",
        "",
        "Each tail's labelled VSS tap sits on its source bar at the axis, where the bias leg returns. The",
        "drop is the current that the bar carries times the DC resistance of its stacked layers from the tap",
        "to the farthest source finger, with the tail currents budgeted at tt (VCO 4.71 mA, buffer 11.23 mA,",
        "cross pair 4.5 mA) split evenly between the two sides of the axis. The limit is 2 mV.",
        "",
        *table(ground),
        "",
    ]
    return "\n".join(lines)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else default_path()
    print(document(path), end="")


if __name__ == "__main__":
    command("straps", main)
