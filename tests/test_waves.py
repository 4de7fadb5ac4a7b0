import math

import numpy as np
import pytest

from measure import waves
from measure.waves import MeasureError


def sine(frequency, amplitude=1.0, phase=0.0, stop=2e-9, step=0.25e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_known_sine():
    time, signal = sine(38.5e9)
    assert waves.frequency(time, signal, 0.1e-9, 1.9e-9) == pytest.approx(38.5e9, rel=1e-4)


def test_frequency_not_halved_or_doubled():
    time, signal = sine(19.25e9)
    assert waves.frequency(time, signal, 0.1e-9, 1.9e-9) == pytest.approx(19.25e9, rel=1e-4)


def test_frequency_needs_cycles():
    time = np.linspace(0, 1e-9, 400)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, np.zeros_like(time), 0, 1e-9)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, 1.0, -1.0])
    assert waves.crossings(time, signal) == pytest.approx([0.5])
    assert waves.crossings(time, signal, rising=False) == pytest.approx([2.5])


def uneven_time(stop, seed=3):
    # steps of 0.05 to 1 ps, as trap takes them
    steps = np.random.default_rng(seed).uniform(0.05e-12, 1e-12, int(2 * stop / 0.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_period_mean_cancels_the_swing_on_uneven_steps():
    time = uneven_time(1e-9)
    reference = np.sin(2 * np.pi * 38.5e9 * time)
    signal = 1.22 + 0.4 * np.sin(2 * np.pi * 38.5e9 * time + 0.7) + 0.05 * np.cos(4 * np.pi * 38.5e9 * time)
    assert waves.period_mean(time, signal, reference, 0.9e-9) == pytest.approx(1.22, abs=1e-4)
    # the plain mean of the same samples over three cycles misses by millivolts
    keep = (time > 0.9e-9 - 3 / 38.5e9) & (time <= 0.9e-9)
    assert abs(signal[keep].mean() - 1.22) > 1e-3


def test_period_mean_of_a_ramp_is_its_middle():
    time = uneven_time(1e-9)
    reference = np.sin(2 * np.pi * 40e9 * time)
    # crossings at whole multiples of 25 ps: the last three periods before 0.99 ns are 0.9 to 0.975 ns
    assert waves.period_mean(time, 2.0 * time / 1e-9, reference, 0.99e-9) == pytest.approx(2.0 * 0.9375, rel=1e-4)
    assert waves.period_mean(time, 2.0 * time / 1e-9, reference, 0.99e-9, periods=1) == pytest.approx(2.0 * 0.9625, rel=1e-4)


def test_time_mean_weighs_time_not_samples():
    # 0 V for 1 ns in 1000 samples, then 1 V for 1 ns in 10: the mean over time is 0.5 V
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    signal = (time > 1e-9).astype(float)
    assert waves.time_mean(time, signal, 0.0, 2e-9) == pytest.approx(0.5, abs=0.06)
    assert abs(signal.mean() - 0.5) > 0.4
    assert waves.time_mean(time, 3.0 * time / 1e-9, 0.25e-9, 1.75e-9) == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0.5e-9, 3e-9), (0.5e-9, 0.501e-9)])
def test_time_mean_outside_or_short_window_raises(start, stop):
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        waves.time_mean(time, time, start, stop)


def test_period_mean_needs_periods():
    time = np.arange(0, 1e-9, 0.25e-12)
    reference = np.sin(2 * np.pi * 38.5e9 * time)
    with pytest.raises(MeasureError):
        waves.period_mean(time, reference, reference, 60e-12)
    with pytest.raises(MeasureError):
        waves.period_mean(time, reference, np.zeros_like(time), 0.9e-9)


def test_amplitude_and_power():
    time, signal = sine(38.5e9, amplitude=0.4472)
    amplitude = waves.amplitude(time, signal, 0.1e-9, 1.9e-9)
    assert amplitude == pytest.approx(0.4472, rel=2e-3)
    assert waves.power_dbm(amplitude) == pytest.approx(0.0, abs=0.02)
    assert waves.power_dbm(2 * amplitude) == pytest.approx(6.02, abs=0.03)


def test_fundamental_ignores_harmonics_and_offset():
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate(([0.0, 2e-9], rng.uniform(0, 2e-9, 4000))))
    omega = 2 * np.pi * 38.5e9
    signal = 0.3 + 0.45 * np.sin(omega * time + 0.4) + 0.09 * np.sin(3 * omega * time + 1.1) + 0.05 * np.cos(2 * omega * time)
    assert waves.fundamental(time, signal, 0.1e-9, 1.9e-9, 38.5e9) == pytest.approx(0.45, rel=2e-3)
    assert waves.fundamental(time, 2 * signal, 0.1e-9, 1.9e-9, 38.5e9) == pytest.approx(0.90, rel=2e-3)
    # half the peak-to-peak is moved by the harmonics
    assert abs(waves.amplitude(time, signal, 0.1e-9, 1.9e-9) - 0.45) > 0.01


def test_fundamental_needs_whole_cycles_and_samples():
    time, signal = sine(38.5e9)
    with pytest.raises(waves.MeasureError):
        waves.fundamental(time, signal, 1.0e-9, 1.02e-9, 38.5e9)
    with pytest.raises(waves.MeasureError):
        waves.fundamental(time[::40], signal[::40], 0.1e-9, 1.9e-9, 38.5e9)


def test_phase_drift_locked_and_slipping():
    time, drive = sine(38.5e9)
    _, locked = sine(38.5e9, phase=1.0)
    _, beating = sine(38.5e9 + 200e6, phase=1.0)
    assert waves.phase_drift(time, drive, locked, 0.1e-9, 1.9e-9) < 0.5
    # 200 MHz of beat turns 0.36 cycle in 1.8 ns
    assert waves.phase_drift(time, drive, beating, 0.1e-9, 1.9e-9) == pytest.approx(0.36 * 360, rel=0.05)
    assert waves.phase_drift(time, beating, drive, 0.1e-9, 1.9e-9) == pytest.approx(0.36 * 360, rel=0.05)


def test_rise_time_of_known_envelope():
    time = np.arange(0, 10e-9, 0.25e-12)
    envelope = 1 - np.exp(-np.clip(time - 1e-9, 0, None) / 1e-9)
    signal = envelope * np.sin(2 * np.pi * 38.5e9 * time)
    # 90 % of 1 - exp(-t/tau) is reached after tau ln 10
    expected = 1e-9 * math.log(10)
    assert waves.rise_time(time, signal, 1e-9, 8e-9) == pytest.approx(expected, rel=0.03)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    table = waves.read_table(path)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"].tolist() == [1, 2, 3]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n 2 3\n", " time v(a)\n 0 1 2\n 1 2 3\n 2 3 4\n",
                                  " time v(a)\n 2 1\n 1 2\n 0 3\n", " time v(a)\n 0 1\n 1 nan\n 2 3\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "absent.txt")
