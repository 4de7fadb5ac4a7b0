import math
from pathlib import Path

import numpy as np

from . import netlist, spice, waves

BENCH = Path("benches/ringdown.sp")
TABLE = "ringdown.txt"
LOADS = "wire_loads.inc"
PROBES = ["v(outp)", "v(outn)", "v(passive_outp)", "v(passive_outn)", "v(marker)", *spice.SUPPLY_PROBES]
# TP and TN of the core stay out, because the 100 ohm resistors stand for the tank they wire.
# The reference copy has its cross-pair tail gate on VSS.
PORTS = {
    "xbuffer": {"OUTP": "outp", "OUTN": "outn", "VBB": "vbb", "VBUF": "vbuf", "GBUF": "gate_buf", "GCROSS": "gate_cross", "VSS": "0"},
    "xbuffer_passive": {"OUTP": "passive_outp", "OUTN": "passive_outn", "VBB": "passive_vbb", "VBUF": "passive_vbuf",
                        "GBUF": "passive_gate_buf", "GCROSS": "0", "VSS": "0"},
}
STEP = 2e-12
SKIP = 10e-12
# The undriven divider free-runs near 58 GHz and leaks a steady tone of about 0.1 mV onto the
# outputs, so the ring is taken as the strongest damped mode in BAND rather than from an envelope.
ORDER = 10
BAND = (30e9, 48e9)


def kick_end(table):
    """Time at which the kick marker falls."""
    marker = table["v(marker)"]
    falls = waves.crossings(table["time"], marker, 0.5 * (marker.max() + marker.min()), rising=False)
    if len(falls) != 1:
        raise waves.MeasureError(f"{len(falls)} falling edges on the kick marker, expected one")
    return falls[0]


def modes(signal, step, order=ORDER):
    """Frequencies (Hz), decay rates (1/s, negative when growing) and amplitudes of the damped
    sinusoids in a uniformly sampled signal, by the matrix pencil method."""
    signal = np.asarray(signal, dtype=float)
    count = len(signal)
    pencil = count // 3
    if count < 3 * order:
        raise waves.MeasureError(f"{count} samples are too few for {order} modes")
    hankel = np.array([signal[row:row + pencil + 1] for row in range(count - pencil)])
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    rank = min(order, int(np.count_nonzero(singular > 1e-9 * singular[0])))
    basis = right[:rank].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])

    # amplitudes by least squares on the roots
    powers = roots[np.newaxis, :] ** np.arange(count)[:, np.newaxis]
    weights, *_ = np.linalg.lstsq(powers, signal.astype(complex), rcond=None)
    poles = np.log(roots) / step
    return poles.imag / (2 * math.pi), -poles.real, 2 * np.abs(weights)


def ring(table, prefix="", step=STEP, skip=SKIP, band=BAND):
    """(frequency in Hz, decay rate in 1/s) of the strongest mode in band after the kick,
    on the outputs whose node names start with prefix."""
    time = table["time"]
    start = kick_end(table) + skip
    if time[-1] - start < 60 * step:
        raise waves.MeasureError("the run ends too soon after the kick")
    grid = np.arange(start, time[-1], step)
    out = np.interp(grid, time, table[f"v({prefix}outp)"] - table[f"v({prefix}outn)"])
    frequency, decay, amplitude = modes(out - out.mean(), step)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise waves.MeasureError(f"no mode from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz after the kick")
    strongest = np.flatnonzero(inside)[np.argmax(amplitude[inside])]
    return float(frequency[strongest]), float(decay[strongest])


def loop_gain(active, passive):
    """Loop gain of the cross pair at resonance from the (frequency, decay rate) of the tank with and
    without it. The decay rate is the net conductance over twice the capacitance, and the capacitance
    scales as one over the frequency squared for one inductance."""
    (frequency, decay), (passive_frequency, passive_decay) = active, passive
    if passive_decay <= 0:
        raise waves.MeasureError("the tank without the cross pair does not decay")
    return 1 - decay / passive_decay * (passive_frequency / frequency) ** 2


def figures(path, header):
    """Print the supplies simulated, then the ring of both copies from the table at path."""
    table = waves.read_table(path)
    for name, volts in spice.supplies(table, header).items():
        print(f"{name} = {volts:.4f}")
    frequency, decay = ring(table)
    passive = ring(table, "passive_")
    print(f"passive_ring_ghz = {passive[0] / 1e9:.3f}")
    print(f"passive_tau_ps = {1e12 / passive[1]:.2f}")
    print(f"loop_gain = {loop_gain((frequency, decay), passive):.4f}")
    print(f"ring_ghz = {frequency / 1e9:.3f}")
    print(f"cycle_ratio = {math.exp(-decay / frequency):.4f}")
    if decay > 0:
        print(f"tau_ps = {1e12 / decay:.2f}")
        print(f"q_ring = {math.pi * frequency / decay:.2f}")
    else:
        print("* the ring grows after the kick, so it has no decay time")


def main():
    header, cells, folder = spice.environment()

    # wire loads of the drawn core on both copies
    text = cells.read_text()
    loads = [load for name, ports in PORTS.items() for load in netlist.wire_loads(text, name, ports)]
    included = netlist.write_loads(folder / LOADS, loads)

    control = ["run", f"wrdata {TABLE} " + " ".join(PROBES)]
    deck = spice.compose(BENCH, header, cells, saves=PROBES, control=control, replace={LOADS: included})
    spice.run(deck, folder, "ringdown")
    figures(folder / TABLE, header)


if __name__ == "__main__":
    waves.command("ringdown", main)
