from pathlib import Path

from . import netlist, spice, waves

BENCH = Path("benches/lock.sp")
LOADS = "wire_loads.inc"
# TP and TN of the core stay out, because the 100 ohm source stands for the tank they wire
PORTS = {"OUTP": "outp", "OUTN": "outn", "VBB": "vbb", "VBUF": "vbuf", "GBUF": "gate_buf", "GCROSS": "gate_cross", "VSS": "0"}
CENTRE = 38.5e9
REACH = 2000e6
RESOLUTION = 250e6
WINDOW = (3e-9, 5e-9)
# the phase drift at ss_hot was under 0.2 degrees at 2 ps
STEP = 2e-12
LOCK_DEGREES = 10.0


def follows(table):
    """(locked, output amplitude in mV): the output keeps its phase against the drive over the window."""
    time = table["time"]
    drive = table["v(drive_p)"] - table["v(drive_n)"]
    out = table["v(outp)"] - table["v(outn)"]
    return waves.phase_drift(time, drive, out, *WINDOW) < LOCK_DEGREES, 1e3 * waves.amplitude(time, out, *WINDOW)


def edge(locked_at, reach=REACH, resolution=RESOLUTION):
    """Largest offset up to reach, found by bisection, at which locked_at(offset) still holds.

    Reach is tried first, so a buffer that locks everywhere costs one run a side. The centre
    is run only when the reach fails, because a lock range is one interval about the centre.
    """
    if locked_at(reach):
        return reach
    if not locked_at(0.0):
        return 0.0
    inside, outside = 0.0, reach
    while outside - inside > resolution:
        middle = 0.5 * (inside + outside)
        inside, outside = (middle, outside) if locked_at(middle) else (inside, middle)
    return inside


def main():
    header, cells, folder = spice.environment()
    amplitudes, results, supplies = {}, {}, {}

    # wire loads of the drawn core
    loads = netlist.wire_loads(cells.read_text(), "xbuffer", PORTS)
    included = netlist.write_loads(folder / LOADS, loads)
    totals = netlist.node_totals(loads)
    if missing := sorted({"outp", "outn"} - totals.keys()):
        raise netlist.NetlistError(f"the extracted core puts no wire load on {', '.join(missing)}")

    def locked_at(frequency):
        if frequency in results:
            return results[frequency]
        name = f"lock_{frequency / 1e6:.0f}mhz"
        probes = ["v(drive_p)", "v(drive_n)", "v(outp)", "v(outn)", *spice.SUPPLY_PROBES]
        settings = {"fin": f"{frequency:.6g}", "stop": f"{WINDOW[1]:.4g}", "step": f"{STEP:.4g}"}
        deck = spice.compose(BENCH, header, cells, settings, probes, ["run", f"wrdata {name}.txt " + " ".join(probes)],
                             replace={LOADS: included})
        spice.run(deck, folder, name)
        table = waves.read_table(folder / f"{name}.txt")
        supplies[frequency] = spice.supplies(table, header)
        results[frequency], amplitudes[frequency] = follows(table)
        return results[frequency]

    below = edge(lambda offset: locked_at(CENTRE - offset))
    above = edge(lambda offset: locked_at(CENTRE + offset))
    print(f"below_mhz = {below / 1e6:.0f}")
    print(f"above_mhz = {above / 1e6:.0f}")
    print(f"out_min_mv = {min(amplitudes.values()):.2f}")
    for name, volts in next(iter(supplies.values())).items():
        print(f"{name} = {volts:.4f}")
    print(f"wire_outp_ff = {1e15 * totals['outp']:.2f}")
    print(f"wire_outn_ff = {1e15 * totals['outn']:.2f}")
    print(f"runs = {len(results)}")
    if REACH in (below, above):
        print(f"* locked out to the search reach of {REACH / 1e6:.0f} MHz on at least one side")


if __name__ == "__main__":
    waves.command("lock", main)
