import argparse
import csv
import io
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
MARKERS = {0: "o", 1: "s", 2: "^", 3: "D"}
CONFIG = ROOT / "signoff" / "erdilb.toml"
SIZE, DPI = (8.0, 5.0), 100

# netlist behind each bench's figures
SOURCES = {
    "sweep": "extracted", "lock": "schematic", "startup": "extracted", "chain": "extracted",
    "ringdown": "extracted", "phase_noise": "extracted",
    "detector": "schematic", "divider": "schematic", "pushing": "schematic", "converter_supply": "schematic",
    "logic_model": "model", "logic": "RTL", "flow": "routed layout",
}
# figures that another netlist makes within their bench
FIGURES = {"sweep.model_error_pct": "model against extracted"}
SWEEP_COLUMNS = ("band", "test", "vtune", "f_ghz", "pout_dbm")
DETECTOR_HEADER = ("power_dbm", "det_minus_detref_v")
TANKS = (("v(tank_p)", "v(tank_n)"), ("v(xdut.tank_p)", "v(xdut.tank_n)"))


# SPECIFICATION

def spec_rows(config=CONFIG):
    """{row: its [[spec]] entry} from the configuration and every file it includes."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"{config}: no such configuration")
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    included = data.get("include", [])
    rows = {}
    for path in [included] if isinstance(included, str) else included:
        rows |= spec_rows(ROOT / path if not Path(path).is_absolute() else path)
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise MeasureError(f"{config}: a [[spec]] entry has no name or figure")
        if entry["name"] in rows:
            raise MeasureError(f"{config}: row {entry['name']} is defined twice")
        rows[entry["name"]] = entry
    return rows


def source(figure):
    """Which netlist made a figure such as 'sweep.pout_min_dbm'."""
    if figure in FIGURES:
        return FIGURES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise MeasureError(f"figure {figure}: no netlist is known for bench {bench}")
    return SOURCES[bench]


def worst(values, low=None, high=None):
    """The value nearest to failing its limits, or farthest past them."""
    if not values:
        raise MeasureError("no values to judge")
    if low is None and high is None:
        raise MeasureError("a row with no limit has no worst value")
    if high is None:
        return min(values)
    if low is None:
        return max(values)
    return min(values, key=lambda value: min(value - low, high - value))


def limit_text(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise MeasureError(f"row {entry['name']} has no limit")
    return text + " (stretch)" if entry.get("stretch") else text


# RUN FOLDER

def read_values(path):
    """[(row, corner, sample or None, value, unit)] from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if missing := [name for name in ("row", "where", "value", "unit") if name not in (reader.fieldnames or [])]:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        found = []
        for number, line in enumerate(reader, start=2):
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", (line["where"] or "").strip())
            if not match or match[1] not in CORNERS:
                raise MeasureError(f"{path}:{number}: unknown place {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable value {line['value']!r}") from None
            sample = int(match[2]) if match[2] else None
            found.append((line["row"], match[1], sample, value, line["unit"] or ""))
    if not found:
        raise MeasureError(f"{path}: no rows")
    return found


def read_sweep(folder):
    """Stairs of sweep_points.csv as dicts: band and test as int, the rest as float."""
    path = Path(folder) / "sweep_points.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if missing := [name for name in SWEEP_COLUMNS if name not in (reader.fieldnames or [])]:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        points = []
        for number, line in enumerate(reader, start=2):
            try:
                point = {name: float(line[name]) for name in SWEEP_COLUMNS}
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            if not all(np.isfinite(list(point.values()))):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            point["band"], point["test"] = int(point["band"]), int(point["test"])
            points.append(point)
    if not points:
        raise MeasureError(f"{path}: no stairs")
    return points


def read_detector(folder):
    """(input power in dBm, DET - DETREF in mV) from detector_steps.txt."""
    path = Path(folder) / "detector_steps.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != ("#", *DETECTOR_HEADER):
        raise MeasureError(f"{path}: the first line is not '# {' '.join(DETECTOR_HEADER)}'")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != 2:
        raise MeasureError(f"{path}: expected at least two rows of two columns")
    return rows[:, 0], 1e3 * rows[:, 1]


def read_startup(folder):
    """The serving band code, its t90 in ns, and its VCO envelope against time after enable."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text()
    served = re.findall(r"(?m)^\* band code (\d+) serves", text)
    if not served:
        raise MeasureError(f"{log}: no serving band code is printed")
    band = int(served[-1])
    t90 = spice.printed(text, "t90_ns")
    frequency = spice.printed(text, f"f_band{band}_ghz")
    table = waves.read_table(folder / f"startup_band{band}.txt")
    for tank in TANKS:
        if all(name in table for name in tank):
            break
    else:
        raise MeasureError(f"{folder}/startup_band{band}.txt: no tank columns ({' or '.join(' and '.join(tank) for tank in TANKS)})")
    if "v(en)" not in table:
        raise MeasureError(f"{folder}/startup_band{band}.txt: no column v(en)")
    time, enable = table["time"], table["v(en)"]
    level = 0.5 * (enable.max() + enable.min())
    rising = waves.crossings(time, enable, level)
    if len(rising) != 1:
        raise MeasureError(f"{folder}/startup_band{band}.txt: {len(rising)} rising enable edges, expected one")
    falling = waves.crossings(time, enable, level, rising=False)
    stop = falling[0] if len(falling) else time[-1]
    keep = time <= stop
    block_time, height = envelope(time[keep], table[tank[0]][keep] - table[tank[1]][keep], 1.25 / (1e9 * frequency))
    return {"band": band, "t90_ns": t90, "f_ghz": frequency, "time_ns": 1e9 * (block_time - rising[0]), "amplitude_mv": 1e3 * height}


def envelope(time, signal, block):
    """(block centres, largest |signal - final mean| in each block) over blocks of this length.

    Half-cycle peaks, as the bench takes them, are missing while the tank is still, so the
    plot takes blocks of a little over one period instead.
    """
    if time[-1] - time[0] < 4 * block:
        raise MeasureError("the run is shorter than four blocks")
    deviation = np.abs(signal - signal[len(signal) * 3 // 4:].mean())
    edges = np.arange(time[0], time[-1] - block, block)
    starts = np.searchsorted(time, edges)
    return edges + 0.5 * block, np.maximum.reduceat(deviation, starts)


def read_corner(folder):
    """(VCC in V, temperature in C) from the corner's header.spice."""
    header = Path(folder) / "header.spice"
    params = spice.header_params(header)
    temperature = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", header.read_text())
    if not temperature:
        raise MeasureError(f"{header}: sets no .temp")
    return float(params["vdd"]), float(temperature[-1])


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return folder


# KVCO

def band_kvco(points):
    """{band: (Kvco lowest to highest stair, least Kvco between neighbours, low GHz, high GHz)}
    over the TEST-high stairs, by the VTUNE measured in each window."""
    bands = {}
    for point in points:
        if point["test"] == 1:
            bands.setdefault(point["band"], []).append(point)
    if not bands:
        raise MeasureError("no stair with TEST high")
    found = {}
    for band, stairs in sorted(bands.items()):
        stairs = sorted(stairs, key=lambda point: point["vtune"])
        if len(stairs) < 2:
            raise MeasureError(f"band code {band} has one stair, too few for a slope")
        tune = np.array([point["vtune"] for point in stairs])
        frequency = np.array([point["f_ghz"] for point in stairs])
        if np.any(np.diff(tune) <= 0):
            raise MeasureError(f"band code {band} has two stairs at the same VTUNE")
        slopes = np.diff(frequency) / np.diff(tune)
        whole = (frequency[-1] - frequency[0]) / (tune[-1] - tune[0])
        found[band] = (float(whole), float(slopes.min()), float(frequency.min()), float(frequency.max()))
    return found


# RESULTS TABLE

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def results_rows(values, specs):
    """Table rows: row, limit, one value per corner, worst sample with its corner, unit, netlist."""
    order, corners, samples, units = [], {}, {}, {}
    for row, corner, sample, value, unit in values:
        if row not in specs:
            raise MeasureError(f"row {row} is not in the specification")
        if row not in order:
            order.append(row)
        units.setdefault(row, set()).add(unit)
        if sample is None:
            corners.setdefault(row, {}).setdefault(corner, []).append(value)
        else:
            samples.setdefault(row, []).append((value, corner))
    table = []
    for row in order:
        entry = specs[row]
        low, high = entry.get("min"), entry.get("max")
        if len(units[row]) > 1:
            raise MeasureError(f"row {row} has values in {', '.join(sorted(units[row]))}")
        cells = [row, limit_text(entry)]
        cells += [number(worst(corners[row][corner], low, high)) if corner in corners.get(row, {}) else ""
                  for corner in CORNERS]
        if row in samples:
            value = worst([value for value, _ in samples[row]], low, high)
            places = sorted({corner for found, corner in samples[row] if found == value})
            cells.append(f"{number(value)} ({len(samples[row])} at {', '.join(places)})")
        else:
            cells.append("")
        cells += [next(iter(units[row])), source(entry["figure"])]
        table.append(cells)
    return table


def simple_table(header, rows):
    """An rst simple table; the first column must never be empty."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return [rule, line(header), rule, *(line(cells) for cells in rows), rule]


def results_text(run, values, specs, kvco):
    table = results_rows(values, specs)
    measured = {row for row, *_ in values}
    unmeasured = [row for row in specs if row not in measured]
    lines = [
        f".. Written by doc/plots.py from the signoff run folder of the {run}. Do not edit by hand.",
        f'   Regenerate with: python3 doc/plots.py RUN_FOLDER --run "{run}" --out doc',
        "   where RUN_FOLDER is that run's build/signoff/erdilb.",
        "",
        "Results by corner",
        "-----------------",
        "",
        *textwrap.wrap(f"Every row that the {run} measured, with the worst value at each corner. Where a row "
                       "runs over mismatch samples, the samples column gives the worst of them and their "
                       "corner. The last column names the netlist behind the figure.", 90),
        "",
        *simple_table(["row", "limit", *CORNERS, "samples", "unit", "from"], table),
        "",
    ]
    if unmeasured:
        lines += [f"No figure in this run: {', '.join(unmeasured)}.", ""]
    rows = [[corner, str(band), f"{low:.3f}", f"{high:.3f}", f"{high - low:.3f}", f"{whole:.3f}", f"{least:.3f}"]
            for corner in CORNERS for band, (whole, least, low, high) in kvco[corner].items()]
    lines += [
        "Kvco by band code",
        "-----------------",
        "",
        "With TEST high, from the converged frequency of each stair and the VTUNE measured over",
        "its window. The whole-band slope runs from the lowest to the highest stair, and the",
        "least slope is taken between neighbouring stairs.",
        "",
        *simple_table(["corner", "band code", "low (GHz)", "high (GHz)", "span (GHz)", "Kvco (GHz/V)", "least (GHz/V)"], rows),
    ]
    return "\n".join(lines) + "\n"


# PLOTS

def figure(run):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    fig.text(0.99, 0.01, f"from the {run}", ha="right", va="bottom", fontsize=7, color="0.4")
    axes.grid(True, color="0.9")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    # a palette of 128 colours keeps a figure of many curves well under 100 kB
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def corner_label(corner, setting):
    vdd, temperature = setting
    return f"{corner} ({vdd:g} V, {temperature:g} C)"


def plot_tuning(sweeps, settings, low, high, run, path):
    fig, axes = figure(run)
    axes.axhspan(low, high, color="0.92", zorder=0)
    for limit in (low, high):
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    for corner in CORNERS:
        for band in sorted({point["band"] for point in sweeps[corner] if point["test"] == 1}):
            stairs = sorted((point for point in sweeps[corner] if point["band"] == band and point["test"] == 1),
                            key=lambda point: point["vtune"])
            axes.plot([point["vtune"] for point in stairs], [point["f_ghz"] for point in stairs],
                      color=COLOURS[corner], marker=MARKERS.get(band, "x"), markersize=4, linewidth=1.2)
    corners = [Line2D([], [], color=COLOURS[corner], label=corner_label(corner, settings[corner])) for corner in CORNERS]
    bands = [Line2D([], [], color="0.3", marker=MARKERS[band], linestyle="", label=f"band code {band}") for band in MARKERS]
    first = axes.legend(handles=corners, loc="upper left", fontsize=8)
    axes.add_artist(first)
    axes.legend(handles=bands, loc="lower right", fontsize=8)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title(f"Tuning with TEST high, {low:.1f} to {high:.1f} GHz shaded", fontsize=10)
    save(fig, path)


def plot_output_power(sweeps, settings, low, high, floor, run, path):
    fig, axes = figure(run)
    axes.axvspan(low, high, color="0.92", zorder=0)
    axes.axhline(floor, color="k", linewidth=0.8, linestyle="--")
    for corner in CORNERS:
        for (band, test) in sorted({(point["band"], point["test"]) for point in sweeps[corner]}):
            stairs = sorted((point for point in sweeps[corner] if point["band"] == band and point["test"] == test),
                            key=lambda point: point["vtune"])
            axes.plot([point["f_ghz"] for point in stairs], [point["pout_dbm"] for point in stairs],
                      color=COLOURS[corner], linestyle="-" if test else ":", marker=".", markersize=4, linewidth=1.1)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner_label(corner, settings[corner])) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle="-", label="TEST high"),
                Line2D([], [], color="0.3", linestyle=":", label="TEST low")]
    axes.legend(handles=handles, loc="lower right", fontsize=8)
    axes.set_xlabel("VCO frequency (GHz)")
    axes.set_ylabel("Output power into 100 ohm (dBm)")
    axes.set_title(f"Output power over the sweep's stairs, at least {floor:g} dBm from {low:.1f} to {high:.1f} GHz (shaded)", fontsize=10)
    save(fig, path)


def plot_detector(detectors, settings, run, path):
    fig, axes = figure(run)
    for corner in CORNERS:
        power, reading = detectors[corner]
        axes.plot(power, reading, color=COLOURS[corner], marker=".", linewidth=1.2, label=corner_label(corner, settings[corner]))
    axes.legend(loc="upper left", fontsize=8)
    axes.set_xlabel("Drive from 100 ohm (dBm)")
    axes.set_ylabel("DET - DETREF (mV)")
    axes.set_title("Detector output at 38.5 GHz", fontsize=10)
    save(fig, path)


def plot_startup(startups, settings, limit, run, path):
    fig, axes = figure(run)
    axes.axvline(0, color="0.5", linewidth=0.8)
    axes.axvline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.text(limit, 0.96, f" {limit:g} ns limit", transform=axes.get_xaxis_transform(), fontsize=8, va="top")
    for corner in CORNERS:
        start = startups[corner]
        shown = start["time_ns"] >= -0.5
        label = f"{corner_label(corner, settings[corner])}, code {start['band']}, {start['f_ghz']:.2f} GHz, t90 {start['t90_ns']:.2f} ns"
        axes.plot(start["time_ns"][shown], start["amplitude_mv"][shown], color=COLOURS[corner], linewidth=1.0, label=label)
        axes.plot([start["t90_ns"]], [np.interp(start["t90_ns"], start["time_ns"], start["amplitude_mv"])],
                  color=COLOURS[corner], marker="o", markersize=5)
    axes.legend(loc="lower right", bbox_to_anchor=(1, 0.1), fontsize=7.5)
    axes.set_xlabel("Time after the enable edge (ns)")
    axes.set_ylabel("VCO differential amplitude (mV peak)")
    axes.set_title("Start-up in the band code nearest 38.5 GHz, dots at 90 % of the final amplitude", fontsize=10)
    save(fig, path)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from one signoff run folder")
    parser.add_argument("run_folder", type=Path, help="a signoff run folder, such as build/signoff/erdilb")
    parser.add_argument("--run", required=True, help="the run's name for captions, such as 'CI run of 558f676'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, default=CONFIG)
    options = parser.parse_args(argv)
    run = options.run_folder
    if not (run / "spec").is_dir():
        raise MeasureError(f"{run}: not a signoff run folder (no spec/)")
    specs = spec_rows(options.config)
    for name in ("tuning_low", "tuning_high", "output_power", "startup_time"):
        if name not in specs:
            raise MeasureError(f"{options.config}: no row {name}")

    # read everything before anything is written
    sweeps = {corner: read_sweep(corner_folder(run, "sweep", corner)) for corner in CORNERS}
    settings = {corner: read_corner(corner_folder(run, "sweep", corner)) for corner in CORNERS}
    detectors = {corner: read_detector(corner_folder(run, "detector", corner)) for corner in CORNERS}
    startups = {corner: read_startup(corner_folder(run, "startup", corner)) for corner in CORNERS}
    kvco = {corner: band_kvco(sweeps[corner]) for corner in CORNERS}
    text = results_text(options.run, read_values(run / "spec" / "values.csv"), specs, kvco)

    out = options.out
    out.mkdir(parents=True, exist_ok=True)
    low, high = specs["tuning_low"]["max"], specs["tuning_high"]["min"]
    plot_tuning(sweeps, settings, low, high, options.run, out / "tuning.png")
    plot_output_power(sweeps, settings, low, high, specs["output_power"]["min"], options.run, out / "output_power.png")
    plot_detector(detectors, settings, options.run, out / "detector.png")
    plot_startup(startups, settings, specs["startup_time"]["max"], options.run, out / "startup.png")
    (out / "results.rst").write_text(text)
    return 0


if __name__ == "__main__":
    waves.command("plots", main)
