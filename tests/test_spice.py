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


def test_compose(tmp_path):
    bench = tmp_path / "benches" / "bench.sp"
    bench.parent.mkdir()
    bench.write_text("a bench\n.include ../cells/top.sp\n.include logic.inc\nxdut a top\n.param band0=0\n.end\n")
    deck = spice.compose(bench, "/h.spice", "/c.spice", {"band0": 1}, ["v(a)"], ["run"], {"logic.inc": "/run/logic.inc"})
    lines = deck.splitlines()
    assert lines[:3] == ["a bench", ".include /h.spice", ".include /c.spice"]
    assert f".include {tmp_path / 'cells' / 'top.sp'}" in lines
    assert ".include /run/logic.inc" in lines
    assert lines.index(".param band0=1") > lines.index(".param band0=0")
    assert lines[-7:] == [".save v(a)", ".control", "set wr_singlescale", "set wr_vecnames", "run", ".endc", ".end"]
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_refuses_a_control_block(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a bench\n.control\nrun\n.endc\n")
    with pytest.raises(MeasureError):
        spice.compose(bench, "h", "c")


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spice.environment()
