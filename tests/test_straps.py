import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import straps
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bar(layer, length, width, mirror=None, sense="opposed"):
    return {"layer": layer, "length_um": length, "width_um": width,
            "thickness_um": straps.METALS[layer][1], "mirror_um": mirror, "mirror_sense": sense}


def report(segments, current=5e-3):
    return {"core_um": [80.0, 140.0],
            "straps": [{"name": "vco_collector_p", "side": "p", "net": "TP", "terminals": [["Xvco_xq1", 0]],
                        "segments": segments}],
            "ground": [{"name": "vco_tail", "tail": "xvco.xmt", "current_a": current,
                        "segments": [bar("m1", 10.0, 2.0), bar("m2", 10.0, 2.0)]}]}


def write(tmp_path, content):
    path = tmp_path / "core_straps.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# INDUCTANCE
def test_grover_on_a_known_bar():
    # 100 x 10 x 3 um: 0.2 * 0.1 * (ln(200 / 13) + 0.5 + 13 / 300) nH = 65.55 pH
    assert straps.self_inductance(100, 10, 3) == pytest.approx(65.55e-12, rel=0.01)


def test_mutual_of_a_mirror():
    # 100 um bars 20 um apart: 0.2 * 0.1 * (asinh(5) - sqrt(1.04) + 0.2) nH = 29.85 pH
    assert straps.mutual_inductance(100, 20) == pytest.approx(29.85e-12, rel=0.01)
    assert straps.mutual_inductance(100, 20) > straps.mutual_inductance(100, 40)


@pytest.mark.parametrize("near, far", [(10.0, 30.0), (30.0, 10.0)])
def test_closer_mirror_gives_less_inductance(tmp_path, near, far):
    first = straps.read(write(tmp_path, report([bar("tm2", 20, 6, near)])))[0]
    second = straps.read(write(tmp_path, report([bar("tm2", 20, 6, far)])))[0]
    assert (first.inductance < second.inductance) == (near < far)


def test_crossing_mirror_adds(tmp_path):
    alone = straps.read(write(tmp_path, report([bar("tm2", 15, 2)])))[0].inductance
    opposed = straps.read(write(tmp_path, report([bar("tm2", 15, 2, 4.2)])))[0].inductance
    aiding = straps.read(write(tmp_path, report([bar("tm2", 15, 2, 4.2, "aiding")])))[0].inductance
    assert opposed < alone < aiding
    assert aiding - alone == pytest.approx(alone - opposed)


def test_segments_add(tmp_path):
    one = straps.read(write(tmp_path, report([bar("tm1", 10, 5)])))[0]
    two = straps.read(write(tmp_path, report([bar("tm1", 10, 5), bar("tm1", 10, 5)])))[0]
    assert two.inductance == pytest.approx(2 * one.inductance)
    assert two.resistance == pytest.approx(2 * one.resistance)
    assert one.terminals == (("Xvco_xq1", 0),)
    assert one.net == "TP"


@pytest.mark.parametrize("narrow, wide", [(2.0, 2.9), (2.9, 2.0)])
def test_wider_crossing_adds_less(tmp_path, narrow, wide):
    # 17.7 um crossing bars beside each other, 2.2 um apart: 13.83 pH a side at 2 um, 12.77 pH at 2.9 um
    known = {2.0: 13.83e-12, 2.9: 12.77e-12}
    first = straps.read(write(tmp_path, report([bar("tm2", 17.7, narrow, 2.2 + narrow, "aiding")])))[0]
    second = straps.read(write(tmp_path, report([bar("tm2", 17.7, wide, 2.2 + wide, "aiding")])))[0]
    assert first.inductance == pytest.approx(known[narrow], rel=0.01)
    assert second.inductance == pytest.approx(known[wide], rel=0.01)
    assert (first.inductance < second.inductance) == (narrow > wide)


# RESISTANCE
def test_resistance_scales_with_length_and_width():
    base = straps.resistance("tm2", 10, 4)
    assert straps.resistance("tm2", 20, 4) == pytest.approx(2 * base)
    assert straps.resistance("tm2", 10, 8) < base
    assert straps.resistance("tm2", 10, 8) > base / 2  # skin effect leaves the sides


def test_resistance_at_dc_is_the_sheet():
    assert straps.resistance("m1", 10, 2, 0.0) == pytest.approx(0.110 * 5)
    assert straps.resistance("tm2", 30, 3, 0.0) == pytest.approx(0.011 * 10)


def test_skin_depth_in_top_metal():
    # 0.011 ohm/sq x 3 um is 33 nohm m: sqrt(rho / (pi f mu0)) at 38.5 GHz is 0.466 um
    assert straps.skin_depth("tm2") == pytest.approx(0.466, rel=0.01)
    assert straps.resistance("tm2", 10, 4) > straps.resistance("tm2", 10, 4, 0.0) * 1.5


def test_ground_drop_of_stacked_layers(tmp_path):
    (drop,) = straps.drops(write(tmp_path, report([bar("tm1", 10, 5)], current=4e-3)))
    parallel = 1 / (1 / (0.110 * 5) + 1 / (0.088 * 5))
    assert drop.resistance == pytest.approx(parallel)
    assert drop.volts == pytest.approx(4e-3 * parallel)


# BAD INPUT
def test_missing_report_raises(tmp_path):
    with pytest.raises(MeasureError):
        straps.read(tmp_path / "nothing.json")


@pytest.mark.parametrize("content", [
    "{\"straps\": [",
    json.dumps({"straps": []}),
    json.dumps(report([])),
    json.dumps(report([{"layer": "tm2", "length_um": 10}])),
    json.dumps(report([dict(bar("tm2", 10, 1), layer="poly")])),
    json.dumps(report([dict(bar("tm2", 10, 1), mirror_sense="sideways")])),
    json.dumps(report([bar("tm2", -10, 2)])),
])
def test_garbled_report_raises(tmp_path, content):
    with pytest.raises(MeasureError):
        straps.read(write(tmp_path, content))


@pytest.mark.parametrize("current", [0.0, "none"])
def test_garbled_ground_path_raises(tmp_path, current):
    with pytest.raises(MeasureError):
        straps.drops(write(tmp_path, report([bar("tm2", 10, 2)], current=current)))


# DRAWN CORE
def test_layout_writes_its_straps(tmp_path):
    gds = tmp_path / "core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(gds)], check=True, timeout=60)
    found = {strap.name: strap for strap in straps.read(tmp_path / "core_straps.json")}
    assert gds.is_file()
    assert found["vco_collector_p"].terminals == (("Xvco_xq1", 0),)
    assert found["vco_collector_n"].net == "TN"
    assert found["buffer_collector_p"].terminals == (("Xbuffer_xq2", 0),)
    for name, strap in found.items():
        mirror = found[name[:-1] + ("n" if name.endswith("p") else "p")]
        assert strap.inductance == pytest.approx(mirror.inductance)
        assert 0 < strap.inductance < 100e-12
        assert 0 < strap.resistance < 5
    assert found["vco_collector_p"].inductance < 5e-12
    assert found["buffer_input_p"].inductance < 17e-12
    for drop in straps.drops(tmp_path / "core_straps.json"):
        assert 0 < drop.volts < 2e-3
    assert not math.isnan(sum(strap.inductance for strap in found.values()))
