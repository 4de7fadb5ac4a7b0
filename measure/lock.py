from pathlib import Path

from . import netlist, spice, waves

BENCH = Path("benches/lock.sp")
LOADS = "wire_loads.inc"
# TP and TN of the core stay out, because the 100 ohm source stands for the tank they wire
PORTS = {"OUTP": "outp", "OUTN": "outn", "VBB": "vbb", "VBUF": "vbuf", "GBUF": "gate_buf", "GCROSS": "gate_cross", "VSS": "0"}
CENTRE = 38.5e9
REACH = 2000e6
RESOLUTION = 250e6
# 2 ns after the operating point the output was within 0.2 % of its final amplitude (ff_cold and ss_hot)
SETTLE = 2e-9
SEARCH = 2e-9
# A -14 dBc spur 20 MHz away swings the phase by 11.5 degrees or more over 25 ns, whatever
# its phase, and a free-running tone drifts 10 degrees once it is 1.1 MHz away.
CONFIRM = 25e-9
# the phase drift at ss_hot was under 0.2 degrees at 2 ps
STEP = 2e-12
COLUMNS = ("v(drive_p)", "v(drive_n)", "v(outp)", "v(outn)")


def judge(table, frequency, length):
    """Lock figures of one run over the window of this length after SETTLE (drift_deg,
    spur_dbc, locked), with the output power at the drive frequency in dBm into 100 ohm."""
    if missing := [name for name in ("time", *COLUMNS) if name not in table]:
        raise waves.MeasureError(f"the table has no {', '.join(missing)}")
    time = table["time"]
    start, stop = SETTLE, SETTLE + length
    if time[0] > start or time[-1] < stop - 1e-15:
        raise waves.MeasureError(f"the table runs from {time[0]:.4g} to {time[-1]:.4g} s, not over {start:.4g} to {stop:.4g} s")
    drive = table["v(drive_p)"] - table["v(drive_n)"]
    out = table["v(outp)"] - table["v(outn)"]

    # a drive away from the frequency asked for means the deck did not take its setting
    driven = waves.frequency(time, drive, start, stop)
    if abs(driven / frequency - 1) > 1e-4:
        raise waves.MeasureError(f"the drive runs at {driven:.6g} Hz, not at {frequency:.6g} Hz")

    found = waves.lock_figures(time, drive, out, start, stop)
    found["pout_dbm"] = waves.power_dbm(waves.fundamental(time, out, start, stop, frequency))
    return found


def bisect(holds, inside, outside, resolution):
    while outside - inside > resolution:
        middle = 0.5 * (inside + outside)
        inside, outside = (middle, outside) if holds(middle) else (inside, middle)
    return inside


def edge(locked_at, reach=REACH, resolution=RESOLUTION, confirmed_at=None):
    """Largest offset up to reach, found by bisection, at which locked_at(offset) still holds.

    Reach is tried first, so a buffer that locks everywhere costs one run a side. The centre
    is run only when the reach fails, because a lock range is one interval about the centre.
    A confirmed_at, the longer run, must also hold at the edge. The reach is then tried with
    it alone, and when it fails at the edge that locked_at found, the search goes on below
    that edge with confirmed_at.
    """
    if (confirmed_at or locked_at)(reach):
        return reach
    if not locked_at(0.0):
        return 0.0
    inside = bisect(locked_at, 0.0, reach, resolution)
    if confirmed_at is None or inside == 0.0 or confirmed_at(inside):
        return inside
    return bisect(confirmed_at, 0.0, inside, resolution)


def main():
    header, cells, folder = spice.environment()
    runs, supplies = {}, []

    # wire loads of the drawn core
    loads = netlist.wire_loads(cells.read_text(), "xbuffer", PORTS)
    included = netlist.write_loads(folder / LOADS, loads)
    totals = netlist.node_totals(loads)
    if missing := sorted({"outp", "outn"} - totals.keys()):
        raise netlist.NetlistError(f"the extracted core puts no wire load on {', '.join(missing)}")

    def judged(frequency, length):
        if (frequency, length) in runs:
            return runs[frequency, length]
        name = f"lock_{frequency / 1e6:.0f}mhz_{length * 1e9:.0f}ns"
        probes = [*COLUMNS, *spice.SUPPLY_PROBES]
        settings = {"fin": f"{frequency:.6g}", "stop": f"{SETTLE + length:.4g}", "step": f"{STEP:.4g}"}
        control = ["run", f"wrdata {name}.txt " + " ".join(probes)]
        deck = spice.compose(BENCH, header, cells, settings, probes, control, replace={LOADS: included})
        spice.run(deck, folder, name)
        table = waves.read_table(folder / f"{name}.txt")
        supplies.append(spice.supplies(table, header))
        runs[frequency, length] = judge(table, frequency, length)
        return runs[frequency, length]

    found = {}
    for side, sign in (("below", -1), ("above", 1)):
        offset = edge(lambda away: judged(CENTRE + sign * away, SEARCH)["locked"],
                      confirmed_at=lambda away: judged(CENTRE + sign * away, CONFIRM)["locked"])
        frequency = CENTRE + sign * offset
        length = max(length for run, length in runs if run == frequency)
        found[side] = (offset, frequency, length, runs[frequency, length])

    for side, (offset, *_) in found.items():
        print(f"{side}_mhz = {offset / 1e6:.0f}")
    for side, (*_, figures) in found.items():
        print(f"pout_{side}_dbm = {figures['pout_dbm']:.2f}")
        print(f"drift_{side}_deg = {figures['drift_deg']:.2f}")
        print(f"spur_{side}_dbc = {figures['spur_dbc']:.1f}")
    for name, volts in supplies[0].items():
        print(f"{name} = {volts:.4f}")
    print(f"wire_outp_ff = {1e15 * totals['outp']:.2f}")
    print(f"wire_outn_ff = {1e15 * totals['outn']:.2f}")
    print(f"runs = {len(runs)}")
    for side, (_, frequency, length, figures) in found.items():
        state = "locked" if figures["locked"] else "not locked"
        print(f"* {side} edge {state} over {length * 1e9:.0f} ns at {frequency / 1e9:.3f} GHz")
    if REACH in (found["below"][0], found["above"][0]):
        print(f"* locked out to the search reach of {REACH / 1e6:.0f} MHz on at least one side")


if __name__ == "__main__":
    waves.command("lock", main)
