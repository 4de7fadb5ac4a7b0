import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import netlist, spice, tuning, waves

BENCH = Path("benches/sweep.sp")
STAIRS = [0.2 * step for step in range(7)]
FIRST, STAIR, MEASURE = 3.0e-9, 1.0e-9, 0.7e-9
# Trap at 1 ps reads the VCO 0.3 % lower than at 0.5 ps (ss_hot, band code 1), and the
# output within 0.01 dB. The tank is centred with that offset in mind.
STEP = 1e-12
CENTRE, BAND_LOW, BAND_HIGH = 38.5, 38.0, 39.0
LOCK_DEGREES = 10.0
PROBES = ["xdut.tank_p", "xdut.tank_n", "outp", "outn", "vtune"]
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TAILS = {"vco": "xdut.xcore.xvco.tail", "buffer": "xdut.xcore.xbuffer.tail", "cross": "xdut.xcore.xbuffer.cross_tail"}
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


# TAILS

def tail_net(text, top, path):
    """(node vector, MOS device vectors) of a tail net named by its schematic path.

    Below the level where the netlist turns flat, the rest of the path is one net joined
    by underscores (xvco.tail becomes xvco_tail). The devices are every kit MOS with drain
    or source on the net, so an extraction that renumbers or splits the tail still reads.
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

    net = vector("_".join(parts))
    devices = []
    for line in lines:
        name, nodes, cell = netlist.instance(line)
        if cell.lower() in KIT_MOS and net in (vector(nodes[0]), vector(nodes[2])):
            devices.append(f"n.{prefix}{name.lower()}.n{cell.lower()}")
    if not devices:
        raise netlist.NetlistError(f"no MOS has drain or source on {net} (from {path})")
    return net, devices


def tail_probes(bench, cells):
    text = netlist.read(cells, *netlist.included(bench), bench)
    top = netlist.top_instances(Path(bench).read_text())
    return {name: tail_net(text, top, path) for name, path in TAILS.items()}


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
    found = {}
    for name, (net, devices) in tails.items():
        _, volts = waves.window(table["time"], table[f"v({net})"], start=start, stop=stop)
        found[f"{name}_tail_v"] = float(volts.mean())
        current, margins = 0.0, []
        for device in devices:
            _, amps, vds, vdss = waves.window(table["time"], *(table[f"@{device}[{part}]"] for part in ("ids", "vds", "vdss")),
                                              start=start, stop=stop)
            current += abs(float(amps.mean()))
            margins.append(float(np.abs(vds).mean() - vdss.mean()) - SATURATION_MARGIN)
        found[f"{name}_tail_ma"] = 1e3 * current
        found[f"{name}_margin_mv"] = 1e3 * min(margins)
    return found


# STAIRS

def table_name(band, test):
    return f"sweep_band{band}_test{test}.txt"


def stairs(table, tails=None):
    """Per stair: VTUNE, VCO frequency in GHz, VCO amplitude in mV, output in dBm and phase drift in degrees,
    then the tail figures where tails are given."""
    time = table["time"]
    vco = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    rows = []
    for step, _ in enumerate(STAIRS):
        stop = FIRST + step * STAIR
        start = stop - MEASURE
        _, tune = waves.window(time, table["v(vtune)"], start=start, stop=stop)
        frequency = waves.frequency(time, vco, start, stop)
        rows.append({
            "vtune": float(tune.mean()),
            "f_ghz": frequency / 1e9,
            "vco_amp_mv": 1e3 * waves.amplitude(time, vco, start, stop),
            "pout_dbm": waves.power_dbm(waves.fundamental(time, out, start, stop, waves.frequency(time, out, start, stop))),
            "drift_deg": waves.phase_drift(time, vco, out, start, stop),
        } | (tail_figures(table, tails, start, stop) if tails else {}))
    return rows


def least_margin(points):
    """(margin in mV, where) of the least saturation margin over every tail and point."""
    return min((point[f"{name}_margin_mv"], f"{name} tail, band {point['band']}, TEST {point['test']}, VTUNE {point['vtune']:.2f} V")
               for point in points for name in TAILS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning sweep over every band code in both test states")
    parser.add_argument("--bands", default="0,1,2,3")
    parser.add_argument("--tests", default="1,0")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step in seconds")
    options = parser.parse_args(argv)
    header, cells, folder = spice.environment()
    vce = hbt_vce(BENCH, cells)
    tails = tail_probes(BENCH, cells)

    probes = [f"v({node})" for node in PROBES] + spice.SUPPLY_PROBES + tail_saves(tails)
    saves = probes + vce_saves(vce)
    timing = {"first": f"{FIRST:.4g}", "stair": f"{STAIR:.4g}", "step": f"{options.step:.4g}"}

    def simulate(case):
        test, band = case
        # The run starts from the operating point with the tails already on, so the swing
        # overshoots once as it starts; Vce is judged over the stairs, and the enable
        # transient belongs to the chain bench.
        control = ["run", f"wrdata {table_name(band, test)} " + " ".join(probes), *vce_control(vce, FIRST - MEASURE)]
        deck = spice.compose(BENCH, header, cells, {"band0": band & 1, "band1": band >> 1, "test": test} | timing, saves, control)
        return spice.run(deck, folder, f"sweep_band{band}_test{test}")

    cases = [(test, band) for test in map(int, options.tests.split(",")) for band in map(int, options.bands.split(","))]
    # one run at a time by default, since signoff already runs the corners side by side
    with ThreadPoolExecutor(options.jobs) as pool:
        logs = list(pool.map(simulate, cases))

    points, supplies, worst = [], [], (-math.inf, "")
    for (test, band), log in zip(cases, logs):
        worst = max(worst, worst_vce(log, vce))
        table = waves.read_table(folder / table_name(band, test))
        supplies.append(spice.supplies(table, header))
        for row in stairs(table, tails):
            points.append({"band": band, "test": test} | row)

    with open(folder / "sweep_points.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)

    for name in spice.SUPPLIES:
        print(f"{name} = {np.mean([run[name] for run in supplies]):.4f}")
    low, high = -math.inf, math.inf
    for test in sorted({point["test"] for point in points}, reverse=True):
        rows = [point for point in points if point["test"] == test]
        span = tuning.coverage([(row["band"], row["vtune"], row["f_ghz"]) for row in rows], CENTRE)
        print(f"covered_low_test{test}_ghz = {span[0]:.4f}")
        print(f"covered_high_test{test}_ghz = {span[1]:.4f}")
        pout = tuning.least_in_range([row["f_ghz"] for row in rows], [row["pout_dbm"] for row in rows], BAND_LOW, BAND_HIGH)
        print(f"pout_min_test{test}_dbm = {pout:.3f}")
        low, high = max(low, span[0]), min(high, span[1])
    frequencies = [point["f_ghz"] for point in points]
    print(f"covered_low_ghz = {low:.4f}")
    print(f"covered_high_ghz = {high:.4f}")
    print(f"pout_min_dbm = {tuning.least_in_range(frequencies, [point['pout_dbm'] for point in points], BAND_LOW, BAND_HIGH):.3f}")
    print(f"pout_max_dbm = {max(point['pout_dbm'] for point in points):.3f}")
    print(f"locked_min = {int(all(point['drift_deg'] < LOCK_DEGREES for point in points))}")
    print(f"drift_max_deg = {max(point['drift_deg'] for point in points):.2f}")
    print(f"vco_amp_min_mv = {min(point['vco_amp_mv'] for point in points):.1f}")
    for name in TAILS:
        print(f"{name}_tail_v = {min(point[f'{name}_tail_v'] for point in points):.4f}")
        print(f"{name}_tail_ma = {min(point[f'{name}_tail_ma'] for point in points):.3f}")
    margin = least_margin(points)
    print(f"tail_margin_mv = {margin[0]:.1f}")
    print(f"* least tail margin on the {margin[1]}")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[1]}")
    return 0


if __name__ == "__main__":
    waves.command("sweep", main)
