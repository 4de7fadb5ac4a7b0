import math
from pathlib import Path

from . import spice, sweep, waves

BENCH = Path("benches/chain.sp")
COMPILED = Path("build/rtl/counter.vvp")
WINDOW = (12e-9, 37e-9)
READ_AT = 49.5e-9
LOCK = (48e-9, 50e-9)
POWER = (20e-9, 30e-9)
SUPPLIES = {"vcc": "vcc", "vdivider": "vdiv", "vlogic": "vddl"}
BITS = [f"count{bit}" for bit in range(14)]
PROBES = ["xdut.tank_p", "xdut.tank_n", "outp", "outn", "divout", "ref", "en", "done", "flag", *BITS, *SUPPLIES.values()]


def level(table, name, time, threshold):
    return bool(table[f"v({name})"][min(len(table["time"]) - 1, int(table["time"].searchsorted(time)))] > threshold)


def count_at(table, time, threshold):
    return sum(level(table, bit, time, threshold) << index for index, bit in enumerate(BITS))


def power_mw(table, start, stop):
    total = 0.0
    for source, node in SUPPLIES.items():
        time, volts, amps = waves.window(table["time"], table[f"v({node})"], table[f"i({source})"], start=start, stop=stop)
        total += -float((volts * amps).mean())
    return 1e3 * total


def figures(table):
    """Figures of the whole-circuit run from its table."""
    time = table["time"]
    vco = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    threshold = 0.5 * table["v(vddl)"].mean()
    found = {"fout_ghz": waves.frequency(time, out, *WINDOW) / 1e9}
    found["fdiv_mhz"] = waves.frequency(time, table["v(divout)"], *WINDOW, level=threshold) / 1e6
    found["locked"] = int(waves.phase_drift(time, vco, out, *LOCK) < sweep.LOCK_DEGREES)
    found["power_mw"] = power_mw(table, *POWER)
    reference = waves.crossings(time, table["v(ref)"], threshold)
    if len(reference) < 2:
        raise waves.MeasureError("fewer than two REF edges")
    expected = found["fdiv_mhz"] * 1e6 * (reference[1] - reference[0])
    found["done"] = int(level(table, "done", READ_AT, threshold))
    found["count"] = count_at(table, READ_AT, threshold)
    found["count_expected"] = expected
    found["count_error"] = abs(found["count"] - expected) if found["done"] else math.nan
    return found


def main():
    header, cells, folder = spice.environment()
    if not COMPILED.is_file():
        raise waves.MeasureError(f"{COMPILED} is missing: build the RTL first (make rtl)")
    link = folder / "counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COMPILED.resolve())
    wrapper = folder / "logic.inc"
    wrapper.write_text((BENCH.parent / "logic.inc").read_text().replace("$ROOT/build/rtl/counter.vvp", "counter.vvp"))

    vce = sweep.hbt_vce(BENCH, cells)
    saves = [f"v({node})" for node in PROBES] + [f"i({source})" for source in SUPPLIES] + sweep.vce_saves(vce)
    control = ["run", "wrdata chain.txt " + " ".join(saves[:len(PROBES) + len(SUPPLIES)]), *sweep.vce_control(vce)]
    log = spice.run(spice.compose(BENCH, header, cells, saves=saves, control=control, replace={"logic.inc": wrapper}), folder, "chain", minutes=60)
    worst = sweep.worst_vce(log, vce)

    for name, value in figures(waves.read_table(folder / "chain.txt")).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[1]}")


if __name__ == "__main__":
    waves.command("chain", main)
