import re
from pathlib import Path

import numpy as np
import pytest

from measure import divider, netlist, waves

STEP = 0.25e-12


def divider_table(fin=36e9, ratio=128, duty=0.5, stop=17e-9, swing=1.2, first=0.4e-9):
    """Input sine and converter output as the bench writes them; the first output edge comes early,
    as it does from the operating point."""
    time = np.arange(0, stop, STEP)
    drive = 0.2 * np.sin(2 * np.pi * fin * time)
    period = ratio / fin
    phase = ((time - first) % period) / period
    out = np.where((time >= first) & (phase < duty), swing, 0.0)
    return {"time": time, "v(inp)": 1.5 + drive, "v(inn)": 1.5 - drive, "v(out)": out, "v(vddl)": np.full_like(time, 1.2)}


@pytest.mark.parametrize("fin", [36e9, 41.5e9])
def test_ratio_of_128(fin):
    measured, ratios, duties = divider.output_periods(divider_table(fin))
    assert measured == pytest.approx(fin, rel=1e-4)
    assert len(ratios) >= 2
    assert ratios == pytest.approx(128, abs=0.02)
    assert duties == pytest.approx(0.5, abs=0.01)


def test_wrong_ratio_shows():
    _, ratios, _ = divider.output_periods(divider_table(ratio=64, stop=8e-9))
    assert ratios == pytest.approx(64, abs=0.02)


def test_duty_is_high_time_over_period():
    _, _, duties = divider.output_periods(divider_table(duty=0.3))
    assert duties == pytest.approx(0.3, abs=0.01)


def test_output_that_does_not_swing_fails():
    with pytest.raises(waves.MeasureError):
        divider.output_periods(divider_table(swing=0.3))


def test_too_few_periods_fail():
    with pytest.raises(waves.MeasureError):
        divider.output_periods(divider_table(stop=10e-9))


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        divider.main()


# DECK COVERAGE

def deck_pairs(bench, pattern):
    text = Path(bench).read_text()
    return {tuple(sorted(pair)) for pair in re.findall(pattern, text)}


def test_divider_bench_watches_every_hbt():
    text = netlist.read("cells/divider.sp")
    found = netlist.devices(text, ["xdiv inp inn divp divn ibias vdiv 0 divider"])
    assert len(found) == 98
    watched = deck_pairs("benches/divider.sp", r"vecmax\(v\(([\w.]+)\) - v\(([\w.]+)\)\)")
    assert {tuple(sorted((ports["c"], ports["e"]))) for _, ports in found} <= watched


def test_supply_order_bench_watches_every_thin_gate():
    text = netlist.read("cells/converter.sp")
    top = ["xconv divp divn out en test vddl vcc 0 converter"]
    found = netlist.devices(text, top, "sg13_lv_nmos") + netlist.devices(text, top, "sg13_lv_pmos")
    watched = deck_pairs("benches/converter_supply.sp", r"oxide_max, vecmax\(abs\(v\(([\w.]+)\) - (?:v\()?([\w.]+)\)?\) \* ramping\)")
    watched = {tuple(sorted(node.lower() for node in pair)) for pair in watched}
    needed = {tuple(sorted((ports["b"], other))) for _, ports in found for other in (ports["c"], ports["e"], ports["bn"]) if other != ports["b"]}
    assert needed <= watched
