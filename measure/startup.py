import os
from pathlib import Path

from . import waves


def t90_ns(table, final_window=2e-9):
    """Time from the enable edge to 90 % of the final VCO amplitude, in ns."""
    time = table["time"]
    enable = table["v(en)"]
    edges = waves.crossings(time, enable, 0.5 * (enable.max() + enable.min()))
    if len(edges) != 1:
        raise waves.MeasureError(f"{len(edges)} rising enable edges, expected one")
    tank = table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"]
    after = time >= edges[0]
    return 1e9 * waves.rise_time(time[after], tank[after], edges[0], time[-1] - final_window)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"t90_ns = {t90_ns(waves.read_table(folder / 'startup.txt')):.4f}")


if __name__ == "__main__":
    waves.command("startup", main)
