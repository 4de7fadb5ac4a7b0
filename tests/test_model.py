import math

import pytest

from measure import model
from measure.waves import MeasureError

HEADER = "* tt\n.temp 27\n.param vdd=1.5\n.param vdiv=2.5\n.param vlogic=1.2\n"
TUNES = [0.0, 0.4, 0.8, 1.2]


def bench_files(folder):
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(HEADER)
    cells.write_text("* no cells\n")
    return header, cells


def line(start_ghz, slope_ghz):
    """A table of four points on f = start + slope VTUNE, 0.5 V peak."""
    return [(tune, 1e9 * (start_ghz + slope_ghz * tune), 0.5) for tune in TUNES]


def stairs(curve, bands=range(4)):
    """Sweep points, TEST high on curve(band, level) and TEST low 1 GHz away, at 0 dBm with TEST high."""
    points = []
    for band in bands:
        for count in range(7):
            level = 0.2 * count
            # VTUNE sits a little under its source level, as measured
            tune = level - 1e-4
            points.append({"band": band, "test": 1, "level": level, "vtune": tune, "f_ghz": curve(band, tune), "pout_dbm": 0.0})
            points.append({"band": band, "test": 0, "level": level, "vtune": tune, "f_ghz": curve(band, tune) + 1, "pout_dbm": -3.0})
    return points


# COMPILED MODEL

def test_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "COMPILED", tmp_path / "erdilb.osdi")
    with pytest.raises(MeasureError, match="make model"):
        model.load_line()


def test_known_slope_between_stairs_and_band_code(tmp_path):
    tables = {0: line(38.0, 1.0), 1: line(37.0, 1.0), 2: line(36.0, 2.0), 3: line(35.0, 0.5)}
    card = model.card(tables, 1.5)
    settings = [(0, 0.3), (2, 0.3), (1, 1.0), (3, 0.7), (0, -0.5), (0, 1.5)]
    expected = [38.3, 36.6, 38.0, 35.35, 38.0, 39.2]
    found = model.frequencies(*bench_files(tmp_path), tmp_path, card, settings)
    for ghz, wanted in zip(found, expected):
        assert ghz == pytest.approx(wanted, rel=1e-4)


def test_frequency_has_converged(tmp_path):
    card = model.card({band: line(38.0 - band, 1.0) for band in range(4)}, 1.5)
    settings = [(0, 0.3), (3, 1.1)]
    files = bench_files(tmp_path)
    coarse = model.frequencies(*files, tmp_path, card, settings)
    fine = model.frequencies(*files, tmp_path, card, settings, step=model.STEP / 2)
    for first, second in zip(coarse, fine):
        assert abs(first / second - 1) < 1e-5


def test_missing_frequency_table_stops_the_run(tmp_path):
    card = model.card({band: line(38.0, 1.0) for band in range(4)}, 1.5)
    without = "\n".join(text for text in card.splitlines() if not text.startswith("+ f3_")) + "\n"
    with pytest.raises(MeasureError):
        model.frequencies(*bench_files(tmp_path), tmp_path, without, [(0, 0.3)])


# FIT

def test_fit_takes_every_other_stair():
    tables, held = model.fit(stairs(lambda band, tune: 38.0 + band + tune))
    assert sorted(tables) == [0, 1, 2, 3]
    for band, table in tables.items():
        assert [point[0] for point in table] == pytest.approx([level - 1e-4 for level in (0.0, 0.4, 0.8, 1.2)])
        assert [point[1] for point in table] == pytest.approx([1e9 * (38.0 + band + level - 1e-4) for level in (0.0, 0.4, 0.8, 1.2)])
    expected = [(band, level) for band in range(4) for level in (0.2, 0.6, 1.0)]
    assert [(point["band"], round(point["level"], 1)) for point in held] == expected
    assert all(point["test"] == 1 for point in held)


def test_fit_converts_power_to_peak_volts():
    points = stairs(lambda band, tune: 38.0 + tune)
    for point in points:
        if point["band"] == 1 and point["test"] == 1:
            point["pout_dbm"] = 10.0
    tables, _ = model.fit(points)
    assert tables[0][0][2] == pytest.approx(0.4472, abs=1e-4)
    assert tables[1][0][2] == pytest.approx(1.4142, abs=1e-4)


def test_fit_reads_the_sweep_csv_strings():
    points = [{key: str(value) for key, value in point.items()} for point in stairs(lambda band, tune: 38.0 + tune)]
    tables, held = model.fit(points)
    assert tables[3][1][1] == pytest.approx(38.3999e9)
    assert len(held) == 12


def test_fit_needs_every_band():
    with pytest.raises(MeasureError, match="band 2"):
        model.fit(stairs(lambda band, tune: 38.0 + tune, bands=(0, 1, 3)))


def test_fit_needs_every_stair():
    points = stairs(lambda band, tune: 38.0 + tune)
    points = [point for point in points if (point["band"], point["test"], point["level"]) != (1, 1, 0.4)]
    with pytest.raises(MeasureError, match="band 1"):
        model.fit(points)


@pytest.mark.parametrize("key, value", [("f_ghz", math.nan), ("vtune", "0.4x"), ("pout_dbm", None), ("level", 0.3)])
def test_fit_refuses_a_garbled_stair(key, value):
    points = stairs(lambda band, tune: 38.0 + tune)
    points[4][key] = value
    with pytest.raises(MeasureError):
        model.fit(points)


def test_fit_refuses_falling_vtune():
    points = stairs(lambda band, tune: 38.0 + tune)
    for point in points:
        if point["band"] == 0 and point["level"] == 0.4:
            point["vtune"] = -0.1
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit(points)


# CARD

def test_card_lines():
    card = model.card({band: line(38.0, 1.0) for band in range(4)}, 1.5, name="lo")
    lines = card.splitlines()
    assert lines[0] == ".model lo erdilb_lo points=4 vcm=1.5"
    assert len(lines) == 13 and all(text.startswith("+ ") for text in lines[1:])
    assert "f2_3=3.92e+10" in lines[8].split()


@pytest.mark.parametrize("change", ["missing band", "unequal counts", "one point", "falling", "no frequency"])
def test_card_refuses_a_bad_table(change):
    tables = {band: line(38.0, 1.0) for band in range(4)}
    if change == "missing band":
        del tables[3]
    elif change == "unequal counts":
        tables[1] = tables[1][:3]
    elif change == "one point":
        tables = {band: table[:1] for band, table in tables.items()}
    elif change == "falling":
        tables[2] = list(reversed(tables[2]))
    else:
        tables[0][1] = (0.4, math.nan, 0.5)
    with pytest.raises(MeasureError):
        model.card(tables, 1.5)


# ERROR

def test_error_pct_worst_in_either_order():
    held = [{"band": 0, "vtune": 0.2, "f_ghz": 38.0}, {"band": 2, "vtune": 0.6, "f_ghz": 40.0}]
    worst, where = model.error_pct(held, [38.038, 40.2])
    assert worst == pytest.approx(0.5)
    assert where.startswith("band 2 at VTUNE 0.600 V")
    worst, where = model.error_pct(list(reversed(held)), [40.2, 38.038])
    assert worst == pytest.approx(0.5)
    assert where.startswith("band 2")
    worst, _ = model.error_pct(held, [37.81, 40.0])
    assert worst == pytest.approx(0.5)


def test_error_pct_refuses_missing_values():
    held = [{"band": 0, "vtune": 0.2, "f_ghz": 38.0}]
    with pytest.raises(MeasureError):
        model.error_pct(held, [])
    with pytest.raises(MeasureError):
        model.error_pct(held, [math.nan])
    with pytest.raises(MeasureError):
        model.error_pct([], [])


def test_check_on_a_curved_tuning(tmp_path):
    # Straight lines between stairs 0.4 V apart miss a + c v^2 by c 0.04 V^2 at each held stair,
    # most in band 3 at the lowest frequency
    def curve(band, tune):
        return 38.0 + band + tune ** 2 if band < 3 else 37.0 + 2 * tune ** 2

    worst, where, card = model.check(*bench_files(tmp_path), tmp_path, stairs(curve), 1.5)
    tune = 0.2 - 1e-4
    expected = 100 * 2 * 0.04 / curve(3, tune)
    assert worst == pytest.approx(expected, rel=5e-3)
    assert where.startswith("band 3 at VTUNE 0.200 V")
    assert card.startswith(".model erdilb_lo_fit erdilb_lo points=4 vcm=1.5")
