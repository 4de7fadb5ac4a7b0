import argparse
import subprocess
from pathlib import Path

from . import waves
from .waves import MeasureError

INTRO = """\
Crossing corners
================

This file is written by ``make crossings`` (``measure/crossings.py``) from the table of
``signoff run crossings/erdilb_crossings.toml``. Do not edit it by hand.

The short benches run once more at the corners that the specification's ranges allow
beyond the four signoff corners. The run is not part of CI, because a fifth corner there
would run every locked row at it and take CI past its CPU budget. Every row is listed,
missed ones too.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices, passives, supplies, temperature
     - Why it is a worst case
   * - ss_cold_low
     - ss, res/cap/hbt wcs, 1.425/2.375/1.14 V, -40 C
     - least start-up gain and the slowest bias lines
   * - ff_hot_low
     - ff, res/cap/hbt bcs, 1.425/2.375/1.14 V, 125 C
     - fast devices without the supply headroom
   * - ss_hot_passives_bcs
     - ss, res/cap bcs, hbt wcs, 1.425/2.375/1.14 V, 125 C
     - weakest gain and amplitude, while the small capacitors raise the tank and divider frequency
   * - ff_cold_passives_wcs
     - ff, res/cap wcs, hbt bcs, 1.575/2.625/1.26 V, -40 C
     - most buffer loop gain, swing and Vce, and the lowest tank frequency
"""


def rows(markdown):
    """Cells of a markdown table, the header first, checked to be rectangular."""
    lines = [line.strip() for line in markdown.splitlines() if line.strip()]
    if len(lines) < 3 or "-" not in lines[1] or set(lines[1]) - set("|-: "):
        raise MeasureError("not a markdown table with a header")
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in [lines[0], *lines[2:]]]
    if any(not line.startswith("|") for line in lines) or len({len(row) for row in table}) != 1:
        raise MeasureError("the table's rows do not have the same number of cells")
    return table


def list_table(table):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in table:
        out.append(f"   * - {row[0] or ' '}")
        out += [f"     - {cell or ' '}" for cell in row[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/crossings.rst from the crossings run's table")
    parser.add_argument("table", type=Path)
    parser.add_argument("status", type=int, help="exit status of the signoff run")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(argv)
    if not options.table.is_file():
        raise MeasureError(f"{options.table}: no such table")
    table = rows(options.table.read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches", "measure", "layout"]).returncode != 0
    verdict = "passed" if options.status == 0 else f"ended with exit status {options.status}"
    run = (f"The table below comes from that run on commit {commit}{' with uncommitted changes' if changed else ''}, "
           f"which {verdict}.")
    options.output.write_text(INTRO + "\n" + run + "\n\n" + list_table(table))


if __name__ == "__main__":
    waves.command("crossings", main)
