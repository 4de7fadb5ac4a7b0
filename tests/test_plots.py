import csv
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LEVELS = [0.2 * step for step in range(7)]


def stairs(band, test, frequencies, tunes=LEVELS):
    return [{"band": band, "test": test, "vtune": tune, "f_ghz": frequency, "pout_dbm": 1.0}
            for tune, frequency in zip(tunes, frequencies)]


def write_sweep(folder, points, columns=plots.SWEEP_COLUMNS):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "sweep_points.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(columns), extrasaction="ignore")
        writer.writeheader()
        writer.writerows(points)


# KVCO

def test_kvco_of_a_straight_band():
    points = stairs(0, 1, [38.0 + 2.0 * tune for tune in LEVELS]) + stairs(1, 1, [37.0 + 1.0 * tune for tune in LEVELS])
    points += stairs(0, 0, [45.0 - 5.0 * tune for tune in LEVELS])
    found = plots.band_kvco(points)
    assert sorted(found) == [0, 1]
    assert found[0] == pytest.approx((2.0, 2.0, 38.0, 40.4))
    assert found[1] == pytest.approx((1.0, 1.0, 37.0, 38.2))


def test_kvco_dip_in_either_order():
    frequencies = [38.0, 38.6, 39.2, 39.3, 39.9, 40.5, 41.1]
    points = stairs(2, 1, frequencies)
    for order in (points, points[::-1]):
        whole, least, low, high = plots.band_kvco(order)[2]
        assert least == pytest.approx(0.5)
        assert whole == pytest.approx(3.1 / 1.2)
        assert (low, high) == (38.0, 41.1)


def test_kvco_keeps_the_sign_of_a_fold():
    points = stairs(0, 1, [38.0, 38.5, 39.0, 39.4, 39.6, 39.5, 39.3])
    for order in (points, points[::-1]):
        assert plots.band_kvco(order)[0][1] == pytest.approx(-1.0)


def test_kvco_uses_measured_tune():
    points = stairs(0, 1, [38.0, 38.4], tunes=[0.0, 0.16])
    assert plots.band_kvco(points)[0][0] == pytest.approx(2.5)


@pytest.mark.parametrize("points", [
    stairs(0, 1, [38.0]),
    stairs(0, 1, [38.0, 38.5], tunes=[0.2, 0.2]),
    stairs(0, 0, [38.0, 38.5]),
    [],
])
def test_kvco_needs_two_tunes_with_test_high(points):
    with pytest.raises(MeasureError):
        plots.band_kvco(points)


# SWEEP

def test_read_sweep(tmp_path):
    write_sweep(tmp_path, stairs(3, 1, [35.5, 35.9]))
    points = plots.read_sweep(tmp_path)
    assert [(point["band"], point["test"], point["f_ghz"]) for point in points] == [(3, 1, 35.5), (3, 1, 35.9)]
    assert isinstance(points[0]["band"], int)


def test_read_sweep_missing_column_or_file(tmp_path):
    write_sweep(tmp_path / "short", stairs(0, 1, [38.0, 38.5]), [name for name in plots.SWEEP_COLUMNS if name != "f_ghz"])
    with pytest.raises(MeasureError, match="f_ghz"):
        plots.read_sweep(tmp_path / "short")
    with pytest.raises(MeasureError):
        plots.read_sweep(tmp_path / "none")


def test_read_sweep_garbled_value(tmp_path):
    points = stairs(0, 1, [38.0, 38.5])
    points[1]["f_ghz"] = "nan"
    write_sweep(tmp_path, points)
    with pytest.raises(MeasureError):
        plots.read_sweep(tmp_path)
    points[1]["f_ghz"] = "x"
    write_sweep(tmp_path, points)
    with pytest.raises(MeasureError):
        plots.read_sweep(tmp_path)


# DETECTOR

def test_read_detector_in_millivolts(tmp_path):
    (tmp_path / "detector_steps.txt").write_text("# power_dbm det_minus_detref_v\n-12 0.0135821\n-11 0.0166332\n0 0.114788\n")
    power, reading = plots.read_detector(tmp_path)
    assert list(power) == [-12, -11, 0]
    assert reading == pytest.approx([13.5821, 16.6332, 114.788])


@pytest.mark.parametrize("text", [
    "-12 0.0135\n-11 0.0166\n",
    "# power_dbm det_v\n-12 0.0135\n-11 0.0166\n",
    "# power_dbm det_minus_detref_v\n-12 0.0135\n",
    "# power_dbm det_minus_detref_v\n-12 0.0135\n-11\n",
    "# power_dbm det_minus_detref_v\n-12 0.0135\n-11 x\n",
])
def test_read_detector_garbled(tmp_path, text):
    (tmp_path / "detector_steps.txt").write_text(text)
    with pytest.raises(MeasureError):
        plots.read_detector(tmp_path)


def test_read_detector_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_detector(tmp_path)


# START-UP

LOG = "t90_band1_ns = 9.9\nf_band1_ghz = 30.0\nt90_band2_ns = 1.5\nf_band2_ghz = 40.0\nt90_ns = 1.5\n" \
      "* band code 2 serves 38.5 GHz: 40.000 GHz at VTUNE 0.6 V, trap at 1 ps\n"


def write_startup(folder, tank=("v(tank_p)", "v(tank_n)"), edges=1, log=LOG):
    """Band code 2 at 40 GHz: 0.3 V differential, rising with a 0.5 ns time constant after enable at 1 ns."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 6001) * 1e-12
    enable = np.where(time >= 1e-9, 1.2, 0.0)
    if edges == 2:
        enable = np.where((time >= 3e-9) & (time < 4e-9), 0.0, enable)
    height = np.where(time >= 1e-9, 0.3 * (1 - np.exp(-(time - 1e-9) / 0.5e-9)), 0.0)
    swing = 0.5 * height * np.sin(2 * np.pi * 40e9 * time)
    rows = np.column_stack([time, enable, 1.5 + swing, 1.5 - swing])
    lines = [" ".join(["time", "v(en)", *tank])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "startup_band2.txt").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(log)


@pytest.mark.parametrize("tank", [("v(tank_p)", "v(tank_n)"), ("v(xdut.tank_p)", "v(xdut.tank_n)")])
def test_read_startup(tmp_path, tank):
    write_startup(tmp_path, tank)
    start = plots.read_startup(tmp_path)
    assert (start["band"], start["t90_ns"], start["f_ghz"]) == (2, 1.5, 40.0)
    time, amplitude = start["time_ns"], start["amplitude_mv"]
    assert amplitude[time < -0.1].max() < 1.0
    assert np.interp(2.0, time, amplitude) == pytest.approx(300 * (1 - np.exp(-4)), rel=0.03)
    assert amplitude[time > 4.0].mean() == pytest.approx(300, rel=0.02)


def test_read_startup_without_tank_columns(tmp_path):
    write_startup(tmp_path, ("v(outp)", "v(outn)"))
    with pytest.raises(MeasureError, match="tank"):
        plots.read_startup(tmp_path)


def test_read_startup_two_enable_edges(tmp_path):
    write_startup(tmp_path, edges=2)
    with pytest.raises(MeasureError, match="enable"):
        plots.read_startup(tmp_path)


@pytest.mark.parametrize("log", [LOG.replace("* band code 2 serves", "* band 2 serves"), LOG.replace("t90_ns", "t90_max_ns")])
def test_read_startup_garbled_log(tmp_path, log):
    write_startup(tmp_path, log=log)
    with pytest.raises(MeasureError):
        plots.read_startup(tmp_path)


def test_read_startup_missing_files(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_band2.txt").unlink()
    with pytest.raises(MeasureError):
        plots.read_startup(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(MeasureError):
        plots.read_startup(tmp_path)


# RESULTS TABLE

def test_source_of_each_bench():
    assert plots.source("sweep.covered_low_ghz") == "extracted"
    assert plots.source("startup.t90_ns") == "extracted"
    assert plots.source("detector.drop_0_to_m6_mv") == "schematic"
    assert plots.source("logic_model.flag_38p05_ghz") == "model"
    assert plots.source("logic.failures") == "RTL"
    assert plots.source("lock.below_mhz") == "schematic"
    assert plots.source("sweep.model_error_pct") == "model against extracted"
    with pytest.raises(MeasureError):
        plots.source("bench.figure")


def test_every_row_of_the_specification_has_a_source():
    specs = plots.spec_rows()
    assert specs["tuning_low"]["max"] == 38.0
    assert plots.source(specs["tuning_low"]["figure"]) == "extracted"
    assert plots.source(specs["detector_offset"]["figure"]) == "schematic"
    for entry in specs.values():
        plots.source(entry["figure"])


def test_spec_rows_follow_include_and_refuse_a_twin(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "sweep.x"\nmin = 1\n')
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "b"\nfigure = "detector.y"\nmax = 2\n')
    assert sorted(plots.spec_rows(tmp_path / "main.toml")) == ["a", "b"]
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "a"\nfigure = "detector.y"\nmax = 2\n')
    with pytest.raises(MeasureError):
        plots.spec_rows(tmp_path / "main.toml")
    with pytest.raises(MeasureError):
        plots.spec_rows(tmp_path / "none.toml")


@pytest.mark.parametrize("values, low, high, expected", [
    ([3.2, 1.5], 0.0, None, 1.5),
    ([1.5, 3.2], 0.0, None, 1.5),
    ([1.43, 1.48], None, 1.6, 1.48),
    ([1.48, 1.43], None, 1.6, 1.48),
    ([1.0, -2.5], -3, 3, -2.5),
    ([-2.5, 1.0], -3, 3, -2.5),
    ([-2.3, 7.4], -3, 3, 7.4),
    ([7.4, -2.3], -3, 3, 7.4),
])
def test_worst_in_either_order(values, low, high, expected):
    assert plots.worst(values, low, high) == expected


def test_worst_needs_values_and_a_limit():
    with pytest.raises(MeasureError):
        plots.worst([], 0.0, None)
    with pytest.raises(MeasureError):
        plots.worst([1.0])


SPECS = {
    "power": {"name": "power", "figure": "sweep.pout_min_dbm", "min": 0.0},
    "vce": {"name": "vce", "figure": "divider.vce_max_v", "max": 1.6},
    "offset": {"name": "offset", "figure": "detector.offset_mv", "min": -3, "max": 3},
    "slack": {"name": "slack", "figure": "flow.setup_slack_ns", "min": 0},
}


def test_results_rows():
    values = [("power", "tt", None, 3.2, "dBm"), ("power", "ss_hot", None, 1.5, "dBm"),
              ("vce", "tt", None, 1.19, "V"), ("vce", "tt", None, 1.2, "V"), ("vce", "ff_cold", None, 1.3, "V"),
              ("offset", "tt", None, -0.0, "mV"), ("offset", "tt", 1, 1.2, "mV"), ("offset", "tt", 2, -2.3, "mV")]
    rows = plots.results_rows(values, SPECS)
    assert rows[0] == ["power", "at least 0", "3.2", "1.5", "", "", "", "dBm", "extracted"]
    assert rows[1] == ["vce", "at most 1.6", "1.2", "", "", "1.3", "", "V", "schematic"]
    assert rows[2] == ["offset", "-3 to 3", "0", "", "", "", "-2.3 (2 at tt)", "mV", "schematic"]


def test_results_rows_refuse_unknown_row():
    with pytest.raises(MeasureError):
        plots.results_rows([("other", "tt", None, 1.0, "")], SPECS)


def test_results_text_is_marked_and_lists_unmeasured_rows():
    kvco = {corner: {0: (2.0, 0.5, 38.0, 40.4)} for corner in plots.CORNERS}
    text = plots.results_text("CI run of 0000000", [("power", "tt", None, 3.2, "dBm")], SPECS, kvco)
    assert text.startswith(".. Written by doc/plots.py")
    assert "CI run of 0000000" in text.splitlines()[1]
    assert "No figure in this run: vce, offset, slack." in text
    kvco_rows = [line.split() for line in text.split("Kvco by band code")[1].splitlines() if line.startswith("ss_hot")]
    assert kvco_rows == [["ss_hot", "0", "38.000", "40.400", "2.400", "2.000", "0.500"]]


def write_values(path, lines, header="row,where,value,unit,netlist"):
    path.write_text("\n".join([header, *lines]) + "\n")


def test_read_values(tmp_path):
    write_values(tmp_path / "values.csv", ["power,tt,3.2,dBm,schematic", "offset,tt sample 3,-2.3,mV,schematic"])
    assert plots.read_values(tmp_path / "values.csv") == [("power", "tt", None, 3.2, "dBm"), ("offset", "tt", 3, -2.3, "mV")]


@pytest.mark.parametrize("lines, header", [
    (["power,fast,3.2,dBm,schematic"], "row,where,value,unit,netlist"),
    (["power,tt sample,3.2,dBm,schematic"], "row,where,value,unit,netlist"),
    (["power,tt,high,dBm,schematic"], "row,where,value,unit,netlist"),
    (["power,tt,3.2,schematic"], "row,where,value,netlist"),
    ([], "row,where,value,unit,netlist"),
])
def test_read_values_garbled(tmp_path, lines, header):
    write_values(tmp_path / "values.csv", lines, header)
    with pytest.raises(MeasureError):
        plots.read_values(tmp_path / "values.csv")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.main([str(tmp_path), "--run", "CI run of 0000000", "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()
