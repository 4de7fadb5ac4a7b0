import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def command(name, main):
    """Run a bench script's main; a measurement error ends it with its message and exit code 1."""
    try:
        sys.exit(main() or 0)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# TABLES

def read_table(path):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return {name: rows[:, column] for column, name in enumerate(names)}


def window(time, *signals, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 8:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {keep.sum()} samples")
    return (time[keep], *(signal[keep] for signal in signals))


# CROSSINGS

def crossings(time, signal, level=0.0, rising=True):
    """Interpolated times at which signal passes level, upward or downward."""
    above = signal > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def frequency(time, signal, start, stop, level=None):
    """Mean frequency from the rising crossings of the window's mid level."""
    time, signal = window(time, signal, start=start, stop=stop)
    if level is None:
        level = 0.5 * (signal.max() + signal.min())
    edges = crossings(time, signal, level)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings from {start:.4g} to {stop:.4g} s, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def time_mean(time, signal, start, stop):
    """Mean of signal over time from start to stop, with the ends interpolated.

    Trap's steps are uneven (shorter on fast edges), so a plain mean of the samples would
    weight the edges more than the time they last.
    """
    between = (time > start) & (time < stop)
    # 1 fs of slack for an end time that was summed or printed
    if between.sum() < 8 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {between.sum()} samples")
    points = np.concatenate(([start], time[between], [stop]))
    return float(np.trapezoid(np.interp(points, time, signal), points) / (stop - start))


def period_mean(time, signal, reference, stop, periods=3):
    """Time mean of signal over the last whole periods of reference before stop.

    The periods run from one rising zero crossing of reference to another, and the ends are
    interpolated, so a swing at reference's frequency and its harmonics cancels whatever
    the sampling. Trap's steps are uneven, so a plain mean of the samples would not.
    """
    inside = time <= stop
    edges = crossings(time[inside], reference[inside])
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings before {stop:.4g} s, too few for {periods} periods")
    first, last = edges[-periods - 1], edges[-1]
    between = (time > first) & (time < last)
    if between.sum() < 8 * periods:
        raise MeasureError(f"{between.sum()} samples for {periods} periods, too few for a mean")
    return time_mean(time, signal, first, last)


def amplitude(time, signal, start, stop):
    """Half the peak-to-peak value in the window."""
    time, signal = window(time, signal, start=start, stop=stop)
    return 0.5 * (signal.max() - signal.min())


def fundamental(time, signal, start, stop, frequency):
    """Peak amplitude of the component at frequency, from a DFT over the whole cycles that end at stop."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 1:
        raise MeasureError(f"no whole cycle of {frequency:.4g} Hz from {start:.4g} to {stop:.4g} s")
    first = stop - cycles / frequency
    inside = (time > first) & (time < stop)
    if inside.sum() < 8 * cycles:
        raise MeasureError(f"{inside.sum()} samples for {cycles} cycles, too few for a DFT")

    # the window's ends are interpolated, so the integral covers exactly whole cycles
    points = np.concatenate(([first], time[inside], [stop]))
    values = np.interp(points, time, signal)
    rotation = np.exp(-2j * np.pi * frequency * points)
    return float(2 * abs(np.trapezoid(values * rotation, points)) / (stop - first))


def power_dbm(peak_volts, ohms=100.0):
    """Power of a sine of this differential peak in a resistor, in dBm."""
    if peak_volts <= 0:
        return -math.inf
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


# LOCK

LOCK_DEGREES = 10.0
LOCK_SPUR_DBC = -20.0


def phase_drift(time, drive, output, start, stop):
    """Peak-to-peak drift in degrees of output's phase against drive over the window.

    A signal that follows its drive keeps a fixed phase. One that runs at its own
    frequency slips, and the drift grows with the beat.
    """
    time, drive, output = window(time, drive, output, start=start, stop=stop)
    drive_edges = crossings(time, drive - drive.mean())
    output_edges = crossings(time, output - output.mean())
    if len(drive_edges) < 4 or len(output_edges) < 4:
        raise MeasureError("too few cycles in the window to compare phases")
    period = np.diff(drive_edges)
    phases = []
    for edge, length in zip(drive_edges[:-1], period):
        later = output_edges[output_edges >= edge]
        if len(later) == 0:
            break
        phases.append((later[0] - edge) / length)
    if len(phases) < 3:
        raise MeasureError("too few output edges after the drive edges")
    turns = np.unwrap(2 * np.pi * np.array(phases)) / (2 * np.pi)
    return 360.0 * (turns.max() - turns.min())


def spur_dbc(time, drive, output, start, stop):
    """Strongest component of output away from the drive's frequency, in dB against output's
    component at that frequency.

    Output's offset, trend and the drive's harmonics up to the Nyquist frequency of the
    sampling are fitted and removed first. A harmonic follows the drive by construction, and
    the fit, unlike a DFT, leaves no leakage of the carrier. The rest is searched beyond one
    resolution (one over the window) from DC and from every harmonic, on a spectrum
    interpolated fourfold.
    """
    carrier = frequency(time, drive, start, stop)
    time, output = window(time, output, start=start, stop=stop)
    if not np.all(np.isfinite(output)):
        raise MeasureError("the output holds a value that is not finite")

    # The output is carried onto a uniform grid at its median step. Trap's steps are uneven,
    # and the straight lines that join them leave spurs of their own, near -45 dBc when 2 ps
    # steps move by up to 0.3 ps.
    step = float(np.median(np.diff(time)))
    if step <= 0 or carrier * step > 0.25:
        raise MeasureError(f"a {step:.3g} s step is too coarse for {carrier:.4g} Hz")
    count = int((time[-1] - time[0]) / step) + 1
    grid = time[0] + step * np.arange(count)
    values = np.interp(grid, time, output)
    span = count * step

    # offset, trend and harmonics
    since = grid - grid.mean()
    harmonics = np.arange(1, int(0.5 / (step * carrier)) + 1)
    angles = 2 * np.pi * carrier * np.outer(since, harmonics)
    basis = np.column_stack([np.ones(count), since / span, np.cos(angles), np.sin(angles)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    fundamental = math.hypot(weights[2], weights[2 + len(harmonics)])
    rest = values - basis @ weights

    # spectrum of the rest, away from DC and every harmonic
    points = 1 << int(math.ceil(math.log2(4 * count)))
    amplitudes = 2 * np.abs(np.fft.rfft(rest, points)) / count
    frequencies = np.fft.rfftfreq(points, step)
    nearest = np.abs(frequencies[:, None] - carrier * np.concatenate(([0], harmonics))[None, :]).min(axis=1)
    away = nearest >= 1 / span
    if not away.any():
        raise MeasureError(f"a {span:.3g} s window resolves nothing away from {carrier:.4g} Hz")
    if fundamental == 0:
        return math.inf
    return 20 * math.log10(max(amplitudes[away].max(), 1e-300) / fundamental)


def lock_figures(time, drive, output, start, stop):
    """Phase drift in degrees, strongest spur in dBc, and locked: the drift under
    LOCK_DEGREES and the spur at or below LOCK_SPUR_DBC."""
    drift = phase_drift(time, drive, output, start, stop)
    spur = spur_dbc(time, drive, output, start, stop)
    return {"drift_deg": drift, "spur_dbc": spur, "locked": drift < LOCK_DEGREES and spur <= LOCK_SPUR_DBC}


# SETTLING

def envelope(time, signal):
    """Times and heights of each half cycle's peak of |signal - final mean|."""
    centre = signal[len(signal) // 2:].mean()
    deviation = signal - centre
    sign = np.sign(deviation)
    turns = np.flatnonzero(sign[:-1] != sign[1:])
    peaks_time, peaks = [], []
    for first, last in zip(turns[:-1], turns[1:]):
        part = np.abs(deviation[first:last + 1])
        index = first + int(np.argmax(part))
        peaks_time.append(time[index])
        peaks.append(part.max())
    return np.array(peaks_time), np.array(peaks)


def rise_time(time, signal, start, final_from, fraction=0.9):
    """Time from start until the envelope first reaches fraction of its final height.

    The final height is the mean envelope after final_from.
    """
    peaks_time, peaks = envelope(time, signal)
    final = peaks[peaks_time >= final_from]
    if len(final) < 4:
        raise MeasureError("too few cycles after final_from to set the final amplitude")
    target = fraction * final.mean()
    reached = np.flatnonzero((peaks >= target) & (peaks_time >= start))
    if len(reached) == 0:
        raise MeasureError("the envelope never reaches its target")
    index = reached[0]
    if index == 0:
        return peaks_time[0] - start
    before, after = peaks[index - 1], peaks[index]
    share = (target - before) / (after - before) if after != before else 1.0
    return peaks_time[index - 1] + share * (peaks_time[index] - peaks_time[index - 1]) - start
