import os
import re
import sys
from pathlib import Path

import numpy as np

STEPS_FILE = "detector_steps.txt"
QUIET_FILE = "detector_quiet.txt"
DECK = Path(__file__).resolve().parents[1] / "benches" / "detector.sp"
FIRST_DBM = -12.0
STEP_DB = 1.0
DROP_HIGH_DBM = 0.0
DROP_LOW_DBM = -6.0
TOLERANCE_DB = 1e-6


class DetectorTableError(ValueError):
    pass


def read_rows(path, columns):
    """Numeric rows of a bench table, each with exactly `columns` fields; comments skipped."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DetectorTableError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise DetectorTableError(f"{path}:{number}: expected {columns} columns, got {text!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DetectorTableError(f"{path}:{number}: not a number in {text!r}") from None
        if not np.all(np.isfinite(row)):
            raise DetectorTableError(f"{path}:{number}: non-finite value in {text!r}")
        rows.append(row)

    if not rows:
        raise DetectorTableError(f"{path}: no data rows")
    return np.array(rows)


def read_steps(path):
    """Return power (dBm) and detector output (V) from the bench table, unsorted."""
    rows = read_rows(path, 2)
    return rows[:, 0], rows[:, 1]


def read_quiet(path):
    """DET - DETREF in V with the source off, from the bench's one-row table."""
    rows = read_rows(path, 1)
    if len(rows) != 1:
        raise DetectorTableError(f"{path}: expected one row, got {len(rows)}")
    return float(rows[0, 0])


def sorted_steps(power, value, step_db=STEP_DB):
    """Sort by power and check that the levels are evenly spaced by step_db."""
    power = np.asarray(power, dtype=float)
    value = np.asarray(value, dtype=float)
    if power.ndim != 1 or power.shape != value.shape:
        raise DetectorTableError("power and value must be 1-D arrays of one length")
    if power.size < 2:
        raise DetectorTableError(f"need at least two levels, got {power.size}")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(value))):
        raise DetectorTableError("non-finite power or value")

    order = np.argsort(power, kind="stable")
    power = power[order]
    value = value[order]
    spacing = np.diff(power)
    if np.any(np.abs(spacing - step_db) > TOLERANCE_DB):
        raise DetectorTableError(
            f"levels are not spaced by {step_db} dB: {power.tolist()}"
        )
    return power, value


def deck_span(path=DECK):
    """(first, last) level in dBm from the deck's first_dbm and last_dbm params, which set its staircase."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DetectorTableError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for name in ("first_dbm", "last_dbm"):
        values = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)(?=\s|$)", text)
        if len(values) != 1:
            raise DetectorTableError(f"{path}: expected one .param {name}, found {len(values)}")
        found[name] = float(values[0])
    if found["first_dbm"] != FIRST_DBM:
        raise DetectorTableError(f"{path}: the staircase starts at {found['first_dbm']:g} dBm, not {FIRST_DBM:g} dBm")
    if found["last_dbm"] <= DROP_HIGH_DBM:
        raise DetectorTableError(f"{path}: the staircase stops at {found['last_dbm']:g} dBm, below the {DROP_HIGH_DBM:g} dBm of the drop")
    return found["first_dbm"], found["last_dbm"]


def check_span(power, first_dbm, last_dbm, step_db=STEP_DB):
    """Raise unless the sorted levels run exactly from first_dbm to last_dbm."""
    expected = int(round((last_dbm - first_dbm) / step_db)) + 1
    if power.size != expected:
        raise DetectorTableError(
            f"expected {expected} levels from {first_dbm} to {last_dbm} dBm, got {power.size}"
        )
    if abs(power[0] - first_dbm) > TOLERANCE_DB or abs(power[-1] - last_dbm) > TOLERANCE_DB:
        raise DetectorTableError(
            f"levels run from {power[0]} to {power[-1]} dBm, not {first_dbm} to {last_dbm} dBm"
        )


def falling_steps(power, value, step_db=STEP_DB):
    """Number of steps at which the output does not rise with power."""
    _, value = sorted_steps(power, value, step_db)
    return int(np.count_nonzero(np.diff(value) <= 0.0))


def value_at(power, value, level_dbm):
    match = np.flatnonzero(np.abs(np.asarray(power, dtype=float) - level_dbm) <= TOLERANCE_DB)
    if match.size != 1:
        raise DetectorTableError(f"expected one row at {level_dbm} dBm, found {match.size}")
    return float(np.asarray(value, dtype=float)[match[0]])


def drop_mv(power, value, high_dbm=DROP_HIGH_DBM, low_dbm=DROP_LOW_DBM, step_db=STEP_DB):
    """Fall of the output from high_dbm down to low_dbm, in mV (positive when it falls)."""
    power, value = sorted_steps(power, value, step_db)
    return 1e3 * (value_at(power, value, high_dbm) - value_at(power, value, low_dbm))


def offset_mv(undriven, power, value, level_dbm=FIRST_DBM, step_db=STEP_DB):
    """DET - DETREF in mV with no drive and at level_dbm, signed."""
    if not np.isfinite(undriven):
        raise DetectorTableError(f"non-finite undriven output {undriven}")
    power, value = sorted_steps(power, value, step_db)
    return 1e3 * float(undriven), 1e3 * value_at(power, value, level_dbm)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("detector: SIGNOFF_DIR is not set")
    try:
        power, value = read_steps(os.path.join(folder, STEPS_FILE))
        sorted_power, _ = sorted_steps(power, value)
        check_span(sorted_power, *deck_span())
        falling = falling_steps(power, value)
        drop = drop_mv(power, value)
        undriven = read_quiet(os.path.join(folder, QUIET_FILE))
        offset, offset_first = offset_mv(undriven, power, value)
    except DetectorTableError as error:
        sys.exit(f"detector: {error}")
    print(f"top_dbm = {sorted_power[-1]:g}")
    print(f"falling_steps = {falling}")
    print(f"drop_0_to_m6_mv = {drop:.3f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"offset_m12_mv = {offset_first:.3f}")


if __name__ == "__main__":
    main()
