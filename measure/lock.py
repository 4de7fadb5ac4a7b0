from pathlib import Path

from . import spice, waves

BENCH = Path("benches/lock.sp")
CENTRE = 38.5e9
REACH = 2000e6
RESOLUTION = 250e6
WINDOW = (4e-9, 6e-9)
STEP = 1e-12
LOCK_DEGREES = 10.0


def follows(table):
    """(locked, output amplitude in mV): the output keeps its phase against the drive over the window."""
    time = table["time"]
    drive = table["v(drive_p)"] - table["v(drive_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    return waves.phase_drift(time, drive, out, *WINDOW) < LOCK_DEGREES, 1e3 * waves.amplitude(time, out, *WINDOW)


def edge(locked_at, reach=REACH, resolution=RESOLUTION):
    """Largest offset up to reach, found by bisection, at which locked_at(offset) still holds.

    Reach is tried first, so a buffer that locks everywhere costs one run a side.
    """
    if not locked_at(0.0):
        return 0.0
    if locked_at(reach):
        return reach
    inside, outside = 0.0, reach
    while outside - inside > resolution:
        middle = 0.5 * (inside + outside)
        inside, outside = (middle, outside) if locked_at(middle) else (inside, middle)
    return inside


def main():
    header, cells, folder = spice.environment()
    amplitudes, results, supplies = {}, {}, {}

    def locked_at(frequency):
        if frequency in results:
            return results[frequency]
        name = f"lock_{frequency / 1e6:.0f}mhz"
        probes = ["v(drive_p)", "v(drive_n)", "v(outp)", "v(outn)", *spice.SUPPLY_PROBES]
        settings = {"fin": f"{frequency:.6g}", "stop": f"{WINDOW[1]:.4g}", "step": f"{STEP:.4g}"}
        deck = spice.compose(BENCH, header, cells, settings, probes, ["run", f"wrdata {name}.txt " + " ".join(probes)])
        spice.run(deck, folder, name)
        table = waves.read_table(folder / f"{name}.txt")
        supplies[frequency] = spice.supplies(table, header)
        results[frequency], amplitudes[frequency] = follows(table)
        return results[frequency]

    below = edge(lambda offset: locked_at(CENTRE - offset))
    above = edge(lambda offset: locked_at(CENTRE + offset))
    print(f"below_mhz = {below / 1e6:.0f}")
    print(f"above_mhz = {above / 1e6:.0f}")
    print(f"out_centre_mv = {amplitudes[CENTRE]:.2f}")
    for name, volts in supplies[CENTRE].items():
        print(f"{name} = {volts:.4f}")
    print(f"runs = {len(results)}")
    if REACH in (below, above):
        print(f"* locked out to the search reach of {REACH / 1e6:.0f} MHz on at least one side")


if __name__ == "__main__":
    waves.command("lock", main)
