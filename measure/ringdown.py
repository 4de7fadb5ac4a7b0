import argparse
import math
from pathlib import Path

import numpy as np

from . import extracted, netlist, spice, waves

BENCH = Path("benches/ringdown.sp")
TABLE = "ringdown.txt"
LOADS = "wire_loads.inc"
PAIRS = {"output": ("v(outp)", "v(outn)"), "tank": ("v(tank_p)", "v(tank_n)"), "alone": ("v(alone_tank_p)", "v(alone_tank_n)"),
         "fifty": ("v(fifty_outp)", "v(fifty_outn)"), "passive": ("v(passive_outp)", "v(passive_outn)")}
PROBES = [*(probe for pair in PAIRS.values() for probe in pair), "v(marker)", *spice.SUPPLY_PROBES]
# TP and TN of the core stay out, because the 50 ohm resistors stand for the tank they wire.
# The passive copy has its cross-pair tail gate on VSS.
PORTS = {
    "xbuffer": {"OUTP": "fifty_outp", "OUTN": "fifty_outn", "VBB": "fifty_vbb", "VBUF": "fifty_vbuf", "GBUF": "fifty_gate_buf",
                "GCROSS": "fifty_gate_cross", "VSS": "0"},
    "xbuffer_passive": {"OUTP": "passive_outp", "OUTN": "passive_outn", "VBB": "passive_vbb", "VBUF": "passive_vbuf",
                        "GBUF": "passive_gate_buf", "GCROSS": "0", "VSS": "0"},
}
# Of the band codes and VTUNE levels tried at ff_cold, band code 0 from VTUNE 0.9 V up brings
# the VCO tank nearest the buffer's and damps the slower mode least.
BAND, TUNE = 0, 1.2
STEP, STOP = 0.25e-12, 650e-12
SAMPLE = 2e-12
SKIP = 10e-12
# The undriven divider's first stage free-runs and leaks a steady tone near 79 GHz of about
# 0.1 mV onto the outputs, so rings are taken from damped modes in RANGE rather than from an envelope.
ORDER = 10
RANGE = (30e9, 48e9)
# A mode weaker than this on both nodes, against the strongest in RANGE there, is fitting noise.
# The weaker of the two real modes came out at 43 % or more at every corner.
WEAKEST = 0.1


# FITTING

def kick_end(table):
    """Time at which the kick marker falls."""
    if "v(marker)" not in table:
        raise waves.MeasureError("the table has no v(marker)")
    marker = table["v(marker)"]
    falls = waves.crossings(table["time"], marker, 0.5 * (marker.max() + marker.min()), rising=False)
    if len(falls) != 1:
        raise waves.MeasureError(f"{len(falls)} falling edges on the kick marker, expected one")
    return falls[0]


def modes(signals, step, order=ORDER):
    """Frequencies (Hz), decay rates (1/s, negative when growing) and amplitudes of the damped
    sinusoids in uniformly sampled signals, by the matrix pencil method.

    signals is one signal or several that share their poles. Each one's Hankel matrix is scaled
    to its rms before they are stacked, so a weak node counts as much as a strong one.
    Amplitudes come back one row per signal, at the first sample.
    """
    rows = np.atleast_2d(np.asarray(signals, dtype=float))
    count = rows.shape[1]
    pencil = count // 3
    if count < 3 * order:
        raise waves.MeasureError(f"{count} samples are too few for {order} modes")
    scale = np.sqrt(np.mean(rows ** 2, axis=1))
    if not np.all(scale > 0):
        raise waves.MeasureError("a signal to fit is flat")
    hankel = np.vstack([np.array([row[start:start + pencil + 1] for start in range(count - pencil)]) / size
                        for row, size in zip(rows, scale)])
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    rank = min(order, int(np.count_nonzero(singular > 1e-9 * singular[0])))
    basis = right[:rank].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])

    # amplitudes by least squares on the roots
    powers = roots[np.newaxis, :] ** np.arange(count)[:, np.newaxis]
    weights, *_ = np.linalg.lstsq(powers, rows.T.astype(complex), rcond=None)
    poles = np.log(roots) / step
    return poles.imag / (2 * math.pi), -poles.real, 2 * np.abs(weights.T)


def after_kick(table, names, step=SAMPLE, skip=SKIP):
    """The differential signal of each named pair of PAIRS, from skip after the kick to the end
    on a grid of step, less its mean."""
    time = table["time"]
    start = kick_end(table) + skip
    if time[-1] - start < 60 * step:
        raise waves.MeasureError("the run ends too soon after the kick")
    grid = np.arange(start, time[-1], step)
    found = []
    for name in names:
        positive, negative = PAIRS[name]
        for probe in (positive, negative):
            if probe not in table:
                raise waves.MeasureError(f"the table has no {probe}")
        signal = np.interp(grid, time, table[positive] - table[negative])
        found.append(signal - signal.mean())
    return found


def in_range(frequency, band):
    inside = np.flatnonzero((frequency >= band[0]) & (frequency <= band[1]))
    if not inside.size:
        raise waves.MeasureError(f"no mode from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz after the kick")
    return inside


def ring(table, name, step=SAMPLE, skip=SKIP, band=RANGE):
    """(frequency in Hz, decay rate in 1/s) of the strongest mode in band after the kick on the
    named pair of nodes."""
    signals = after_kick(table, [name], step, skip)
    frequency, decay, amplitude = modes(signals, step)
    inside = in_range(frequency, band)
    strongest = inside[np.argmax(amplitude[0, inside])]
    return float(frequency[strongest]), float(decay[strongest])


def coupled(table, step=SAMPLE, skip=SKIP, band=RANGE, weakest=WEAKEST):
    """The two damped modes that the buffer output and the VCO tank share after the kick, lower
    frequency first, each as (frequency in Hz, decay rate in 1/s, output over tank amplitude).

    Both nodes are fitted with one set of poles, and the two modes in band that are strongest on
    either node are kept. They are the modes of the VCO tank and of the buffer's tank, joined
    forward by the CE pair and back by its Ccb. Where VTUNE brings the VCO tank near the buffer's
    frequency the two trade places, so neither frequency nor share tells them apart for sure: at
    ff_cold in band code 0 both ride about six times higher on the output than on the tank, and
    the order of those shares flips between neighbouring VTUNE levels. With the VCO tail off every
    gain is the buffer's, so the slower mode is the one the buffer holds up, and it is the figure.
    The bench's second core, with the buffer off, shows the VCO tank's own decay beside them.
    """
    signals = after_kick(table, ["output", "tank"], step, skip)
    frequency, decay, amplitude = modes(signals, step)
    inside = in_range(frequency, band)

    # strength on each node against that node's strongest mode in band
    relative = amplitude[:, inside] / amplitude[:, inside].max(axis=1, keepdims=True)
    strength = relative.max(axis=0)
    order = np.argsort(strength)[::-1]
    if inside.size < 2 or strength[order[1]] < weakest:
        raise waves.MeasureError(f"one damped mode from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz after the kick, expected two")
    kept = sorted(inside[order[:2]], key=lambda index: frequency[index])
    found = []
    for index in kept:
        if not amplitude[1, index] > 0:
            raise waves.MeasureError(f"the mode at {frequency[index] / 1e9:.3f} GHz has no amplitude on the VCO tank")
        found.append((float(frequency[index]), float(decay[index]), float(amplitude[0, index] / amplitude[1, index])))
    return found


def cycle_ratio(frequency, decay):
    """Envelope from one cycle to the next."""
    return math.exp(-decay / frequency)


def loop_gain(active, passive):
    """Loop gain of the cross pair at resonance from the (frequency, decay rate) of the tank with and
    without it. The decay rate is the net conductance over twice the capacitance, and the capacitance
    scales as one over the frequency squared for one inductance."""
    (frequency, decay), (passive_frequency, passive_decay) = active, passive
    if passive_decay <= 0:
        raise waves.MeasureError("the tank without the cross pair does not decay")
    return 1 - decay / passive_decay * (passive_frequency / frequency) ** 2


# FIGURES

def figures(path, header):
    """Print the supplies simulated, the two modes on the VCO tank with the slower one as
    cycle_ratio, the VCO tank alone, and the ring of both 50 ohm copies from the table at path."""
    table = waves.read_table(path)
    for name, volts in spice.supplies(table, header).items():
        print(f"{name} = {volts:.4f}")

    # buffer on the VCO tank
    pair = coupled(table)
    for name, (frequency, decay, share) in zip(("low", "high"), pair):
        print(f"{name}_mode_ghz = {frequency / 1e9:.3f}")
        print(f"{name}_mode_cycle_ratio = {cycle_ratio(frequency, decay):.4f}")
        print(f"{name}_mode_output_over_tank = {share:.3f}")
    frequency, decay, _ = min(pair, key=lambda mode: mode[1] / mode[0])
    print(f"ring_ghz = {frequency / 1e9:.3f}")
    print(f"cycle_ratio = {cycle_ratio(frequency, decay):.4f}")
    alone = ring(table, "alone")
    print(f"tank_alone_ghz = {alone[0] / 1e9:.3f}")
    print(f"tank_alone_cycle_ratio = {cycle_ratio(*alone):.4f}")

    # buffer from 50 ohm
    fifty = ring(table, "fifty")
    passive = ring(table, "passive")
    print(f"passive_ring_ghz = {passive[0] / 1e9:.3f}")
    print(f"passive_tau_ps = {1e12 / passive[1]:.2f}")
    print(f"loop_gain_50ohm = {loop_gain(fifty, passive):.4f}")
    print(f"ring_50ohm_ghz = {fifty[0] / 1e9:.3f}")
    print(f"cycle_ratio_50ohm = {cycle_ratio(*fifty):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Buffer ring-down on the VCO tank and from 50 ohm")
    parser.add_argument("--band", type=int, choices=range(4), default=BAND, help="band code")
    parser.add_argument("--tune", type=float, default=TUNE, help="VTUNE in volts")
    options = parser.parse_args(argv)
    header, cells, folder = spice.environment()

    # wire loads of the drawn core on the 50 ohm copies
    loads = [load for name, ports in PORTS.items() for load in netlist.wire_loads(cells.read_text(), name, ports)]
    included = netlist.write_loads(folder / LOADS, loads)

    core = extracted.for_bench(header, cells, folder)
    params = {"band0": options.band & 1, "band1": options.band >> 1, "tune": f"{options.tune:g}", "step": f"{STEP:.4g}",
              "stop": f"{STOP:.4g}"}
    control = ["run", f"wrdata {TABLE} " + " ".join(PROBES)]
    deck = spice.compose(BENCH, header, core, params, saves=PROBES, control=control, replace={LOADS: included})
    spice.run(deck, folder, "ringdown")
    print(f"band_code = {options.band}")
    print(f"vtune_v = {options.tune:.3f}")
    figures(folder / TABLE, header)


if __name__ == "__main__":
    waves.command("ringdown", main)
