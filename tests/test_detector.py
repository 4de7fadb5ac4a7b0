import numpy as np
import pytest

from measure import detector
from measure.detector import DetectorTableError, drop_mv, falling_steps, offset_mv, read_quiet, read_steps

FIRST_DBM, LAST_DBM = detector.deck_span()
POWER = np.arange(FIRST_DBM, LAST_DBM + 1)


def ramp(power):
    # 0.1 V at 0 dBm, rising 1 dB per dB
    return 0.1 * 10 ** (power / 20)


RAMP_DROP_MV = 100 * (1 - 10 ** (-6 / 20))  # 49.881 mV
RAMP_M12_MV = 100 * 10 ** (-12 / 20)  # 25.119 mV


def write_table(folder, power, value, header="# power_dbm det_minus_detref_v\n"):
    path = folder / detector.STEPS_FILE
    rows = "".join(f"{p:g} {v:.9g}\n" for p, v in zip(power, value))
    path.write_text(header + rows)
    return path


def write_quiet(folder, value, header="# det_minus_detref_v\n"):
    path = folder / detector.QUIET_FILE
    path.write_text(f"{header}{value:.9g}\n")
    return path


# KNOWN ANSWERS

def test_ramp_rises_everywhere():
    assert falling_steps(POWER, ramp(POWER)) == 0


def test_ramp_drop_is_exact():
    assert drop_mv(POWER, ramp(POWER)) == pytest.approx(RAMP_DROP_MV, rel=1e-9)


def test_drop_catches_factor_of_two():
    assert drop_mv(POWER, 2 * ramp(POWER)) == pytest.approx(2 * RAMP_DROP_MV, rel=1e-9)


def test_falling_output_gives_negative_drop():
    value = -ramp(POWER)
    assert drop_mv(POWER, value) == pytest.approx(-RAMP_DROP_MV, rel=1e-9)
    assert falling_steps(POWER, value) == POWER.size - 1


def test_one_dip_counts_once():
    value = ramp(POWER)
    value[5] = value[4] - 1e-3
    assert falling_steps(POWER, value) == 1


def test_flat_step_counts_as_failing():
    value = ramp(POWER)
    value[9] = value[8]
    assert falling_steps(POWER, value) == 1


def test_dip_at_the_top_counts():
    value = ramp(POWER)
    value[-1] = value[-2] - 1e-6
    assert falling_steps(POWER, value) == 1


# OFFSET

@pytest.mark.parametrize("shift", [2.5e-3, -2.5e-3, -40e-3])
def test_offset_known_answer(shift):
    undriven, first = offset_mv(shift, POWER, ramp(POWER) + shift)
    assert undriven == pytest.approx(1e3 * shift, rel=1e-12)
    assert first == pytest.approx(RAMP_M12_MV + 1e3 * shift, rel=1e-9)


def test_offset_keeps_its_sign():
    assert offset_mv(-1.5e-3, POWER, ramp(POWER))[0] < 0
    assert offset_mv(1.5e-3, POWER, ramp(POWER))[0] > 0
    assert offset_mv(0.0, POWER, ramp(POWER) - 0.1)[1] == pytest.approx(RAMP_M12_MV - 100, rel=1e-9)


def test_offset_reads_the_first_level_only():
    value = ramp(POWER)
    value[0], value[1] = value[1], value[0]
    assert offset_mv(0.0, POWER, value)[1] == pytest.approx(1e3 * ramp(FIRST_DBM + 1), rel=1e-9)
    assert offset_mv(0.0, POWER[::-1], value[::-1])[1] == pytest.approx(1e3 * ramp(FIRST_DBM + 1), rel=1e-9)


def test_offset_without_first_level_fails():
    power = POWER[1:]
    with pytest.raises(DetectorTableError):
        offset_mv(0.0, power, ramp(power))


@pytest.mark.parametrize("undriven", [float("nan"), float("inf")])
def test_offset_non_finite_fails(undriven):
    with pytest.raises(DetectorTableError):
        offset_mv(undriven, POWER, ramp(POWER))


@pytest.mark.parametrize("value", [1.25e-3, -1.25e-3])
def test_read_quiet_round_trip(tmp_path, value):
    assert read_quiet(write_quiet(tmp_path, value)) == pytest.approx(value, rel=1e-9)


def test_missing_quiet_file_fails(tmp_path):
    with pytest.raises(DetectorTableError):
        read_quiet(tmp_path / detector.QUIET_FILE)


@pytest.mark.parametrize(
    "text",
    ["", "# det_minus_detref_v\n", "failed\n", "# det_minus_detref_v\nfailed\n", "0.001 0.002\n",
     "0.001\n0.002\n", "nan\n", "-inf\n"],
)
def test_garbled_quiet_fails(tmp_path, text):
    path = tmp_path / detector.QUIET_FILE
    path.write_text(text)
    with pytest.raises(DetectorTableError):
        read_quiet(path)


# ROW ORDER

@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_row_order_does_not_matter(order):
    value = ramp(POWER)
    value[5] = value[4] - 1e-3
    index = np.arange(POWER.size)
    if order == "descending":
        index = index[::-1]
    elif order == "shuffled":
        index = np.random.default_rng(3).permutation(index)
    assert falling_steps(POWER[index], value[index]) == 1
    assert drop_mv(POWER[index], value[index]) == pytest.approx(
        1e3 * (value[12] - value[6]), rel=1e-9
    )


# BAD TABLES

def test_non_uniform_steps_fail():
    power = np.delete(POWER, 7)
    with pytest.raises(DetectorTableError):
        falling_steps(power, ramp(power))


def test_duplicate_level_fails():
    power = POWER.copy()
    power[3] = power[2]
    with pytest.raises(DetectorTableError):
        falling_steps(power, ramp(power))


def test_missing_drop_levels_fail():
    power = POWER + 0.5
    with pytest.raises(DetectorTableError):
        drop_mv(power, ramp(power))


def test_mismatched_lengths_fail():
    with pytest.raises(DetectorTableError):
        falling_steps(POWER, ramp(POWER)[:-1])


def test_read_steps_round_trip(tmp_path):
    path = write_table(tmp_path, POWER[::-1], ramp(POWER[::-1]))
    power, value = read_steps(path)
    assert np.array_equal(power, POWER[::-1])
    assert np.allclose(value, ramp(POWER[::-1]), rtol=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DetectorTableError):
        read_steps(tmp_path / detector.STEPS_FILE)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "# header only\n",
        "-12 0.03\n-11 failed\n",
        "-12 0.03 0.04\n",
        "-12\n",
        "-12 nan\n",
    ],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / detector.STEPS_FILE
    path.write_text(text)
    with pytest.raises(DetectorTableError):
        read_steps(path)


# COMMAND LINE

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path, POWER, ramp(POWER) - 1.5e-3)
    write_quiet(tmp_path, -1.5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    detector.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"top_dbm = {LAST_DBM:g}"
    assert lines[1] == "falling_steps = 0"
    figures = dict(line.split(" = ") for line in lines[2:])
    assert list(figures) == ["drop_0_to_m6_mv", "offset_mv", "offset_m12_mv"]
    assert float(figures["drop_0_to_m6_mv"]) == pytest.approx(RAMP_DROP_MV, abs=1e-3)
    assert float(figures["offset_mv"]) == pytest.approx(-1.5, abs=1e-3)
    assert float(figures["offset_m12_mv"]) == pytest.approx(RAMP_M12_MV - 1.5, abs=1e-3)


def test_main_fails_without_quiet_file(tmp_path, monkeypatch):
    write_table(tmp_path, POWER, ramp(POWER))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0


def test_main_fails_on_failed_quiet_measure(tmp_path, monkeypatch):
    write_table(tmp_path, POWER, ramp(POWER))
    (tmp_path / detector.QUIET_FILE).write_text("# det_minus_detref_v\nfailed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0


@pytest.mark.parametrize(
    "power",
    [
        POWER[:-1],          # short of the top level
        POWER[1:],           # short of -12 dBm
        np.arange(FIRST_DBM, LAST_DBM + 1, 2.0),
        np.arange(FIRST_DBM, LAST_DBM + 2),
    ],
)
def test_main_rejects_wrong_span(tmp_path, monkeypatch, power):
    write_table(tmp_path, power, ramp(power))
    write_quiet(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0


def test_deck_reaches_past_the_buffer():
    # highest pout_max_dbm of any corner: ff_cold in the CI run of b7b1c91
    buffer_top_dbm = 7.711
    assert FIRST_DBM == -12.0
    assert LAST_DBM >= buffer_top_dbm + 1


def write_deck(folder, text):
    path = folder / "detector.sp"
    path.write_text(f"a detector bench\n{text}\n.end\n")
    return path


def test_deck_span_known_answer(tmp_path):
    path = write_deck(tmp_path, ".param fin=38.5e9\n.param first_dbm=-12 last_dbm=9 dwell=3n")
    assert detector.deck_span(path) == (-12.0, 9.0)


@pytest.mark.parametrize("text", ["", ".param first_dbm=-12", ".param last_dbm=8", ".param first_dbm=-10 last_dbm=8",
                                  ".param first_dbm=-12 last_dbm=8\n.param last_dbm=6", ".param first_dbm=-12 last_dbm=-1",
                                  ".param first_dbm=-12 last_dbm={top}"])
def test_deck_span_garbled_fails(tmp_path, text):
    with pytest.raises(DetectorTableError):
        detector.deck_span(write_deck(tmp_path, text))


def test_deck_span_missing_deck_fails(tmp_path):
    with pytest.raises(DetectorTableError):
        detector.deck_span(tmp_path / "absent.sp")


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        detector.main()
    assert stop.value.code != 0
