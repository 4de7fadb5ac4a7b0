import math
import os
from pathlib import Path

import numpy as np

from . import waves

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
SETTLED = 4e-9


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise waves.MeasureError("SIGNOFF_TEMP is not a temperature") from None
    oscillation = waves.read_table(folder / "oscillation.txt")
    tank = oscillation["v(tank_p)"] - oscillation["v(tank_n)"]
    stop = oscillation["time"][-1]
    carrier = waves.frequency(oscillation["time"], tank, SETTLED, stop)
    amplitude = waves.amplitude(oscillation["time"], tank, SETTLED, stop)
    impedance = waves.read_table(folder / "impedance.txt")
    frequency, resistance, quality = resonance(impedance["frequency"], impedance["impedance"])
    noise = waves.read_table(folder / "noise.txt")
    density = float(np.interp(frequency, noise["frequency"], noise["onoise_spectrum"]))
    value, factor = leeson_dbc(carrier, amplitude, resistance, quality, density ** 2, kelvin)
    print(f"carrier_ghz = {carrier / 1e9:.4f}")
    print(f"amplitude_mv = {1e3 * amplitude:.1f}")
    print(f"tank_ohm = {resistance:.1f}")
    print(f"loaded_q = {quality:.2f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"leeson_1mhz_dbc = {value:.2f}")


if __name__ == "__main__":
    waves.command("phase_noise", main)
