import json

import pytest

from flow import run
from flow.run import FlowError

SESSION = """OpenROAD v2.0
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 26 layers
[INFO ODB-0131]     Created 5 pins.
setup_slack_ns {setup}
hold_slack_ns {hold}
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.86e-04   9.69e-06   2.31e-08   5.96e-04  69.9%
Combinational          2.07e-05   2.35e-05   1.82e-08   4.43e-05   5.2%
Clock                  1.14e-04   9.90e-05   5.50e-09   2.13e-04  24.9%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  7.21e-04   1.32e-04   4.68e-08   8.53e-04 100.0%
                          84.5%      15.5%       0.0%
"""


def lyrdb(categories, items):
    described = "".join(f"<category><name>{name}</name><description>{text}</description></category>"
                        for name, text in categories)
    listed = "".join(f"<item><category>'{name}'</category><cell>counter</cell><values>{values}</values></item>"
                     for name, values in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>counter</top-cell>"
            f"<categories>{described}</categories><cells/><items>{listed}</items></report-database>")


METAL1 = ("M1.j", "5.16. M1.j: Min. global Metal1 density [%]: 35.00.")
TOPMETAL1 = ("TM1.c", "5.22. TM1.c: Min. global TopMetal1 density [%]: 25.00.")


def density_values(ratio, limit="35.000 (min)"):
    return ("<value>polygon: (0,0;0,146.59;146.59,146.59;146.59,0)</value>"
            "<value>text: 'Global Density Violation'</value>"
            f"<value>text: 'ratio_percent     : {ratio}'</value>"
            f"<value>text: 'limit_percent     : {limit}'</value>")


# SLACK
def test_slacks_from_a_session():
    assert run.parse_slacks(SESSION.format(setup="0.4080", hold="-0.0125")) == (0.408, -0.0125)


@pytest.mark.parametrize("text", [
    "setup_slack_ns 0.4\n",
    SESSION.format(setup="0.4", hold="nan"),
    SESSION.format(setup="abc", hold="0.1"),
    SESSION.format(setup="1e+39", hold="0.1"),
    SESSION.format(setup="0.4", hold="0.1") + "hold_slack_ns 0.2\n",
    "",
])
def test_missing_or_garbled_slack_raises(text):
    with pytest.raises(FlowError):
        run.parse_slacks(text)


@pytest.mark.parametrize("slow, fast, corner", [(0.41, 1.77, "slow"), (1.77, 0.41, "fast"), (-0.2, 0.1, "slow")])
def test_worst_corner_in_both_orders(slow, fast, corner):
    assert run.worst({"slow": slow, "fast": fast}) == (corner, min(slow, fast))


# VIOLATIONS
def test_route_errors_from_the_log_json():
    metrics = {"detailedroute__route__drc_errors__iter:0": 82, "detailedroute__route__drc_errors": 3}
    assert run.parse_route_errors(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 82}', '{"detailedroute',
                                  '{"detailedroute__route__drc_errors": "none"}', "[]"])
def test_missing_or_garbled_route_errors_raise(text):
    with pytest.raises(FlowError):
        run.parse_route_errors(text)


def test_lyrdb_items_are_counted_by_rule():
    text = lyrdb([("M2.b", "Min. Metal2 space"), ("V1.a", "Via1 size")],
                 [("M2.b", ""), ("V1.a", ""), ("M2.b", "")])
    assert run.parse_lyrdb(text) == {"M2.b": 2, "V1.a": 1}
    assert run.parse_lyrdb(lyrdb([("M2.b", "Min. Metal2 space")], [])) == {}


@pytest.mark.parametrize("text", ["", "<report-database><items><item>", "<report-database/>",
                                  "<other><items/></other>"])
def test_missing_or_garbled_lyrdb_raises(text):
    with pytest.raises(FlowError):
        run.parse_lyrdb(text)


def test_deck_status_must_agree_with_its_report():
    run.check_deck_status("--no_density", 0, 0)
    run.check_deck_status("--no_density", 1, 4)
    for status, count in [(0, 4), (1, 0)]:
        with pytest.raises(FlowError):
            run.check_deck_status("--no_density", status, count)


# DENSITY
def test_density_markers_in_plain_words():
    text = lyrdb([METAL1, TOPMETAL1], [("M1.j", density_values("14.218")),
                                       ("TM1.c", density_values("17.002", "25.000 (min)"))])
    assert run.parse_density(text) == ["Metal1 density 14.2 % against at least 35 % (M1.j)",
                                       "TopMetal1 density 17.0 % against at least 25 % (TM1.c)"]


@pytest.mark.parametrize("values", [density_values("14.2", "35.000"), "<value>text: 'Global'</value>",
                                    density_values("x", "35.000 (min)")])
def test_unreadable_density_marker_raises(values):
    with pytest.raises(FlowError):
        run.parse_density(lyrdb([METAL1], [("M1.j", values)]))


# POWER
def test_power_total_in_milliwatts():
    assert run.parse_power_mw(POWER) == pytest.approx(0.853)


@pytest.mark.parametrize("text", ["", POWER.replace("Total  ", "Sum    "), POWER.replace("8.53e-04", "nan"),
                                  POWER + POWER.splitlines()[-2] + "\n"])
def test_missing_or_garbled_power_raises(text):
    with pytest.raises(FlowError):
        run.parse_power_mw(text)


# MISSING RESULTS
def test_measure_without_a_routed_design_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run.main(["measure", "--build", str(tmp_path)]) == 1
    assert "6_final.odb is missing" in capsys.readouterr().err
    with pytest.raises(FlowError):
        run.logic_power_mw(tmp_path)
