import os
from pathlib import Path

import numpy as np

from . import waves

TABLES = ["divider_36e9.txt", "divider_41.5e9.txt"]
LEAST_PERIODS = 2


def output_periods(table):
    """Input frequency (Hz), and per output period its length in input cycles and its duty cycle.

    The first two output cycles still carry the settling of the converter's input coupling from the
    operating point (0.1 % at ss_cold), so periods count from the third rising edge.
    """
    time = table["time"]
    drive = table["v(inp)"] - table["v(inn)"]
    out = table["v(out)"]
    level = 0.5 * float(np.mean(table["v(vddl)"]))
    if out.max() < 1.6 * level or out.min() > 0.4 * level:
        raise waves.MeasureError("the converter output does not swing across the logic levels")

    rises = waves.crossings(time, out, level, rising=True)[2:]
    falls = waves.crossings(time, out, level, rising=False)
    if len(rises) < LEAST_PERIODS + 1:
        raise waves.MeasureError(f"{max(len(rises) - 1, 0)} whole output periods after the first two, fewer than {LEAST_PERIODS}")

    inputs = waves.crossings(time, drive)
    inputs = inputs[(inputs >= rises[0]) & (inputs <= rises[-1])]
    if len(inputs) < 3:
        raise waves.MeasureError("too few input cycles to set the input frequency")
    fin = (len(inputs) - 1) / (inputs[-1] - inputs[0])

    ratios, duties = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise waves.MeasureError(f"{len(fall)} falling edges in the output period from {start:.4g} s")
        ratios.append((stop - start) * fin)
        duties.append((fall[0] - start) / (stop - start))
    return fin, np.array(ratios), np.array(duties)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios, duties = [], []
    for name in TABLES:
        fin, ratio, duty = output_periods(waves.read_table(folder / name))
        print(f"fin_ghz = {fin / 1e9:.4f}")
        print(f"ratio_mean = {ratio.mean():.4f}")
        ratios += list(ratio)
        duties += list(duty)
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")
    print(f"duty_min_pct = {100 * min(duties):.2f}")
    print(f"duty_max_pct = {100 * max(duties):.2f}")


if __name__ == "__main__":
    waves.command("divider", main)
