import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .waves import MeasureError

FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open|could not find a valid modelname|"
                   r"too (few|many) parameters for subcircuit|unknown (subckt|model|parameter)")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:\S+\s+)?(\w+)\s*=\s*failed\b|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!")


def environment():
    """A header and a netlist, as signoff hands them to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def problems(log):
    """Lines of an ngspice log that void its results."""
    found = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    found += [f"measure {match[1] or match[2]} failed" for match in FAILED_MEASURE.finditer(log)]
    return found


def run(deck, folder, name, minutes=30):
    """Write deck as NAME.sp in folder, run ngspice in batch there, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    if found := problems(log):
        raise MeasureError(f"{name}: {found[0]}; see {folder / name}.log")
    return log


def printed(log, name):
    """The last value that the log printed under name, as 'name = number'."""
    values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not values:
        raise MeasureError(f"the log printed no {name}")
    return float(values[-1])


PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def header_params(header):
    """{name: value} of the .param lines of a corner header, by lower-case name."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header}: no such header")
    found = {}
    for line in header.read_text().splitlines():
        if re.match(r"(?i)\s*\.param\s", line):
            found |= {name.lower(): value for name, value in PARAMETER.findall(line.split(None, 1)[1])}
    if "vdd" not in found:
        raise MeasureError(f"{header}: sets no vdd")
    return found


def compose(bench, header, cells, params=None, saves=(), control=(), replace=None):
    """A runnable deck from a bench deck: models and cells first, includes made absolute,
    params appended (the last .param wins), then saves and a control block.

    The header's params (vdd and the corner's own) are the corner's supplies. A bench's
    own copies of them are dropped, because they would win, and a caller may not set one.
    """
    bench = Path(bench)
    corner = header_params(header)
    lines = bench.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {cells}"]
    for number, line in enumerate(lines[1:], start=2):
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(replace or {}).get(match[1]) or (bench.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        if line.strip().lower().startswith(".control"):
            raise MeasureError(f"{bench}: a bench for a command has no control block of its own")
        if re.match(r"(?i)\s*\.param\s", line):
            if number < len(lines) and lines[number].lstrip().startswith("+"):
                raise MeasureError(f"{bench}:{number}: a .param line continued on the next is not read")
            kept = [f"{name}={value}" for name, value in PARAMETER.findall(line) if name.lower() not in corner]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        deck.append(line)
    if params:
        if taken := sorted({name.lower() for name in params} & corner.keys()):
            raise MeasureError(f"{', '.join(taken)} would override the corner header")
        deck.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    if saves:
        deck.append(".save " + " ".join(saves))
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(deck) + "\n"


SUPPLIES = {"vcc_v": ("v(vcc)", "vdd"), "vdiv_v": ("v(vdiv)", "vdiv"), "vddl_v": ("v(vddl)", "vlogic")}
SUPPLY_PROBES = [probe for probe, _ in SUPPLIES.values()]


def supplies(table, header, tolerance=1e-3, rails=tuple(SUPPLIES)):
    """{name: volts} of each rail (vcc_v, vdiv_v, vddl_v), the time mean of its node, checked
    against the header's param."""
    corner = header_params(header)
    found = {}
    for name in rails:
        probe, param = SUPPLIES[name]
        if probe not in table:
            raise MeasureError(f"the table has no {probe}")
        time, volts = table["time"], table[probe]
        found[name] = float(np.trapezoid(volts, time) / (time[-1] - time[0]))
        try:
            expected = float(corner[param])
        except (KeyError, ValueError):
            raise MeasureError(f"the header gives no number for {param}") from None
        if abs(found[name] - expected) > tolerance:
            raise MeasureError(f"{probe} averaged {found[name]:.4f} V, not the corner's {param} of {expected:.4f} V")
    return found
