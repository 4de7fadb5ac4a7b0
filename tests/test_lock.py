import math

import numpy as np
import pytest

from measure import lock, waves
from measure.waves import MeasureError

CARRIER = 38.5e9


def table(output, length, step=2e-12, carrier=CARRIER, jitter=0.0):
    """A lock run's table: the drive at carrier, 0.26 V differential, and output(time) as the
    buffer's differential output. Jitter moves each sample by up to half that share of a step,
    as trap's uneven steps do."""
    time = np.arange(0, lock.SETTLE + length + 0.1e-9, step)
    time[1:-1] += jitter * step * np.random.default_rng(7).uniform(-0.5, 0.5, len(time) - 2)
    drive = 0.26 * np.sin(2 * np.pi * carrier * time)
    out = output(time)
    return {"time": time, "v(drive_p)": 1.5 + drive / 2, "v(drive_n)": 1.5 - drive / 2, "v(outp)": 1.5 + out / 2,
            "v(outn)": 1.5 - out / 2}


def tone(amplitude=0.3, offset=0.0):
    return lambda time: amplitude * np.sin(2 * np.pi * (CARRIER + offset) * time + 1.0)


def spurred(*spurs, amplitude=0.3):
    """The carrier at 0.3 V peak with spurs given as (dBc, offset in Hz, phase)."""
    def output(time):
        total = tone(amplitude)(time)
        for dbc, offset, phase in spurs:
            total += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * (CARRIER + offset) * time + 1.0 + phase)
        return total
    return output


# KNOWN WAVEFORMS

@pytest.mark.parametrize("length", [lock.SEARCH, lock.CONFIRM])
def test_clean_tone_is_locked(length):
    found = lock.judge(table(tone(), length, jitter=0.3), CARRIER, length)
    assert found["locked"]
    assert found["drift_deg"] < 0.5
    # the floor that resampling the uneven steps leaves
    assert found["spur_dbc"] < -40
    # 0.3 V peak into 100 ohm is 0.45 mW
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(0.45), abs=0.02)


def test_output_power_is_the_fundamental_alone():
    third = lambda time: tone(0.6)(time) + 0.2 * np.sin(3 * (2 * np.pi * CARRIER * time + 1.0))
    found = lock.judge(table(third, lock.SEARCH), CARRIER, lock.SEARCH)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(1.8), abs=0.02)
    # a harmonic follows the drive, so it is not a spur
    assert found["locked"] and found["spur_dbc"] < -50


@pytest.mark.parametrize("offset", [20e6, -20e6])
def test_free_running_tone_20_mhz_away_is_not_locked(offset):
    short = lock.judge(table(tone(0.26, offset), lock.SEARCH), CARRIER, lock.SEARCH)
    # 20 MHz slips 14.4 degrees in 2 ns, less one carrier cycle at the window's end
    assert short["drift_deg"] == pytest.approx(360 * 20e6 * (lock.SEARCH - 1 / CARRIER), rel=0.05)
    assert not short["locked"]
    assert not lock.judge(table(tone(0.26, offset), lock.CONFIRM), CARRIER, lock.CONFIRM)["locked"]


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_spur_20_mhz_away_fails_the_confirmation_alone(phase):
    output = spurred((-14, 20e6, phase))
    confirmed = lock.judge(table(output, lock.CONFIRM), CARRIER, lock.CONFIRM)
    assert not confirmed["locked"]
    # the half beat that 25 ns holds swings the phase by asin(0.2) at the least
    assert confirmed["drift_deg"] > 11.0
    # 2 ns holds a twenty-fifth of the beat, too little to tell
    assert lock.judge(table(output, lock.SEARCH), CARRIER, lock.SEARCH)["locked"]


@pytest.mark.parametrize("offset", [3e9, -3e9])
def test_spur_3_ghz_away_is_not_locked_over_2_ns(offset):
    found = lock.judge(table(spurred((-14, offset, 0.0)), lock.SEARCH, jitter=0.3), CARRIER, lock.SEARCH)
    assert found["spur_dbc"] == pytest.approx(-14, abs=0.5)
    assert not found["locked"]


def test_amplitude_modulation_fails_on_its_spectrum_alone():
    # sidebands 3 GHz either side at -14 dBc each, which leave every crossing in place
    output = lambda time: tone()(time) * (1 + 0.4 * np.cos(2 * np.pi * 3e9 * time))
    found = lock.judge(table(output, lock.SEARCH), CARRIER, lock.SEARCH)
    assert found["drift_deg"] < 1
    assert found["spur_dbc"] == pytest.approx(-14, abs=0.5)
    assert not found["locked"]


def test_spur_threshold():
    weak = lock.judge(table(spurred((-24, 3e9, 0.0)), lock.SEARCH), CARRIER, lock.SEARCH)
    strong = lock.judge(table(spurred((-17, 3e9, 0.0)), lock.SEARCH), CARRIER, lock.SEARCH)
    assert weak["spur_dbc"] == pytest.approx(-24, abs=0.5) and weak["locked"]
    assert strong["spur_dbc"] == pytest.approx(-17, abs=0.5) and not strong["locked"]


@pytest.mark.parametrize("first, second", [(-14, -26), (-26, -14)])
def test_strongest_spur_wins_in_either_place(first, second):
    output = spurred((first, -3e9, 0.0), (second, 5e9, 2.0))
    found = lock.judge(table(output, lock.SEARCH), CARRIER, lock.SEARCH)
    assert found["spur_dbc"] == pytest.approx(-14, abs=0.5)


def test_drift_threshold_in_both_orders():
    time = np.arange(0, 2.2e-9, 1e-12)
    drive = np.sin(2 * np.pi * CARRIER * time)
    slipping = np.sin(2 * np.pi * (CARRIER + 20e6) * time)
    assert not waves.lock_figures(time, drive, slipping, 0.1e-9, 2.1e-9)["locked"]
    assert not waves.lock_figures(time, slipping, drive, 0.1e-9, 2.1e-9)["locked"]
    # 5 MHz slips 3.6 degrees in 2 ns
    steady = np.sin(2 * np.pi * (CARRIER + 5e6) * time)
    assert waves.lock_figures(time, drive, steady, 0.1e-9, 2.1e-9)["locked"]


def test_sweep_window_sees_a_far_spur_and_a_fast_slip():
    time = np.arange(0, 0.7e-9, 1e-12)
    drive = np.sin(2 * np.pi * CARRIER * time)
    far = spurred((-14, 3e9, 0.0))(time)
    assert waves.lock_figures(time, drive, far, 0.1e-9, 0.6e-9)["spur_dbc"] == pytest.approx(-14, abs=0.5)
    slipping = np.sin(2 * np.pi * (CARRIER + 80e6) * time)
    assert not waves.lock_figures(time, drive, slipping, 0.1e-9, 0.6e-9)["locked"]
    # 40 MHz slips only 7 degrees in 0.5 ns
    slow = np.sin(2 * np.pi * (CARRIER + 40e6) * time)
    assert waves.lock_figures(time, drive, slow, 0.1e-9, 0.6e-9)["locked"]


# BAD INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "lock_38500mhz_2ns.txt")


@pytest.mark.parametrize("text", ["time v(outp)\n0 1.5\n1e-12 oops\n2e-12 1.5\n", "time v(outp)\n0 1.5 1.4\n1e-12 1.5\n2e-12 1.5\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "lock.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.read_table(path)


def test_table_without_a_column_fails():
    found = table(tone(), lock.SEARCH)
    del found["v(outn)"]
    with pytest.raises(MeasureError, match="v\\(outn\\)"):
        lock.judge(found, CARRIER, lock.SEARCH)


def test_short_table_fails():
    with pytest.raises(MeasureError):
        lock.judge(table(tone(), lock.SEARCH), CARRIER, lock.CONFIRM)


def test_drive_at_another_frequency_fails():
    with pytest.raises(MeasureError, match="drive"):
        lock.judge(table(tone(), lock.SEARCH, carrier=CARRIER + 1e9), CARRIER, lock.SEARCH)


def test_output_that_is_not_finite_fails():
    found = table(tone(), lock.SEARCH)
    found["v(outp)"][len(found["time"]) // 2] = np.nan
    with pytest.raises(MeasureError):
        lock.judge(found, CARRIER, lock.SEARCH)


def test_coarse_steps_fail():
    time = np.arange(0, 2.2e-9, 10e-12)
    drive = np.sin(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasureError):
        waves.spur_dbc(time, drive, drive, 0.1e-9, 2.1e-9)


# EDGE SEARCH WITH CONFIRMATION

def test_confirmed_reach_costs_one_run():
    short, long = [], []
    found = lock.edge(lambda offset: short.append(offset) or True, confirmed_at=lambda offset: long.append(offset) or True)
    assert found == lock.REACH
    assert short == [] and long == [lock.REACH]


def test_edge_moves_in_when_the_confirmation_fails():
    short, long = [], []
    found = lock.edge(lambda offset: short.append(offset) or offset <= 1730e6,
                      confirmed_at=lambda offset: long.append(offset) or offset <= 1200e6)
    assert 1200e6 - lock.RESOLUTION <= found <= 1200e6
    assert short == [0.0, 1000e6, 1500e6, 1750e6]
    assert long[:2] == [lock.REACH, 1500e6]
    assert all(offset < 1500e6 for offset in long[2:])


def test_edge_is_the_centre_when_nothing_locks():
    long = []
    assert lock.edge(lambda offset: False, confirmed_at=lambda offset: long.append(offset) or False) == 0.0
    assert long == [lock.REACH]
