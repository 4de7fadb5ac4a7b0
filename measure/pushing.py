import os
from pathlib import Path

from . import waves

TABLES = ("pushing_-0.025.txt", "pushing_0.025.txt")
WINDOW = (3e-9, 5e-9)
LEAST_AMPLITUDE = 0.05
LEAST_STEP = 0.01


def operating_point(table, window=WINDOW):
    """(VCO frequency in Hz, mean VCC in V) over the window."""
    time = table["time"]
    tank = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    if waves.amplitude(time, tank, *window) < LEAST_AMPLITUDE:
        raise waves.MeasureError("the VCO does not oscillate in the window")
    _, supply = waves.window(time, table["v(vcc)"], start=window[0], stop=window[1])
    return waves.frequency(time, tank, *window), float(supply.mean())


def pushing(low, high):
    """Frequency change per volt of VCC, in Hz/V, from two (frequency, VCC) points."""
    (low_frequency, low_supply), (high_frequency, high_supply) = low, high
    if abs(high_supply - low_supply) < LEAST_STEP:
        raise waves.MeasureError(f"the two runs differ by {1e3 * (high_supply - low_supply):.1f} mV of VCC")
    return (high_frequency - low_frequency) / (high_supply - low_supply)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    low, high = (operating_point(waves.read_table(folder / name)) for name in TABLES)
    for frequency, supply in (low, high):
        print(f"vco_ghz = {frequency / 1e9:.4f}")
        print(f"vcc_run_v = {supply:.4f}")
    print(f"pushing_ghz_per_v = {pushing(low, high) / 1e9:.3f}")


if __name__ == "__main__":
    waves.command("pushing", main)
