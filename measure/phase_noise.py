import math
import re
from pathlib import Path

import numpy as np

from . import extracted, netlist, spice, sweep, waves

BENCH = Path("benches/phase_noise.sp")
BOLTZMANN = 1.380649e-23
OFFSET = 1e6
CODES = (0, 1, 2, 3)
LEVELS = (0.2, 0.6, 1.0)
CENTRE = 38.5
# Trap at 0.25 ps reads the tank within about 0.03 %, so the carrier is held in band unscaled.
STEP = 0.25e-12
SETTLED, STOP = 3e-9, 4e-9


def resonance(frequency, impedance):
    """(resonant frequency, peak resistance, loaded Q) from the -3 dB points of |Z|."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, float)
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise waves.MeasureError("the impedance peak lies at the edge of the sweep")
    edge = impedance[peak] / math.sqrt(2)
    below = np.flatnonzero(impedance[:peak] < edge)
    above = np.flatnonzero(impedance[peak:] < edge)
    if len(below) == 0 or len(above) == 0:
        raise waves.MeasureError("the sweep does not reach both -3 dB points")
    low_index, high_index = below[-1], peak + above[0]
    low = np.interp(edge, impedance[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(edge, impedance[high_index:high_index - 2:-1], frequency[high_index:high_index - 2:-1])
    return frequency[peak], impedance[peak], frequency[peak] / (high - low)


def leeson_dbc(carrier, amplitude, resistance, quality, noise_v2, kelvin, offset=OFFSET):
    """Leeson's phase noise in dBc/Hz at an offset.

    The noise factor is the tank's open-loop noise over the resistor's own 4kTR, and
    the signal power is that of the differential amplitude in the same resistance.
    """
    if min(carrier, amplitude, resistance, quality, noise_v2, kelvin, offset) <= 0:
        raise waves.MeasureError("Leeson's formula needs positive inputs")
    factor = noise_v2 / (4 * BOLTZMANN * kelvin * resistance)
    power = amplitude ** 2 / (2 * resistance)
    spread = 1 + (carrier / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * spread), factor


def temperature(header):
    """Kelvin of the corner header's .temp line."""
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise waves.MeasureError(f"{header}: {len(found)} .temp lines, expected one")
    return netlist.number(found[0]) + 273.15


def coupling_caps(text, cell="core"):
    """Instance names of the VCO pair's two coupling capacitors in cell, each from one side's
    collector net to the other side's base net."""
    found = {}
    for line in netlist.elements(text, cell):
        if not line.lower().startswith("x"):
            continue
        name, nodes, model = netlist.instance(line)
        pair = {node.lower() for node in nodes}
        for side, other in (("tp", "xvco_base_n"), ("tn", "xvco_base_p")):
            if model.lower() == "cap_cmim" and pair == {side, other}:
                found.setdefault(side, []).append(name.lower())
    if sorted(found) != ["tn", "tp"] or any(len(names) != 1 for names in found.values()):
        raise waves.MeasureError(f"expected one coupling capacitor a side in {cell}, found {found}")
    return [found["tp"][0], found["tn"][0]]


def setting(held, levels=LEVELS, centre=CENTRE):
    """(band code, VTUNE) at which held(band, VTUNE) in GHz lands nearest centre.

    The band code is the one nearest centre at the middle level; VTUNE then comes from a
    secant through that level and the next one towards centre, held within the range.
    """
    middle = levels[len(levels) // 2]
    frequencies = {band: held(band, middle) for band in CODES}
    band = min(frequencies, key=lambda code: abs(frequencies[code] - centre))
    low, high = levels[0], levels[-1]
    other = high if frequencies[band] < centre else low
    slope = (held(band, other) - frequencies[band]) / (other - middle)
    if slope <= 0:
        raise waves.MeasureError(f"band code {band} does not tune upward between {middle:g} and {other:g} V")
    return band, min(high, max(low, middle + (centre - frequencies[band]) / slope))


def main():
    header, cells, folder = spice.environment()
    kelvin = temperature(header)
    core = extracted.for_bench(header, cells, folder)
    caps = coupling_caps(core.read_text())

    def held(band, tune):
        point = {"band": band, "test": 1, "level": tune}
        return sweep.held_frequency(header, core, folder, point, sweep.STEP, f"held_band{band}_{1000 * tune:.0f}mv")

    band, tune = setting(held)

    # The pair's couplings are cut for .ac and .noise: the tank then shows its loaded
    # resistance and Q, and the pair adds its noise without its negative resistance.
    saves = ["v(tank_p)", "v(tank_n)", *spice.SUPPLY_PROBES]
    control = ["run", "wrdata oscillation.txt " + " ".join(saves),
               *(f"alter c.xcore.{name}.c1 capacitance=1e-18" for name in caps),
               "ac lin 1601 20e9 60e9", "let impedance = mag(v(tank_p) - v(tank_n))", "wrdata impedance.txt impedance",
               "save all", "noise v(tank_p, tank_n) iprobe lin 1601 20e9 60e9", "setplot noise1", "wrdata noise.txt onoise_spectrum"]
    params = {"band0": band & 1, "band1": band >> 1, "tune": f"{tune:.4g}", "step": f"{STEP:.4g}", "stop": f"{STOP:.4g}"}
    spice.run(spice.compose(BENCH, header, core, params, saves, control), folder, "phase_noise")

    oscillation = waves.read_table(folder / "oscillation.txt")
    for name, value in spice.supplies(oscillation, header).items():
        print(f"{name} = {value:.4f}")
    tank = oscillation["v(tank_p)"] - oscillation["v(tank_n)"]
    carrier = waves.frequency(oscillation["time"], tank, SETTLED, STOP)
    amplitude = waves.amplitude(oscillation["time"], tank, SETTLED, STOP)
    impedance = waves.read_table(folder / "impedance.txt")
    frequency, resistance, quality = resonance(impedance["frequency"], impedance["impedance"])
    noise = waves.read_table(folder / "noise.txt")
    density = float(np.interp(frequency, noise["frequency"], noise["onoise_spectrum"]))
    value, factor = leeson_dbc(carrier, amplitude, resistance, quality, density ** 2, kelvin)
    print(f"band_code = {band}")
    print(f"vtune_v = {tune:.4f}")
    print(f"carrier_ghz = {carrier / 1e9:.4f}")
    print(f"* carrier at {STEP * 1e12:g} ps, where trap reads the tank within about 0.03 %")
    print(f"amplitude_mv = {1e3 * amplitude:.1f}")
    print(f"resonance_ghz = {frequency / 1e9:.4f}")
    print(f"tank_ohm = {resistance:.1f}")
    print(f"loaded_q = {quality:.2f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"leeson_1mhz_dbc = {value:.2f}")


if __name__ == "__main__":
    waves.command("phase_noise", main)
