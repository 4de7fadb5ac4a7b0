import math
from pathlib import Path

from flow import run as flow

from . import extracted, spice, sweep, waves

BENCH = Path("benches/chain.sp")
COMPILED = Path("build/rtl/counter.vvp")
RATIO = 128
ENABLE = 0.5e-9
START = 4e-9
REF_FIRST = 9e-9
REF_PERIOD = 25e-9
DISABLE = 46e-9
WATCH = 3e-9
STEP = 1e-12
BAND, TUNE = 2, 0.6
WINDOW = (REF_FIRST, REF_FIRST + REF_PERIOD)
READ_AT = DISABLE - 0.5e-9
LOCK = (DISABLE - 2e-9, DISABLE)
POWER = (REF_FIRST + 5e-9, REF_FIRST + 20e-9)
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
        total -= waves.time_mean(table["time"], table[f"v({node})"] * table[f"i({source})"], start, stop)
    return 1e3 * total


def figures(table):
    """Figures of the whole-circuit run from its table.

    The expected count comes from the output frequency over 128, so a divider at the
    wrong ratio shows both in the count and in divide_ratio.
    """
    time = table["time"]
    vco = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    threshold = 0.5 * table["v(vddl)"].mean()
    fout = waves.frequency(time, out, *WINDOW)
    fdiv = waves.frequency(time, table["v(divout)"], *WINDOW, level=threshold)
    found = {"fout_ghz": fout / 1e9, "fdiv_mhz": fdiv / 1e6, "divide_ratio": fout / fdiv}
    found["locked"] = int(waves.lock_figures(time, vco, out, *LOCK)["locked"])
    found["power_mw"] = power_mw(table, *POWER)
    reference = waves.crossings(time, table["v(ref)"], threshold)
    if len(reference) < 2:
        raise waves.MeasureError("fewer than two REF edges")
    expected = fout / RATIO * (reference[1] - reference[0])
    found["done"] = int(level(table, "done", READ_AT, threshold))
    found["count"] = count_at(table, READ_AT, threshold)
    found["count_expected"] = expected
    found["count_error"] = abs(found["count"] - expected) if found["done"] else math.nan
    return found


def counter_wrapper(folder):
    """The counter's d_cosim wrapper in folder, with the compiled RTL linked beside it.

    ngspice lowercases sim_args and finds the vvp from the run's folder.
    """
    if not COMPILED.is_file():
        raise waves.MeasureError(f"{COMPILED} is missing: build the RTL first (make rtl)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COMPILED.resolve())
    wrapper = folder / "logic.inc"
    wrapper.write_text((BENCH.parent / "logic.inc").read_text().replace("$ROOT/build/rtl/counter.vvp", "counter.vvp"))
    return wrapper


def main():
    header, cells, folder = spice.environment()
    wrapper = counter_wrapper(folder)

    core = extracted.for_bench(header, cells, folder)
    vce = sweep.hbt_vce(BENCH, core)
    saves = [f"v({node})" for node in PROBES] + [f"i({source})" for source in SUPPLIES] + sweep.vce_saves(vce)
    control = ["run", "wrdata chain.txt " + " ".join(saves[:len(PROBES) + len(SUPPLIES)]), *sweep.vce_control(vce)]
    timing = {"enable": ENABLE, "disable": DISABLE, "start": START, "ref_first": REF_FIRST, "ref_period": REF_PERIOD,
              "stop": DISABLE + WATCH, "step": STEP}
    setting = {"band0": BAND & 1, "band1": BAND >> 1, "tune": TUNE}
    deck = spice.compose(BENCH, header, core, {name: f"{value:.4g}" for name, value in (timing | setting).items()}, saves, control,
                         replace={"logic.inc": wrapper})
    log = spice.run(deck, folder, "chain", minutes=60)
    worst = sweep.worst_vce(log, vce)

    # The output frequency is judged against a fixed range, so it is scaled by the step ratio of
    # the same band code and VTUNE. The count and the divide ratio keep this run's own frequency.
    table = waves.read_table(folder / "chain.txt")
    found = spice.supplies(table, header) | figures(table)
    ratio, _, fine = sweep.step_ratio(header, core, folder, {"band": BAND, "test": 1, "level": TUNE}, STEP)
    found |= {"step_ratio": ratio, "fout_raw_ghz": found["fout_ghz"], "fout_ghz": sweep.corrected(found["fout_ghz"], ratio, fine)}

    # The counter runs as RTL and draws nothing here, so its own power is added from the
    # routed counter's power report at 300 MHz.
    try:
        logic = flow.logic_power_mw()
    except flow.FlowError as error:
        raise waves.MeasureError(f"logic power: {error}") from None
    found |= {"power_circuit_mw": found["power_mw"], "logic_power_mw": logic, "power_mw": found["power_mw"] + logic}
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"* power_mw adds logic_power_mw, an estimate from the routed counter's power report at "
          f"{flow.POWER_CLK_DIV_MHZ:g} MHz (typical Liberty), to the simulated power_circuit_mw")
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[1]}")


if __name__ == "__main__":
    waves.command("chain", main)
