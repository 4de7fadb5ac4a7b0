import numpy as np
import pytest

from measure import chain, logic_model, waves
from measure.waves import MeasureError

SUPPLY = 1.2


def table(count, flag, done_at=50e-9, stop=100e-9, unknown=None):
    """A counter's outputs on a 1 ns grid, all low until DONE rises with count and flag."""
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    after = (time >= done_at).astype(float) * SUPPLY
    columns = {"time": time, "v(vddl)": np.full_like(time, SUPPLY), "v(done)": after, "v(flag)": after * flag}
    for bit in range(14):
        columns[f"v(count{bit})"] = after * (count >> bit & 1)
    if unknown:
        columns[f"v({unknown})"] = np.where(time >= done_at, SUPPLY / 2, 0.0)
    return columns


@pytest.mark.parametrize("count, flag", [(7610, 1), (7590, 0), (7810, 0), (1, 1), (8192, 0)])
def test_figures_after_done(count, flag):
    assert logic_model.figures(table(count, flag)) == {"done": 1, "flag": flag, "count": count}


def test_count_is_read_after_done_not_at_the_end():
    columns = table(7610, 1)
    late = columns["time"] > 80e-9
    columns["v(count0)"] = np.where(late, SUPPLY, columns["v(count0)"])
    assert logic_model.figures(columns)["count"] == 7610


def test_done_never_rises():
    with pytest.raises(MeasureError, match="DONE never rises"):
        logic_model.figures(table(7610, 1, done_at=1.0))


def test_done_too_late_to_read():
    with pytest.raises(MeasureError, match="too late"):
        logic_model.figures(table(7610, 1, done_at=95e-9))


@pytest.mark.parametrize("name", ["count5", "flag"])
def test_unknown_output(name):
    with pytest.raises(MeasureError, match="unknown"):
        logic_model.figures(table(7610, 1, unknown=name))


def test_unknown_done_is_not_done():
    with pytest.raises(MeasureError):
        logic_model.figures(table(7610, 1, unknown="done"))


def test_missing_column():
    columns = table(7610, 1)
    del columns["v(count13)"]
    with pytest.raises(MeasureError, match="count13"):
        logic_model.figures(columns)
    del columns["v(vddl)"]
    with pytest.raises(MeasureError, match="vddl"):
        logic_model.figures(columns)


def test_garbled_table(tmp_path):
    path = tmp_path / "logic_model_38p05.txt"
    path.write_text("time v(vddl) v(done)\n0 1.2 0\n1e-9 1.2 x\n2e-9 1.2 1.2\n")
    with pytest.raises(MeasureError):
        logic_model.figures(waves.read_table(path))


@pytest.mark.parametrize("message", ["Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.",
                                     "Message: Warning: mismatched XSPICE/co-simulator output counts: 15/16.",
                                     "counter.vvp: Unable to open input file.",
                                     "This VVP simulation has already run and can not be reused"])
def test_cosimulation_faults_in_the_log(message):
    with pytest.raises(MeasureError):
        logic_model.check_log(f"Doing analysis at TEMP = 27\n{message}\n")
    logic_model.check_log("Doing analysis at TEMP = 27\n")


def test_missing_vvp(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.5\n.param vdiv=2.5\n.param vlogic=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(chain, "COMPILED", tmp_path / "counter.vvp")
    with pytest.raises(MeasureError, match="make rtl"):
        logic_model.main()
