import numpy as np
import pytest

from measure import spice
from measure.waves import MeasureError


def test_clean_log_has_no_problems():
    assert spice.problems("Doing analysis at TEMP = 27\nvce_0 = 1.2\n") == []


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                                  "Error on line 4 or its substitute:", "vpp = failed"])
def test_fatal_lines(line):
    assert spice.problems(f"Doing analysis\n{line}\n")


def test_printed_takes_last_value():
    assert spice.printed("vce_1 = 1.0\nvce_1 = 1.5e+00\n", "vce_1") == 1.5
    with pytest.raises(MeasureError):
        spice.printed("vce_2 = 1.0\n", "vce_1")


HEADER = "* ss_hot\n.option seed=1\n.temp 125\n.param vdd=1.425\n.param vdiv=2.375\n.param vlogic=1.14\n"


def header(folder, text=HEADER):
    path = folder / "header.spice"
    path.write_text(text)
    return path


def test_compose(tmp_path):
    bench = tmp_path / "benches" / "bench.sp"
    bench.parent.mkdir()
    bench.write_text("a bench\n.include ../cells/top.sp\n.include logic.inc\nxdut a top\n.param band0=0\n.end\n")
    deck = spice.compose(bench, header(tmp_path), "/c.spice", {"band0": 1}, ["v(a)"], ["run"], {"logic.inc": "/run/logic.inc"})
    lines = deck.splitlines()
    assert lines[:3] == ["a bench", f".include {tmp_path / 'header.spice'}", ".include /c.spice"]
    assert f".include {tmp_path / 'cells' / 'top.sp'}" in lines
    assert ".include /run/logic.inc" in lines
    assert lines.index(".param band0=1") > lines.index(".param band0=0")
    assert lines[-8:] == [".save v(a)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run", ".endc", ".end"]
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_corner_supply_is_the_one_simulated(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("supply probe\n.param vdd=1.5 load=1k vdiv = 2.5\nvcc vcc 0 {vdd}\nvdivider vdiv 0 {vdiv}\n"
                     "rload vcc 0 {load}\nrdiv vdiv 0 {load}\n.op\n.end\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = spice.compose(bench, header(tmp_path), tmp_path / "cells.spice", control=["run", "print v(vcc) v(vdiv) i(vcc)"])
    log = spice.run(deck, tmp_path, "probe", minutes=1)
    assert spice.printed(log, "v(vcc)") == pytest.approx(1.425, abs=1e-9)
    assert spice.printed(log, "v(vdiv)") == pytest.approx(2.375, abs=1e-9)
    assert spice.printed(log, "i(vcc)") == pytest.approx(-1.425e-3, rel=1e-6)
    assert ".param load=1k" in deck.splitlines()


def test_compose_refuses_a_caller_supply(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a bench\nvcc vcc 0 {vdd}\n.end\n")
    with pytest.raises(MeasureError):
        spice.compose(bench, header(tmp_path), "c", {"band0": 1, "vdd": 1.5})


def test_compose_needs_a_header(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a bench\n.end\n")
    with pytest.raises(MeasureError):
        spice.compose(bench, tmp_path / "absent.spice", "c")
    with pytest.raises(MeasureError):
        spice.compose(bench, header(tmp_path, "* no params\n.temp 27\n"), "c")


def supply_table(vcc=1.425, vdiv=2.375, vddl=1.14):
    time = np.linspace(0, 10e-9, 101)
    return {"time": time, "v(vcc)": np.full_like(time, vcc), "v(vdiv)": np.full_like(time, vdiv), "v(vddl)": np.full_like(time, vddl)}


def test_supplies_known_answer(tmp_path):
    assert spice.supplies(supply_table(), header(tmp_path)) == pytest.approx({"vcc_v": 1.425, "vdiv_v": 2.375, "vddl_v": 1.14})


@pytest.mark.parametrize("table", [supply_table(vcc=1.5), supply_table(vdiv=2.5), supply_table(vddl=1.2),
                                   {"time": np.linspace(0, 1e-9, 11), "v(vcc)": np.full(11, 1.425)}])
def test_supplies_off_corner_fail(tmp_path, table):
    with pytest.raises(MeasureError):
        spice.supplies(table, header(tmp_path))


def test_compose_refuses_a_control_block(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a bench\n.control\nrun\n.endc\n")
    with pytest.raises(MeasureError):
        spice.compose(bench, header(tmp_path), "c")


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spice.environment()
