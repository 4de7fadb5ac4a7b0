import math

import numpy as np
import pytest

from measure import chain, lock, phase_noise, startup, waves


# LOCK SEARCH

@pytest.mark.parametrize("edge", [430e6, 1730e6])
def test_lock_edge_bisection(edge):
    found = lock.edge(lambda offset: offset <= edge)
    assert edge - lock.RESOLUTION <= found <= edge


def test_lock_edge_limits():
    assert lock.edge(lambda offset: True) == lock.REACH
    assert lock.edge(lambda offset: False) == 0.0


# WHOLE CIRCUIT

def counter_table(count, done=True):
    time = np.linspace(0, 50e-9, 501)
    table = {"time": time}
    for bit in range(14):
        table[f"v(count{bit})"] = np.full_like(time, 1.2 if count >> bit & 1 else 0.0)
    table["v(done)"] = np.where(time > 40e-9, 1.2 if done else 0.0, 0.0)
    return table


@pytest.mark.parametrize("count", [7, 8, 7700, 16383])
def test_count_decoded_lsb_first(count):
    assert chain.count_at(counter_table(count), chain.READ_AT, 0.6) == count


def test_done_read_after_it_rises():
    assert chain.level(counter_table(7), "done", chain.READ_AT, 0.6)
    assert not chain.level(counter_table(7, done=False), "done", chain.READ_AT, 0.6)


def test_power_from_supply_currents():
    time = np.linspace(0, 40e-9, 401)
    table = {"time": time}
    for source, node, volts, amps in (("vcc", "vcc", 1.5, 0.02), ("vdivider", "vdiv", 2.5, 0.026), ("vlogic", "vddl", 1.2, 0.001)):
        table[f"v({node})"] = np.full_like(time, volts)
        table[f"i({source})"] = np.full_like(time, -amps)
    assert chain.power_mw(table, *chain.POWER) == pytest.approx(30 + 65 + 1.2)


# START-UP

def test_t90_from_enable_edge():
    time = np.arange(0, 10e-9, 0.25e-12)
    enable = np.where(time > 1e-9, 1.2, 0.0)
    growth = 1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.5e-9)
    tank = 0.5 * growth * np.sin(2 * np.pi * 38.5e9 * time)
    table = {"time": time, "v(en)": enable, "v(xdut.tank_p)": tank / 2, "v(xdut.tank_n)": -tank / 2}
    # 1 ns of delay after the edge, then 0.5 ns ln 10 of growth
    assert startup.t90_ns(table) == pytest.approx(1 + 0.5 * math.log(10), rel=0.03)


def test_t90_needs_one_enable_edge():
    time = np.arange(0, 10e-9, 0.25e-12)
    table = {"time": time, "v(en)": np.zeros_like(time), "v(xdut.tank_p)": np.sin(2e10 * time), "v(xdut.tank_n)": 0 * time}
    with pytest.raises(waves.MeasureError):
        startup.t90_ns(table)


# PHASE NOISE

def test_resonance_of_parallel_tank():
    frequency = np.linspace(30e9, 46e9, 1601)
    resistance, quality, centre = 250.0, 8.0, 38.5e9
    impedance = resistance / np.abs(1 + 1j * quality * (frequency / centre - centre / frequency))
    found = phase_noise.resonance(frequency, impedance)
    assert found[0] == pytest.approx(centre, rel=1e-3)
    assert found[1] == pytest.approx(resistance, rel=1e-3)
    assert found[2] == pytest.approx(quality, rel=0.02)


def test_resonance_needs_both_edges():
    frequency = np.linspace(30e9, 46e9, 11)
    with pytest.raises(waves.MeasureError):
        phase_noise.resonance(frequency, np.linspace(1, 2, 11))


def test_leeson_known_value():
    kelvin, resistance = 300.0, 250.0
    noise = 2 * 4 * phase_noise.BOLTZMANN * kelvin * resistance
    value, factor = phase_noise.leeson_dbc(38.5e9, 0.5, resistance, 10.0, noise, kelvin)
    assert factor == pytest.approx(2.0)
    power = 0.25 / (2 * resistance)
    expected = 10 * math.log10(2 * 2 * phase_noise.BOLTZMANN * kelvin / power * (1 + (38.5e9 / (2 * 10 * 1e6)) ** 2))
    assert value == pytest.approx(expected)
    # double the amplitude buys 6 dB, double the Q about 6 dB
    assert phase_noise.leeson_dbc(38.5e9, 1.0, resistance, 10.0, noise, kelvin)[0] == pytest.approx(value - 6.02, abs=0.01)
    assert phase_noise.leeson_dbc(38.5e9, 0.5, resistance, 20.0, noise, kelvin)[0] == pytest.approx(value - 6.02, abs=0.01)


def test_leeson_rejects_nonsense():
    with pytest.raises(waves.MeasureError):
        phase_noise.leeson_dbc(38.5e9, 0.0, 250.0, 10.0, 1e-17, 300.0)
