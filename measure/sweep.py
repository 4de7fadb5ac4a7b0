import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, spice, tuning, waves

BENCH = Path("benches/sweep.sp")
STAIRS = [0.2 * step for step in range(7)]
FIRST, STAIR, MEASURE = 11e-9, 3e-9, 2e-9
CENTRE, BAND_LOW, BAND_HIGH = 38.5, 38.0, 39.0
LOCK_DEGREES = 10.0
PROBES = ["xdut.tank_p", "xdut.tank_n", "outp", "outn", "vtune"]


def hbt_vce(bench, cells):
    """Vce expressions of every HBT that the bench instantiates."""
    text = netlist.read(cells, *netlist.included(bench), bench)
    return netlist.vce_expressions(text, netlist.top_instances(Path(bench).read_text()))


def vce_control(vce):
    """Control lines that print the highest Vce of each HBT as vce_N."""
    lines = []
    for index, expression in enumerate(vce.values()):
        lines += [f"let vce_{index} = vecmax({expression})", f"print vce_{index}"]
    return lines


def vce_saves(vce):
    nodes = {part.split(")")[0] for expression in vce.values() for part in expression.split("v(")[1:]}
    return [f"v({node})" for node in sorted(nodes)]


def worst_vce(log, vce):
    """(highest Vce, the HBT's path) from the vce_N lines of a log."""
    return max((spice.printed(log, f"vce_{index}"), path) for index, path in enumerate(vce))


def table_name(band, test):
    return f"sweep_band{band}_test{test}.txt"


def stairs(table):
    """Per stair: VTUNE, VCO frequency in GHz, VCO amplitude in mV, output in dBm and phase drift in degrees."""
    time = table["time"]
    vco = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    rows = []
    for step, _ in enumerate(STAIRS):
        stop = FIRST + step * STAIR
        start = stop - MEASURE
        _, tune = waves.window(time, table["v(vtune)"], start=start, stop=stop)
        rows.append({
            "vtune": float(tune.mean()),
            "f_ghz": waves.frequency(time, vco, start, stop) / 1e9,
            "vco_amp_mv": 1e3 * waves.amplitude(time, vco, start, stop),
            "pout_dbm": waves.power_dbm(waves.amplitude(time, out, start, stop)),
            "drift_deg": waves.phase_drift(time, vco, out, start, stop),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning sweep over every band code in both test states")
    parser.add_argument("--bands", default="0,1,2,3")
    parser.add_argument("--tests", default="1,0")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    header, cells, folder = spice.environment()
    vce = hbt_vce(BENCH, cells)

    probes = [f"v({node})" for node in PROBES]
    saves = probes + vce_saves(vce)

    def simulate(case):
        test, band = case
        control = ["run", f"wrdata {table_name(band, test)} " + " ".join(probes), *vce_control(vce)]
        deck = spice.compose(BENCH, header, cells, {"band0": band & 1, "band1": band >> 1, "test": test}, saves, control)
        return spice.run(deck, folder, f"sweep_band{band}_test{test}")

    cases = [(test, band) for test in map(int, options.tests.split(",")) for band in map(int, options.bands.split(","))]
    # two single-threaded runs at a time, so that one corner's sweep is not the whole run's critical path
    with ThreadPoolExecutor(options.jobs) as pool:
        logs = list(pool.map(simulate, cases))

    points, worst = [], (-math.inf, "")
    for (test, band), log in zip(cases, logs):
        worst = max(worst, worst_vce(log, vce))
        for row in stairs(waves.read_table(folder / table_name(band, test))):
            points.append({"band": band, "test": test} | row)

    with open(folder / "sweep_points.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)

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
    print(f"locked_min = {int(all(point['drift_deg'] < LOCK_DEGREES for point in points))}")
    print(f"drift_max_deg = {max(point['drift_deg'] for point in points):.2f}")
    print(f"vco_amp_min_mv = {min(point['vco_amp_mv'] for point in points):.1f}")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[1]}")
    return 0


if __name__ == "__main__":
    waves.command("sweep", main)
