import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import extracted, model, netlist, spice, tuning, waves

BENCH = Path("benches/sweep.sp")
RISE = 0.2
# The run settles 2.5 ns from its operating point at VTUNE 0. At the start of each stair VTUNE
# rises 0.2 V through its 1 kohm source into about 0.75 pF of varactor (0.75 ns). A stair at
# k 0.2 V is settled within 1 % once 0.2 V e^(-t / 0.75 ns) is under 1 % of k 0.2 V, so the
# first stair takes longest (1 % of 0.2 V is 2 mV) and the later ones shorten. Each ends in
# its 0.5 ns window.
FIRST, MEASURE = 2.5e-9, 0.5e-9
STAIRS = (4.4e-9, 3.6e-9, 3.3e-9, 3.1e-9, 2.95e-9, 2.85e-9)
STEP = 1e-12
CENTRE, BAND_LOW, BAND_HIGH = 38.5, 38.0, 39.0
PROBES = ["tank_p", "tank_n", "outp", "outn", "vtune", "vvar"]
TAILS = {"vco": "xcore.xvco.tail", "buffer": "xcore.xbuffer.tail", "cross": "xcore.xbuffer.cross_tail"}
GATES = {"p": "xcore.xvco.gate_p", "n": "xcore.xvco.gate_n"}
SATURATION_MARGIN = 0.05


# VCE

def hbt_vce(bench, cells):
    """Vce expressions of every HBT that the bench instantiates."""
    text = netlist.read(cells, *netlist.included(bench), bench)
    return netlist.vce_expressions(text, netlist.top_instances(Path(bench).read_text()))


def vce_control(vce, start=None):
    """Control lines that print the highest Vce of each HBT as vce_N, over the whole run or from start."""
    lines = []
    for index, expression in enumerate(vce.values()):
        if start is None:
            lines += [f"let vce_{index} = vecmax({expression})", f"print vce_{index}"]
        else:
            lines += [f"let vce_wave_{index} = {expression}", f"meas tran vce_{index} max vce_wave_{index} from={start:.4g}"]
    return lines


def vce_saves(vce):
    nodes = {part.split(")")[0] for expression in vce.values() for part in expression.split("v(")[1:]}
    return [f"v({node})" for node in sorted(nodes)]


def worst_vce(log, vce):
    """(highest Vce, the HBT's path) from the vce_N lines of a log."""
    return max((spice.printed(log, f"vce_{index}"), path) for index, path in enumerate(vce))


# NETS BY SCHEMATIC PATH

def resolve(text, top, path):
    """(net vector, prefix, lines, vector) of a net named by its schematic path.

    Below the level where the netlist turns flat, the rest of the path is one net joined
    by underscores (xvco.tail becomes xvco_tail). The prefix and lines are those of the
    level that holds the net, and vector maps a node of those lines to its vector.
    """
    library = netlist.subcircuits(text)
    parts = path.lower().split(".")
    lines, prefix, mapping = top, "", {}

    def vector(node):
        node = node.lower()
        return node if node == "0" else mapping.get(node, prefix + node)

    while len(parts) > 1:
        found = [line for line in lines if netlist.instance(line)[0].lower() == parts[0]]
        if not found:
            break
        name, nodes, cell = netlist.instance(found[0])
        if cell.lower() not in library:
            raise netlist.NetlistError(f"{prefix}{name} is a {cell}, which the netlist does not define")
        ports, body = library[cell.lower()]
        if len(ports) != len(nodes):
            raise netlist.NetlistError(f"{prefix}{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        mapping = {port.lower(): vector(node) for port, node in zip(ports, nodes)}
        prefix, lines, parts = f"{prefix}{name.lower()}.", body, parts[1:]
    return vector("_".join(parts)), prefix, lines, vector


def tail_net(text, top, path):
    """(node vector, MOS device vectors) of a tail net named by its schematic path.

    The devices are every kit MOS with drain or source on the net, so an extraction that
    renumbers or splits the tail still reads.
    """
    net, prefix, lines, vector = resolve(text, top, path)
    devices = []
    for line in lines:
        name, nodes, cell = netlist.instance(line)
        if cell.lower() in netlist.KIT_MOS and net in (vector(nodes[0]), vector(nodes[2])):
            devices.append(f"n.{prefix}{name.lower()}.n{cell.lower()}")
    if not devices:
        raise netlist.NetlistError(f"no MOS has drain or source on {net} (from {path})")
    return net, devices


def gate_net(text, top, path):
    """Node vector of a varactor gate net named by its schematic path, checked to exist."""
    net, prefix, lines, vector = resolve(text, top, path)
    if not any(net in map(vector, netlist.instance(line)[1]) for line in lines):
        raise netlist.NetlistError(f"no device touches {net} (from {path})")
    return net


def tail_saves(tails):
    saves = []
    for net, devices in tails.values():
        saves.append(f"v({net})")
        saves += [f"@{device}[{part}]" for device in devices for part in ("ids", "vds", "vdss")]
    return saves


def tail_figures(table, tails, start, stop):
    """Per tail over the window: node voltage, current in mA and saturation margin in mV.

    The margin is |Vds| less the model's Vdsat less 50 mV, on window means, for the
    worst device of the tail.
    """
    missing = [column for net, devices in tails.values()
               for column in (f"v({net})", *(f"@{device}[{part}]" for device in devices for part in ("ids", "vds", "vdss")))
               if column not in table]
    if missing:
        raise waves.MeasureError(f"the table has no {missing[0]}")
    found, time = {}, table["time"]
    for name, (net, devices) in tails.items():
        found[f"{name}_tail_v"] = waves.time_mean(time, table[f"v({net})"], start, stop)
        current, margins = 0.0, []
        for device in devices:
            amps, vds, vdss = (table[f"@{device}[{part}]"] for part in ("ids", "vds", "vdss"))
            current += abs(waves.time_mean(time, amps, start, stop))
            margins.append(waves.time_mean(time, np.abs(vds) - vdss, start, stop) - SATURATION_MARGIN)
        found[f"{name}_tail_ma"] = 1e3 * current
        found[f"{name}_margin_mv"] = 1e3 * min(margins)
    return found


# STAIRS

def table_name(band, test):
    return f"sweep_band{band}_test{test}.txt"


def ends(first=FIRST, lengths=STAIRS):
    """End times of the first settling and of each stair."""
    return [first + sum(lengths[:count]) for count in range(len(lengths) + 1)]


def band_params(band, test, base, rise, step, stop):
    """The deck's parameters: band code, TEST, VTUNE's levels, the times at which it rises, the step and the stop."""
    rises = {f"t{count + 1}": f"{end:.4g}" for count, end in enumerate(ends()[:-1])}
    return {"band0": band & 1, "band1": band >> 1, "test": test, "base": f"{base:.4g}", "rise": rise} | rises | {
        "step": f"{step:.4g}", "stop": f"{stop:.4g}"}


def settling(table, gates, start, level, vco):
    """(VTUNE residue, gate residue) as fractions when the window opens at start.

    Each is a mean over the three whole VCO periods before start, since the gates carry the
    tank's swing and the varactors put its second harmonic on VTUNE. VTUNE is held against
    its source level, or against one 0.2 V step at 0 V. The gates hang on VVAR through
    resistors alone, so their mean settles at VVAR's operating point, read at the run's
    first sample.
    """
    time = table["time"]
    tune = waves.period_mean(time, table["v(vtune)"], vco, start)
    residue_tune = abs(tune - level) / max(abs(level), RISE)
    final = float(table["v(vvar)"][0])
    residue_gate = 0.0
    for net in gates:
        gate = waves.period_mean(time, table[f"v({net})"], vco, start)
        residue_gate = max(residue_gate, abs(gate - final) / final)
    return residue_tune, residue_gate


def stairs(table, levels, tails=None, gates=None, first=FIRST, lengths=STAIRS):
    """Per stair: VTUNE, VCO frequency in GHz, VCO amplitude in mV, output in dBm and phase drift in degrees,
    then the tail figures where tails are given, and the settling residues and the varactor
    gate's highest voltage against its well where gates are given."""
    time = table["time"]
    vco = table["v(tank_p)"] - table["v(tank_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    rows, previous = [], first - MEASURE
    for level, stop in zip(levels, ends(first, lengths)):
        start = stop - MEASURE
        frequency = waves.frequency(time, vco, start, stop)
        row = {
            "vtune": waves.time_mean(time, table["v(vtune)"], start, stop),
            "f_ghz": frequency / 1e9,
            "vco_amp_mv": 1e3 * waves.amplitude(time, vco, start, stop),
            "out_cm_v": waves.time_mean(time, 0.5 * (table["v(outp)"] + table["v(outn)"]), start, stop),
            "pout_dbm": waves.power_dbm(waves.fundamental(time, out, start, stop, waves.frequency(time, out, start, stop))),
            **waves.lock_figures(time, vco, out, start, stop),
        }
        if tails:
            row |= tail_figures(table, tails, start, stop)
        if gates:
            row["tune_residue"], row["gate_residue"] = settling(table, gates, start, level, vco)
            _, well, *nets = waves.window(time, table["v(vtune)"], *(table[f"v({net})"] for net in gates), start=previous, stop=stop)
            row["oxide_v"] = float(max((gate - well).max() for gate in nets))
        rows.append(row)
        previous = stop
    return rows


def least_margin(points):
    """(margin in mV, where) of the least saturation margin over every tail and point."""
    return min((point[f"{name}_margin_mv"], f"{name} tail, band {point['band']}, TEST {point['test']}, VTUNE {point['vtune']:.2f} V")
               for point in points for name in TAILS)


def least_slope(points):
    """(least Kvco in GHz/V between neighbouring stairs of one band and TEST state, where)."""
    runs = {}
    for point in points:
        runs.setdefault((point["band"], point["test"]), []).append(point)
    found = []
    for (band, test), run in runs.items():
        run = sorted(run, key=lambda point: point["vtune"])
        if len(run) < 2:
            raise waves.MeasureError(f"band {band}, TEST {test} has one stair, too few for a slope")
        for low, high in zip(run[:-1], run[1:]):
            slope = (high["f_ghz"] - low["f_ghz"]) / (high["vtune"] - low["vtune"])
            found.append((slope, f"band {band}, TEST {test}, VTUNE {low['vtune']:.2f} to {high['vtune']:.2f} V"))
    if not found:
        raise waves.MeasureError("no stairs")
    return min(found)


def worse_span(spans):
    """(low, high) that every TEST state covers: the highest low edge and the lowest high edge."""
    spans = list(spans)
    if not spans:
        raise waves.MeasureError("no TEST state was swept")
    return max(low for low, _ in spans), min(high for _, high in spans)


def in_band_codes(points):
    """Band codes with a stair from BAND_LOW to BAND_HIGH GHz, or whose span crosses that range."""
    spans = tuning.band_spans([(point["band"], point["vtune"], point["f_ghz"]) for point in points])
    return sorted(band for band, (low, high) in spans.items() if low <= BAND_HIGH and high >= BAND_LOW)


# STEP ERROR

def corrected(frequency, ratio, reference):
    """Frequency scaled by the step ratio measured at reference, with the error growing as f squared,
    as the trapezoidal rule's phase error does."""
    return frequency * (1 + (ratio - 1) * (frequency / reference) ** 2)


OPTIONS, TIGHTER = ".options method=trap reltol=1e-3", ".options method=trap reltol=5e-4"


def run(deck, folder, name):
    """spice.run, once more at half the reltol where trap stops on 'timestep too small'.

    The start from the operating point with the tails on is violent, and at ff_cold one band
    code in a few stops in the cross pair within the first nanosecond. The rerun is printed.
    """
    try:
        return spice.run(deck, folder, name)
    except waves.MeasureError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or "timestep too small" not in log.read_text().lower() or deck.count(OPTIONS) != 1:
            raise
    print(f"* {name} stopped on 'timestep too small' and was run again with reltol 5e-4")
    return spice.run(deck.replace(OPTIONS, TIGHTER), folder, name)


def held_frequency(header, cells, folder, point, step, name):
    """Frequency in GHz of one stair (band, test, level) held from the operating point at this step."""
    probes = ["v(tank_p)", "v(tank_n)"]
    params = band_params(point["band"], point["test"], point["level"], 0, step, FIRST)
    deck = spice.compose(BENCH, header, cells, params, probes, ["run", f"wrdata {name}.txt " + " ".join(probes)])
    run(deck, folder, name)
    table = waves.read_table(Path(folder) / f"{name}.txt")
    return waves.frequency(table["time"], table["v(tank_p)"] - table["v(tank_n)"], FIRST - MEASURE, FIRST) / 1e9


def step_ratio(header, cells, folder, point, step=STEP, jobs=1):
    """(ratio, frequency at step, frequency at a quarter of it) of one stair held from the operating point."""
    with ThreadPoolExecutor(jobs) as pool:
        coarse, fine = pool.map(lambda case: held_frequency(header, cells, folder, point, *case), ((step, "step_full"), (step / 4, "step_quarter")))
    return fine / coarse, coarse, fine


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning sweep over every band code, TEST high, then TEST low in band")
    parser.add_argument("--bands", default="0,1,2,3")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step in seconds")
    parser.add_argument("--check", type=float, default=0.0, help="also run the reference stair at this step, outside CI")
    options = parser.parse_args(argv)
    header, cells, folder = spice.environment()
    cells = extracted.for_bench(header, cells, folder)
    text = netlist.read(cells, *netlist.included(BENCH), BENCH)
    top = netlist.top_instances(BENCH.read_text())
    vce = netlist.vce_expressions(text, top)
    tails = {name: tail_net(text, top, path) for name, path in TAILS.items()}
    gates = [gate_net(text, top, path) for path in GATES.values()]

    probes = [f"v({node})" for node in PROBES + gates] + spice.SUPPLY_PROBES + tail_saves(tails)
    saves = probes + vce_saves(vce)
    levels = [RISE * count for count in range(len(STAIRS) + 1)]

    def band_run(band, test):
        # The run starts from the operating point with the tails already on, so the swing
        # overshoots once as it starts; Vce is judged over the stairs.
        name = f"sweep_band{band}_test{test}"
        control = ["run", f"wrdata {table_name(band, test)} " + " ".join(probes), *vce_control(vce, FIRST - MEASURE)]
        deck = spice.compose(BENCH, header, cells, band_params(band, test, 0, RISE, options.step, ends()[-1]), saves, control)
        log = run(deck, folder, name)
        table = waves.read_table(folder / table_name(band, test))
        rows = stairs(table, levels, tails, gates)
        return worst_vce(log, vce), spice.supplies(table, header), [{"band": band, "test": test} | row for row in rows]

    points, supplies, worst = [], [], (-math.inf, "")
    high_codes = list(map(int, options.bands.split(",")))
    for test, codes in ((1, high_codes), (0, None)):
        if codes is None:
            codes = in_band_codes([point for point in points if point["test"] == 1])
        # two runs at a time, so that the slowest corner's sweep is not the whole CI run's length
        with ThreadPoolExecutor(options.jobs) as pool:
            runs = list(pool.map(lambda band: band_run(band, test), codes))
        for band, (vce_found, supply, rows) in zip(codes, runs):
            worst = max(worst, vce_found)
            supplies.append(supply)
            points += [row | {"level": level} for row, level in zip(rows, levels)]

    # step ratio on the TEST-high stair nearest the centre
    reference = min((point for point in points if point["test"] == 1), key=lambda point: abs(point["f_ghz"] - CENTRE))
    ratio, coarse, fine = step_ratio(header, cells, folder, reference, options.step, options.jobs)
    for point in points:
        point["f_raw_ghz"] = point["f_ghz"]
        point["f_ghz"] = corrected(point["f_ghz"], ratio, fine)

    with open(folder / "sweep_points.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)

    # MODEL
    # fitted from the TEST-high stairs at 0, 0.4, 0.8 and 1.2 V, checked at the others
    common = float(np.mean([point["out_cm_v"] for point in points if point["test"] == 1]))
    error, where, card = model.check(header, cells, folder, points, common)
    (folder / "erdilb_lo.lib").write_text(card)

    for name in spice.SUPPLIES:
        print(f"{name} = {np.mean([run[name] for run in supplies]):.4f}")
    print(f"step_ratio = {ratio:.6f}")
    print(f"* step ratio from band {reference['band']} at VTUNE {reference['level']:.1f} V: {coarse:.4f} GHz at "
          f"{options.step * 1e12:g} ps, {fine:.4f} GHz at {options.step * 0.25e12:g} ps")
    if options.check:
        # the stair farthest from the reference tests the correction's f squared growth too
        other = max((point for point in points if point["test"] == 1), key=lambda point: abs(point["f_ghz"] - fine))
        check = held_frequency(header, cells, folder, other, options.check, "step_check")
        print(f"* check on band {other['band']} at VTUNE {other['level']:.1f} V: corrected {other['f_ghz']:.4f} GHz, "
              f"{check:.4f} GHz held at {options.check * 1e12:g} ps, {100 * (other['f_ghz'] / check - 1):+.3f} %")
    spans = {}
    for test in sorted({point["test"] for point in points}, reverse=True):
        rows = [point for point in points if point["test"] == test]
        print(f"* TEST {test}: band codes {', '.join(str(band) for band in sorted({row['band'] for row in rows}))}")
        spans[test] = tuning.coverage([(row["band"], row["vtune"], row["f_ghz"]) for row in rows], CENTRE)
        print(f"covered_low_test{test}_ghz = {spans[test][0]:.4f}")
        print(f"covered_high_test{test}_ghz = {spans[test][1]:.4f}")
        pout = tuning.least_in_range([row["f_ghz"] for row in rows], [row["pout_dbm"] for row in rows], BAND_LOW, BAND_HIGH)
        print(f"pout_min_test{test}_dbm = {pout:.3f}")
    low, high = worse_span(spans.values())
    frequencies = [point["f_ghz"] for point in points]
    print(f"covered_low_ghz = {low:.4f}")
    print(f"covered_high_ghz = {high:.4f}")
    print(f"pout_min_dbm = {tuning.least_in_range(frequencies, [point['pout_dbm'] for point in points], BAND_LOW, BAND_HIGH):.3f}")
    print(f"pout_max_dbm = {max(point['pout_dbm'] for point in points):.3f}")
    print(f"locked_min = {int(all(point['locked'] for point in points))}")
    print(f"drift_max_deg = {max(point['drift_deg'] for point in points):.2f}")
    print(f"spur_max_dbc = {max(point['spur_dbc'] for point in points):.1f}")
    print(f"vco_amp_min_mv = {min(point['vco_amp_mv'] for point in points):.1f}")
    slope = least_slope(points)
    print(f"kvco_min_ghz_per_v = {slope[0]:.4f}")
    print(f"* least Kvco on {slope[1]}")
    unsettled = max(points, key=lambda point: max(point["tune_residue"], point["gate_residue"]))
    print(f"settle_residue_pct = {100 * max(unsettled['tune_residue'], unsettled['gate_residue']):.3f}")
    print(f"* largest residue at band {unsettled['band']}, TEST {unsettled['test']}, VTUNE {unsettled['level']:.1f} V")
    oxide = max(points, key=lambda point: point["oxide_v"])
    print(f"varactor_oxide_v = {oxide['oxide_v']:.4f}")
    print(f"* highest gate against well at band {oxide['band']}, TEST {oxide['test']}, VTUNE {oxide['level']:.1f} V")
    for name in TAILS:
        print(f"{name}_tail_v = {min(point[f'{name}_tail_v'] for point in points):.4f}")
        print(f"{name}_tail_ma = {min(point[f'{name}_tail_ma'] for point in points):.3f}")
    margin = least_margin(points)
    print(f"tail_margin_mv = {margin[0]:.1f}")
    print(f"* least tail margin on the {margin[1]}")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[1]}")
    print(f"model_error_pct = {error:.4f}")
    print(f"* model against the transistors, worst held-back stair: {where}; card in erdilb_lo.lib")
    return 0


if __name__ == "__main__":
    waves.command("sweep", main)
