import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
BUILD = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "counter"
CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
POWER_CLK_DIV_MHZ = 300.0
POWER_REF_MHZ = 40.0
POWER_INPUT_ACTIVITY = 0.1  # transitions per clock period, OpenSTA's default

# a slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return Path(value)


def platform_dir():
    return environment("FLOW_HOME") / "platforms" / PLATFORM


def results_dir(build):
    return Path(build) / "results" / PLATFORM / DESIGN / "base"


def logs_dir(build):
    return Path(build) / "logs" / PLATFORM / DESIGN / "base"


def routed_file(build, name):
    path = results_dir(build) / name
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow first")
    return path


# FLOW

def run_flow(build=BUILD):
    build = Path(build).resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(build / folder, ignore_errors=True)
    build.mkdir(parents=True, exist_ok=True)

    # yosys-abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", str(environment("FLOW_HOME")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={build}", f"NUM_CORES={CORES}"]
    if subprocess.run(command, env=env).returncode != 0:
        raise FlowError("the OpenROAD flow failed")
    routed_file(build, "6_final.odb")


# OPENROAD SESSIONS

def openroad(script):
    with tempfile.TemporaryDirectory(prefix="flow-") as folder:
        path = Path(folder) / "session.tcl"
        path.write_text(script)
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                              capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"openroad failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def session(build, liberty):
    lines = [f"read_liberty {platform_dir() / 'lib' / liberty}",
             f"read_db {routed_file(build, '6_final.odb')}",
             f"read_sdc {routed_file(build, '6_final.sdc')}",
             f"read_spef {routed_file(build, '6_final.spef')}"]
    return "\n".join(lines) + "\n"


def parse_figure(text, name):
    values = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {values[0]}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowError(f"{name} = {values[0]}: no path was timed")
    return value


def parse_slacks(text):
    return parse_figure(text, "setup_slack_ns"), parse_figure(text, "hold_slack_ns")


def corner_slacks(build, corner):
    # One corner a session: with both loaded, a divided clock's latency mixes them.
    script = session(build, LIBERTY[corner]) + (
        'puts "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"\n'
        'puts "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"\n')
    return parse_slacks(openroad(script))


def worst(slacks):
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


# VIOLATIONS

def parse_route_errors(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route log's JSON is garbled: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value < 0:
        raise FlowError("the route log's JSON has no detailedroute__route__drc_errors count")
    return value


def report_items(text, what):
    """(database, item list) of a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the {what} report is garbled: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"the {what} report holds no item list")
    return database, items


def parse_lyrdb(text):
    _, items = report_items(text, "DRC")
    counts = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts


DENSITY_RULE = re.compile(r"global (\S+) density \[%\]")
DENSITY_VALUE = re.compile(r"^(ratio|limit)_percent\s*:\s*(\S+)(?:\s+\((min|max)\))?\s*$")


def parse_density(text):
    database, items = report_items(text, "density")
    layers = {}
    for category in database.iter("category"):
        found = DENSITY_RULE.search(category.findtext("description") or "")
        if found:
            layers[(category.findtext("name") or "").strip()] = found.group(1)

    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        values = {}
        for value in item.iter("value"):
            text = (value.text or "").strip()
            if text.startswith("text:"):
                found = DENSITY_VALUE.match(text[5:].strip().strip("'"))
                if found:
                    values[found.group(1)] = (found.group(2), found.group(3))
        if rule not in layers or set(values) != {"ratio", "limit"} or values["limit"][1] is None:
            raise FlowError(f"density marker {rule!r} could not be read")
        try:
            ratio, limit = float(values["ratio"][0]), float(values["limit"][0])
        except ValueError:
            raise FlowError(f"density marker {rule!r} holds no number") from None
        bound = "at least" if values["limit"][1] == "min" else "at most"
        markers.append(f"{layers[rule]} density {ratio:.1f} % against {bound} {limit:g} % ({rule})")
    return markers


def kit_drc(build, folder, scope):
    gds = routed_file(build, "6_final.gds")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    deck = environment("PDK_ROOT") / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    command = ["python3", str(deck), f"--path={gds}", f"--topcell={DESIGN}",
               f"--run_dir={folder}", "--mp=1", "--density_thr=1", scope]
    done = subprocess.run(command, capture_output=True, text=True)
    reports = sorted(folder.glob("*.lyrdb"))
    # the deck exits 1 when it finds violations
    if done.returncode not in (0, 1) or len(reports) != 1:
        raise FlowError(f"the kit's DRC deck ({scope}) left {len(reports)} reports, exit {done.returncode}:\n"
                        f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return reports[0].read_text(), done.returncode


def check_deck_status(scope, status, count):
    if (status == 0) != (count == 0):
        raise FlowError(f"the kit's DRC deck ({scope}) exited {status} with {count} items in its report")


# POWER

def parse_power_mw(text):
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100(?:\.0)?%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"expected one Total row in report_power, found {len(totals)}")
    try:
        watts = float(totals[0][3])
    except ValueError:
        raise FlowError(f"report_power's total is not a number: {totals[0][3]}") from None
    if not math.isfinite(watts) or watts <= 0.0:
        raise FlowError(f"report_power's total is {totals[0][3]} W")
    return watts * 1e3


def logic_power_mw(build=BUILD):
    # START comes once per count, so it is held still rather than clocked
    script = session(build, LIBERTY["typical"]) + (
        f"create_clock -name clk_div -period {1e3 / POWER_CLK_DIV_MHZ:.4f} [get_ports clk_div]\n"
        f"create_clock -name ref_clk -period {1e3 / POWER_REF_MHZ:.4f} [get_ports ref_clk]\n"
        "delete_clock [get_clocks start]\n"
        "set_propagated_clock [all_clocks]\n"
        f"set_power_activity -input -activity {POWER_INPUT_ACTIVITY}\n"
        "set_power_activity -input_ports start -activity 0\n"
        "report_power\n")
    return parse_power_mw(openroad(script))


# ENTRY POINTS

def measure(build, drc_folder):
    slacks = {corner: corner_slacks(build, corner) for corner in ("slow", "fast")}
    for corner, (setup, hold) in slacks.items():
        print(f"* {corner} corner ({LIBERTY[corner]}): setup {setup:.3f} ns, hold {hold:.3f} ns")
    setup_corner, setup = worst({corner: pair[0] for corner, pair in slacks.items()})
    hold_corner, hold = worst({corner: pair[1] for corner, pair in slacks.items()})

    route_log = logs_dir(build) / "5_2_route.json"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    route_errors = parse_route_errors(route_log.read_text())

    report, status = kit_drc(build, Path(drc_folder) / "main", "--no_density")
    drc = parse_lyrdb(report)
    check_deck_status("--no_density", status, sum(drc.values()))
    report, status = kit_drc(build, Path(drc_folder) / "density", "--density_only")
    density = parse_density(report)
    check_deck_status("--density_only", status, len(density))
    for category, count in sorted(drc.items()):
        print(f"* kit DRC {category}: {count}")
    print(f"* routing violations {route_errors}, kit DRC items {sum(drc.values())}")
    print("* density is left out of the count: a block this small can't reach the kit's densities "
          "without the fill of the level above")
    for marker in density:
        print(f"* left out: {marker}")

    print(f"* worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route_errors + sum(drc.values())}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.run")
    parser.add_argument("step", choices=["flow", "measure", "power"])
    parser.add_argument("--build", type=Path, default=BUILD)
    options = parser.parse_args(arguments)

    try:
        if options.step == "flow":
            run_flow(options.build)
        elif options.step == "measure":
            signoff_dir = os.environ.get("SIGNOFF_DIR")
            drc_folder = Path(signoff_dir) / "drc" if signoff_dir else options.build / "drc"
            measure(options.build, drc_folder)
        else:
            power = logic_power_mw(options.build)
            print(f"* estimate from the routed flow: typical Liberty ({LIBERTY['typical']}), "
                  f"clk_div {POWER_CLK_DIV_MHZ:g} MHz, REF {POWER_REF_MHZ:g} MHz, "
                  f"inputs at {POWER_INPUT_ACTIVITY:g} transitions per clock period, START still")
            print(f"logic_power_mw = {power:.4f}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
