from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import extracted, spice, sweep, waves

BENCH = Path("benches/startup.sp")
PROBES = ["v(en)", "v(tank_p)", "v(tank_n)", *spice.SUPPLY_PROBES]
BIAS = {"vbb_v": "vbb", "vco_tail_v": "xcore.xvco_tail", "buffer_tail_v": "xcore.xbuffer_tail",
        "cross_tail_v": "xcore.xbuffer_cross_tail"}
CODES = (0, 1, 2, 3)
# The highest Vce comes in the first swings, before VVAR has risen, and at ff_cold in band
# code 0 it was the same at VTUNE 0, 0.6 and 1.2 V.
TUNE = 0.6
CENTRE = 38.5e9
# Trap at 1 ps, as the sweep runs: gear damped the tank about 1.9 % a cycle.
STEP = 1e-12
ENABLE, DISABLE, STOP = 1e-9, 9e-9, 11e-9
FINAL = 2e-9


def t90_ns(table, final_stop=None, final_window=FINAL):
    """Time from the rising enable edge to 90 % of the final VCO amplitude, in ns.

    The final amplitude is the mean envelope over final_window before final_stop, which is
    the falling enable edge where there is one and the end of the run otherwise.
    """
    time = table["time"]
    enable = table["v(en)"]
    level = 0.5 * (enable.max() + enable.min())
    edges = waves.crossings(time, enable, level)
    if len(edges) != 1:
        raise waves.MeasureError(f"{len(edges)} rising enable edges, expected one")
    falling = waves.crossings(time, enable, level, rising=False)
    if final_stop is None:
        final_stop = falling[0] if len(falling) else time[-1]
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    keep = (time >= edges[0]) & (time <= final_stop)
    return 1e9 * waves.rise_time(time[keep], tank[keep], edges[0], final_stop - final_window)


def serving(frequencies, centre=CENTRE):
    """The band code whose settled frequency at TUNE lies nearest centre."""
    if not frequencies:
        raise waves.MeasureError("no band code ran")
    return min(frequencies, key=lambda band: abs(frequencies[band] - centre))


def main():
    header, cells, folder = spice.environment()
    core = extracted.for_bench(header, cells, folder)
    vce = sweep.hbt_vce(BENCH, core)
    window = f"from={DISABLE - FINAL:.4g} to={DISABLE:.4g}"
    timing = {"enable": ENABLE, "disable": DISABLE, "step": STEP, "stop": STOP}

    def start(band):
        name = f"startup_band{band}"
        control = ["run", f"wrdata {name}.txt " + " ".join(PROBES), *sweep.vce_control(vce),
                   *(f"meas tran {label} avg v({node}) {window}" for label, node in BIAS.items())]
        params = {label: f"{value:.4g}" for label, value in timing.items()} | {"band0": band & 1, "band1": band >> 1, "tune": TUNE}
        log = spice.run(spice.compose(BENCH, header, core, params, PROBES + sweep.vce_saves(vce), control), folder, name)
        table = waves.read_table(folder / f"{name}.txt")
        tank = table["v(tank_p)"] - table["v(tank_n)"]
        return {"t90": t90_ns(table), "frequency": waves.frequency(table["time"], tank, DISABLE - FINAL, DISABLE),
                "vce": sweep.worst_vce(log, vce), "supplies": spice.supplies(table, header),
                "bias": {label: spice.printed(log, label) for label in BIAS}}

    # two runs at a time, as the sweep does
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(CODES, pool.map(start, CODES)))

    band = serving({code: run["frequency"] for code, run in runs.items()})
    for name, value in runs[band]["supplies"].items():
        print(f"{name} = {value:.4f}")
    for name, value in runs[band]["bias"].items():
        print(f"{name} = {value:.4f}")
    for code, run in runs.items():
        print(f"t90_band{code}_ns = {run['t90']:.4f}")
        print(f"f_band{code}_ghz = {run['frequency'] / 1e9:.4f}")
    print(f"t90_ns = {runs[band]['t90']:.4f}")
    print(f"* band code {band} serves 38.5 GHz: {runs[band]['frequency'] / 1e9:.3f} GHz at VTUNE {TUNE:g} V, trap at 1 ps")
    print(f"t90_max_ns = {max(run['t90'] for run in runs.values()):.4f}")
    worst = max((run["vce"][0], code, run["vce"][1]) for code, run in runs.items())
    print(f"vce_max_v = {worst[0]:.4f}")
    print(f"* highest Vce on {worst[2]}, band code {worst[1]}, from enable through power-down")


if __name__ == "__main__":
    waves.command("startup", main)
