import math

import numpy as np
import pytest

from measure import ringdown, spice, waves

STEP = 0.25e-12
KICK = 50e-12
SLOW = (41.5e9, 300e-12)
FAST = (45.7e9, 40e-12)


def damped(time, frequency, tau, amplitude, phase=0.0):
    after = np.clip(time - KICK - 4e-12, 0, None)
    return (time > KICK + 4e-12) * amplitude * np.exp(-after / tau) * np.cos(2 * math.pi * frequency * after + phase)


def ring_table(pair=((SLOW, 6e-3, 1e-3), (FAST, 4e-3, 0.6e-3)), alone=(44.2e9, 20e-12), fifty=(42.1e9, 60e-12),
               passive=(42.3e9, 15e-12), tone=0.0, offset=0.0, noise=0.0):
    """Tables as the bench writes them. pair holds the modes on the VCO tank, each as ((frequency,
    tau), output amplitude, tank amplitude), and every other copy rings in one mode. tone adds a
    steady 79 GHz tone (the undriven divider), offset a differential offset (mismatch) and noise
    seeded white noise of that rms."""
    time = np.arange(0, 650e-12, STEP)
    noisy = np.random.default_rng(1)
    signals = {
        "output": sum(damped(time, *ring, out, 0.3 * number) for number, (ring, out, _) in enumerate(pair)),
        "tank": sum(damped(time, *ring, tank, 1.1 * number) for number, (ring, _, tank) in enumerate(pair)),
        "alone": damped(time, *alone, 5e-3),
        "fifty": damped(time, *fifty, 5e-3),
        "passive": damped(time, *passive, 5e-3),
    }
    table = {"time": time}
    for name, out in signals.items():
        out = out + tone * np.sin(2 * math.pi * 79e9 * time) + offset + noise * noisy.standard_normal(len(time))
        positive, negative = ringdown.PAIRS[name]
        table[positive] = 1.5 + out / 2
        table[negative] = 1.5 - out / 2
    table["v(marker)"] = ((time > KICK) & (time < KICK + 4e-12)).astype(float)
    return table


def found(pair):
    return [(frequency, 1 / decay) for frequency, decay, _ in pair]


# TWO MODES ON THE VCO TANK

@pytest.mark.parametrize("pair", [
    pytest.param(((SLOW, 6e-3, 1e-3), (FAST, 4e-3, 0.6e-3)), id="slow mode stronger"),
    pytest.param(((SLOW, 1e-3, 0.3e-3), (FAST, 8e-3, 1.5e-3)), id="fast mode stronger"),
])
def test_both_decays_are_recovered(pair):
    (low, high) = found(ringdown.coupled(ring_table(pair, noise=10e-6)))
    assert low[0] == pytest.approx(SLOW[0], rel=1e-3)
    assert low[1] == pytest.approx(SLOW[1], rel=0.03)
    assert high[0] == pytest.approx(FAST[0], rel=1e-3)
    assert high[1] == pytest.approx(FAST[1], rel=0.03)


def test_output_over_tank_of_each_mode():
    (_, _, low), (_, _, high) = ringdown.coupled(ring_table(((SLOW, 6e-3, 1e-3), (FAST, 4e-3, 0.5e-3))))
    assert low == pytest.approx(6.0, rel=0.02)
    assert high == pytest.approx(8.0, rel=0.02)


def test_steady_tone_and_offset_are_ignored():
    (low, high) = found(ringdown.coupled(ring_table(tone=0.2e-3, offset=3e-3)))
    assert low[1] == pytest.approx(SLOW[1], rel=0.03)
    assert high[1] == pytest.approx(FAST[1], rel=0.03)


@pytest.mark.parametrize("pair", [
    pytest.param(((SLOW, 6e-3, 1e-3),), id="one mode"),
    # 1 % of the other mode on both nodes
    pytest.param(((SLOW, 0.05e-3, 0.005e-3), (FAST, 5e-3, 0.5e-3)), id="one mode far weaker"),
])
def test_single_tone_fails(pair):
    with pytest.raises(waves.MeasureError, match="expected two"):
        ringdown.coupled(ring_table(pair, noise=10e-6))


def test_no_ring_in_range_fails():
    table = ring_table((((20e9, 100e-12), 5e-3, 1e-3), ((24e9, 50e-12), 3e-3, 1e-3)))
    with pytest.raises(waves.MeasureError, match="no mode"):
        ringdown.coupled(table)


# FIGURES

HEADER = "* ff_cold\n.temp -40\n.param vdd=1.575\n.param vdiv=2.625\n.param vlogic=1.26\n"


def write_table(folder, table, supplies=(1.575, 2.625, 1.26)):
    time = table["time"]
    table = table | {probe: np.full_like(time, volts) for probe, volts in zip(spice.SUPPLY_PROBES, supplies)}
    path = folder / ringdown.TABLE
    path.write_text(" ".join(table) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*table.values())) + "\n")
    (folder / "header.spice").write_text(HEADER)
    return path, folder / "header.spice"


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_figures_print_supplies_and_rings(tmp_path, capsys):
    ringdown.figures(*write_table(tmp_path, ring_table()))
    figures = printed(capsys)
    assert figures["vcc_v"] == pytest.approx(1.575)
    assert figures["vddl_v"] == pytest.approx(1.26)
    assert figures["low_mode_ghz"] == pytest.approx(41.5, abs=0.01)
    assert figures["high_mode_ghz"] == pytest.approx(45.7, abs=0.01)
    # 300 ps at 41.5 GHz: exp(-1 / 12.45)
    assert figures["low_mode_cycle_ratio"] == pytest.approx(math.exp(-1 / 12.45), abs=0.003)
    assert figures["high_mode_cycle_ratio"] == pytest.approx(math.exp(-1 / 1.828), abs=0.005)
    assert figures["tank_alone_ghz"] == pytest.approx(44.2, abs=0.01)
    assert figures["tank_alone_cycle_ratio"] == pytest.approx(math.exp(-1 / 0.884), abs=0.005)
    assert figures["ring_50ohm_ghz"] == pytest.approx(42.1, abs=0.01)
    assert figures["cycle_ratio_50ohm"] == pytest.approx(math.exp(-1 / 2.526), abs=0.003)
    assert figures["loop_gain_50ohm"] == pytest.approx(1 - 0.25 * (42.3 / 42.1) ** 2, abs=0.01)


@pytest.mark.parametrize("pair, slower", [
    pytest.param(((SLOW, 6e-3, 1e-3), (FAST, 4e-3, 0.6e-3)), SLOW, id="slower mode below"),
    pytest.param((((41.5e9, 40e-12), 6e-3, 1e-3), ((45.7e9, 300e-12), 4e-3, 0.6e-3)), (45.7e9, 300e-12), id="slower mode above"),
])
def test_cycle_ratio_is_the_slower_mode(tmp_path, capsys, pair, slower):
    ringdown.figures(*write_table(tmp_path, ring_table(pair)))
    figures = printed(capsys)
    assert figures["ring_ghz"] == pytest.approx(slower[0] / 1e9, abs=0.01)
    assert figures["cycle_ratio"] == pytest.approx(math.exp(-1 / (slower[0] * slower[1])), abs=0.003)


def test_growing_mode_reads_above_one(tmp_path, capsys):
    ringdown.figures(*write_table(tmp_path, ring_table(((SLOW, 6e-3, 1e-3), ((45.7e9, -2000e-12), 0.5e-3, 0.1e-3)))))
    figures = printed(capsys)
    assert figures["ring_ghz"] == pytest.approx(45.7, abs=0.01)
    assert figures["cycle_ratio"] == pytest.approx(math.exp(1 / 91.4), abs=0.002)
    assert figures["cycle_ratio"] > 1


def test_figures_refuse_another_corner(tmp_path):
    with pytest.raises(waves.MeasureError):
        ringdown.figures(*write_table(tmp_path, ring_table(), supplies=(1.5, 2.5, 1.2)))


def test_missing_table_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    with pytest.raises(waves.MeasureError):
        ringdown.figures(tmp_path / ringdown.TABLE, tmp_path / "header.spice")


def test_garbled_table_fails(tmp_path):
    path, header = write_table(tmp_path, ring_table())
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError, match="unreadable"):
        ringdown.figures(path, header)


@pytest.mark.parametrize("column", ["v(tank_n)", "v(alone_tank_p)", "v(fifty_outp)", "v(marker)"])
def test_missing_column_fails(tmp_path, column):
    table = ring_table()
    del table[column]
    with pytest.raises(waves.MeasureError, match="no"):
        ringdown.figures(*write_table(tmp_path, table))


def test_flat_tank_fails():
    table = ring_table()
    table["v(tank_p)"] = table["v(tank_n)"] = np.full_like(table["time"], 1.5)
    with pytest.raises(waves.MeasureError, match="flat"):
        ringdown.coupled(table)


def test_marker_must_fall_once():
    table = ring_table()
    table["v(marker)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError, match="falling edges"):
        ringdown.coupled(table)


# 50 OHM AND THE LOOP GAIN

def test_copies_are_read_from_their_own_columns():
    table = ring_table(alone=(44.2e9, 25e-12), fifty=(42.1e9, 60e-12), passive=(42.3e9, 15e-12))
    assert 1 / ringdown.ring(table, "alone")[1] == pytest.approx(25e-12, rel=0.02)
    assert 1 / ringdown.ring(table, "fifty")[1] == pytest.approx(60e-12, rel=0.02)
    assert 1 / ringdown.ring(table, "passive")[1] == pytest.approx(15e-12, rel=0.02)


def test_loop_gain():
    # same frequency: gain is one minus the ratio of decay rates
    assert ringdown.loop_gain((38.5e9, 1 / 60e-12), (38.5e9, 1 / 15e-12)) == pytest.approx(0.75)
    # a lower frequency with the cross pair means more capacitance, so less gain for one decay rate
    assert ringdown.loop_gain((38.5e9, 1 / 60e-12), (40e9, 1 / 15e-12)) == pytest.approx(1 - 0.25 * (40 / 38.5) ** 2)
    assert ringdown.loop_gain((38.5e9, -1e9), (38.5e9, 1 / 15e-12)) > 1


def test_passive_copy_must_decay():
    with pytest.raises(waves.MeasureError):
        ringdown.loop_gain((38.5e9, 1e10), (38.5e9, -1e9))


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(waves.MeasureError):
        ringdown.main([])
