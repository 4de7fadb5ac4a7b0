import argparse
from pathlib import Path

from . import extracted, spice, waves

BENCH = Path("benches/core_vco.sp")
# Trap at 1 ps reads the tank about 0.4 % low (frequency warping), at 0.25 ps about 0.03 %.
STEP = 0.25e-12
START, STOP = 3.0e-9, 4.5e-9
CYCLES = 40
SETTLED = 0.01
RAILS = ("vcc_v", "vddl_v")
BIAS = {"vbb_v": "v(vbb)", "vbuf_v": "v(vbuf)", "vvar_v": "v(vvar)"}
PROBES = ["v(tp)", "v(tn)", "v(outp)", "v(outn)", *(spice.SUPPLIES[name][0] for name in RAILS), *BIAS.values()]


def supplies(table, header):
    """The rails that the core bench has, each checked against the header's param."""
    return spice.supplies(table, header, rails=RAILS)


def figures(table, start=START, stop=STOP):
    """VCO frequency in GHz and VCO and output amplitudes in mV (differential peak) over the window.

    The VCO amplitude over the window's second half must be within 1 % of the first half's,
    so that a swing still growing or fading is not read as settled.
    """
    for probe in ("v(tp)", "v(tn)", "v(outp)", "v(outn)"):
        if probe not in table:
            raise waves.MeasureError(f"the table has no {probe}")
    time = table["time"]
    vco = table["v(tp)"] - table["v(tn)"]
    out = table["v(outp)"] - table["v(outn)"]
    frequency = waves.frequency(time, vco, start, stop)
    if frequency * (stop - start) < CYCLES:
        raise waves.MeasureError(f"{frequency * (stop - start):.1f} cycles from {start:.4g} to {stop:.4g} s, fewer than {CYCLES}")
    middle = 0.5 * (start + stop)
    early, late = waves.amplitude(time, vco, start, middle), waves.amplitude(time, vco, middle, stop)
    if abs(late - early) > SETTLED * late:
        raise waves.MeasureError(f"the VCO amplitude moved from {1e3 * early:.1f} to {1e3 * late:.1f} mV within the window")
    return {"f_ghz": frequency / 1e9, "vco_amp_mv": 1e3 * waves.amplitude(time, vco, start, stop),
            "out_amp_mv": 1e3 * waves.amplitude(time, out, start, stop)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn core alone at band code 1 and VTUNE 0.3 V")
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step in seconds")
    options = parser.parse_args(argv)
    header, cells, folder = spice.environment()
    core = extracted.for_bench(header, cells, folder)
    control = ["run", "wrdata core_vco.txt " + " ".join(PROBES)]
    deck = spice.compose(BENCH, header, core, {"step": f"{options.step:.4g}", "stop": f"{STOP:.4g}"}, PROBES, control)
    spice.run(deck, folder, "core_vco")

    table = waves.read_table(folder / "core_vco.txt")
    for name, value in supplies(table, header).items():
        print(f"{name} = {value:.4f}")
    for name, probe in BIAS.items():
        print(f"{name} = {waves.time_mean(table['time'], table[probe], START, STOP):.4f}")
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    waves.command("core_vco", main)
