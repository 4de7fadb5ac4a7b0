import math

import numpy as np
import pytest

from measure import ringdown, spice, waves

STEP = 0.25e-12
KICK = 50e-12


def ring_table(tau, frequency=38.5e9, passive_tau=20e-12, passive_frequency=39e9, tone=0.0, offset=0.0):
    """Tables as the bench writes them: a ring after the kick on both copies, with an optional steady
    58 GHz tone (an undriven divider) and a differential offset (mismatch)."""
    time = np.arange(0, 650e-12, STEP)
    after = np.clip(time - KICK - 4e-12, 0, None)
    started = time > KICK + 4e-12
    table = {"time": time}
    for prefix, decay_time, ring in (("", tau, frequency), ("passive_", passive_tau, passive_frequency)):
        out = started * 5e-3 * np.exp(-after / decay_time) * np.cos(2 * math.pi * ring * after)
        out = out + tone * np.sin(2 * math.pi * 58e9 * time) + offset
        table[f"v({prefix}outp)"] = 1.5 + out / 2
        table[f"v({prefix}outn)"] = 1.5 - out / 2
    table["v(marker)"] = ((time > KICK) & (time < KICK + 4e-12)).astype(float)
    return table


@pytest.mark.parametrize("tau", [30e-12, 120e-12])
def test_decay_and_frequency(tau):
    frequency, decay = ringdown.ring(ring_table(tau))
    assert frequency == pytest.approx(38.5e9, rel=1e-3)
    assert 1 / decay == pytest.approx(tau, rel=0.02)


def test_steady_tone_and_offset_are_ignored():
    frequency, decay = ringdown.ring(ring_table(50e-12, tone=0.2e-3, offset=3e-3))
    assert frequency == pytest.approx(38.5e9, rel=1e-3)
    assert 1 / decay == pytest.approx(50e-12, rel=0.02)


def test_growing_ring_has_negative_decay():
    _, decay = ringdown.ring(ring_table(-400e-12))
    assert decay < 0
    assert math.exp(-decay / 38.5e9) > 1


def test_passive_copy_is_read_from_its_own_columns():
    table = ring_table(60e-12, passive_tau=15e-12)
    assert 1 / ringdown.ring(table, "passive_")[1] == pytest.approx(15e-12, rel=0.02)
    assert 1 / ringdown.ring(table)[1] == pytest.approx(60e-12, rel=0.02)


def test_loop_gain():
    # same frequency: gain is one minus the ratio of decay rates
    assert ringdown.loop_gain((38.5e9, 1 / 60e-12), (38.5e9, 1 / 15e-12)) == pytest.approx(0.75)
    # a lower frequency with the cross pair means more capacitance, so less gain for one decay rate
    assert ringdown.loop_gain((38.5e9, 1 / 60e-12), (40e9, 1 / 15e-12)) == pytest.approx(1 - 0.25 * (40 / 38.5) ** 2)
    assert ringdown.loop_gain((38.5e9, -1e9), (38.5e9, 1 / 15e-12)) > 1


def test_passive_copy_must_decay():
    with pytest.raises(waves.MeasureError):
        ringdown.loop_gain((38.5e9, 1e10), (38.5e9, -1e9))


def test_no_ring_in_band_fails():
    table = ring_table(50e-12, frequency=20e9)
    with pytest.raises(waves.MeasureError):
        ringdown.ring(table)


def test_marker_must_fall_once():
    table = ring_table(50e-12)
    table["v(marker)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        ringdown.ring(table)


HEADER = "* ff_cold\n.temp -40\n.param vdd=1.575\n.param vdiv=2.625\n.param vlogic=1.26\n"


def write_table(folder, table, supplies=(1.575, 2.625, 1.26)):
    time = table["time"]
    table = table | {probe: np.full_like(time, volts) for probe, volts in zip(spice.SUPPLY_PROBES, supplies)}
    path = folder / ringdown.TABLE
    path.write_text(" ".join(table) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*table.values())) + "\n")
    (folder / "header.spice").write_text(HEADER)
    return path, folder / "header.spice"


def test_figures_print_supplies_and_ring(tmp_path, capsys):
    ringdown.figures(*write_table(tmp_path, ring_table(50e-12)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vcc_v"]) == pytest.approx(1.575)
    assert float(printed["vddl_v"]) == pytest.approx(1.26)
    assert float(printed["ring_ghz"]) == pytest.approx(38.5, abs=0.01)
    assert float(printed["passive_ring_ghz"]) == pytest.approx(39.0, abs=0.01)
    # 50 ps at 38.5 GHz: exp(-1 / 1.925)
    assert float(printed["cycle_ratio"]) == pytest.approx(math.exp(-1 / 1.925), abs=0.003)
    assert float(printed["loop_gain"]) == pytest.approx(1 - 0.4 * (39 / 38.5) ** 2, abs=0.01)


def test_figures_refuse_another_corner(tmp_path):
    with pytest.raises(waves.MeasureError):
        ringdown.figures(*write_table(tmp_path, ring_table(50e-12), supplies=(1.5, 2.5, 1.2)))


def test_missing_table_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    with pytest.raises(waves.MeasureError):
        ringdown.figures(tmp_path / ringdown.TABLE, tmp_path / "header.spice")


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(waves.MeasureError):
        ringdown.main()
