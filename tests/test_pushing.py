import numpy as np
import pytest

from measure import pushing, waves


def pushing_table(frequency, supply, amplitude=0.4):
    time = np.arange(0, 5e-9, 0.5e-12)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(xdut.tank_p)": 1.5 + tank / 2, "v(xdut.tank_n)": 1.5 - tank / 2, "v(vcc)": np.full_like(time, supply)}


def test_operating_point():
    frequency, supply = pushing.operating_point(pushing_table(38.27e9, 1.475))
    assert frequency == pytest.approx(38.27e9, rel=1e-5)
    assert supply == pytest.approx(1.475)


@pytest.mark.parametrize("slope", [-2.2e9, 0.8e9])
def test_pushing_sign_and_size(slope):
    low = pushing.operating_point(pushing_table(38.5e9 - 0.025 * slope, 1.475))
    high = pushing.operating_point(pushing_table(38.5e9 + 0.025 * slope, 1.525))
    assert pushing.pushing(low, high) == pytest.approx(slope, rel=0.01)
    # the runs given the other way round give the same slope
    assert pushing.pushing(high, low) == pytest.approx(slope, rel=0.01)


def test_equal_supplies_fail():
    with pytest.raises(waves.MeasureError):
        pushing.pushing((38.5e9, 1.5), (38.4e9, 1.5))


def test_silent_vco_fails():
    with pytest.raises(waves.MeasureError):
        pushing.operating_point(pushing_table(38.5e9, 1.5, amplitude=0.01))


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        pushing.main()
