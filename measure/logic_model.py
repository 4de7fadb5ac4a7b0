from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import chain, model, spice, waves
from .waves import MeasureError

BENCH = Path("benches/logic_model.sp")
# just below, just inside, just inside and just above the flag window of 7600 to 7800 counts
CASES = {"37p95": 37.95, "38p05": 38.05, "38p95": 38.95, "39p05": 39.05}
ENABLE = 0.5e-9
START = 4e-9
REF_FIRST = 9e-9
REF_PERIOD = 100e-9
PERIODS = 256
STOP = REF_FIRST + (PERIODS + 1) * REF_PERIOD
GRID = 1e-9
READ_DELAY = 10e-9
PROBES = [f"v({name})" for name in ["vddl", "done", "flag", *chain.BITS]]
# ngspice carries on and exits 0 after each of these
COSIM_FAULTS = ("mismatched xspice/co-simulator", "unable to open input file", "has already run and can not be reused")


def level(table, name, index, supply):
    """0 or 1 of a logic output at a row, raising on the unknown level that the bridges give between."""
    try:
        volts = float(table[f"v({name})"][index])
    except KeyError:
        raise MeasureError(f"the table has no v({name})") from None
    if abs(volts - supply / 2) < supply / 4:
        raise MeasureError(f"{name} is unknown ({volts:.3f} V)")
    return int(volts > supply / 2)


def figures(table):
    """{done, count, flag} read a little after DONE first rises."""
    try:
        time, done, supply = table["time"], table["v(done)"], float(np.mean(table["v(vddl)"]))
    except KeyError as missing:
        raise MeasureError(f"the table has no {missing.args[0]}") from None
    if not supply > 0:
        raise MeasureError(f"VDDL averaged {supply} V")
    risen = np.flatnonzero(done > supply / 2)
    if len(risen) == 0:
        raise MeasureError("DONE never rises")
    index = int(np.searchsorted(time, time[risen[0]] + READ_DELAY))
    if index >= len(time):
        raise MeasureError(f"DONE rises at {time[risen[0]]:.4g} s, too late to read the count")
    found = {"done": level(table, "done", index, supply), "flag": level(table, "flag", index, supply)}
    found["count"] = sum(level(table, bit, index, supply) << position for position, bit in enumerate(chain.BITS))
    if not found["done"]:
        raise MeasureError(f"DONE rises at {time[risen[0]]:.4g} s and falls again")
    return found


def check_log(log):
    for fault in COSIM_FAULTS:
        if fault in log.lower():
            raise MeasureError(f"the co-simulation failed: {fault}")


def run_case(header, cells, folder, wrapper, name, ghz):
    timing = {"enable": ENABLE, "start": START, "ref_first": REF_FIRST, "ref_period": REF_PERIOD, "step": GRID, "stop": STOP}
    params = {"ghz": f"{ghz:.6g}"} | {key: f"{value:.6g}" for key, value in timing.items()}
    table_file = f"logic_model_{name}.txt"
    control = [model.load_line(), "run", "linearize " + " ".join(PROBES), f"wrdata {table_file} " + " ".join(PROBES)]
    deck = spice.compose(BENCH, header, cells, params, PROBES, control, replace={"logic.inc": wrapper})
    check_log(spice.run(deck, folder, f"logic_model_{name}"))
    return waves.read_table(folder / table_file)


def main():
    header, cells, folder = spice.environment()
    wrapper = chain.counter_wrapper(folder)
    model.load_line()

    # Icarus runs once in a process, so each frequency has its own run
    with ThreadPoolExecutor(2) as pool:
        tables = dict(zip(CASES, pool.map(lambda name: run_case(header, cells, folder, wrapper, name, CASES[name]), CASES)))

    supplies = [spice.supplies(table, header, rails=("vddl_v",))["vddl_v"] for table in tables.values()]
    print(f"vddl_v = {np.mean(supplies):.4f}")
    for name, table in tables.items():
        found = figures(table)
        print(f"flag_{name}_ghz = {found['flag']}")
        print(f"count_{name} = {found['count']}")
        print(f"* {CASES[name]} GHz: expected {CASES[name] * 1e9 / 128 * PERIODS * REF_PERIOD:.1f} counts")


if __name__ == "__main__":
    waves.command("logic_model", main)
