from pathlib import Path

from . import extracted, spice, waves

BENCH = Path("benches/startup.sp")
PROBES = ["v(en)", "v(xdut.tank_p)", "v(xdut.tank_n)", *spice.SUPPLY_PROBES]
BIAS = {"vbb_v": "xdut.vbb", "vco_tail_v": "xdut.xcore.xvco_tail", "buffer_tail_v": "xdut.xcore.xbuffer_tail",
        "cross_tail_v": "xdut.xcore.xbuffer_cross_tail"}
SETTLED = (8e-9, 10e-9)


def t90_ns(table, final_window=2e-9):
    """Time from the enable edge to 90 % of the final VCO amplitude, in ns."""
    time = table["time"]
    enable = table["v(en)"]
    edges = waves.crossings(time, enable, 0.5 * (enable.max() + enable.min()))
    if len(edges) != 1:
        raise waves.MeasureError(f"{len(edges)} rising enable edges, expected one")
    tank = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    after = time >= edges[0]
    return 1e9 * waves.rise_time(time[after], tank[after], edges[0], time[-1] - final_window)


def main():
    header, cells, folder = spice.environment()
    core = extracted.for_bench(header, cells, folder)
    window = f"from={SETTLED[0]:.4g} to={SETTLED[1]:.4g}"
    control = ["run", "wrdata startup.txt " + " ".join(PROBES), *(f"meas tran {name} avg v({node}) {window}" for name, node in BIAS.items())]
    log = spice.run(spice.compose(BENCH, header, core, control=control), folder, "startup")

    table = waves.read_table(folder / "startup.txt")
    for name, value in spice.supplies(table, header).items():
        print(f"{name} = {value:.4f}")
    for name in BIAS:
        print(f"{name} = {spice.printed(log, name):.4f}")
    print(f"t90_ns = {t90_ns(table):.4f}")


if __name__ == "__main__":
    waves.command("startup", main)
